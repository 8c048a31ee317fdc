import math
from dataclasses import replace
from pathlib import Path

import pytest

from kotta_sizer import mismatch, montecarlo, spice
from kotta_sizer.sizes import load

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "pelgrom_hand.json"


def test_hand_figures_of_the_first_sizes():
    # with the model text's coefficients, so the sums are the hand calculation's
    assert mismatch.geometry_factor("sky130_fd_pr__nfet_01v8", 4, 1) == pytest.approx(1.0978, abs=1e-4)
    assert mismatch.unit_sigma_mv("sky130_fd_pr__nfet_01v8", 4, 1, HAND) == pytest.approx(1.842, abs=1e-3)
    assert mismatch.pair_sigma_mv("sky130_fd_pr__nfet_01v8", 4, 1, 2, HAND) == pytest.approx(1.842, abs=1e-3)
    assert mismatch.pair_sigma_mv("sky130_fd_pr__pfet_01v8", 1, 1, 1, HAND) == pytest.approx(math.sqrt(2) * 5.856)


def test_narrow_short_units_cost_more():
    wide = mismatch.geometry_factor("sky130_fd_pr__nfet_01v8", 8, 8)
    narrow = mismatch.geometry_factor("sky130_fd_pr__nfet_01v8", 0.5, 0.5)
    assert narrow > 1.5 * wide


def test_unknown_model_fails():
    with pytest.raises(ValueError, match="no mismatch form"):
        mismatch.geometry_factor("sky130_fd_pr__nfet_01v8_lvt", 1, 1)


def test_deck_has_one_pair_per_sample_and_a_seed():
    sizes = load(ROOT / "sizes" / "input_pair.toml")
    deck = montecarlo.deck(sizes, ROOT / "cells" / "input_pair" / "input_pair.spice", 3, 7, 1e-6, "deck0")
    text = spice.render(deck, sizes.kit)
    assert deck.section == "tt_mm"
    assert ".lib " not in text
    assert ".option seed=7" in text
    assert sum(line.startswith("x") for line in text.splitlines()) == 3
    assert "x2 d1_2 d2_2 d1_2 d2_2 0 0 input_pair" in text.splitlines()
    assert " m=" not in text
    assert len(deck.values) == 6


def test_a_pair_with_its_source_on_a_drain_is_refused():
    sizes = load(ROOT / "sizes" / "input_pair.toml")
    nets = ({"d": "D1", "g": "G1", "s": "D2", "b": "VSS"}, sizes.nets[1])
    with pytest.raises(montecarlo.MonteCarloError, match="cannot be diode-connected"):
        montecarlo.deck(replace(sizes, nets=nets), ROOT / "cells" / "input_pair" / "input_pair.spice", 1, 1, 1e-6, "deck0")


def test_offsets_are_first_side_minus_second_in_mv():
    printed = {"v(d1_0)": 0.5, "v(d2_0)": 0.499, "v(d1_1)": 0.5, "v(d2_1)": 0.502}
    assert montecarlo.offsets(printed, 2) == pytest.approx([1.0, -2.0])


def test_offsets_fail_on_a_missing_value():
    with pytest.raises(KeyError):
        montecarlo.offsets({"v(d1_0)": 0.5}, 1)


def test_sigma_by_hand():
    assert montecarlo.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.sigma([1.0])


def test_band_catches_a_factor_of_two():
    assert montecarlo.band(200) == pytest.approx(0.150, abs=1e-3)
    assert not montecarlo.agrees(2.0, 1.0, 200)
    assert not montecarlo.agrees(1.0, 2.0, 200)


@pytest.mark.parametrize("measured, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_band_edges_both_sides(measured, passed):
    assert montecarlo.agrees(measured, 1.0, 201) is passed


def test_nonsense_sigma_fails():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.agrees(1.0, 0.0, 200)


@pytest.mark.parametrize("measured", [0.75, 1.25])
def test_band_edge_itself_agrees(measured):
    # 73 samples give a band of 3 / sqrt(144) = 0.25, exact in binary, so the ratio lands on the edge
    assert montecarlo.band(73) == 0.25
    assert montecarlo.agrees(measured, 1.0, 73)


@pytest.mark.parametrize("samples", [3, 19])
def test_too_few_samples_to_catch_a_factor_of_two_fail(samples):
    # 19 samples give a band of exactly one half, which a prediction twice the sigma passes
    with pytest.raises(montecarlo.MonteCarloError, match="too wide"):
        montecarlo.agrees(1.0, 2.0, samples)


def test_twenty_samples_catch_a_factor_of_two():
    assert montecarlo.band(20) < 0.5
    assert not montecarlo.agrees(1.0, 2.0, 20)
