"""Study decks of the slice: figures that the README quotes, printed by a make target and judged by none."""
from pathlib import Path

from kotta_sizer import offset, spice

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
    "cgg_m1_unit_ff": "gate capacitance of one unit of M1 (fF)",
    "c_y_ff": "capacitance on Y1: MN1's and MQ1's gates (fF)",
    "c_zm_ff": "capacitance on ZM: ML1's and ML2's gates (fF)",
}


def slice_op(work: Path, root: Path = Path("."), corners=CORNERS) -> list[str]:
    """The slice's operating point at auto-zero and its levels after the inputs rise, at each corner."""
    text = offset.bench_text(root / SLICE_OP)
    decks = []
    for name in corners:
        chosen = offset.point(name, VCM, None, root / offset.LIMITS)
        decks.append(spice.Deck(name=f"slice_op_{name}", title=f"* slice_op at {name}", section=chosen.section,
                                body=offset.body(text, chosen, root), values=tuple(FIGURES), temp=chosen.temp))
    results = spice.run(decks, work)
    width = max(len(words) for words in FIGURES.values())
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{name:>8}" for name in corners)]
    for figure, words in FIGURES.items():
        lines.append(f"{words:<{width}}  " + "  ".join(f"{results[f'slice_op_{name}'][figure]:8.4g}" for name in corners))
    return lines
