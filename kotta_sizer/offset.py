"""The offset bench run outside signoff, for a second simulation of its trip point."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import pending, spice, testbench
from kotta_sizer.testbench import LIMITS, ROUNDING, Point, device_echoes

BENCH = Path("benches") / "offset.sp"
NETLISTS = testbench.SLICE_NETLISTS
PENDING = Path("signoff") / "pending"
PREAMP_MISS = "kotta:miss:offset_preamp_crossing"
# M1, the input device on the COL side
M1 = ("input_pair", "M1")


class OffsetError(RuntimeError):
    pass


def point(corner: str, vcm: float, seed: int | None, limits: Path = LIMITS) -> Point:
    with testbench.raised_as(OffsetError):
        return testbench.point(corner, vcm, seed, limits)


def bench_text(path: Path = BENCH) -> str:
    with testbench.raised_as(OffsetError):
        return testbench.bench_text(path)


def body(text: str, chosen: Point, root: Path, netlists=NETLISTS) -> str:
    with testbench.raised_as(OffsetError):
        return testbench.body(text, chosen, root, netlists)


def planted(text: str, shift_mv: float, root: Path = Path(".")) -> str:
    """A copy of the bench in which M1's units sit shift_mv higher in threshold, from the start and after every
    reset."""
    if shift_mv == 0:
        return text
    with testbench.raised_as(OffsetError):
        paths, model = testbench.units(*M1, root)
    lines = []
    for path in paths:
        vector = testbench.DEVICE.format(path=path, model=model, parameter="delvto")
        unit = path.rsplit(".", 1)[-1]
        lines.append(f"let plant_{unit} = {vector}")
        lines.append(f"alter {vector} = plant_{unit} + {shift_mv / 1000:.6g}")
    count = len(re.findall(r"(?m)^\s*reset\s*$", text))
    if count == 0 or "\n.control\n" not in text:
        raise OffsetError("the bench has no reset line, or no .control line, to plant after")
    text = text.replace("\n.control\n", "\n.control\n" + "\n".join(lines) + "\n", 1)
    return re.sub(r"(?m)^(\s*)reset\s*$", lambda m: m.group(0) + "\n" + "\n".join(
        m.group(1) + line for line in lines), text)


def transfer(text: str, points_mv: list[float]) -> str:
    """A copy of the bench whose searches are replaced by settled transients at fixed COL - RAMP.

    As in the search for vos_mv, AZ stays low and both gates start at the mean auto-zero level;
    the latch is released at 3 us, after the inputs have settled, and read at the end."""
    start = text.index(".control")
    search = text.find("foreach pulse 0 1", start)
    end = text.find("\n.endc", start)
    if search < 0:
        raise OffsetError("the bench has no search loop to replace")
    lines = ["alterparam azpulse = 0", "alterparam ic1 = $vazm", "alterparam ic2 = $vazm", "reset"]
    for index, dv in enumerate(points_mv):
        half = dv / 2000
        lines += [
            f"let colv = $vcm + {half:.9g}",
            f"let rampv = $vcm - {half:.9g}",
            'set colv = "$&colv"',
            'set rampv = "$&rampv"',
            "alter @vcol[pwl] = [ 0 0.6 1.2u 0.6 2.2u $colv ]",
            "alter @vramp[pwl] = [ 0 0.6 1.2u 0.6 2.2u $rampv ]",
            "tran 5n 6u 0 10n",
            "let last = length(v(out)) - 1",
            f"let p{index}_y = 1000 * (v(xdut.y1)[last] - v(xdut.y2)[last])",
            f"let p{index}_o = v(out)[last] - v(vdd)[last] / 2",
            f"echo p{index}_y = $&p{index}_y",
            f"echo p{index}_o = $&p{index}_o",
            "destroy all",
        ]
    return text[:search] + "\n".join(lines) + text[end:]


def crossing(xs: list[float], ys: list[float], falling: bool) -> float:
    """Where ys crosses zero, by linear interpolation between the two points around it.

    The transfer must cross exactly once in the stated sense; anything else fails."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise OffsetError("a transfer needs at least two points, one value each")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise OffsetError("the transfer's points must rise")
    signs = [y > 0 for y in ys]
    changes = [i for i in range(len(ys) - 1) if signs[i] != signs[i + 1]]
    if len(changes) != 1:
        raise OffsetError(f"the transfer crosses zero {len(changes)} times, not once")
    i = changes[0]
    if signs[i] != falling:
        sense = "falls" if falling else "rises"
        raise OffsetError(f"the transfer does not cross zero as it {sense}")
    return xs[i] + (xs[i + 1] - xs[i]) * (0 - ys[i]) / (ys[i + 1] - ys[i])


def deck(name: str, text: str, chosen: Point, root: Path, values: tuple[str, ...]) -> spice.Deck:
    return spice.Deck(name=name, title=f"* {name}: offset bench of comparator_slice", section=chosen.section,
                      body=body(text, chosen, root), values=values, seed=chosen.seed, temp=chosen.temp)


def search(chosen: Point, work: Path, root: Path = Path("."), shifts_mv=(0.0,),
           what: str | None = None) -> dict[float, float]:
    """vos_mv of the bench at one point, once for each planted threshold shift of M1; with what, a line of
    progress names the runs."""
    text = bench_text(root / BENCH)
    single = text.replace("foreach pulse 0 1", "foreach pulse 0")
    decks = [deck(f"search_{i}", planted(single, shift, root), chosen, root, ("vos_mv",))
             for i, shift in enumerate(shifts_mv)]
    results = spice.run(decks, work, what=what)
    return {shift: results[f"search_{i}"]["vos_mv"] for i, shift in enumerate(shifts_mv)}


def settled_transfer(chosen: Point, work: Path, points_mv: list[float], root: Path = Path("."),
                     shift_mv: float = 0.0, chunk: int = 6, what: str | None = None) -> tuple[list[float], list[float]]:
    """Preamp output Y1 - Y2 (mV) and OUT - VDD/2 (V) at each COL - RAMP, in decks of a few points; with
    what, a line of progress names the runs."""
    text = bench_text(root / BENCH)
    decks = []
    for start in range(0, len(points_mv), chunk):
        part = points_mv[start:start + chunk]
        names = tuple(f"p{i}_{kind}" for i in range(len(part)) for kind in "yo")
        decks.append(deck(f"transfer_{start // chunk}", planted(transfer(text, part), shift_mv, root), chosen, root, names))
    results = spice.run(decks, work, what=what)
    preamp, out = [], []
    for one in decks:
        values = results[one.name]
        count = len(one.values) // 2
        preamp += [values[f"p{i}_y"] for i in range(count)]
        out += [values[f"p{i}_o"] for i in range(count)]
    return preamp, out


# the hand calculation (cells/comparator_slice/README.md): a gate-referred shift reaches COL through the
# CDS divider C / (C + Cp), with C = 206 fF and Cp = 30 to 60 fF, so 1 mV at the gate is 1.15 to 1.29 mV
# at COL. The band is wide enough for the estimate and still fails a factor of 2 or a swapped sign.
GAIN_BAND = (1.0, 1.6)
AGREEMENT_MV = 0.1
SHIFT_MV = 3.0


def judge_sign(nominal: float, plus: float, minus: float, shift_mv: float, band=GAIN_BAND) -> float:
    """The COL-referred shift per mV planted on M1; M1 slower must need COL higher to trip."""
    if shift_mv <= 0:
        raise OffsetError("the planted shift must be positive")
    if not plus > nominal > minus:
        raise OffsetError(f"planted +-{shift_mv:g} mV on M1 gave {plus:+.3f} and {minus:+.3f} mV about "
                          f"{nominal:+.3f} mV: the offset does not follow the COL side's threshold")
    gain = (plus - minus) / (2 * shift_mv)
    if not band[0] - ROUNDING <= gain <= band[1] + ROUNDING:
        raise OffsetError(f"{gain:.3f} mV at COL per mV at the gate, outside {band[0]:g} to {band[1]:g} "
                          f"from the CDS divider's hand calculation")
    return gain


def judge_gain(nominal: float, plus: float, minus: float, shift_mv: float, band=GAIN_BAND) -> str:
    gain = judge_sign(nominal, plus, minus, shift_mv, band)
    return (f"{gain:.3f} mV at COL per mV at the gate, within {band[0]:g} to {band[1]:g} from the CDS divider's "
            f"hand calculation")


def judge_agreement(searched: float, crossed: float, what: str, tolerance: float = AGREEMENT_MV) -> str:
    if not (math.isfinite(searched) and math.isfinite(crossed)):
        raise OffsetError(f"{what}: {crossed:g} mV crossed against {searched:g} mV searched, not two numbers to judge")
    difference = crossed - searched
    words = f"{what} crosses at {crossed:+.3f} mV, {difference:+.3f} mV from the searched {searched:+.3f} mV"
    if not abs(difference) <= tolerance + ROUNDING:
        raise OffsetError(f"{words}, more than {tolerance:g} mV")
    return f"{words}, within {tolerance:g} mV"


def judged(failures: list[str], prefix: str, judge, *args) -> str:
    """The judge's words behind pass, or its error behind FAIL and kept among the failures."""
    try:
        return f"pass {prefix}{judge(*args)}"
    except OffsetError as error:
        failures.append(f"{prefix}{error}")
        return f"FAIL {prefix}{error}"


def grid(centre: float, half_width: float = 0.6, step: float = 0.1) -> list[float]:
    count = int(round(half_width / step))
    return [round(centre + step * k, 4) for k in range(-count, count + 1)]


def judge_listed(met_line: str | None, error: OffsetError | None, pending_path: Path, key: str) -> str:
    try:
        return pending.listed(pending_path, key, met_line, str(error) if error else None)
    except pending.PendingError as failure:
        raise OffsetError(str(failure)) from None


def check(corner: str, vcm: float, seed: int, work: Path, root: Path = Path(".")):
    """Sign and scale by planted shifts on the nominal slice, then the settled transfer against the search:
    each line as it is judged, then an error naming every figure outside its band or limit."""
    failures = []
    at = f"{corner}, vcm {vcm:g} V"
    nominal = point(corner, vcm, None, root / LIMITS)
    found = search(nominal, work / "nominal", root, shifts_mv=(0.0, SHIFT_MV, -SHIFT_MV),
                   what=f"offset-check: trip point at {at}, nominal and with M1 {SHIFT_MV:+g} and {-SHIFT_MV:+g} mV")
    yield judged(failures, f"{at}, nominal: vos_mv {found[0.0]:+.3f}, with M1 {SHIFT_MV:+g} mV {found[SHIFT_MV]:+.3f}, "
                           f"with {-SHIFT_MV:+g} mV {found[-SHIFT_MV]:+.3f}: ",
                 judge_gain, found[0.0], found[SHIFT_MV], found[-SHIFT_MV], SHIFT_MV)

    for label, chosen, shift in ((f"nominal with M1 {SHIFT_MV:+g} mV", nominal, SHIFT_MV),
                                 (f"seed {seed}", point(corner, vcm, seed, root / LIMITS), 0.0)):
        folder = work / label.replace(" ", "_").replace("+", "p")
        searched = (found[SHIFT_MV] if shift else
                    search(chosen, folder / "search", root, what=f"offset-check: trip point at {at}, {label}")[0.0])
        points = grid(searched)
        preamp, out = settled_transfer(chosen, folder / "transfer", points, root, shift_mv=shift,
                                       what=f"offset-check: settled transfer at {at}, {label}, {len(points)} points")
        yield judged(failures, f"{label}: ", judge_agreement, searched, crossing(points, out, falling=True),
                     "OUT's settled transfer")
        preamp_cross = crossing(points, preamp, falling=True)
        if shift:
            try:
                met, error = f"{label}: " + judge_agreement(searched, preamp_cross, "the preamp output Y1 - Y2"), None
            except OffsetError as failure:
                met, error = None, OffsetError(f"{label}: {failure}")
            # a listed miss keeps the pending list's own words, listed miss, in place of pass
            try:
                line = judge_listed(met, error, root / PENDING, PREAMP_MISS)
                line = line if error else f"pass {line}"
            except OffsetError as failure:
                failures.append(str(failure))
                line = f"FAIL {failure}"
            yield line
        else:
            # with mismatch the second stage's own offset, divided by the preamp's gain, moves the trip point
            yield (f"{label}: the preamp output Y1 - Y2 crosses zero at {preamp_cross:+.3f} mV, "
                   f"{preamp_cross - searched:+.3f} mV from the searched trip point (not judged)")
    if failures:
        raise OffsetError("; ".join(failures))


# the gate error at the end of auto-zero (DR-13), against the switch's on-resistance and the gate
# capacitance by hand

# each probe summed over the device's kit instances
SETTLING_POINT = {
    "gds_ms1": ("comparator_slice", "MS1", "gds"),
    "gds_ms1p": ("comparator_slice", "MS1P", "gds"),
    "gm_m1": ("input_pair", "M1", "gm"),
    "cgg_m1": ("input_pair", "M1", "cgg"),
    "gm_mn": ("load_pair", "MN1", "gm"),
    "cgg_mn": ("load_pair", "MN1", "cgg"),
    "cgg_mq": ("second_stage", "MQ1", "cgg"),
}
# the corners of DR-13: the switch conducts least at ss_hot
SETTLING_CORNERS = ["tt", "ss_hot", "ff_cold"]
# a small start, so that the loop settles as a linear one, and two levels past its fast pole
SETTLING_START_MV = 10.0
SETTLING_FROM_MV = 5.0
SETTLING_TO_MV = 0.5
SETTLING_PROBES = ("chk_t_from", "chk_t_to", "az_error_mv") + tuple(f"op_{name}" for name in SETTLING_POINT)
# the band fails a factor of 2 either way
SETTLING_BAND = (0.6, 1.6)


def settling(text: str, root: Path = Path(".")) -> str:
    """A copy of the bench that stops after its auto-zero transient, started with G1 10 mV above its
    auto-zero level, and prints when the gate difference falls through 5 and 0.5 mV, the error left at
    the end of auto-zero from the bench's own start, and the auto-zero operating point."""
    anchor = 'set azerr = "$&azd"'
    start_line = "alterparam ic1 = $raised1\nalterparam ic2 = $vaz2\n"
    if anchor not in text or start_line not in text:
        raise OffsetError("the bench has no auto-zero transient from a raised gate to probe")
    start = text.index(anchor) + len(anchor)
    end = text.find("\n.endc", start)
    lines = [
        "echo az_error_mv = $azerr",
        "destroy all",
        f"let small = $vaz1 + {SETTLING_START_MV / 1000:g}",
        'set small = "$&small"',
        "alterparam ic1 = $small",
        "reset",
        "tran 0.1n 200n 0 0.1n",
        "let dg = 1000 * (v(xdut.g1) - v(xdut.g2)) - $dvaz",
        f"meas tran chk_t_from when dg={SETTLING_FROM_MV:g} fall=1",
        f"meas tran chk_t_to when dg={SETTLING_TO_MV:g} fall=1",
        "destroy all",
        "alterparam azon = 1",
        "alterparam azpulse = 0",
        "reset",
        "op",
    ]
    with testbench.raised_as(OffsetError):
        lines += device_echoes(testbench.probes(SETTLING_POINT, root))
    return text[:start] + "\n" + "\n".join(lines) + text[end:]


@dataclass(frozen=True)
class Settling:
    measured_ns: float
    predicted_ns: float
    ron_ohm: float
    gate_f: float
    gain: float
    # the gates' common mode, which the pair does not feed back: (C_G + C_Y) / gm_MN
    common_ns: float


def predict_settling(values: dict[str, float], cds_f: float) -> Settling:
    """The slow time constant of the auto-zero loop, from two nodes by hand.

    With AZ high the gate G1 (C_G: the CDS capacitor and M1's gates) joins the preamp output Y1 (C_Y:
    MN's and MQ's gates) through the switch's on-resistance R_on. M1 pulls Y1 down by gm_M1 times the
    gate's move and the diode load MN by gm_MN times its own, so with g_s = 1 / R_on

        C_G dv_G/dt = g_s (v_Y - v_G)
        C_Y dv_Y/dt = -gm_M1 v_G - gm_MN v_Y + g_s (v_G - v_Y)

    and the difference of the gates decays with the slower root of that pair of equations, or with the real
    part of a complex pair."""
    for name in ("chk_t_from", "chk_t_to"):
        if name not in values:
            raise OffsetError(f"no {name} in the settling run")
    if not values["chk_t_to"] > values["chk_t_from"]:
        raise OffsetError(f"the gate difference does not fall through {SETTLING_FROM_MV:g} mV "
                          f"before {SETTLING_TO_MV:g} mV")
    conductance = values["op_gds_ms1"] + values["op_gds_ms1p"]
    if not conductance > 0:
        raise OffsetError("the switch conducts nothing at the auto-zero operating point")
    gm1 = values["op_gm_m1"]
    gmn = values["op_gm_mn"]
    gate = cds_f + values["op_cgg_m1"]
    out = values["op_cgg_mn"] + values["op_cgg_mq"]
    measured = (values["chk_t_to"] - values["chk_t_from"]) / math.log(SETTLING_FROM_MV / SETTLING_TO_MV)
    return Settling(1e9 * measured, 1e9 * loop_time_constant(conductance, gate, out, gm1, gmn), 1 / conductance,
                    gate, gm1 / gmn, 1e9 * (gate + out) / gmn)


def loop_time_constant(conductance: float, gate_f: float, out_f: float, gm_in: float, gm_load: float) -> float:
    """The slow time constant (s) of the auto-zero loop of G1 and Y1 joined by the switch."""
    a, b = -conductance / gate_f, conductance / gate_f
    c, d = (conductance - gm_in) / out_f, -(gm_load + conductance) / out_f
    trace, det = a + d, a * d - b * c
    # two real roots: the slower one sets the settling; a complex pair decays with its real part
    discriminant = trace * trace - 4 * det
    slow = (trace + math.sqrt(discriminant)) / 2 if discriminant >= 0 else trace / 2
    if not slow < 0:
        raise OffsetError("the hand calculation's auto-zero loop does not settle")
    return -1 / slow


def judge_settling(found: Settling, az_ns: float, az_error_mv: float, swing_mv: float,
                   band=SETTLING_BAND) -> str:
    if not (found.predicted_ns > 0 and found.common_ns > 0):
        raise OffsetError(f"the hand calculation gives {found.predicted_ns:g} and {found.common_ns:g} ns, not two "
                          f"positive time constants")
    ratio = found.measured_ns / found.predicted_ns
    inside = band[0] - ROUNDING <= ratio <= band[1] + ROUNDING
    words = (f"gate settling time constant {found.measured_ns:.2f} ns measured against {found.predicted_ns:.2f} ns "
             f"by hand (R_on {found.ron_ohm / 1e3:.1f} kOhm, C_G {1e15 * found.gate_f:.1f} fF, A1 "
             f"{found.gain:.2f}), a ratio of {ratio:.3f} {'within' if inside else 'outside'} {band[0]:g} to "
             f"{band[1]:g}; the {az_ns:g} ns of auto-zero are "
             f"{az_ns / found.predicted_ns:.0f} such time constants, and the bench's auto-zero from G1 alone "
             f"{swing_mv:g} mV above its level leaves {az_error_mv:.4g} mV between the gates. Their common mode, "
             f"which the pair does not feed back, settles with (C_G + C_Y) / gm_MN = {found.common_ns:.0f} ns by "
             f"hand, so {swing_mv:g} mV of it would leave {swing_mv * math.exp(-az_ns / found.common_ns):.3g} mV "
             f"(not judged)")
    if not inside:
        raise OffsetError(words)
    return words


def settling_check(corners: list[str], vcm: float, work: Path, root: Path = Path(".")):
    """Each corner's line as it is judged, then an error naming every corner outside the band."""
    text = settling(bench_text(root / BENCH), root)
    swing = re.search(r"(?m)^set rowswing = ([\d.]+)\s*$", text)
    if not swing:
        raise OffsetError("the bench sets no rowswing")
    # the auto-zero phase: AZ falls at the second point of its waveform
    phase = re.search(r"(?m)^VAZ az 0 pwl\(0 (?:\{[^}]*\}|\S+) ([\d.]+)u ", text)
    if not phase:
        raise OffsetError("the bench's AZ source has no auto-zero phase to read")
    decks = [deck(f"settling_{name}", text, point(name, vcm, None, root / LIMITS), root, SETTLING_PROBES)
             for name in corners]
    with testbench.raised_as(OffsetError):
        capacitor = testbench.cds_f(root)
    results = spice.run(decks, work, what=f"offset-check: auto-zero settling at vcm {vcm:g} V",
                        labels={f"settling_{name}": name for name in corners})
    failures = []
    for name in corners:
        values = results[f"settling_{name}"]
        found = predict_settling(values, capacitor)
        yield judged(failures, f"{name}, vcm {vcm:g} V: ", judge_settling, found, 1000 * float(phase.group(1)),
                     values["az_error_mv"], 1000 * float(swing.group(1)))
    if failures:
        raise OffsetError("; ".join(failures))
