from dataclasses import replace
from pathlib import Path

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
