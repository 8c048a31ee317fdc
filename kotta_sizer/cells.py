import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kotta_sizer import area, patterns, rules
from kotta_sizer.balance import mirror_of_cell
from kotta_sizer.files import read_text
from kotta_sizer.layout import LayoutError, Script, snap
from kotta_sizer.sizes import Array, Capacitor, Device, SizesError, SizesFile, read

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
FLOORPLAN = Path("layout") / "cells.toml"
SIZES = Path("sizes") / "comparator_slice.toml"
LIMITS = Path("signoff") / "comparator.limits.toml"
BODY = {NFET: "VSS", PFET: "VDD"}

TRACK_HALF = rules.choice("track_half")
TRACK_PITCH = 2 * TRACK_HALF + rules.kit("met2.2")
LINK_HALF = rules.choice("link_half")
LINK_PITCH = 2 * LINK_HALF + rules.kit("met3.2")
STUB_HALF = rules.choice("stub_half")
STRIPE_HALF = rules.generator("stripe_width") / 2
RING_WIDTH = rules.choice("ring_width")
RING_GAP = rules.choice("ring_gap")
UNIT_GAP = rules.choice("unit_gap")
M1_SPACE = rules.kit("met1.2")


@dataclass(frozen=True)
class Shape:
    """One unit as the device generator draws it, in its own frame: u along L, v along W, from the
    lower-left of its bounding box; the cell turns it so that u runs along the strip."""
    model: str
    w: float
    l: float
    fingers: int

    @property
    def pfet(self) -> bool:
        return self.model == PFET

    @property
    def side(self) -> float:
        return rules.generator("pfet_well_side") if self.pfet else 0.0

    @property
    def poly_bottom(self) -> float:
        return rules.generator("pfet_well_bottom") if self.pfet else 0.0

    @property
    def diff_v(self) -> tuple[float, float]:
        reach = rules.generator("gate_to_polycont_pfet" if self.pfet else "gate_to_polycont")
        bottom = self.poly_bottom + reach + rules.generator("contact_size") / 2 + rules.generator("poly_surround")
        return bottom, bottom + self.w

    @property
    def length(self) -> float:
        shared = 2 * rules.generator("gate_to_diffcont")
        return (self.fingers * self.l + (self.fingers - 1) * shared + 2 * rules.generator("diff_extension")
                + 2 * self.side)

    @property
    def breadth(self) -> float:
        top = rules.generator("gate_extension") + (rules.generator("pfet_well_side") if self.pfet else 0.0)
        return self.diff_v[1] + top

    def stripe_u(self, index: int) -> float:
        return self.side + rules.generator("gate_to_diffcont") + index * (self.l + 2 * rules.generator("gate_to_diffcont"))

    def gate_u(self, index: int) -> tuple[float, float]:
        start = self.side + rules.generator("diff_extension") + index * (self.l + 2 * rules.generator("gate_to_diffcont"))
        inset = rules.generator("gate_pad_inset")
        if self.l - 2 * inset >= rules.generator("gate_pad_least"):
            return start + inset, start + self.l - inset
        middle = start + self.l / 2
        return middle - rules.generator("gate_pad_least") / 2, middle + rules.generator("gate_pad_least") / 2

    @property
    def pad_v(self) -> tuple[float, float]:
        bottom = self.poly_bottom + rules.generator("gate_pad_bottom")
        return bottom, bottom + rules.generator("stripe_width")


@dataclass
class Unit:
    name: str
    device: str | None
    shape: Shape
    nets: dict
    x: float = 0.0
    y: float = 0.0
    row: int = 0
    column: int = 0
    toward: str = ""

    @property
    def box(self) -> tuple[float, float, float, float]:
        return self.x, self.y, self.x + self.shape.breadth, self.y + self.shape.length

    def stripe_y(self, index: int) -> float:
        return self.y + self.shape.stripe_u(index)

    @property
    def stripe_x(self) -> tuple[float, float]:
        v0, v1 = self.shape.diff_v
        return self.x + v0, self.x + v1

    @property
    def pad_x(self) -> tuple[float, float]:
        v0, v1 = self.shape.pad_v
        return self.x + v0, self.x + v1

    @property
    def pad_y(self) -> tuple[float, float]:
        return self.y + self.shape.gate_u(0)[0], self.y + self.shape.gate_u(self.shape.fingers - 1)[1]

    def terminals(self) -> list[tuple[str, str, int]]:
        """(net, kind, index): stripes alternate source and drain from the bottom, and the gate pads are one."""
        found = [(self.nets["s" if index % 2 == 0 else "d"], "stripe", index)
                 for index in range(self.shape.fingers + 1)]
        return found + [(self.nets["g"], "gate", 0)]

    def reach(self, kind: str, index: int) -> tuple[float, float]:
        """Track centres that a terminal can reach by a straight metal 1 stub."""
        if kind == "gate":
            return -math.inf, math.inf
        clear = STRIPE_HALF + M1_SPACE + TRACK_HALF
        low = -math.inf if index == 0 else self.stripe_y(index - 1) + clear
        high = math.inf if index == self.shape.fingers else self.stripe_y(index + 1) - clear
        return low, high


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float


@dataclass
class Band:
    kind: str
    name: str
    units: list[Unit]
    rows: list[list[Unit]]
    tracks: list[Track] = field(default_factory=list)
    stubs: list[tuple[str, float, float, float, float]] = field(default_factory=list)
    vias: list[tuple[float, float]] = field(default_factory=list)
    ring: tuple[float, float, float, float] | None = None

    @property
    def body(self) -> str:
        return BODY[self.kind]

    @property
    def outer(self) -> tuple[float, float, float, float]:
        x0, y0, x1, y1 = self.ring
        grow = _beyond_ring(self.kind)
        return x0 - grow, y0 - grow, x1 + grow, y1 + grow


@dataclass
class Plan:
    cell: str
    ports: list[str]
    bands: list[Band]
    links: dict[str, tuple[float, float, float]]
    width: float
    outline: tuple[float, float, float, float]
    source: str
    capacitor: Capacitor | None = None


# the floorplan

@dataclass(frozen=True)
class CellPlan:
    name: str
    devices: tuple[str, ...]
    ports: tuple[str, ...]
    schematic: str
    sizes_cell: str


def floorplan(path: Path = FLOORPLAN) -> list[CellPlan]:
    text = read_text(path, "floorplan", LayoutError)
    try:
        entries = tomllib.loads(text).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: not readable as TOML ({error})") from None
    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: cell {number}"
        if not isinstance(entry, dict):
            raise LayoutError(f"{where}: not a table")
        for key in ("name", "ports"):
            if key not in entry:
                raise LayoutError(f"{where}: no {key}")
        devices = tuple(entry.get("devices", ()))
        found.append(CellPlan(entry["name"], devices, tuple(entry["ports"]), entry.get("schematic", ""),
                              entry.get("sizes_cell", entry["name"])))
    return found


def cell_plan(name: str, path: Path = FLOORPLAN) -> CellPlan:
    plans = floorplan(path)
    for found in plans:
        if found.name == name:
            return found
    known = ", ".join(found.name for found in plans)
    raise LayoutError(f"{path}: no cell {name!r}; the floorplan holds {known}")


# placement

def _check_device(device: Device, where: str):
    if device.model not in BODY:
        raise LayoutError(f"{where}: device {device.name} is a {device.model}; the cells draw nfet_01v8 and "
                          "pfet_01v8 only")
    if device.nets.get("b") != BODY[device.model]:
        raise LayoutError(f"{where}: device {device.name} has its body on {device.nets.get('b')}, not "
                          f"{BODY[device.model]}")
    if device.fingers > 1 and device.l < rules.choice("least_multi_finger_l"):
        raise LayoutError(f"{where}: device {device.name} has {device.fingers} fingers of L {device.l:g} um; "
                          f"fingers are drawn for L of {rules.choice('least_multi_finger_l'):g} um at least")
    for name, value in (("W", device.w_finger), ("L", device.l)):
        if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
            raise LayoutError(f"{where}: device {device.name} has {name} = {value:g} um, off the 10 nm grid")


def _array_units(sizes: SizesFile, array: Array) -> list[Unit]:
    members = [sizes.device(array.cell, name) for name in array.devices]
    first = members[0]
    if any((member.model, member.w_finger, member.l, member.fingers) !=
           (first.model, first.w_finger, first.l, first.fingers) for member in members):
        raise LayoutError(f"{sizes.source}: array {' '.join(array.devices)} of {array.cell} holds devices of "
                          "unequal size")
    letters = dict(zip("AB", array.devices))
    units_map = patterns.custom(list(array.rows)) if array.rows else patterns.unit_map(array.pattern)
    last_row = max(unit.row for unit in units_map)
    last_column = max(unit.column for unit in units_map)
    placed = []
    for spot in units_map:
        if spot.device == patterns.DUMMY:
            at_end = spot.row in (0, last_row)
            l = array.end_l if array.ring == "short_ends" and at_end else first.l
            shape = Shape(first.model, first.w_finger, l, first.fingers)
            body = first.nets["b"]
            if spot.column == 0:
                toward = "left"
            elif spot.column == last_column:
                toward = "right"
            else:
                toward = "down" if spot.row == 0 else "up"
            placed.append(Unit(f"DUM_{'_'.join(array.devices)}_r{spot.row}c{spot.column}", None, shape,
                               {"d": body, "g": body, "s": body, "b": body}, row=spot.row, column=spot.column,
                               toward=toward))
            continue
        device = sizes.device(array.cell, letters[spot.device])
        shape = Shape(device.model, device.w_finger, device.l, device.fingers)
        placed.append(Unit(f"{device.name}_r{spot.row}c{spot.column}", device.name, shape, dict(device.nets),
                           row=spot.row, column=spot.column))
    return placed


def _gap(kind: str) -> float:
    # a pfet's bounding box is its own nwell, so the gaps are kept between the diffusions and gates
    return UNIT_GAP - (2 * rules.generator("pfet_well_side") if kind == PFET else 0.0)


def _ring_gap(kind: str) -> float:
    return RING_GAP - (rules.generator("pfet_well_side") if kind == PFET else 0.0)


def _grid_rows(units: list[Unit]) -> list[list[Unit]]:
    gap = _gap(units[0].shape.model)
    columns = sorted({unit.column for unit in units})
    widths = {column: max(unit.shape.breadth for unit in units if unit.column == column) for column in columns}
    x = 0.0
    for column in columns:
        for unit in units:
            if unit.column == column:
                unit.x = x
        x += widths[column] + gap
    return [[unit for unit in units if unit.row == row] for row in sorted({unit.row for unit in units})]


def _shelf_rows(units: list[Unit], room: float) -> list[list[Unit]]:
    gap = _gap(units[0].shape.model)
    rows, x = [[]], 0.0
    for unit in units:
        if rows[-1] and x + unit.shape.breadth > room + 1e-9:
            rows.append([])
            x = 0.0
        unit.x = x
        unit.row = len(rows) - 1
        rows[-1].append(unit)
        x += unit.shape.breadth + gap
    return rows


def _beyond_ring(kind: str) -> float:
    # the nwell around a pfet ring, or the implant that the GDS grows around a p tap ring
    return rules.kit("diff/tap.10") if kind == PFET else rules.kit("psd.5b")


def _inner_room(limit: float, kind: str) -> float:
    return limit - 2 * (_ring_gap(kind) + RING_WIDTH + _beyond_ring(kind))


# routing within a band

def _assign(row: list[Unit]) -> dict[tuple[str, str, int], float]:
    """A track height for each terminal of a row: the terminals of one net share as few tracks as
    their reaches allow, and the tracks keep the metal 2 spacing."""
    reaches: dict[str, list[tuple[float, float, tuple[str, str, int]]]] = {}
    for unit in row:
        if unit.device is None:
            continue
        for net, kind, index in unit.terminals():
            low, high = unit.reach(kind, index)
            reaches.setdefault(net, []).append((low, high, (unit.name, kind, index)))

    # the fewest heights that meet every reach of a net, each taken as far down as it can go
    demands = []
    for net, found in reaches.items():
        group, bounds = [], [-math.inf, math.inf]
        for low, high, terminal in sorted(found, key=lambda item: (item[1], item[0])):
            if group and low > bounds[1]:
                demands.append((net, bounds[0], bounds[1], group))
                group, bounds = [], [-math.inf, math.inf]
            group.append(terminal)
            bounds = [max(bounds[0], low), min(bounds[1], high)]
        demands.append((net, bounds[0], bounds[1], group))

    top = max(unit.y + unit.shape.length for unit in row)
    base = min(unit.y for unit in row) + TRACK_HALF
    inside = int(math.floor((top - TRACK_HALF - base) / TRACK_PITCH + 1e-9))
    taken: set[int] = set()
    chosen = {}
    for net, low, high, group in sorted(demands, key=lambda item: (item[2], item[1], item[0])):
        slot = None
        for index in range(0, inside + 1):
            y = base + index * TRACK_PITCH
            if index not in taken and low - 1e-9 <= y <= high + 1e-9:
                slot = index
                break
        if slot is None and high == math.inf:
            index = inside + 1
            while index in taken or base + index * TRACK_PITCH < low - 1e-9:
                index += 1
            slot = index
        if slot is None and low == -math.inf:
            index = -1
            while index in taken or base + index * TRACK_PITCH > high + 1e-9:
                index -= 1
            slot = index
        if slot is None:
            raise LayoutError(f"net {net} finds no free track that its terminals in one row can reach")
        taken.add(slot)
        for terminal in group:
            chosen[terminal] = (net, base + slot * TRACK_PITCH)
    return chosen


def _stub(unit: Unit, kind: str, index: int, y: float) -> tuple[float, float, float, float]:
    if kind == "gate":
        x0, x1 = unit.pad_x
        y0, y1 = unit.pad_y
    else:
        middle = sum(unit.stripe_x) / 2
        x0, x1 = middle - STUB_HALF, middle + STUB_HALF
        y0 = y1 = unit.stripe_y(index)
        y0, y1 = y0 - STRIPE_HALF, y1 + STRIPE_HALF
    return x0, min(y0, y - TRACK_HALF), x1, max(y1, y + TRACK_HALF)


def _check_stubs(unit: Unit, stubs: list[tuple[str, float, float, float, float]]):
    """The stubs of one unit's stripes share its column, so no two may come closer than the metal 1 spacing."""
    column = [stub for stub in stubs if stub[0] != "gate"]
    for index, first in enumerate(column):
        for second in column[index + 1:]:
            gap = max(second[2] - first[4], first[2] - second[4])
            if gap < M1_SPACE - 1e-9:
                raise LayoutError(f"unit {unit.name}: the stubs of two stripes come {gap:.3f} um apart, "
                                  f"under the {M1_SPACE:g} um of met1.2")


def _swap_halves(chosen: dict, halves: dict[str, str]) -> dict:
    """The two halves' tracks trade heights, so that over two rows each half has the other's neighbours."""
    heights: dict[str, list[float]] = {}
    for net, y in chosen.values():
        heights.setdefault(net, [])
        if y not in heights[net]:
            heights[net].append(y)
    moved = {}
    for first, second in halves.items():
        one, other = sorted(heights.get(first, [])), sorted(heights.get(second, []))
        if one and len(one) == len(other):
            moved.update({(first, a): b for a, b in zip(one, other)})
            moved.update({(second, b): a for a, b in zip(one, other)})
    return {terminal: (net, moved.get((net, y), y)) for terminal, (net, y) in chosen.items()}


def _route_rows(band: Band, gap: float, uniform: bool, halves: dict[str, str]):
    """Rows stacked bottom up, the unit gap clear of the units and tracks beneath. The rows of a matched
    array keep one edge-to-edge spacing, so its dummy ring stands at the array's own spacing, and its
    halves trade track heights from one active row to the next."""
    planned = []
    active = 0
    for row in band.rows:
        for unit in row:
            unit.y = 0.0
        chosen = _assign(row) if any(unit.device for unit in row) else {}
        if chosen and uniform:
            if active % 2:
                chosen = _swap_halves(chosen, halves)
            active += 1
        top = max(unit.shape.length for unit in row)
        below = max([0.0] + [TRACK_HALF - y for _, y in chosen.values()])
        above = max([0.0] + [y + TRACK_HALF - top for _, y in chosen.values()])
        planned.append((row, chosen, top, below, above))
    spacings = [gap + planned[index - 1][4] + planned[index][3] for index in range(1, len(planned))]
    if uniform and spacings:
        spacings = [max(spacings)] * len(spacings)

    edge = 0.0
    for number, (row, chosen, top, below, above) in enumerate(planned):
        shift = edge if number == 0 else edge + spacings[number - 1]
        for unit in row:
            unit.y = snap(shift)
        chosen = {terminal: (net, snap(y + shift)) for terminal, (net, y) in chosen.items()}
        tracks = {}
        for net, y in sorted(set(chosen.values()), key=lambda item: item[1]):
            tracks[(net, y)] = Track(net, y, math.inf, -math.inf)
            band.tracks.append(tracks[(net, y)])
        for unit in row:
            if unit.device is None:
                continue
            stubs = []
            for net, kind, index in unit.terminals():
                _, y = chosen[(unit.name, kind, index)]
                x0, y0, x1, y1 = _stub(unit, kind, index, y)
                stubs.append((kind, x0, y0, x1, y1))
                band.stubs.append((net, x0, y0, x1, y1))
                middle = (x0 + x1) / 2
                band.vias.append((middle, y))
                track = tracks[(net, y)]
                track.x0, track.x1 = min(track.x0, middle), max(track.x1, middle)
            _check_stubs(unit, stubs)
        edge = shift + top


def _close_ring(band: Band):
    gap = _ring_gap(band.kind)
    x0 = min(unit.x for unit in band.units) - gap - RING_WIDTH
    x1 = max(unit.x + unit.shape.breadth for unit in band.units) + gap + RING_WIDTH
    low = min([unit.y for unit in band.units] + [track.y - TRACK_HALF - 0.3 for track in band.tracks])
    high = max([unit.y + unit.shape.length for unit in band.units] + [track.y + TRACK_HALF + 0.3 for track in band.tracks])
    band.ring = (snap(x0), snap(low - gap - RING_WIDTH), snap(x1), snap(high + gap + RING_WIDTH))


def _move(band: Band, dx: float, dy: float):
    for unit in band.units:
        unit.x, unit.y = snap(unit.x + dx), snap(unit.y + dy)
    for track in band.tracks:
        track.y = snap(track.y + dy)
        track.x0, track.x1 = track.x0 + dx, track.x1 + dx
    band.stubs = [(net, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for net, x0, y0, x1, y1 in band.stubs]
    band.vias = [(x + dx, y + dy) for x, y in band.vias]
    x0, y0, x1, y1 = band.ring
    band.ring = (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))


# links between the tracks, one metal 3 line for each net

def _links(bands: list[Band], ports: list[str], outline: tuple[float, float, float, float],
           halves: dict[str, str]) -> dict:
    """One metal 3 link for each net. The slots stand symmetric about the cell's centre line: the rails and
    shared nets take the middle ones, and the two halves of a matched array take mirrored slots, so that each
    half's link crosses what its partner's crosses."""
    spans: dict[str, list[float]] = {}
    for band in bands:
        for track in band.tracks:
            span = spans.setdefault(track.net, [math.inf, -math.inf])
            span[0], span[1] = min(span[0], track.y), max(span[1], track.y)
    rings: dict[str, list[Band]] = {}
    for band in bands:
        rings.setdefault(band.body, []).append(band)
    for body, members in rings.items():
        span = spans.setdefault(body, [math.inf, -math.inf])
        for band in members:
            x0, y0, x1, y1 = band.ring
            span[0] = min(span[0], y0 + RING_WIDTH / 2)
            span[1] = max(span[1], y1 - RING_WIDTH / 2)
    for port in ports:
        if port not in spans:
            raise LayoutError(f"port {port} has no terminal in the cell")

    x0, _, x1, _ = outline
    centre = (x0 + x1) / 2
    count = int((x1 - x0 - 2 * RING_WIDTH - 2 * LINK_HALF) / LINK_PITCH + 1e-9) + 1
    slots = [snap(centre + (index - (count - 1) / 2) * LINK_PITCH) for index in range(count)]
    used: dict[float, list[tuple[float, float]]] = {slot: [] for slot in slots}
    end = rules.choice("link_end")

    def reach(net):
        low, high = spans[net]
        return low - end, high + end

    def free(slot, net):
        low, high = reach(net)
        return all(high + rules.kit("met3.2") <= other_low or low - rules.kit("met3.2") >= other_high
                   for other_low, other_high in used[slot])

    def allowed(slot, net):
        if net not in rings:
            return True
        left = max(band.ring[0] for band in rings[net]) + RING_WIDTH
        right = min(band.ring[2] for band in rings[net]) - RING_WIDTH
        return left <= slot - LINK_HALF and slot + LINK_HALF <= right

    def take(slot, net):
        used[slot].append(reach(net))
        links[net] = (slot, *(snap(value) for value in reach(net)))

    links = {}
    middle_first = sorted(slots, key=lambda slot: (abs(slot - centre), slot))
    paired = {net: partner for net, partner in halves.items() if net in spans and partner in spans}
    shared = sorted((net for net in spans if net not in paired and net not in paired.values()),
                    key=lambda net: (net not in rings, spans[net][0], net))
    for net in shared:
        slot = next((slot for slot in middle_first if allowed(slot, net) and free(slot, net)), None)
        if slot is None:
            raise LayoutError(f"no room across the cell for the metal 3 link of net {net}")
        take(slot, net)
    for first, second in sorted(paired.items()):
        for slot in middle_first:
            image = snap(2 * centre - slot)
            if slot < centre and image in used and free(slot, first) and free(image, second):
                take(slot, first)
                take(image, second)
                break
        else:
            raise LayoutError(f"no room across the cell for mirrored links of nets {first} and {second}")
    return links


# the cells

def _bands(sizes: SizesFile, chosen: CellPlan, limit: float) -> list[Band]:
    cell = chosen.sizes_cell
    devices = [device for device in sizes.devices if device.cell == cell]
    if chosen.devices:
        named = {device.name: device for device in devices}
        missing = [name for name in chosen.devices if name not in named]
        if missing:
            raise LayoutError(f"{sizes.source}: no device {', '.join(missing)} in cell {cell}")
        devices = [named[name] for name in chosen.devices]
    if not devices:
        raise LayoutError(f"{sizes.source}: no device in cell {cell}")
    for device in devices:
        _check_device(device, str(sizes.source))
    names = {device.name for device in devices}

    bands = []
    for array in (array for array in sizes.arrays if array.cell == cell):
        if not set(array.devices) <= names:
            continue
        units = _array_units(sizes, array)
        kind = units[0].shape.model
        rows = _grid_rows(units)
        bands.append(Band(kind, f"array {' '.join(array.devices)}", units, rows))
        names -= set(array.devices)

    for kind in (NFET, PFET):
        loose = [device for device in devices if device.name in names and device.model == kind]
        if not loose:
            continue
        units = []
        for device in loose:
            shape = Shape(device.model, device.w_finger, device.l, device.fingers)
            for index in range(device.units):
                suffix = f"_{index}" if device.units > 1 else ""
                units.append(Unit(f"{device.name}{suffix}", device.name, shape, dict(device.nets)))
        rows = _shelf_rows(units, _inner_room(limit, kind))
        bands.append(Band(kind, f"devices {' '.join(device.name for device in loose)}", units, rows))

    for band in bands:
        widest = max(unit.x + unit.shape.breadth for unit in band.units)
        if widest > _inner_room(limit, band.kind) + 1e-9:
            raise LayoutError(f"{chosen.name}: {band.name} would be {widest + limit - _inner_room(limit, band.kind):.2f} um "
                              f"wide with its tap ring, over the {limit:g} um inside the strip's rails")
        _route_rows(band, _gap(band.kind), band.name.startswith("array"), mirror_of_cell(sizes, cell))
        _close_ring(band)
    return bands


def plan(sizes: SizesFile, chosen: CellPlan, limit: float) -> Plan:
    capacitors = [capacitor for capacitor in sizes.capacitors if capacitor.cell == chosen.sizes_cell]
    if capacitors:
        return _capacitor_plan(sizes, chosen, capacitors, limit)
    bands = _bands(sizes, chosen, limit)

    # bands bottom up, centred across the strip, a band channel apart
    y = 0.0
    for band in bands:
        x0, y0, x1, y1 = band.outer
        _move(band, -(x0 + x1) / 2, y - y0)
        y = band.outer[3] + area.band_channel()
    x0 = min(band.outer[0] for band in bands)
    x1 = max(band.outer[2] for band in bands)
    y1 = max(band.outer[3] for band in bands)
    outline = (snap(x0), 0.0, snap(x1), snap(y1))
    width = x1 - x0
    if width > limit + 1e-9:
        raise LayoutError(f"{chosen.name}: {width:.2f} um wide, over the {limit:g} um inside the strip's rails")
    links = _links(bands, list(chosen.ports), outline, mirror_of_cell(sizes, chosen.sizes_cell))
    for band in bands:
        for track in band.tracks:
            x = links[track.net][0]
            track.x0 = min(track.x0, x) - LINK_HALF - 0.1
            track.x1 = max(track.x1, x) + LINK_HALF + 0.1
    return Plan(chosen.name, list(chosen.ports), bands, links, width, outline, sizes.source.as_posix())


def _capacitor_plan(sizes, chosen, capacitors, limit) -> Plan:
    if len(capacitors) != 1 or capacitors[0].multiplier != 1:
        raise LayoutError(f"{sizes.source}: cell {chosen.sizes_cell} draws one capacitor")
    capacitor = capacitors[0]
    if capacitor.model != MIM:
        raise LayoutError(f"{sizes.source}: capacitor {capacitor.name} is a {capacitor.model}, not {MIM}")
    # turned, so that the generator's bottom-plate strip lies along the strip
    across = capacitor.l + 2 * rules.generator("mim_plate_margin")
    along = capacitor.w + 2 * rules.generator("mim_plate_margin") + rules.generator("mim_contact_strip")
    if across > limit + 1e-9:
        raise LayoutError(f"{chosen.name}: {across:.2f} um wide, over the {limit:g} um inside the strip's rails")
    outline = (snap(-across / 2), 0.0, snap(across / 2), snap(along))
    return Plan(chosen.name, list(chosen.ports), [], {}, across, outline, sizes.source.as_posix(), capacitor)


# the Magic script

def _via1(out: Script, x: float, y: float, upright: bool = True):
    wide, narrow = 0.32, 0.26
    mx, my = (narrow, wide) if upright else (wide, narrow)
    out.paint("m1", x - mx / 2, y - my / 2, x + mx / 2, y + my / 2)
    out.paint("m2", x - wide / 2, y - narrow / 2, x + wide / 2, y + narrow / 2)
    out.paint("via1", x - narrow / 2, y - narrow / 2, x + narrow / 2, y + narrow / 2)


def _via2(out: Script, x: float, y: float):
    out.paint("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)


def _turned(out: Script, unit: Unit):
    """The generator draws L along x; turning by 90 degrees and flipping puts L along the strip."""
    shape = unit.shape
    out.box(unit.x, unit.y, unit.x, unit.y)
    out.lines.append(
        f"magic::gencell sky130::{shape.model} {unit.name} w {shape.w:g} l {shape.l:g} nf {shape.fingers} m 1 "
        "guard 0 topc 0 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100")
    out.lines += [f"select cell {unit.name}", "clockwise 270", "sideways"]


def _ring(out: Script, band: Band):
    x0, y0, x1, y1 = band.ring
    segments = [(x0, y0, x1, y0 + RING_WIDTH), (x0, y1 - RING_WIDTH, x1, y1),
                (x0, y0, x0 + RING_WIDTH, y1), (x1 - RING_WIDTH, y0, x1, y1)]
    tap, contact = ("nsd", "nsc") if band.kind == PFET else ("psd", "psc")
    inset, contact_inset = 0.02, 0.13
    for sx0, sy0, sx1, sy1 in segments:
        out.paint(tap, sx0, sy0, sx1, sy1)
        out.paint("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
        out.paint("m1", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
    for sx0, sy0, sx1, sy1 in segments:
        out.paint(contact, sx0 + contact_inset, sy0 + contact_inset, sx1 - contact_inset, sy1 - contact_inset)
        out.paint("mcon", sx0 + contact_inset, sy0 + contact_inset, sx1 - contact_inset, sy1 - contact_inset)
    if band.kind == PFET:
        out.paint("nwell", *band.outer)


def _dummy_tie(out: Script, band: Band, unit: Unit):
    x0, y0, x1, y1 = unit.box
    rx0, ry0, rx1, ry1 = band.ring
    if unit.toward == "left":
        x0 = rx0 + RING_WIDTH / 2
    elif unit.toward == "right":
        x1 = rx1 - RING_WIDTH / 2
    elif unit.toward == "down":
        y0 = ry0 + RING_WIDTH / 2
    else:
        y1 = ry1 - RING_WIDTH / 2
    out.paint("m1", x0, y0, x1, y1)


def script(found: Plan) -> str:
    out = Script()
    out.lines += [
        f"# generated by kotta-sizer cell from {found.source} and {FLOORPLAN.as_posix()}",
        "drc off",
        "snap internal",
        f"load {found.cell} -silent",
        "cellname delete (UNNAMED)",
    ]
    if found.capacitor:
        return _capacitor_script(out, found)

    for band in found.bands:
        out.comment(f"{band.name}: units")
        for unit in band.units:
            _turned(out, unit)
        out.comment(f"{band.name}: tap ring")
        _ring(out, band)
        out.comment(f"{band.name}: dummies tied to {band.body}")
        for unit in band.units:
            if unit.device is None:
                _dummy_tie(out, band, unit)
        out.comment(f"{band.name}: gate pads joined along the fingers")
        for unit in band.units:
            if unit.device and unit.shape.fingers > 1:
                out.paint("m1", unit.pad_x[0], unit.pad_y[0], unit.pad_x[1], unit.pad_y[1])
        out.comment(f"{band.name}: stubs and tracks")
        for net, x0, y0, x1, y1 in band.stubs:
            out.paint("m1", x0, y0, x1, y1)
        for track in band.tracks:
            out.paint("m2", track.x0, track.y - TRACK_HALF, track.x1, track.y + TRACK_HALF)
        for x, y in band.vias:
            _via1(out, x, y)

    out.comment("links")
    for net, (x, low, high) in found.links.items():
        out.paint("m3", x - LINK_HALF, low, x + LINK_HALF, high)
    for band in found.bands:
        for track in band.tracks:
            _via2(out, found.links[track.net][0], track.y)
        x = found.links[band.body][0]
        for y in (band.ring[1] + RING_WIDTH / 2, band.ring[3] - RING_WIDTH / 2):
            _via1(out, x, y, upright=False)
            pad = rules.choice("ring_via_pad") / 2
            out.paint("m2", x - pad, y - pad, x + pad, y + pad)
            _via2(out, x, y)

    out.comment("ports and inner nets")
    for net, (x, low, high) in found.links.items():
        out.label(net, "m3", x, snap((low + high) / 2))
    out.lines += ["", "select top cell", ""]
    return "\n".join(out.lines)


def _capacitor_script(out: Script, found: Plan) -> str:
    capacitor = found.capacitor
    x0, y0, x1, y1 = found.outline
    out.comment("capacitor, turned")
    out.box(x0, y0, x0, y0)
    out.lines.append(f"magic::gencell sky130::{capacitor.model} {capacitor.name} w {capacitor.w:g} "
                     f"l {capacitor.l:g} nx 1 ny 1")
    out.lines += [f"select cell {capacitor.name}", "clockwise 270", "sideways"]
    top, bottom = capacitor.nets["top"], capacitor.nets["bot"]
    margin = rules.generator("mim_plate_margin")
    out.comment("ports: the top plate on metal 4 over the capacitor, the bottom plate on its metal 3 margin")
    middle, centre = (x0 + x1) / 2, y0 + margin + capacitor.w / 2
    out.paint("m4", middle - 0.5, centre - 0.5, middle + 0.5, centre + 0.5)
    out.label(top, "m4", middle, centre)
    out.paint("m3", x0 + margin, y0, x1 - margin, y0 + margin)
    out.label(bottom, "m3", middle, y0 + margin / 2)
    out.lines += ["", "select top cell", ""]
    return "\n".join(out.lines)


# the abstract

def abstract(found: Plan) -> dict:
    pins = {}
    if found.capacitor:
        x0, y0, x1, y1 = found.outline
        margin = rules.generator("mim_plate_margin")
        pins[found.capacitor.nets["top"]] = [["m4", x0 + margin, y0 + margin, x1 - margin, y0 + margin + found.capacitor.w]]
        pins[found.capacitor.nets["bot"]] = [["m3", x0, y0, x1, y0 + margin]]
    for net, (x, low, high) in found.links.items():
        if net in found.ports:
            pins[net] = [["m3", snap(x - LINK_HALF), low, snap(x + LINK_HALF), high]]
    return {
        "cell": found.cell,
        "generated": f"by kotta-sizer cell from {found.source}",
        "outline": list(found.outline),
        "width_um": round(found.width, 3),
        "height_um": round(found.outline[3] - found.outline[1], 3),
        "pins": {net: pins[net] for net in found.ports},
    }


# the schematic of a cell that the slice's netlist does not hold as a subcircuit

def schematic(sizes: SizesFile, chosen: CellPlan) -> str:
    named = {device.name: device for device in sizes.devices if device.cell == chosen.sizes_cell}
    lines = [f"* generated by kotta-sizer cell from {sizes.source.as_posix()} and {FLOORPLAN.as_posix()}",
             f".subckt {chosen.name} {' '.join(chosen.ports)}"]
    for name in chosen.devices:
        device = named[name]
        for instance in device.instances:
            nets = device.nets
            lines.append(f"X{instance} {nets['d']} {nets['g']} {nets['s']} {nets['b']} {device.model} "
                         f"L={device.l:g} W={device.w_finger:g} nf=1")
    lines += [".ends", ""]
    return "\n".join(lines)


def limit(limits: Path = LIMITS) -> float:
    strip, _ = area.strip_limits(limits)
    return area.usable_width(strip)


def write(name: str, tcl: Path, abstract_path: Path, sizes_path: Path = SIZES, floor: Path = FLOORPLAN,
          limits: Path = LIMITS) -> Plan:
    try:
        sizes = read(sizes_path)
    except SizesError as error:
        raise LayoutError(str(error)) from None
    chosen = cell_plan(name, floor)
    found = plan(sizes, chosen, limit(limits))
    _renew(tcl, script(found))
    _renew(abstract_path, json.dumps(abstract(found), indent=1) + "\n")
    if chosen.schematic:
        _renew(Path(chosen.schematic), schematic(sizes, chosen))
    return found


def _renew(path: Path, text: str):
    # an unchanged file keeps its time, so make does not redraw the GDS behind it
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
