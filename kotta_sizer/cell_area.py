from pathlib import Path

from kotta_sizer import cells, pending
from kotta_sizer.area import (LIMITS, PAIR_CELLS, SLICE_NETLIST, TOLERANCE, AreaError, Footprint, agrees, box_text,
                              drawn, instance_counts, slice_area, strip_limits, verdict)
from kotta_sizer.layout import LayoutError
from kotta_sizer.sizes import SizesFile, read

CHOSEN = Path("sizes") / "comparator_slice.toml"
FLOORPLAN = Path("layout") / "cells.toml"
PENDING = Path("signoff") / "pending"
GDS = Path("build") / "gds"
MISS = "kotta:miss:area_model_"


def drawn_cells(sizes: SizesFile, floor: Path) -> dict[str, list[str]]:
    """The cells of the floorplan that draw each own cell of the sizes file."""
    try:
        plans = cells.floorplan(floor)
    except LayoutError as error:
        raise AreaError(str(error)) from None
    own = sizes.cells()
    found: dict[str, list] = {}
    for plan in plans:
        if plan.sizes_cell not in own:
            raise AreaError(f"{floor}: cell {plan.name} is drawn from {plan.sizes_cell}, no cell of {sizes.source}")
        found.setdefault(plan.sizes_cell, []).append(plan)

    # the model's cell is judged whole, so its drawn cells must hold each of its devices once
    for cell, members in found.items():
        names = [device.name for device in sizes.devices if device.cell == cell]
        held = [name for plan in members for name in (plan.devices or names)]
        unknown = sorted(set(held) - set(names))
        missing = [name for name in names if name not in held]
        twice = sorted({name for name in held if held.count(name) > 1})
        if unknown:
            raise AreaError(f"{floor}: {', '.join(unknown)} named for {cell}, which has no such device")
        if missing:
            raise AreaError(f"{floor}: no cell draws {', '.join(missing)} of {cell}")
        if twice:
            raise AreaError(f"{floor}: {', '.join(twice)} of {cell} drawn in more than one cell")
    return {cell: [plan.name for plan in members] for cell, members in found.items()}


def check(root: Path = Path("."), pending_path: Path | None = None) -> tuple[list[str], list[str]]:
    """One copy of each own cell of the chosen sizes as the model predicts it, against the summed
    bounding boxes of the cells that draw it. A miss must stand on the pending list, and a listed
    miss that meets the band must leave it."""
    pending_path = root / PENDING if pending_path is None else Path(pending_path)
    try:
        listed = pending.keys(pending_path)
    except pending.PendingError as error:
        raise AreaError(str(error)) from None
    chosen = read(root / CHOSEN)
    strip_width, _ = strip_limits(root / LIMITS)
    copies = instance_counts(root / SLICE_NETLIST, chosen)
    drawn_by = drawn_cells(chosen, root / FLOORPLAN)
    model = slice_area(chosen, dict.fromkeys(chosen.cells(), 1), strip_width)
    unformed = {array.cell for array in model.unformable}

    lines = ["", f"own cells of {CHOSEN.as_posix()}, one copy each as the model predicts it, against the bounding "
                 f"box of {GDS.as_posix()}/CELL.gds:"]
    failures = []
    for cell in model.cells:
        name = cell.cell
        if name not in drawn_by:
            if name in PAIR_CELLS:
                lines.append(f"  {name}: drawn as a pair cell from sizes/{name}.toml and judged with the pair cells")
                continue
            failure = f"{name}: no cell of {FLOORPLAN.as_posix()} draws it"
            lines.append(f"  {failure}")
            failures.append(failure)
            continue
        if name in unformed:
            failure = f"{name}: an array cannot form its pattern, so the model gives the cell no area"
            lines.append(f"  {failure}")
            failures.append(failure)
            continue

        label = name
        if copies[name] > 1:
            label += f", one of its {copies[name]} copies"
        if drawn_by[name] != [name]:
            loose = [band.name for band in cell.bands if band.name.startswith("devices")]
            label += f", its {' and '.join(loose) or 'bands'} drawn as {' and '.join(drawn_by[name])}"
        predicted = Footprint(cell.width, cell.height)
        try:
            found = [drawn(root / GDS / f"{drawn_name}.gds", drawn_name) for drawn_name in drawn_by[name]]
        except AreaError as error:
            lines.append(f"  {label}: predicted {box_text(predicted)}, {error}")
            failures.append(str(error))
            continue
        total = sum(footprint.area for footprint in found)
        if len(found) == 1:
            drawn_text = box_text(found[0])
        else:
            parts = [f"{drawn_name} {box_text(footprint)}" for drawn_name, footprint in zip(drawn_by[name], found)]
            drawn_text = f"{' and '.join(parts)}, {total:.1f} um2 together"

        ratio = predicted.area / total
        passed = agrees(predicted.area, total)
        key = MISS + name
        line = f"  {label}: predicted {box_text(predicted)}, drawn {drawn_text}, {verdict(ratio, passed)}"
        if passed and key in listed:
            line += f", but still listed as {key}: remove the row"
            failures.append(f"{name}: predicted area {ratio:.3f} of the drawn, within {TOLERANCE:.0%}, "
                            f"but {key} is still listed: remove the row")
        elif not passed and key in listed:
            line += f", listed miss {key}"
        elif not passed:
            line += f", not listed as {key}"
            failures.append(f"{name}: predicted area {ratio:.3f} of the drawn, more than {TOLERANCE:.0%} off "
                            f"and not listed as {key}")
        lines.append(line)
    return lines, failures
