from dataclasses import replace
from pathlib import Path

from kotta_sizer import layout
from kotta_sizer.sizes import load

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["input_pair", "input_pair_abba", "input_pair_cc4x4"]


def cell_sizes(cell):
    # generated files quote their sizes file, so keep the path relative as the Makefile does
    sizes = load(ROOT / "sizes" / f"{cell}.toml")
    return replace(sizes, source=sizes.source.relative_to(ROOT))


def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("# open items\n" + "".join(f"{row} reason\n" for row in rows))
    return path


def drawn_layout(sizes, folder, drop=None):
    # drop leaves out the generator call of one unit, as a deleted dummy would
    text = layout.script(sizes)
    if drop:
        text = "\n".join(line for line in text.splitlines() if f" {drop} " not in line)
    tcl = folder / f"{sizes.cell}.tcl"
    tcl.write_text(text)
    gds = folder / f"{sizes.cell}.gds"
    layout.magic_run(tcl, gds, sizes.kit)
    return gds
