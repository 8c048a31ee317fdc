"""kotta-sizer size: the slice's sizes, the split of each matched array and its pattern, chosen from the
predicted offset, area and supply current."""
import math
import multiprocessing
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from kotta_sizer import area, convert, gmid, mismatch, montecarlo, patterns, predict, sizes, spice, stage

NFET, PFET = predict.NFET, predict.PFET
LIMITS = Path("signoff") / "comparator.limits.toml"
HAND = Path("sizes") / "comparator_slice_hand.toml"
CHOSEN = Path("sizes") / "comparator_slice.toml"
FRONT = Path("data") / "front_comparator_slice.csv"

# the reference of the benches mirrored by every tail, one unit of the same size
REFERENCE_W, REFERENCE_L = 2.0, 2.0
# the gm/ID tables reach this W per finger
MAX_W = 8.0
# one finger, or an even count of them
FINGERS = (1, 2, 4)
# dummies of this L at the ends of a ring around units at least END_FACTOR times as long
END_L = 0.5
END_FACTOR = 4
# the pair cell's layout writer draws nfet units of one finger, W of 2 um and L of 0.5 um at least
PAIR_CELL = "input_pair"
PAIR_MIN_W, PAIR_MIN_L = 2.0, 0.5
# W and L on the grid that the layout writer's half-widths need
GRID = 0.01


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    whole: bool = False


# W is the total of one device over its units and fingers
VARIABLES = (
    Variable("input_w", 4.0, 16.0),
    Variable("input_l", 0.5, 2.0),
    Variable("source_w", 0.84, 12.0),
    Variable("source_l", 1.0, 16.0),
    Variable("load_w", 0.84, 6.0),
    Variable("load_l", 2.0, 20.0),
    Variable("stage_w", 0.84, 8.0),
    Variable("stage_l", 0.5, 4.0),
    Variable("mirror_w", 0.84, 8.0),
    Variable("mirror_l", 0.5, 8.0),
    Variable("tail_units", 2, 6, whole=True),
    Variable("stage_tail_units", 1, 6, whole=True),
    # each source's current over what one input device takes from the tail
    Variable("source_ratio", 1.1, 3.0),
    # the cascodes' bias diode: a longer one sets the fold lower, giving the sources VDS and taking it from the pair
    Variable("cascode_bias_l", 2.0, 20.0),
    # the bias branches' sinks from VB, each a unit of the reference's W at a longer L for less current
    Variable("source_bias_l", 2.0, 8.0),
    Variable("cascode_bias_sink_l", 2.0, 8.0),
)

# each matched array's devices and the variables of their W and L
ARRAYS = {
    ("input_pair", ("M1", "M2")): ("input_w", "input_l"),
    ("load_pair", ("MP1", "MP2")): ("source_w", "source_l"),
    ("load_pair", ("MN1", "MN2")): ("load_w", "load_l"),
    ("second_stage", ("MQ1", "MQ2")): ("stage_w", "stage_l"),
    ("second_stage", ("ML1", "ML2")): ("mirror_w", "mirror_l"),
}
TAILS = {"tail_units": ("comparator_slice", "MT"), "stage_tail_units": ("second_stage", "MT2")}
SOURCE_BIAS = ("bias", "MPB")
CASCODE_BIAS = ("bias", "MPC")
BIAS_SINKS = {"source_bias_l": ("bias", "MB1"), "cascode_bias_sink_l": ("bias", "MB2")}


@dataclass(frozen=True)
class Split:
    """One matched array drawn as units: its pattern, fingers per unit, W per finger and dummy ring."""
    pattern: str
    fingers: int
    w_finger: float
    l: float
    ring: str
    end_l: float | None

    @property
    def units(self) -> int:
        return sizes.units_per_device(self.pattern)


def point_of(vector) -> dict[str, float]:
    if len(vector) != len(VARIABLES):
        raise SizeError(f"a point has {len(VARIABLES)} variables, not {len(vector)}")
    found = {}
    for variable, value in zip(VARIABLES, vector):
        value = float(value)
        if not math.isfinite(value):
            raise SizeError(f"{variable.name} = {value!r} is not a number")
        value = min(max(value, variable.low), variable.high)
        found[variable.name] = float(round(value)) if variable.whole else value
    return found


# the split of one array

def ring_of(l: float) -> tuple[str, float | None]:
    if l >= END_FACTOR * END_L:
        return "short_ends", END_L
    return "full", None


def splits(cell: str, model: str, w_total: float, l: float) -> list[Split]:
    """Every legal split of a device of W_total and L: each pattern, each finger count, one W per finger
    within the tables and, for the pair cell, within what its layout writer draws."""
    found = []
    l = snap(l)
    ring, end_l = ring_of(l)
    if cell == PAIR_CELL:
        ring, end_l = "full", None
    for pattern in patterns.PATTERNS:
        for fingers in FINGERS:
            if cell == PAIR_CELL and fingers != 1:
                continue
            w_finger = snap(w_total / (sizes.units_per_device(pattern) * fingers))
            least = PAIR_MIN_W if cell == PAIR_CELL else sizes.MIN_W
            if not least <= w_finger <= MAX_W:
                continue
            if cell == PAIR_CELL and (model != NFET or l < PAIR_MIN_L):
                continue
            found.append(Split(pattern, fingers, w_finger, l, ring, end_l))
    return found


def footprint(split: Split, model: str, limit: float) -> area.Fit:
    return area.fit_array(split.pattern, 2, split.units, model, split.w_finger, split.l, split.fingers,
                          split.ring, split.end_l, limit)


def least_area(cell: str, model: str, w_total: float, l: float, limit: float) -> Split:
    """The split of least area that fits the strip, or the narrowest when none fits."""
    options = splits(cell, model, w_total, l)
    if not options:
        raise SizeError(f"{cell}: no split of W = {w_total:.3g} um at L = {l:.3g} um forms a pattern")
    fitted = [(footprint(option, model, limit), index, option) for index, option in enumerate(options)]
    inside = [entry for entry in fitted if not entry[0].over]
    if inside:
        return min(inside, key=lambda entry: (entry[0].footprint.area, entry[1]))[2]
    return min(fitted, key=lambda entry: (entry[0].footprint.width, entry[1]))[2]


# a point as a sizes file

def with_split(device: sizes.Device, split: Split) -> sizes.Device:
    return replace(device, w_finger=split.w_finger, l=split.l, fingers=split.fingers, multiplier=split.units)


def sized(hand: sizes.SizesFile, point: dict[str, float], chosen: dict | None = None,
          limit: float | None = None) -> sizes.SizesFile:
    """The hand sizes with every searched device set from a point. Each array takes its split from
    chosen where given, else the least-area split."""
    if limit is None:
        limit = area.usable_width(area.strip_limits(LIMITS)[0])
    chosen = chosen or {}
    devices = {(device.cell, device.name): device for device in hand.devices}
    arrays = {}
    for (cell, names), (width, length) in ARRAYS.items():
        model = devices[(cell, names[0])].model
        split = chosen.get((cell, names)) or least_area(cell, model, point[width], point[length], limit)
        for name in names:
            devices[(cell, name)] = with_split(devices[(cell, name)], split)
        arrays[(cell, names)] = split

    for variable, key in TAILS.items():
        devices[key] = replace(devices[key], w_finger=REFERENCE_W, l=REFERENCE_L, fingers=1,
                               multiplier=int(point[variable]))

    # the sources' diode is drawn in their own unit, so each source's current is a ratio of unit counts
    source = devices[("load_pair", "MP1")]
    count = source.multiplier * source.fingers
    # each bias sink carries the reference's current scaled by its L against the reference's
    diode = max(1, round(count * 2 * REFERENCE_L / (point["source_bias_l"] * point["source_ratio"]
                                                   * point["tail_units"])))
    devices[SOURCE_BIAS] = replace(devices[SOURCE_BIAS], w_finger=source.w_finger, l=source.l, fingers=1,
                                   multiplier=diode)

    devices[CASCODE_BIAS] = replace(devices[CASCODE_BIAS], l=snap(point["cascode_bias_l"]))
    for variable, key in BIAS_SINKS.items():
        devices[key] = replace(devices[key], w_finger=REFERENCE_W, l=snap(point[variable]), fingers=1, multiplier=1)

    kept = []
    for array in hand.arrays:
        split = arrays.get((array.cell, array.devices))
        kept.append(array if split is None else
                    replace(array, pattern=split.pattern, ring=split.ring, end_l=split.end_l, rows=None))
    return replace(hand, devices=tuple(devices[(device.cell, device.name)] for device in hand.devices),
                   arrays=tuple(kept))


# predicted figures of a sizes file

@dataclass(frozen=True)
class Limit:
    figure: str
    bound: float
    sense: str
    about: str

    def margin(self, value: float) -> float:
        """How far the value lies inside the limit, negative outside it."""
        return self.bound - value if self.sense == "max" else value - self.bound


class Evaluator:
    """Predicts a sizes file at every corner of the specification from the committed tables, fit and
    corrections, and its area from the area model."""

    def __init__(self, hand: sizes.SizesFile, root: Path = Path("."), tables: predict.Tables | None = None):
        self.root = root
        self.hand = hand
        self.tables = tables or predict.Tables()
        self.reference = predict.bench(root / predict.OFFSET_BENCH)
        self.factor = predict.correction(root / predict.CORRECTION)["factor"]
        self.transfer = predict.kick_correction(root / predict.KICK_CORRECTION)["transfer"]
        self.supplies = predict.corner_supplies(root / LIMITS)
        self.strip_width, self.area_limit = area.strip_limits(root / LIMITS)
        self.copies = area.instance_counts(root / area.SLICE_NETLIST, hand)
        self.limit = area.usable_width(self.strip_width)
        self.gradient = gradient(root / LIMITS)

    def sized(self, point: dict[str, float], chosen: dict | None = None) -> sizes.SizesFile:
        return sized(self.hand, point, chosen, self.limit)

    def figures(self, chosen: sizes.SizesFile) -> dict[str, float]:
        found = [predict.corner_figures(chosen, corner, self.supplies[corner], self.tables, self.reference,
                                        self.factor, reset_transfer=self.transfer)
                 for corner in predict.CORNERS]
        values, _ = predict.worst(found)
        drawn = area.slice_area(chosen, self.copies, self.strip_width)
        if drawn.area is None:
            raise SizeError(f"{len(drawn.unformable)} arrays cannot form their pattern")
        values["az_time_constants_needed"] = found[0].values["az_time_constants_needed"]
        return drawn_figures(values, drawn, self.gradient)


def drawn_figures(values: dict[str, float], drawn: area.SliceArea, slope: tuple[float, float]) -> dict[str, float]:
    """The predicted figures with those that the limits also take from the drawn area: the area, the width,
    the arrays over the strip, the auto-zero margin and the gradient's first-order offset."""
    values = dict(values)
    values["area_um2"] = drawn.area
    values["width_um"] = drawn.width
    values["arrays_over_width"] = sum(array.fit.over for array in drawn.arrays)
    values["az_margin"] = values["az_time_constants"] - values["az_time_constants_needed"]
    values["gradient_mv"] = max(first_order_mv(array, slope) for array in drawn.arrays)
    return values


def gradient(path: Path = LIMITS) -> tuple[float, float]:
    """The stated threshold gradient in V/um, from the parameters of the specification's corners."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except OSError as error:
        raise SizeError(f"{path}: specification not readable ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: specification not readable as TOML ({error})") from None
    for corner in corners:
        params = corner.get("params", {}) if isinstance(corner, dict) else {}
        if "gradient_x" in params and "gradient_y" in params:
            return float(params["gradient_x"]), float(params["gradient_y"])
    raise SizeError(f"{path}: no corner states gradient_x and gradient_y")


def first_order_mv(array: area.ArrayArea, slope: tuple[float, float]) -> float:
    """The threshold difference that a linear gradient leaves between the two devices of an array, from
    the centroids of their units on the array's unit pitch, in mV at the array's own gates."""
    device = array.device
    length, breadth = area.unit_outline(device.model, device.w_finger, device.l, device.fingers)
    gap = area.rules.choice("unit_gap")
    pitch = (length + gap, breadth + area.rules.choice("row_channel"))
    if array.fit.along == "y":
        pitch = (breadth + gap, length + gap)
    units = patterns.unit_map(array.pattern, ring=False)
    first, second = (patterns.centroid(units, letter, *pitch) for letter in "AB")
    return 1000 * abs(slope[0] * (first[0] - second[0]) + slope[1] * (first[1] - second[1]))


# the search's limits: rows of the specification, then the project's own

DELAY_MARGIN = 0.175


def spec_rows(path: Path = LIMITS) -> dict[str, dict]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: specification not found") from None
    except OSError as error:
        raise SizeError(f"{path}: specification not readable ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not readable as TOML ({error})") from None
    return {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}


def row_max(rows: dict[str, dict], name: str, path: Path = LIMITS) -> float:
    value = rows.get(name, {}).get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizeError(f"{path}: no maximum for the {name} row")
    return float(value)


def limits(path: Path = LIMITS) -> tuple[Limit, ...]:
    rows = spec_rows(path)
    delay = row_max(rows, "delay", path)
    return (
        Limit("offset_sigma_mv", row_max(rows, "offset_sigma", path), "max", "offset_sigma row"),
        Limit("supply_current_ua", row_max(rows, "supply_current", path), "max", "supply_current row"),
        Limit("delay_ns", delay * (1 - DELAY_MARGIN), "max",
              f"delay row less a margin of {DELAY_MARGIN:.1%}, corrected delay"),
        Limit("kick_mv", row_max(rows, "kickback", path), "max", "kickback row"),
        Limit("residual_sigma_mv", row_max(rows, "residual_offset", path), "max", "residual_offset row"),
        Limit("headroom_v", 0.0, "min", "input pair's VDS over its saturation voltage at vcm = 1.3 V"),
        Limit("mirror_headroom_v", 0.0, "min", "sources' and tails' VDS over their saturation voltages"),
        Limit("az_margin", 0.0, "min", "auto-zero time constants in the phase over those needed"),
        Limit("arrays_over_width", 0.0, "max", "arrays wider than the strip inside its rails"),
        Limit("gradient_mv", row_max(rows, "gradient_offset", path), "max",
              "gradient_offset row, the largest first-order term of any array at its gates"),
    )


def violations(values: dict[str, float], chosen_limits: tuple[Limit, ...]) -> list[float]:
    """Each limit's excess, scaled by its bound, so that zero or less meets it."""
    return [-limit.margin(values[limit.figure]) / max(abs(limit.bound), 1.0) for limit in chosen_limits]


def broken(values: dict[str, float], chosen_limits: tuple[Limit, ...]) -> list[Limit]:
    return [limit for limit in chosen_limits if limit.margin(values[limit.figure]) < 0]


# the front

OBJECTIVES = ("offset_sigma_mv", "area_um2", "supply_current_ua")
# a point that the predictor cannot place stands far outside every limit
FAILED = 1e3


@dataclass
class Entry:
    """One point of the search with its predicted figures, or the reason it could not be predicted."""
    point: dict[str, float]
    values: dict[str, float] | None
    error: str | None = None


_worker: Evaluator | None = None


def _start(evaluator: Evaluator):
    global _worker
    _worker = evaluator


def evaluate(evaluator: Evaluator, vector) -> Entry:
    point = point_of(vector)
    try:
        return Entry(point, evaluator.figures(evaluator.sized(point)))
    except (SizeError, predict.PredictError, gmid.GmidError, area.AreaError, mismatch.MismatchError,
            sizes.SizesError) as error:
        return Entry(point, None, str(error))


def _evaluate_here(vector) -> Entry:
    return evaluate(_worker, vector)


def hand_variables(hand: sizes.SizesFile) -> dict[str, float]:
    """The hand sizing in the search's variables."""
    found = {}
    for (cell, names), (width, length) in ARRAYS.items():
        device = hand.device(cell, names[0])
        found[width], found[length] = device.w_total, device.l
    for variable, (cell, name) in TAILS.items():
        found[variable] = hand.device(cell, name).multiplier
    source, diode = hand.device("load_pair", "MP1"), hand.device(*SOURCE_BIAS)
    found["cascode_bias_l"] = hand.device(*CASCODE_BIAS).l
    for variable, key in BIAS_SINKS.items():
        found[variable] = hand.device(*key).l
    found["source_ratio"] = (2 * REFERENCE_L * source.w_total
                             / (diode.w_total * found["source_bias_l"] * found["tail_units"]))
    return found


def bounded(found: dict[str, float]) -> list[float]:
    """A point as a vector of the search, each variable held inside its bounds."""
    return [min(max(found[variable.name], variable.low), variable.high) for variable in VARIABLES]


def hand_point(hand: sizes.SizesFile) -> list[float]:
    return bounded(hand_variables(hand))


def search(evaluator: Evaluator, chosen_limits: tuple[Limit, ...], seed: int, population: int, generations: int,
           workers: int = 1, progress=None, starts: list[dict[str, float]] = ()) -> list[Entry]:
    """NSGA-II over the variables, from the hand sizing, the given points and a population drawn with the seed;
    returns the feasible points that no other feasible point dominates, each predicted."""
    import numpy as np
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.callback import Callback
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize

    if population < 2 or generations < 1:
        raise SizeError(f"a search needs a population of 2 and a generation at least, not {population} "
                        f"and {generations}")
    pool = None
    if workers > 1:
        # the workers are forked, and a buffer copied into them would be written again when they end
        sys.stdout.flush()
        pool = multiprocessing.get_context("fork").Pool(workers, initializer=_start, initargs=(evaluator,))
    entries = {}

    class Slice(Problem):
        def __init__(self):
            super().__init__(n_var=len(VARIABLES), n_obj=len(OBJECTIVES), n_ieq_constr=len(chosen_limits),
                             xl=np.array([variable.low for variable in VARIABLES]),
                             xu=np.array([variable.high for variable in VARIABLES]))

        def _evaluate(self, vectors, out, *args, **kwargs):
            rows = [list(vector) for vector in vectors]
            found = pool.map(_evaluate_here, rows) if pool else [evaluate(evaluator, row) for row in rows]
            objectives, constraints = [], []
            for row, entry in zip(rows, found):
                entries[tuple(row)] = entry
                if entry.values is None:
                    objectives.append([FAILED] * len(OBJECTIVES))
                    constraints.append([FAILED] * len(chosen_limits))
                else:
                    objectives.append([entry.values[name] for name in OBJECTIVES])
                    constraints.append(violations(entry.values, chosen_limits))
            out["F"], out["G"] = np.array(objectives), np.array(constraints)

    class Report(Callback):
        def notify(self, algorithm):
            if progress and (algorithm.n_gen % 5 == 0 or algorithm.n_gen == generations):
                feasible = algorithm.opt.get("feasible")
                count = int(np.sum(feasible)) if feasible is not None else 0
                progress(f"size: generation {algorithm.n_gen} of {generations}, {count} points on the front")

    start = np.array([[variable.low + (variable.high - variable.low) * value for variable, value in
                       zip(VARIABLES, row)] for row in np.random.default_rng(seed).random((population, len(VARIABLES)))])
    start[0] = hand_point(evaluator.hand)
    for index, point in enumerate(list(starts)[:population - 1], start=1):
        start[index] = bounded(point)
    try:
        result = minimize(Slice(), NSGA2(pop_size=population, sampling=start), ("n_gen", generations), seed=seed,
                          callback=Report(), verbose=False)
    finally:
        if pool:
            pool.close()
            pool.join()
    if result.X is None:
        return []
    front = [entries[tuple(list(vector))] for vector in np.atleast_2d(result.X)]
    return sorted(front, key=lambda entry: tuple(entry.values[name] for name in OBJECTIVES[::-1]))


# the choice

# the hand sizing must be beaten by this much in predicted offset, so that 200 common Monte Carlo seeds, whose
# ratio of two sample sigmas has a relative standard error of about 7%, still show the chosen point no worse
OFFSET_SHARE = 0.90
# the area model's tolerance against the drawn pair cells, kept free under the area row for the layout
AREA_SHARE = 0.90


@dataclass(frozen=True)
class Rule:
    offset_mv: float
    current_ua: float
    area_um2: float

    def limits(self) -> tuple[Limit, ...]:
        return (Limit("offset_sigma_mv", self.offset_mv, "max", "the rule's offset sigma"),
                Limit("supply_current_ua", self.current_ua, "max", "the rule's supply current"),
                Limit("area_um2", self.area_um2, "max", "the rule's area"))

    def reasons(self, values: dict[str, float]) -> list[str]:
        """Why a front point cannot be chosen; none when it can."""
        return [f"{limit.figure} {values[limit.figure]:.4g} over {limit.bound:.4g} ({limit.about})"
                for limit in broken(values, self.limits())]


def rule(hand_values: dict[str, float], area_limit: float) -> Rule:
    """The hand sizing's predicted offset less its share, its predicted current, and the area row less the
    layout's share or the hand sizing's area, whichever is less."""
    return Rule(OFFSET_SHARE * hand_values["offset_sigma_mv"], hand_values["supply_current_ua"],
                min(AREA_SHARE * area_limit, hand_values["area_um2"]))


def eligible(front: list[Entry], chosen_rule: Rule, chosen_limits: tuple[Limit, ...] = ()) -> list[Entry]:
    """The front points that meet every limit and that the rule admits, least area first."""
    found = [entry for entry in front if entry.values is not None and not chosen_rule.reasons(entry.values)
             and not broken(entry.values, chosen_limits)]
    return sorted(found, key=lambda entry: (entry.values["area_um2"], entry.values["offset_sigma_mv"],
                                            entry.values["supply_current_ua"]))


# the split of each array

def label(split: Split) -> str:
    return f"{split.pattern} of {split.units} units x {split.fingers} fingers of {split.w_finger:g}/{split.l:g}"


def split_study(evaluator: Evaluator, point: dict[str, float], chosen_limits: tuple[Limit, ...], bound_mv: float,
                seed: int, trials: int) -> tuple[dict, dict[str, float]]:
    """Optuna TPE over the legal splits of every array of one point, for the least slice area that meets
    every limit with the predicted offset at most bound_mv."""
    import optuna

    if trials < 1:
        raise SizeError(f"a split study needs a trial at least, not {trials}")
    options = {}
    for (cell, names), (width, length) in ARRAYS.items():
        model = evaluator.hand.device(cell, names[0]).model
        legal = splits(cell, model, point[width], point[length])
        if not legal:
            raise SizeError(f"{cell} {' '.join(names)}: no split of W = {point[width]:.3g} um at "
                            f"L = {point[length]:.3g} um forms a pattern")
        options[(cell, names)] = {label(split): split for split in legal}
    offset_limit = Limit("offset_sigma_mv", bound_mv, "max", "the rule's offset")

    def objective(trial):
        chosen = {key: choices[trial.suggest_categorical(f"{key[0]} {' '.join(key[1])}", list(choices))]
                  for key, choices in options.items()}
        entry_sizes = evaluator.sized(point, chosen)
        try:
            values = evaluator.figures(entry_sizes)
            found = violations(values, judged)
        except (SizeError, predict.PredictError, gmid.GmidError, area.AreaError) as error:
            values, found = {"area_um2": FAILED * FAILED}, [FAILED] * len(judged)
            trial.set_user_attr("error", str(error))
        for limit, excess in zip(judged, found):
            trial.set_constraint(limit.figure if limit is not offset_limit else "rule_offset", excess)
        trial.set_user_attr("violations", found)
        return values["area_um2"]

    judged = chosen_limits + (offset_limit,)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.optimize(objective, n_trials=trials, n_jobs=1)
    feasible = [trial for trial in study.trials
                if trial.value is not None and all(value <= 0 for value in trial.user_attrs["violations"])]
    if not feasible:
        raise SizeError(f"no split of {trials} trials meets every limit")
    best = min(feasible, key=lambda trial: (trial.value, trial.number))
    chosen = {key: options[key][best.params[f"{key[0]} {' '.join(key[1])}"]] for key in options}
    return chosen, evaluator.figures(evaluator.sized(point, chosen))


# the best points simulated at ss_hot

SIMULATED_CORNER = predict.FIT_CORNER
SIMULATED_VCM = predict.FIT_VCM


@dataclass
class Candidate:
    entry: Entry
    splits: dict
    sizes: sizes.SizesFile
    values: dict[str, float]
    delays_ns: list[float] = None
    currents_ua: list[float] = None
    reasons: list[str] = None


def simulate(candidate: Candidate, folder: Path, samples: int, root: Path = Path(".")) -> tuple[list[float], list[float]]:
    """The convert bench on the candidate's staged netlists at ss_hot and vcm = 1.3 V, one run per seed."""
    if samples < 1:
        raise SizeError(f"a simulated point needs a sample at least, not {samples}")
    try:
        staged = stage.stage(candidate.sizes, folder / "root", root)
        text = convert.bench_text(staged / convert.BENCH)
        decks = [convert.deck(f"convert_{seed}", text, convert.point(SIMULATED_CORNER, SIMULATED_VCM, seed, staged),
                              staged, ("delay_ns", "ivdd_ua"))
                 for seed in range(predict.FIRST_SEED, predict.FIRST_SEED + samples)]
        results = spice.run(decks, folder / "runs")
    except (stage.StageError, convert.ConvertError, spice.SpiceError) as error:
        raise SizeError(str(error)) from None
    return ([results[deck.name]["delay_ns"] for deck in decks], [results[deck.name]["ivdd_ua"] for deck in decks])


# the simulated delay keeps this share of the row free for the layout's parasitics
EXTRACTION_MARGIN = 0.10


def simulated_limits(path: Path = LIMITS) -> tuple[Limit, ...]:
    rows = spec_rows(path)
    return (Limit("delay_ns", row_max(rows, "delay", path) * (1 - EXTRACTION_MARGIN), "max",
                  f"delay row less a margin of {EXTRACTION_MARGIN:.0%} for the layout, worst simulated sample"),
            Limit("supply_current_ua", row_max(rows, "supply_current", path), "max",
                  "supply_current row, worst simulated sample"))


def judge_simulated(delays_ns: list[float], currents_ua: list[float], chosen_limits: tuple[Limit, ...]) -> list[str]:
    """The worst simulated delay and current against their limits."""
    if not delays_ns or not currents_ua:
        raise SizeError("no simulated sample to judge")
    bounds = {limit.figure: limit for limit in chosen_limits}
    found = []
    for figure, worst in (("delay_ns", max(delays_ns)), ("supply_current_ua", max(currents_ua))):
        limit = bounds[figure]
        if limit.margin(worst) < 0:
            found.append(f"simulated {figure} {worst:.4g} over {limit.bound:.4g} ({limit.about})")
    return found


# the whole run

@dataclass(frozen=True)
class Settings:
    seed: int = 1
    population: int = 100
    generations: int = 80
    refine: int = 40
    trials: int = 60
    candidates: int = 5
    samples: int = 20
    workers: int = 1

    def check(self):
        """Refuses counts that no run can use, before anything runs."""
        for name, least in (("population", 2), ("generations", 1), ("refine", 1), ("trials", 1), ("candidates", 1),
                            ("samples", 1), ("workers", 1)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < least:
                raise SizeError(f"{name} = {value!r} is not a whole number of at least {least}")

    def words(self) -> str:
        return (f"NSGA-II seed {self.seed}, population {self.population}, {self.generations} generations and "
                f"{self.refine} within the rule; "
                f"Optuna TPE seed {self.seed}, {self.trials} trials per point; up to {self.candidates} points "
                f"simulated at {SIMULATED_CORNER}, vcm = {SIMULATED_VCM:g} V, seeds {predict.FIRST_SEED} to "
                f"{predict.FIRST_SEED + self.samples - 1}")


@dataclass
class Outcome:
    hand_point: dict[str, float]
    hand_values: dict[str, float]
    rule: Rule
    front: list[Entry]
    refined: list[Entry]
    candidates: list[Candidate]
    chosen: Candidate | None
    rate: float


def hand_figures(evaluator: Evaluator) -> dict[str, float]:
    """The hand sizing's predicted figures, its area taken in legal patterns where its arrays cannot form
    theirs (DR-15)."""
    hand = evaluator.hand
    found = [predict.corner_figures(hand, corner, evaluator.supplies[corner], evaluator.tables, evaluator.reference,
                                    evaluator.factor, reset_transfer=evaluator.transfer)
             for corner in predict.CORNERS]
    values, _ = predict.worst(found)
    drawn = area.slice_area(area.legalise(hand) if sizes.unformable(hand) else hand, evaluator.copies,
                            evaluator.strip_width)
    values["area_um2"] = drawn.area
    return values


def evaluation_rate(evaluator: Evaluator, count: int = 20) -> float:
    """Predictions per second of the hand point on this process's core."""
    vector = hand_point(evaluator.hand)
    start = time.process_time()
    for _ in range(count):
        evaluate(evaluator, vector)
    return count / max(time.process_time() - start, 1e-9)


def report_progress(line: str):
    print(line, flush=True)


def run(evaluator: Evaluator, settings: Settings, work: Path, root: Path = Path("."),
        progress=report_progress) -> Outcome:
    settings.check()
    chosen_limits = limits(root / LIMITS)
    rate = evaluation_rate(evaluator)
    progress(f"size: the predictor makes {rate:.1f} evaluations per second on one core")
    hand_values = hand_figures(evaluator)
    chosen_rule = rule(hand_values, evaluator.area_limit)
    front = search(evaluator, chosen_limits, settings.seed, settings.population, settings.generations,
                   settings.workers, progress)
    # the rule admits a corner of the front that a population spread over all of it reaches rarely, so a
    # second search holds the rule's bounds as limits and starts from the front's points nearest to them
    nearest = sorted(front, key=lambda entry: max(-limit.margin(entry.values[limit.figure]) / limit.bound
                                                  for limit in chosen_rule.limits()))
    progress(f"size: a second search of {settings.refine} generations within the rule, from the front's "
             f"{min(len(nearest), settings.population - 1)} points nearest to it")
    refined = search(evaluator, chosen_limits + chosen_rule.limits(), settings.seed, settings.population,
                     settings.refine, settings.workers, progress, [entry.point for entry in nearest])
    candidates, chosen = [], None
    for index, entry in enumerate(eligible(refined, chosen_rule, chosen_limits)[:settings.candidates]):
        progress(f"size: point {index + 1} of at most {settings.candidates}: split study of {settings.trials} trials")
        try:
            splits_found, values = split_study(evaluator, entry.point, chosen_limits, chosen_rule.offset_mv,
                                               settings.seed, settings.trials)
        except SizeError as error:
            candidates.append(Candidate(entry, {}, None, {}, reasons=[str(error)]))
            continue
        candidate = Candidate(entry, splits_found, evaluator.sized(entry.point, splits_found), values)
        candidate.reasons = chosen_rule.reasons(values)
        if settings.samples:
            progress(f"size: point {index + 1}: {settings.samples} convert runs at {SIMULATED_CORNER}")
            candidate.delays_ns, candidate.currents_ua = simulate(candidate, work / f"point_{index + 1}",
                                                                  settings.samples, root)
            candidate.reasons += judge_simulated(candidate.delays_ns, candidate.currents_ua,
                                                 simulated_limits(root / LIMITS))
        candidates.append(candidate)
        if not candidate.reasons:
            chosen = candidate
            break
    return Outcome(hand_variables(evaluator.hand), hand_values, chosen_rule, front, refined, candidates, chosen, rate)


# written files

FIGURES = ("offset_sigma_mv", "area_um2", "supply_current_ua", "delay_ns", "kick_mv", "residual_sigma_mv",
           "headroom_v", "mirror_headroom_v", "az_margin", "arrays_over_width", "gradient_mv")


def front_text(outcome: Outcome, settings: Settings, hand_path: Path) -> str:
    columns = (["kind"] + [variable.name for variable in VARIABLES] + list(FIGURES)
               + ["eligible", "split_area_um2", "split_offset_sigma_mv", "simulated_delay_ns", "simulated_current_ua",
                  "chosen"])
    lines = [f"# generated by kotta-sizer size (make size) from {hand_path.as_posix()}: {settings.words()}; "
             f"figures predicted, worst of the three corners; kind front for the first search, rule for the second; "
             f"split and simulated columns for the points studied",
             ",".join(columns)]

    def number(value):
        return "" if value is None else f"{value:.6g}"

    rows = [("hand", outcome.hand_point, outcome.hand_values, None)]
    studied = {id(candidate.entry): candidate for candidate in outcome.candidates}
    rows += [("front", entry.point, entry.values, None) for entry in outcome.front]
    rows += [("rule", entry.point, entry.values, studied.get(id(entry))) for entry in outcome.refined]
    for kind, point, values, candidate in rows:
        reasons = outcome.rule.reasons(values) if kind != "hand" else []
        fields = [kind] + [number(point[variable.name]) for variable in VARIABLES]
        fields += [number(values.get(name)) for name in FIGURES]
        fields.append("" if kind == "hand" else "yes" if not reasons else "no: " + "; ".join(reasons))
        split_values = candidate.values if candidate and candidate.values else {}
        fields += [number(split_values.get("area_um2")), number(split_values.get("offset_sigma_mv"))]
        fields += [number(max(candidate.delays_ns)) if candidate and candidate.delays_ns else "",
                   number(max(candidate.currents_ua)) if candidate and candidate.currents_ua else ""]
        fields.append("yes" if candidate is not None and candidate is outcome.chosen else "")
        lines.append(",".join(f'"{field}"' if "," in field else field for field in fields))
    return "\n".join(lines) + "\n"


def plot(outcome: Outcome, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    points = [entry.values for entry in outcome.front + outcome.refined]
    low = min((values["supply_current_ua"] for values in points), default=0.0)
    high = max((values["supply_current_ua"] for values in points), default=1.0)
    for entries, marker, name in ((outcome.front, "o", "front"), (outcome.refined, "s", "second search, within the rule")):
        front = [entry.values for entry in entries]
        shown = axes.scatter([values["area_um2"] for values in front], [values["offset_sigma_mv"] for values in front],
                             c=[values["supply_current_ua"] for values in front], cmap="viridis", vmin=low, vmax=high,
                             marker=marker, s=18, label=name)
    figure.colorbar(shown, label="supply current, worst corner (uA)")
    hand = outcome.hand_values
    axes.scatter([hand["area_um2"]], [hand["offset_sigma_mv"]], marker="x", color="red", s=60,
                 label=f"hand sizing, {hand['supply_current_ua']:.2f} uA (legal patterns)")
    if outcome.chosen:
        values = outcome.chosen.values
        axes.scatter([values["area_um2"]], [values["offset_sigma_mv"]], marker="o", facecolors="none",
                     edgecolors="black", s=90, label=f"chosen, {values['supply_current_ua']:.2f} uA")
    axes.axhline(outcome.rule.offset_mv, color="grey", linestyle=":", linewidth=1)
    axes.axvline(outcome.rule.area_um2, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("area predicted by the area model (um2)")
    axes.set_ylabel("offset sigma at COL, worst corner (mV)")
    axes.legend(fontsize=8)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    plt.close(figure)


def sizes_line(settings: Settings, hand_path: Path) -> str:
    return f"# generated by kotta-sizer size (make size) from {hand_path.as_posix()}: {settings.words()}"


def report(outcome: Outcome, chosen_limits: tuple[Limit, ...]) -> list[str]:
    hand = outcome.hand_values
    lines = [f"hand sizing: offset sigma {hand['offset_sigma_mv']:.3f} mV, supply current "
             f"{hand['supply_current_ua']:.3f} uA, area {hand['area_um2']:.1f} um2 in legal patterns",
             f"rule: offset sigma at most {outcome.rule.offset_mv:.3f} mV ({OFFSET_SHARE:.0%} of the hand sizing's), "
             f"supply current at most {outcome.rule.current_ua:.3f} uA, area at most {outcome.rule.area_um2:.1f} um2; "
             f"least area first",
             f"front: {len(outcome.front)} points, {len(eligible(outcome.front, outcome.rule))} admitted by the rule; "
             f"within the rule: {len(outcome.refined)} points"]
    for index, candidate in enumerate(outcome.candidates, start=1):
        head = f"point {index}: "
        if candidate.sizes is None:
            lines.append(head + "; ".join(candidate.reasons))
            continue
        values = candidate.values
        head += (f"offset sigma {values['offset_sigma_mv']:.3f} mV, area {values['area_um2']:.1f} um2, supply "
                 f"current {values['supply_current_ua']:.3f} uA, corrected delay {values['delay_ns']:.1f} ns")
        if candidate.delays_ns:
            head += (f"; simulated at {SIMULATED_CORNER}, worst of {len(candidate.delays_ns)}: delay "
                     f"{max(candidate.delays_ns):.1f} ns, current {max(candidate.currents_ua):.3f} uA")
        lines.append(head + (": " + "; ".join(candidate.reasons) if candidate.reasons else ": chosen"))
    if outcome.chosen:
        values = outcome.chosen.values
        for key, split in outcome.chosen.splits.items():
            lines.append(f"  {key[0]} {' '.join(key[1])}: {label(split)}, {split.ring} ring")
        for limit in chosen_limits:
            sense = "at most" if limit.sense == "max" else "at least"
            verdict = "pass" if limit.margin(values[limit.figure]) >= 0 else "FAIL"
            lines.append(f"  {limit.figure} = {values[limit.figure]:.4g}, {sense} {limit.bound:.4g} "
                         f"({limit.about}): {verdict}")
    return lines


# the chosen sizes against the hand sizing

COMPARE_SAMPLES = 200


@dataclass(frozen=True)
class Side:
    """One sizing's figures for the comparison: predicted, and simulated on its own netlists."""
    predicted: dict[str, float]
    offset_mv: float
    offset_mean_mv: float
    current_ua: float
    delay_ns: float


def simulated_side(chosen: sizes.SizesFile, predicted: dict[str, float], folder: Path, samples: int,
                   root: Path = Path("."), what: str | None = None) -> Side:
    """Offset sigma over seeds 1 to samples of the offset bench at tt and vcm = 0.95 V with the auto-zero loop
    open, and the convert bench's current and delay with nominal devices at tt and vcm = 0.95 V."""
    try:
        staged = stage.stage(chosen, folder / "root", root)
        measured = predict.offset_samples(folder / "offset", staged, samples, what=what)
        row = convert.run(convert.point(predict.CHECK_CORNER, predict.CHECK_VCM, None, staged), folder / "convert",
                          staged)
    except (stage.StageError, convert.ConvertError) as error:
        raise SizeError(str(error)) from None
    return Side(predicted, montecarlo.sigma(measured), sum(measured) / len(measured), row["ivdd_ua"], row["delay_ns"])


def judge_dominance(hand: Side, chosen: Side) -> tuple[list[str], list[str]]:
    """The chosen sizes against the hand sizing: no worse in offset sigma (Monte Carlo), area (the area model)
    and supply current (predicted and simulated), and better in at least one."""
    pairs = (("offset sigma at COL, Monte Carlo (mV)", hand.offset_mv, chosen.offset_mv),
             ("area, area model (um2)", hand.predicted["area_um2"], chosen.predicted["area_um2"]),
             ("supply current, predicted worst corner (uA)", hand.predicted["supply_current_ua"],
              chosen.predicted["supply_current_ua"]),
             ("supply current, convert bench at tt (uA)", hand.current_ua, chosen.current_ua))
    lines, failures = [], []
    for what, first, second in pairs:
        verdict = "better" if second < first else "equal" if second == first else "worse"
        lines.append(f"{what}: hand {first:.4g}, chosen {second:.4g}, {verdict}")
        if verdict == "worse":
            failures.append(f"the chosen sizes are worse in {what}")
    if not any(second < first for _, first, second in pairs):
        failures.append("the chosen sizes are better in no figure")
    lines.append("the chosen sizes dominate the hand sizing" if not failures else "FAIL: " + "; ".join(failures))
    return lines, failures
