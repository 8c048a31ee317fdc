from pathlib import Path

import pytest

from kotta_sizer import offset, spice, study

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    work = tmp_path_factory.mktemp("slice_op")
    lines = study.slice_op(work, ROOT, corners=("tt",))
    values = spice.parse(spice.Deck(name="slice_op_tt", title="* t", section="tt", body="", values=tuple(study.FIGURES)),
                         (work / "slice_op_tt" / "deck.out").read_text(), work / "deck.out")
    return lines, values


def test_every_figure_has_a_row(typical):
    lines, _ = typical
    # a header, a row for each figure, the five parts of the budget, its header and its two totals
    assert len(lines) == 1 + len(study.FIGURES) + 1 + 5 + 2


def test_supply_current_is_the_sum_of_its_branches(typical):
    # the supply current comes from the source, the branches from the devices
    _, v = typical
    assert v["slice_supply_ua"] == pytest.approx(2 * v["mp_ua"] + v["bias_ua"] + v["stage_ua"], rel=0.01)


def test_fold_currents_add_up(typical):
    _, v = typical
    assert v["m1_ua"] == pytest.approx(v["preamp_tail_ua"] / 2, rel=0.01)
    assert v["mn_ua"] == pytest.approx(v["mp_ua"] - v["m1_ua"], rel=0.01)


def test_transmission_gate_is_lower_than_its_nfet_alone(typical):
    _, v = typical
    assert v["switch_kohm"] < v["switch_nfet_alone_kohm"]
    assert v["preamp_gain"] == pytest.approx(v["gm_m1_us"] / v["gm_mn_us"], rel=1e-3)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="no bench"):
        study.slice_op(tmp_path / "work", tmp_path)


def test_budget_sizes_are_the_schematics():
    text = (ROOT / "cells" / "comparator_slice" / "comparator_slice.spice").read_text()
    pair = (ROOT / "cells" / "input_pair" / "input_pair.spice").read_text()
    for name, (model, w, l, units) in study.SIZES.items():
        source = pair if name == "M1" else text
        lines = [line for line in source.splitlines() if line.upper().startswith(f"X{name.upper()}")
                 and (line.upper()[len(name) + 1] in " _")]
        assert len(lines) == units, name
        for line in lines:
            assert model in line
            sizes = dict(word.lower().split("=", 1) for word in line.split() if word.lower()[:2] in ("w=", "l="))
            assert (float(sizes["w"]), float(sizes["l"])) == (w, l), name


def test_budget_by_hand():
    v = {"preamp_gain": 10.0, "stage_gain": 100.0, "gm_m1_us": 20.0, "gm_mp_us": 10.0, "gm_mn_us": 2.0,
         "gm_mq_us": 16.0, "gm_ml_us": 8.0, "cgg_m1_unit_ff": 17.0}
    rows = {part: gate for part, _, gate in study.budget(v)}
    assert rows["M1, M2"] == pytest.approx(study.pair_mv("M1"))
    assert rows["MP1, MP2"] == pytest.approx(study.pair_mv("MP1") / 2)
    assert rows["MN1, MN2"] == pytest.approx(study.pair_mv("MN1") / 10)
    stage = (study.pair_mv("MQ1") ** 2 + (study.pair_mv("ML1") / 2) ** 2) ** 0.5
    assert rows["second stage"] == pytest.approx(stage / 10)
    assert rows["latch set gate"] == pytest.approx((study.unit_mv("MSN1") ** 2 + study.unit_mv("MSP2") ** 2) ** 0.5 / 1000)
    # a second stage of half the gain doubles the latch's share
    half = {part: gate for part, _, gate in study.budget(dict(v, stage_gain=50.0))}
    assert half["latch set gate"] == pytest.approx(2 * rows["latch set gate"])


def test_budget_fails_on_a_missing_fit(tmp_path):
    v = {"preamp_gain": 10.0, "stage_gain": 100.0, "gm_m1_us": 20.0, "gm_mp_us": 10.0, "gm_mn_us": 2.0,
         "gm_mq_us": 16.0, "gm_ml_us": 8.0, "cgg_m1_unit_ff": 17.0}
    from kotta_sizer import mismatch
    with pytest.raises(mismatch.MismatchError):
        study.budget(v, tmp_path / "none.json")


BUDGET = {"preamp_gain": 10.0, "stage_gain": 100.0, "gm_m1_us": 20.0, "gm_mp_us": 10.0, "gm_mn_us": 2.0,
          "gm_mq_us": 16.0, "gm_ml_us": 8.0, "cgg_m1_unit_ff": 17.0}


def test_budget_total_at_col():
    assert study.totals(BUDGET)[0] == pytest.approx(2.285, abs=5e-4)


def test_last_budget_line_gives_the_residual_at_col():
    assert study.budget_lines(BUDGET)[-1].endswith(": 0.350 mV at the gates, 0.408 mV at COL")
