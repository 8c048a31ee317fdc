"""A sizes file other than the committed one, staged in a folder laid out as the repository, so that the
benches run on its netlists."""
import shutil
import subprocess
from pathlib import Path

from kotta_sizer import layout, netlist, schematic, sizes

SLICE = "comparator_slice"
PAIR = "input_pair"
# the benches, the specification and the tables are read where they stand
SHARED = ("benches", "signoff", "data")
DRAWN = ("*.sch", "*.sym")


class StageError(RuntimeError):
    pass


def stage(chosen: sizes.SizesFile, folder: Path, root: Path = Path("."), first_line: str | None = None) -> Path:
    """Writes chosen and its pair cell's file into folder/sizes, sizes copies of the schematics from them,
    writes the pair's netlist and exports the others with the Makefile's own recipe."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    if folder == root:
        raise StageError(f"{folder}: a staged sizes file needs a folder of its own, not the repository")
    try:
        if folder.exists():
            shutil.rmtree(folder)
        (folder / "sizes").mkdir(parents=True)
        for name in SHARED:
            (folder / name).symlink_to(root / name)
        shutil.copy(root / "xschemrc", folder / "xschemrc")
        for drawn in sorted((root / "cells").iterdir()):
            if drawn.is_dir():
                (folder / "cells" / drawn.name).mkdir(parents=True)
                for pattern in DRAWN:
                    for path in drawn.glob(pattern):
                        shutil.copy(path, folder / "cells" / drawn.name / path.name)
    except OSError as error:
        raise StageError(f"{folder}: cannot stage the sizes ({error.strerror or error})") from None

    line = first_line or chosen.origin
    slice_path, pair_path = folder / "sizes" / f"{SLICE}.toml", folder / "sizes" / f"{PAIR}.toml"
    slice_path.write_text(sizes.render(chosen, line))
    pair_path.write_text(sizes.render(sizes.cell_file(chosen, PAIR), line))

    try:
        staged = sizes.read(slice_path)
        schematic.write(staged, folder / "cells")
        netlist.write(sizes.load(pair_path), folder / "cells" / PAIR / f"{PAIR}.spice")
    except (sizes.SizesError, schematic.SchematicError, layout.LayoutError) as error:
        raise StageError(f"{folder}: {error}") from None
    result = subprocess.run(["make", "--no-print-directory", "-f", str(root / "Makefile"), "schematic"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise StageError(f"{folder}: the schematics' export failed: {' | '.join(tail)}")
    return folder
