import math
from pathlib import Path

from kotta_sizer import mismatch, netlist, spice
from kotta_sizer.sizes import Sizes


class MonteCarloError(ValueError):
    pass


def diode_nodes(sizes: Sizes, sample: int) -> list[str]:
    # each side's drain and gate on its own node, sources and bulk on ground
    nodes = {}
    for side, nets in enumerate(sizes.nets, start=1):
        nodes[nets["d"]] = nodes[nets["g"]] = f"d{side}_{sample}"
    for nets in sizes.nets:
        for terminal in "sb":
            if nets[terminal] in nodes:
                raise MonteCarloError(f"{sizes.source}: net {nets[terminal]} joins a source or the bulk "
                                      f"to a drain or gate, so the pair cannot be diode-connected")
    return [nodes.get(port, "0") for port in netlist.ports(sizes)]


def deck(sizes: Sizes, netlist_path: Path, samples: int, seed: int, current: float, name: str) -> spice.Deck:
    lines = [f".include {netlist_path.resolve().as_posix()}", "vdd vdd 0 1.8"]
    for sample in range(samples):
        lines += [
            f"x{sample} {' '.join(diode_nodes(sizes, sample))} {sizes.cell}",
            f"ia{sample} vdd d1_{sample} {current:g}",
            f"ib{sample} vdd d2_{sample} {current:g}",
        ]
    lines += [".control", "op"]
    lines += [f"print v(d1_{sample}) v(d2_{sample})" for sample in range(samples)]
    lines += [".endc"]
    values = tuple(f"v(d{side}_{sample})" for sample in range(samples) for side in "12")
    title = f"{sizes.cell} offset samples, each pair diode-connected at {current:g} A per device"
    return spice.Deck(name=name, title=title, section="tt_mm", body="\n".join(lines), values=values, seed=seed)


def offsets(printed: dict[str, float], samples: int) -> list[float]:
    return [(printed[f"v(d1_{sample})"] - printed[f"v(d2_{sample})"]) * 1e3 for sample in range(samples)]


def sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise MonteCarloError("a sigma needs two samples at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def run(sizes: Sizes, netlist_path: Path, work: Path, samples: int = 200, seed: int = 1,
        current: float = 1e-6, per_deck: int = 40, workers: int | None = None) -> dict:
    # ngspice sets up subcircuit instances in worse than linear time, so the samples are
    # split over decks of per_deck pairs, each with its own fixed seed
    decks, labels = [], {}
    for index, start in enumerate(range(0, samples, per_deck)):
        count = min(per_deck, samples - start)
        decks.append(deck(sizes, netlist_path, count, seed + index, current, f"deck{index}"))
        labels[f"deck{index}"] = f"samples {start + 1} to {start + count} (seed {seed + index})"
    results = spice.run(decks, work, kit=sizes.kit, workers=workers,
                        what=f"pair-mc: {sizes.cell}, {samples} samples", labels=labels)

    values = []
    for item in decks:
        values += offsets(results[item.name], len(item.values) // 2)
    units = sizes.multiplier * sizes.fingers
    return {
        "samples": samples,
        "seeds": [item.seed for item in decks],
        "mean_mv": sum(values) / samples,
        "sigma_mv": sigma(values),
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
    width = band(samples)
    # a band of one half passes a prediction twice the measured sigma
    if not width < 0.5:
        raise MonteCarloError(f"{samples} samples give a band of {width:.3f}, too wide to catch a factor of 2")
    return abs(measured_mv / predicted_mv - 1) <= width
