"""What the slice's bench runners share: the specification's corners, the netlists a bench includes, the
column load and the CDS capacitor, and the ngspice vectors of a device's parameters."""
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import gmid, layout, sizes, spice

LIMITS = Path("signoff") / "comparator.limits.toml"
SLICE_NETLISTS = (Path("cells") / "comparator_slice" / "comparator_slice.spice",
                  Path("cells") / "input_pair" / "input_pair.spice")
COLUMN_NETLISTS = SLICE_NETLISTS + (Path("cells") / "pixel_3t" / "pixel_3t.spice",
                                    Path("cells") / "column_source" / "column_source.spice")

# the row's drivers in the convert bench are cells of the kit's standard library
STANDARD_CELLS = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
STANDARD_PREFIX = "sky130_fd_sc_hd__"
KIT = "sky130A"

# the column line of a 1000-row column
COLUMN_F = 1e-12
# cap_mim_m3_1: 2 fF/um2 over the drawn sides, each grown by 0.15 um (sw_cap_mim_ca, sw_cap_mim_dw)
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
CDS = ("cds_cap", "C1")

# figures are read as printed, so a limit is met to within rounding of the last bit
ROUNDING = 1e-9

DEVICE = "@m.xdut.{path}.msky130_fd_pr__{model}[{parameter}]"

# the slice's sizes, and where its schematic places each own cell
SIZES = Path("sizes") / "comparator_slice.toml"
PAIR_SIZES = Path("sizes") / "input_pair.toml"
PLACED = {"comparator_slice": "", "input_pair": "xpair", "load_pair": "xload", "second_stage": "xstage",
          "bias": "xbias", "latch": "xlatch"}


class BenchError(RuntimeError):
    pass


@contextmanager
def raised_as(kind: type[Exception]):
    """Each runner reports a shared step's failure as its own error."""
    try:
        yield
    except BenchError as error:
        raise kind(str(error)) from None


@dataclass(frozen=True)
class Point:
    corner: str
    section: str
    temp: float
    vdd: float
    vcm: float
    seed: int | None


def point(corner: str, vcm: float, seed: int | None, limits: Path = LIMITS) -> Point:
    """The specification's corner by name; with a seed, the section with mismatch (tt_mm for tt)."""
    try:
        found = gmid.corners(limits)
    except gmid.GmidError as error:
        raise BenchError(str(error)) from None
    for entry in found:
        if entry.name == corner:
            section = f"{entry.process}_mm" if seed is not None else entry.process
            return Point(corner, section, entry.temp, entry.vdd, vcm, seed)
    raise BenchError(f"{limits}: no corner named {corner!r}")


def bench_text(path: Path) -> str:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"no bench at {path}") from None
    if not text.startswith("*"):
        raise BenchError(f"{path}: the first line must be the title")
    if ".control" not in text or "\n.endc" not in text:
        raise BenchError(f"{path}: no .control section")
    return text


def body(text: str, chosen: Point, root: Path, netlists=SLICE_NETLISTS) -> str:
    header = [f".param vdd={chosen.vdd:g} vcm={chosen.vcm:g}"]
    for netlist in netlists:
        path = (root / netlist).resolve()
        if not path.is_file():
            raise BenchError(f"no netlist at {path}: run make schematic and make netlist")
        header.append(f".include {path}")
    if STANDARD_PREFIX in text:
        try:
            path = spice.kit_root(KIT) / STANDARD_CELLS
        except spice.KitError as error:
            raise BenchError(str(error)) from None
        if not path.is_file():
            raise BenchError(f"the bench drives its inputs through standard cells, and there is no library at {path}")
        header.append(f".include {path}")
    # the title line is the runner's
    return "\n".join(header + text.split("\n", 1)[1:])


def device_echoes(points: dict, indent: str = "") -> list[str]:
    """Control lines that print each named probe at the current operating point."""
    lines = []
    for name, found in points.items():
        lines += [f"{indent}let {name} = {found.expression()}", f"{indent}echo op_{name} = $&{name}"]
    return lines


# a device's kit instances in the slice

@dataclass(frozen=True)
class Probe:
    """A parameter of one device, summed over the kit instances that draw it."""
    paths: tuple[str, ...]
    model: str
    parameter: str

    def expression(self) -> str:
        terms = [f"abs({DEVICE.format(path=path, model=self.model, parameter=self.parameter)})" for path in self.paths]
        return terms[0] if len(terms) == 1 else "(" + " + ".join(terms) + ")"


def units(cell: str, name: str, root: Path = Path(".")) -> tuple[tuple[str, ...], str]:
    """The paths of a device's kit instances below the slice's instance, and its model without the kit's
    prefix. The pair cell's instances are named by the layout's places, every other cell's by the sizes file."""
    if cell not in PLACED:
        raise BenchError(f"the slice places no cell {cell!r}; it places {', '.join(PLACED)}")
    try:
        if cell == "input_pair":
            pair = sizes.load(root / PAIR_SIZES)
            if name not in pair.names:
                raise BenchError(f"{root / PAIR_SIZES}: no device {name}")
            names = [unit.name for unit in layout.plan(pair) if unit.device == name]
            model = pair.model
        else:
            device = sizes.read(root / SIZES).device(cell, name)
            names, model = device.instances, device.model
    except (sizes.SizesError, layout.LayoutError) as error:
        raise BenchError(str(error)) from None
    prefix = f"{PLACED[cell]}." if PLACED[cell] else ""
    return tuple(f"{prefix}x{unit.lower()}" for unit in names), model.removeprefix("sky130_fd_pr__")


def probe(cell: str, name: str, parameter: str, root: Path = Path(".")) -> Probe:
    paths, model = units(cell, name, root)
    return Probe(paths, model, parameter)


def probes(specs: dict, root: Path = Path(".")) -> dict[str, Probe]:
    """Each named (cell, device, parameter) as a probe of the slice."""
    return {name: probe(cell, device, parameter, root) for name, (cell, device, parameter) in specs.items()}


def capacitor_f(chosen: sizes.SizesFile, cell: str = CDS[0], name: str = CDS[1]) -> float:
    """A MIM capacitor's capacitance from its drawn sides in a sizes file."""
    for capacitor in chosen.capacitors:
        if (capacitor.cell, capacitor.name) == (cell, name):
            sides = (capacitor.w + MIM_GROWTH_UM) * (capacitor.l + MIM_GROWTH_UM)
            return MIM_F_PER_UM2 * sides * capacitor.multiplier
    raise BenchError(f"{chosen.source}: no capacitor {name} in {cell}")


def cds_f(root: Path = Path(".")) -> float:
    """The CDS capacitor of the slice's sizes file."""
    try:
        return capacitor_f(sizes.read(root / SIZES))
    except sizes.SizesError as error:
        raise BenchError(str(error)) from None
