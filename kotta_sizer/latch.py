"""The latch alone, behind a stand-in for the second stage: its set gate's threshold on Z and that threshold's
spread, its regeneration and its kick onto Z, each against a hand calculation."""
import math
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import convert, gmid, mismatch, montecarlo, offset, pending, predict, sizes, spice, study, testbench
from kotta_sizer.testbench import ROUNDING, Point

DECK = Path("benches") / "latch_op.sp"
NETLISTS = testbench.SLICE_NETLISTS[:1]
CORNERS = ("tt", "ss_hot", "ff_cold")
# at most 60 samples in CI (DR-20); make mc-long runs more
SAMPLES = 60
PENDING = Path("signoff") / "pending"
REGENERATION_MISS = "kotta:miss:latch_regeneration"
SEED = 1

# the band fails a factor of 2 either way
RATIO_BAND = (0.6, 1.6)
# a sample sigma is judged within montecarlo.band(samples) of the hand figure, which must stay below one half
# so that a factor of 2 still fails
LARGEST_SIGMA_BAND = 0.5
# at the threshold the operating point must put S at half the supply
SET_NODE_TOLERANCE_V = 0.01


class LatchError(RuntimeError):
    pass


# the stand-in for the second stage, from the slice's auto-zero operating point

# each probe summed over the device's kit instances
STAGE = {f"{parameter}_{short}": ("second_stage", device, parameter)
         for short, device in (("mq1", "MQ1"), ("ml1", "ML1")) for parameter in ("gds", "cdd", "capbd", "cgdo")}
STAGE_VALUES = ("z_v",) + tuple(f"op_{name}" for name in STAGE)


@dataclass(frozen=True)
class StandIn:
    r_ohm: float
    c_f: float
    z_v: float


def stage_text(text: str, root: Path = Path(".")) -> str:
    """The slice's study deck cut after its auto-zero operating point, printing the second stage's output
    conductance and the capacitance of its drains on Z."""
    start = text.find(".control")
    cut = text.find("\ndestroy all", start)
    if start < 0 or cut < 0:
        raise LatchError(f"{study.SLICE_OP} has no operating point followed by destroy all to cut after")
    with testbench.raised_as(LatchError):
        probes = testbench.probes(STAGE, root)
    return text[:cut] + "\n" + "\n".join(testbench.device_echoes(probes)) + "\n.endc\n"


def stand_in(values: dict[str, float]) -> StandIn:
    conductance = values["op_gds_mq1"] + values["op_gds_ml1"]
    # ngspice's cdd leaves out the drain junction (capbd) and the gate overlap (cgdo), so the three are added
    capacitance = sum(values[f"op_{part}_{device}"] for part in ("cdd", "capbd", "cgdo") for device in ("mq1", "ml1"))
    if not (conductance > 0 and capacitance > 0):
        raise LatchError("the second stage's output conductance and capacitance must be positive")
    return StandIn(1 / conductance, capacitance, values["z_v"])


def stand_ins(corners, work: Path, root: Path = Path(".")) -> dict[str, StandIn]:
    text = stage_text(study.deck_text(root), root)
    decks = []
    for name in corners:
        chosen = offset.point(name, study.VCM, None, root / offset.LIMITS)
        decks.append(spice.Deck(name=f"stage_{name}", title=f"* second stage output at {name}",
                                section=chosen.section, body=offset.body(text, chosen, root),
                                values=STAGE_VALUES, temp=chosen.temp))
    results = spice.run(decks, work, what="latch-check: the second stage for its stand-in",
                        labels={f"stage_{name}": name for name in corners})
    return {name: stand_in(results[f"stage_{name}"]) for name in corners}


# the latch deck

SET_GATE = ("msn1", "msp1", "msp2")
PARAMETERS = ("gm", "gmbs", "gds", "cgg", "cgdo", "cgso")
VALUES = (("chk_half", "threshold_v", "threshold_crossings", "op_s_v")
          + tuple(f"op_{parameter}_{device}" for parameter in PARAMETERS for device in SET_GATE)
          + ("regeneration_ns",) + tuple(f"latch_{name}" for name in convert.LATCH)
          + ("kick_mv", "kick_s_swing_v", "kick_s_rise_ns"))


def deck(name: str, text: str, chosen: Point, standing: StandIn, root: Path) -> spice.Deck:
    title, rest = text.split("\n", 1)
    text = f"{title}\n.param rz={standing.r_ohm:.6g} cz={standing.c_f:.6g}\n{rest}"
    return spice.Deck(name=name, title=f"* {name}: latch study deck", section=chosen.section,
                      body=offset.body(text, chosen, root, NETLISTS), values=VALUES, seed=chosen.seed,
                      temp=chosen.temp)


def checked(values: dict[str, float], name: str) -> dict[str, float]:
    """The deck's figures, once its threshold is crossed once and S sits at half the supply at its operating point."""
    if values["threshold_crossings"] != 1:
        raise LatchError(f"deck {name}: S crosses half the supply {values['threshold_crossings']:g} times in the "
                         f"sweep of Z, not once")
    if not abs(values["op_s_v"] - values["chk_half"]) <= SET_NODE_TOLERANCE_V:
        raise LatchError(f"deck {name}: at the threshold S sits at {values['op_s_v']:.4f} V, not at half the "
                         f"supply")
    if not values["kick_s_swing_v"] > 0:
        raise LatchError(f"deck {name}: S does not rise during the decision")
    return values


def parse(output: str, name: str = "latch", path: Path = Path("deck.out")) -> dict[str, float]:
    return checked(spice.parse(spice.Deck(name=name, title="", section="", body="", values=VALUES), output, path),
                   name)


def run(decks: list[spice.Deck], work: Path, what: str, labels: dict[str, str] | None = None,
        every: int | None = None) -> dict[str, dict[str, float]]:
    return {name: checked(values, name)
            for name, values in spice.run(decks, work, what=what, labels=labels, every=every).items()}


# hand calculations

def unit_sigmas(root: Path = Path("."), fit: Path = mismatch.FIT) -> dict[str, float]:
    """Each set gate device's own threshold sigma (mV) from the fit, at its size in the sizes file."""
    try:
        chosen = sizes.read(root / testbench.SIZES)
        devices = {name: chosen.device("latch", name.upper()) for name in SET_GATE}
    except sizes.SizesError as error:
        raise LatchError(str(error)) from None
    return {name: mismatch.unit_sigma_mv(device.model, device.w_finger, device.l, fit)
            for name, device in devices.items()}


def readme_bound_mv(root: Path = Path("."), fit: Path = mismatch.FIT) -> float:
    """The slice README's bound: MSN1's and MSP2's unit sigmas added in quadrature."""
    found = unit_sigmas(root, fit)
    return math.hypot(found["msn1"], found["msp2"])


def set_gate(values: dict[str, float]) -> dict[str, float]:
    """The set gate's transconductances from Z at its threshold, and MSP1's share of the pull-up.

    The set gate is an inverter from Z to S: MSN1 pulls S down and MSP2 pulls it up, in series with MSP1,
    whose gate RST is low. MSP1 is therefore a triode resistor with its whole gate drive, in the source of
    MSP2, and it degenerates MSP2's transconductance seen from Z by gds_1 / (gds_1 + gm_2 + gmbs_2 + gds_2).
    Its own threshold moves the pull-up's current by gm_1 times the shift, divided down the same way."""
    g_2 = values["op_gm_msp2"] + values["op_gmbs_msp2"] + values["op_gds_msp2"]
    g_1 = values["op_gds_msp1"]
    found = {"gm_n": values["op_gm_msn1"], "gm_p": values["op_gm_msp2"] * g_1 / (g_1 + g_2),
             "gm_series": values["op_gm_msp1"] * g_2 / (g_1 + g_2)}
    if not (found["gm_n"] > 0 and found["gm_p"] > 0):
        raise LatchError("the set gate's transconductances at its threshold must be positive")
    return found


def threshold_weights(values: dict[str, float]) -> dict[str, float]:
    """How far the threshold on Z moves per volt of each device's own threshold shift: with S held at half
    the supply the two pulls balance, so Z moves by each device's transconductance times its shift over
    gm_n + gm_p."""
    gate = set_gate(values)
    total = gate["gm_n"] + gate["gm_p"]
    return {"msn1": gate["gm_n"] / total, "msp1": gate["gm_series"] / total, "msp2": gate["gm_p"] / total}


def threshold_sigma_mv(values: dict[str, float], sigmas: dict[str, float]) -> float:
    weights = threshold_weights(values)
    return math.sqrt(sum((weights[device] * sigmas[device]) ** 2 for device in SET_GATE))


def regeneration_ns(values: dict[str, float]) -> float:
    try:
        _, time = convert.regeneration(values)
    except convert.ConvertError as error:
        raise LatchError(str(error)) from None
    return 1e9 * time


def z_capacitance_f(values: dict[str, float], standing: StandIn) -> float:
    # ngspice's cgg leaves out the overlaps, so each gate on Z is cgg with both of its overlaps added
    gates = sum(values[f"op_{part}_{device}"] for part in ("cgg", "cgdo", "cgso") for device in ("msn1", "msp2"))
    return standing.c_f + gates


def kick_mv(values: dict[str, float], standing: StandIn) -> float:
    """The set node's swing over the measured window, through the gate-drain overlaps of MSN1 and MSP2 onto
    everything on Z."""
    overlap = values["op_cgdo_msn1"] + values["op_cgdo_msp2"]
    return 1000 * overlap * values["kick_s_swing_v"] / z_capacitance_f(values, standing)


# judges

def judge_ratio(measured: float, predicted: float, band: tuple[float, float], what: str) -> float:
    if not (math.isfinite(predicted) and predicted > 0):
        raise LatchError(f"{what}: the hand calculation gives {predicted:g}, not a positive figure")
    ratio = measured / predicted
    if not band[0] - ROUNDING <= ratio <= band[1] + ROUNDING:
        raise LatchError(f"{what}: {measured:.4g} measured against {predicted:.4g} by hand, a ratio of {ratio:.3f} "
                         f"outside {band[0]:g} to {band[1]:g}")
    return ratio


def sigma_band(samples: int) -> tuple[float, float]:
    try:
        width = montecarlo.band(samples)
    except montecarlo.MonteCarloError as error:
        raise LatchError(str(error)) from None
    if not width < LARGEST_SIGMA_BAND:
        raise LatchError(f"{samples} samples give a band of {100 * width:.0f}%, which does not fail a factor of 2")
    return 1 - width, 1 + width


def judge_sigma(measured: float, predicted: float, samples: int, what: str) -> float:
    return judge_ratio(measured, predicted, sigma_band(samples), what)


def worst(figures: dict[str, float]) -> str:
    """The corner with the largest figure: the slowest regeneration, the largest kick."""
    if not figures:
        raise LatchError("no corner to judge")
    return max(figures, key=lambda corner: figures[corner])


def corner_line(what: str, measured: dict[str, float], predicted: dict[str, float], band, failures: list[str],
                word: str = "FAIL") -> str:
    """One figure at each corner against its hand figure, with the worst corner first, behind pass, or behind
    word when a corner lies outside the band."""
    first = worst(measured)
    parts = []
    count = len(failures)
    for corner in [first] + [name for name in measured if name != first]:
        try:
            ratio = judge_ratio(measured[corner], predicted[corner], band, f"{what} at {corner}")
            marker = ""
        except LatchError as error:
            failures.append(str(error))
            ratio = measured[corner] / predicted[corner] if predicted[corner] > 0 else math.nan
            marker = ", outside"
        parts.append(f"{corner} {measured[corner]:.4g} measured against {predicted[corner]:.4g} by hand, ratio "
                     f"{ratio:.3f}{marker}")
    verdict = "pass" if len(failures) == count else word
    return (f"{verdict} {what}: worst corner {parts[0]}; " + "; ".join(parts[1:])
            + f"; band {band[0]:g} to {band[1]:g}")


# the set gate's trip from the tables, as kotta-sizer predict takes it; the band fails a factor of 2

TRIP_BAND = (0.9, 1.1)


def trip_levels(corners, root: Path = Path(".")) -> dict[str, float]:
    try:
        chosen = sizes.read(root / testbench.SIZES)
        supplies = predict.corner_supplies(root / offset.LIMITS)
        tables = predict.Tables()
        return {name: predict.set_gate_trip(tables, name, predict.role(chosen, "set_n"), predict.role(chosen, "set_p"),
                                            supplies[name]) for name in corners}
    except (sizes.SizesError, predict.PredictError, gmid.GmidError) as error:
        raise LatchError(str(error)) from None


# the check

def check(work: Path, root: Path = Path("."), corners=CORNERS, samples: int = SAMPLES,
          seed: int = SEED) -> tuple[list[str], list[str]]:
    """Lines to print and the figures outside their bands; a figure that cannot be measured raises."""
    low, high = sigma_band(samples)
    standing = stand_ins(corners, work / "stage", root)
    text = offset.bench_text(root / DECK)
    typical = corners[0]
    decks = []
    for name in corners:
        chosen = offset.point(name, study.VCM, None, root / offset.LIMITS)
        decks.append(deck(f"latch_{name}", text, chosen, standing[name], root))
    seeds = list(range(seed, seed + samples))
    points = [offset.point(typical, study.VCM, number, root / offset.LIMITS) for number in seeds]
    spread_decks = [deck(f"latch_{typical}_seed_{one.seed}", text, one, standing[typical], root) for one in points]
    results = run(decks, work / "latch", "latch-check: the latch deck, nominal",
                  {one.name: name for one, name in zip(decks, corners)})
    nominal = {name: results[f"latch_{name}"] for name in corners}
    results = run(spread_decks, work / "latch", f"latch-check: the threshold's spread at {points[0].section}, seeds "
                  f"{seeds[0]} to {seeds[-1]}", every=spice.PROGRESS_EVERY)
    spread = [1000 * results[f"latch_{typical}_seed_{number}"]["threshold_v"] for number in seeds]

    lines, failures = [], []
    for name in corners:
        c_z = z_capacitance_f(nominal[name], standing[name])
        lines.append(f"stand-in for the second stage at {name}: {standing[name].r_ohm / 1e6:.3f} MOhm from "
                     f"1 / (gds_MQ1 + gds_ML1) and {standing[name].c_f * 1e15:.3f} fF of MQ1's and ML1's drains, "
                     f"Z at {standing[name].z_v:.3f} V at auto-zero; C_Z with MSN1's and MSP2's gates at the "
                     f"threshold {c_z * 1e15:.3f} fF, R C_Z {1e9 * standing[name].r_ohm * c_z:.1f} ns against "
                     f"S's rise of {nominal[name]['kick_s_rise_ns']:.2f} ns in the kick's window")
    trips = trip_levels(corners, root)
    lines.append(corner_line("set gate's threshold on Z, nominal (V), against the level where MSN1 sinks what MSP2 "
                             "sources in the gm/ID tables", {name: nominal[name]["threshold_v"] for name in corners},
                             trips, TRIP_BAND, failures))

    sigmas = unit_sigmas(root)
    weights = threshold_weights(nominal[typical])
    gate = set_gate(nominal[typical])
    lines.append(f"set gate at its threshold at {typical}: gm_MSN1 {1e6 * gate['gm_n']:.3f} uS, gm_MSP2 "
                 f"{1e6 * nominal[typical]['op_gm_msp2']:.3f} uS, degenerated by MSP1 to {1e6 * gate['gm_p']:.3f} uS; "
                 + ", ".join(f"{device.upper()} weight {weights[device]:.3f} of its unit sigma "
                             f"{sigmas[device]:.3f} mV" for device in SET_GATE))
    measured = montecarlo.sigma(spread)
    predicted = threshold_sigma_mv(nominal[typical], sigmas)
    what = f"set gate's threshold sigma on Z at {typical} (mV)"
    try:
        ratio = judge_sigma(measured, predicted, samples, what)
        verdict, outside = "pass", ""
    except LatchError as error:
        failures.append(str(error))
        ratio, verdict, outside = measured / predicted, "FAIL", ", outside"
    lines.append(f"{verdict} {what}: {measured:.3f} measured over {samples} samples of {points[0].section} (seeds "
                 f"{seeds[0]} to {seeds[-1]}, mean {sum(spread) / samples:.1f} mV against "
                 f"{1000 * nominal[typical]['threshold_v']:.1f} nominal) against {predicted:.3f} by hand, ratio "
                 f"{ratio:.3f}{outside}; band {low:.3f} to {high:.3f}")
    bound = readme_bound_mv(root)
    lines.append(f"the slice README's bound, MSN1's and MSP2's unit sigmas in quadrature: {bound:.3f} mV, "
                 f"{measured / bound:.3f} of it measured")

    # a corner outside the band is a miss for the pending list to judge on the next line
    missed = []
    lines.append(corner_line(f"latch regeneration of Q - QB from {convert.HANDED_V:g} V to half the supply (ns)",
                             {name: nominal[name]["regeneration_ns"] for name in corners},
                             {name: regeneration_ns(nominal[name]) for name in corners}, RATIO_BAND, missed, "miss"))
    try:
        lines.append(pending.listed(root / PENDING, REGENERATION_MISS, "pass latch regeneration within its band at "
                                    "every corner", "; ".join(missed) or None))
    except pending.PendingError as error:
        failures.append(str(error))
        lines.append(f"FAIL {error}")
    lines.append(corner_line("kick onto Z while S rises from a tenth to nine tenths of the supply (mV)",
                             {name: nominal[name]["kick_mv"] for name in corners},
                             {name: kick_mv(nominal[name], standing[name]) for name in corners}, RATIO_BAND,
                             failures))
    return lines, failures
