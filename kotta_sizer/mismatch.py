import json
import math
from functools import lru_cache
from pathlib import Path

FIT = Path(__file__).resolve().parents[1] / "data" / "pelgrom.json"
FORMS = {
    "sky130_fd_pr__nfet_01v8": "geometry_factor",
    "sky130_fd_pr__pfet_01v8": "plain",
}
ENTRY_KEYS = ("form", "a_vt_mv_um", "a_vt_se_mv_um", "geometries", "current_factor", "area_quadrupled",
              "area_scaled")


class MismatchError(ValueError):
    pass


def form_of(model: str) -> str:
    try:
        return FORMS[model]
    except KeyError:
        raise MismatchError(f"no mismatch form for {model!r}") from None


def form_factor(form: str, w: float, l: float) -> float:
    # the kit scales the whole threshold shift of nfet_01v8, mismatch included, by a factor of W and L
    if form == "plain":
        return 1 / math.sqrt(w * l)
    if form == "geometry_factor":
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return factor / math.sqrt(w * l)
    raise MismatchError(f"no mismatch form {form!r}")


def geometry_factor(model: str, w: float, l: float) -> float:
    return form_factor(form_of(model), w, l) * math.sqrt(w * l)


def load_fit(path: Path = FIT) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MismatchError(f"{path}: fit not found; run make fit") from None
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict) or not data["devices"]:
        raise MismatchError(f"{path}: no devices in the fit")

    for model, entry in data["devices"].items():
        missing = [key for key in ENTRY_KEYS if key not in entry]
        if missing:
            raise MismatchError(f"{path}: {model} lacks {', '.join(missing)}")
        try:
            positive = float(entry["a_vt_mv_um"]) > 0 and float(entry["a_vt_se_mv_um"]) > 0
        except (TypeError, ValueError):
            positive = False
        if not positive:
            raise MismatchError(f"{path}: {model} has a coefficient or error that is not a positive number")
        if model in FORMS and entry["form"] != FORMS[model]:
            raise MismatchError(f"{path}: {model} was fitted in form {entry['form']!r}, not {FORMS[model]!r}")
    return data


@lru_cache(maxsize=None)
def _fitted(path: Path) -> dict:
    return load_fit(path)


def coefficient_mv_um(model: str, path: Path = FIT) -> float:
    # Pelgrom's A_VT of a pair, fitted by kotta-sizer fit
    devices = _fitted(Path(path))["devices"]
    if model not in devices:
        raise MismatchError(f"{path}: no fit for {model}")
    return float(devices[model]["a_vt_mv_um"])


def unit_sigma_mv(model: str, w: float, l: float, path: Path = FIT) -> float:
    return coefficient_mv_um(model, path) / math.sqrt(2) * form_factor(form_of(model), w, l)


def pair_sigma_mv(model: str, w: float, l: float, units: int, path: Path = FIT) -> float:
    return math.sqrt(2) * unit_sigma_mv(model, w, l, path) / math.sqrt(units)
