import math
from pathlib import Path

import pytest

from kotta_sizer import mismatch, montecarlo
from kotta_sizer.sizes import load

ROOT = Path(__file__).resolve().parents[1]


def test_hand_figures_of_the_first_sizes():
    assert mismatch.geometry_factor("sky130_fd_pr__nfet_01v8", 4, 1) == pytest.approx(1.0978, abs=1e-4)
    assert mismatch.unit_sigma_mv("sky130_fd_pr__nfet_01v8", 4, 1) == pytest.approx(1.842, abs=1e-3)
    assert mismatch.pair_sigma_mv("sky130_fd_pr__nfet_01v8", 4, 1, 2) == pytest.approx(1.842, abs=1e-3)
    assert mismatch.pair_sigma_mv("sky130_fd_pr__pfet_01v8", 1, 1, 1) == pytest.approx(math.sqrt(2) * 5.856)


def test_narrow_short_units_cost_more():
    wide = mismatch.geometry_factor("sky130_fd_pr__nfet_01v8", 8, 8)
    narrow = mismatch.geometry_factor("sky130_fd_pr__nfet_01v8", 0.5, 0.5)
    assert narrow > 1.5 * wide


def test_unknown_model_fails():
    with pytest.raises(ValueError, match="no mismatch form"):
        mismatch.geometry_factor("sky130_fd_pr__nfet_01v8_lvt", 1, 1)


def test_deck_has_one_pair_per_sample_and_a_seed():
    sizes = load(ROOT / "sizes" / "input_pair.toml")
    text = montecarlo.deck(sizes, ROOT / "cells" / "input_pair" / "input_pair.spice", 3, 7, 1e-6)
    assert text.splitlines()[1].endswith("sky130.lib.spice tt_mm")
    assert ".option seed=7" in text
    assert sum(line.startswith("x") for line in text.splitlines()) == 3
    assert " m=" not in text


def test_parse_offsets():
    text = "v(d1_0) = 5.0e-01\nv(d2_0) = 4.99e-01\nv(d1_1) = 0.5\nv(d2_1) = 0.502\n"
    assert montecarlo.parse(text, 2) == pytest.approx([1.0, -2.0])


@pytest.mark.parametrize("text", ["", "v(d1_0) = 0.5\n", "v(d1_0) = 0.5\nv(d2_0) = nan-ish\n"])
def test_parse_fails_on_missing_or_garbled_output(text):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.parse(text, 1)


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
