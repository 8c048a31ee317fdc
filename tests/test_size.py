import math
from dataclasses import replace
from pathlib import Path

import pytest

from kotta_sizer import area, cli, sizes, size

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "sizes" / "comparator_slice_hand.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"


@pytest.fixture(scope="module")
def evaluator():
    return size.Evaluator(sizes.read(HAND), ROOT)


def values(**changes) -> dict[str, float]:
    found = {"offset_sigma_mv": 2.0, "area_um2": 2500.0, "supply_current_ua": 5.0, "delay_ns": 150.0,
             "kick_mv": 0.3, "residual_sigma_mv": 0.4, "headroom_v": 0.2, "mirror_headroom_v": 0.05,
             "az_margin": 50.0, "arrays_over_width": 0, "gradient_mv": 0.0}
    return found | changes


# the limits

def test_limits_come_from_the_specification():
    found = {limit.figure: limit for limit in size.limits(LIMITS)}
    assert found["offset_sigma_mv"].bound == 4
    assert found["delay_ns"].bound == pytest.approx(200 * (1 - size.DELAY_MARGIN))
    assert found["residual_sigma_mv"].bound == 0.5
    assert found["gradient_mv"].bound == 4


@pytest.mark.parametrize("figure", [limit.figure for limit in size.limits(LIMITS)])
def test_a_point_just_past_each_limit_breaks_it(figure):
    limit = {limit.figure: limit for limit in size.limits(LIMITS)}[figure]
    step = 1e-6 if limit.sense == "max" else -1e-6
    assert size.broken(values(**{figure: limit.bound}), size.limits(LIMITS)) == []
    assert size.broken(values(**{figure: limit.bound + step}), size.limits(LIMITS)) == [limit]
    excess = size.violations(values(**{figure: limit.bound + step}), (limit,))[0]
    assert excess > 0


def test_a_specification_without_a_row_fails(tmp_path):
    text = LIMITS.read_text().replace('name = "kickback"', 'name = "kick"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(size.SizeError, match="no maximum for the kickback row"):
        size.limits(tmp_path / "limits.toml")


@pytest.mark.parametrize("text, message", [("", "no corner states gradient"), ("[[corner\n", "not readable")])
def test_a_missing_or_garbled_gradient_fails(tmp_path, text, message):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(size.SizeError, match=message):
        size.gradient(tmp_path / "limits.toml")


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(size.SizeError, match="not found"):
        size.limits(tmp_path / "none.toml")


# points

def test_a_point_of_the_wrong_length_or_not_a_number_fails():
    with pytest.raises(size.SizeError, match="variables"):
        size.point_of([1.0, 2.0])
    with pytest.raises(size.SizeError, match="not a number"):
        size.point_of([math.nan] * len(size.VARIABLES))


def test_a_point_is_held_inside_its_bounds_and_whole_counts_are_whole():
    found = size.point_of([1e6] * len(size.VARIABLES))
    for variable in size.VARIABLES:
        assert found[variable.name] == (round(variable.high) if variable.whole else variable.high)


def test_the_hand_sizing_is_a_point_of_the_search():
    found = size.hand_variables(sizes.read(HAND))
    assert (found["input_w"], found["input_l"], found["tail_units"]) == (8.0, 1.0, 4)
    # three source units of 2/8 against one diode of 2/8 and the tail of four reference units
    assert found["source_ratio"] == pytest.approx(1.5)


# splits

def test_every_split_forms_its_pattern():
    for split in size.splits("load_pair", size.PFET, 6.0, 8.0):
        assert split.units == sizes.units_per_device(split.pattern)
        assert split.units * split.fingers * split.w_finger == pytest.approx(6.0, abs=0.05)
        assert sizes.MIN_W <= split.w_finger <= size.MAX_W


def test_the_pair_cell_splits_as_its_layout_writer_draws():
    found = size.splits("input_pair", size.NFET, 8.0, 1.0)
    assert found and all(split.fingers == 1 and split.w_finger >= size.PAIR_MIN_W for split in found)
    assert size.splits("input_pair", size.NFET, 8.0, 0.4) == []


def test_a_device_that_no_pattern_can_form_is_refused():
    # 0.5 um of W cannot give two units of the least W
    assert size.splits("load_pair", size.NFET, 0.5, 4.0) == []
    with pytest.raises(size.SizeError, match="forms a pattern"):
        size.least_area("load_pair", size.NFET, 0.5, 4.0, 11.4)


def test_an_impossible_unit_count_is_rejected():
    with pytest.raises(area.AreaError, match="cannot form cc4x4"):
        area.array_footprint("cc4x4", 2, 3, size.PFET, 2.0, 8.0, 1, "short_ends", 0.5)


def test_a_sizes_file_with_an_unformable_array_is_not_predicted(evaluator):
    hand = sizes.read(HAND)
    with pytest.raises(size.SizeError, match="cannot form their pattern"):
        evaluator.figures(hand)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_area_takes_the_smaller_in_both_orders(monkeypatch, order):
    options = [size.Split("cc2x2", 1, 2.0, 1.0, "full", None), size.Split("cc2x2", 2, 1.0, 1.0, "full", None)]
    areas = {options[0]: 200.0, options[1]: 100.0}
    monkeypatch.setattr(size, "splits", lambda *args: [options[index] for index in order])
    monkeypatch.setattr(size, "footprint", lambda split, model, limit: area.Fit(
        "x", area.Footprint(10.0, areas[split] / 10.0), False))
    assert size.least_area("load_pair", size.NFET, 4.0, 1.0, 11.4) == options[1]


def test_long_units_take_shorter_dummies_at_their_ends():
    assert size.ring_of(2.0) == ("short_ends", size.END_L)
    assert size.ring_of(1.99) == ("full", None)


# the choice

def entry(offset_mv, area_um2, current_ua):
    return size.Entry({}, values(offset_sigma_mv=offset_mv, area_um2=area_um2, supply_current_ua=current_ua))


def test_the_rule_from_the_hand_sizing():
    found = size.rule({"offset_sigma_mv": 2.0, "supply_current_ua": 6.0, "area_um2": 3500.0}, 3000.0)
    assert found == size.Rule(size.OFFSET_SHARE * 2.0, 6.0, size.AREA_SHARE * 3000.0)


@pytest.mark.parametrize("figure, bound", [("offset_sigma_mv", "offset_mv"), ("supply_current_ua", "current_ua"),
                                           ("area_um2", "area_um2")])
def test_a_point_just_past_a_bound_of_the_rule_is_not_admitted(figure, bound):
    chosen = size.Rule(2.0, 6.0, 2700.0)
    limit = getattr(chosen, bound)
    assert chosen.reasons(values(**{figure: limit})) == []
    assert len(chosen.reasons(values(**{figure: limit * (1 + 1e-9)}))) == 1
    assert size.eligible([size.Entry({}, values(**{figure: limit * (1 + 1e-9)}))], chosen) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_area_is_taken_first_in_both_orders(order):
    points = [entry(1.8, 2600.0, 5.0), entry(1.9, 2400.0, 5.5)]
    found = size.eligible([points[index] for index in order], size.Rule(2.0, 6.0, 2700.0))
    assert found == [points[1], points[0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_lower_offset_first_in_both_orders(order):
    points = [entry(1.9, 2500.0, 5.0), entry(1.8, 2500.0, 5.0)]
    assert size.eligible([points[index] for index in order], size.Rule(2.0, 6.0, 2700.0))[0] is points[1]


@pytest.mark.parametrize("figure", [limit.figure for limit in size.limits(LIMITS)])
def test_a_front_point_just_past_any_limit_is_never_admitted(figure):
    chosen_limits = size.limits(LIMITS)
    limit = {limit.figure: limit for limit in chosen_limits}[figure]
    step = 1e-6 if limit.sense == "max" else -1e-6
    inside = size.Entry({}, values(**{figure: limit.bound}))
    past = size.Entry({}, values(**{figure: limit.bound + step}))
    assert size.eligible([past, inside], size.Rule(4.0, 10.0, 3000.0), chosen_limits) == [inside]


def test_a_point_that_was_not_predicted_is_never_admitted():
    assert size.eligible([size.Entry({}, None, "outside the tables")], size.Rule(2.0, 6.0, 2700.0)) == []


@pytest.mark.parametrize("delays, currents, words", [([100.0, 180.0], [5.0], None),
                                                    ([100.0, 180.0001], [5.0], "delay_ns"),
                                                    ([180.0001, 100.0], [5.0], "delay_ns"),
                                                    ([100.0], [10.0001, 5.0], "supply_current_ua"),
                                                    ([100.0], [5.0, 10.0001], "supply_current_ua")])
def test_the_worst_simulated_sample_is_judged_in_either_order(delays, currents, words):
    found = size.judge_simulated(delays, currents, size.simulated_limits(LIMITS))
    assert (found == []) if words is None else (words in found[0])


def test_no_simulated_sample_fails():
    with pytest.raises(size.SizeError, match="no simulated sample"):
        size.judge_simulated([], [5.0], size.simulated_limits(LIMITS))


# the comparison with the hand sizing

def side(offset_mv, area_um2, predicted_ua, simulated_ua):
    return size.Side({"area_um2": area_um2, "supply_current_ua": predicted_ua}, offset_mv, 0.0, simulated_ua, 100.0)


def test_a_point_better_in_one_figure_and_equal_in_the_rest_dominates():
    lines, failures = size.judge_dominance(side(2.0, 3000.0, 6.0, 5.5), side(2.0, 2500.0, 6.0, 5.5))
    assert failures == [] and lines[-1] == "the chosen sizes dominate the hand sizing"


@pytest.mark.parametrize("index", range(4))
def test_a_point_worse_in_any_figure_does_not_dominate(index):
    figures = [2.0, 3000.0, 6.0, 5.5]
    worse = list(figures)
    worse[index] *= 1.0001
    better = [value * 0.9 for value in figures]
    better[index] = worse[index]
    _, failures = size.judge_dominance(side(*figures), side(*better))
    assert len(failures) == 1 and "worse" in failures[0]


def test_equal_points_do_not_dominate():
    _, failures = size.judge_dominance(side(2.0, 3000.0, 6.0, 5.5), side(2.0, 3000.0, 6.0, 5.5))
    assert failures == ["the chosen sizes are better in no figure"]


# the search

@pytest.fixture(scope="module")
def short_search(evaluator):
    # a population this small finds the feasible region only from a point inside it, the committed sizes
    chosen_limits = size.limits(LIMITS)
    start = [size.hand_variables(sizes.read(ROOT / "sizes" / "comparator_slice.toml"))]
    first = size.search(evaluator, chosen_limits, seed=3, population=12, generations=4, starts=start)
    second = size.search(evaluator, chosen_limits, seed=3, population=12, generations=4, starts=start)
    return chosen_limits, first, second


def test_a_short_search_is_repeated_exactly(short_search):
    _, first, second = short_search
    assert [entry.point for entry in first] == [entry.point for entry in second]
    assert [entry.values for entry in first] == [entry.values for entry in second]


def test_a_short_search_gives_points_that_meet_its_limits(short_search):
    chosen_limits, first, _ = short_search
    assert first, "the short search found no point that meets its limits"
    for found in first:
        assert size.broken(found.values, chosen_limits) == []


def test_the_front_holds_no_point_that_another_dominates(short_search):
    _, first, _ = short_search
    for one in first:
        for other in first:
            figures = [(other.values[name], one.values[name]) for name in size.OBJECTIVES]
            assert not (all(a <= b for a, b in figures) and any(a < b for a, b in figures))


def test_a_search_of_no_population_fails(evaluator):
    with pytest.raises(size.SizeError, match="population of 2"):
        size.search(evaluator, size.limits(LIMITS), seed=1, population=1, generations=1)


def test_the_split_study_meets_every_limit_and_the_rules_offset(evaluator, short_search):
    chosen_limits, first, _ = short_search
    point = min(first, key=lambda found: found.values["area_um2"]).point
    bound = min(first, key=lambda found: found.values["area_um2"]).values["offset_sigma_mv"] * 1.2
    splits, found = size.split_study(evaluator, point, chosen_limits, bound, seed=1, trials=20)
    assert size.broken(found, chosen_limits) == [] and found["offset_sigma_mv"] <= bound
    again, _ = size.split_study(evaluator, point, chosen_limits, bound, seed=1, trials=20)
    assert splits == again


def test_a_split_study_under_an_impossible_offset_finds_nothing(evaluator, short_search):
    chosen_limits, first, _ = short_search
    with pytest.raises(size.SizeError, match="meets every limit"):
        size.split_study(evaluator, first[0].point, chosen_limits, 0.01, seed=1, trials=4)


# the written sizes

def test_the_written_sizes_read_back_as_the_same_entries(tmp_path):
    hand = sizes.read(HAND)
    path = tmp_path / "sizes.toml"
    path.write_text(sizes.render(hand, "# generated by a test"))
    found = sizes.read(path)
    assert (found.devices, found.capacitors, found.arrays) == (hand.devices, hand.capacitors, hand.arrays)


def test_a_first_line_that_names_no_generator_is_refused():
    with pytest.raises(sizes.SizesError, match="first line"):
        sizes.render(sizes.read(HAND), "sizes")


def test_the_committed_sizes_name_their_search_and_form_every_pattern():
    chosen = sizes.read(ROOT / "sizes" / "comparator_slice.toml")
    assert chosen.origin.startswith("# generated by kotta-sizer size")
    assert sizes.unformable(chosen) == []
    pair = sizes.read(ROOT / "sizes" / "input_pair.toml")
    assert pair.origin == chosen.origin
    assert pair.devices == sizes.cell_file(chosen, "input_pair").devices


# the command

@pytest.mark.parametrize("argv, words", [(["size", "--hand", "none.toml"], "not found"),
                                         (["compare-hand", "--hand", "none.toml"], "not found"),
                                         (["size", "--trials", "0"], "trials = 0"),
                                         (["size", "--population", "1"], "population = 1"),
                                         (["compare-hand", "--samples", "1"], "two samples")])
def test_a_missing_hand_sizing_fails_in_one_line(capsys, argv, words):
    assert cli.main(argv) == 1
    error = capsys.readouterr().err.strip()
    assert words in error and "\n" not in error


def test_a_garbled_hand_sizing_fails_in_one_line(tmp_path, capsys):
    (tmp_path / "hand.toml").write_text("# hand-written\n[[device]\n")
    assert cli.main(["size", "--hand", str(tmp_path / "hand.toml")]) == 1
    error = capsys.readouterr().err.strip()
    assert "not readable as TOML" in error and "\n" not in error
