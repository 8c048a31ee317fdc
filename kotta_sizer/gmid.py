import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kotta_sizer import spice
from kotta_sizer.fit import GRID_L

DATA = Path(__file__).resolve().parents[1] / "data"
PREFIX = "sky130_fd_pr__"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
WIDTH_UM = 4.0
VDS = 0.9
STEP = 0.02
SWEEP_FILE = "sweep.txt"
SCALE = "v-sweep"
COLUMNS = ("corner", "process", "temp_c", "l_um", "vgs_v", "gm_id", "id_w", "gm_gds", "cgg_w", "ft_hz")
FIGURES = ("id_w", "gm_gds", "cgg_w", "ft_hz")
LOGARITHMIC = {"id_w", "ft_hz"}
POSITIVE = {"l_um", "gm_id", "id_w", "cgg_w", "ft_hz"}

# ngspice's cgg is BSIM4's intrinsic cggb and leaves out the gate overlaps, so the
# overlaps are saved too and added, making Cgg the whole gate for fT and loading
PARAMETERS = ("gm", "gds", "id", "cgg", "cgso", "cgdo", "cgbo")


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


def deck_name(device: str, corner: Corner) -> str:
    return f"{short(device)}_{corner.name}"


def deck(device: str, corner: Corner) -> spice.Deck:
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
        lines.append(f"{instance(device, index)} d g {source} {bulk} {device} w={WIDTH_UM:g} l={length:g} nf=1")

    lines += [f".save {name}" for name in vectors]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc {sweep} 0 {corner.vdd:g} {STEP:g}",
        f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
        ".endc",
    ]
    return spice.Deck(
        name=deck_name(device, corner),
        title=f"{device} gm/ID sweep at corner {corner.name}, W = {WIDTH_UM:g} um",
        section=corner.process,
        body="\n".join(lines),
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


def figures(sweep: dict[str, np.ndarray], device: str, index: int) -> dict[str, np.ndarray]:
    def column(parameter):
        name = vector(device, index, parameter).lower()
        if name not in sweep:
            raise GmidError(f"the sweep has no column {name}")
        return np.abs(sweep[name])

    gm, gds, current = column("gm"), column("gds"), column("id")
    cgg = column("cgg") + column("cgso") + column("cgdo") + column("cgbo")
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "gm_id": np.where(current > 0, gm / current, np.nan),
            "id_w": current / WIDTH_UM,
            "gm_gds": np.where(gds > 0, gm / gds, np.nan),
            "cgg_w": cgg / WIDTH_UM,
            "ft_hz": np.where(cgg > 0, gm / (2 * math.pi * cgg), np.nan),
        }


def table_rows(device: str, corner: Corner, sweep: dict[str, np.ndarray]) -> list[list[str]]:
    if SCALE not in sweep:
        raise GmidError(f"the sweep has no column {SCALE}")
    scale = sweep[SCALE]
    rows = []
    for index, length in enumerate(GRID_L):
        values = figures(sweep, device, index)

        # deep in weak inversion gm/ID is flat to six digits, so the falling test runs on the
        # written values, or the table would repeat a gm/ID
        written = np.array([float(f"{value:.6g}") for value in values["gm_id"]])
        kept = [point for point in usable(written)
                if all(math.isfinite(values[name][point]) and values[name][point] > 0 for name in FIGURES)]
        if len(kept) < 2:
            raise GmidError(f"{device} at {corner.name}, L = {length:g} um: fewer than two usable points")
        for point in kept:
            numbers = [length, abs(scale[point]), values["gm_id"][point]] + [values[name][point] for name in FIGURES]
            rows.append([corner.name, corner.process, f"{corner.temp:g}"] + [f"{number:.6g}" for number in numbers])
    return rows


def header(device: str, chosen: list[Corner]) -> str:
    processes = list(dict.fromkeys(corner.process for corner in chosen))
    listed = processes[0] if len(processes) == 1 else f"{', '.join(processes[:-1])} and {processes[-1]}"
    if is_pfet(device):
        bias = f"VSD = {VDS:g} V, source and bulk at vdd, vgs_v holds VSG"
    else:
        bias = f"VDS = {VDS:g} V, source and bulk at 0"
    return (f"# generated by kotta-sizer gmid (make gmid) from the kit's {listed} sections at the specification's "
            f"corner temperatures; {device}, W = {WIDTH_UM:g} um, nf = 1, {bias}; cgg_w counts the gate overlaps")


def write_tables(out_folder: str | Path, work_folder: str | Path, limits_path: str | Path,
                 workers: int | None = None) -> list[Path]:
    chosen = corners(limits_path)
    work = Path(work_folder)
    decks = [deck(device, corner) for device in DEVICES for corner in chosen]
    try:
        spice.run(decks, work, workers=workers)
    except spice.SpiceError as error:
        raise GmidError(str(error)) from None

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        lines = [header(device, chosen), ",".join(COLUMNS)]
        for corner in chosen:
            sweep = read_sweep(work / deck_name(device, corner) / SWEEP_FILE)
            lines += [",".join(row) for row in table_rows(device, corner, sweep)]
        path = out / f"gmid_{short(device)}.csv"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


@dataclass(frozen=True)
class Curve:
    gm_id: np.ndarray
    figures: dict[str, np.ndarray]

    def at(self, gm_id: float, where: str) -> dict[str, float]:
        low, high = self.gm_id[0], self.gm_id[-1]
        if not low <= gm_id <= high:
            raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the {low:g} to {high:g} 1/V covered at {where}")
        found = {}
        for name, values in self.figures.items():
            if name in LOGARITHMIC:
                found[name] = math.exp(np.interp(gm_id, self.gm_id, np.log(values)))
            else:
                found[name] = float(np.interp(gm_id, self.gm_id, values))
        return found


class Table:
    def __init__(self, source: Path, curves: dict[str, dict[float, Curve]]):
        self.source = source
        self.curves = curves

    @classmethod
    def load(cls, path: str | Path) -> "Table":
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise GmidError(f"no gm/ID table at {path}") from None

        lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
        if not lines:
            raise GmidError(f"{path}: no column names")
        reader = csv.reader(lines)
        names = [name.strip() for name in next(reader)]
        missing = [name for name in COLUMNS if name not in names]
        if missing:
            raise GmidError(f"{path}: no column {', '.join(missing)}")

        # rows by corner and length
        points: dict[str, dict[float, list[dict[str, float]]]] = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(names):
                raise GmidError(f"{path}: row {number} has {len(fields)} fields, not {len(names)}")
            row = dict(zip(names, (field.strip() for field in fields)))
            values = {}
            for name in COLUMNS[2:]:
                try:
                    values[name] = float(row[name])
                except ValueError:
                    raise GmidError(f"{path}: row {number} has {name} = {row[name]!r}, which is not a number") from None
                if not math.isfinite(values[name]) or (name in POSITIVE and values[name] <= 0):
                    raise GmidError(f"{path}: row {number} has {name} = {row[name]!r}, which is out of range")
            if not row["corner"]:
                raise GmidError(f"{path}: row {number} names no corner")
            points.setdefault(row["corner"], {}).setdefault(values["l_um"], []).append(values)
        if not points:
            raise GmidError(f"{path}: table has no rows")

        curves = {}
        for corner, lengths in points.items():
            curves[corner] = {}
            for length, rows in lengths.items():
                rows = sorted(rows, key=lambda row: row["gm_id"])
                axis = np.array([row["gm_id"] for row in rows])
                if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                    raise GmidError(f"{path}: {corner}, L = {length:g} um needs two or more distinct gm/ID points")
                columns = {name: np.array([row[name] for row in rows]) for name in FIGURES}
                curves[corner][length] = Curve(axis, columns)
        return cls(path, curves)

    def corners(self) -> list[str]:
        return list(self.curves)

    def lengths(self, corner: str) -> list[float]:
        return sorted(self.curve_set(corner))

    def curve_set(self, corner: str) -> dict[float, Curve]:
        if corner not in self.curves:
            raise GmidError(f"{self.source}: no corner {corner!r}; corners are {', '.join(self.curves)}")
        return self.curves[corner]

    def lookup(self, corner: str, l_um: float, gm_id: float) -> dict[str, float]:
        curves = self.curve_set(corner)
        lengths = sorted(curves)
        if not math.isfinite(l_um) or not math.isfinite(gm_id):
            raise GmidError(f"L = {l_um} um and gm/ID = {gm_id} 1/V must both be finite")
        if not lengths[0] <= l_um <= lengths[-1]:
            raise GmidError(f"{self.source}: L = {l_um:g} um is outside the {lengths[0]:g} to {lengths[-1]:g} um "
                            f"of corner {corner}")

        for length in lengths:
            if math.isclose(l_um, length, rel_tol=1e-9):
                return curves[length].at(gm_id, f"{corner}, L = {length:g} um")

        # between two lengths, in log L
        lower = max(length for length in lengths if length < l_um)
        upper = min(length for length in lengths if length > l_um)
        below = curves[lower].at(gm_id, f"{corner}, L = {lower:g} um, below the asked L = {l_um:g} um")
        above = curves[upper].at(gm_id, f"{corner}, L = {upper:g} um, above the asked L = {l_um:g} um")
        weight = math.log(l_um / lower) / math.log(upper / lower)
        found = {}
        for name in FIGURES:
            if name in LOGARITHMIC:
                found[name] = math.exp((1 - weight) * math.log(below[name]) + weight * math.log(above[name]))
            else:
                found[name] = (1 - weight) * below[name] + weight * above[name]
        return found


def load_device(device: str) -> Table:
    return Table.load(DATA / f"gmid_{short(device)}.csv")
