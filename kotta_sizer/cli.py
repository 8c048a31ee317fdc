import argparse
import json
import os
import sys
from pathlib import Path

from kotta_sizer import balance, bench, convert, fit, geometry, gmid, latch, layout, mismatch, montecarlo, netlist, offset, patterns, predict, schematic, sizes, spice, study
from kotta_sizer import area, az_rise, benchcost, cell_area, cells, constraints, matching, pending, rules, size, testbench


class UsageError(ValueError):
    pass


def at_least(value: int, least: int, option: str, why: str):
    if value < least:
        raise UsageError(f"{option} {value}: {why}")


def cell_sizes(cell: str) -> sizes.Sizes:
    return sizes.load(Path("sizes") / f"{cell}.toml")


def run_netlist(args):
    if args.sizes:
        for line in schematic.write(sizes.read(args.sizes), Path("cells")):
            print(line)
        return
    chosen = cell_sizes(args.cell)
    netlist.write(chosen, Path("cells") / args.cell / f"{args.cell}.spice")


def run_schematic_check(args):
    lines, failures = schematic.check(sizes.read(args.sizes), Path(args.netlist), Path(args.pending), Path("cells"))
    for line in lines:
        print(line, flush=True)
    if failures:
        raise schematic.SchematicError("\n".join(failures))


def run_layout(args):
    chosen = sizes.load(args.sizes) if args.sizes else cell_sizes(args.cell)
    tcl = Path(args.tcl or Path("layout") / f"{chosen.cell}.tcl")
    gds = Path(args.gds or Path("build") / "gds" / f"{chosen.cell}.gds")
    if not args.from_script:
        layout.write(chosen, tcl)
    if not args.script_only:
        layout.magic_run(tcl, gds, chosen.kit)


def run_cell(args):
    tcl = Path(args.tcl or Path("layout") / f"{args.name}.tcl")
    gds = Path(args.gds or Path("build") / "gds" / f"{args.name}.gds")
    if not args.from_script:
        found = cells.write(args.name, tcl, Path(args.abstract or Path("build") / "abstracts" / f"{args.name}.json"),
                            Path(args.sizes), Path(args.floorplan))
        print(f"{args.name}: {found.width:.2f} um wide, at most {cells.limit():g} um (the strip inside its rails), "
              f"{found.outline[3] - found.outline[1]:.2f} um along the strip; {tcl.as_posix()} written")
    if not args.script_only:
        layout.magic_run(tcl, gds, rules.KIT)
        print(f"{args.name}: {gds.as_posix()} written by Magic")


def run_geometry(args):
    gds = Path(args.gds or Path("build") / "gds" / f"{args.cell}.gds")
    out = Path(args.out or Path("build") / "geometry" / f"{args.cell}.json")
    record = geometry.write(gds, out, args.cell)
    print(f"{args.cell}: {len(record['devices'])} devices written to {out.as_posix()}")


def run_rules(args):
    record = matching.read(args.positions)
    path = Path(args.sizes or Path("sizes") / f"{record['cell']}.toml")
    try:
        chosen = sizes.read(path)
    except sizes.SizesError as error:
        raise matching.MatchingError(str(error)) from None
    lines = matching.judge(record, chosen)
    for line in lines:
        print(line, flush=True)
    broken = sum(1 for line in lines if line.held is False)
    print(f"{record['cell']}: {broken} of {sum(1 for line in lines if line.held is not None)} rules broken")
    return 1 if broken else 0


def run_pattern(args):
    for row in patterns.grid(args.name):
        print(" ".join(row))


def balance_sizes(cell: str) -> Path:
    own = Path("sizes") / f"{cell}.toml"
    return own if own.is_file() else Path("sizes") / "comparator_slice.toml"


def run_balance(args):
    chosen = sizes.read(args.sizes or balance_sizes(args.cell))
    netlist_path = Path(args.netlist or Path("build") / "extracted" / f"{args.cell}.spice")
    rows = balance.listed_rows(Path(args.pending))
    verdicts = balance.judge_cell(netlist_path, chosen, args.cell)

    for verdict in verdicts:
        for line in verdict.lines:
            print(f"{args.cell} {verdict.name}: {line}")
        listed = [key for key in verdict.accepted if key in rows]
        if listed and not verdict.passed:
            print(f"{args.cell} {verdict.name}: listed miss {listed[0]}, {verdict.worst.delta_ff:.3f} fF "
                  f"(limit {verdict.limit_ff} fF)")
    problems = balance.pending_problems(verdicts, rows)
    if problems:
        raise balance.BalanceError("\n".join(problems))


def run_pair_mc(args):
    at_least(args.samples, 2, "--samples", "a sigma needs two samples at least")
    chosen = cell_sizes(args.cell)
    netlist_path = Path("cells") / args.cell / f"{args.cell}.spice"
    if not netlist_path.is_file():
        raise montecarlo.MonteCarloError(f"{netlist_path}: schematic not found")
    result = montecarlo.run(chosen, netlist_path, Path("build") / "pair_mc" / args.cell,
                            samples=args.samples, seed=args.seed)
    limit = montecarlo.band(result["samples"])
    print(f"{args.cell}: {result['samples']} pairs, seeds {result['seeds'][0]} to {result['seeds'][-1]}, "
          f"mean {result['mean_mv']:.3f} mV, sigma {result['sigma_mv']:.3f} mV, "
          f"predicted {result['predicted_mv']:.3f} mV, band {100 * limit:.1f}%")
    if not montecarlo.agrees(result["sigma_mv"], result["predicted_mv"], result["samples"]):
        raise montecarlo.MonteCarloError(f"{args.cell}: Monte Carlo sigma is outside the band of the prediction")


def run_fit(args):
    at_least(args.pairs, 2, "--pairs", "a sigma needs two pairs at least")
    at_least(args.strong_pairs, 2, "--strong-pairs", "a sigma needs two pairs at least")
    record = fit.measure(args.kit, Path("build") / "fit", workers=args.workers, pairs=args.pairs,
                         strong_pairs=args.strong_pairs)
    data = fit.summarise(record, args.kit)
    fit.write(data, Path(args.out))
    fit.plot(data, Path(args.plot))
    lines, failures = fit.judge(data, Path(args.pending))
    for line in lines:
        print(line, flush=True)
    print(f"fit written to {args.out}, plot to {args.plot}")
    if failures:
        raise fit.FitError("; ".join(failures))


def run_fit_check(args):
    lines, failures = fit.judge(fit.load(Path(args.fit)), Path(args.pending))
    for line in lines:
        print(line, flush=True)
    if failures:
        raise fit.FitError("; ".join(failures))


def run_gmid(args):
    written = gmid.write_tables(Path(args.out), Path("build") / "gmid", Path(args.limits), workers=args.workers)
    for path in written:
        print(f"gm/ID table written to {path}")


def run_bench_fit(args):
    for line in bench.fit_cost(args.kit, Path("build") / "bench_fit", single=args.single, pooled=args.pooled,
                               workers=args.workers):
        print(line, flush=True)


def run_strong_probe(args):
    for line in bench.strong_probe(args.kit, Path("build") / "strong_probe", workers=args.workers):
        print(line, flush=True)


def run_offset_check(args):
    offset.point(args.corner, args.vcm, None)
    for line in offset.settling_check(offset.SETTLING_CORNERS, args.vcm, Path(args.work) / "settling"):
        print(line, flush=True)
    for line in offset.check(args.corner, args.vcm, args.seed, Path(args.work)):
        print(line, flush=True)


def run_slice_op(args):
    for line in study.slice_op(Path(args.work)):
        print(line, flush=True)


def run_az_rise(args):
    for line in az_rise.study(Path(args.work)):
        print(line, flush=True)


def run_convert_check(args):
    for line in convert.check(args.corner, args.vcm, Path(args.work)):
        print(line, flush=True)


def run_latch_check(args):
    at_least(args.samples, 2, "--samples", "a sigma needs two samples at least")
    lines, failures = latch.check(Path(args.work), samples=args.samples, seed=args.seed)
    for line in lines:
        print(line, flush=True)
    if failures:
        raise latch.LatchError("; ".join(failures))


def run_predict(args):
    found = predict.predicted(Path(args.sizes), args.corner)
    for line in predict.lines_of(found):
        print(line, flush=True)
    lines, unlisted = constraints.report(constraints.verdicts(found), constraints.pending_rows(Path(args.pending)))
    for line in lines:
        print(line, flush=True)
    if unlisted:
        raise constraints.ConstraintError(f"{args.sizes}: {len(unlisted)} broken constraints not listed on "
                                          f"{args.pending}: {', '.join(unlisted)}")


def run_delay_fit(args):
    at_least(args.samples, 1, "--samples", "the worst of no sample is undefined")
    record, kick = predict.fit_convert(Path(args.sizes), Path(args.work), samples=args.samples,
                                       what=f"delay-fit: the convert bench at {predict.FIT_CORNER}, {args.samples} seeds")
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    Path(args.kick_out).write_text(json.dumps(kick, indent=1) + "\n")
    print(f"delay correction {record['factor']:.4f}: worst of {record['samples']} samples {record['worst_ns']:.1f} ns "
          f"at {record['corner']}, vcm {record['vcm']:g} V, against {record['predicted_ns']:.1f} ns predicted")
    print(f"kick transfer at RST's assertion {kick['transfer']:.4g}: worst of {kick['samples']} samples "
          f"{kick['worst_mv']:.4f} mV on COL against {kick['latch_kick_mv']:.1f} mV predicted on Z")


def placed(where: str, line: str) -> str:
    """The line with where after its pass word, or before it when it has none."""
    verdict, _, rest = line.partition(" ")
    return f"pass {where}: {rest}" if verdict == "pass" else f"{where}: {line}"


def run_predict_check(args):
    at_least(args.samples, 2, "--samples", "a sigma needs two samples at least")
    figures = predict.run(Path(args.sizes), predict.CHECK_CORNER)
    predicted = {name: predict.figure(figures, name) for name in predict.HAND_FIGURES}
    hand = predict.hand_figures()
    for line in predict.judge_hand(predicted, hand):
        print(placed(predict.CHECK_CORNER, line), flush=True)
    kicks = {name: predict.figure(figures, name) for name in ("kick_mv",) + predict.KICK_EVENTS}
    for line in predict.judge_kick(kicks, hand):
        print(placed(f"{predict.CHECK_CORNER}, vcm {predict.CHECK_VCM:g} V", line), flush=True)
    currents = predict.load_spread(Path(args.work) / "load", samples=args.samples,
                                   what=f"predict-check: the slice's operating point at {predict.CHECK_CORNER}, "
                                        f"{args.samples} seeds")
    print(placed(predict.CHECK_CORNER, predict.judge_spread(currents, predict.figure(figures, "load_sigma_ua"))),
          flush=True)
    measured = predict.offset_samples(Path(args.work) / "offset", samples=args.samples,
                                      what=f"predict-check: the offset bench at {predict.CHECK_CORNER}, "
                                           f"{args.samples} seeds")
    print(placed(f"{predict.CHECK_CORNER}, vcm {predict.CHECK_VCM:g} V",
                 predict.judge_offset(measured, predict.figure(figures, "offset_sigma_mv"))), flush=True)


def run_size(args):
    hand_path = Path(args.hand)
    hand = sizes.read(hand_path)
    settings = size.Settings(seed=args.seed, population=args.population, generations=args.generations,
                             refine=args.refine, trials=args.trials, candidates=args.candidates, samples=args.samples,
                             workers=args.workers or spice.workers_available())
    settings.check()
    evaluator = size.Evaluator(hand)
    outcome = size.run(evaluator, settings, Path(args.work))
    try:
        Path(args.front).parent.mkdir(parents=True, exist_ok=True)
        Path(args.front).write_text(size.front_text(outcome, settings, hand_path))
        size.plot(outcome, Path(args.plot))
    except OSError as error:
        raise size.SizeError(f"cannot write the front: {error.strerror or error} ({error.filename})") from None
    for line in size.report(outcome, size.limits()):
        print(line, flush=True)
    print(f"front written to {args.front}, plot to {args.plot}")
    if outcome.chosen is None:
        raise size.SizeError("no point of the front met the rule and its simulation; sizes not written")
    line = size.sizes_line(settings, hand_path)
    try:
        Path(args.out).write_text(sizes.render(outcome.chosen.sizes, line))
        Path(args.pair_out).write_text(sizes.render(sizes.cell_file(outcome.chosen.sizes, "input_pair"), line))
    except OSError as error:
        raise size.SizeError(f"cannot write the sizes: {error.strerror or error} ({error.filename})") from None
    print(f"sizes written to {args.out} and {args.pair_out}")


def run_compare_hand(args):
    if args.samples < 2:
        raise size.SizeError(f"--samples {args.samples}: a sigma needs two samples at least")
    hand = sizes.read(args.hand)
    chosen = sizes.read(args.sizes)
    evaluator = size.Evaluator(hand)
    work = Path(args.work)
    sides = {}
    for name, entry, predicted in (("hand", hand, size.hand_figures(evaluator)),
                                   ("chosen", chosen, evaluator.figures(chosen))):
        print(f"compare-hand: {name} sizes, {args.samples} offset runs and one convert run at tt", flush=True)
        sides[name] = size.simulated_side(entry, predicted, work / name, args.samples,
                                          what=f"compare-hand: the offset bench on the {name} sizes at tt")
    for name, side in sides.items():
        print(f"{name}: predicted offset sigma {side.predicted['offset_sigma_mv']:.3f} mV (worst corner), "
              f"Monte Carlo {side.offset_mv:.3f} mV (mean {side.offset_mean_mv:+.3f} mV, {args.samples} seeds at "
              f"tt, vcm 0.95 V); area {side.predicted['area_um2']:.1f} um2; supply current "
              f"{side.predicted['supply_current_ua']:.3f} uA predicted, {side.current_ua:.3f} uA simulated at tt; "
              f"delay {side.predicted['delay_ns']:.1f} ns predicted at the worst corner, {side.delay_ns:.1f} ns "
              f"simulated at tt")
    lines, failures = size.judge_dominance(sides["hand"], sides["chosen"])
    for line in lines:
        print(line, flush=True)
    if failures:
        raise size.SizeError("; ".join(failures))


def run_bench_cost(args):
    at_least(args.repeats, 1, "--repeats", "a cost needs one run at least")
    for line in benchcost.cost(Path(args.work), repeats=args.repeats):
        print(line, flush=True)


def run_bench_compare(args):
    for line in benchcost.compare(Path(args.signoff_run), Path(args.work), Path(args.out), Path(args.pending)):
        print(line, flush=True)


def run_area_check(args):
    lines, failures = area.check()
    for line in lines:
        print(line, flush=True)
    lines, cell_failures = cell_area.check(pending_path=Path(args.pending))
    for line in lines:
        print(line, flush=True)
    failures += cell_failures
    if failures:
        raise area.AreaError("; ".join(failures))


def run_pixel_span(args):
    spans = convert.span(args.corners.split(","), Path(args.work))
    for line in convert.judge_span(spans, Path(args.pending)):
        print(f"pixel_3t: {line}")


def os_error(error: OSError) -> str:
    """One line for an operating system's error on a path."""
    where = error.filename if error.filename2 is None else f"{error.filename} to {error.filename2}"
    reason = error.strerror or str(error)
    if isinstance(error, FileExistsError) and error.filename and Path(error.filename).is_file():
        reason = "a file stands where a folder must be made"
    return f"{where}: {reason}" if where is not None else reason


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="kotta-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write cells/CELL/CELL.spice from sizes/CELL.toml, or with --sizes "
                                                  "write a slice's sizes into its xschem schematics")
    chosen = command.add_mutually_exclusive_group()
    chosen.add_argument("--cell", default="input_pair", help="a pair cell with sizes/CELL.toml (default %(default)s)")
    chosen.add_argument("--sizes", help="a sizes file of every own cell, for example sizes/comparator_slice.toml")
    command.set_defaults(run=run_netlist)

    command = commands.add_parser("schematic-check", help="judge the netlist exported by make schematic against the "
                                                          "sizes file, and its unformable arrays against the pending list")
    command.add_argument("--sizes", default="sizes/comparator_slice.toml",
                         help="the slice's sizes file (default %(default)s)")
    command.add_argument("--netlist", default="cells/comparator_slice/comparator_slice.spice",
                         help="the netlist exported by make schematic (default %(default)s)")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_schematic_check)

    command = commands.add_parser("layout", help="write layout/CELL.tcl and build/gds/CELL.gds")
    command.add_argument("--cell", default="input_pair", help="a pair cell with sizes/CELL.toml (default %(default)s)")
    command.add_argument("--sizes", help="a pair cell's sizes file, default sizes/CELL.toml")
    command.add_argument("--tcl", help="default layout/CELL.tcl")
    command.add_argument("--gds", help="default build/gds/CELL.gds")
    drawn = command.add_mutually_exclusive_group()
    drawn.add_argument("--script-only", action="store_true", help="write the Tcl without running Magic")
    drawn.add_argument("--from-script", action="store_true", help="run Magic on the Tcl as it stands")
    command.set_defaults(run=run_layout)

    command = commands.add_parser("cell", help="write layout/NAME.tcl, its abstract in build/abstracts and "
                                               "build/gds/NAME.gds for one of the slice's own cells")
    command.add_argument("--name", required=True, help="a cell of the floorplan")
    command.add_argument("--sizes", default="sizes/comparator_slice.toml", help="default %(default)s")
    command.add_argument("--floorplan", default="layout/cells.toml", help="default %(default)s")
    command.add_argument("--tcl", help="default layout/NAME.tcl")
    command.add_argument("--gds", help="default build/gds/NAME.gds")
    command.add_argument("--abstract", help="default build/abstracts/NAME.json")
    drawn = command.add_mutually_exclusive_group()
    drawn.add_argument("--script-only", action="store_true", help="write the Tcl and the abstract without running Magic")
    drawn.add_argument("--from-script", action="store_true", help="run Magic on the Tcl as it stands")
    command.set_defaults(run=run_cell)

    command = commands.add_parser("geometry", help="write the device positions of a built GDS to build/geometry/CELL.json")
    command.add_argument("--cell", default="input_pair", help="the cell's name in the GDS (default %(default)s)")
    command.add_argument("--gds", help="default build/gds/CELL.gds")
    command.add_argument("--out", help="default build/geometry/CELL.json")
    command.set_defaults(run=run_geometry)

    command = commands.add_parser("rules", help="judge every matched array of a position file against the matching "
                                                "rules; exit 1 on a broken rule, 2 when it cannot judge")
    command.add_argument("positions", help="a position file written by kotta-sizer geometry")
    command.add_argument("--sizes", help="default sizes/CELL.toml of the position file's cell")
    command.set_defaults(run=run_rules)

    command = commands.add_parser("pattern", help="print a unit map with its dummy ring")
    command.add_argument("name", help=f"one of {', '.join(patterns.PATTERNS)}")
    command.set_defaults(run=run_pattern)

    command = commands.add_parser("balance", help="compare the wiring capacitance of the two halves of each matched "
                                                  "array in an extracted netlist")
    command.add_argument("--cell", default="input_pair",
                         help="a laid-out cell with a matched array of two devices (default %(default)s)")
    command.add_argument("--sizes", help="default sizes/CELL.toml, or sizes/comparator_slice.toml for a cell "
                                         "without its own file")
    command.add_argument("--netlist", help="default build/extracted/CELL.spice")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_balance)

    command = commands.add_parser("pair-mc", help="offset sigma of a pair in kit Monte Carlo against the prediction")
    command.add_argument("--cell", default="input_pair",
                         help="a pair cell with sizes/CELL.toml and its netlist (default %(default)s)")
    command.add_argument("--samples", type=int, default=200,
                         help="Monte Carlo pairs, two at least (default %(default)s)")
    command.add_argument("--seed", type=int, default=1, help="first seed (default %(default)s)")
    command.set_defaults(run=run_pair_mc)

    command = commands.add_parser("fit", help="fit the kit's threshold mismatch by Monte Carlo into data/pelgrom.json")
    command.add_argument("--kit", default="sky130A", help="kit under PDK_ROOT (default %(default)s)")
    command.add_argument("--pairs", type=int, default=fit.PAIRS,
                         help="pairs per geometry, two at least (default %(default)s)")
    command.add_argument("--strong-pairs", type=int, default=fit.STRONG_PAIRS,
                         help="pairs per geometry at the strong density, two at least (default %(default)s)")
    command.add_argument("--workers", type=int, help="default: the cores this process may use")
    command.add_argument("--out", default="data/pelgrom.json", help="default %(default)s")
    command.add_argument("--plot", default="build/pelgrom.png", help="default %(default)s")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_fit)

    command = commands.add_parser("fit-check", help="judge a written fit against the pending list")
    command.add_argument("--fit", default="data/pelgrom.json", help="default %(default)s")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_fit_check)

    command = commands.add_parser("gmid", help="write the gm/ID tables of both devices at the specification's corners")
    command.add_argument("--limits", default="signoff/comparator.limits.toml",
                         help="the specification, whose corners are swept (default %(default)s)")
    command.add_argument("--out", default="data", help="folder of the tables (default %(default)s)")
    command.add_argument("--workers", type=int, help="default: the cores this process may use")
    command.set_defaults(run=run_gmid)

    command = commands.add_parser("bench-fit", help="cost per pair of one ngspice run per pair with .lib against the runner")
    command.add_argument("--kit", default="sky130A", help="kit under PDK_ROOT (default %(default)s)")
    command.add_argument("--single", type=int, default=20, help="pairs run one per ngspice process (default %(default)s)")
    command.add_argument("--pooled", type=int, default=1000, help="pairs run through the runner (default %(default)s)")
    command.add_argument("--workers", type=int, help="default: the cores this process may use")
    command.set_defaults(run=run_bench_fit)

    command = commands.add_parser("strong-probe", help="the same seeds at the fit's two densities, pair by pair")
    command.add_argument("--kit", default="sky130A", help="kit under PDK_ROOT (default %(default)s)")
    command.add_argument("--workers", type=int, help="default: the cores this process may use")
    command.set_defaults(run=run_strong_probe)

    command = commands.add_parser("offset-check", help="the offset bench's trip point against a settled transfer, and its sign")
    command.add_argument("--corner", default="tt", help="a corner of the specification (default %(default)s)")
    command.add_argument("--vcm", type=float, default=0.95, help="common mode in V (default %(default)s)")
    command.add_argument("--seed", type=int, default=1, help="Monte Carlo seed of the seeded run (default %(default)s)")
    command.add_argument("--work", default="build/offset_check", help="run folder (default %(default)s)")
    command.set_defaults(run=run_offset_check)

    command = commands.add_parser("convert-check", help="the convert bench's figures against hand calculations, and its sense")
    command.add_argument("--corner", default="tt", help="a corner of the specification (default %(default)s)")
    command.add_argument("--vcm", type=float, default=0.95, help="common mode in V (default %(default)s)")
    command.add_argument("--work", default="build/convert_check", help="run folder (default %(default)s)")
    command.set_defaults(run=run_convert_check)

    command = commands.add_parser("latch-check", help="study deck: the latch's threshold, its spread, regeneration and kick against hand calculations")
    command.add_argument("--samples", type=int, default=latch.SAMPLES,
                         help="Monte Carlo samples, two at least (default %(default)s)")
    command.add_argument("--seed", type=int, default=latch.SEED, help="first seed, one more for each sample (default %(default)s)")
    command.add_argument("--work", default="build/latch_check", help="run folder (default %(default)s)")
    command.set_defaults(run=run_latch_check)

    command = commands.add_parser("area-check", help="predicted area of the pair cells and of the slice's own cells "
                                                     "against their GDS, and the slice's area")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_area_check)

    command = commands.add_parser("slice-op", help="study deck: the slice's levels, currents, gm and capacitances at each corner")
    command.add_argument("--work", default="build/slice_op", help="run folder (default %(default)s)")
    command.set_defaults(run=run_slice_op)

    command = commands.add_parser("az-rise", help="study deck: COL's kick at AZ's rise on the slice and on three "
                                                  "study variants of its switches, against an even draw by hand")
    command.add_argument("--work", default="build/az_rise", help="run folder (default %(default)s)")
    command.set_defaults(run=run_az_rise)

    command = commands.add_parser("pixel-span", help="the 3T pixel's own column span at each corner")
    command.add_argument("--corners", default="tt,ss_hot,ff_cold",
                         help="corners of the specification, comma-separated (default %(default)s)")
    command.add_argument("--work", default="build/pixel_span", help="run folder (default %(default)s)")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_pixel_span)

    command = commands.add_parser("predict", help="the slice's figures predicted from its sizes file")
    command.add_argument("sizes", nargs="?", default="sizes/comparator_slice.toml",
                         help="the slice's sizes file (default %(default)s)")
    command.add_argument("--corner", default=None, help="one corner of the specification (default: the worst of "
                                                        "the three)")
    command.add_argument("--pending", default="signoff/pending", help="default %(default)s")
    command.set_defaults(run=run_predict)

    command = commands.add_parser("delay-fit", help="the delay correction and the reset kick's transfer from Monte "
                                                    "Carlo at ss_hot, on the hand sizing that kotta-sizer size starts from")
    command.add_argument("--sizes", default="sizes/comparator_slice_hand.toml", help="default %(default)s")
    command.add_argument("--samples", type=int, default=predict.FIT_SAMPLES,
                         help="convert runs, one at least (default %(default)s)")
    command.add_argument("--work", default="build/delay_fit", help="run folder (default %(default)s)")
    command.add_argument("--out", default=str(predict.CORRECTION), help="default %(default)s")
    command.add_argument("--kick-out", default=str(predict.KICK_CORRECTION), help="default %(default)s")
    command.set_defaults(run=run_delay_fit)

    command = commands.add_parser("predict-check", help="predicted offset sigma against Monte Carlo of the offset bench")
    command.add_argument("--sizes", default="sizes/comparator_slice.toml",
                         help="the slice's sizes file (default %(default)s)")
    command.add_argument("--samples", type=int, default=predict.CHECK_SAMPLES,
                         help="Monte Carlo samples of each check, two at least (default %(default)s)")
    command.add_argument("--work", default="build/predict_check", help="run folder (default %(default)s)")
    command.set_defaults(run=run_predict_check)

    command = commands.add_parser("size", help="search the slice's sizes for the front of offset, area and current, "
                                               "choose a point, split its arrays and write its sizes file")
    command.add_argument("--hand", default=str(size.HAND), help="the hand sizing, the search's start and the point "
                                                                 "to beat (default %(default)s)")
    command.add_argument("--out", default=str(size.CHOSEN), help="default %(default)s")
    command.add_argument("--pair-out", default="sizes/input_pair.toml", help="default %(default)s")
    command.add_argument("--front", default=str(size.FRONT), help="default %(default)s")
    command.add_argument("--plot", default="build/front.png", help="default %(default)s")
    command.add_argument("--work", default="build/size", help="default %(default)s")
    command.add_argument("--seed", type=int, default=1, help="seed of NSGA-II and Optuna (default %(default)s)")
    command.add_argument("--population", type=int, default=size.Settings.population, help="default %(default)s")
    command.add_argument("--generations", type=int, default=size.Settings.generations, help="default %(default)s")
    command.add_argument("--refine", type=int, default=size.Settings.refine, help="generations of the second "
                         "search, within the rule (default %(default)s)")
    command.add_argument("--trials", type=int, default=size.Settings.trials, help="Optuna trials per point "
                                                                                  "(default %(default)s)")
    command.add_argument("--candidates", type=int, default=size.Settings.candidates, help="points split and "
                         "simulated at most (default %(default)s)")
    command.add_argument("--samples", type=int, default=size.Settings.samples, help="convert runs per simulated "
                                                                                    "point (default %(default)s)")
    command.add_argument("--workers", type=int, help="default: the cores this process may use")
    command.set_defaults(run=run_size)

    command = commands.add_parser("compare-hand", help="the chosen sizes against the hand sizing: offset sigma over "
                                                       "common Monte Carlo seeds, area and supply current")
    command.add_argument("--hand", default=str(size.HAND), help="default %(default)s")
    command.add_argument("--sizes", default=str(size.CHOSEN), help="default %(default)s")
    command.add_argument("--samples", type=int, default=size.COMPARE_SAMPLES, help="offset runs of each sizing, "
                                                                                  "seeds 1 upwards (default %(default)s)")
    command.add_argument("--work", default="build/compare_hand", help="default %(default)s")
    command.set_defaults(run=run_compare_hand)

    command = commands.add_parser("bench-cost", help="a benchmark: CPU time of the offset and convert benches against "
                                                    "those of the fourth review, and the extraction factor")
    command.add_argument("--repeats", type=int, default=2,
                         help="runs of each bench, one at least (default %(default)s)")
    command.add_argument("--work", default="build/bench_cost", help="run folder (default %(default)s)")
    command.set_defaults(run=run_bench_cost)

    command = commands.add_parser("bench-compare", help="figures of the offset and convert benches against those of "
                                                        "the fourth review, on a signoff run's own decks")
    command.add_argument("--signoff-run", default="build/signoff/comparator",
                         help="folder of a signoff run's decks (default %(default)s)")
    command.add_argument("--work", default="build/bench_compare", help="run folder (default %(default)s)")
    command.add_argument("--out", default=str(Path("data") / "bench_compare.csv"), help="default %(default)s")
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command.set_defaults(run=run_bench_compare)

    args = parser.parse_args(argv)
    # subprocesses (ngspice, Magic, KLayout) read the kit's path from the environment as well
    os.environ["PDK_ROOT"] = spice.pdk_root()
    try:
        if getattr(args, "workers", None) is not None:
            at_least(args.workers, 1, "--workers", "a run needs one worker at least")
        return args.run(args) or 0
    except matching.MatchingError as error:
        print(f"kotta-sizer: cannot judge: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"kotta-sizer: {os_error(error)}", file=sys.stderr)
        return 1
    except (sizes.SizesError, patterns.PatternError, layout.LayoutError, balance.BalanceError,
            montecarlo.MonteCarloError, geometry.GeometryError, mismatch.MismatchError,
            spice.SpiceError, spice.KitError, gmid.GmidError, predict.PredictError, offset.OffsetError,
            convert.ConvertError, testbench.BenchError, latch.LatchError, schematic.SchematicError, area.AreaError,
            rules.RuleError, benchcost.CostError, size.SizeError, constraints.ConstraintError,
            pending.PendingError, az_rise.AzRiseError, UsageError) as error:
        print(f"kotta-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
