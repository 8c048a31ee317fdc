"""The convert bench and the pixel's column span, run outside signoff and checked by hand."""
import math
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import offset, pending, spice

BENCH = Path("benches") / "convert.sp"
NETLISTS = offset.NETLISTS + (Path("cells") / "pixel_3t" / "pixel_3t.spice",
                              Path("cells") / "column_source" / "column_source.spice")
PIXEL_NETLISTS = NETLISTS[2:]
PENDING = Path("signoff") / "pending"
SPAN_MISS = "kotta:miss:pixel_span"
INPUT_RANGE = (0.6, 1.3)
COLUMN_UA = 2.0
FULL_SIGNAL_V = 0.7
COLUMN_F = 1e-12
# cap_mim_m3_1 of 10 x 10 um: 2 fF/um2 over the drawn size plus 0.15 um (sw_cap_mim_ca, sw_cap_mim_dw)
CDS_F = 2e-15 * 10.15 ** 2

DELAY_BAND = (0.7, 1.5)
CURRENT_BAND = (0.9, 1.1)
KICK_BAND = (0.4, 1.0)


class ConvertError(RuntimeError):
    pass


def bench_text(path: Path) -> str:
    try:
        return offset.bench_text(path)
    except offset.OffsetError as error:
        raise ConvertError(str(error)) from None


def point(corner: str, vcm: float, seed: int | None, root: Path) -> offset.Point:
    try:
        return offset.point(corner, vcm, seed, root / offset.LIMITS)
    except offset.OffsetError as error:
        raise ConvertError(str(error)) from None


# copies of the bench

DEVICE = "@m.xdut.{path}.msky130_fd_pr__{model}[{parameter}]"
OPERATING_POINT = {
    "gm_m1": ("xpair.xm1_r1c2", "nfet_01v8", "gm"),
    "cgg_m1": ("xpair.xm1_r1c2", "nfet_01v8", "cgg"),
    "gm_mn": ("xload.xmn1", "nfet_01v8", "gm"),
    "cgg_mn": ("xload.xmn1", "nfet_01v8", "cgg"),
    "gm_mq": ("xstage.xmq1", "nfet_01v8", "gm"),
    "cgg_mq": ("xstage.xmq1", "nfet_01v8", "cgg"),
    "gm_ml": ("xstage.xml1", "pfet_01v8", "gm"),
    "cgg_ml": ("xstage.xml1", "pfet_01v8", "cgg"),
    "cgg_min": ("xstage.xmin", "nfet_01v8", "cgg"),
    "cgg_mip": ("xstage.xmip", "pfet_01v8", "cgg"),
    "cgd_ms1": ("xms1", "nfet_01v8", "cgd"),
}
# every branch from the slice's supply
BRANCHES = [f"xload.xmp{side}_{unit}" for side in "12" for unit in range(3)] + [
    "xbias.xmpb", "xbias.xmpc", "xstage.xml1", "xstage.xml2", "xstage.xmip"]
PROBES = ("chk_k0", "chk_o1", "chk_o2", "chk_o3", "chk_o4", "chk_half", "chk_branches_ua") + tuple(
    f"op_{name}" for name in OPERATING_POINT)


def probed(text: str) -> str:
    """A copy of the bench that also prints OUT before each step, the kick at the end of auto-zero,
    and, at the auto-zero operating point after the row, the values of the hand calculations."""
    anchor = "  echo delay_ns = $&delay"
    if anchor not in text:
        raise ConvertError("the bench prints no delay_ns line to probe after")
    lines = ["  echo chk_k0 = $&k0", "  echo chk_half = $half"]
    for index, at in enumerate(("3.99u", "5.99u", "7.99u", "9.49u"), start=1):
        lines += [f"  meas tran out{index} find v(out) at={at}", f"  echo chk_o{index} = $&out{index}"]
    lines += ["  destroy all", "  alterparam azon = 1", "  reset", "  op"]
    for name, (path, model, parameter) in OPERATING_POINT.items():
        lines += [f"  let {name} = abs({DEVICE.format(path=path, model=model, parameter=parameter)})",
                  f"  echo op_{name} = $&{name}"]
    terms = " + ".join(f"abs({DEVICE.format(path=path, model='pfet_01v8', parameter='id')})" for path in BRANCHES)
    lines += [f"  let branches = 1e6 * ({terms})", "  echo chk_branches_ua = $&branches"]
    end = text.index(anchor)
    tail = text.index("\nend\n.endc", end)
    return text[:tail] + "\n" + "\n".join(lines) + text[tail:]


def deck(name: str, text: str, chosen: offset.Point, root: Path, values: tuple[str, ...]) -> spice.Deck:
    return spice.Deck(name=name, title=f"* {name}: convert bench of comparator_slice", section=chosen.section,
                      body=offset.body(text, chosen, root, NETLISTS), values=values, seed=chosen.seed,
                      temp=chosen.temp)


def run(chosen: offset.Point, work: Path, root: Path = Path("."), text: str | None = None,
        values: tuple[str, ...] = ("delay_ns", "ivdd_ua", "kick_mv")) -> dict[str, float]:
    text = bench_text(root / BENCH) if text is None else text
    return spice.run([deck("convert", text, chosen, root, values)], work)["convert"]


# hand calculations

@dataclass(frozen=True)
class Prediction:
    delay_ns: float
    ivdd_ua: float
    kick_mv: float


def predict(values: dict[str, float], vdd: float) -> Prediction:
    """Delay from the stage time constants, current from the branches, kick from the switch's charge."""
    gm_m1 = 2 * values["op_gm_m1"]
    cp = 2 * values["op_cgg_m1"]
    divider = CDS_F / (CDS_F + cp)
    gain = gm_m1 / values["op_gm_mn"]
    # Y1 - Y2 settles from the 20 mV step's level to the 2 mV one with the diode loads' time constant
    tau_y = (values["op_cgg_mn"] + values["op_cgg_mq"]) / values["op_gm_mn"]
    after = 0.002 * divider * gain
    before = 0.020 * divider * gain
    first = tau_y * math.log((before + after) / after)
    # then the mirror's pole, and Z slewing a quarter of the supply to the inverter's threshold
    mirror = 2 * values["op_cgg_ml"] / values["op_gm_ml"]
    slew = (values["op_cgg_min"] + values["op_cgg_mip"]) * (vdd / 4) / (values["op_gm_mq"] * after)
    delay = 1e9 * (first + mirror + slew)

    # AZ's fall pushes the switch's overlap charge onto G1, and C1 passes its share to the column
    charge = values["op_cgd_ms1"] * vdd * CDS_F / (CDS_F + cp)
    kick = 1000 * charge / COLUMN_F
    return Prediction(delay, values["chk_branches_ua"], kick)


def judge_ratio(measured: float, predicted: float, band: tuple[float, float], what: str) -> str:
    if not predicted > 0:
        raise ConvertError(f"{what}: the hand calculation gives {predicted:g}, not a positive figure")
    ratio = measured / predicted
    if not band[0] - offset.ROUNDING <= ratio <= band[1] + offset.ROUNDING:
        raise ConvertError(f"{what}: {measured:.4g} measured against {predicted:.4g} by hand, a ratio of "
                           f"{ratio:.3f} outside {band[0]:g} to {band[1]:g}")
    return f"{what}: {measured:.4g} measured against {predicted:.4g} by hand, a ratio of {ratio:.3f}"


def judge_sense(levels: list[float], half: float) -> str:
    """OUT before the four steps of the row: low, high, high, low."""
    if len(levels) != 4:
        raise ConvertError(f"four OUT levels expected, {len(levels)} given")
    expected = [False, True, True, False]
    found = [level > half for level in levels]
    if found != expected:
        words = ", ".join("high" if high else "low" for high in found)
        raise ConvertError(f"OUT before the steps is {words}; a rising RAMP past COL must turn OUT high and "
                           f"a falling one low")
    return "OUT is low before the rising step, high after it and before the falling step, and low after it"


def check(corner: str, vcm: float, work: Path, root: Path = Path(".")) -> list[str]:
    chosen = point(corner, vcm, None, root)
    text = probed(bench_text(root / BENCH))
    values = run(chosen, work, root, text, ("delay_ns", "ivdd_ua", "kick_mv") + PROBES)
    found = predict(values, chosen.vdd)
    lines = [f"{corner}, vcm {vcm:g} V, nominal: delay_ns {values['delay_ns']:.3f}, ivdd_ua "
             f"{values['ivdd_ua']:.3f}, kick_mv {values['kick_mv']:.4f}"]
    lines.append(judge_sense([values[f"chk_o{index}"] for index in range(1, 5)], values["chk_half"]))
    lines.append(judge_ratio(values["delay_ns"], found.delay_ns, DELAY_BAND, "delay (ns)"))
    lines.append(judge_ratio(values["ivdd_ua"], found.ivdd_ua, CURRENT_BAND, "supply current over the row (uA)"))
    lines.append(judge_ratio(values["chk_k0"], found.kick_mv, KICK_BAND, "kick at the end of auto-zero (mV)"))
    return lines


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
    """COL with the photodiode at its reset level and 0.7 V below it, at each corner, with RST and SEL at vdd."""
    decks = []
    for name in corners:
        chosen = point(name, INPUT_RANGE[0], None, root)
        text = "* span\n" + SPAN_DECK % {"column": COLUMN_UA, "swing": FULL_SIGNAL_V}
        decks.append(spice.Deck(name=f"span_{name}", title=f"* pixel span at {name}", section=chosen.section,
                                body=offset.body(text, chosen, root, PIXEL_NETLISTS),
                                values=("pd_reset", "col_reset", "col_full"), temp=chosen.temp))
    results = spice.run(decks, work)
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

