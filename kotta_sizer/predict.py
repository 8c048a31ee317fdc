"""Figures of the comparator slice predicted from its sizes file, the gm/ID tables and the mismatch fit."""
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from kotta_sizer import area, convert, gmid, mismatch, montecarlo, pending, sizes, spice, stage, study, testbench
# the module's name is taken by offset() below
from kotta_sizer import offset as offset_bench

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
CORNERS = ("tt", "ss_hot", "ff_cold")
OFFSET_BENCH = Path("benches") / "offset.sp"
CORRECTION = Path("data") / "delay_correction.json"
KICK_CORRECTION = Path("data") / "kick_correction.json"
# the convert bench's step: 20 mV on the far side, decided at 2 mV of overdrive
STEP_BEFORE_V = 0.020
OVERDRIVE_V = 0.002
# the input range: auto-zero at its foot, compare at its top
AZ_LEVEL_V = 0.6
TOP_V = 1.3
AZ_ERROR_MV = 0.08
BODY_ITERATIONS = 30
MIRROR_PASSES = 6
# the body-effect tables reach 1.2 V of reverse bias, in steps of 50 mV
MAX_VSB = 1.2
BODY_STEP = 0.05

SLICE = "comparator_slice"

# the slice's devices by role, as (cell, name)
ROLES = {
    "input": ("input_pair", "M1"), "tail": ("comparator_slice", "MT"),
    "source": ("load_pair", "MP1"), "cascode": ("load_pair", "MC1"), "load": ("load_pair", "MN1"),
    "bias_n1": ("bias", "MB1"), "bias_p": ("bias", "MPB"), "bias_n2": ("bias", "MB2"), "bias_c": ("bias", "MPC"),
    "stage": ("second_stage", "MQ1"), "mirror": ("second_stage", "ML1"), "stage_tail": ("second_stage", "MT2"),
    "switch_n": ("comparator_slice", "MS1"), "switch_p": ("comparator_slice", "MS1P"),
    "set_n": ("latch", "MSN1"), "set_p": ("latch", "MSP2"),
    "cross_n1": ("latch", "MXN1"), "cross_p1": ("latch", "MXP1"),
    "cross_n2": ("latch", "MXN2"), "cross_p2": ("latch", "MXP2"),
    "reset": ("latch", "MRST"), "set": ("latch", "MSET"), "out_n": ("latch", "MON"), "out_p": ("latch", "MOP"),
}
CDS = ("cds_cap", "C1")


class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class Bench:
    reference_a: float
    reference_w: float
    reference_l: float
    az_ns: float
    swing_v: float


@dataclass
class Figures:
    corner: str
    values: dict[str, float] = field(default_factory=dict)


# inputs

def bench(path: Path = OFFSET_BENCH) -> Bench:
    """The bias reference, the auto-zero phase and the previous row's swing, as the offset bench sets them."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PredictError(f"no bench at {path}") from None
    current = re.search(r"(?m)^IREF vdd vb ([\d.]+)u\s*$", text)
    device = re.search(r"(?m)^XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=([\d.]+) l=([\d.]+)\s*$", text)
    phase = re.search(r"(?m)^VAZ az 0 pwl\(0 (?:\{[^}]*\}|\S+) ([\d.]+)u ", text)
    swing = re.search(r"(?m)^set rowswing = ([\d.]+)\s*$", text)
    for found, what in ((current, "reference current IREF"), (device, "reference device XREF"),
                        (phase, "auto-zero phase VAZ"), (swing, "previous row's swing")):
        if not found:
            raise PredictError(f"{path}: no {what} to read")
    return Bench(1e-6 * float(current.group(1)), float(device.group(1)), float(device.group(2)),
                 1000 * float(phase.group(1)), float(swing.group(1)))


def correction(path: Path = CORRECTION, key: str = "factor", ceiling: float = 10) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PredictError(f"{path}: no correction; run make delay-fit") from None
    except json.JSONDecodeError as error:
        raise PredictError(f"{path}: not readable as JSON ({error})") from None
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < ceiling:
        raise PredictError(f"{path}: {key} {value!r} is not a number between 0 and {ceiling:g}")
    return data


def kick_correction(path: Path = KICK_CORRECTION) -> dict:
    # a charge coupled from Z cannot move COL by more than Z moved
    return correction(path, "transfer", 1)


class Tables:
    def __init__(self, nfet: gmid.Table | None = None, pfet: gmid.Table | None = None,
                 switch_n=None, switch_p=None):
        self.fets = {NFET: nfet or gmid.load_device(NFET), PFET: pfet or gmid.load_device(PFET)}
        self.switches = {NFET: switch_n or gmid.load_switch(NFET), PFET: switch_p or gmid.load_switch(PFET)}

    def at_current(self, corner: str, device: sizes.Device, current: float, vsb: float = 0.0) -> dict[str, float]:
        """The device's point at a drain current in A, with gm, gds and cgg of the whole device."""
        point = self.fets[device.model].at_density(corner, device.l, current / device.w_total, device.w_finger, vsb)
        return whole(point, device, current)

    def at_vgs(self, corner: str, device: sizes.Device, vgs: float, vsb: float = 0.0,
               vds: float = gmid.VDS) -> dict[str, float]:
        point = self.fets[device.model].at_vgs(corner, device.l, vgs, device.w_finger, vsb)
        found = whole(point, device, point["id_w"] * device.w_total)
        current = found["id"] + found["gds"] * (vds - gmid.VDS)
        if not current > 0:
            raise PredictError(f"{device.name} of {device.cell} at {corner} conducts nothing at VDS = {vds:.3g} V")
        return whole(point, device, current)

    def diode(self, corner: str, device: sizes.Device, current: float) -> dict[str, float]:
        """A diode-connected device carrying a current, its VDS being its own VGS."""
        if not current > 0:
            raise PredictError(f"{device.name} of {device.cell} at {corner} is given no current")
        asked = current
        for _ in range(MIRROR_PASSES):
            point = self.at_current(corner, device, asked)
            asked = current - point["gds"] * (point["vgs"] - gmid.VDS)
            if not asked > 0:
                raise PredictError(f"{device.name} of {device.cell} at {corner} has no point for its diode")
        return self.at_current(corner, device, asked) | {"id": current}

    def source_follows(self, corner: str, device: sizes.Device, current: float, gate: float) -> dict[str, float]:
        """An nfet whose source sits one VGS below its gate, with the body effect of that source level."""
        vsb = 0.0
        for _ in range(BODY_ITERATIONS):
            point = self.at_current(corner, device, current, vsb)
            vsb = min(max(gate - point["vgs"], 0.0), MAX_VSB)
        return self.at_current(corner, device, current, vsb) | {"vs": vsb}


def whole(point: dict[str, float], device: sizes.Device, current: float) -> dict[str, float]:
    gm = point["gm_id"] * current
    return {"id": current, "gm": gm, "gds": gm / point["gm_gds"], "cgg": point["cgg_w"] * device.w_total,
            "cgs": point["cgs_w"] * device.w_total, "cgd": point["cgd_w"] * device.w_total,
            "cdb": point["cdb_w"] * device.w_total, "vgs": point["vgs_v"], "gm_id": point["gm_id"]}


def role(chosen: sizes.SizesFile, name: str) -> sizes.Device:
    cell, device = ROLES[name]
    try:
        return chosen.device(cell, device)
    except sizes.SizesError:
        raise PredictError(f"{chosen.source}: the slice needs {device} in {cell} as its {name} device") from None


def cds_f(chosen: sizes.SizesFile) -> float:
    with testbench.raised_as(PredictError):
        return testbench.capacitor_f(chosen, *CDS)


# one corner

def operating_point(chosen: sizes.SizesFile, corner: str, vdd: float, tables: Tables, reference: Bench) -> dict:
    """Branch currents set by the reference, and each role's point in the gm/ID tables.

    The tables hold every device at |VDS| = 0.9 V, so each mirror's current is moved by its gds times its
    own VDS less 0.9 V, and the levels that set those VDS are found again on each pass."""
    found = {}
    xref = sizes.Device("bench", "XREF", NFET, {}, reference.reference_w, reference.reference_l, 1, 1)
    vb = tables.diode(corner, xref, reference.reference_a)["vgs"]
    vds = {"tail": gmid.VDS, "stage_tail": gmid.VDS, "source": gmid.VDS}
    for _ in range(MIRROR_PASSES):
        found["bias_p"] = tables.diode(corner, role(chosen, "bias_p"), found.get("bias_n1", {}).get("id", 0.0)
                                       or tables.at_vgs(corner, role(chosen, "bias_n1"), vb)["id"])
        found["bias_c"] = tables.diode(corner, role(chosen, "bias_c"), found.get("bias_n2", {}).get("id", 0.0)
                                       or tables.at_vgs(corner, role(chosen, "bias_n2"), vb)["id"])
        found["bias_n1"] = tables.at_vgs(corner, role(chosen, "bias_n1"), vb, vds=vdd - found["bias_p"]["vgs"])
        found["bias_n2"] = tables.at_vgs(corner, role(chosen, "bias_n2"), vb, vds=vdd - found["bias_c"]["vgs"])

        # mirrors of VB and of MPB
        found["tail"] = tables.at_vgs(corner, role(chosen, "tail"), vb, vds=vds["tail"])
        found["stage_tail"] = tables.at_vgs(corner, role(chosen, "stage_tail"), vb, vds=vds["stage_tail"])
        found["source"] = tables.at_vgs(corner, role(chosen, "source"), found["bias_p"]["vgs"], vds=vds["source"])

        half_tail = found["tail"]["id"] / 2
        load = found["source"]["id"] - half_tail
        if not load > 0:
            raise PredictError(f"at {corner}, the source MP gives {1e6 * found['source']['id']:.3g} uA, not more "
                               f"than the {1e6 * half_tail:.3g} uA that each input device takes, so the load starves")

        # at auto-zero the gates and Y sit at the diode loads' VGS, and the pairs' sources one VGS below
        found["load"] = tables.diode(corner, role(chosen, "load"), load)
        level = found["load"]["vgs"]
        found["input"] = tables.source_follows(corner, role(chosen, "input"), half_tail, level)
        half_stage = found["stage_tail"]["id"] / 2
        found["stage"] = tables.source_follows(corner, role(chosen, "stage"), half_stage, level)
        found["mirror"] = tables.diode(corner, role(chosen, "mirror"), half_stage)

        # the cascode's source sits at the fold node X, below its bulk at VDD
        cascode, vbc, vsb = role(chosen, "cascode"), vdd - found["bias_c"]["vgs"], 0.0
        for _ in range(BODY_ITERATIONS):
            found["cascode"] = tables.at_current(corner, cascode, load, vsb)
            vsb = min(max(vdd - (vbc + found["cascode"]["vgs"]), 0.0), MAX_VSB)
        found["cascode"] = tables.at_current(corner, cascode, load, vsb)
        found["fold_v"] = vbc + found["cascode"]["vgs"]
        vds = {"tail": found["input"]["vs"], "stage_tail": found["stage"]["vs"], "source": vdd - found["fold_v"]}

    # Z rests one VSG of the mirror below VDD; the set gate slews from there with RST low
    found["z_v"] = vdd - found["mirror"]["vgs"]
    found["set_n_rest"] = tables.at_vgs(corner, role(chosen, "set_n"), found["z_v"])
    found["set_p_rest"] = tables.at_vgs(corner, role(chosen, "set_p"), vdd - found["z_v"])
    found["trip_v"] = set_gate_trip(tables, corner, role(chosen, "set_n"), role(chosen, "set_p"), vdd)
    # before the step the steered stage holds Z at VDD, where MSP2 is off; it stays off for most of Z's fall
    found["set_n_start"] = tables.at_vgs(corner, role(chosen, "set_n"), vdd)
    found["set_p_start"] = tables.at_vgs(corner, role(chosen, "set_p"), 0.0)

    # the latch's set gate and its pair at half the supply
    for name in ("set_n", "set_p", "cross_n1", "cross_p1", "cross_n2", "cross_p2", "out_n", "out_p", "reset", "set"):
        found[name] = tables.at_vgs(corner, role(chosen, name), vdd / 2)
    for name in ("cross_p1", "cross_p2"):
        found[f"{name}_on"] = tables.at_vgs(corner, role(chosen, name), vdd)
    return found


def offset(chosen: sizes.SizesFile, op: dict, fit: Path = mismatch.FIT) -> dict[str, float]:
    """Offset sigma at the preamp gates, part by part, as the slice README's budget takes it."""
    def pair(name):
        device = role(chosen, name)
        return mismatch.pair_sigma_mv(device.model, device.w_finger, device.l, device.fingers * device.multiplier, fit)

    def unit(name):
        device = role(chosen, name)
        return mismatch.unit_sigma_mv(device.model, device.w_finger, device.l, fit) / math.sqrt(
            device.fingers * device.multiplier)

    gm_in = op["input"]["gm"]
    a1 = gm_in / op["load"]["gm"]
    a2 = op["stage"]["gm"] / (op["stage"]["gds"] + op["mirror"]["gds"])
    stage = math.hypot(pair("stage"), pair("mirror") * op["mirror"]["gm"] / op["stage"]["gm"])
    return {
        "input": pair("input"),
        "source": pair("source") * op["source"]["gm"] / gm_in,
        "load": pair("load") * op["load"]["gm"] / gm_in,
        "stage": stage / a1,
        "latch": math.hypot(unit("set_n"), unit("set_p")) / (a1 * a2),
        "a1": a1,
        "a2": a2,
    }


def two_node_ns(conductance: float, gate_f: float, out_f: float, gm_in: float, gm_load: float) -> float:
    """The auto-zero loop's slow time constant, as offset-check takes it by hand."""
    try:
        return 1e9 * offset_bench.loop_time_constant(conductance, gate_f, out_f, gm_in, gm_load)
    except offset_bench.OffsetError:
        raise PredictError("the auto-zero loop does not settle") from None


def body_factor(tables: Tables, corner: str, device: sizes.Device, vsb: float) -> float:
    """gmb / gm of a device whose source stands vsb above its bulk, as the slope of its threshold there."""
    low, high = max(vsb - BODY_STEP, 0.0), min(vsb + BODY_STEP, MAX_VSB)
    table = tables.fets[device.model]
    try:
        rise = (table.shift(corner, device.w_finger, device.l, high)
                - table.shift(corner, device.w_finger, device.l, low))
    except gmid.GmidError as error:
        raise PredictError(str(error)) from None
    return rise / (high - low)


def column_kick_mv(charge: float, gate_f: float, capacitor_f: float) -> float:
    """COL's step when a charge lands on a preamp gate of gate_f that reaches the column through the CDS
    capacitor, faster than the pixel's follower can answer."""
    column = testbench.COLUMN_F
    return 1000 * charge * capacitor_f / (capacitor_f * column + gate_f * (capacitor_f + column))


def corner_figures(chosen: sizes.SizesFile, corner: str, vdd: float, tables: Tables, reference: Bench,
                   factor: float, fit: Path = mismatch.FIT, *, reset_transfer: float) -> Figures:
    op = operating_point(chosen, corner, vdd, tables, reference)
    parts = offset(chosen, op, fit)
    capacitor = cds_f(chosen)
    divider = capacitor / (capacitor + op["input"]["cgg"])
    gates = math.sqrt(sum(parts[name] ** 2 for name in ("input", "source", "load", "stage", "latch")))
    preamp = math.sqrt(sum(parts[name] ** 2 for name in ("input", "source", "load")))
    residual = math.sqrt((preamp / (1 + parts["a1"])) ** 2 + parts["stage"] ** 2 + parts["latch"] ** 2)

    # every branch from VDD at the auto-zero point
    current = 2 * op["source"]["id"] + op["bias_n1"]["id"] + op["bias_n2"]["id"] + op["stage_tail"]["id"]

    # the diode loads carry the difference of the sources' and the tail's currents, so the mirrors'
    # mismatch moves their current far more in proportion; the delay is taken at the worse end of 3 sigma
    regeneration = latch_regeneration(op, vdd)
    spread = load_sigma_a(chosen, op, reference, fit)
    delays = {}
    for shift in (-LOAD_SIGMAS, 0, LOAD_SIGMAS):
        current_load = op["load"]["id"] + shift * spread
        if not current_load > 0:
            raise PredictError(f"at {corner}, the diode loads' {1e6 * op['load']['id']:.3g} uA less {LOAD_SIGMAS} "
                               f"times its mismatch spread of {1e6 * spread:.3g} uA leaves them no current")
        load = op["load"] if shift == 0 else tables.diode(corner, role(chosen, "load"), current_load)
        delays[shift] = delay_s(op, load, divider, vdd) + regeneration
    delay = 1e9 * max(delays.values())

    # AZ's fall: the nfet's overlap charge leaves G1, the pfet's returns one inverter later
    level = op["load"]["vgs"]
    switch_n, switch_p = role(chosen, "switch_n"), role(chosen, "switch_p")
    on_n = tables.switches[NFET].g_on(corner, switch_n.l, level)
    on_p = tables.switches[PFET].g_on(corner, switch_p.l, level)
    overlap = on_n["cgd_w"] * switch_n.w_total - on_p["cgd_w"] * switch_p.w_total
    kicks = {"kick_az_mv": column_kick_mv(abs(overlap) * vdd, op["input"]["cgg"], capacitor)}

    # RAMP's step to 2 mV past the trip point lifts G2, the pair's common source follows half of it less
    # the body effect, and M1's gate-source capacitance hands that move to G1. M1 then carries less, so the
    # fold node X1 rises by that current over the cascode's transconductance, and M1's gate-drain overlap
    # hands that rise to G1 as well.
    step = (STEP_BEFORE_V + OVERDRIVE_V) * divider
    source = step / (2 * (1 + body_factor(tables, corner, role(chosen, "input"), op["input"]["vs"])))
    fold = op["input"]["gm"] * source / op["cascode"]["gm"]
    charge = op["input"]["cgs"] * source + op["input"]["cgd"] * fold
    kicks["kick_decision_mv"] = column_kick_mv(charge, op["input"]["cgg"], capacitor)

    # RST's assertion swings the set node S onto Z, and Z reaches COL through the second stage in triode,
    # the fold node and M1, which no hand model here follows: the transfer is fitted (make delay-fit)
    latch_kick = latch_kick_mv(op, vdd)
    kicks["kick_reset_mv"] = reset_transfer * latch_kick

    # auto-zero: the gate difference's loop through the transmission gate
    conductance = on_n["g_w"] * switch_n.w_total + on_p["g_w"] * switch_p.w_total
    tau = two_node_ns(conductance, capacitor + op["input"]["cgg"], op["load"]["cgg"] + op["stage"]["cgg"],
                      op["input"]["gm"], op["load"]["gm"])
    needed = math.log(1000 * reference.swing_v / AZ_ERROR_MV)

    # headroom at the top of the range: the gates rise with the inputs, less what their fixed
    # overlaps to the drain and bulk hold back, while the fold holds X
    fixed = 2 * op["input"]["cgd"]
    gate_top = level + (TOP_V - AZ_LEVEL_V) * capacitor / (capacitor + fixed)
    top = tables.source_follows(corner, role(chosen, "input"), op["input"]["id"], gate_top)
    vds = op["fold_v"] - top["vs"]
    vdsat = 2 / op["input"]["gm_id"]

    # the mirrors at the auto-zero point: the sources below the fold, the tails under the pairs' sources
    mirrors = {
        "source_headroom_v": vdd - op["fold_v"] - 2 / op["source"]["gm_id"],
        "tail_headroom_v": op["input"]["vs"] - 2 / op["tail"]["gm_id"],
        "stage_tail_headroom_v": op["stage"]["vs"] - 2 / op["stage_tail"]["gm_id"],
    }

    figures = Figures(corner)
    figures.values.update({
        "offset_sigma_mv": gates / divider,
        "residual_sigma_mv": residual / divider,
        "supply_current_ua": 1e6 * current,
        "delay_uncorrected_ns": delay,
        "delay_nominal_ns": 1e9 * delays[0],
        "load_sigma_ua": 1e6 * spread,
        "delay_ns": factor * delay,
        "kick_mv": max(kicks.values()),
        **kicks,
        "regeneration_ns": 1e9 * regeneration,
        "latch_kick_mv": latch_kick,
        "set_gate_trip_v": op["trip_v"],
        "latch_offset_mv": math.hypot(*(unit_sigma(role(chosen, name), fit) for name in ("set_n", "set_p"))),
        "preamp_gain": parts["a1"],
        "stage_gain": parts["a2"],
        "divider": divider,
        "gate_az_v": level,
        "pair_vds_v": vds,
        "pair_vdsat_v": vdsat,
        "headroom_v": vds - vdsat,
        **mirrors,
        "mirror_headroom_v": min(mirrors.values()),
        "switch_kohm": 1e-3 / conductance,
        "az_time_constant_ns": tau,
        "az_time_constants": reference.az_ns / tau,
        "az_time_constants_needed": needed,
    })
    return figures


def unit_sigma(device: sizes.Device, fit: Path) -> float:
    return mismatch.unit_sigma_mv(device.model, device.w_finger, device.l, fit) / math.sqrt(
        device.fingers * device.multiplier)


LOAD_SIGMAS = 3


def delay_s(op: dict, load: dict, divider: float, vdd: float) -> float:
    """Y1 - Y2 settling through the diode loads from the 20 mV step's level to the 2 mV one, the mirror's pole,
    and Z's fall onto the set gate; the latch's regeneration is added by the caller.

    Before the step the steered second stage holds Z at VDD, so Z falls from there to the set gate's trip,
    driven by gm_MQ times the preamp's output at the overdrive."""
    a1 = op["input"]["gm"] / load["gm"]
    after = OVERDRIVE_V * divider * a1
    before = STEP_BEFORE_V * divider * a1
    tau_y = (load["cgg"] + op["stage"]["cgg"]) / load["gm"]
    first = tau_y * math.log((before + after) / after)
    mirror = 2 * op["mirror"]["cgg"] / op["mirror"]["gm"]
    slew = z_node_f(op, start=True) * (vdd - op["trip_v"]) / (op["stage"]["gm"] * after)
    return first + mirror + slew


def load_sigma_a(chosen: sizes.SizesFile, op: dict, reference: Bench, fit: Path = mismatch.FIT) -> float:
    """The sigma of one diode load's current from the threshold mismatch of the mirrors that set it.

    MN carries MP's current less half the tail's. MP mirrors MPB, which carries MB1's current, and MB1 and the
    tail MT mirror the reference XREF; a threshold shift dV moves a mirror's current by gm/ID times dV. XREF's
    own shift moves MB1 and MT together, so it enters once with both weights."""
    def volts(device: sizes.Device) -> float:
        return 1e-3 * mismatch.unit_sigma_mv(device.model, device.w_finger, device.l, fit) / math.sqrt(
            device.fingers * device.multiplier)

    xref = sizes.Device("bench", "XREF", NFET, {}, reference.reference_w, reference.reference_l, 1, 1)
    source, half = op["source"]["id"], op["tail"]["id"] / 2
    g_bias, g_source, g_tail = op["bias_n1"]["gm_id"], op["source"]["gm_id"], op["tail"]["gm_id"]
    variance = ((source * g_bias - half * g_tail) * volts(xref)) ** 2
    variance += (source * g_bias * volts(role(chosen, "bias_n1"))) ** 2
    variance += (source * g_source) ** 2 * (volts(role(chosen, "bias_p")) ** 2 + volts(role(chosen, "source")) ** 2)
    variance += (half * g_tail * volts(role(chosen, "tail"))) ** 2
    return math.sqrt(variance)


def z_node_f(op: dict, start: bool = False) -> float:
    """Z's capacitance: the set gate's gates, at Z's level at rest or, with start, at VDD where Z's fall to the
    trip begins, and MQ1's and ML1's drains with their gate overlaps."""
    gates = ("set_n_start", "set_p_start") if start else ("set_n_rest", "set_p_rest")
    return (sum(op[name]["cgg"] for name in gates) + op["stage"]["cgd"] + op["mirror"]["cgd"]
            + op["stage"]["cdb"] + op["mirror"]["cdb"])


def latch_kick_mv(op: dict, vdd: float) -> float:
    """The step on Z as the set node S swings the supply through MSN1's and MSP2's gate-drain overlaps.

    The second stage's output resistance is taken as too slow to restore Z within S's rise."""
    overlap = op["set_n"]["cgd"] + op["set_p"]["cgd"]
    return 1000 * vdd * overlap / z_node_f(op)


TRIP_STEPS = 24


def set_gate_trip(tables: "Tables", corner: str, pull_down: sizes.Device, pull_up: sizes.Device,
                  vdd: float) -> float:
    """The level of Z at which the set gate's nfet sinks what its pfet sources with S at half the supply,
    by bisection over the supply. MSP1 is on with RST low and is left out."""
    low, high = 0.0, vdd
    for _ in range(TRIP_STEPS):
        middle = (low + high) / 2
        sink = tables.at_vgs(corner, pull_down, middle, vds=vdd / 2)["id"]
        source = tables.at_vgs(corner, pull_up, vdd - middle, vds=vdd / 2)["id"]
        low, high = (low, middle) if sink > source else (middle, high)
    return (low + high) / 2


def latch_regeneration(op: dict, vdd: float) -> float:
    """Q - QB from 0.1 V to half the supply.

    MRST holds Q at ground until the release and MSET pulls QB down before Q has risen, so Q and QB
    cross near ground, where the pair's nfets are off and its pfets regenerate with the whole supply as
    VSG. Each node holds the gates that it drives (the nfets' taken at half the supply) and the drains on
    it, as convert-check's hand figure takes them."""
    c_q = (op["cross_n2"]["cgg"] + op["cross_p2_on"]["cgg"] + op["cross_n1"]["cgd"] + op["cross_p1_on"]["cgd"]
           + op["cross_n1"]["cdb"] + op["cross_p1_on"]["cdb"] + op["reset"]["cdb"])
    c_qb = (op["cross_n1"]["cgg"] + op["cross_p1_on"]["cgg"] + op["out_n"]["cgg"] + op["out_p"]["cgg"]
            + op["cross_n2"]["cgd"] + op["cross_p2_on"]["cgd"] + op["cross_n2"]["cdb"] + op["cross_p2_on"]["cdb"]
            + op["set"]["cdb"])
    tau = math.sqrt(c_q * c_qb / (op["cross_p1_on"]["gm"] * op["cross_p2_on"]["gm"]))
    return tau * math.log((vdd / 2) / convert.HANDED_V)


# every corner

# the worse end of each figure
WORST = {
    "offset_sigma_mv": max, "residual_sigma_mv": max, "supply_current_ua": max, "delay_ns": max,
    "delay_uncorrected_ns": max, "delay_nominal_ns": max, "load_sigma_ua": max, "kick_mv": max, "kick_az_mv": max,
    "kick_decision_mv": max, "kick_reset_mv": max,
    "regeneration_ns": max, "latch_kick_mv": max, "latch_offset_mv": max,
    "headroom_v": min, "mirror_headroom_v": min, "set_gate_trip_v": min, "az_time_constants": min,
}
SHOWN = ("offset_sigma_mv", "residual_sigma_mv", "supply_current_ua", "delay_ns", "delay_uncorrected_ns",
         "delay_nominal_ns", "load_sigma_ua",
         "kick_mv", "kick_az_mv", "kick_decision_mv", "kick_reset_mv", "regeneration_ns", "latch_kick_mv",
         "latch_offset_mv", "set_gate_trip_v", "preamp_gain", "stage_gain", "divider", "gate_az_v",
         "pair_vds_v", "pair_vdsat_v", "headroom_v", "source_headroom_v", "tail_headroom_v",
         "stage_tail_headroom_v", "mirror_headroom_v", "switch_kohm", "az_time_constant_ns", "az_time_constants",
         "az_time_constants_needed")


def worst(figures: list[Figures]) -> tuple[dict[str, float], dict[str, str]]:
    """The worse end of each judged figure over the corners, and the corner that gave it."""
    if not figures:
        raise PredictError("no corner to take the worst of")
    values, corners = {}, {}
    for name, pick in WORST.items():
        chosen = pick(figures, key=lambda entry: entry.values[name])
        values[name], corners[name] = chosen.values[name], chosen.corner
    return values, corners


def corner_supplies(limits: Path) -> dict[str, float]:
    try:
        return {entry.name: entry.vdd for entry in gmid.corners(limits)}
    except gmid.GmidError as error:
        raise PredictError(str(error)) from None


@dataclass(frozen=True)
class Prediction:
    chosen: sizes.SizesFile
    corner: str | None
    values: dict[str, float]
    where: dict[str, str] | None
    shown: dict[str, float]
    factor: float
    transfer: float


def predicted(path: Path, corner: str | None = None, root: Path = Path("."), tables: Tables | None = None,
              limits: Path = Path("signoff") / "comparator.limits.toml") -> Prediction:
    """The figures of a slice's sizes file at one corner, or the worse end of each over the three."""
    chosen = sizes.read(path)
    if chosen.cell != SLICE:
        raise PredictError(f"{path}: sizes of cell {chosen.cell}; the prediction takes a sizes file of {SLICE}")
    tables = tables or Tables()
    reference = bench(root / OFFSET_BENCH)
    factor = correction(root / CORRECTION)["factor"]
    transfer = kick_correction(root / KICK_CORRECTION)["transfer"]
    supplies = corner_supplies(root / limits)
    names = [corner] if corner else list(CORNERS)
    for name in names:
        if name not in supplies:
            raise PredictError(f"no corner {name!r}; corners are {', '.join(supplies)}")
    figures = [corner_figures(chosen, name, supplies[name], tables, reference, factor, reset_transfer=transfer)
               for name in names]

    if corner:
        values, where = dict(figures[0].values), None
        shown = {name: values[name] for name in SHOWN}
    else:
        values, where = worst(figures)
        values["az_time_constants_needed"] = figures[0].values["az_time_constants_needed"]
        shown = {name: values[name] for name in WORST}
    return Prediction(chosen, corner, values, where, shown, factor, transfer)


def run(path: Path, corner: str | None = None, root: Path = Path("."), tables: Tables | None = None,
        limits: Path = Path("signoff") / "comparator.limits.toml") -> list[str]:
    return lines_of(predicted(path, corner, root, tables, limits), root)


def lines_of(found: Prediction, root: Path = Path(".")) -> list[str]:
    lines = [f"{name} = {value:.4g}" for name, value in found.shown.items()]
    lines += area_lines(found.chosen, root)
    if found.where:
        lines.append("# worst corner: " + ", ".join(f"{name} {place}" for name, place in found.where.items()))
    lines.append(f"# delay_ns is delay_uncorrected_ns times {found.factor:.4g} ({CORRECTION})")
    lines.append(f"# kick_reset_mv is latch_kick_mv times {found.transfer:.4g} ({KICK_CORRECTION}); kick_mv is the "
                 f"largest of kick_az_mv, kick_decision_mv and kick_reset_mv")
    return lines


def drawn_area(chosen: sizes.SizesFile, root: Path = Path(".")) -> tuple[area.SliceArea, list]:
    """The slice's area, drawn in legal patterns when its own arrays cannot form theirs (DR-15), and the
    arrays that cannot, each with its reason."""
    problems = sizes.unformable(chosen)
    drawn = area.legalise(chosen) if problems else chosen
    strip_width, _ = area.strip_limits(root / area.LIMITS)
    found = area.slice_area(drawn, area.instance_counts(root / area.SLICE_NETLIST, drawn), strip_width)
    return found, problems


def area_lines(chosen: sizes.SizesFile, root: Path = Path(".")) -> list[str]:
    """The slice's area and each array's width across the strip."""
    lines = []
    found, problems = drawn_area(chosen, root)
    for array, reason in problems:
        lines.append(f"# {sizes.array_key(array)} cannot form its pattern: {reason}")
    lines.append(f"area_um2 = {found.area:.4g}")
    lines.append(f"width_um = {found.width:.4g}")
    if problems:
        lines.append(f"# area_um2 and width_um are those of the {len(problems)} unformable arrays drawn in "
                     f"legal patterns (DR-15)")
    over = 0
    for array in found.arrays:
        key = sizes.array_key(sizes.Array(array.cell, array.devices, array.pattern, array.ring, None))
        lines.append(f"array_width_{key}_um = {array.fit.footprint.width:.4g}")
        over += array.fit.over
    lines.append(f"array_width_limit_um = {found.limit:.4g}")
    lines.append(f"arrays_over_width = {over}")
    lines.append(f"unformable_arrays = {len(problems)}")
    return lines


# the delay correction

FIT_CORNER = "ss_hot"
FIT_VCM = TOP_V
FIT_SAMPLES = 20
FIRST_SEED = 1


def fit_convert(path: Path, work: Path, root: Path = Path("."), samples: int = FIT_SAMPLES,
                tables: Tables | None = None, what: str | None = None) -> tuple[dict, dict]:
    """From one set of convert runs at ss_hot: the ratio of the worst simulated delay to the predicted one,
    and the transfer of the latch's kick on Z to COL at RST's assertion, the worst sample over the hand kick."""
    if samples < 1:
        raise PredictError("a fit needs one sample at least")
    chosen = sizes.read(root / path)
    supplies = corner_supplies(root / "signoff" / "comparator.limits.toml")
    try:
        # the sizes are simulated on netlists of their own, so the fit does not follow the committed slice
        staged = stage.stage(chosen, work / "root", root)
        text = convert.events(convert.bench_text(staged / convert.BENCH))
        decks = [convert.deck(f"delay_{seed}", text, convert.point(FIT_CORNER, FIT_VCM, seed, staged), staged,
                              ("delay_ns",) + tuple(convert.EVENTS))
                 for seed in range(FIRST_SEED, FIRST_SEED + samples)]
        results = spice.run(decks, work / "runs", what=what, every=spice.PROGRESS_EVERY)
    except (spice.SpiceError, convert.ConvertError, stage.StageError, sizes.SizesError) as error:
        raise PredictError(str(error)) from None
    delays = [results[deck.name]["delay_ns"] for deck in decks]
    resets = [results[deck.name]["kick_reset_mv"] for deck in decks]

    # the fit reads only figures that no correction touches
    predicted = corner_figures(chosen, FIT_CORNER, supplies[FIT_CORNER], tables or Tables(), bench(root / OFFSET_BENCH),
                               1.0, reset_transfer=1.0).values
    common = {
        "sizes": Path(path).as_posix(),
        "corner": FIT_CORNER,
        "vcm": FIT_VCM,
        "samples": samples,
        "seeds": [FIRST_SEED, FIRST_SEED + samples - 1],
    }
    worst_ns, worst_mv = max(delays), max(resets)
    delay = {
        "generator": "kotta-sizer delay-fit (make delay-fit): the convert bench's worst Monte Carlo delay at "
                     "ss_hot and vcm = 1.3 V over the predicted delay of the same sizes at ss_hot",
        **common,
        "delays_ns": [round(value, 3) for value in delays],
        "worst_ns": round(worst_ns, 3),
        "predicted_ns": round(predicted["delay_uncorrected_ns"], 3),
        "factor": round(worst_ns / predicted["delay_uncorrected_ns"], 4),
    }
    kick = {
        "generator": "kotta-sizer delay-fit (make delay-fit), from the runs of the delay correction: the convert "
                     "bench's worst Monte Carlo excursion of COL after RST's assertion at ss_hot and vcm = 1.3 V "
                     "over the predicted kick of the latch's set node on Z of the same sizes at ss_hot",
        **common,
        "reset_kicks_mv": [round(value, 4) for value in resets],
        "worst_mv": round(worst_mv, 4),
        "latch_kick_mv": round(predicted["latch_kick_mv"], 3),
        "transfer": float(f"{worst_mv / predicted['latch_kick_mv']:.4g}"),
    }
    return delay, kick


def fit_delay(path: Path, work: Path, root: Path = Path("."), samples: int = FIT_SAMPLES,
              tables: Tables | None = None) -> dict:
    return fit_convert(path, work, root, samples, tables)[0]


# the offset against Monte Carlo

CHECK_CORNER = "tt"
CHECK_VCM = 0.95
# at most 60 samples in CI (DR-20); make mc-long runs more
CHECK_SAMPLES = 60


def offset_samples(work: Path, root: Path = Path("."), samples: int = CHECK_SAMPLES,
                   corner: str = CHECK_CORNER, vcm: float = CHECK_VCM, what: str | None = None) -> list[float]:
    """vos_mv of the offset bench for seeds 1 to samples, with the auto-zero loop open."""
    text = offset_bench.bench_text(root / offset_bench.BENCH).replace("foreach pulse 0 1", "foreach pulse 0")
    decks = [offset_bench.deck(f"offset_{seed}", text,
                               offset_bench.point(corner, vcm, seed, root / offset_bench.LIMITS), root,
                               ("vos_mv",))
             for seed in range(FIRST_SEED, FIRST_SEED + samples)]
    try:
        results = spice.run(decks, work, what=what, every=spice.PROGRESS_EVERY)
    except spice.SpiceError as error:
        raise PredictError(str(error)) from None
    return [results[deck.name]["vos_mv"] for deck in decks]


def judge_sigma(measured: list[float], predicted: float, what: str, unit: str, digits: int, basis: str) -> str:
    """A Monte Carlo sigma against its prediction, in a band of three standard errors set from the sample count."""
    count = len(measured)
    if count < 2:
        raise PredictError(f"{count} samples cannot give a sigma, the {what}")
    sigma = montecarlo.sigma(measured)
    band = montecarlo.band(count)
    mean = sum(measured) / count
    words = (f"{what} over {count} samples {sigma:.{digits}f} {unit} (mean {mean:+.{digits}f} {unit}) against "
             f"{predicted:.{digits}f} {unit} {basis}, a ratio of {sigma / predicted:.3f}, band "
             f"{1 - band:.3f} to {1 + band:.3f} from the sample count")
    try:
        agreed = montecarlo.agrees(sigma, predicted, count)
    except montecarlo.MonteCarloError as error:
        raise PredictError(f"{words}: {error}") from None
    if not agreed:
        raise PredictError(words + ", outside")
    return f"pass {words}"


def judge_offset(measured: list[float], predicted_mv: float) -> str:
    return judge_sigma(measured, predicted_mv, "offset sigma at COL", "mV", 3, "predicted")


def load_spread(work: Path, root: Path = Path("."), samples: int = CHECK_SAMPLES,
                what: str | None = None) -> list[float]:
    """MN1's current over seeds 1 to samples at tt, at the slice's auto-zero operating point."""
    try:
        return study.load_currents(work, root, CHECK_CORNER, range(FIRST_SEED, FIRST_SEED + samples), what)
    except (spice.SpiceError, offset_bench.OffsetError) as error:
        raise PredictError(str(error)) from None


def judge_spread(measured_ua: list[float], predicted_ua: float) -> str:
    return judge_sigma(measured_ua, predicted_ua, "diode load's current sigma", "uA", 4,
                       "predicted from the mirrors' mismatch")


def figure(lines: list[str], name: str) -> float:
    for line in lines:
        words = line.split(" = ")
        if len(words) == 2 and words[0] == name:
            return float(words[1])
    raise PredictError(f"the prediction printed no {name}")


# the hand calculations of the slice's README, from the runs of make slice-op and make convert-check

SLICE_WORK = Path("build") / "slice_op"
CONVERT_WORK = Path("build") / "convert_check"

HAND_BAND = 0.05
HAND_FIGURES = ("offset_sigma_mv", "residual_sigma_mv", "supply_current_ua", "delay_nominal_ns")


def hand_figures(slice_work: Path = SLICE_WORK, convert_work: Path = CONVERT_WORK,
                 root: Path = Path(".")) -> dict[str, float]:
    """The README's hand figures at tt: the offset budget and the current of `make slice-op`, and the delay
    by hand of `make convert-check`, each from its own simulated operating point; beside them, as bench_*,
    the kick that the same convert run reports over the row and in each of its windows. The runs of those
    two targets are read where they were made on the same netlists, and run again where not."""
    kicks = ("kick_mv",) + tuple(convert.EVENTS)
    try:
        typical = study.slice_op_values(slice_work, root, (CHECK_CORNER,), reuse=True)[f"slice_op_{CHECK_CORNER}"]
        chosen = convert.point(CHECK_CORNER, CHECK_VCM, None, root)
        text = convert.events(convert.probed(convert.bench_text(root / convert.BENCH), root))
        values = convert.run(chosen, convert_work, root, text,
                             ("delay_ns", "ivdd_ua") + kicks + convert.PROBES, reuse=True)
        devices, capacitor = study.device_sizes(root), study.cds_f(root)
    except (spice.SpiceError, convert.ConvertError, offset_bench.OffsetError) as error:
        raise PredictError(str(error)) from None
    offset_mv, residual_mv = study.totals(typical, devices, capacitor)
    found = convert.predict(values, chosen.vdd, capacitor)
    return {"offset_sigma_mv": offset_mv, "residual_sigma_mv": residual_mv,
            "supply_current_ua": typical["slice_supply_ua"], "delay_nominal_ns": found.delay_ns,
            "kick_mv": found.kick_mv, "regeneration_ns": found.regeneration_ns,
            **{f"bench_{name}": values[name] for name in kicks}}


def judge_hand(predicted: dict[str, float], hand: dict[str, float], band: float = HAND_BAND) -> list[str]:
    """Each predicted figure against the README's hand figure; a figure outside the band raises."""
    lines, misses = [], []
    for name in HAND_FIGURES:
        if name not in predicted or name not in hand:
            raise PredictError(f"no {name} to compare")
        if not hand[name] > 0:
            raise PredictError(f"the hand figure {name} = {hand[name]:g} is not positive")
        ratio = predicted[name] / hand[name]
        line = f"{name}: {predicted[name]:.4g} predicted against {hand[name]:.4g} by hand, a ratio of {ratio:.3f}"
        if abs(ratio - 1) > band:
            misses.append(f"{line}, more than {band:.0%} off")
        lines.append(f"pass {line}, within {band:.0%}")
    if misses:
        raise PredictError("; ".join(misses))
    return lines


# the kick against the convert bench

# the band fails a factor of 2 either way
KICK_BAND = 0.25
# the predicted events against the bench's windows; RST's release moves no node that reaches COL
KICK_EVENTS = ("kick_az_mv", "kick_decision_mv", "kick_reset_mv")
# the bench's windows after AZ's fall, which the predictor models; it holds no term for AZ's rise
MODELLED_WINDOWS = ("kick_az_mv", "kick_release_mv", "kick_decision_mv", "kick_reset_mv")
KICK_RISE_MISS = "kotta:miss:predict_kick_az_rise"
PENDING = Path("signoff") / "pending"


def judge_kick(predicted: dict[str, float], hand: dict[str, float], band: float = KICK_BAND,
               pending_path: Path = PENDING) -> list[str]:
    """The predicted kick against the convert bench's at the same corner: over the windows that the
    predictor models, and over the whole row with AZ's rise, whose miss must stand on the pending list;
    each event is printed beside the bench's window that holds it."""
    def bench(name):
        value = hand.get(f"bench_{name}")
        if value is None or not math.isfinite(value) or value < 0:
            raise PredictError(f"the convert bench gives {name} = {value!r}, not a figure")
        return value

    def ratio_line(what, found, measured):
        line = f"{what}: {found:.4g} mV predicted against {measured:.4g} mV by the convert bench"
        if not measured > 0:
            raise PredictError(f"{line}, which is not positive")
        ratio = found / measured
        return f"{line}, a ratio of {ratio:.3f}", abs(ratio - 1) <= band + testbench.ROUNDING

    found = predicted.get("kick_mv")
    if found is None or not math.isfinite(found) or found < 0:
        raise PredictError(f"the prediction gives kick_mv = {found!r}, not a figure")
    for name in KICK_EVENTS:
        event = predicted.get(name)
        if event is None or not math.isfinite(event) or event < 0:
            raise PredictError(f"the prediction gives {name} = {event!r}, not a figure")

    modelled = max(bench(name) for name in MODELLED_WINDOWS)
    line, within = ratio_line("kick_mv after AZ's fall", found, modelled)
    if not within:
        raise PredictError(f"{line}, more than {band:.0%} off")
    lines = [f"pass {line}, within {band:.0%}"]

    line, within = ratio_line("kick_mv over the row with AZ's rise", found, bench("kick_mv"))
    try:
        lines.append(pending.listed(pending_path, KICK_RISE_MISS, f"pass {line}, within {band:.0%}",
                                    None if within else f"{line}, more than {band:.0%} off"))
    except pending.PendingError as error:
        raise PredictError(str(error)) from None

    for name in KICK_EVENTS:
        lines.append(f"{name}: {predicted[name]:.4g} mV predicted against {bench(name):.4g} mV by the convert bench"
                     " (not judged)")
    lines.append(f"kick_release_mv: {bench('kick_release_mv'):.4g} mV by the convert bench, not predicted")
    lines.append(f"kick_az_rise_mv: {bench('kick_az_rise_mv'):.4g} mV by the convert bench, not predicted")
    return lines
