import os
import resource
import shutil
import subprocess
import time
from pathlib import Path

from kotta_sizer import fit, spice

# a benchmark, not a gate: it prints what it measured and judges nothing
MODEL = "sky130_fd_pr__nfet_01v8"
GEOMETRY = (1.0, 1.0)
SEED = 700_001


def _children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lib_text(deck: spice.Deck, kit: str) -> str:
    # the deck as a one-sample-per-run Monte Carlo writes it: the kit's section by .lib
    lines = [deck.title, f".lib {spice.library(kit).as_posix()} {deck.section}", f".option seed={deck.seed}",
             deck.body.rstrip(), ".end", ""]
    return "\n".join(lines)


def run_lib(deck: spice.Deck, work: Path, kit: str) -> dict[str, float]:
    folder = work / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice.spinit(kit))
    (folder / "deck.sp").write_text(lib_text(deck, kit))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = folder / "deck.out"
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SpiceError(f"deck {deck.name}: ngspice exited with {result.returncode} (see {output})")
    return spice.parse(deck, result.stdout + result.stderr, output)


def fit_cost(kit: str, work: Path, single: int = 20, pooled: int = 1000, workers: int | None = None) -> list[str]:
    if single < 1 or pooled < 1:
        raise spice.SpiceError("the benchmark needs one pair at least on each side")
    device = fit.DEVICES[MODEL]
    w, l = GEOMETRY
    workers = workers or spice.workers_available()

    # one ngspice process per pair, one after another, seeds SEED, SEED + 1, ...
    decks = [fit.pair_deck(device, w, l, 1, device.density, SEED + index, f"single_{index}") for index in range(single)]
    cpu, start = _children_cpu(), time.perf_counter()
    singles = [run_lib(deck, work / "single", kit) for deck in decks]
    single_wall, single_cpu = time.perf_counter() - start, _children_cpu() - cpu

    # the runner: decks of fit.PER_DECK pairs from the same first seed, on the pool
    decks = fit.plan(device, w, l, pooled, device.density, SEED, "pooled")
    cpu, start = _children_cpu(), time.perf_counter()
    results = spice.run(decks, work / "pooled", kit=kit, workers=workers,
                        what=f"bench-fit: {pooled} pairs in decks of {fit.PER_DECK} on the pool", every=spice.PROGRESS_EVERY)
    pooled_wall, pooled_cpu = time.perf_counter() - start, _children_cpu() - cpu

    # the first pair of each route has the same seed, so the two ways of loading the kit can be compared
    first_lib = (singles[0]["v(a0)"] - singles[0]["v(b0)"]) * 1e3
    first_runner = (results[decks[0].name]["v(a0)"] - results[decks[0].name]["v(b0)"]) * 1e3

    per_single = 1e3 * single_wall / single
    per_pooled = 1e3 * pooled_wall / pooled
    return [
        f"{MODEL} pairs at W = {w:g} um, L = {l:g} um under {fit.SECTION}, first seed {SEED}",
        f"one ngspice process per pair with .lib: {single} pairs in {single_wall:.1f} s wall on one core, "
        f"{per_single:.1f} ms a pair ({1e3 * single_cpu / single:.1f} ms of CPU a pair)",
        f"runner, decks of {fit.PER_DECK} pairs with include lines: {pooled} pairs in {pooled_wall:.2f} s wall "
        f"on {workers} workers, {per_pooled:.2f} ms a pair ({1e3 * pooled_cpu / pooled:.2f} ms of CPU a pair)",
        f"ratio of wall time a pair: {per_single / per_pooled:.0f}; "
        f"ratio of CPU time a pair: {(single_cpu / single) / (pooled_cpu / pooled):.0f}",
        f"first pair at seed {SEED}: {first_lib:+.4f} mV by .lib, {first_runner:+.4f} mV by include lines",
    ]


PROBE_GEOMETRIES = ((0.5, 0.5), (1.0, 1.0), (4.0, 4.0))
PROBE_PAIRS = 50
PROBE_SEED = 4242


def strong_probe(kit: str, work: Path, workers: int | None = None) -> list[str]:
    # the same seed at the fit's two densities: a threshold-only draw gives the same pairs, scaled
    import numpy as np

    decks = {}
    for model, device in fit.DEVICES.items():
        for w, l in PROBE_GEOMETRIES:
            for label, density in (("main", device.density), ("strong", device.strong_density)):
                name = f"{device.short}_{label}_w{w:g}_l{l:g}"
                decks[(model, w, l, label)] = fit.pair_deck(device, w, l, PROBE_PAIRS, density, PROBE_SEED, name)
    results = spice.run(list(decks.values()), work, kit=kit, workers=workers, what="strong-probe",
                        labels={deck.name: deck.name for deck in decks.values()})

    def offsets(deck):
        printed = results[deck.name]
        return np.array([printed[f"v(a{pair})"] - printed[f"v(b{pair})"] for pair in range(PROBE_PAIRS)])

    lines = [f"{PROBE_PAIRS} pairs a geometry under {fit.SECTION}, seed {PROBE_SEED} at both densities"]
    for model, device in fit.DEVICES.items():
        for w, l in PROBE_GEOMETRIES:
            slope, correlation, left = pair_scale(offsets(decks[(model, w, l, "main")]),
                                                  offsets(decks[(model, w, l, "strong")]))
            lines.append(f"{device.short} W = {w:g} um, L = {l:g} um: strong = {slope:.4f} x main, "
                         f"correlation {correlation:.6f}, rms left {left:.2e} of the strong rms")
    return lines


def pair_scale(main, strong) -> tuple[float, float, float]:
    # least-squares scale through the origin, the correlation, and the rms left as a fraction of the strong rms
    import numpy as np

    main, strong = np.asarray(main, dtype=float), np.asarray(strong, dtype=float)
    if main.shape != strong.shape or main.size < 2:
        raise spice.SpiceError(f"{main.size} and {strong.size} offsets cannot be compared pair by pair")
    if not (np.all(np.isfinite(main)) and np.all(np.isfinite(strong))) or not np.any(main) or not np.any(strong):
        raise spice.SpiceError("offsets that are zero or not finite cannot be compared")
    slope = float(np.dot(main, strong) / np.dot(main, main))
    left = strong - slope * main
    return slope, float(np.corrcoef(main, strong)[0, 1]), float(np.sqrt(np.mean(left ** 2) / np.mean(strong ** 2)))
