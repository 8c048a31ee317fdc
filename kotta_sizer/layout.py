import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import patterns, rules
from kotta_sizer.sizes import Sizes
from kotta_sizer.spice import kit_root

GRID = 0.005
SIZE_GRID = 2 * GRID
RING_WIDTH = rules.choice("ring_width")
RING_GAP = rules.choice("ring_gap")
TRACK_HALF = rules.choice("track_half")
SHIELD_HALF = rules.choice("shield_half")
LINK_HALF = rules.choice("link_half")
LINK_OFFSET = rules.choice("link_offset")

# the tracks, links and port labels are drawn for these nets, side 1 then side 2
ROUTED = ({"d": "D1", "g": "G1", "s": "S", "b": "VSS"}, {"d": "D2", "g": "G2", "s": "S", "b": "VSS"})


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    device: str
    row: int
    column: int
    x: float
    y: float
    w: float
    l: float


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


class Script:
    def __init__(self):
        self.lines: list[str] = []

    def comment(self, text: str):
        self.lines.extend(["", f"# {text}"])

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.lines.append(f"box {x0:g}um {y0:g}um {x1:g}um {y1:g}um")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, x, y):
        self.box(x, y, x, y)
        self.lines.append(f"label {text} c {layer}")

    def via1(self, x, y):
        self.paint("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.paint("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.paint("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.paint("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)


def geometry(sizes: Sizes) -> dict:
    if sizes.fingers != 1:
        raise LayoutError(f"{sizes.source}: the layout draws one finger per unit, not {sizes.fingers}")
    if sizes.model != "sky130_fd_pr__nfet_01v8":
        raise LayoutError(f"{sizes.source}: the array layout is drawn for nfet_01v8 only")
    if sizes.l < 0.5 or sizes.w_finger < 2.0:
        raise LayoutError(f"{sizes.source}: the array layout needs L of 0.5 um and W of 2 um at least")
    # each unit is placed by its half-widths, which must fall on the 5 nm grid
    for name, value in (("W", sizes.w_finger), ("L", sizes.l)):
        if abs(value / SIZE_GRID - round(value / SIZE_GRID)) > 1e-6:
            raise LayoutError(f"{sizes.source}: {name} = {value:g} um is not a multiple of {SIZE_GRID:g} um, so its "
                              f"half falls off the {GRID * 1000:g} nm grid")

    w, l = sizes.w_finger, sizes.l
    extension = rules.generator("diff_extension")
    gate_reach = (rules.generator("gate_to_polycont") + rules.generator("contact_size") / 2
                  + rules.generator("poly_surround"))
    breadth = w + rules.generator("gate_extension") + gate_reach
    return {
        "half_x": l / 2 + extension,
        "half_y": breadth / 2,
        "channel_bottom": -breadth / 2 + gate_reach,
        "stripe": l / 2 + rules.generator("gate_to_diffcont"),
        "pitch_x": snap(l + 2 * extension + rules.choice("unit_gap")),
        "pitch_y": snap(breadth + rules.choice("row_channel")),
        "track": min(rules.choice("track_reach"), w / 2 - rules.choice("track_inset")),
    }


def plan(sizes: Sizes) -> list[Placed]:
    shape = geometry(sizes)
    names = dict(zip("AB", sizes.names))
    placed = []
    units = patterns.custom(list(sizes.rows)) if sizes.rows else patterns.unit_map(sizes.pattern)
    for unit in units:
        x = unit.column * shape["pitch_x"]
        y = unit.row * shape["pitch_y"]
        if unit.device == patterns.DUMMY:
            name, device = f"DUM_r{unit.row}c{unit.column}", "dummy"
        else:
            device = names[unit.device]
            name = f"{device}_r{unit.row}c{unit.column}"
        placed.append(Placed(name, device, unit.row, unit.column, x, y, sizes.w_finger, sizes.l))
    return placed


def script(sizes: Sizes) -> str:
    if tuple(sizes.nets) != ROUTED:
        raise LayoutError(f"{sizes.source}: the array layout routes the nets D1 G1 S VSS and D2 G2 S VSS only")
    shape = geometry(sizes)
    units = plan(sizes)
    rows = sorted({unit.row for unit in units})
    columns = sorted({unit.column for unit in units})
    active_rows = sorted({unit.row for unit in units if unit.device != "dummy"})
    pitch_x, pitch_y = shape["pitch_x"], shape["pitch_y"]
    half_x, half_y = shape["half_x"], shape["half_y"]
    x_first, x_last = columns[0] * pitch_x, columns[-1] * pitch_x
    x_middle = (x_first + x_last) / 2

    def channel_bottom(row):
        return row * pitch_y + shape["channel_bottom"]

    def channel_centre(row):
        return channel_bottom(row) + sizes.w_finger / 2

    # the two halves swap track order on alternate rows, so D1 and D2 (and G1 and G2)
    # see the same neighbours summed over the array
    tracks = {}
    for index, row in enumerate(active_rows):
        first, second = ("1", "2") if index % 2 == 0 else ("2", "1")
        centre = channel_centre(row)
        tracks[(f"D{first}", row)] = centre + shape["track"]
        tracks[("S", row)] = centre
        tracks[(f"D{second}", row)] = centre - shape["track"]
        tracks[(f"G{first}", row)] = channel_bottom(row) - 0.55
        tracks[(f"G{second}", row)] = channel_bottom(row) - 1.05

    # a VSS shield between rows, and above and below the array, so that every row's tracks
    # see the same neighbours and the alternation above can balance them
    def shield(row):
        upper = channel_centre(row) + shape["track"] + TRACK_HALF
        next_far_gate = channel_bottom(row) + pitch_y - 1.05 - TRACK_HALF
        return (upper + next_far_gate) / 2

    shields = [shield(active_rows[0] - 1)] + [shield(row) for row in active_rows]

    links = {
        "D1": x_first - LINK_OFFSET,
        "G1": x_first + LINK_OFFSET,
        "S": x_middle,
        "G2": x_last - LINK_OFFSET,
        "D2": x_last + LINK_OFFSET,
    }

    ring_x0 = x_first - half_x - RING_GAP - RING_WIDTH
    ring_x1 = x_last + half_x + RING_GAP + RING_WIDTH
    ring_y0 = rows[0] * pitch_y - half_y - RING_GAP - RING_WIDTH
    ring_y1 = rows[-1] * pitch_y + half_y + RING_GAP + RING_WIDTH
    inner_x0, inner_x1 = ring_x0 + RING_WIDTH / 2, ring_x1 - RING_WIDTH / 2

    out = Script()
    out.lines += [
        f"# generated by kotta-sizer layout from {sizes.source.as_posix()}",
        "drc off",
        "snap internal",
        f"load {sizes.cell} -silent",
        "cellname delete (UNNAMED)",
    ]

    out.comment("units")
    for unit in units:
        out.box(unit.x - half_x, unit.y - half_y, unit.x - half_x, unit.y - half_y)
        out.lines.append(
            f"magic::gencell sky130::{sizes.model} {unit.name} w {sizes.w_finger:g} l {sizes.l:g} "
            "nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100")

    out.comment("substrate tap ring")
    segments = [
        (ring_x0, ring_y0, ring_x1, ring_y0 + RING_WIDTH),
        (ring_x0, ring_y1 - RING_WIDTH, ring_x1, ring_y1),
        (ring_x0, ring_y0, ring_x0 + RING_WIDTH, ring_y1),
        (ring_x1 - RING_WIDTH, ring_y0, ring_x1, ring_y1),
    ]
    for x0, y0, x1, y1 in segments:
        out.paint("psd", x0, y0, x1, y1)
        out.paint("li", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
        out.paint("m1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    for x0, y0, x1, y1 in segments:
        out.paint("psc", x0 + 0.13, y0 + 0.13, x1 - 0.13, y1 - 0.13)
        out.paint("mcon", x0 + 0.13, y0 + 0.13, x1 - 0.13, y1 - 0.13)

    out.comment("dummies tied to VSS")
    for row in rows:
        bottom = channel_bottom(row)
        dummies = [unit for unit in units if unit.row == row and unit.device == "dummy"]
        for unit in dummies:
            out.paint("m1", unit.x - shape["stripe"] - 0.115, bottom - 0.39,
                      unit.x + shape["stripe"] + 0.115, bottom)
        if row not in active_rows:
            out.paint("m1", inner_x0, bottom - 0.39, inner_x1, bottom)
            continue
        left = min(dummies, key=lambda unit: unit.x)
        right = max(dummies, key=lambda unit: unit.x)
        out.paint("m1", inner_x0, bottom - 0.39, left.x, bottom)
        out.paint("m1", right.x, bottom - 0.39, inner_x1, bottom)

    out.comment("tracks")
    track_x0 = x_first - LINK_OFFSET - LINK_HALF - 0.1
    track_x1 = x_last + LINK_OFFSET + LINK_HALF + 0.1
    for (net, row), y in sorted(tracks.items(), key=lambda item: (item[0][1], -item[1])):
        out.paint("m2", track_x0, y - TRACK_HALF, track_x1, y + TRACK_HALF)

    out.comment("shields")
    for y in shields:
        out.paint("m2", inner_x0, y - SHIELD_HALF, inner_x1, y + SHIELD_HALF)
        out.via1(inner_x0 + 0.06, y)
        out.via1(inner_x1 - 0.06, y)

    out.comment("unit terminals")
    for unit in units:
        if unit.device == "dummy":
            continue
        side = str(sizes.names.index(unit.device) + 1)
        bottom = channel_bottom(unit.row)
        out.via1(unit.x - shape["stripe"], tracks[("S", unit.row)])
        out.via1(unit.x + shape["stripe"], tracks[(f"D{side}", unit.row)])
        out.paint("m1", unit.x - 0.16, bottom - 1.35, unit.x + 0.16, bottom - 0.16)
        out.via1(unit.x, tracks[(f"G{side}", unit.row)])

    # every link spans all the tracks, so the two halves' links have equal length
    out.comment("links between rows")
    link_y0 = min(tracks.values()) - 0.3
    link_y1 = max(tracks.values()) + 0.3
    for net, x in links.items():
        out.paint("m3", x - LINK_HALF, link_y0, x + LINK_HALF, link_y1)
        for row in active_rows:
            out.via2(x, tracks[(net, row)])

    out.comment("ports")
    for net, x in links.items():
        ys = [tracks[(net, row)] for row in active_rows]
        out.label(net, "m3", x, (min(ys) + max(ys)) / 2)
    out.label("VSS", "m1", ring_x0 + 0.06, (ring_y0 + ring_y1) / 2)

    out.lines += ["", "select top cell", ""]
    return "\n".join(out.lines)


def magic_run(tcl: Path, gds: Path, kit: str):
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    rcfile = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    work = gds.parent / f"{gds.stem}.magic"
    work.mkdir(parents=True, exist_ok=True)
    runner = work / "run.tcl"
    runner.write_text(
        f"source {tcl.resolve().as_posix()}\n"
        f"gds write {gds.resolve().as_posix()}\n"
        "quit -noprompt\n")
    log = work / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(runner.resolve())],
            cwd=work, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or not gds.is_file() or "Error" in text:
        raise LayoutError(f"magic failed on {tcl}, see {log}")


def write(sizes: Sizes, tcl: Path):
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script(sizes))
