import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import files
from kotta_sizer.pending import PendingError, keys
from kotta_sizer.sizes import TERMINALS, Array, SizesFile, array_key

# the preamp gates rise by up to 0.7 V after auto-zero, and 1 fF of imbalance on a gate
# turns that into about 4.7 mV at COL (cells/input_pair/README.md), so 0.05 fF is 0.23 mV
LIMIT_FF = 0.05

# the pair cells' halves, as halves() finds them in sizes/input_pair.toml
HALVES = {"D1": "D2", "G1": "G2"}
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)
MISS = "kotta:miss:balance_"


class BalanceError(ValueError):
    pass


@dataclass(frozen=True)
class Difference:
    first: str
    second: str
    first_ff: float
    second_ff: float

    @property
    def delta_ff(self) -> float:
        return abs(self.first_ff - self.second_ff)


@dataclass(frozen=True)
class Verdict:
    cell: str
    array: Array
    accepted: tuple[str, ...]
    worst: Difference
    lines: tuple[str, ...]
    limit_ff: float

    @property
    def name(self) -> str:
        return "/".join(self.array.devices)

    @property
    def passed(self) -> bool:
        return self.worst.delta_ff <= self.limit_ff


# the extracted netlist

def farads(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise BalanceError(f"{where}: capacitance {text!r} is not a number")
    value, suffix = match.groups()
    result = float(value) * SUFFIXES.get(suffix.lower(), 1.0)
    if not math.isfinite(result):
        raise BalanceError(f"{where}: capacitance {text!r} is not finite")
    return result


def couplings(path: Path, names=()) -> dict[tuple[str, str], float]:
    """Wiring capacitance in fF between each two nets, with the nets spelt as in names where they match."""
    text = files.read_text(path, "extracted netlist", BalanceError,
                           f"; `signoff extract signoff/comparator.toml {Path(path).stem}` writes it (make balance)")

    # spice folds case, and the extraction writes internal nets in lower case (zm for ZM)
    spelling = {name.casefold(): name for name in names}
    found: dict[tuple[str, str], float] = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        where = f"{path}:{number}"
        if len(fields) < 4:
            raise BalanceError(f"{where}: capacitor line has too few fields")
        first, second = (spelling.setdefault(net.casefold(), net) for net in fields[1:3])
        if first == second:
            continue
        found[tuple(sorted((first, second)))] += farads(fields[3], where) * 1e15
    if not found:
        raise BalanceError(f"{path}: no capacitors, so the balance cannot be judged")
    return dict(found)


# halves of an array

def halves(sizes: SizesFile, array: Array) -> dict[str, str]:
    """Each net of the array's first device that differs from the second device's on the same terminal,
    with that net of the second device."""
    where = f"{sizes.source}: array {' '.join(array.devices)} of {array.cell}"
    if len(array.devices) != 2:
        raise BalanceError(f"{where}: the balance compares two devices, not {len(array.devices)}")
    first, second = (sizes.device(array.cell, name) for name in array.devices)

    partners: dict[str, str] = {}
    found: dict[str, str] = {}
    for terminal in TERMINALS:
        one, other = first.nets[terminal], second.nets[terminal]
        if one == other or partners.get(one) == other:
            continue
        for net, partner in ((one, other), (other, one)):
            if partners.setdefault(net, partner) != partner:
                raise BalanceError(f"{where}: net {net} pairs with both {partners[net]} and {partner}")
        found[one] = other
    if not found:
        raise BalanceError(f"{where}: the two devices share every net, so there are no halves to compare")
    return found


def mirror_of_cell(sizes: SizesFile, cell: str) -> dict[str, str]:
    """The halves of every array of two devices in the cell, which must mirror each net to one partner."""
    found: dict[str, str] = {}
    for array in sizes.arrays:
        if array.cell != cell or len(array.devices) != 2:
            continue
        for first, second in halves(sizes, array).items():
            partner = {**found, **{value: key for key, value in found.items()}}.get(first)
            if partner not in (None, second):
                raise BalanceError(f"{sizes.source}: net {first} of cell {cell} mirrors to both {partner} and {second}")
            if first not in found and second not in found:
                found[first] = second
    return found


def mirror(net: str, halves: dict[str, str] = HALVES) -> str:
    swapped = {**halves, **{second: first for first, second in halves.items()}}
    return swapped.get(net, net)


# comparing

def differences(found: dict[tuple[str, str], float], halves: dict[str, str] = HALVES,
                cell_halves: dict[str, str] | None = None) -> list[Difference]:
    """The halves' totals, then each coupling of a half against its mirror image. cell_halves, the halves of
    every array of the cell, mirrors the other net of a coupling too, so that Y1-X1 is set against Y2-X2."""
    nets = {net for pair in found for net in pair}
    for first, second in halves.items():
        for net in (first, second):
            if net not in nets:
                raise BalanceError(f"net {net} has no wiring capacitance in the netlist")

    totals: dict[str, float] = defaultdict(float)
    for (first, second), value in found.items():
        totals[first] += value
        totals[second] += value

    result = [Difference(first, second, totals[first], totals[second]) for first, second in halves.items()]
    own = set(halves) | set(halves.values())
    seen = set()
    for pair in found:
        if cell_halves is not None and not own & set(pair):
            continue
        image = tuple(sorted(mirror(net, cell_halves or halves) for net in pair))
        if image == pair or image in seen or pair in seen:
            continue
        seen.update((pair, image))
        result.append(Difference("-".join(pair), "-".join(image), found[pair], found.get(image, 0.0)))
    return result


def worst(found: dict[tuple[str, str], float], halves: dict[str, str] = HALVES,
          cell_halves: dict[str, str] | None = None) -> Difference:
    return max(differences(found, halves, cell_halves), key=lambda difference: difference.delta_ff)


def report(found: dict[tuple[str, str], float], halves: dict[str, str],
           limit_ff: float, cell_halves: dict[str, str] | None = None) -> tuple[Difference, list[str]]:
    lines = []
    for difference in differences(found, halves, cell_halves):
        lines.append(
            f"{difference.first} {difference.first_ff:.3f} fF, {difference.second} "
            f"{difference.second_ff:.3f} fF, difference {difference.delta_ff:.3f} fF")
    largest = worst(found, halves, cell_halves)
    verdict = "balanced" if largest.delta_ff <= limit_ff else "unbalanced"
    lines.append(
        f"{verdict}: worst {largest.first} against {largest.second}, "
        f"{largest.delta_ff:.3f} fF (limit {limit_ff} fF)")
    return largest, lines


def judge(path: Path, limit_ff: float = LIMIT_FF, halves: dict[str, str] = HALVES) -> tuple[bool, list[str]]:
    largest, lines = report(couplings(path, [net for pair in halves.items() for net in pair]), halves, limit_ff)
    return largest.delta_ff <= limit_ff, lines


def judge_cell(path: Path, sizes: SizesFile, cell: str, limit_ff: float = LIMIT_FF) -> list[Verdict]:
    """One verdict for each array of two devices that the sizes file holds in the cell."""
    arrays = [array for array in sizes.arrays if array.cell == cell]
    if not arrays:
        raise BalanceError(f"{sizes.source}: no [[array]] of cell {cell}, so its balance cannot be judged")
    mirrors = [halves(sizes, array) for array in arrays]
    cell_halves = mirror_of_cell(sizes, cell)
    names = [net for device in sizes.devices if device.cell == cell for net in device.nets.values()]
    found = couplings(path, names)

    verdicts = []
    for array, halves_of_array in zip(arrays, mirrors):
        # a pair cell keeps its row under the cell's own name
        accepted = (MISS + array_key(array),) + ((MISS + cell,) if len(arrays) == 1 else ())
        try:
            largest, lines = report(found, halves_of_array, limit_ff, cell_halves)
        except BalanceError as error:
            raise BalanceError(f"{path}: {cell} {'/'.join(array.devices)}: {error}") from None
        verdicts.append(Verdict(cell, array, accepted, largest, tuple(lines), limit_ff))
    return verdicts


# the pending list

def listed_rows(pending: Path) -> set[str]:
    try:
        return keys(pending)
    except PendingError as error:
        raise BalanceError(str(error)) from None


def pending_problems(verdicts: list[Verdict], rows: set[str]) -> list[str]:
    """What the pending list gets wrong about the verdicts: a miss not listed, or a met array still listed."""
    problems = []
    for verdict in verdicts:
        listed = [key for key in verdict.accepted if key in rows]
        where = f"{verdict.cell} {verdict.name}"
        figure = f"{verdict.worst.delta_ff:.3f} fF (limit {verdict.limit_ff} fF)"
        if verdict.passed and listed:
            problems.append(f"{where} is balanced at {figure} but listed as {listed[0]}: remove the row")
        elif not verdict.passed and not listed:
            problems.append(f"{where}: the two halves' wiring is unbalanced at {figure} and not listed as "
                            f"{verdict.accepted[0]}")
    cells = [verdict.cell for verdict in verdicts]
    for cell in sorted({cell for cell in cells if cells.count(cell) > 1}):
        if MISS + cell in rows:
            problems.append(f"{MISS}{cell} names no array of {cell}, which has several: list each array on its "
                            f"own row, as {MISS}{cell}_DEV1_DEV2")
    return problems
