import math
from dataclasses import dataclass
from itertools import combinations

DUMMY = "D"

PATTERNS = {
    "ABBA": ["ABBA"],
    "cc2x2": ["AB", "BA"],
    "cc4x4": ["ABBA", "BAAB", "BAAB", "ABBA"],
}


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    device: str
    row: int
    column: int


@dataclass
class CentroidReport:
    devices: list[str]
    centroids: dict[str, tuple[float, float]]
    distance: float
    worst: tuple[str, str]
    coincide: bool


# unit maps

def _core(name: str) -> list[str]:
    try:
        return PATTERNS[name]
    except KeyError:
        known = ", ".join(PATTERNS)
        raise PatternError(f"unknown pattern {name!r}, known patterns are: {known}") from None


def _framed(rows: list[str], ring: bool) -> list[str]:
    # a bare string would be read as one row per character
    if isinstance(rows, str):
        raise PatternError(f"give the map as a list of row strings, not {rows!r}")
    if not rows or not rows[0]:
        raise PatternError("empty unit map")
    widths = [len(row) for row in rows]
    if len(set(widths)) > 1:
        raise PatternError(f"rows of unequal length {widths} in map {rows}")

    if not ring:
        return list(rows)
    edge = DUMMY * (widths[0] + 2)
    return [edge] + [DUMMY + row + DUMMY for row in rows] + [edge]


def custom(rows: list[str], ring: bool = True) -> list[Unit]:
    units = []
    for row, text in enumerate(reversed(_framed(rows, ring))):
        for column, label in enumerate(text):
            units.append(Unit(label, row, column))
    return units


def unit_map(name: str, ring: bool = True) -> list[Unit]:
    return custom(_core(name), ring)


def grid(name: str, ring: bool = True) -> list[str]:
    return _framed(_core(name), ring)


# centroids and moments

def _active_devices(units: list[Unit]) -> list[str]:
    devices = sorted({unit.device for unit in units if unit.device != DUMMY})
    if not devices:
        raise PatternError("map has no active units")
    return devices


def _positions(units, device, pitch_x, pitch_y):
    points = [
        (unit.column * pitch_x, unit.row * pitch_y) for unit in units if unit.device == device
    ]
    if not points:
        raise PatternError(f"device {device!r} has no units in the map")
    return points


def _mean(points):
    count = len(points)
    return (math.fsum(x for x, _ in points) / count, math.fsum(y for _, y in points) / count)


def centroid(units: list[Unit], device: str, pitch_x: float, pitch_y: float) -> tuple[float, float]:
    return _mean(_positions(units, device, pitch_x, pitch_y))


def second_moments(
    units: list[Unit], device: str, pitch_x: float, pitch_y: float
) -> tuple[float, float, float]:
    # take offsets from the centre of the whole active array, not from the device's own
    # centroid, otherwise a device sitting off-centre would look the same as its partner
    active = [
        (unit.column * pitch_x, unit.row * pitch_y) for unit in units if unit.device != DUMMY
    ]
    if not active:
        raise PatternError("map has no active units")
    centre_x, centre_y = _mean(active)

    points = _positions(units, device, pitch_x, pitch_y)
    offsets = [(x - centre_x, y - centre_y) for x, y in points]
    count = len(offsets)
    return (
        math.fsum(dx * dx for dx, _ in offsets) / count,
        math.fsum(dy * dy for _, dy in offsets) / count,
        math.fsum(dx * dy for dx, dy in offsets) / count,
    )


# matching checks

def compare_centroids(
    units: list[Unit], pitch_x: float, pitch_y: float, tolerance: float = 0.005
) -> CentroidReport:
    devices = _active_devices(units)
    if len(devices) < 2:
        raise PatternError(f"need two or more active devices to compare, found {devices}")
    centroids = {device: centroid(units, device, pitch_x, pitch_y) for device in devices}

    distance = -1.0
    worst = (devices[0], devices[1])
    for first, second in combinations(devices, 2):
        gap = math.dist(centroids[first], centroids[second])
        if gap > distance:
            distance, worst = gap, (first, second)

    return CentroidReport(devices, centroids, distance, worst, distance <= tolerance)


def row_sums_equal(
    units: list[Unit], device_a: str, device_b: str, pitch_x: float, tolerance: float = 0.005
) -> bool:
    first = _positions(units, device_a, pitch_x, 0.0)
    second = _positions(units, device_b, pitch_x, 0.0)
    rows = sorted({unit.row for unit in units if unit.device in (device_a, device_b)})
    if len(rows) > 1:
        raise PatternError(
            f"{device_a} and {device_b} span rows {rows}, row sums need a one-row pattern"
        )

    # equal sums only put both centroids in one place when the unit counts match too
    if len(first) != len(second):
        return False
    return abs(math.fsum(x for x, _ in first) - math.fsum(x for x, _ in second)) <= tolerance


def moments_equal(
    units: list[Unit], pitch_x: float, pitch_y: float, tolerance: float = 1e-9
) -> bool:
    moments = [
        second_moments(units, device, pitch_x, pitch_y) for device in _active_devices(units)
    ]
    reference = moments[0]
    return all(
        abs(value - expected) <= tolerance
        for other in moments[1:]
        for value, expected in zip(other, reference)
    )
