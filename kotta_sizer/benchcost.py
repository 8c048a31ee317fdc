"""The offset and convert benches against those of the fourth review: their cost on one core, the figures
of both on signoff's own decks, and the cost of a run on the extracted input_pair against its schematic."""
import csv
import itertools
import math
import os
import resource
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import pending, spice, testbench
from kotta_sizer.testbench import ROUNDING

REVIEW = Path("benches") / "review4"
BENCHES = ("offset", "convert")
FIGURES = {"offset": ("vos_mv", "vres_mv", "az_error_mv"),
           "convert": ("delay_ns", "ivdd_ua", "kick_mv", "transitions")}
# what each figure is held to between the two benches: one cell of the 0.05 mV search, one step of the
# convert row (2 ns), and for the figures that no search sets, the last printed digit
RESOLUTION = {"vos_mv": 0.05, "vres_mv": 0.05, "az_error_mv": 1e-5, "delay_ns": 2.0, "ivdd_ua": 1e-5,
              "kick_mv": 1e-3, "transitions": 0.0}
# the samples of signoff's run that DR-21 names, and the fault whose runs it names
VCM = "1.3"
FAULT = "halved_input_width"
MISS = "kotta:miss:bench_compare_{bench}_{run}_{figure}"
HEADER_END = ".include cells.spice"
EXTRACTED_PAIR = Path("build") / "signoff" / "comparator.extract.input_pair" / "netlists" / "input_pair.spice"
CORNERS = ("tt", "ss_hot", "ff_cold")


class CostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    folder: Path
    # the cells that the deck includes, where they are not in its own folder
    cells: Path | None = None

    def cells_path(self) -> Path:
        return self.cells or self.folder / "cells.spice"


def bench_body(path: Path) -> str:
    """The bench without its title line, as signoff puts it after its own header."""
    with testbench.raised_as(CostError):
        text = testbench.bench_text(path)
    return text.split("\n", 1)[1]


def header(run_sp: Path) -> str:
    """signoff's deck up to its include of the cells, which is the same for every bench of the run."""
    try:
        text = run_sp.read_text()
    except FileNotFoundError:
        raise CostError(f"no signoff deck at {run_sp}: run make signoff first") from None
    end = text.find("\n" + HEADER_END + "\n")
    if end < 0:
        raise CostError(f"{run_sp}: no line {HEADER_END!r}, so the header cannot be told from the bench")
    return text[:end + len(HEADER_END) + 2]


def runs(signoff_run: Path) -> list[Run]:
    """The DR-21 set from a signoff run folder: every sample at vcm 1.3 V of each bench, the nominal runs at every
    corner and vcm, and the fault's offset runs. signoff runs the convert bench on samples only, so its nominal
    runs take the nominal offset run's header at the same point and the cells of a convert run."""
    spec = signoff_run / "spec"
    found = []
    for bench in BENCHES:
        folder = spec / bench
        if not folder.is_dir():
            raise CostError(f"{folder}: no {bench} runs in the signoff run")
        for path in sorted(folder.iterdir(), key=lambda p: p.name):
            sampled = "_sample_" in path.name
            if (sampled and f"_vcm_{VCM}_sample_" in path.name) or (bench == "offset" and not sampled):
                found.append(Run(bench, path.name, path))
    fault = signoff_run / "faults" / FAULT / "run" / "spec" / "offset"
    if not fault.is_dir():
        raise CostError(f"{fault}: no runs of the fault {FAULT} in the signoff run")
    found += [Run("offset", f"{FAULT}_{path.name}", path) for path in sorted(fault.iterdir(), key=lambda p: p.name)]
    for bench in BENCHES:
        if not any(run.bench == bench and "_sample_" in run.name for run in found):
            raise CostError(f"{signoff_run}: no {bench} samples at vcm {VCM} V")
    convert_cells = next(run.folder for run in found if run.bench == "convert") / "cells.spice"
    found += [Run("convert", run.name, run.folder, convert_cells) for run in list(found)
              if run.bench == "offset" and "_sample_" not in run.name and not run.name.startswith(FAULT)]
    return found


def parse(text: str, figures: tuple[str, ...]) -> dict[str, float | None]:
    """Each figure as printed, or None where the bench printed no figure; a garbled figure fails."""
    found: dict[str, float | None] = {name: None for name in figures}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if match and match.group(1) in found:
            try:
                number = float(match.group(2))
            except ValueError:
                raise CostError(f"{line.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise CostError(f"{line.strip()!r} is not finite")
            found[match.group(1)] = number
    return found


def run_ngspice(text: str, folder: Path, core: int | None = None) -> tuple[str, float]:
    """ngspice's output for one deck, and the CPU time (user and system) of its process; with a core, pinned
    to it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spinit("sky130A"))
    (folder / "run.sp").write_text(text)
    pinned = ["taskset", "-c", str(core)] if core is not None else []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(pinned + ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise CostError(f"ngspice exited with {result.returncode} (see {folder / 'run.log'})")
    for line in output.splitlines():
        if spice.ERROR.match(line):
            raise CostError(f"ngspice reported {line.strip()!r} (see {folder / 'run.log'})")
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_deck(text: str, cells: Path, folder: Path) -> str:
    """One of signoff's decks with another bench, beside a copy of its cells."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells.read_text())
    return run_ngspice(text, folder)[0]


def differences(old: dict, new: dict, resolution: dict = RESOLUTION) -> list[str]:
    """Each figure where the two benches differ by more than its resolution, or where one printed none."""
    found = []
    for name in old:
        a, b = old[name], new.get(name)
        if a is None and b is None:
            continue
        if a is None or b is None:
            found.append(f"{name} old {a} new {b}")
        elif abs(b - a) > resolution[name] + ROUNDING:
            found.append(f"{name} old {a:g} new {b:g}")
    return found


def compare(signoff_run: Path, work: Path, out: Path, pending_path: Path, root: Path = Path("."),
            workers: int | None = None) -> list[str]:
    chosen = runs(signoff_run)
    bodies = {(bench, version): bench_body(root / folder / f"{bench}.sp")
              for bench in BENCHES for version, folder in (("old", REVIEW), ("new", Path("benches")))}

    def one(job):
        run, version = job
        text = header(run.folder / "run.sp") + bodies[(run.bench, version)]
        output = run_deck(text, run.cells_path(), work / run.bench / run.name / version)
        return parse(output, FIGURES[run.bench])

    jobs = [(run, version) for run in chosen for version in ("old", "new")]
    with ThreadPoolExecutor(max_workers=workers or spice.workers_available()) as pool:
        results = list(pool.map(one, jobs))
    figures = {(job[0].bench, job[0].name, job[1]): result for job, result in zip(jobs, results)}

    rows, lines, failures = judge(chosen, figures, pending_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write(f"# generated by kotta-sizer bench-compare (make bench-compare) from {signoff_run}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "run", "figure", "review4", "now", "same"])
        writer.writerows(rows)
    if failures:
        raise CostError("; ".join(failures))
    return lines


def judge(chosen: list[Run], figures: dict, pending_path: Path) -> tuple[list[list], list[str], list[str]]:
    """A row for each run and figure, a count for each figure, and the failures: a run whose figures differ
    must stand on the pending list as a miss, and a listed miss that no longer differs must go."""
    rows, lines, failures = [], [], []
    counts: dict[tuple[str, str], list[int]] = {}
    try:
        listed = pending.keys(pending_path)
    except pending.PendingError as error:
        raise CostError(str(error)) from None
    differing_keys = set()
    for run in chosen:
        old, new = figures[(run.bench, run.name, "old")], figures[(run.bench, run.name, "new")]
        differing = differences(old, new)
        for name in FIGURES[run.bench]:
            same = not any(item.split()[0] == name for item in differing)
            rows.append([run.bench, run.name, name, old[name], new[name], "yes" if same else "no"])
            tally = counts.setdefault((run.bench, name), [0, 0])
            tally[0 if same else 1] += 1
            if not same:
                key = MISS.format(bench=run.bench, run=run.name, figure=name)
                differing_keys.add(key)
                miss = f"{run.bench} {run.name}: {name} {old[name]} with the bench of the fourth review, {new[name]} now"
                if key in listed:
                    lines.append(f"listed miss {key}: {miss}")
                else:
                    failures.append(f"{key} is not met and not listed: {miss}")
    for (bench, name), (same, differ) in counts.items():
        lines.append(f"{bench} {name}: {same} runs the same within {RESOLUTION[name]:g}, {differ} differ")
    for key in sorted(listed):
        if key.startswith("kotta:miss:bench_compare_") and "*" not in key and key not in differing_keys:
            failures.append(f"{key} is met but still listed: remove the row")
    return rows, lines, failures


# cost on one core

def pinned_core() -> int:
    return min(os.sched_getaffinity(0))


def cpu_seconds(text: str, folder: Path, core: int) -> float:
    """The ngspice process's CPU time for one deck, run alone on one core."""
    return run_ngspice(text, folder, core)[1]


def deck_text(bench_path: Path, chosen: testbench.Point, netlists, root: Path) -> str:
    text = bench_body(bench_path)
    with testbench.raised_as(CostError):
        body = testbench.body("* title\n" + text, chosen, root, netlists)
    deck = spice.Deck(name="cost", title=f"* cost of {bench_path}", section=chosen.section, body=body,
                      values=(), seed=chosen.seed, temp=chosen.temp)
    return spice.render(deck, "sky130A")


def least(times: list[float]) -> float:
    if not times:
        raise CostError("no timed run")
    return min(times)


def ratio(old: float, new: float) -> float:
    if old <= 0 or new <= 0:
        raise CostError(f"a cost of {old:g} s against {new:g} s cannot give a ratio")
    return old / new


def flat_instances(texts: list[str], top: str) -> int:
    """Kit devices in one instance of top, each subcircuit expanded as often as it is placed."""
    cells: dict[str, list[str]] = {}
    current = None
    for text in texts:
        for line in spice._logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                # nodes, then the model or cell, then its parameters
                named = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
                if not named:
                    raise CostError(f"instance {words[0]} names no model or cell")
                cells[current].append(named[-1])
    if top not in cells:
        raise CostError(f"no subcircuit {top}")

    def count(cell: str, seen: tuple[str, ...]) -> int:
        if cell in seen:
            raise CostError(f"subcircuit {cell} places itself")
        total = 0
        for model in cells[cell]:
            if model.startswith("sky130_fd_pr__"):
                total += 1
            elif model in cells:
                total += count(model, seen + (cell,))
            else:
                raise CostError(f"subcircuit {cell} places {model}, which is neither a kit device nor a cell read")
        return total

    return count(top, ())


# the legal arrays with their dummy rings hold about 128 kit instances (kotta-sizer architecture, CI; DR-17)
EXTRACTED_INSTANCES = 128
BUILT = ("offset", "convert", "slow_ramp")


def load_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CostError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CostError(f"{path}: {error}") from None


def signoff_runs(limits: Path, config: Path) -> dict[str, dict[str, int]]:
    """The runs of each bench in one signoff run, which shares runs between the rows of a bench: the samples
    at each point, one nominal run at each point where a row has no samples, and each fault's reruns."""
    rows = load_toml(limits).get("spec", []) + load_toml(config).get("spec", [])
    benches: dict[str, dict[str, int]] = {}
    by_name = {}
    for row in rows:
        if "figure" not in row or "name" not in row:
            raise CostError(f"a spec row without a name or figure: {row}")
        bench = row["figure"].split(".")[0]
        if bench == "comparator_slice":
            continue
        points = len(row.get("corners", [])) * len(row.get("at", {}).get("vcm", [None]))
        entry = benches.setdefault(bench, {"points": 0, "samples": 0, "nominal": 0, "faults": 0})
        entry["points"] = max(entry["points"], points)
        if "samples" in row:
            entry["samples"] = max(entry["samples"], row["samples"])
        else:
            entry["nominal"] = 1
        by_name[row["name"]] = (bench, points, row.get("samples", 1))
    for fault in load_toml(config).get("fault", []):
        kind, _, name = fault.get("fails", "").partition(":")
        if kind != "spec":
            continue
        if name not in by_name:
            raise CostError(f"fault {fault.get('name')} fails {fault.get('fails')}, which is no spec row")
        bench, points, samples = by_name[name]
        benches[bench]["faults"] += points * samples
    return {bench: {"samples": e["points"] * e["samples"], "nominal": e["points"] * e["nominal"],
                    "faults": e["faults"]} for bench, e in benches.items()}


def bare_pair(text: str) -> str:
    """The input pair without its dummy units, for the cost of a kit instance."""
    lines = [line for line in text.splitlines() if not line.upper().startswith("XDUM")]
    if len(lines) == len(text.splitlines()):
        raise CostError("the input pair has no dummy units to drop")
    return "\n".join(lines) + "\n"


def cost(work: Path, root: Path = Path("."), repeats: int = 2, vcm: float = 1.3, seed: int = 1) -> list[str]:
    core = pinned_core()
    lines = [f"CPU seconds of one ngspice run on core {core}, least of {repeats}, vcm {vcm:g} V, sample of seed {seed}"]
    now: dict[str, float] = {}
    for bench in BUILT:
        netlists = testbench.COLUMN_NETLISTS if bench == "convert" else testbench.SLICE_NETLISTS
        paths = {"now": root / "benches" / f"{bench}.sp"}
        if bench in BENCHES:
            paths["review4"] = root / REVIEW / f"{bench}.sp"
        spent = {version: 0.0 for version in paths}
        for corner in CORNERS:
            with testbench.raised_as(CostError):
                chosen = testbench.point(corner, vcm, seed, root / testbench.LIMITS)
            times = {}
            for version, path in sorted(paths.items(), reverse=True):
                text = deck_text(path, chosen, netlists, root)
                times[version] = least([cpu_seconds(text, work / bench / corner / f"{version}_{i}", core)
                                        for i in range(repeats)])
                spent[version] += times[version]
            if "review4" in times:
                lines.append(f"{bench} {corner}: {times['review4']:.2f} s with the bench of the fourth review, "
                             f"{times['now']:.2f} s now, {ratio(times['review4'], times['now']):.2f} times cheaper")
            else:
                lines.append(f"{bench} {corner}: {times['now']:.2f} s, unchanged since the fourth review")
        now[bench] = spent["now"] / len(CORNERS)
        if "review4" in spent:
            lines.append(f"{bench} over the three corners: {ratio(spent['review4'], spent['now']):.2f} times cheaper")

    # the offset bench at tt on three input pairs: without its dummies, as drawn, and as extracted by signoff
    extracted = root / EXTRACTED_PAIR
    if not extracted.is_file():
        raise CostError(f"no extracted input pair at {extracted}: run signoff extract signoff/comparator.toml input_pair")
    slice_netlist, pair_netlist = (root / path for path in testbench.SLICE_NETLISTS)
    bare = work / "pairs" / "bare_input_pair.spice"
    bare.parent.mkdir(parents=True, exist_ok=True)
    bare.write_text(bare_pair(pair_netlist.read_text()))
    with testbench.raised_as(CostError):
        chosen = testbench.point("tt", vcm, seed, root / testbench.LIMITS)
    pairs = {"bare": bare.resolve(), "schematic": pair_netlist.resolve(), "extracted": extracted.resolve()}
    times, counts = {}, {}
    for name, path in pairs.items():
        text = deck_text(root / "benches" / "offset.sp", chosen, (slice_netlist.resolve(), path), root)
        times[name] = least([cpu_seconds(text, work / "pairs" / f"{name}_{i}", core) for i in range(repeats)])
        counts[name] = flat_instances([slice_netlist.read_text(), path.read_text()], "comparator_slice")
        lines.append(f"offset tt on the slice with the {name} input pair ({counts[name]} kit instances): "
                     f"{times[name]:.2f} s")
    per_instance = (ratio(times["schematic"], times["bare"]) - 1) / (counts["schematic"] - counts["bare"])
    extraction = ratio(times["extracted"], times["schematic"])
    lines.append(f"extraction factor of the input pair: {extraction:.3f} (same {counts['schematic']} instances, "
                 f"with the wiring's capacitances)")
    lines.append(f"cost of one more kit instance: {100 * per_instance:.2f}% of a schematic run")
    added = EXTRACTED_INSTANCES - counts["schematic"]
    # the extracted capacitances join nets that the schematic has, so they add no node; a factor below one
    # is taken as one
    factor = (1 + per_instance * added) * max(1.0, extraction)
    lines.append(f"projected factor of the extracted slice: {factor:.2f} ({added} more instances at "
                 f"{100 * per_instance:.2f}% each, times the input pair's extraction factor or 1 if that is less)")

    total_now = total_projected = 0.0
    for bench, count in sorted(signoff_runs(root / testbench.LIMITS, root / "signoff" / "comparator.toml").items()):
        runs_count = count["samples"] + count["nominal"] + count["faults"]
        if bench not in now:
            lines.append(f"signoff {bench}: {runs_count} run{'s' if runs_count != 1 else ''}, bench not built, "
                         f"not projected")
            continue
        cpu = runs_count * now[bench]
        total_now += cpu
        total_projected += cpu * factor
        lines.append(f"signoff {bench}: {count['samples']} samples, {count['nominal']} nominal runs and "
                     f"{count['faults']} fault runs at {now[bench]:.2f} s: {cpu / 60:.1f} min of CPU on the schematic, "
                     f"{cpu * factor / 60:.1f} min projected on the extracted slice")
    lines.append(f"signoff benches: {total_now / 60:.1f} min of CPU on the schematic ({total_now / 120:.1f} min on "
                 f"two cores), {total_projected / 60:.1f} min projected on the extracted slice "
                 f"({total_projected / 120:.1f} min on two cores)")
    return lines
