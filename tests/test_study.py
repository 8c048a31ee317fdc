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
    assert len(lines) == 1 + len(study.FIGURES)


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
