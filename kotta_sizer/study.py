"""Study decks of the slice: figures that the README quotes, printed by a make target and judged by none."""
from pathlib import Path

import math

from kotta_sizer import mismatch, offset, spice
from kotta_sizer.testbench import CDS_F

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
    "m1_ua": "M1, two units (uA)",
    "mp_ua": "source MP1, three units (uA)",
    "mn_ua": "diode load MN1 (uA)",
    "bias_ua": "bias branches MPB and MPC (uA)",
    "stage_ua": "second stage (uA)",
    "slice_supply_ua": "slice's supply current (uA)",
    "gm_m1_us": "gm of M1, two units (uS)",
    "gm_mp_us": "gm of MP1, three units (uS)",
    "gm_mn_us": "gm of MN1 (uS)",
    "gm_mq_us": "gm of MQ1 (uS)",
    "gm_ml_us": "gm of ML1 (uS)",
    "preamp_gain": "preamp gain A1 = gm_M1 / gm_MN",
    "stage_gain": "second stage gain A2 = gm_MQ / (gds_MQ + gds_ML)",
    "cgg_m1_unit_ff": "gate capacitance of one unit of M1 (fF)",
    "c_y_ff": "capacitance on Y1: MN1's and MQ1's gates (fF)",
    "c_zm_ff": "capacitance on ZM: ML1's and ML2's gates (fF)",
}


def slice_op_values(work: Path, root: Path = Path("."), corners=CORNERS,
                    reuse: bool = False) -> dict[str, dict[str, float]]:
    text = offset.bench_text(root / SLICE_OP)
    decks = []
    for name in corners:
        chosen = offset.point(name, VCM, None, root / offset.LIMITS)
        decks.append(spice.Deck(name=f"slice_op_{name}", title=f"* slice_op at {name}", section=chosen.section,
                                body=offset.body(text, chosen, root), values=tuple(FIGURES), temp=chosen.temp))
    return spice.run(decks, work, reuse=reuse)


def slice_op(work: Path, root: Path = Path("."), corners=CORNERS) -> list[str]:
    """The slice's operating point at auto-zero and its levels after the inputs rise, at each corner."""
    results = slice_op_values(work, root, corners)
    width = max(len(words) for words in FIGURES.values())
    typical = results[f"slice_op_{corners[0]}"]
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{name:>8}" for name in corners)]
    for figure, words in FIGURES.items():
        lines.append(f"{words:<{width}}  " + "  ".join(f"{results[f'slice_op_{name}'][figure]:8.4g}" for name in corners))
    lines.append(f"offset sigma by hand at {corners[0]}, from data/pelgrom.json and the operating point above:")
    return lines + budget_lines(typical)


# the offset budget by hand at tt: each device's sigma from data/pelgrom.json at the sizes of the
# schematics (model, W, L, units in parallel), referred to the preamp gates by the operating point
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
SIZES = {
    "M1": (NFET, 4.0, 1.0, 2), "MP1": (PFET, 2.0, 8.0, 3), "MN1": (NFET, 0.42, 16.0, 1),
    "MQ1": (NFET, 2.0, 2.0, 1), "ML1": (PFET, 2.0, 4.0, 1),
    "MSN1": (NFET, 1.0, 0.15, 1), "MSP2": (PFET, 0.42, 1.0, 1),
}


def pair_mv(name: str, fit=mismatch.FIT) -> float:
    model, w, l, units = SIZES[name]
    return mismatch.pair_sigma_mv(model, w, l, units, fit)


def unit_mv(name: str, fit=mismatch.FIT) -> float:
    model, w, l, units = SIZES[name]
    return mismatch.unit_sigma_mv(model, w, l, fit) / math.sqrt(units)


def budget(v: dict[str, float], fit=mismatch.FIT) -> list[tuple[str, float, float]]:
    """Rows of (part, sigma of its own threshold difference in mV, the same at the preamp gates in mV).

    The latch has no matched pair: its set gate trips where Z crosses a threshold that moves with
    MSN1's and MSP2's own thresholds, each by at most its whole shift, so the two unit sigmas are
    added in quadrature as a bound and divided by the gains of the second stage and the preamp."""
    a1, a2 = v["preamp_gain"], v["stage_gain"]
    stage = math.hypot(pair_mv("MQ1", fit), pair_mv("ML1", fit) * v["gm_ml_us"] / v["gm_mq_us"])
    latch = math.hypot(unit_mv("MSN1", fit), unit_mv("MSP2", fit))
    return [
        ("M1, M2", pair_mv("M1", fit), pair_mv("M1", fit)),
        ("MP1, MP2", pair_mv("MP1", fit), pair_mv("MP1", fit) * v["gm_mp_us"] / v["gm_m1_us"]),
        ("MN1, MN2", pair_mv("MN1", fit), pair_mv("MN1", fit) * v["gm_mn_us"] / v["gm_m1_us"]),
        ("second stage", stage, stage / a1),
        ("latch set gate", latch, latch / (a1 * a2)),
    ]


def divider(v: dict[str, float]) -> float:
    """COL's share on the gates: C / (C + Cp), with Cp the gates of M1's two units."""
    return CDS_F / (CDS_F + 2e-15 * v["cgg_m1_unit_ff"])


def totals(v: dict[str, float], fit=mismatch.FIT) -> tuple[float, float]:
    """The budget's offset sigma at COL, without auto-zero and after it, in mV."""
    rows = budget(v, fit)
    share = divider(v)
    total = math.sqrt(sum(gate ** 2 for _, _, gate in rows))
    preamp = math.sqrt(sum(gate ** 2 for _, _, gate in rows[:3]))
    after = math.sqrt((preamp / (1 + v["preamp_gain"])) ** 2 + sum(gate ** 2 for _, _, gate in rows[3:]))
    return total / share, after / share


def budget_lines(v: dict[str, float], fit=mismatch.FIT) -> list[str]:
    rows = budget(v, fit)
    share = divider(v)
    lines = [f"{part}: {own:.3f} mV, {gate:.3f} mV at the gates, {gate / share:.3f} mV at COL" for part, own, gate in rows]
    total = math.sqrt(sum(gate ** 2 for _, _, gate in rows))
    preamp = math.sqrt(sum(gate ** 2 for _, _, gate in rows[:3]))
    after = math.sqrt((preamp / (1 + v["preamp_gain"])) ** 2 + sum(gate ** 2 for _, _, gate in rows[3:]))
    lines.append(f"total: {total:.3f} mV at the gates, {total / share:.3f} mV at COL (divider {share:.3f})")
    lines.append(f"after auto-zero, the preamp's share divided by 1 + A1: {after:.3f} mV at the gates, "
                 f"{after / share:.3f} mV at COL")
    return lines
