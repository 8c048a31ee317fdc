"""The convert bench and the pixel's column span, run outside signoff and checked by hand."""
import math
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import pending, spice, testbench
from kotta_sizer.testbench import COLUMN_F, DEVICE, LIMITS, ROUNDING, Point

BENCH = Path("benches") / "convert.sp"
NETLISTS = testbench.COLUMN_NETLISTS
PIXEL_NETLISTS = NETLISTS[2:]
PENDING = Path("signoff") / "pending"
SPAN_MISS = "kotta:miss:pixel_span"
KICK_FALL_MISS = "kotta:miss:convert_kick_az_fall"
INPUT_RANGE = (0.6, 1.3)
COLUMN_UA = 2.0
FULL_SIGNAL_V = 0.7

DELAY_BAND = (0.7, 1.5)
CURRENT_BAND = (0.9, 1.1)
# the band fails a factor of 2 either way
KICK_BAND = (0.7, 1.4)
REGENERATION_BAND = (0.6, 1.6)


class ConvertError(RuntimeError):
    pass


def bench_text(path: Path) -> str:
    with testbench.raised_as(ConvertError):
        return testbench.bench_text(path)


def point(corner: str, vcm: float, seed: int | None, root: Path) -> Point:
    with testbench.raised_as(ConvertError):
        return testbench.point(corner, vcm, seed, root / LIMITS)


def body(text: str, chosen: Point, root: Path, netlists=NETLISTS) -> str:
    with testbench.raised_as(ConvertError):
        return testbench.body(text, chosen, root, netlists)


# copies of the bench

# each probe reads one device of the slice, summed over the kit instances that draw it
OPERATING_POINT = {
    "gm_m1": ("input_pair", "M1", "gm"),
    "cgg_m1": ("input_pair", "M1", "cgg"),
    "gm_mn": ("load_pair", "MN1", "gm"),
    "cgg_mn": ("load_pair", "MN1", "cgg"),
    "gm_mq": ("second_stage", "MQ1", "gm"),
    "cgg_mq": ("second_stage", "MQ1", "cgg"),
    "gm_ml": ("second_stage", "ML1", "gm"),
    "cgg_ml": ("second_stage", "ML1", "cgg"),
    "cgd_ms1": ("comparator_slice", "MS1", "cgdo"),
    "cgd_ms1p": ("comparator_slice", "MS1P", "cgdo"),
    "capbd_mq": ("second_stage", "MQ1", "capbd"),
    "capbd_ml": ("second_stage", "ML1", "capbd"),
}
# ngspice's cgg leaves out the gate overlaps, which the hand figures add back
OVERLAPS = ("cgso", "cgdo", "cgbo")
GATES = {"m1": ("input_pair", "M1"), "mn": ("load_pair", "MN1"), "mq": ("second_stage", "MQ1"),
         "ml": ("second_stage", "ML1")}
OPERATING_POINT |= {f"{overlap}_{name}": (cell, device, overlap) for name, (cell, device) in GATES.items()
                    for overlap in OVERLAPS}
# the set gate's gates while Z rests with RST low, before the step, where MSP1 holds SP at VDD
SLEW_AT = "3.9u"
SLEW = {f"{parameter}_{name}": ("latch", device, parameter)
        for name, device in {"msn1": "MSN1", "msp2": "MSP2"}.items() for parameter in ("cgg",) + OVERLAPS}
# every branch from the slice's supply: the sources and the folded load, bias, the second stage's mirror,
# the latch's pull-ups and the AZ inverter
BRANCHES = (("load_pair", "MP1"), ("load_pair", "MP2"), ("bias", "MPB"), ("bias", "MPC"), ("second_stage", "ML1"),
            ("second_stage", "ML2"), ("latch", "MSP1"), ("latch", "MXP1"), ("latch", "MXP2"), ("latch", "MOP"),
            ("comparator_slice", "MAZP"))
# the latch's cross-coupled inverters at the moment Q and QB cross: MXN1 and MXP1 drive Q, MXN2 and MXP2
# drive QB; each node's capacitance is the gates that it drives and the drains on it
LATCH = {
    "gm_xn1": ("latch", "MXN1", "gm"), "gm_xp1": ("latch", "MXP1", "gm"),
    "gm_xn2": ("latch", "MXN2", "gm"), "gm_xp2": ("latch", "MXP2", "gm"),
    "cgg_xn1": ("latch", "MXN1", "cgg"), "cgg_xp1": ("latch", "MXP1", "cgg"),
    "cgg_xn2": ("latch", "MXN2", "cgg"), "cgg_xp2": ("latch", "MXP2", "cgg"),
    "cgg_on": ("latch", "MON", "cgg"), "cgg_op": ("latch", "MOP", "cgg"),
    "cbd_xn1": ("latch", "MXN1", "capbd"), "cbd_xp1": ("latch", "MXP1", "capbd"),
    "cbd_xn2": ("latch", "MXN2", "capbd"), "cbd_xp2": ("latch", "MXP2", "capbd"),
    "cbd_rst": ("latch", "MRST", "capbd"), "cbd_set": ("latch", "MSET", "capbd"),
}


def cds_f(root: Path = Path(".")) -> float:
    with testbench.raised_as(ConvertError):
        return testbench.cds_f(root)


def probes(specs: dict, root: Path = Path(".")) -> dict[str, testbench.Probe]:
    with testbench.raised_as(ConvertError):
        return testbench.probes(specs, root)


Q_NODE = ("cgg_xn2", "cgg_xp2", "cbd_xn1", "cbd_xp1", "cbd_rst")
QB_NODE = ("cgg_xn1", "cgg_xp1", "cgg_on", "cgg_op", "cbd_xn2", "cbd_xp2", "cbd_set")
# Q - QB grows from the handed-over level to half the supply
HANDED_V = 0.1
WAVEFORM = "out_row.txt"
# OUT before the step, after it, with RAMP back below the trip point, before the reset, after it
SENSE_AT = ("3.99u", "6.49u", "7.99u", "10.49u", "10.99u")
SENSE_EXPECTED = (False, True, True, True, False)
# the compare phase: from the release of RST to its next assertion
COMPARE = (2.51e-6, 10.5e-6)
PROBES = ("chk_k0", "chk_half", "chk_branches_ua", "chk_t_handed", "chk_t_rail", "chk_t_balance", "chk_z_rest",
          "chk_z_trip",
          "transitions") + tuple(f"chk_o{index}" for index in range(1, len(SENSE_AT) + 1)) + tuple(
    f"op_{name}" for name in OPERATING_POINT) + tuple(f"latch_{name}" for name in LATCH) + tuple(
    f"slew_{name}" for name in SLEW)


AZ_HELD = ".param azop = 1"


def probed(text: str, root: Path = Path(".")) -> str:
    """A copy of the bench whose row steps finer and also prints OUT at five moments of the row, the kick
    at the end of auto-zero and the latch's regeneration, writes OUT's waveform, and prints the values of
    the hand calculations at the auto-zero operating point after the row."""
    anchor = "  echo delay_ns = $&delay"
    row = "  tran 1n 11u 0 2n\n"
    if anchor not in text or row not in text:
        raise ConvertError("the bench prints no delay_ns line, or runs no row, to probe")
    if AZ_HELD not in text:
        raise ConvertError(f"the bench has no {AZ_HELD.split()[1]} to hold AZ high for the operating point")
    latch, slew, operating = probes(LATCH, root), probes(SLEW, root), probes(OPERATING_POINT, root)
    saves = " ".join(DEVICE.format(path=path, model=found.model, parameter=found.parameter)
                     for found in (latch | slew).values() for path in found.paths)
    # the latch switches within a nanosecond, so the probe's row steps at most 0.1 ns where the bench's steps 2 ns
    text = text.replace(row, f"  save all {saves}\n  tran 0.05n 11u 0 0.1n\n")
    lines = ["  echo chk_k0 = $&k0", "  echo chk_half = $half", f"  wrdata {WAVEFORM} v(out)"]
    for index, at in enumerate(SENSE_AT, start=1):
        lines += [f"  meas tran out{index} find v(out) at={at}", f"  echo chk_o{index} = $&out{index}"]
    for name, found in slew.items():
        lines += [f"  let sv_{name} = {found.expression()}", f"  meas tran slew_{name} find sv_{name} at={SLEW_AT}"]
    # Z before the step, and where it stands when the set node has risen to half the supply
    lines += ["  meas tran chk_z_rest find v(xdut.z) at=3.99u",
              "  meas tran ts when v(xdut.xlatch.s)=$half rise=1 from=4u to=6.5u",
              "  meas tran chk_z_trip find v(xdut.z) at=$&ts"]
    lines += ["  let qd = v(xdut.xlatch.q) - v(xdut.xlatch.qb)",
              "  meas tran chk_t_balance when qd=0 rise=1 from=4u to=6.5u",
              f"  meas tran chk_t_handed when qd={HANDED_V:g} rise=1 from=4u to=6.5u",
              "  meas tran chk_t_rail when qd=$half rise=1 from=4u to=6.5u",
              '  set tbal = "$&chk_t_balance"']
    for name, found in latch.items():
        lines += [f"  let lv_{name} = {found.expression()}", f"  meas tran latch_{name} find lv_{name} at=$tbal"]
    # the rows start with AZ low, so AZ is held high again for the auto-zero operating point
    lines += ["  destroy all", "  alterparam azop = 1", "  reset", "  op"]
    lines += testbench.device_echoes(operating, indent="  ")
    branches = probes({f"{cell}.{device}": (cell, device, "id") for cell, device in BRANCHES}, root)
    terms = " + ".join(found.expression() for found in branches.values())
    lines += [f"  let branches = 1e6 * ({terms})", "  echo chk_branches_ua = $&branches"]
    end = text.index(anchor)
    tail = text.index("\nend\n.endc", end)
    return text[:tail] + "\n" + "\n".join(lines) + text[tail:]


# the bench's windows of COL's excursion, by the event that opens each
EVENTS = {"kick_az_rise_mv": "kr", "kick_az_mv": "k0", "kick_release_mv": "k1", "kick_decision_mv": "k2",
          "kick_reset_mv": "k3"}


def events(text: str) -> str:
    """A copy of the bench that also prints COL's excursion in each window of the row."""
    anchor = "  echo kick_mv = $&kick\n"
    if anchor not in text:
        raise ConvertError("the bench prints no kick_mv line to add the row's events to")
    lines = "".join(f"  echo {name} = $&{window}\n" for name, window in EVENTS.items())
    return text.replace(anchor, anchor + lines)


def deck(name: str, text: str, chosen: Point, root: Path, values: tuple[str, ...]) -> spice.Deck:
    return spice.Deck(name=name, title=f"* {name}: convert bench of comparator_slice", section=chosen.section,
                      body=body(text, chosen, root), values=values, seed=chosen.seed,
                      temp=chosen.temp)


def run(chosen: Point, work: Path, root: Path = Path("."), text: str | None = None,
        values: tuple[str, ...] = ("delay_ns", "ivdd_ua", "kick_mv"), reuse: bool = False) -> dict[str, float]:
    text = bench_text(root / BENCH) if text is None else text
    return spice.run([deck("convert", text, chosen, root, values)], work, reuse=reuse)["convert"]


# hand calculations

@dataclass(frozen=True)
class Prediction:
    delay_ns: float
    ivdd_ua: float
    kick_mv: float
    regeneration_ns: float


def regeneration(values: dict[str, float]) -> tuple[float, float]:
    """The latch's regeneration by hand: its time constant (s) and the time (s) for Q - QB to grow from
    the handed-over 0.1 V to half the supply.

    About the point where Q and QB cross, each inverter of the pair drives the other's input with the
    sum of its two devices' transconductances, so Q - QB grows as exp(t / tau) with
    tau = sqrt(C_Q C_QB / (gm_1 gm_2)), where each node's capacitance is the gates it drives and the
    drains on it."""
    missing = [name for name in LATCH if f"latch_{name}" not in values]
    if missing:
        raise ConvertError(f"no latch_{missing[0]} in the convert run")
    c_q = sum(values[f"latch_{name}"] for name in Q_NODE)
    c_qb = sum(values[f"latch_{name}"] for name in QB_NODE)
    gm_1 = values["latch_gm_xn1"] + values["latch_gm_xp1"]
    gm_2 = values["latch_gm_xn2"] + values["latch_gm_xp2"]
    if not (c_q > 0 and c_qb > 0 and gm_1 > 0 and gm_2 > 0):
        raise ConvertError("the latch's capacitances and transconductances must be positive")
    tau = math.sqrt(c_q * c_qb / (gm_1 * gm_2))
    half = values["chk_half"]
    if not half > HANDED_V:
        raise ConvertError(f"half the supply, {half:g} V, is not above the handed-over {HANDED_V:g} V")
    return tau, tau * math.log(half / HANDED_V)


def predict(values: dict[str, float], vdd: float, cds_f: float) -> Prediction:
    """Delay from the stage time constants and the latch's regeneration, current from the branches, kick
    from the switches' charge."""
    def gate(name):
        return values[f"op_cgg_{name}"] + sum(values[f"op_{overlap}_{name}"] for overlap in OVERLAPS)

    gm_m1 = values["op_gm_m1"]
    cp = gate("m1")
    divider = cds_f / (cds_f + cp)
    gain = gm_m1 / values["op_gm_mn"]
    # Y1 - Y2 settles from the 20 mV step's level to the 2 mV one with the diode loads' time constant
    tau_y = (gate("mn") + gate("mq")) / values["op_gm_mn"]
    after = 0.002 * divider * gain
    before = 0.020 * divider * gain
    first = tau_y * math.log((before + after) / after)
    # then the mirror's pole, and Z slewing from where the steered stage held it to where the set node
    # rises, with the set gate's gates taken with RST low, as during the compare, and MQ1's and ML1's drains
    mirror = 2 * gate("ml") / values["op_gm_ml"]
    missing = [name for name in SLEW if f"slew_{name}" not in values]
    if missing:
        raise ConvertError(f"no slew_{missing[0]} in the convert run")
    z_node = (sum(values[f"slew_{name}"] for name in SLEW) + values["op_capbd_mq"] + values["op_capbd_ml"]
              + values["op_cgdo_mq"] + values["op_cgdo_ml"])
    travel = values["chk_z_rest"] - values["chk_z_trip"]
    if not travel > 0:
        raise ConvertError(f"Z stands at {values['chk_z_rest']:.3f} V before the step and {values['chk_z_trip']:.3f} V "
                           f"when the set node rises, so it does not fall to the set gate's trip")
    slew = z_node * travel / (values["op_gm_mq"] * after)
    _, regenerate = regeneration(values)
    delay = 1e9 * (first + mirror + slew + regenerate)

    # AZ's fall pulls the nfet switch's overlap charge from G1 and AZB's rise, one inverter later, pushes
    # the pfet's back; the column's pixel cannot follow within that delay, so the difference of the two
    # overlaps counts, and C1 passes its share to the column
    overlap = values["op_cgd_ms1"] - values["op_cgd_ms1p"]
    charge = abs(overlap) * vdd * cds_f / (cds_f + cp)
    kick = 1000 * charge / COLUMN_F
    return Prediction(delay, values["chk_branches_ua"], kick, 1e9 * regenerate)


def count_transitions(times: list[float], levels: list[float], half: float, window=COMPARE) -> int:
    """OUT's crossings of half the supply between two samples whose later one lies inside the window."""
    if len(times) != len(levels) or len(times) < 2:
        raise ConvertError("a waveform needs at least two samples, one level each")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ConvertError("the waveform's times must rise")
    if not all(math.isfinite(value) for value in times + levels):
        raise ConvertError("the waveform holds a value that is not a number")
    high = [level > half for level in levels]
    return sum(1 for index in range(1, len(times))
               if window[0] < times[index] < window[1] and high[index] != high[index - 1])


def read_waveform(path: Path) -> tuple[list[float], list[float]]:
    """Time and level from ngspice's wrdata file of one vector."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ConvertError(f"no waveform at {path}") from None
    times, levels = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ConvertError(f"{path}, line {number}: two columns expected, {len(words)} found")
        try:
            times.append(float(words[0]))
            levels.append(float(words[1]))
        except ValueError:
            raise ConvertError(f"{path}, line {number}: not a number") from None
    return times, levels


def judge_count(printed: float, counted: int) -> str:
    if printed != counted:
        raise ConvertError(f"the bench prints {printed:g} transitions of OUT, and a count of its waveform "
                           f"finds {counted}")
    return f"the bench prints {printed:g} transitions of OUT, and a count of its waveform finds {counted}"


def judge_ratio(measured: float, predicted: float, band: tuple[float, float], what: str) -> str:
    if not predicted > 0:
        raise ConvertError(f"{what}: the hand calculation gives {predicted:g}, not a positive figure")
    if not math.isfinite(measured):
        raise ConvertError(f"{what}: {measured:g} measured, not a number to judge")
    ratio = measured / predicted
    words = f"{what}: {measured:.4g} measured against {predicted:.4g} by hand, a ratio of {ratio:.3f}"
    if not band[0] - ROUNDING <= ratio <= band[1] + ROUNDING:
        raise ConvertError(f"{words} outside {band[0]:g} to {band[1]:g}")
    return f"{words} within {band[0]:g} to {band[1]:g}"


def judged(failures: list[str], judge, *args) -> str:
    """The judge's words behind pass, or its error behind FAIL and kept among the failures."""
    try:
        return f"pass {judge(*args)}"
    except ConvertError as error:
        failures.append(str(error))
        return f"FAIL {error}"


def judged_listed(failures: list[str], pending_path: Path, key: str, judge, *args) -> str:
    """As judged, for a judge whose miss stands on the pending list under key while it lasts."""
    try:
        met, miss = f"pass {judge(*args)}", None
    except ConvertError as error:
        met, miss = None, str(error)
    try:
        return pending.listed(pending_path, key, met, miss)
    except pending.PendingError as error:
        failures.append(str(error))
        return f"FAIL {error}"


def judge_sense(levels: list[float], half: float) -> str:
    """OUT before the step, after it, with RAMP back below the trip point, before the reset and after it:
    low, high, high, high, low."""
    if len(levels) != len(SENSE_EXPECTED):
        raise ConvertError(f"{len(SENSE_EXPECTED)} OUT levels expected, {len(levels)} given")
    found = tuple(level > half for level in levels)
    if found != SENSE_EXPECTED:
        words = ", ".join("high" if high else "low" for high in found)
        raise ConvertError(f"OUT before the step, after it, with RAMP back below the trip point, before the reset "
                           f"and after it is {words}; a rising RAMP past COL must turn OUT high until the reset")
    return ("OUT is low before the step, high after it, still high with RAMP back below the trip point and "
            "before the reset, and low after it")


def check(corner: str, vcm: float, work: Path, root: Path = Path(".")):
    """Each line as it is judged, then an error naming every figure outside its band."""
    chosen = point(corner, vcm, None, root)
    # with the row's events, so that make predict-check reads this run instead of running it again
    text = events(probed(bench_text(root / BENCH), root))
    figures = ("delay_ns", "ivdd_ua", "kick_mv") + PROBES
    what = f"convert-check: the convert bench at {corner}, vcm {vcm:g} V, probed"
    values = spice.run([deck("convert", text, chosen, root, figures)], work, what=what)["convert"]
    found = predict(values, chosen.vdd, cds_f(root))
    yield (f"{corner}, vcm {vcm:g} V, nominal: delay_ns {values['delay_ns']:.3f}, ivdd_ua {values['ivdd_ua']:.3f}, "
           f"kick_mv {values['kick_mv']:.4f}, transitions {values['transitions']:g}")

    failures = []
    yield judged(failures, judge_sense, [values[f"chk_o{index}"] for index in range(1, len(SENSE_AT) + 1)],
                 values["chk_half"])
    times, levels = read_waveform(work / "convert" / WAVEFORM)
    yield judged(failures, judge_count, values["transitions"], count_transitions(times, levels, values["chk_half"]))
    yield judged(failures, judge_ratio, values["delay_ns"], found.delay_ns, DELAY_BAND, "delay (ns)")
    regenerated = 1e9 * (values["chk_t_rail"] - values["chk_t_handed"])
    yield judged(failures, judge_ratio, regenerated, found.regeneration_ns, REGENERATION_BAND,
                 f"latch regeneration of Q - QB from {HANDED_V:g} V to half the supply (ns)")
    yield judged(failures, judge_ratio, values["ivdd_ua"], found.ivdd_ua, CURRENT_BAND,
                 "supply current over the row (uA)")
    yield judged_listed(failures, root / PENDING, KICK_FALL_MISS, judge_ratio, values["chk_k0"], found.kick_mv,
                        KICK_BAND, "kick at the end of auto-zero (mV)")
    if failures:
        raise ConvertError("; ".join(failures))


# the pixel's own column span

SPAN_DECK = """.param vpd=1 vrst={vdd} rpd=1e15
VDD vdd 0 {vdd}
VRST rst 0 {vrst}
VSEL sel 0 {vdd}
VPD pdx 0 {vpd}
RPD pd pdx {rpd}
IB vdd ib %(column)gu
XPIX vdd 0 rst sel pd col pixel_3t
XCS ib col 0 column_source
.control
op
let pdr = v(pd)
let colr = v(col)
echo pd_reset = $&pdr
echo col_reset = $&colr
let pdf = v(pd) - %(swing)g
set pdf = "$&pdf"
alterparam vpd = $pdf
alterparam vrst = 0
alterparam rpd = 1
reset
op
echo col_full = $&v(col)
.endc
"""


def span(corners: list[str], work: Path, root: Path = Path(".")) -> dict[str, dict[str, float]]:
    """COL with the photodiode at its reset level and 0.7 V below it, at each corner, with RST and SEL at vdd,
    with a line of progress for each corner."""
    decks = []
    for name in corners:
        chosen = point(name, INPUT_RANGE[0], None, root)
        text = "* span\n" + SPAN_DECK % {"column": COLUMN_UA, "swing": FULL_SIGNAL_V}
        decks.append(spice.Deck(name=f"span_{name}", title=f"* pixel span at {name}", section=chosen.section,
                                body=body(text, chosen, root, PIXEL_NETLISTS),
                                values=("pd_reset", "col_reset", "col_full"), temp=chosen.temp))
    results = spice.run(decks, work, what="pixel-span: the pixel's column span",
                        labels={f"span_{name}": name for name in corners})
    return {name: results[f"span_{name}"] for name in corners}


def shortfall(spans: dict[str, dict[str, float]]) -> tuple[float, str, float, str]:
    """How far the worst corner's span stops short of the input range, at its top and at its bottom."""
    if not spans:
        raise ConvertError("no corner to judge")
    lowest = min(spans, key=lambda name: spans[name]["col_reset"])
    highest = max(spans, key=lambda name: spans[name]["col_full"])
    top = max(0.0, INPUT_RANGE[1] - spans[lowest]["col_reset"])
    bottom = max(0.0, spans[highest]["col_full"] - INPUT_RANGE[0])
    return top, lowest, bottom, highest


def judge_span(spans: dict[str, dict[str, float]], pending_path: Path) -> list[str]:
    lines = [f"{name}: photodiode reset to {row['pd_reset']:.3f} V, COL {row['col_reset']:.3f} V at reset and "
             f"{row['col_full']:.3f} V at a full signal of {FULL_SIGNAL_V:g} V" for name, row in spans.items()]
    top, lowest, bottom, highest = shortfall(spans)
    met = top == 0 and bottom == 0
    summary = (f"the span stops {1000 * top:.0f} mV short of {INPUT_RANGE[1]:g} V ({lowest}) and "
               f"{1000 * bottom:.0f} mV short of {INPUT_RANGE[0]:g} V ({highest})")
    try:
        lines.append(pending.listed(pending_path, SPAN_MISS, summary, None if met else summary))
    except pending.PendingError as error:
        raise ConvertError(str(error)) from None
    return lines

