import copy
import json
import math

import numpy as np
import pytest

from kotta_sizer import fit, mismatch, montecarlo
from kotta_sizer.spice import KitError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FORMS = ["geometry_factor", "plain"]
GRID = [(w, l) for w in (0.5, 1.0, 2.0, 4.0) for l in (0.5, 1.0, 2.0, 4.0)]
KNOWN = 5.0


# coefficient fit

@pytest.mark.parametrize("form", FORMS)
def test_exact_sigmas_give_back_the_coefficient(form):
    pairs = [200 + 50 * index for index in range(len(GRID))]
    samples = [fit.Sample(w, l, count, KNOWN * mismatch.form_factor(form, w, l))
               for (w, l), count in zip(GRID, pairs)]
    coefficient, error = fit.fit_coefficient(samples, form)
    assert coefficient == pytest.approx(KNOWN, rel=1e-9)
    assert error == pytest.approx(KNOWN / math.sqrt(2 * sum(count - 1 for count in pairs)), rel=1e-9)


@pytest.mark.parametrize("form", FORMS)
def test_drawn_pairs_agree_with_the_coefficient(form):
    generator = np.random.default_rng(20240)
    samples = []
    for w, l in GRID:
        offsets = generator.normal(0.0, KNOWN * mismatch.form_factor(form, w, l), 1000).tolist()
        samples.append(fit.Sample(w, l, 1000, montecarlo.sigma(offsets)))
    fitted, error = fit.fit_coefficient(samples, form)
    assert fit.agrees(fitted, error, KNOWN)
    assert not fit.agrees(fitted, error, 2 * KNOWN)
    assert not fit.agrees(fitted, error, KNOWN / 2)


def test_agrees_band_edges():
    assert fit.agrees(12.99, 1.0, 10.0, count=3)
    assert not fit.agrees(13.01, 1.0, 10.0, count=3)
    assert fit.agrees(7.01, 1.0, 10.0, count=3)
    assert not fit.agrees(6.99, 1.0, 10.0, count=3)


@pytest.mark.parametrize("fitted, error, expected", [
    (10.0, 0.0, 10.0), (10.0, -1.0, 10.0), (0.0, 1.0, 10.0), (-10.0, 1.0, 10.0), (10.0, 1.0, 0.0), (10.0, 1.0, -10.0),
])
def test_agrees_refuses_non_positive_inputs(fitted, error, expected):
    with pytest.raises(fit.FitError):
        fit.agrees(fitted, error, expected)


# ratio band

def test_ratio_band_by_hand():
    assert fit.ratio_band(1000, 1000) == pytest.approx(3 * math.sqrt(2 / (2 * 999)))


def test_within_ratio_edges_about_half():
    band = fit.ratio_band(1000, 1000)
    assert fit.within_ratio(0.5 * (1 + 0.99 * band), 0.5, band)
    assert not fit.within_ratio(0.5 * (1 + 1.01 * band), 0.5, band)
    assert fit.within_ratio(0.5 * (1 - 0.99 * band), 0.5, band)
    assert not fit.within_ratio(0.5 * (1 - 1.01 * band), 0.5, band)


@pytest.mark.parametrize("measured, expected", [(0.0, 0.5), (-0.5, 0.5), (0.5, 0.0), (0.5, -0.5)])
def test_within_ratio_refuses_non_positive_inputs(measured, expected):
    with pytest.raises(fit.FitError):
        fit.within_ratio(measured, expected, 0.1)


@pytest.mark.parametrize("pairs_one, pairs_two", [(1, 1000), (1000, 1), (0, 0)])
def test_ratio_band_needs_two_pairs(pairs_one, pairs_two):
    with pytest.raises(fit.FitError):
        fit.ratio_band(pairs_one, pairs_two)


# residuals and current factor

def test_residuals_by_hand():
    # plain form at W = L = 1 um predicts the coefficient, with a standard error of 5 / sqrt(200)
    above, below = fit.residuals([fit.Sample(1.0, 1.0, 101, 5.5), fit.Sample(1.0, 1.0, 101, 4.5)], "plain", 5.0)
    assert above["predicted_mv"] == pytest.approx(5.0)
    assert above["residual_pct"] == pytest.approx(10.0)
    assert above["residual_se"] == pytest.approx(math.sqrt(2))
    assert below["residual_pct"] == pytest.approx(-10.0)
    assert below["residual_se"] == pytest.approx(-math.sqrt(2))


@pytest.mark.parametrize("form", FORMS)
def test_current_factor_is_zero_without_extra_spread(form):
    samples = [fit.StrongSample(w, l, 300, KNOWN * mismatch.form_factor(form, w, l), 8.0) for w, l in GRID]
    value, error = fit.current_factor(samples, form, KNOWN)
    assert value == pytest.approx(0.0, abs=1e-9)
    assert error > 0


@pytest.mark.parametrize("form", FORMS)
def test_current_factor_is_positive_with_extra_spread(form):
    samples = [fit.StrongSample(w, l, 300, 1.2 * KNOWN * mismatch.form_factor(form, w, l), 8.0) for w, l in GRID]
    value, _ = fit.current_factor(samples, form, KNOWN)
    assert value > 0


def test_current_factor_by_hand():
    # threshold term 5 / sqrt(2) mV, ID/gm = 100 mV, so the scale is 2 * 1 / 100^2 * 1e4 = 2
    value, error = fit.current_factor([fit.StrongSample(2.0, 1.0, 51, 4.0, 10.0)], "plain", 5.0)
    assert value == pytest.approx((4.0 ** 2 - 12.5) * 2)
    assert error == pytest.approx(math.sqrt(2 / 50) * 12.5 * 2)


# committed fit

@pytest.mark.parametrize("model, hand", [
    # sw_mm_vth0 of the kit's models_global.spice, times sqrt(2) for a pair
    (NFET, math.sqrt(2) * 3.356),
    (PFET, math.sqrt(2) * 5.856),
])
def test_committed_fit_agrees_with_the_model_text(model, hand):
    entry = fit.load(mismatch.FIT)["devices"][model]
    assert fit.agrees(entry["a_vt_mv_um"], entry["a_vt_se_mv_um"], hand)


# judgement

def judged(first_se=0.0, second_se=0.0, scaled_ratio=0.5):
    data = copy.deepcopy(fit.load(mismatch.FIT))
    entry = data["devices"][NFET]
    data["devices"] = {NFET: entry}
    entry["geometries"] = entry["geometries"][:2]
    entry["geometries"][0]["residual_se"] = first_se
    entry["geometries"][1]["residual_se"] = second_se
    entry["current_factor"].update(a_beta_sq_pct2_um2=0.0, se_pct2_um2=1.0)
    entry["area_quadrupled"]["ratio"] = 0.5
    entry["area_scaled"]["ratio"] = scaled_ratio
    return data


def pending_file(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# kotta rows\n" + "".join(f"{key}  reason\n" for key in keys))
    return path


@pytest.mark.parametrize("first_se, second_se, worst", [
    (-3.0, 2.0, "at W = 0.5 um, L = 0.5 um"),
    (2.0, -3.0, "at W = 0.5 um, L = 1.0 um"),
    (3.0, -2.0, "at W = 0.5 um, L = 0.5 um"),
    (-2.0, 3.0, "at W = 0.5 um, L = 1.0 um"),
])
def test_worst_residual_by_absolute_standard_errors(first_se, second_se, worst, tmp_path):
    lines, failures = fit.judge(judged(first_se, second_se), pending_file(tmp_path))
    [line] = [line for line in lines if "worst residual" in line]
    assert line.endswith(worst)
    assert f"({max(first_se, second_se, key=abs):+.2f} standard errors)" in line
    assert failures == []


def test_listed_miss_passes(tmp_path):
    key = "kotta:miss:area_scaled_nfet_01v8"
    lines, failures = fit.judge(judged(scaled_ratio=0.3), pending_file(tmp_path, key))
    assert failures == []
    assert f"nfet_01v8: listed miss {key}" in lines


def test_unlisted_miss_fails(tmp_path):
    _, failures = fit.judge(judged(scaled_ratio=0.3), pending_file(tmp_path))
    assert failures == ["kotta:miss:area_scaled_nfet_01v8 is not met and not listed"]


def test_met_check_still_listed_fails(tmp_path):
    key = "kotta:miss:area_scaled_nfet_01v8"
    _, failures = fit.judge(judged(scaled_ratio=0.5), pending_file(tmp_path, key))
    assert failures == [f"{key} is met but still listed: remove the row"]


# loading

def committed_text():
    return mismatch.FIT.read_text()


def edited(change):
    data = json.loads(committed_text())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("text", [
    None,
    committed_text()[:200],
    edited(lambda data: data.pop("devices")),
    edited(lambda data: data["devices"][NFET].pop("area_scaled")),
    edited(lambda data: data["devices"][NFET].update(a_vt_mv_um=0)),
    edited(lambda data: data["devices"][PFET].update(a_vt_mv_um="abc")),
    edited(lambda data: data["devices"][NFET].update(form="plain")),
], ids=["missing", "garbled", "no_devices", "missing_key", "zero", "not_a_number", "wrong_form"])
def test_load_refuses_a_bad_fit(text, tmp_path):
    path = tmp_path / "pelgrom.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mismatch.MismatchError):
        fit.load(path)


# kit bins

def test_grid_corners_lie_inside_the_bins():
    fit.check_inside_bins("sky130A", NFET, [(0.5, 0.5), (4, 4)])


def test_geometry_outside_every_bin():
    with pytest.raises(fit.FitError, match="W = 0.3 um, L = 0.1 um"):
        fit.check_inside_bins("sky130A", NFET, [(0.3, 0.1)])


def test_bins_of_an_unknown_kit():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        fit.bins("nokit", NFET)


def test_bins_under_an_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        fit.bins("sky130A", NFET)


# decks

def test_pfet_pair_deck_pulls_the_node_to_ground():
    deck = fit.pair_deck(fit.DEVICES[PFET], 1.0, 1.0, 2, 1e-7, 5, "pfet_pairs")
    lines = deck.body.splitlines()
    assert f"xa0u0 a0 a0 vdd vdd {PFET} w=1 l=1" in lines
    assert "ia0 a0 0 1e-07" in lines
    assert deck.values == ("gm_id", "v(a0)", "v(b0)", "v(a1)", "v(b1)")
    assert deck.seed == 5


def test_nfet_pair_deck_feeds_the_node_from_vdd():
    deck = fit.pair_deck(fit.DEVICES[NFET], 1.0, 1.0, 2, 3e-7, 5, "nfet_pairs")
    lines = deck.body.splitlines()
    assert f"xb1u0 b1 b1 0 0 {NFET} w=1 l=1" in lines
    assert "ib1 vdd b1 3e-07" in lines


def test_units_repeat_the_instance_without_a_multiplier():
    deck = fit.pair_deck(fit.DEVICES[NFET], 1.0, 1.0, 1, 3e-7, 5, "nfet_units", units=4)
    instances = [line.split()[0] for line in deck.body.splitlines() if line.startswith("x")]
    assert instances == [f"x{side}0u{unit}" for side in "ab" for unit in range(4)]
    assert "ia0 vdd a0 1.2e-06" in deck.body.splitlines()
    assert "m=" not in deck.body


# short real fit

def test_short_pfet_fit(tmp_path):
    # the area check runs at W = L = 1 um, which this grid holds
    grid = {"grid_w": (0.5, 1.0), "grid_l": (0.5, 1.0)}
    assert fit.AREA_GEOMETRY in [(w, l) for w in grid["grid_w"] for l in grid["grid_l"]]
    record = fit.measure("sky130A", tmp_path / "work", pairs=100, strong_pairs=20, models=(PFET,), **grid)
    data = fit.summarise(record, "sky130A", **grid)
    assert data["devices"][PFET]["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * 5.856, rel=0.15)

    path = tmp_path / "pelgrom.json"
    fit.write(data, path)
    loaded = mismatch.load_fit(path)
    assert set(mismatch.ENTRY_KEYS) <= set(loaded["devices"][PFET])
    assert loaded["devices"][PFET]["form"] == "plain"


# pair offsets and the smallest geometry

def test_offsets_are_first_side_minus_second_over_every_deck():
    decks = fit.plan(fit.DEVICES[NFET], 1.0, 1.0, 3, 3e-7, 5, "hand", per_deck=2)
    results = {decks[0].name: {"gm_id": 20.0, "v(a0)": 0.5, "v(b0)": 0.499, "v(a1)": 0.5, "v(b1)": 0.502},
               decks[1].name: {"gm_id": 19.0, "v(a0)": 0.6, "v(b0)": 0.6005}}
    values, gm_id = fit.offsets(decks, results)
    assert values == pytest.approx([1.0, -2.0, -0.5])
    assert gm_id == 20.0


def test_two_pairs_are_enough_and_one_is_not():
    coefficient, error = fit.fit_coefficient([fit.Sample(1.0, 1.0, 2, KNOWN)], "plain")
    assert coefficient == pytest.approx(KNOWN)
    assert error == pytest.approx(KNOWN / math.sqrt(2))
    with pytest.raises(fit.FitError, match="two pairs at least"):
        fit.fit_coefficient([fit.Sample(1.0, 1.0, 2, KNOWN), fit.Sample(1.0, 1.0, 1, KNOWN)], "plain")
