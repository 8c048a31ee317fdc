import math
import re
import shutil
import subprocess
from pathlib import Path

from kotta_sizer import mismatch
from kotta_sizer.sizes import Sizes, kit_root

VALUE = re.compile(r"^(v\(d[12]_\d+\))\s*=\s*(\S+)$")


class MonteCarloError(ValueError):
    pass


def deck(sizes: Sizes, netlist: Path, samples: int, seed: int, current: float) -> str:
    library = kit_root(sizes.kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [
        f"{sizes.cell} offset samples, each pair diode-connected at {current:g} A per device",
        f".lib {library.as_posix()} tt_mm",
        f".include {netlist.resolve().as_posix()}",
        f".option seed={seed}",
        "vdd vdd 0 1.8",
    ]
    for sample in range(samples):
        lines += [
            f"x{sample} d1_{sample} d2_{sample} d1_{sample} d2_{sample} 0 0 {sizes.cell}",
            f"ia{sample} vdd d1_{sample} {current:g}",
            f"ib{sample} vdd d2_{sample} {current:g}",
        ]
    lines += [".control", "op"]
    lines += [f"print v(d1_{sample}) v(d2_{sample})" for sample in range(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text: str, samples: int) -> list[float]:
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MonteCarloError(f"ngspice printed {line.strip()!r}, which is not a voltage") from None
    offsets = []
    for sample in range(samples):
        try:
            offsets.append((values[f"v(d1_{sample})"] - values[f"v(d2_{sample})"]) * 1e3)
        except KeyError:
            raise MonteCarloError(f"ngspice printed no voltage for sample {sample}") from None
    return offsets


def sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise MonteCarloError("a sigma needs two samples at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def run_deck(ngspice: str, text: str, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / "pair_mc.sp").write_text(text)
    result = subprocess.run([ngspice, "-b", "pair_mc.sp"], cwd=work, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (work / "pair_mc.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MonteCarloError(f"ngspice failed, see {work / 'pair_mc.out'}")
    return result.stdout


def run(sizes: Sizes, netlist: Path, work: Path, samples: int = 200, seed: int = 1,
        current: float = 1e-6, per_deck: int = 40) -> dict:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MonteCarloError("ngspice is not on PATH")

    # ngspice sets up subcircuit instances in worse than linear time, so the samples are
    # split over decks of per_deck pairs, each with its own fixed seed
    offsets = []
    for index, start in enumerate(range(0, samples, per_deck)):
        count = min(per_deck, samples - start)
        text = deck(sizes, netlist, count, seed + index, current)
        offsets += parse(run_deck(ngspice, text, work / f"deck{index}"), count)

    units = sizes.multiplier * sizes.fingers
    return {
        "samples": samples,
        "seeds": list(range(seed, seed + math.ceil(samples / per_deck))),
        "mean_mv": sum(offsets) / samples,
        "sigma_mv": sigma(offsets),
        "predicted_mv": mismatch.pair_sigma_mv(sizes.model, sizes.w_finger, sizes.l, units),
    }


def band(samples: int) -> float:
    # three standard errors of a sample sigma, as a fraction
    if samples < 2:
        raise MonteCarloError("a band needs two samples at least")
    return 3 / math.sqrt(2 * (samples - 1))


def agrees(measured_mv: float, predicted_mv: float, samples: int) -> bool:
    if predicted_mv <= 0 or measured_mv < 0:
        raise MonteCarloError(f"sigma {measured_mv} mV against {predicted_mv} mV cannot be compared")
    return abs(measured_mv / predicted_mv - 1) <= band(samples)
