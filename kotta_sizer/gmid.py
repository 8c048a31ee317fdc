import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kotta_sizer import spice

DATA = Path(__file__).resolve().parents[1] / "data"
PREFIX = "sky130_fd_pr__"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# the kit bins nfet_01v8 and pfet_01v8 only up to L = 20.2 um and ngspice finds no model for a
# longer device, so the grid ends at 20 um
GRID_L = (0.15, 0.25, 0.5, 1, 2, 4, 8, 16, 20)
GRID_W = (0.42, 1, 4, 8)
VDS = 0.9
STEP = 0.02
SWEEP_FILE = "sweep.txt"
SCALE = "v-sweep"
COLUMNS = ("corner", "process", "temp_c", "w_um", "l_um", "vgs_v", "gm_id", "id_w", "gm_gds", "cgg_w", "cgs_w",
           "cgd_w", "cdb_w", "ft_hz")
FIGURES = ("id_w", "gm_gds", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "ft_hz")
LOGARITHMIC = {"id_w", "ft_hz", "g_w"}
POSITIVE = {"w_um", "l_um", "gm_id", "id_w", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "ft_hz", "g_w", "vth_v"}

# ngspice's cgg is BSIM4's intrinsic cggb and leaves out the gate overlaps, so the
# overlaps are saved too and added, making Cgg the whole gate for fT and loading
PARAMETERS = ("gm", "gds", "id", "cgg", "cgs", "cgso", "cgdo", "cgbo", "capbd")

# diffusions as the xschem schematics draw an nf = 1 device; their nrd and nrs of 0.29 / W are about
# twice the kit's default of 0.14 / W, so through the kit's sheet resistance ID at L = 0.15 um and
# VGS = 1.8 V drops by up to 12 %, while at a given gm/ID no figure moves by more than 1.5 %
DIFFUSION_UM = 0.29

# auto-zero switch
SWITCH_L = (0.15, 0.3, 0.5)
SWITCH_WIDTH_UM = 0.42
SWITCH_COLUMNS = ("corner", "process", "temp_c", "l_um", "level_v", "g_w", "cgd_w")
SWITCH_FIGURES = ("g_w", "cgd_w")
SWITCH_PARAMETERS = ("gds", "cgdo")

# threshold against source-bulk reverse bias; BSIM4's vth moves by less than 2 mV between
# VGS = 0.4 and 0.9 V anywhere on the grid, so the gate simply sits at the drain's level
BODY_VSB = 1.2
BODY_STEP = 0.05
BODY_VGS = 0.9
BODY_COLUMNS = ("corner", "process", "temp_c", "w_um", "l_um", "vsb_v", "vth_v")


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(limits_path: str | Path) -> list[Corner]:
    path = Path(limits_path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GmidError(f"no limits file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise GmidError(f"{path}: {error}") from None

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise GmidError(f"{path}: no [[corner]] entries")

    found = []
    for number, entry in enumerate(entries, start=1):
        missing = [key for key in ("name", "process", "temp", "vdd") if key not in entry]
        if missing:
            raise GmidError(f"{path}: corner {number} has no {', '.join(missing)}")
        name, process, temp, vdd = entry["name"], entry["process"], entry["temp"], entry["vdd"]
        if not isinstance(name, str) or not name or not isinstance(process, str) or not process:
            raise GmidError(f"{path}: corner {number} needs a name and a process as text")
        for key, value in (("temp", temp), ("vdd", vdd)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GmidError(f"{path}: corner {name} has {key} = {value!r}, which is not a number")
        if vdd <= VDS:
            raise GmidError(f"{path}: corner {name} has vdd = {vdd} V, too low for the {VDS} V drain bias")
        found.append(Corner(name, process, float(temp), float(vdd)))

    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise GmidError(f"{path}: two corners share a name")
    return found


def short(device: str) -> str:
    if not device.startswith(PREFIX) or device == PREFIX:
        raise GmidError(f"{device!r} is not a {PREFIX} device name")
    return device[len(PREFIX):]


def is_pfet(device: str) -> bool:
    if device not in DEVICES:
        raise GmidError(f"no gm/ID sweep for {device!r}; devices are {', '.join(DEVICES)}")
    return "pfet" in device


def instance(device: str, index: int) -> str:
    return f"x{'p' if is_pfet(device) else 'n'}{index + 1}"


def vector(device: str, index: int, parameter: str) -> str:
    return f"@m.{instance(device, index)}.m{device}[{parameter}]"


def diffusion(width: float) -> str:
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    squares = DIFFUSION_UM / width
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}"


def deck_name(device: str, corner: Corner, width: float) -> str:
    return f"{short(device)}_{corner.name}_w{width:g}"


def switch_deck_name(device: str, corner: Corner) -> str:
    return f"switch_{short(device)}_{corner.name}"


def body_deck_name(device: str, corner: Corner) -> str:
    return f"body_{short(device)}_{corner.name}"


def body_grid() -> list[tuple[float, float]]:
    return [(width, length) for width in GRID_W for length in GRID_L]


def sweep_lines(source: str, stop: float, step: float, vectors: list[str]) -> list[str]:
    return [f".save {name}" for name in vectors] + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc {source} 0 {stop:g} {step:g}",
        f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
        ".endc",
    ]


def deck(device: str, corner: Corner, width: float) -> spice.Deck:
    vectors = [vector(device, index, parameter) for index in range(len(GRID_L)) for parameter in PARAMETERS]

    # bias
    if is_pfet(device):
        lines = [f"vdd s 0 {corner.vdd:g}", f"vsd s d {VDS:g}", "vsg s g 0"]
        source, bulk, sweep = "s", "s", "vsg"
    else:
        lines = [f"vds d 0 {VDS:g}", "vgs g 0 0"]
        source, bulk, sweep = "0", "0", "vgs"

    # one device per length
    for index, length in enumerate(GRID_L):
        lines.append(f"{instance(device, index)} d g {source} {bulk} {device} w={width:g} l={length:g} nf=1 "
                     f"{diffusion(width)}")

    return spice.Deck(
        name=deck_name(device, corner, width),
        title=f"{device} gm/ID sweep at corner {corner.name}, W = {width:g} um",
        section=corner.process,
        body="\n".join(lines + sweep_lines(sweep, corner.vdd, STEP, vectors)),
        values=(),
        temp=corner.temp,
    )


def switch_deck(device: str, corner: Corner) -> spice.Deck:
    vectors = [vector(device, index, parameter) for index in range(len(SWITCH_L)) for parameter in SWITCH_PARAMETERS]

    # gate on, source and drain together at the level
    if is_pfet(device):
        lines = [f"vdd b 0 {corner.vdd:g}", "vlevel x 0 0"]
        gate, bulk = "0", "b"
    else:
        lines = [f"vgate g 0 {corner.vdd:g}", "vlevel x 0 0"]
        gate, bulk = "g", "0"

    # one device per length
    for index, length in enumerate(SWITCH_L):
        lines.append(f"{instance(device, index)} x {gate} x {bulk} {device} "
                     f"w={SWITCH_WIDTH_UM:g} l={length:g} nf=1")

    return spice.Deck(
        name=switch_deck_name(device, corner),
        title=f"{device} switch conductance at corner {corner.name}, W = {SWITCH_WIDTH_UM:g} um",
        section=corner.process,
        body="\n".join(lines + sweep_lines("vlevel", corner.vdd, STEP, vectors)),
        values=(),
        temp=corner.temp,
    )


def body_deck(device: str, corner: Corner) -> spice.Deck:
    grid = body_grid()
    vectors = [vector(device, index, "vth") for index in range(len(grid))]

    # vsb reverse-biases the bulk against the source
    if is_pfet(device):
        lines = [f"vdd s 0 {corner.vdd:g}", f"vsd s d {VDS:g}", f"vsg s g {BODY_VGS:g}", "vsb b s 0"]
        source = "s"
    else:
        lines = [f"vds d 0 {VDS:g}", f"vgs g 0 {BODY_VGS:g}", "vsb 0 b 0"]
        source = "0"

    # one device per width and length
    for index, (width, length) in enumerate(grid):
        lines.append(f"{instance(device, index)} d g {source} b {device} w={width:g} l={length:g} nf=1")

    return spice.Deck(
        name=body_deck_name(device, corner),
        title=f"{device} threshold against source-bulk bias at corner {corner.name}",
        section=corner.process,
        body="\n".join(lines + sweep_lines("vsb", BODY_VSB, BODY_STEP, vectors)),
        values=(),
        temp=corner.temp,
    )


def read_sweep(path: Path) -> dict[str, np.ndarray]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise GmidError(f"ngspice wrote no sweep at {path}") from None
    if len(lines) < 2:
        raise GmidError(f"{path}: sweep has no points")

    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise GmidError(f"{path}: sweep holds a value that is not a number") from None
    if any(len(row) != len(names) for row in rows):
        raise GmidError(f"{path}: sweep rows do not match its {len(names)} columns")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{path}: sweep holds a value that is not finite")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def usable(gm_id: np.ndarray) -> list[int]:
    # from gm/ID's peak on, keep each point only if gm/ID falls below the last one kept
    finite = {index for index, value in enumerate(gm_id) if math.isfinite(value) and value > 0}
    if not finite:
        return []
    kept = [max(finite, key=lambda index: gm_id[index])]
    for index in range(kept[0] + 1, len(gm_id)):
        if index in finite and gm_id[index] < gm_id[kept[-1]]:
            kept.append(index)
    return kept


def sweep_column(sweep: dict[str, np.ndarray], device: str, index: int, parameter: str) -> np.ndarray:
    name = vector(device, index, parameter).lower()
    if name not in sweep:
        raise GmidError(f"the sweep has no column {name}")
    return np.abs(sweep[name])


def figures(sweep: dict[str, np.ndarray], device: str, index: int, width: float) -> dict[str, np.ndarray]:
    def column(parameter):
        return sweep_column(sweep, device, index, parameter)

    gm, gds, current = column("gm"), column("gds"), column("id")
    cgg = column("cgg") + column("cgso") + column("cgdo") + column("cgbo")
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "gm_id": np.where(current > 0, gm / current, np.nan),
            "id_w": current / width,
            "gm_gds": np.where(gds > 0, gm / gds, np.nan),
            "cgg_w": cgg / width,
            # BSIM4's cgs is the intrinsic -dQg/dVs, with the source overlap added
            "cgs_w": (column("cgs") + column("cgso")) / width,
            "cgd_w": column("cgdo") / width,
            # capbd follows the drain-bulk voltage, hardly VGS, and is read here at |VDB| = 0.9 V
            "cdb_w": column("capbd") / width,
            "ft_hz": np.where(cgg > 0, gm / (2 * math.pi * cgg), np.nan),
        }


def sweep_scale(sweep: dict[str, np.ndarray]) -> np.ndarray:
    if SCALE not in sweep:
        raise GmidError(f"the sweep has no column {SCALE}")
    return sweep[SCALE]


def table_rows(device: str, corner: Corner, width: float, sweep: dict[str, np.ndarray]) -> list[list[str]]:
    scale = sweep_scale(sweep)
    rows = []
    for index, length in enumerate(GRID_L):
        values = figures(sweep, device, index, width)

        # deep in weak inversion gm/ID is flat to six digits, so the falling test runs on the
        # written values, or the table would repeat a gm/ID
        written = np.array([float(f"{value:.6g}") for value in values["gm_id"]])
        kept = [point for point in usable(written)
                if all(math.isfinite(values[name][point]) and values[name][point] > 0 for name in FIGURES)]
        if len(kept) < 2:
            raise GmidError(f"{device} at {corner.name}, W = {width:g} um, L = {length:g} um: fewer than two usable "
                            f"points")
        for point in kept:
            numbers = [width, length, abs(scale[point]), values["gm_id"][point]]
            numbers += [values[name][point] for name in FIGURES]
            rows.append([corner.name, corner.process, f"{corner.temp:g}"] + [f"{number:.6g}" for number in numbers])
    return rows


def switch_rows(device: str, corner: Corner, sweep: dict[str, np.ndarray]) -> list[list[str]]:
    scale = sweep_scale(sweep)
    rows = []
    for index, length in enumerate(SWITCH_L):
        conductance = sweep_column(sweep, device, index, "gds") / SWITCH_WIDTH_UM
        overlap = sweep_column(sweep, device, index, "cgdo") / SWITCH_WIDTH_UM
        if not np.all(conductance > 0) or not np.all(overlap > 0):
            raise GmidError(f"{device} switch at {corner.name}, L = {length:g} um: gds or cgdo is not positive "
                            f"at every level")
        for point, level in enumerate(scale):
            numbers = [length, level, conductance[point], overlap[point]]
            rows.append([corner.name, corner.process, f"{corner.temp:g}"] + [f"{number:.6g}" for number in numbers])
    return rows


def body_rows(device: str, corner: Corner, sweep: dict[str, np.ndarray]) -> list[list[str]]:
    scale = sweep_scale(sweep)
    rows = []
    for index, (width, length) in enumerate(body_grid()):
        threshold = sweep_column(sweep, device, index, "vth")
        if not np.all(threshold > 0):
            raise GmidError(f"{device} at {corner.name}, W = {width:g} um, L = {length:g} um: vth is zero at some "
                            f"source-bulk bias")
        for point, level in enumerate(scale):
            numbers = [width, length, level, threshold[point]]
            rows.append([corner.name, corner.process, f"{corner.temp:g}"] + [f"{number:.6g}" for number in numbers])
    return rows


def processes(chosen: list[Corner]) -> str:
    names = list(dict.fromkeys(corner.process for corner in chosen))
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def header(device: str, chosen: list[Corner]) -> str:
    if is_pfet(device):
        bias = f"VSD = {VDS:g} V, source and bulk at vdd, vgs_v holds VSG"
    else:
        bias = f"VDS = {VDS:g} V, source and bulk at 0"
    widths = ", ".join(f"{width:g}" for width in GRID_W[:-1]) + f" and {GRID_W[-1]:g}"
    return (f"# generated by kotta-sizer gmid (make gmid) from the kit's {processes(chosen)} sections at the "
            f"specification's corner temperatures; {device}, W = {widths} um, nf = 1, "
            f"diffusions as the schematics draw them (ad = as = W * {DIFFUSION_UM:g}, pd = ps = 2 * (W + "
            f"{DIFFUSION_UM:g}), nrd = nrs = {DIFFUSION_UM:g} / W), {bias}; figures per um of W; cgg_w counts "
            f"the gate overlaps, cgs_w is the intrinsic gate-source capacitance with its overlap, cgd_w is the "
            f"gate-drain overlap alone, cdb_w is the drain-bulk junction (capbd) "
            f"at the drain bias")


def switch_header(device: str, chosen: list[Corner]) -> str:
    if is_pfet(device):
        bias = "gate at 0, bulk at vdd"
    else:
        bias = "gate at vdd, bulk at 0"
    return (f"# generated by kotta-sizer gmid (make gmid) from the kit's {processes(chosen)} sections at the "
            f"specification's corner temperatures; {device} as a switch, W = {SWITCH_WIDTH_UM:g} um, nf = 1, "
            f"{bias}, source and drain both at level_v; g_w is the instance's gds at VDS = 0, "
            f"without the series resistance of its diffusions")


def body_header(device: str, chosen: list[Corner]) -> str:
    if is_pfet(device):
        bias = f"VSD = {VDS:g} V, VSG = {BODY_VGS:g} V, source at vdd, bulk at vdd + vsb_v"
    else:
        bias = f"VDS = {VDS:g} V, VGS = {BODY_VGS:g} V, source at 0, bulk at -vsb_v"
    return (f"# generated by kotta-sizer gmid (make gmid) from the kit's {processes(chosen)} sections at the "
            f"specification's corner temperatures; {device}, W and L as in gmid_{short(device)}.csv, nf = 1, "
            f"{bias}; vth_v is the magnitude of the BSIM4 instance's vth")


def write_tables(out_folder: str | Path, work_folder: str | Path, limits_path: str | Path,
                 workers: int | None = None) -> list[Path]:
    chosen = corners(limits_path)
    work = Path(work_folder)
    decks = [deck(device, corner, width) for device in DEVICES for corner in chosen for width in GRID_W]
    decks += [switch_deck(device, corner) for device in DEVICES for corner in chosen]
    decks += [body_deck(device, corner) for device in DEVICES for corner in chosen]
    try:
        spice.run(decks, work, workers=workers, what="gmid: the tables' sweeps", every=spice.PROGRESS_EVERY)
    except spice.SpiceError as error:
        raise GmidError(str(error)) from None

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        lines = [header(device, chosen), ",".join(COLUMNS)]
        for corner in chosen:
            for width in GRID_W:
                sweep = read_sweep(work / deck_name(device, corner, width) / SWEEP_FILE)
                lines += [",".join(row) for row in table_rows(device, corner, width, sweep)]
        path = out / f"gmid_{short(device)}.csv"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)

    for device in DEVICES:
        lines = [switch_header(device, chosen), ",".join(SWITCH_COLUMNS)]
        for corner in chosen:
            sweep = read_sweep(work / switch_deck_name(device, corner) / SWEEP_FILE)
            lines += [",".join(row) for row in switch_rows(device, corner, sweep)]
        path = out / f"switch_{short(device)}.csv"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)

    for device in DEVICES:
        lines = [body_header(device, chosen), ",".join(BODY_COLUMNS)]
        for corner in chosen:
            sweep = read_sweep(work / body_deck_name(device, corner) / SWEEP_FILE)
            lines += [",".join(row) for row in body_rows(device, corner, sweep)]
        path = out / f"body_{short(device)}.csv"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


def read_rows(path: Path, columns: tuple[str, ...], kind: str) -> dict[str, list[dict[str, float]]]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GmidError(f"no {kind} table at {path}") from None

    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise GmidError(f"{path}: no column names")
    reader = csv.reader(lines)
    names = [name.strip() for name in next(reader)]
    missing = [name for name in columns if name not in names]
    if missing:
        raise GmidError(f"{path}: no column {', '.join(missing)}")

    # rows by corner
    rows: dict[str, list[dict[str, float]]] = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(names):
            raise GmidError(f"{path}: row {number} has {len(fields)} fields, not {len(names)}")
        row = dict(zip(names, (field.strip() for field in fields)))
        values = {}
        for name in columns[2:]:
            try:
                values[name] = float(row[name])
            except ValueError:
                raise GmidError(f"{path}: row {number} has {name} = {row[name]!r}, which is not a number") from None
            if not math.isfinite(values[name]) or (name in POSITIVE and values[name] <= 0):
                raise GmidError(f"{path}: row {number} has {name} = {row[name]!r}, which is out of range")
        if not row["corner"]:
            raise GmidError(f"{path}: row {number} names no corner")
        rows.setdefault(row["corner"], []).append(values)
    if not rows:
        raise GmidError(f"{path}: table has no rows")
    return rows


def by_length(rows: list[dict[str, float]]) -> dict[float, list[dict[str, float]]]:
    lengths: dict[float, list[dict[str, float]]] = {}
    for row in rows:
        lengths.setdefault(row["l_um"], []).append(row)
    return lengths


def by_width(rows: list[dict[str, float]]) -> dict[float, list[dict[str, float]]]:
    widths: dict[float, list[dict[str, float]]] = {}
    for row in rows:
        widths.setdefault(row["w_um"], []).append(row)
    return widths


def interpolate(axis: np.ndarray, columns: dict[str, np.ndarray], value: float) -> dict[str, float]:
    found = {}
    for name, values in columns.items():
        if name in LOGARITHMIC:
            found[name] = math.exp(np.interp(value, axis, np.log(values)))
        else:
            found[name] = float(np.interp(value, axis, values))
    return found


def blend(below: dict[str, float], above: dict[str, float], weight: float) -> dict[str, float]:
    found = {}
    for name in below:
        if name in LOGARITHMIC:
            found[name] = math.exp((1 - weight) * math.log(below[name]) + weight * math.log(above[name]))
        else:
            found[name] = (1 - weight) * below[name] + weight * above[name]
    return found


def between_lengths(source: Path, where: str, curves: dict, l_um: float, evaluate) -> dict[str, float]:
    lengths = sorted(curves)
    if not lengths[0] <= l_um <= lengths[-1]:
        raise GmidError(f"{source}: L = {l_um:g} um is outside the {lengths[0]:g} to {lengths[-1]:g} um "
                        f"of corner {where}")

    for length in lengths:
        if math.isclose(l_um, length, rel_tol=1e-9):
            return evaluate(curves[length], f"{where}, L = {length:g} um")

    # between two lengths, in log L
    lower = max(length for length in lengths if length < l_um)
    upper = min(length for length in lengths if length > l_um)
    below = evaluate(curves[lower], f"{where}, L = {lower:g} um, below the asked L = {l_um:g} um")
    above = evaluate(curves[upper], f"{where}, L = {upper:g} um, above the asked L = {l_um:g} um")
    return blend(below, above, math.log(l_um / lower) / math.log(upper / lower))


def between_widths(source: Path, corner: str, curves: dict, w_um: float, l_um: float, evaluate) -> dict[str, float]:
    widths = sorted(curves)
    if not widths[0] <= w_um <= widths[-1]:
        advice = f"; draw the device as fingers of at most {widths[-1]:g} um" if w_um > widths[-1] else ""
        raise GmidError(f"{source}: W = {w_um:g} um per finger is outside the {widths[0]:g} to {widths[-1]:g} um "
                        f"of corner {corner}{advice}")

    for width in widths:
        if math.isclose(w_um, width, rel_tol=1e-9):
            return between_lengths(source, f"{corner}, W = {width:g} um", curves[width], l_um, evaluate)

    # between two widths, in log W
    lower = max(width for width in widths if width < w_um)
    upper = min(width for width in widths if width > w_um)
    below = between_lengths(source, f"{corner}, W = {lower:g} um", curves[lower], l_um, evaluate)
    above = between_lengths(source, f"{corner}, W = {upper:g} um", curves[upper], l_um, evaluate)
    return blend(below, above, math.log(w_um / lower) / math.log(upper / lower))


def require_finite(**asked: float) -> None:
    for name, value in asked.items():
        if not math.isfinite(value):
            raise GmidError(f"{name} = {value!r} is not a finite number")


@dataclass(frozen=True)
class Curve:
    gm_id: np.ndarray
    figures: dict[str, np.ndarray]

    def at(self, gm_id: float, where: str) -> dict[str, float]:
        low, high = self.gm_id[0], self.gm_id[-1]
        if not low <= gm_id <= high:
            raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the {low:g} to {high:g} 1/V covered at {where}")
        return interpolate(self.gm_id, self.figures, gm_id)

    def solve(self, name: str, value: float, label: str, unit: str, where: str) -> dict[str, float]:
        # the column rises as gm/ID falls, so both run reversed for np.interp
        column = self.figures[name][::-1]
        low, high = column[0], column[-1]
        if not low <= value <= high:
            raise GmidError(f"{label} = {value:g} {unit} is outside the {low:g} to {high:g} {unit} covered at {where}")
        if name in LOGARITHMIC:
            gm_id = float(np.interp(math.log(value), np.log(column), self.gm_id[::-1]))
        else:
            gm_id = float(np.interp(value, column, self.gm_id[::-1]))
        return {"gm_id": gm_id, **self.at(gm_id, where)}


@dataclass(frozen=True)
class BodyCurve:
    vsb_v: np.ndarray
    vth_v: np.ndarray

    def shift(self, vsb_v: float, where: str) -> dict[str, float]:
        low, high = self.vsb_v[0], self.vsb_v[-1]
        if not low <= vsb_v <= high:
            raise GmidError(f"VSB = {vsb_v:g} V is outside the {low:g} to {high:g} V covered at {where}")
        return {"shift_v": float(np.interp(vsb_v, self.vsb_v, self.vth_v)) - float(self.vth_v[0])}


class BodyTable:
    def __init__(self, source: Path, curves: dict[str, dict[float, dict[float, BodyCurve]]]):
        self.source = source
        self.curves = curves

    @classmethod
    def load(cls, path: str | Path) -> "BodyTable":
        path = Path(path)
        curves = {}
        for corner, rows in read_rows(path, BODY_COLUMNS, "body-effect").items():
            curves[corner] = {}
            for width, across in by_width(rows).items():
                curves[corner][width] = {}
                for length, points in by_length(across).items():
                    where = f"{corner}, W = {width:g} um, L = {length:g} um"
                    points = sorted(points, key=lambda row: row["vsb_v"])
                    axis = np.array([row["vsb_v"] for row in points])
                    threshold = np.array([row["vth_v"] for row in points])
                    if len(axis) < 2 or np.any(np.diff(axis) <= 0) or axis[0] != 0:
                        raise GmidError(f"{path}: {where} needs two or more distinct vsb_v points from 0")
                    if np.any(np.diff(threshold) <= 0):
                        raise GmidError(f"{path}: {where} has vth_v not rising everywhere as vsb_v rises")
                    curves[corner][width][length] = BodyCurve(axis, threshold)
        return cls(path, curves)

    def grid(self, corner: str) -> dict[float, list[float]]:
        return {width: sorted(lengths) for width, lengths in sorted(self.curves.get(corner, {}).items())}

    def shift(self, corner: str, w_um: float, l_um: float, vsb_v: float) -> float:
        if corner not in self.curves:
            raise GmidError(f"{self.source}: no corner {corner!r}; corners are {', '.join(self.curves)}")
        found = between_widths(self.source, corner, self.curves[corner], w_um, l_um,
                               lambda curve, where: curve.shift(vsb_v, where))
        return found["shift_v"]


# under body bias only vgs_v moves; gm/ID, gm/gds and the capacitances stay those at VSB = 0
def raised(point: dict[str, float], shift: float) -> dict[str, float]:
    return {**point, "vgs_v": point["vgs_v"] + shift}


class Table:
    def __init__(self, source: Path, curves: dict[str, dict[float, dict[float, Curve]]],
                 body: BodyTable | None = None):
        self.source = source
        self.curves = curves
        self.body = body

    @classmethod
    def load(cls, path: str | Path, body_path: str | Path | None = None) -> "Table":
        path = Path(path)
        curves = {}
        for corner, rows in read_rows(path, COLUMNS, "gm/ID").items():
            curves[corner] = {}
            for width, across in by_width(rows).items():
                curves[corner][width] = {}
                for length, points in by_length(across).items():
                    where = f"{corner}, W = {width:g} um, L = {length:g} um"
                    points = sorted(points, key=lambda row: row["gm_id"])
                    axis = np.array([row["gm_id"] for row in points])
                    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                        raise GmidError(f"{path}: {where} needs two or more distinct gm/ID points")
                    columns = {name: np.array([row[name] for row in points]) for name in ("vgs_v",) + FIGURES}
                    for name in ("vgs_v", "id_w"):
                        if np.any(np.diff(columns[name]) >= 0):
                            raise GmidError(f"{path}: {where} has {name} not rising everywhere as gm/ID falls")
                    curves[corner][width][length] = Curve(axis, columns)

        if body_path is None:
            return cls(path, curves)
        body = BodyTable.load(body_path)
        for corner, widths in curves.items():
            grid = {width: sorted(lengths) for width, lengths in sorted(widths.items())}
            if body.grid(corner) != grid:
                raise GmidError(f"{body.source}: corner {corner} does not cover the widths and lengths of {path}")
        return cls(path, curves, body)

    def corners(self) -> list[str]:
        return list(self.curves)

    def widths(self, corner: str) -> list[float]:
        return sorted(self.curve_set(corner))

    def lengths(self, corner: str) -> list[float]:
        return sorted({length for lengths in self.curve_set(corner).values() for length in lengths})

    def curve_set(self, corner: str) -> dict[float, dict[float, Curve]]:
        if corner not in self.curves:
            raise GmidError(f"{self.source}: no corner {corner!r}; corners are {', '.join(self.curves)}")
        return self.curves[corner]

    def shift(self, corner: str, w_um: float, l_um: float, vsb_v: float) -> float:
        if vsb_v == 0:
            return 0.0
        if self.body is None:
            raise GmidError(f"{self.source}: loaded without a body-effect table, so VSB = {vsb_v:g} V cannot be read")
        return self.body.shift(corner, w_um, l_um, vsb_v)

    def lookup(self, corner: str, l_um: float, gm_id: float, w_um: float, vsb_v: float = 0.0) -> dict[str, float]:
        require_finite(L=l_um, gm_id=gm_id, W=w_um, vsb=vsb_v)
        shift = self.shift(corner, w_um, l_um, vsb_v)
        point = between_widths(self.source, corner, self.curve_set(corner), w_um, l_um,
                               lambda curve, where: curve.at(gm_id, where))
        return raised(point, shift)

    def at_density(self, corner: str, l_um: float, id_w: float, w_um: float,
                   vsb_v: float = 0.0) -> dict[str, float]:
        # the grid points are blended at equal density, not at equal gm/ID, so id_w stays the asked one
        require_finite(L=l_um, id_w=id_w, W=w_um, vsb=vsb_v)
        shift = self.shift(corner, w_um, l_um, vsb_v)
        point = between_widths(self.source, corner, self.curve_set(corner), w_um, l_um,
                               lambda curve, where: curve.solve("id_w", id_w, "ID/W", "A/um", where))
        return raised(point, shift)

    def at_vgs(self, corner: str, l_um: float, vgs_v: float, w_um: float, vsb_v: float = 0.0) -> dict[str, float]:
        require_finite(L=l_um, vgs_v=vgs_v, W=w_um, vsb=vsb_v)
        shift = self.shift(corner, w_um, l_um, vsb_v)
        label = f"VGS less its {1000 * shift:.3g} mV threshold shift" if shift else "VGS"
        point = between_widths(self.source, corner, self.curve_set(corner), w_um, l_um,
                               lambda curve, where: curve.solve("vgs_v", vgs_v - shift, label, "V", where))
        return raised(point, shift)


@dataclass(frozen=True)
class SwitchCurve:
    level_v: np.ndarray
    figures: dict[str, np.ndarray]

    def at(self, level_v: float, where: str) -> dict[str, float]:
        low, high = self.level_v[0], self.level_v[-1]
        if not low <= level_v <= high:
            raise GmidError(f"level = {level_v:g} V is outside the {low:g} to {high:g} V covered at {where}")
        return interpolate(self.level_v, self.figures, level_v)


class SwitchTable:
    def __init__(self, source: Path, curves: dict[str, dict[float, SwitchCurve]]):
        self.source = source
        self.curves = curves

    @classmethod
    def load(cls, path: str | Path) -> "SwitchTable":
        path = Path(path)
        curves = {}
        for corner, rows in read_rows(path, SWITCH_COLUMNS, "switch").items():
            curves[corner] = {}
            for length, points in by_length(rows).items():
                points = sorted(points, key=lambda row: row["level_v"])
                axis = np.array([row["level_v"] for row in points])
                if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                    raise GmidError(f"{path}: {corner}, L = {length:g} um needs two or more distinct levels")
                columns = {name: np.array([row[name] for row in points]) for name in SWITCH_FIGURES}
                curves[corner][length] = SwitchCurve(axis, columns)
        return cls(path, curves)

    def corners(self) -> list[str]:
        return list(self.curves)

    def lengths(self, corner: str) -> list[float]:
        return sorted(self.curve_set(corner))

    def curve_set(self, corner: str) -> dict[float, SwitchCurve]:
        if corner not in self.curves:
            raise GmidError(f"{self.source}: no corner {corner!r}; corners are {', '.join(self.curves)}")
        return self.curves[corner]

    def g_on(self, corner: str, l_um: float, level_v: float) -> dict[str, float]:
        require_finite(L=l_um, level_v=level_v)
        return between_lengths(self.source, corner, self.curve_set(corner), l_um,
                               lambda curve, where: curve.at(level_v, where))


def load_device(device: str) -> Table:
    return Table.load(DATA / f"gmid_{short(device)}.csv", DATA / f"body_{short(device)}.csv")


def load_switch(device: str) -> SwitchTable:
    return SwitchTable.load(DATA / f"switch_{short(device)}.csv")
