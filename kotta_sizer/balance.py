import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer.pending import PendingError, keys

# the preamp gates rise by up to 0.7 V after auto-zero, and 1 fF of imbalance on a gate
# turns that into about 4.7 mV at COL (cells/input_pair/README.md), so 0.05 fF is 0.23 mV
LIMIT_FF = 0.05

HALVES = {"D1": "D2", "G1": "G2"}
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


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


def farads(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise BalanceError(f"{where}: capacitance {text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get(suffix.lower(), 1.0)


def couplings(path: Path) -> dict[tuple[str, str], float]:
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BalanceError(f"{path}: extracted netlist not found; `signoff extract signoff/comparator.toml "
                           f"{Path(path).stem}` writes it (make balance)") from None
    except OSError as error:
        raise BalanceError(f"{path}: extracted netlist not readable ({error.strerror or error})") from None

    found: dict[tuple[str, str], float] = defaultdict(float)
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        where = f"{path}:{number}"
        if len(fields) < 4:
            raise BalanceError(f"{where}: capacitor line has too few fields")
        first, second = fields[1], fields[2]
        if first == second:
            continue
        found[tuple(sorted((first, second)))] += farads(fields[3], where) * 1e15
    if not found:
        raise BalanceError(f"{path}: no capacitors, so the balance cannot be judged")
    return dict(found)


def mirror(net: str) -> str:
    swapped = {**HALVES, **{second: first for first, second in HALVES.items()}}
    return swapped.get(net, net)


def differences(found: dict[tuple[str, str], float]) -> list[Difference]:
    nets = {net for pair in found for net in pair}
    for first, second in HALVES.items():
        for net in (first, second):
            if net not in nets:
                raise BalanceError(f"net {net} has no wiring capacitance in the netlist")

    totals: dict[str, float] = defaultdict(float)
    for (first, second), value in found.items():
        totals[first] += value
        totals[second] += value

    result = [Difference(first, second, totals[first], totals[second]) for first, second in HALVES.items()]
    seen = set()
    for pair in found:
        image = tuple(sorted(mirror(net) for net in pair))
        if image == pair or image in seen or pair in seen:
            continue
        seen.update((pair, image))
        result.append(Difference("-".join(pair), "-".join(image), found[pair], found.get(image, 0.0)))
    return result


def worst(found: dict[tuple[str, str], float]) -> Difference:
    return max(differences(found), key=lambda difference: difference.delta_ff)


def judge(path: Path, limit_ff: float = LIMIT_FF) -> tuple[bool, list[str]]:
    found = couplings(path)
    lines = []
    for difference in differences(found):
        lines.append(
            f"{difference.first} {difference.first_ff:.3f} fF, {difference.second} "
            f"{difference.second_ff:.3f} fF, difference {difference.delta_ff:.3f} fF")
    largest = worst(found)
    passed = largest.delta_ff <= limit_ff
    verdict = "balanced" if passed else "unbalanced"
    lines.append(
        f"{verdict}: worst {largest.first} against {largest.second}, "
        f"{largest.delta_ff:.3f} fF (limit {limit_ff} fF)")
    return passed, lines


def listed_miss(pending: Path, cell: str) -> bool:
    try:
        return f"kotta:miss:balance_{cell}" in keys(pending)
    except PendingError as error:
        raise BalanceError(str(error)) from None
