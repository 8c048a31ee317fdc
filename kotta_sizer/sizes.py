import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import patterns

KITS = ("sky130A",)
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    cell: str
    kit: str
    pattern: str
    model: str
    w_finger: float
    l: float
    fingers: int
    multiplier: int
    source: Path

    @property
    def w_total(self) -> float:
        return self.multiplier * self.fingers * self.w_finger


def kit_root(kit: str) -> Path:
    if kit not in KITS:
        raise SizesError(f"kit {kit!r} is not supported; kotta-sizer draws on {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizesError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise SizesError(f"kit {kit!r} is not installed under {pdk_root}")
    return root


def load(path: str | Path) -> Sizes:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: sizes file not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not readable as TOML ({error})") from None

    try:
        device = data["device"]
        sizes = Sizes(
            cell=str(data["cell"]),
            kit=str(data["kit"]),
            pattern=str(data["pattern"]),
            model=str(device["model"]),
            w_finger=float(device["w_finger"]),
            l=float(device["l"]),
            fingers=int(device["fingers"]),
            multiplier=int(device["multiplier"]),
            source=path,
        )
    except KeyError as error:
        raise SizesError(f"{path}: missing key {error.args[0]!r}") from None
    except (TypeError, ValueError) as error:
        raise SizesError(f"{path}: bad value ({error})") from None

    kit_root(sizes.kit)
    if sizes.model not in MODELS:
        raise SizesError(f"{path}: device {sizes.model!r} is not one of {', '.join(MODELS)}")
    if sizes.l < 0.15 or sizes.w_finger < 0.42:
        raise SizesError(f"{path}: W {sizes.w_finger} um or L {sizes.l} um is below the kit's minimum")
    if sizes.fingers < 1 or sizes.multiplier < 1:
        raise SizesError(f"{path}: fingers and multiplier must be at least 1")

    try:
        core = patterns.unit_map(sizes.pattern, ring=False)
    except patterns.PatternError as error:
        raise SizesError(f"{path}: {error}") from None
    per_device = sum(1 for unit in core if unit.device == "A")
    if per_device != sizes.multiplier:
        raise SizesError(
            f"{path}: pattern {sizes.pattern} places {per_device} units per device, "
            f"but the multiplier is {sizes.multiplier}")
    return sizes
