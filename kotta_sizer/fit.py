import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from kotta_sizer import mismatch, montecarlo, pending, spice
from kotta_sizer.spice import kit_root

GRID_W = (0.5, 1.0, 2.0, 4.0)
GRID_L = (0.5, 1.0, 2.0, 4.0)
PAIRS = 1000
STRONG_PAIRS = 300
PER_DECK = 50
SECTION = "tt_mm"
MODELS_FET = Path("libs.tech") / "combined" / "continuous" / "models_fet.spice"


class FitError(mismatch.MismatchError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    form: str
    density: float
    strong_density: float
    seed_base: int

    @property
    def short(self) -> str:
        return self.model.removeprefix("sky130_fd_pr__")


# current densities in A per square: about gm/ID = 20 for the fit, about 8 for the current-factor run
DEVICES = {
    model: Device(model, polarity, mismatch.FORMS[model], density, strong_density, seed_base)
    for model, polarity, density, strong_density, seed_base in (
        ("sky130_fd_pr__nfet_01v8", "n", 0.3e-6, 8e-6, 100_000),
        ("sky130_fd_pr__pfet_01v8", "p", 0.1e-6, 2.5e-6, 200_000),
    )
}

AREA_UNITS = 4
AREA_GEOMETRY = (1.0, 1.0)


# kit bins

def bins(kit: str, model: str) -> list[dict[str, float]]:
    path = kit_root(kit) / MODELS_FET
    if not path.is_file():
        raise FitError(f"kit {kit!r} has no FET models at {path}")
    text = path.read_text()
    subckt = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if subckt is None:
        raise FitError(f"{path}: no subcircuit {model}")
    inner = re.search(rf"^M{re.escape(model)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", subckt.group(0), re.M | re.I)
    if inner is None:
        raise FitError(f"{path}: subcircuit {model} names no model")
    base = inner.group(1)

    found = []
    cards = re.finditer(rf"^\.model\s+{re.escape(base)}\.\d+\s+\w+(.*?)(?=^\.model|^\.subckt|^\.ends|\Z)",
                        text, re.M | re.S | re.I)
    for card in cards:
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*(\S+)", card.group(1), re.I)
            if match is None:
                raise FitError(f"{path}: a bin of {base} has no {key}")
            limits[key] = float(match.group(1)) * 1e6
        found.append(limits)
    if not found:
        raise FitError(f"{path}: no bins of {base}")
    return found


def check_inside_bins(kit: str, model: str, geometries: list[tuple[float, float]]) -> None:
    table = bins(kit, model)
    for w, l in geometries:
        inside = any(card["lmin"] <= l * (1 + 1e-9) and l <= card["lmax"] * (1 + 1e-9)
                     and card["wmin"] <= w * (1 + 1e-9) and w <= card["wmax"] * (1 + 1e-9) for card in table)
        if not inside:
            raise FitError(f"{model} at W = {w} um, L = {l} um lies outside the kit's bins")


# decks

def pair_deck(device: Device, w: float, l: float, pairs: int, density: float, seed: int, name: str,
              units: int = 1) -> spice.Deck:
    current = density * units * w / l
    rail = "vdd" if device.polarity == "p" else "0"
    lines = ["vdd vdd 0 1.8"]
    for pair in range(pairs):
        for side in ("a", "b"):
            node = f"{side}{pair}"
            for unit in range(units):
                lines.append(f"x{node}u{unit} {node} {node} {rail} {rail} {device.model} w={w:g} l={l:g}")
            if device.polarity == "p":
                lines.append(f"i{node} {node} 0 {current:g}")
            else:
                lines.append(f"i{node} vdd {node} {current:g}")

    inner = f"@m.xa0u0.m{device.model}"
    lines += [".control", "op", f"let gm_id = {inner}[gm] / abs({inner}[id])", "print gm_id"]
    lines += [f"print v(a{pair}) v(b{pair})" for pair in range(pairs)]
    lines += [".endc"]
    values = ("gm_id",) + tuple(f"v({side}{pair})" for pair in range(pairs) for side in "ab")
    title = f"{device.short} pairs at W = {w:g} um, L = {l:g} um, {units} unit(s) per device, {density:g} A per square"
    return spice.Deck(name=name, title=title, section=SECTION, body="\n".join(lines), values=values, seed=seed)


def plan(device: Device, w: float, l: float, pairs: int, density: float, seed: int, label: str,
         units: int = 1, per_deck: int = PER_DECK) -> list[spice.Deck]:
    decks = []
    for index, start in enumerate(range(0, pairs, per_deck)):
        count = min(per_deck, pairs - start)
        name = f"{device.short}_{label}_w{w:g}_l{l:g}_{index}"
        decks.append(pair_deck(device, w, l, count, density, seed + index, name, units))
    return decks


def offsets(decks: list[spice.Deck], results: dict) -> tuple[list[float], float]:
    values = []
    for deck in decks:
        printed = results[deck.name]
        pairs = (len(deck.values) - 1) // 2
        values += [(printed[f"v(a{pair})"] - printed[f"v(b{pair})"]) * 1e3 for pair in range(pairs)]
    return values, results[decks[0].name]["gm_id"]


# statistics

@dataclass(frozen=True)
class Sample:
    w: float
    l: float
    pairs: int
    sigma_mv: float


def fit_coefficient(samples: list[Sample], form: str) -> tuple[float, float]:
    # weighted on variance, whose relative spread is sqrt(2/(n-1)) whatever the coefficient
    if not samples:
        raise FitError("no geometries to fit")
    weights = [sample.pairs - 1 for sample in samples]
    if min(weights) < 1:
        raise FitError("every geometry needs two pairs at least")
    squares = [(sample.sigma_mv / mismatch.form_factor(form, sample.w, sample.l)) ** 2 for sample in samples]
    coefficient_sq = sum(weight * square for weight, square in zip(weights, squares)) / sum(weights)
    coefficient = math.sqrt(coefficient_sq)
    return coefficient, coefficient / math.sqrt(2 * sum(weights))


def residuals(samples: list[Sample], form: str, coefficient: float) -> list[dict]:
    rows = []
    for sample in samples:
        predicted = coefficient * mismatch.form_factor(form, sample.w, sample.l)
        error = predicted / math.sqrt(2 * (sample.pairs - 1))
        rows.append({"predicted_mv": predicted, "residual_pct": 100 * (sample.sigma_mv / predicted - 1),
                     "residual_se": (sample.sigma_mv - predicted) / error})
    return rows


def agrees(fitted: float, error: float, expected: float, count: float = 3) -> bool:
    if error <= 0 or fitted <= 0 or expected <= 0:
        raise FitError(f"coefficient {fitted} with error {error} against {expected} cannot be compared")
    return abs(fitted - expected) <= count * error


@dataclass(frozen=True)
class StrongSample:
    w: float
    l: float
    pairs: int
    sigma_mv: float
    gm_id: float


def current_factor(samples: list[StrongSample], form: str, coefficient: float) -> tuple[float, float]:
    # the variance left after the threshold term, referred to a current factor through ID/gm;
    # returns A_beta squared in %^2 um^2 and its standard error, signed so a zero term scatters about 0
    estimates = []
    for sample in samples:
        threshold = coefficient * mismatch.form_factor(form, sample.w, sample.l)
        scale = sample.w * sample.l / (1e3 / sample.gm_id) ** 2 * 1e4
        left = (sample.sigma_mv ** 2 - threshold ** 2) * scale
        spread = math.sqrt(2 / (sample.pairs - 1)) * threshold ** 2 * scale
        estimates.append((left, spread))
    if not estimates:
        raise FitError("no strong-inversion geometries")
    weights = [1 / spread ** 2 for _, spread in estimates]
    value = sum(weight * left for weight, (left, _) in zip(weights, estimates)) / sum(weights)
    return value, 1 / math.sqrt(sum(weights))


def ratio_band(pairs_one: int, pairs_two: int, count: float = 3) -> float:
    # relative band of the ratio of two independent sample sigmas
    if min(pairs_one, pairs_two) < 2:
        raise FitError("a band needs two pairs at least")
    return count * math.sqrt(1 / (2 * (pairs_one - 1)) + 1 / (2 * (pairs_two - 1)))


def within_ratio(measured: float, expected: float, band: float) -> bool:
    if measured <= 0 or expected <= 0:
        raise FitError(f"ratio {measured} against {expected} cannot be compared")
    return abs(measured / expected - 1) <= band


# the whole fit

def _round(value, digits: int = 5):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {key: _round(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [_round(item, digits) for item in value]
    return value


def measure(kit: str, work: Path, workers: int | None = None, pairs: int = PAIRS,
            strong_pairs: int = STRONG_PAIRS, grid_w=GRID_W, grid_l=GRID_L,
            models=tuple(DEVICES)) -> dict:
    geometries = [(w, l) for w in grid_w for l in grid_l]
    jobs = {}
    for model in models:
        device = DEVICES[model]
        check_inside_bins(kit, model, geometries + [AREA_GEOMETRY])
        for index, (w, l) in enumerate(geometries):
            seed = device.seed_base + 100 * index
            jobs[(model, w, l, "main")] = plan(device, w, l, pairs, device.density, seed + 1, "main")
            jobs[(model, w, l, "strong")] = plan(device, w, l, strong_pairs, device.strong_density,
                                                 seed + 50_001, "strong")
        # four units per device against one, at the same seeds' count
        w, l = AREA_GEOMETRY
        jobs[(model, w, l, "area")] = plan(device, w, l, pairs, device.density, device.seed_base + 90_001,
                                           "area", units=AREA_UNITS, per_deck=PER_DECK // 2)
        if (w, l) not in geometries:
            jobs[(model, w, l, "main")] = plan(device, w, l, pairs, device.density, device.seed_base + 80_001, "main")

    decks = [deck for group in jobs.values() for deck in group]
    results = spice.run(decks, work, kit=kit, workers=workers, what=f"fit: pairs of {kit}'s Monte Carlo in {len(decks)} decks",
                        every=spice.PROGRESS_EVERY)

    record = {}
    for (model, w, l, label), group in jobs.items():
        values, gm_id = offsets(group, results)
        record[(model, w, l, label)] = {
            "pairs": len(values), "seeds": [group[0].seed, group[-1].seed],
            "mean_mv": sum(values) / len(values), "sigma_mv": montecarlo.sigma(values), "gm_id": gm_id,
        }
    return record


def summarise(record: dict, kit: str, grid_w=GRID_W, grid_l=GRID_L) -> dict:
    geometries = [(w, l) for w in grid_w for l in grid_l]
    models = sorted({key[0] for key in record})
    data = {
        "generator": "kotta-sizer fit (make fit); every run lists its pairs and its first and last seed, one seed per deck",
        "kit": kit,
        "section": SECTION,
        "devices": {},
    }
    for model in models:
        device = DEVICES[model]
        main = [record[(model, w, l, "main")] for w, l in geometries]
        samples = [Sample(w, l, run["pairs"], run["sigma_mv"]) for (w, l), run in zip(geometries, main)]
        coefficient, error = fit_coefficient(samples, device.form)

        rows = []
        for (w, l), run, residual in zip(geometries, main, residuals(samples, device.form, coefficient)):
            strong = record[(model, w, l, "strong")]
            rows.append({"w_um": w, "l_um": l, **{key: run[key] for key in ("pairs", "seeds", "mean_mv", "sigma_mv", "gm_id")},
                         **residual, "strong": strong})

        strong_samples = [StrongSample(w, l, record[(model, w, l, "strong")]["pairs"],
                                       record[(model, w, l, "strong")]["sigma_mv"],
                                       record[(model, w, l, "strong")]["gm_id"]) for w, l in geometries]
        beta_sq, beta_error = current_factor(strong_samples, device.form, coefficient)

        w, l = AREA_GEOMETRY
        one, four = record[(model, w, l, "main")], record[(model, w, l, "area")]
        area_band = ratio_band(one["pairs"], four["pairs"])
        quadrupled = four["sigma_mv"] / one["sigma_mv"]

        # the same four times the area by scaling W and L, where the kit's factor bends the law
        w_small, l_small = min(grid_w), min(grid_l)
        if (2 * w_small, 2 * l_small) not in geometries:
            raise FitError(f"the grid lacks W = {2 * w_small} um, L = {2 * l_small} um for the scaled-area check")
        small, scaled = record[(model, w_small, l_small, "main")], record[(model, 2 * w_small, 2 * l_small, "main")]
        ratio = scaled["sigma_mv"] / small["sigma_mv"]
        band = ratio_band(small["pairs"], scaled["pairs"])
        scaled_entry = {"from": [w_small, l_small], "to": [2 * w_small, 2 * l_small], "ratio": ratio,
                        "departure_pct": 100 * (ratio / 0.5 - 1), "band_pct": 100 * band,
                        "within_band": within_ratio(ratio, 0.5, band)}

        data["devices"][model] = {
            "form": device.form,
            "a_vt_mv_um": coefficient,
            "a_vt_se_mv_um": error,
            "density_a_per_square": device.density,
            "strong_density_a_per_square": device.strong_density,
            "geometries": rows,
            "current_factor": {"a_beta_sq_pct2_um2": beta_sq, "se_pct2_um2": beta_error,
                               "zero_within_se": abs(beta_sq) <= beta_error},
            "area_quadrupled": {"geometry": [w, l], "units": AREA_UNITS, "one": one, "four": four,
                                "ratio": quadrupled, "band_pct": 100 * area_band,
                                "within_band": within_ratio(quadrupled, 0.5, area_band)},
            "area_scaled": scaled_entry,
        }
    return _round(data)


def write(data: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def plot(data: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.5))
    for (model, entry), colour in zip(data["devices"].items(), ("tab:blue", "tab:red")):
        rows = entry["geometries"]
        x = [1 / math.sqrt(row["w_um"] * row["l_um"]) for row in rows]
        axes.plot(x, [row["sigma_mv"] for row in rows], "o", color=colour, label=f"{model} Monte Carlo")
        axes.plot(x, [row["predicted_mv"] for row in rows], "x", color=colour,
                  label=f"fit {entry['a_vt_mv_um']:.3f} mV um ({entry['form']})")
        line = [min(x), max(x)]
        axes.plot(line, [entry["a_vt_mv_um"] * value for value in line], "--", color=colour, linewidth=0.8,
                  label=f"plain law at {entry['a_vt_mv_um']:.3f} mV um")
    axes.set_xlabel("1/sqrt(WL) (1/um)")
    axes.set_ylabel("pair sigma of VGS (mV)")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# judgement of a written fit

def load(path: Path) -> dict:
    return mismatch.load_fit(path)


def judge(data: dict, pending_path: Path) -> tuple[list[str], list[str]]:
    lines, failures = [], []
    for model, entry in data["devices"].items():
        short = model.removeprefix("sky130_fd_pr__")
        lines.append(f"{short}: A_VT {entry['a_vt_mv_um']:.4f} +- {entry['a_vt_se_mv_um']:.4f} mV um "
                     f"({entry['form']}) over {len(entry['geometries'])} geometries")
        worst = max(entry["geometries"], key=lambda row: abs(row["residual_se"]))
        lines.append(f"{short}: worst residual {worst['residual_pct']:+.2f}% ({worst['residual_se']:+.2f} standard errors) "
                     f"at W = {worst['w_um']} um, L = {worst['l_um']} um")

        beta = entry["current_factor"]
        quadrupled = entry["area_quadrupled"]
        scaled = entry["area_scaled"]
        lines.append(f"{short}: current factor A_beta^2 {beta['a_beta_sq_pct2_um2']:+.3f} +- {beta['se_pct2_um2']:.3f} %^2 um^2")
        lines.append(f"{short}: {quadrupled['units']} units at W = {quadrupled['geometry'][0]} um, "
                     f"L = {quadrupled['geometry'][1]} um give {quadrupled['ratio']:.4f} of one unit's sigma "
                     f"(0.5 within {quadrupled['band_pct']:.1f}%)")
        lines.append(f"{short}: W and L doubled from {scaled['from']} um give {scaled['ratio']:.4f} of the sigma, "
                     f"{scaled['departure_pct']:+.1f}% from half (band {scaled['band_pct']:.1f}%)")

        checks = [
            (f"kotta:miss:current_factor_{short}", abs(beta["a_beta_sq_pct2_um2"]) <= beta["se_pct2_um2"]),
            (f"kotta:miss:area_quadrupled_{short}",
             within_ratio(quadrupled["ratio"], 0.5, quadrupled["band_pct"] / 100)),
            (f"kotta:miss:area_scaled_{short}", within_ratio(scaled["ratio"], 0.5, scaled["band_pct"] / 100)),
        ]
        for key, met in checks:
            failure = judge_pending(pending_path, key, met)
            if failure:
                failures.append(failure)
            elif not met:
                lines.append(f"{short}: listed miss {key}")
    return lines, failures


def judge_pending(pending_path: Path, key: str, met: bool) -> str | None:
    try:
        return pending.judge(pending_path, key, met)
    except pending.PendingError as error:
        raise FitError(str(error)) from None
