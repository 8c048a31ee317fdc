import re
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import area, pending, predict, size, sizes


class ConstraintError(ValueError):
    pass


# the pending row that lists a broken limit; the project's own limits stand on a miss row of their own
ROWS = {
    "offset_sigma_mv": "comparator:spec:offset_sigma",
    "supply_current_ua": "comparator:spec:supply_current",
    "delay_ns": "comparator:spec:delay",
    "kick_mv": "comparator:spec:kickback",
    "residual_sigma_mv": "kotta:stretch:residual_offset",
    "gradient_mv": "comparator:spec:gradient_offset",
    "area_um2": "comparator:spec:area",
    "array_width": "comparator:spec:width",
}
OWN_ROWS = "kotta:miss:predict_"
PATTERN_ROWS = "kotta:pattern:"


@dataclass(frozen=True)
class Verdict:
    name: str
    held: bool
    row: str
    text: str
    named: str | None = None


def row_of(figure: str) -> str:
    return ROWS.get(figure, OWN_ROWS + figure)


def number(value: float) -> str:
    return f"{value:.4g}"


def judge_limits(values: dict[str, float], limits: tuple[size.Limit, ...]) -> list[Verdict]:
    found = []
    for limit in limits:
        if limit.figure not in values:
            raise ConstraintError(f"the prediction gives no {limit.figure}")
        value = values[limit.figure]
        held = limit.margin(value) >= 0
        bound = "at most" if limit.sense == "max" else "at least"
        found.append(Verdict(limit.figure, held, row_of(limit.figure),
                             f"{limit.figure} {number(value)}, {bound} {number(limit.bound)} ({limit.about})"))
    return found


def judge_widths(widths: dict[str, float], limit: float) -> list[Verdict]:
    found = []
    for key, width in widths.items():
        held = width <= limit
        found.append(Verdict(f"array_width_{key}", held, ROWS["array_width"],
                             f"array {key} {number(width)} um wide, at most {number(limit)} um (the strip "
                             f"inside its rails)"))
    return found


def judge_patterns(arrays: tuple[sizes.Array, ...], problems: list[tuple[sizes.Array, str]]) -> list[Verdict]:
    reasons = {sizes.array_key(array): reason for array, reason in problems}
    found = []
    for array in arrays:
        key = sizes.array_key(array)
        reason = reasons.get(key)
        text = f"array {key} forms {array.pattern}" if reason is None else \
            f"array {key} cannot form {array.pattern}: {reason}"
        found.append(Verdict(f"pattern_{key}", reason is None, PATTERN_ROWS + array.pattern.lower(), text,
                             named=key))
    return found


def listed(verdict: Verdict, rows: dict[str, str]) -> str | None:
    """The pending row that lists a broken verdict, if any. A pattern row must name the array, and a
    row ending in * lists every item of its row, except the wildcard of the project's own misses."""
    if verdict.row in rows:
        if verdict.named is None or re.search(rf"(?<![\w]){re.escape(verdict.named)}(?![\w])", rows[verdict.row]):
            return verdict.row
        return None
    for key in rows:
        if key.endswith("*") and not key.startswith("kotta:miss:") and verdict.row.startswith(key[:-1]):
            return key
    return None


def report(verdicts: list[Verdict], rows: dict[str, str]) -> tuple[list[str], list[str]]:
    """A line for each verdict, and the broken verdicts that no pending row lists."""
    lines, unlisted = [], []
    for verdict in verdicts:
        if verdict.held:
            lines.append(f"pass {verdict.text}")
            continue
        row = listed(verdict, rows)
        if row:
            lines.append(f"FAIL {verdict.text}, listed on {row}")
        else:
            lines.append(f"FAIL {verdict.text}, not listed (pending row {verdict.row})")
            unlisted.append(verdict.name)
    broken = sum(1 for verdict in verdicts if not verdict.held)
    lines.append(f"{broken} of {len(verdicts)} constraints broken, {broken - len(unlisted)} of them listed on the "
                 f"pending list")
    return lines, unlisted


def verdicts(found: predict.Prediction, root: Path = Path(".")) -> list[Verdict]:
    """Every constraint of the sizes file that the search holds, each pattern and each array's width."""
    drawn, problems = predict.drawn_area(found.chosen, root)
    values = size.drawn_figures(found.values, drawn, size.gradient(root / size.LIMITS))
    _, area_limit = area.strip_limits(root / area.LIMITS)

    limits = tuple(limit for limit in size.limits(root / size.LIMITS) if limit.figure != "arrays_over_width")
    limits += (size.Limit("area_um2", area_limit, "max", "area row, unformable arrays drawn in legal patterns"),)
    widths = {sizes.array_key(sizes.Array(array.cell, array.devices, array.pattern, array.ring, None)):
              array.fit.footprint.width for array in drawn.arrays}
    return (judge_patterns(found.chosen.arrays, problems) + judge_widths(widths, drawn.limit)
            + judge_limits(values, limits))


def pending_rows(path: Path) -> dict[str, str]:
    try:
        return pending.rows(path)
    except pending.PendingError as error:
        raise ConstraintError(str(error)) from None
