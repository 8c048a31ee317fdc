import math

# per-instance threshold mismatch coefficients in mV·um, as the kit's models_global.spice draws them
COEFFICIENT_MV_UM = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__pfet_01v8": 5.856,
}


def geometry_factor(model: str, w: float, l: float) -> float:
    # the kit scales the whole threshold shift of nfet_01v8, mismatch included, by this factor
    if model == "sky130_fd_pr__nfet_01v8":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    if model == "sky130_fd_pr__pfet_01v8":
        return 1.0
    raise ValueError(f"no mismatch form for {model!r}")


def unit_sigma_mv(model: str, w: float, l: float) -> float:
    return COEFFICIENT_MV_UM[model] / math.sqrt(w * l) * geometry_factor(model, w, l)


def pair_sigma_mv(model: str, w: float, l: float, units: int) -> float:
    return math.sqrt(2) * unit_sigma_mv(model, w, l) / math.sqrt(units)
