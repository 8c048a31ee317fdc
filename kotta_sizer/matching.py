import json
import math
import statistics
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

from kotta_sizer import files, rules
from kotta_sizer.sizes import Array, Device, SizesFile

# the kit's manufacturing grid, in the nm of the GDS database unit
GRID_NM = 5
# the fingers of one unit stand this far apart edge to edge, sharing the diffusion stripe between them
FINGER_GAP_NM = round(2 * rules.generator("gate_to_diffcont") * 1000)
# along an axis with one line of units there is no spacing inside the array to hold a dummy to, so a
# unit counts as the ring there when its gate edge lies within this of the array's
RING_REACH_NM = 3000
# a verdict names this many items of one fault and counts the rest
SHOWN = 3
KINDS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
FIELDS = {"kind": str, "gate": str, "source_drain": list, "x": (int, float), "y": (int, float),
          "w": (int, float), "l": (int, float)}


class MatchingError(ValueError):
    pass


class _Placed:
    @property
    def place(self) -> str:
        return f"({self.x / 1000:.3f}, {self.y / 1000:.3f}) um"


@dataclass(frozen=True)
class Finger(_Placed):
    number: int
    kind: str
    gate: str
    sides: tuple
    x: int
    y: int
    w: int
    l: int
    rotation: int | None


@dataclass(frozen=True)
class Unit(_Placed):
    number: int
    kind: str
    gate: str
    # the nets along the channel from its lower end, one more than the fingers
    sides: tuple
    # the mean of the fingers' centres
    x: float
    y: float
    # the outline, across the channel the widest finger and along it from the first gate edge to the last
    w: float
    l: float
    rotation: int | None
    fingers: tuple


@dataclass(frozen=True)
class Line:
    rule: str
    array: str
    held: bool | None
    text: str

    def __str__(self):
        verdict = {True: "pass", False: "FAIL", None: "info"}[self.held]
        return f"{verdict} {self.rule} {self.array}: {self.text}"


def _nm(value: float) -> int:
    return round(value * 1000)


def _um(value) -> str:
    return f"{float(value) / 1000:.3f}"


def _joined(names: list[str]) -> str:
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else names[0]


def _first(names: list[str]) -> str:
    if len(names) > SHOWN:
        return f"{', '.join(names[:SHOWN])} and {len(names) - SHOWN} more"
    return _joined(names)


def _told(faults: dict) -> str:
    # faults maps the sentence for several items, with {count} and {names}, to the (name, sentence for
    # one item) of each item, so that a fault shared by many takes one count and the first few names
    sentences = []
    for several, items in faults.items():
        names = list(dict.fromkeys(name for name, _ in items))
        if len(names) == 1:
            sentences.append(items[0][1])
        else:
            sentences.append(several.format(count=len(names), names=_first(names)))
    return "; ".join(sentences)


# reading

def read(path: str | Path) -> dict:
    path = Path(path)
    text = files.read_text(path, "position file", MatchingError, "; make positions writes it")
    if not text.strip():
        raise MatchingError(f"{path}: position file is empty")
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise MatchingError(f"{path}: position file is not readable as JSON ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str) \
            or not isinstance(record.get("devices"), list):
        raise MatchingError(f"{path}: position file holds no cell name and devices list")
    return record


def transistors(record: dict) -> list[Finger]:
    found = []
    for number, entry in enumerate(record["devices"], start=1):
        where = f"device {number} of {record['cell']}"
        if not isinstance(entry, dict):
            raise MatchingError(f"{where} is not a table")
        for key, kind in FIELDS.items():
            if key not in entry:
                raise MatchingError(f"{where}: missing key {key!r}")
            if isinstance(entry[key], bool) or not isinstance(entry[key], kind):
                raise MatchingError(f"{where}: {key} = {entry[key]!r} is of the wrong type")
        sides = entry["source_drain"]
        if len(sides) != 2 or not all(side is None or isinstance(side, str) for side in sides):
            raise MatchingError(f"{where}: source_drain must name the nets on both sides of the gate")
        rotation = entry.get("rotation")
        if rotation not in (0, 90, None):
            raise MatchingError(f"{where}: rotation = {rotation!r} is neither 0 nor 90")
        if entry["kind"] not in KINDS.values():
            raise MatchingError(f"{where}: kind {entry['kind']!r} is neither nfet nor pfet")
        found.append(Finger(number, entry["kind"], entry["gate"], tuple(sides), _nm(entry["x"]), _nm(entry["y"]),
                            _nm(entry["w"]), _nm(entry["l"]), rotation))
    return found


# fingers into units

def _along(finger: Finger) -> tuple[int, int]:
    # the centre along the channel and across it; rotation 0 puts the channel along x
    return (finger.x, finger.y) if finger.rotation == 0 else (finger.y, finger.x)


def _follows(first: Finger, second: Finger) -> bool:
    alike = (first.kind, first.gate, first.rotation) == (second.kind, second.gate, second.rotation)
    if not alike or first.rotation is None:
        return False
    (start, across), (end, beside) = _along(first), _along(second)
    gap = end - start - (first.l + second.l) / 2
    return (abs(beside - across) <= GRID_NM and abs(gap - FINGER_GAP_NM) <= GRID_NM
            and first.sides[1] is not None and first.sides[1] == second.sides[0])


def _mean(values: list[int]) -> float:
    total, count = sum(values), len(values)
    return total // count if total % count == 0 else total / count


def _unit(chain: list[Finger]) -> Unit:
    first, last = chain[0], chain[-1]
    if len(chain) == 1:
        return Unit(first.number, first.kind, first.gate, first.sides, first.x, first.y, first.w, first.l,
                    first.rotation, (first,))
    sides = (first.sides[0],) + tuple(finger.sides[1] for finger in chain)
    length = _along(last)[0] - _along(first)[0] + (first.l + last.l) / 2
    return Unit(first.number, first.kind, first.gate, sides, _mean([finger.x for finger in chain]),
                _mean([finger.y for finger in chain]), max(finger.w for finger in chain), length, first.rotation,
                tuple(chain))


def units(found: list[Finger]) -> list[Unit]:
    # a finger and the next one along its channel with the same gate, at the shared stripe's gap and with the
    # same net on that stripe, are two fingers of one unit
    ordered = sorted(found, key=lambda finger: (_along(finger)[0], finger.number))
    following, taken = {}, set()
    for finger in ordered:
        after = [other for other in ordered if other.number not in taken and _follows(finger, other)]
        if after:
            chosen = min(after, key=lambda other: abs(_along(other)[1] - _along(finger)[1]))
            following[finger.number] = chosen
            taken.add(chosen.number)

    grouped = []
    for finger in found:
        if finger.number in taken:
            continue
        chain = [finger]
        while chain[-1].number in following:
            chain.append(following[chain[-1].number])
        grouped.append(_unit(chain))
    return grouped


def _count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _sequence(roles: tuple) -> str:
    return "-".join(roles)


# which unit is which

def _is_unit_of(unit: Unit, device: Device) -> bool:
    terminals = sorted((device.nets["d"], device.nets["s"]))
    return (unit.kind == KINDS[device.model] and unit.gate == device.nets["g"]
            and all(sorted(side or "" for side in finger.sides) == terminals for finger in unit.fingers))


def _assign(found: list[Unit], devices: list[Device]) -> dict:
    owners = {}
    for unit in found:
        owner = next((device for device in devices if _is_unit_of(unit, device)), None)
        if owner is not None:
            owners[unit.number] = (owner.cell, owner.name)
    return owners


def _stray(unit: Unit, devices: list[Device], source: Path) -> MatchingError:
    gated = next((device for device in devices
                  if (KINDS[device.model], device.nets["g"]) == (unit.kind, unit.gate)), None)
    if gated is not None and len(unit.fingers) > 1:
        return MatchingError(f"unit at {unit.place} has the gate of {gated.name} ({unit.gate}) but diffusions on "
                             f"{_joined([str(side) for side in unit.sides])} along its channel, and stands at no "
                             f"place of a dummy ring")
    if gated is not None:
        return MatchingError(f"unit at {unit.place} has the gate of {gated.name} ({unit.gate}) but source and drain "
                             f"on {unit.sides[0]} and {unit.sides[1]}, and stands at no place of a dummy ring")
    return MatchingError(f"unit at {unit.place} ({unit.kind}, gate on {unit.gate}) belongs to no array "
                         f"and to no device of {source}")


# the grid of an array

@dataclass
class Grid:
    rotation: int
    columns: list[float]
    rows: list[float]
    places: dict


def _lines(values: list[int], gap: int) -> list[float]:
    ordered = sorted(values)
    groups = [[ordered[0]]]
    for value in ordered[1:]:
        if value - groups[-1][-1] > gap:
            groups.append([])
        groups[-1].append(value)
    return [sum(group) / len(group) for group in groups]


def _nearest(value: float, lines: list[float]) -> int:
    return min(range(len(lines)), key=lambda index: abs(lines[index] - value))


def _grid(active: list[Unit], w: int, l: int) -> Grid:
    rotation = Counter(unit.rotation for unit in active).most_common(1)[0][0]
    size_x, size_y = (l, w) if rotation == 0 else (w, l)
    columns = _lines([unit.x for unit in active], size_x // 2)
    rows = _lines([unit.y for unit in active], size_y // 2)
    places = {}
    for unit in active:
        place = (_nearest(unit.y, rows), _nearest(unit.x, columns))
        if place in places:
            raise MatchingError(f"units at {places[place].place} and {unit.place} share one place of the grid")
        places[place] = unit
    return Grid(rotation, columns, rows, places)


def _size(unit: Unit, axis: str, rotation: int) -> int:
    # rotation 0 puts the channel length along x
    return unit.l if (axis == "x") == (rotation == 0) else unit.w


def _extent(w: int, l: int, axis: str, rotation: int) -> int:
    return l if (axis == "x") == (rotation == 0) else w


def _gap(first: Unit, second: Unit, axis: str, grid: Grid) -> int:
    distance = abs(second.x - first.x) if axis == "x" else abs(second.y - first.y)
    return distance - (_size(first, axis, grid.rotation) + _size(second, axis, grid.rotation)) / 2


def _neighbours(grid: Grid, axis: str, odd: set) -> list[tuple[Unit, Unit]]:
    # a unit of another size than its device's would move the spacing found, so its pairs are left
    # out unless no other pair is left along the axis
    step_row, step_column = (0, 1) if axis == "x" else (1, 0)
    pairs = [(unit, grid.places[(row + step_row, column + step_column)])
             for (row, column), unit in grid.places.items() if (row + step_row, column + step_column) in grid.places]
    return [pair for pair in pairs if not {pair[0].number, pair[1].number} & odd] or pairs


def _internal_gaps(grid: Grid, odd: set = frozenset()) -> dict:
    gaps = {}
    for axis in ("x", "y"):
        found = [_gap(unit, other, axis, grid) for unit, other in _neighbours(grid, axis, odd)]
        gaps[axis] = statistics.median(found) if found else None
    return gaps


def _pitches(grid: Grid, odd: set) -> dict:
    pitches = {}
    for axis in ("x", "y"):
        found = [abs(getattr(other, axis) - getattr(unit, axis)) for unit, other in _neighbours(grid, axis, odd)]
        pitches[axis] = statistics.median(found) if found else None
    return pitches


# rules

def _centroid(members: list[Unit]) -> tuple[Fraction, Fraction]:
    count = len(members)
    return (Fraction(sum(Fraction(unit.x) for unit in members), count),
            Fraction(sum(Fraction(unit.y) for unit in members), count))


def centroids(name: str, active: dict) -> Line:
    points = {device: _centroid(members) for device, members in active.items()}
    worst, apart = None, None
    for first, second in combinations(points, 2):
        dx = points[second][0] - points[first][0]
        dy = points[second][1] - points[first][1]
        if apart is None or math.hypot(dx, dy) > math.hypot(*apart):
            worst, apart = (first, second), (dx, dy)
    first, second = worst
    dx, dy = apart
    where = ", ".join(f"{device} at ({_um(x)}, {_um(y)}) um" for device, (x, y) in points.items())
    if abs(dx) <= GRID_NM and abs(dy) <= GRID_NM:
        return Line("centroids", name, True, f"{where}; they coincide within one grid step ({GRID_NM} nm)")
    return Line("centroids", name, False,
                f"off-centre, {second} lies {_um(dx)} um in x and {_um(dy)} um in y from {first} "
                f"(distance {_um(math.hypot(dx, dy))} um); {where}")


def one_dimensional(name: str, array: Array, active: dict, grid: Grid) -> Line:
    if array.pattern != "ABBA":
        return Line("one-dimensional", name, None, f"not judged, {array.pattern} is not the one-row ABBA")
    axis = "x" if len(grid.columns) > 1 else "y"
    if len(array.devices) != 2:
        return Line("one-dimensional", name, False, f"ABBA places two devices, not {len(array.devices)}")
    first, second = (active[device] for device in array.devices)
    if len(first) != 2 or len(second) != 2 or min(len(grid.rows), len(grid.columns)) != 1:
        return Line("one-dimensional", name, False, f"ABBA needs one row of two units each, found "
                                                    f"{len(first)} and {len(second)} in {len(grid.rows)} rows")
    outer = sum(getattr(unit, axis) for unit in first)
    inner = sum(getattr(unit, axis) for unit in second)
    sums = f"{axis}1 + {axis}4 = {_um(outer)} um, {axis}2 + {axis}3 = {_um(inner)} um"
    if abs(outer - inner) <= GRID_NM:
        return Line("one-dimensional", name, True, f"{sums}, equal within one grid step")
    return Line("one-dimensional", name, False, f"{sums}, {_um(abs(outer - inner))} um apart")


def orientation(name: str, active: dict, nets: dict) -> Line:
    def facing(device, unit):
        return unit.rotation, tuple("source" if side == nets[device]["s"] else "drain" for side in unit.sides)

    every = [(device, unit) for device, members in active.items() for unit in members]
    counts = {}
    for device, unit in every:
        counts[facing(device, unit)] = counts.get(facing(device, unit), 0) + 1
    rotation, order = max(counts, key=counts.get)

    faults = {}
    for device, unit in every:
        turned, first = facing(device, unit)
        label = f"{device} at {unit.place}"
        if turned != rotation:
            fault = (f"rotated, its channel runs along {'x' if turned == 0 else 'y'} "
                     f"against {'x' if rotation == 0 else 'y'}")
        elif first != order and len(first) == 2:
            fault = f"mirrored, with its {first[0]} first against the {order[0]} first of the others"
        elif first != order:
            fault = f"drawn {_sequence(first)} along its channel against the {_sequence(order)} of the others"
        else:
            continue
        faults.setdefault(f"{{count}} units, {{names}}, each is {fault}", []).append((label, f"{label} is {fault}"))
    if faults:
        return Line("orientation", name, False, _told(faults))
    along = f"{len(every)} units with the channel along {'x' if rotation == 0 else 'y'}"
    if len(order) == 2:
        return Line("orientation", name, True, f"{along} and the {order[0]} first")
    return Line("orientation", name, True, f"{along}, each {_sequence(order)} along it")


def moments(name: str, active: dict) -> Line:
    every = [unit for members in active.values() for unit in members]
    centre_x = sum(unit.x for unit in every) / len(every) / 1000
    centre_y = sum(unit.y for unit in every) / len(every) / 1000
    parts = []
    for device, members in active.items():
        dxs = [unit.x / 1000 - centre_x for unit in members]
        dys = [unit.y / 1000 - centre_y for unit in members]
        count = len(members)
        parts.append(f"{device} xx {sum(d * d for d in dxs) / count:.3f} yy {sum(d * d for d in dys) / count:.3f} "
                     f"xy {sum(a * b for a, b in zip(dxs, dys)) / count:.3f}")
    return Line("moments", name, None, "second moments about the array's centre in um2, " + ", ".join(parts))


def unit_sizes(name: str, active: dict, w: int, l: int, source: Path) -> Line:
    every = [(device, unit) for device, members in active.items() for unit in members]
    devices = _joined(list(active))
    size = f"W {_um(w)} um and L {_um(l)} um of {devices} in {source}"
    single = all(len(unit.fingers) == 1 for _, unit in every)
    noun = "units" if single else "fingers"
    faults = {}
    for device, unit in every:
        for finger in unit.fingers:
            label = f"{device} at {finger.place}" if single else f"{device} finger at {finger.place}"
            for quantity, found, wanted in (("W", finger.w, w), ("L", finger.l, l)):
                if abs(found - wanted) > GRID_NM:
                    several = (f"{{count}} {noun}, {{names}}, each has {quantity} {_um(found)} um against "
                               f"{_um(wanted)} um, more than {GRID_NM} nm apart")
                    one = (f"{label} has {quantity} {_um(found)} um against the {_um(wanted)} um of "
                           f"{device}, more than {GRID_NM} nm apart")
                    faults.setdefault(several, []).append((label, one))
    if faults:
        return Line("unit-size", name, False, _told(faults))
    if single:
        return Line("unit-size", name, True, f"{len(every)} units within {GRID_NM} nm of the {size}")
    counted = sum(len(unit.fingers) for _, unit in every)
    return Line("unit-size", name, True, f"{counted} fingers of {len(every)} units within {GRID_NM} nm of the {size}")


@dataclass
class Ring:
    kind: str
    dummies: dict
    missing: list
    # each place's nominal centre and the window searched around it
    windows: dict = field(default_factory=dict)
    bounds: dict = field(default_factory=dict)
    # units of the array's kind within the bounds but at none of the places
    strays: list = field(default_factory=list)


def _ring_places(grid: Grid) -> list[tuple[int, int]]:
    rows, columns = len(grid.rows), len(grid.columns)
    return [(row, column) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
            if row in (-1, rows) or column in (-1, columns)]


def _find_ring(grid: Grid, pitches: dict, candidates: list[Unit], kind: str, w: int, l: int) -> Ring:
    size = {axis: _extent(w, l, axis, grid.rotation) for axis in ("x", "y")}

    def position(index: int, lines: list[float], axis: str) -> tuple[float, float]:
        # nominal centre and the window to search, past the array's last line on that side
        if 0 <= index < len(lines):
            return lines[index], size[axis] / 2
        edge = lines[0] if index < 0 else lines[-1]
        sign = -1 if index < 0 else 1
        if pitches[axis] is None:
            return edge + sign * (size[axis] + RING_REACH_NM / 2), RING_REACH_NM / 2
        return edge + sign * pitches[axis], pitches[axis] / 2

    # a unit that stands in the ring or within one more place outside it, but at none of its places,
    # is a stray of this array; along an axis of one line the ring's own window is the bound
    bounds = {}
    for axis, lines in (("x", grid.columns), ("y", grid.rows)):
        if pitches[axis] is None:
            reach = size[axis] + RING_REACH_NM
        else:
            reach = 2.5 * pitches[axis]
        bounds[axis] = (lines[0] - reach, lines[-1] + reach)

    dummies, missing, windows = {}, [], {}
    for place in _ring_places(grid):
        row, column = place
        x, window_x = position(column, grid.columns, "x")
        y, window_y = position(row, grid.rows, "y")
        windows[place] = (x, y, window_x, window_y)
        near = [unit for unit in candidates
                if unit.kind == kind and abs(unit.x - x) < window_x and abs(unit.y - y) < window_y]
        if near:
            dummies[place] = min(near, key=lambda unit: math.hypot(unit.x - x, unit.y - y))
        else:
            missing.append((place, x, y))
    return Ring(kind, dummies, missing, windows, bounds)


def _inside(unit: Unit, bounds: dict) -> bool:
    return all(low < getattr(unit, axis) < high for axis, (low, high) in bounds.items())


def _place_name(place: tuple[int, int]) -> str:
    # counted from 0 at the ring's lower left corner
    return f"row {place[0] + 1} column {place[1] + 1}"


def dummy_ring(name: str, grid: Grid, ring: Ring, w: int, l: int, end_l: int | None, odd: set,
               fingers: int) -> Line:
    gaps = _internal_gaps(grid, odd)
    faults = {}

    def fault(several: str, label: str, one: str):
        faults.setdefault(several, []).append((label, one))

    for place, x, y in ring.missing:
        label = _place_name(place)
        fault("dummy ring incomplete, no dummy at {count} places, {names}", label,
              f"dummy ring incomplete, no dummy at {label} near ({_um(x)}, {_um(y)}) um")
    for unit in ring.strays:
        place, (x, y, window_x, window_y) = min(ring.windows.items(),
                                                key=lambda item: math.hypot(unit.x - item[1][0], unit.y - item[1][1]))
        beyond = [(f"{_um(abs(off))} um in {axis}", f"{_um(window)} um") for axis, off, window in
                  (("x", unit.x - x, window_x), ("y", unit.y - y, window_y)) if abs(off) >= window]
        if beyond:
            where = (f"{' and '.join(off for off, _ in beyond)} from {_place_name(place)} "
                     f"(window {' and '.join(window for _, window in beyond)})")
        else:
            where = f"beside the dummy at {_place_name(place)}"
        fault("{count} stray units at {names}, each at no place of the ring", unit.place,
              f"stray unit at {unit.place}, {where}")

    # the ends of the channel length are the ring's first and last column, or row when L runs along y;
    # each dummy is held to the device's size, not to a unit of the array that may itself be odd
    rows, columns = len(grid.rows), len(grid.columns)
    for place, unit in sorted(ring.dummies.items()):
        row, column = place
        at_end = column in (-1, columns) if grid.rotation == 0 else row in (-1, rows)
        allowed = {l} | ({end_l} if end_l is not None and at_end else set())
        label = f"dummy at {_place_name(place)} {unit.place}"
        if unit.rotation != grid.rotation:
            along = "another axis" if unit.rotation is None else ("x" if unit.rotation == 0 else "y")
            fault(f"{{count}} dummies at {{names}}, each is rotated, its channel runs along {along}",
                  _place_name(place), f"{label} is rotated, its channel runs along {along}")
        if len(unit.fingers) != fingers:
            differs = f"{_count(len(unit.fingers), 'finger')} against the {fingers} of each unit"
            fault(f"{{count}} dummies at {{names}}, each has {differs}", _place_name(place), f"{label} has {differs}")
        for finger in unit.fingers:
            if abs(finger.w - w) > GRID_NM:
                differs = f"W {_um(finger.w)} um against {_um(w)} um, more than {GRID_NM} nm apart"
                fault(f"{{count}} dummies at {{names}}, each has {differs}", _place_name(place),
                      f"{label} has {differs}")
            if all(abs(finger.l - value) > GRID_NM for value in allowed):
                where = " or ".join(_um(value) for value in sorted(allowed))
                differs = f"L {_um(finger.l)} um where {where} um is allowed, more than {GRID_NM} nm apart"
                fault(f"{{count}} dummies at {{names}}, each has {differs}", _place_name(place),
                      f"{label} has {differs}")

    # every neighbouring pair with a dummy in it, at the spacing found inside the array; along an axis
    # with one line of units there is none inside, so the ring's own spacings must agree instead; a pair
    # with an active unit of another size is left out, as that unit is reported by unit-size
    everything = {**grid.places, **ring.dummies}
    pairs = []
    for place, unit in sorted(everything.items()):
        for axis, (step_row, step_column) in (("x", (0, 1)), ("y", (1, 0))):
            other_place = (place[0] + step_row, place[1] + step_column)
            if other_place not in everything or (place in grid.places and other_place in grid.places):
                continue
            other = everything[other_place]
            across = abs(other.y - unit.y) if axis == "x" else abs(other.x - unit.x)
            dummy = other_place if other_place in ring.dummies else place
            sized = not {unit.number, other.number} & odd
            pairs.append((dummy, axis, _gap(unit, other, axis, grid), across, sized))
    reference = dict(gaps)
    for axis in ("x", "y"):
        found = [gap for _, along, gap, _, sized in pairs if along == axis and sized]
        if reference[axis] is None and found:
            reference[axis] = statistics.median(found)

    worst, deviation = None, -1
    for dummy, axis, gap, across, sized in pairs:
        label = _place_name(dummy)
        if across > GRID_NM:
            askew = f"{_um(across)} um out of line with its neighbour along {axis}"
            fault(f"{{count}} dummies at {{names}}, each is {askew}", label, f"dummy at {label} is {askew}")
        if not sized:
            continue
        off = abs(gap - reference[axis])
        if off > deviation:
            worst, deviation = (dummy, axis), off
        if off > GRID_NM:
            held = "inside the array" if gaps[axis] is not None else "elsewhere in the ring"
            apart = f"off pitch, {_um(gap)} um edge to edge along {axis} against {_um(reference[axis])} um {held}"
            fault(f"{{count}} dummies at {{names}}, each is {apart}", label, f"dummy at {label} is {apart}")

    if faults:
        return Line("dummy-ring", name, False, _told(faults))
    spacing = ", ".join(f"{_um(reference[axis])} um along {axis}"
                        + ("" if gaps[axis] is not None else " (one line of units, so held equal on both sides)")
                        for axis in ("x", "y") if reference[axis] is not None)
    found = f"{len(ring.dummies)} dummies, edge to edge {spacing}"
    if worst is not None:
        found += f", largest deviation {_um(deviation)} um at {_place_name(worst[0])} along {worst[1]}"
    return Line("dummy-ring", name, True, found)


def dummy_ties(name: str, ring: Ring, rail: str) -> Line:
    faults = {}
    for place, unit in sorted(ring.dummies.items()):
        # a dummy's diffusions are named source and drain in turn from the lower end of its channel
        terminals = [("gate", unit.gate)] + [("source" if index % 2 == 0 else "drain", net)
                                              for index, net in enumerate(unit.sides)]
        wrong = ", ".join(dict.fromkeys(f"{terminal} on {net}" for terminal, net in terminals if net != rail))
        if wrong:
            faults.setdefault(f"{{count}} dummies at {{names}}, each has its {wrong}, not {rail}", []).append(
                (unit.place, f"dummy at {unit.place} has its {wrong}, not {rail}"))
    if not ring.dummies:
        return Line("dummy-ties", name, False, "no dummy found to judge")
    if faults:
        return Line("dummy-ties", name, False, _told(faults))
    return Line("dummy-ties", name, True, f"{len(ring.dummies)} dummies with gate, source and drain on {rail}")


# the judge

def judge(record: dict, chosen: SizesFile) -> list[Line]:
    cell = record["cell"]
    arrays = [array for array in chosen.arrays if array.cell == cell or cell == chosen.cell]
    if not arrays:
        raise MatchingError(f"{chosen.source} names no matched array in cell {cell}")
    cells = {array.cell for array in arrays} | {cell}
    devices = [device for device in chosen.devices if device.cell in cells]
    found = units(transistors(record))
    owners = _assign(found, devices)
    candidates = [unit for unit in found if unit.number not in owners]

    # each array's units, grid and ring
    judged, claimed = [], set(owners)
    for array in arrays:
        name = f"{array.cell} {' '.join(array.devices)}"
        members = {device: [unit for unit in found if owners.get(unit.number) == (array.cell, device)]
                   for device in array.devices}
        if not any(members.values()):
            raise MatchingError(f"array {name} of {chosen.source} is absent from the layout of {cell}")
        active = [unit for held in members.values() for unit in held]
        lost = [unit for unit in active if unit.rotation is None]
        if lost:
            raise MatchingError(f"unit of {name} at {lost[0].place} has no diffusion on both sides of its gate")
        for device, held in members.items():
            expected = chosen.device(array.cell, device)
            wrong = [unit for unit in held if len(unit.fingers) != expected.fingers]
            if wrong:
                shown = _first([f"{_count(len(unit.fingers), 'finger')} at {unit.place}" for unit in wrong])
                raise MatchingError(f"{device} of {array.cell} has {'a unit' if len(wrong) == 1 else 'units'} of "
                                    f"{shown} in the layout against the {expected.fingers} of each unit in "
                                    f"{chosen.source} (fingers of one unit stand {_um(FINGER_GAP_NM)} um apart "
                                    f"along the channel, sharing the diffusion between their gates)")
            if len(held) != expected.units:
                raise MatchingError(f"{device} of {array.cell} has {len(held)} units in the layout against "
                                    f"{expected.units} in {chosen.source}")

        # sizes.read holds every device of an array to one size; the grid and ring take the unit's outline
        first = chosen.device(array.cell, array.devices[0])
        w, l = _nm(first.w_finger), _nm(first.l)
        length = first.fingers * l + (first.fingers - 1) * FINGER_GAP_NM
        odd = {unit.number for unit in active
               if any(abs(finger.w - w) > GRID_NM or abs(finger.l - l) > GRID_NM for finger in unit.fingers)}
        grid = _grid(active, w, length)
        ring = _find_ring(grid, _pitches(grid, odd), candidates, KINDS[first.model], w, length)
        claimed |= {unit.number for unit in ring.dummies.values()}
        judged.append((array, name, members, first, w, l, odd, grid, ring))

    # units left near a ring are that ring's strays, any other cannot be judged
    for unit in found:
        if unit.number in claimed:
            continue
        near = next((ring for *_, ring in judged if unit.kind == ring.kind and _inside(unit, ring.bounds)), None)
        if near is None:
            raise _stray(unit, devices, chosen.source)
        near.strays.append(unit)

    lines = []
    for array, name, members, first, w, l, odd, grid, ring in judged:
        end_l = _nm(array.end_l) if array.end_l is not None else None
        nets = {device: chosen.device(array.cell, device).nets for device in array.devices}
        lines += [
            centroids(name, members),
            one_dimensional(name, array, members, grid),
            unit_sizes(name, members, w, l, chosen.source),
            dummy_ring(name, grid, ring, w, l, end_l, odd, first.fingers),
            dummy_ties(name, ring, first.nets["b"]),
            orientation(name, members, nets),
            moments(name, members),
        ]
    return lines
