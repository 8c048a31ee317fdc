"""What the slice's bench runners share: the specification's corners, the netlists a bench includes, the
column load and the CDS capacitor, and the ngspice vectors of a device's parameters."""
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import gmid

LIMITS = Path("signoff") / "comparator.limits.toml"
SLICE_NETLISTS = (Path("cells") / "comparator_slice" / "comparator_slice.spice",
                  Path("cells") / "input_pair" / "input_pair.spice")
COLUMN_NETLISTS = SLICE_NETLISTS + (Path("cells") / "pixel_3t" / "pixel_3t.spice",
                                    Path("cells") / "column_source" / "column_source.spice")

# the column line of a 1000-row column
COLUMN_F = 1e-12
# cap_mim_m3_1: 2 fF/um2 over the drawn sides, each grown by 0.15 um (sw_cap_mim_ca, sw_cap_mim_dw)
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
CDS_F = MIM_F_PER_UM2 * (10 + MIM_GROWTH_UM) ** 2

# figures are read as printed, so a limit is met to within rounding of the last bit
ROUNDING = 1e-9

DEVICE = "@m.xdut.{path}.msky130_fd_pr__{model}[{parameter}]"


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
    # the title line is the runner's
    return "\n".join(header + text.split("\n", 1)[1:])


def device_echoes(points: dict, indent: str = "") -> list[str]:
    """Control lines that print each named device parameter at the current operating point."""
    lines = []
    for name, (path, model, parameter) in points.items():
        lines += [f"{indent}let {name} = abs({DEVICE.format(path=path, model=model, parameter=parameter)})",
                  f"{indent}echo op_{name} = $&{name}"]
    return lines
