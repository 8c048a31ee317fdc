"""Study decks of the slice: figures that the README quotes, printed by a make target and judged by none."""
import math
import re
from pathlib import Path

from kotta_sizer import mismatch, offset, sizes, spice, testbench

SLICE_OP = Path("benches") / "slice_op.sp"
CORNERS = ("tt", "ss_hot", "ff_cold")
# after auto-zero both inputs move to the top of the input range, where the gates sit highest
VCM = 1.3
FIGURES = {
    "gate_az_v": "preamp gates at auto-zero (V)",
    "gate_compare_v": "preamp gates after COL and RAMP rise to 1.3 V (V)",
    "fold_x_v": "fold node X (V)",
    "pair_vds_v": "input pair's VDS at the highest gate level (V)",
    "z_v": "second stage output Z at auto-zero (V)",
    "stage_tail_vds_v": "second stage tail's VDS (V)",
    "stage_tail_vdsat_v": "second stage tail's saturation voltage (V)",
    "switch_nfet_vgs_v": "auto-zero nfet's gate drive VGS (V)",
    "switch_nfet_vth_v": "auto-zero nfet's threshold with body effect (V)",
    "switch_pfet_vsg_v": "auto-zero pfet's gate drive VSG (V)",
    "switch_pfet_vth_v": "auto-zero pfet's threshold with body effect (V)",
    "switch_nfet_alone_kohm": "auto-zero nfet alone (kOhm)",
    "switch_kohm": "auto-zero transmission gate (kOhm)",
    "preamp_tail_ua": "preamp tail MT (uA)",
    "m1_ua": "M1 (uA)",
    "mp_ua": "source MP1 (uA)",
    "mn_ua": "diode load MN1 (uA)",
    "bias_ua": "bias branches MPB and MPC (uA)",
    "stage_ua": "second stage (uA)",
    "slice_supply_ua": "slice's supply current (uA)",
    "gm_m1_us": "gm of M1 (uS)",
    "gm_mp_us": "gm of MP1 (uS)",
    "gm_mn_us": "gm of MN1 (uS)",
    "gm_mq_us": "gm of MQ1 (uS)",
    "gm_ml_us": "gm of ML1 (uS)",
    "preamp_gain": "preamp gain A1 = gm_M1 / gm_MN",
    "stage_gain": "second stage gain A2 = gm_MQ / (gds_MQ + gds_ML)",
    "cgg_m1_ff": "gate capacitance of M1 (fF)",
    "c_y_ff": "capacitance on Y1: MN1's and MQ1's gates (fF)",
    "c_zm_ff": "capacitance on ZM: ML1's and ML2's gates (fF)",
}


PLACEHOLDER = re.compile(r"\{\{(sum|unit) (\w+)\.(\w+) (\w+)\}\}")


def expand(text: str, root: Path = Path(".")) -> str:
    """The deck with each placeholder filled in from the sizes file: a sum of a parameter's magnitude over a
    device's kit instances, or the value at its first instance."""
    def filled(match):
        kind, cell, device, parameter = match.groups()
        with testbench.raised_as(offset.OffsetError):
            found = testbench.probe(cell, device, parameter, root)
        if kind == "sum":
            return found.expression()
        return testbench.DEVICE.format(path=found.paths[0], model=found.model, parameter=parameter)

    expanded = PLACEHOLDER.sub(filled, text)
    if "{{" in expanded:
        line = next(line for line in expanded.splitlines() if "{{" in line)
        raise offset.OffsetError(f"a placeholder the runner cannot read: {line.strip()!r}")
    return expanded


def deck_text(root: Path = Path(".")) -> str:
    return expand(offset.bench_text(root / SLICE_OP), root)


def slice_op_values(work: Path, root: Path = Path("."), corners=CORNERS, reuse: bool = False,
                    what: str | None = None) -> dict[str, dict[str, float]]:
    """The deck's figures at each corner; with what, a line of progress for each corner."""
    text = deck_text(root)
    decks = []
    for name in corners:
        chosen = offset.point(name, VCM, None, root / offset.LIMITS)
        decks.append(spice.Deck(name=f"slice_op_{name}", title=f"* slice_op at {name}", section=chosen.section,
                                body=offset.body(text, chosen, root), values=tuple(FIGURES), temp=chosen.temp))
    return spice.run(decks, work, reuse=reuse, what=what,
                     labels={f"slice_op_{name}": name for name in corners} if what else None)


def load_currents(work: Path, root: Path = Path("."), corner: str = "tt", seeds=range(1, 61),
                  what: str | None = None) -> list[float]:
    """The diode load MN1's current in uA at the auto-zero operating point of each Monte Carlo seed."""
    text = deck_text(root)
    decks = []
    for seed in seeds:
        chosen = offset.point(corner, VCM, seed, root / offset.LIMITS)
        decks.append(spice.Deck(name=f"slice_op_{corner}_{seed}", title=f"* slice_op at {corner}, seed {seed}",
                                section=chosen.section, body=offset.body(text, chosen, root), values=("mn_ua",),
                                seed=seed, temp=chosen.temp))
    results = spice.run(decks, work, what=what, every=spice.PROGRESS_EVERY)
    return [results[deck.name]["mn_ua"] for deck in decks]


def slice_op(work: Path, root: Path = Path("."), corners=CORNERS) -> list[str]:
    """The slice's operating point at auto-zero and its levels after the inputs rise, at each corner."""
    results = slice_op_values(work, root, corners, what="slice-op: the slice's study deck")
    width = max(len(words) for words in FIGURES.values())
    typical = results[f"slice_op_{corners[0]}"]
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{name:>8}" for name in corners)]
    for figure, words in FIGURES.items():
        lines.append(f"{words:<{width}}  " + "  ".join(f"{results[f'slice_op_{name}'][figure]:8.4g}" for name in corners))
    lines.append(f"offset sigma by hand at {corners[0]}, from data/pelgrom.json and the operating point above:")
    return lines + budget_lines(typical, device_sizes(root), cds_f(root))


def cds_f(root: Path = Path(".")) -> float:
    with testbench.raised_as(offset.OffsetError):
        return testbench.cds_f(root)


# the offset budget by hand at tt: each device's sigma from data/pelgrom.json at the sizes of the
# schematics, referred to the preamp gates by the operating point
BUDGET = {"M1": "input_pair", "MP1": "load_pair", "MN1": "load_pair", "MQ1": "second_stage", "ML1": "second_stage",
          "MSN1": "latch", "MSP2": "latch"}


def device_sizes(root: Path = Path(".")) -> dict[str, sizes.Device]:
    try:
        chosen = sizes.read(root / testbench.SIZES)
        return {name: chosen.device(cell, name) for name, cell in BUDGET.items()}
    except sizes.SizesError as error:
        raise offset.OffsetError(str(error)) from None


def pair_mv(device: sizes.Device, fit=mismatch.FIT) -> float:
    return mismatch.pair_sigma_mv(device.model, device.w_finger, device.l, device.fingers * device.multiplier, fit)


def unit_mv(device: sizes.Device, fit=mismatch.FIT) -> float:
    return mismatch.unit_sigma_mv(device.model, device.w_finger, device.l, fit) / math.sqrt(
        device.fingers * device.multiplier)


def budget(v: dict[str, float], devices: dict[str, sizes.Device], fit=mismatch.FIT) -> list[tuple[str, float, float]]:
    """Rows of (part, sigma of its own threshold difference in mV, the same at the preamp gates in mV).

    The latch has no matched pair: its set gate trips where Z crosses a threshold that moves with
    MSN1's and MSP2's own thresholds, each by at most its whole shift, so the two unit sigmas are
    added in quadrature as a bound and divided by the gains of the second stage and the preamp."""
    a1, a2 = v["preamp_gain"], v["stage_gain"]
    pair = {name: pair_mv(device, fit) for name, device in devices.items()}
    stage = math.hypot(pair["MQ1"], pair["ML1"] * v["gm_ml_us"] / v["gm_mq_us"])
    latch = math.hypot(unit_mv(devices["MSN1"], fit), unit_mv(devices["MSP2"], fit))
    return [
        ("M1, M2", pair["M1"], pair["M1"]),
        ("MP1, MP2", pair["MP1"], pair["MP1"] * v["gm_mp_us"] / v["gm_m1_us"]),
        ("MN1, MN2", pair["MN1"], pair["MN1"] * v["gm_mn_us"] / v["gm_m1_us"]),
        ("second stage", stage, stage / a1),
        ("latch set gate", latch, latch / (a1 * a2)),
    ]


def divider(v: dict[str, float], cds_f: float) -> float:
    """COL's share on the gates: C / (C + Cp), with Cp the gates of M1."""
    return cds_f / (cds_f + 1e-15 * v["cgg_m1_ff"])


def sums(rows, gain: float) -> tuple[float, float]:
    """The budget's offset sigma at the gates, without auto-zero and after it, in mV."""
    total = math.sqrt(sum(gate ** 2 for _, _, gate in rows))
    preamp = math.sqrt(sum(gate ** 2 for _, _, gate in rows[:3]))
    after = math.sqrt((preamp / (1 + gain)) ** 2 + sum(gate ** 2 for _, _, gate in rows[3:]))
    return total, after


def totals(v: dict[str, float], devices: dict[str, sizes.Device], cds_f: float,
           fit=mismatch.FIT) -> tuple[float, float]:
    """The budget's offset sigma at COL, without auto-zero and after it, in mV."""
    share = divider(v, cds_f)
    total, after = sums(budget(v, devices, fit), v["preamp_gain"])
    return total / share, after / share


def budget_lines(v: dict[str, float], devices: dict[str, sizes.Device], cds_f: float, fit=mismatch.FIT) -> list[str]:
    rows = budget(v, devices, fit)
    share = divider(v, cds_f)
    lines = [f"{part}: {own:.3f} mV, {gate:.3f} mV at the gates, {gate / share:.3f} mV at COL" for part, own, gate in rows]
    total, after = sums(rows, v["preamp_gain"])
    lines.append(f"total: {total:.3f} mV at the gates, {total / share:.3f} mV at COL (divider {share:.3f})")
    lines.append(f"after auto-zero, the preamp's share divided by 1 + A1: {after:.3f} mV at the gates, "
                 f"{after / share:.3f} mV at COL")
    return lines
