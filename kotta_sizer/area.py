import tomllib
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Sequence

from kotta_sizer import patterns, rules
from kotta_sizer.layout import snap
from kotta_sizer.sizes import (MIN_W, RINGS, Array, Device, SizesFile, devices_per_pattern, read, unformable,
                               units_per_device)

LIMITS = Path("signoff") / "comparator.limits.toml"
SLICE_NETLIST = Path("cells") / "comparator_slice" / "comparator_slice.spice"
PAIR_CELLS = ("input_pair", "input_pair_abba", "input_pair_cc4x4")
TOLERANCE = 0.10
PFET = "sky130_fd_pr__pfet_01v8"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
ALONG = ("y", "x")
# the channel between two bands holds the shared signals RAMP, AZ, VB and RST
BAND_TRACKS = 4


class AreaError(ValueError):
    pass


@dataclass(frozen=True)
class Footprint:
    width: float
    height: float

    @property
    def area(self) -> float:
        return self.width * self.height


@dataclass(frozen=True)
class Fit:
    along: str
    footprint: Footprint
    over: bool


@dataclass(frozen=True)
class Band:
    cell: str
    name: str
    footprint: Footprint
    over: bool


@dataclass(frozen=True)
class ArrayArea:
    cell: str
    devices: tuple[str, ...]
    pattern: str
    ring: str
    device: Device
    fit: Fit | None
    reason: str | None


@dataclass(frozen=True)
class CellArea:
    cell: str
    copies: int
    bands: tuple[Band, ...]
    width: float
    height: float

    @property
    def area(self) -> float:
        return self.width * self.height


@dataclass(frozen=True)
class SliceArea:
    cell: str
    limit: float
    channel: float
    cells: tuple[CellArea, ...]
    arrays: tuple[ArrayArea, ...]
    width: float | None
    height: float | None

    @property
    def area(self) -> float | None:
        return None if self.width is None else self.width * self.height

    @property
    def unformable(self) -> list[ArrayArea]:
        return [array for array in self.arrays if array.reason]


def fits(width: float, limit: float) -> bool:
    return round(width, 6) <= round(limit, 6)


# limits

def strip_limits(path: Path = LIMITS) -> tuple[float, float]:
    """The slice's width and area limits from the specification."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise AreaError(f"{path}: specification not found") from None
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path}: not readable as TOML ({error})") from None
    found = {row.get("name"): row.get("max") for row in rows if isinstance(row, dict)}
    limits = []
    for name in ("width", "area"):
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise AreaError(f"{path}: no maximum for the {name} row")
        limits.append(float(value))
    return limits[0], limits[1]


def usable_width(strip_width: float) -> float:
    # each rail is shared with the mirrored neighbour, so the slice carries half of each
    return strip_width - rules.choice("rail_width")


def band_channel() -> float:
    return BAND_TRACKS * 2 * rules.choice("track_half") + (BAND_TRACKS + 1) * rules.kit("met2.2")


# units

def _gate_reach(model: str) -> float:
    polycont = rules.generator("gate_to_polycont_pfet" if model == PFET else "gate_to_polycont")
    return polycont + rules.generator("contact_size") / 2 + rules.generator("poly_surround")


def _edge(model: str) -> float:
    if model == PFET:
        return max(rules.kit("nsd.5b"), rules.kit("diff/tap.10"))
    return rules.kit("psd.5b")


def _ring_margin(model: str) -> float:
    return rules.choice("ring_gap") + rules.choice("ring_width") + _edge(model)


def _track_band(count: int) -> float:
    return count * 2 * rules.choice("track_half") + (count - 1) * rules.kit("met2.2")


def unit_outline(model: str, w_finger: float, l: float, fingers: int) -> tuple[float, float]:
    """Length along L and breadth along W of one unit, its fingers sharing diffusion."""
    shared = 2 * rules.generator("gate_to_diffcont")
    length = fingers * l + (fingers - 1) * shared + 2 * rules.generator("diff_extension")
    breadth = w_finger + rules.generator("gate_extension") + _gate_reach(model)
    return length, breadth


# matched arrays

def array_footprint(pattern: str, devices: int, units: int, model: str, w_finger: float, l: float, fingers: int,
                    ring: str, end_l: float | None = None, along: str = "x") -> Footprint:
    """Outline of a matched array with its dummy ring and tap ring, L along x or along y."""
    if devices != devices_per_pattern(pattern) or units != units_per_device(pattern):
        raise AreaError(f"{devices} devices of {units} units cannot form {pattern}, which places "
                        f"{devices_per_pattern(pattern)} devices of {units_per_device(pattern)} units")
    if ring not in RINGS:
        raise AreaError(f"ring {ring!r} is not one of {', '.join(RINGS)}")
    if along not in ALONG:
        raise AreaError(f"orientation {along!r} is not one of {', '.join(ALONG)}")
    if (ring == "short_ends") != (end_l is not None):
        raise AreaError("a short_ends ring takes an end_l and a full ring none")

    grid = patterns.grid(pattern)
    rows, columns = len(grid), len(grid[0])
    length, breadth = unit_outline(model, w_finger, l, fingers)
    end_length = unit_outline(model, w_finger, end_l, fingers)[0] if end_l is not None else length
    gap = rules.choice("unit_gap")
    margin = 2 * _ring_margin(model)

    # as layout.py draws it, with the drain and source tracks over each row's channel
    # and the gate tracks in the channel between rows
    if along == "x":
        row = max(w_finger, _track_band(3)) + breadth - w_finger
        width = 2 * end_length + (columns - 2) * length + (columns - 1) * gap
        height = rows * row + (rows - 1) * rules.choice("row_channel")
        return Footprint(width + margin, height + margin)

    # turned, every track of a row runs over its gates, so the rows sit at the unit gap
    row = max(length, _track_band(5))
    width = columns * breadth + (columns - 1) * gap
    height = 2 * end_length + (rows - 2) * row + (rows - 1) * gap
    return Footprint(width + margin, height + margin)


def orient(along_y: Footprint, along_x: Footprint, limit: float) -> Fit:
    """L along the strip when that fits, else across it, else the narrower, marked over."""
    candidates = (("y", along_y), ("x", along_x))
    for along, footprint in candidates:
        if fits(footprint.width, limit):
            return Fit(along, footprint, False)
    along, footprint = min(candidates, key=lambda candidate: candidate[1].width)
    return Fit(along, footprint, True)


def fit_array(pattern: str, devices: int, units: int, model: str, w_finger: float, l: float, fingers: int,
              ring: str, end_l: float | None, limit: float) -> Fit:
    shape = (pattern, devices, units, model, w_finger, l, fingers, ring, end_l)
    return orient(array_footprint(*shape, along="y"), array_footprint(*shape, along="x"), limit)


# unmatched devices

def group_footprint(devices: Sequence[Device], limit: float) -> Footprint:
    """A band of unmatched devices across the strip, nfets over a substrate tap and pfets in an
    nwell over an n tap, each unit turned so that its longer side runs along the strip."""
    if not devices:
        raise AreaError("a band needs at least one device")
    gap = rules.choice("unit_gap")
    width = height = 0.0
    for members in ([device for device in devices if device.model != PFET],
                    [device for device in devices if device.model == PFET]):
        if not members:
            continue
        edge = _edge(members[0].model)
        room = limit - 2 * edge
        outlines = []
        for device in members:
            outline = unit_outline(device.model, device.w_finger, device.l, device.fingers)
            outlines += [(min(outline), max(outline))] * device.units
        outlines.sort(key=lambda outline: (-outline[1], -outline[0]))

        # shelves filled first fit, tallest units first
        shelves = []
        for across, tall in outlines:
            for shelf in shelves:
                if fits(shelf[0] + gap + across, room):
                    shelf[0] += gap + across
                    break
            else:
                shelves.append([across, tall])
        width = max(width, max(shelf[0] for shelf in shelves) + 2 * edge)
        height += (edge + rules.choice("ring_width") + rules.choice("ring_gap")
                   + sum(tall + rules.choice("row_channel") for _, tall in shelves))
    return Footprint(width, height)


# capacitors

def capacitor_footprint(model: str, w: float, l: float, count: int = 1) -> Footprint:
    """A stack of capacitors one above the other, their metal 3 bottom plates at the plate spacing."""
    if model != CAPACITOR:
        raise AreaError(f"no footprint for capacitor model {model!r}, only {CAPACITOR}")
    enclosure = rules.kit("capm.3")
    spacing = max(rules.kit("capm.2b"), rules.kit("capm.2a") - 2 * enclosure)
    return Footprint(w + 2 * enclosure, count * (l + 2 * enclosure) + (count - 1) * spacing)


# the slice

def instance_counts(netlist: Path, sizes: SizesFile) -> dict[str, int]:
    """How often the slice's netlist places each own cell of the sizes file."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise AreaError(f"{netlist}: slice netlist not found; make schematic writes it") from None
    counts = {cell: 0 for cell in sizes.cells()}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == sizes.cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] in counts:
                counts[names[-1]] += 1
    if sizes.cell in counts:
        counts[sizes.cell] = 1
    missing = [cell for cell, count in counts.items() if count == 0]
    if missing:
        raise AreaError(f"{netlist}: no instance of {', '.join(missing)} in subcircuit {sizes.cell}")
    return counts


def _array_area(sizes: SizesFile, array: Array, reasons: dict, limit: float) -> ArrayArea:
    device = sizes.device(array.cell, array.devices[0])
    reason = reasons.get(array)
    fit = None
    if reason is None:
        fit = fit_array(array.pattern, len(array.devices), device.units, device.model, device.w_finger, device.l,
                        device.fingers, array.ring, array.end_l, limit)
    return ArrayArea(array.cell, array.devices, array.pattern, array.ring, device, fit, reason)


def slice_area(sizes: SizesFile, copies: dict[str, int], strip_width: float) -> SliceArea:
    """Bands of every own cell stacked along the strip, capacitors at the bottom. An array
    that cannot form its pattern is listed with its reason and leaves the total unpredicted."""
    if sizes.kit != rules.KIT:
        raise AreaError(f"{sizes.source}: the area model holds the rules of {rules.KIT}, not {sizes.kit}")
    limit = usable_width(strip_width)
    channel = band_channel()
    reasons = dict(unformable(sizes))
    order = sorted(sizes.cells(), key=lambda cell: not any(capacitor.cell == cell for capacitor in sizes.capacitors))

    cells, arrays = [], []
    for cell in order:
        if copies.get(cell, 0) < 1:
            raise AreaError(f"{sizes.source}: no count of instances for cell {cell}")
        count = copies[cell]
        bands = []
        capacitors = [capacitor for capacitor in sizes.capacitors if capacitor.cell == cell]
        for capacitor in capacitors:
            footprint = capacitor_footprint(capacitor.model, capacitor.w, capacitor.l,
                                            capacitor.multiplier * count)
            bands.append(Band(cell, f"capacitors {capacitor.name}", footprint, not fits(footprint.width, limit)))

        matched = set()
        for array in (array for array in sizes.arrays if array.cell == cell):
            matched.update(array.devices)
            found = _array_area(sizes, array, reasons, limit)
            arrays.append(found)
            if found.fit:
                bands += [Band(cell, f"array {' '.join(array.devices)}", found.fit.footprint, found.fit.over)] * count

        loose = [device for device in sizes.devices if device.cell == cell and device.name not in matched]
        if loose:
            footprint = group_footprint(loose, limit)
            name = f"devices {' '.join(device.name for device in loose)}"
            bands += [Band(cell, name, footprint, not fits(footprint.width, limit))] * count

        width = max((band.footprint.width for band in bands), default=0.0)
        height = sum(band.footprint.height for band in bands) + max(len(bands) - 1, 0) * channel
        cells.append(CellArea(cell, count, tuple(bands), width, height))

    width = height = None
    if not any(array.reason for array in arrays):
        placed = [cell for cell in cells if cell.bands]
        width = max(cell.width for cell in placed) + rules.choice("rail_width")
        height = sum(cell.height for cell in placed) + (len(placed) - 1) * channel
    return SliceArea(sizes.cell, limit, channel, tuple(cells), tuple(arrays), width, height)


def legalise(sizes: SizesFile) -> SizesFile:
    """Each unformable array's devices drawn as the pattern's count of units at the same W/L:
    W_total shared out over the units, or units of the least W with L scaled up to keep W/L."""
    changed = {}
    for array, reason in unformable(sizes):
        if len(array.devices) != devices_per_pattern(array.pattern):
            raise AreaError(f"{sizes.source}: array {' '.join(array.devices)} of {array.cell}: {reason}, "
                            f"which no unit count mends")
        count = units_per_device(array.pattern)
        for name in array.devices:
            device = sizes.device(array.cell, name)
            w_finger, l = device.w_total / (count * device.fingers), device.l
            if w_finger < MIN_W:
                w_finger, l = MIN_W, device.l * count * device.fingers * MIN_W / device.w_total
            changed[(device.cell, name)] = replace(device, w_finger=snap(w_finger), l=snap(l), multiplier=count)
    devices = tuple(changed.get((device.cell, device.name), device) for device in sizes.devices)
    return replace(sizes, devices=devices)


# the pair cells against their drawn layout

def pair_footprint(sizes: SizesFile) -> Footprint:
    """A pair cell as layout.py draws it, L along x."""
    if len(sizes.arrays) != 1:
        raise AreaError(f"{sizes.source}: a pair cell holds one array, not {len(sizes.arrays)}")
    array = sizes.arrays[0]
    device = sizes.device(array.cell, array.devices[0])
    return array_footprint(array.pattern, len(array.devices), device.units, device.model, device.w_finger,
                           device.l, device.fingers, array.ring, array.end_l, along="x")


def drawn(gds: Path, cell: str) -> Footprint:
    """Bounding box of the top cell of a built GDS."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds}: layout not found; make layout builds it")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds}: not readable as GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{gds}: no cell {cell!r}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise AreaError(f"{gds}: cell {cell} is empty")
    return Footprint(box.width(), box.height())


def agrees(predicted: float, found: float, tolerance: float = TOLERANCE) -> bool:
    if found <= 0:
        raise AreaError(f"drawn area {found:g} um2 is no area")
    return abs(predicted / found - 1) <= tolerance


# report

def _short(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__").removesuffix("_01v8")


def _size(device: Device) -> str:
    fingers = f" of {device.fingers} fingers" if device.fingers > 1 else ""
    return f"{device.units} x {_short(device.model)} {device.w_finger:g}/{device.l:g}{fingers}"


def box_text(footprint: Footprint) -> str:
    return f"{footprint.width:.2f} x {footprint.height:.2f} um, {footprint.area:.1f} um2"


def verdict(ratio: float, passed: bool) -> str:
    band = f"{1 - TOLERANCE:.3f} to {1 + TOLERANCE:.3f}"
    return f"ratio {ratio:.3f}, " + (f"pass within {band}" if passed else f"FAIL outside {band}")


def report(found: SliceArea, area_limit: float) -> list[str]:
    lines = []
    for array in found.arrays:
        head = f"  array {array.cell} {' '.join(array.devices)}, {array.pattern} of {_size(array.device)}"
        if array.reason:
            lines.append(f"{head}: unformable, {array.reason}")
            continue
        fit = array.fit
        judged = f"over {found.limit:g} um" if fit.over else f"fits {found.limit:g} um"
        lines.append(f"{head}, {array.ring} ring: L along {fit.along}, {box_text(fit.footprint)}, "
                     f"width {fit.footprint.width:.2f} um {judged}")
    for cell in found.cells:
        if not cell.bands:
            continue
        copies = f" x{cell.copies}" if cell.copies > 1 else ""
        lines.append(f"  cell {cell.cell}{copies}: {len(cell.bands)} band{'s' if len(cell.bands) > 1 else ''}, "
                     f"{cell.width:.2f} x {cell.height:.2f} um, {cell.area:.1f} um2")
        for band in cell.bands:
            if band.name.startswith("devices"):
                judged = "over" if band.over else "fits"
                lines.append(f"    {band.name}: {box_text(band.footprint)}, {judged} {found.limit:g} um")
    if found.area is None:
        rest = sum(cell.area for cell in found.cells)
        lines.append(f"  total: not predicted while {len(found.unformable)} arrays cannot form their pattern; "
                     f"the cells' bands without them take {rest:.1f} um2")
    else:
        judged = "over" if found.area > area_limit else "within"
        lines.append(f"  total: {found.width:.2f} x {found.height:.2f} um, rails and {found.channel:.2f} um channels "
                     f"included, {found.area:.1f} um2, {judged} {area_limit:g} um2")
    return lines


def check(root: Path = Path(".")) -> tuple[list[str], list[str]]:
    """Pair cells predicted against their GDS, then the slice at its hand and legalised sizes."""
    lines, failures = [], []
    for cell in PAIR_CELLS:
        predicted = pair_footprint(read(root / "sizes" / f"{cell}.toml"))
        try:
            found = drawn(root / "build" / "gds" / f"{cell}.gds", cell)
        except AreaError as error:
            lines.append(f"{cell}: predicted {box_text(predicted)}, {error}")
            failures.append(str(error))
            continue
        ratio = predicted.area / found.area
        passed = agrees(predicted.area, found.area)
        lines.append(f"{cell}: predicted {box_text(predicted)}, drawn {box_text(found)}, {verdict(ratio, passed)}")
        if not passed:
            failures.append(f"{cell}: predicted area is {ratio:.3f} of the drawn area")

    strip_width, area_limit = strip_limits(root / LIMITS)
    hand = read(root / "sizes" / "comparator_slice.toml")
    copies = instance_counts(root / SLICE_NETLIST, hand)
    rail = rules.choice("rail_width")
    source = hand.source.relative_to(root).as_posix() if hand.source.is_relative_to(root) else hand.source
    for label, chosen in (("hand sizes", hand), ("hand sizes legalised by DR-15's rule", legalise(hand))):
        lines += ["", f"{chosen.cell}, {label} of {source}, strip {strip_width:g} um less {rail:g} um of rails:"]
        lines += report(slice_area(chosen, copies, strip_width), area_limit)
    return lines, failures
