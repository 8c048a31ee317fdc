from pathlib import Path

import pytest

from kotta_sizer import offset, sizes, spice, study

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
    for name, device in study.device_sizes(ROOT).items():
        source = pair if name == "M1" else text
        lines = [line for line in source.splitlines() if line.upper().startswith(f"X{name.upper()}")
                 and (line.upper()[len(name) + 1] in " _")]
        assert len(lines) == device.fingers * device.multiplier, name
        for line in lines:
            assert device.model in line
            found = dict(word.lower().split("=", 1) for word in line.split() if word.lower()[:2] in ("w=", "l="))
            assert (float(found["w"]), float(found["l"])) == (device.w_finger, device.l), name


# the hand sizes of the slice's README: M1 two units of nfet 4/1, MP three of pfet 2/8, MN one of nfet 0.42/16,
# MQ one of nfet 2/2, ML one of pfet 2/4, and the set gate's MSN1 nfet 1/0.15 and MSP2 pfet 0.42/1
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
HAND = {name: sizes.Device("", name, model, {}, w, l, 1, units) for name, (model, w, l, units) in {
    "M1": (NFET, 4.0, 1.0, 2), "MP1": (PFET, 2.0, 8.0, 3), "MN1": (NFET, 0.42, 16.0, 1),
    "MQ1": (NFET, 2.0, 2.0, 1), "ML1": (PFET, 2.0, 4.0, 1), "MSN1": (NFET, 1.0, 0.15, 1),
    "MSP2": (PFET, 0.42, 1.0, 1)}.items()}
# the 10 x 10 um cap_mim_m3_1 of the hand sizes
CDS_F = 2e-15 * 10.15 ** 2
BUDGET = {"preamp_gain": 10.0, "stage_gain": 100.0, "gm_m1_us": 20.0, "gm_mp_us": 10.0, "gm_mn_us": 2.0,
          "gm_mq_us": 16.0, "gm_ml_us": 8.0, "cgg_m1_ff": 34.0}


def test_budget_by_hand():
    rows = {part: gate for part, _, gate in study.budget(BUDGET, HAND)}
    pair = {name: study.pair_mv(device) for name, device in HAND.items()}
    assert rows["M1, M2"] == pytest.approx(pair["M1"])
    assert rows["MP1, MP2"] == pytest.approx(pair["MP1"] / 2)
    assert rows["MN1, MN2"] == pytest.approx(pair["MN1"] / 10)
    stage = (pair["MQ1"] ** 2 + (pair["ML1"] / 2) ** 2) ** 0.5
    assert rows["second stage"] == pytest.approx(stage / 10)
    latch = (study.unit_mv(HAND["MSN1"]) ** 2 + study.unit_mv(HAND["MSP2"]) ** 2) ** 0.5
    assert rows["latch set gate"] == pytest.approx(latch / 1000)
    # a second stage of half the gain doubles the latch's share
    half = {part: gate for part, _, gate in study.budget(dict(BUDGET, stage_gain=50.0), HAND)}
    assert half["latch set gate"] == pytest.approx(2 * rows["latch set gate"])


def test_budget_fails_on_a_missing_fit(tmp_path):
    from kotta_sizer import mismatch
    with pytest.raises(mismatch.MismatchError):
        study.budget(BUDGET, HAND, tmp_path / "none.json")


def test_budget_total_at_col():
    assert study.totals(BUDGET, HAND, CDS_F)[0] == pytest.approx(2.285, abs=5e-4)


def test_last_budget_line_gives_the_residual_at_col():
    assert study.budget_lines(BUDGET, HAND, CDS_F)[-1].endswith(": 0.350 mV at the gates, 0.408 mV at COL")


def test_placeholders_are_filled_from_the_sizes_file():
    text = study.expand("let a = {{sum load_pair.MP1 gm}}\nlet b = {{unit second_stage.MT2 vdsat}}\n", ROOT)
    chosen = sizes.read(ROOT / "sizes" / "comparator_slice.toml")
    count = chosen.device("load_pair", "MP1").fingers * chosen.device("load_pair", "MP1").multiplier
    assert text.count("@m.xdut.xload.xmp1") == count
    assert "let b = @m.xdut.xstage.xmt2_0.msky130_fd_pr__nfet_01v8[vdsat]" in text


@pytest.mark.parametrize("text, message", [("{{sum load_pair.MZ9 gm}}", "no device MZ9"),
                                           ("{{sum nowhere.M1 gm}}", "places no cell"),
                                           ("{{sum load_pair.MP1}}", "cannot read")])
def test_a_placeholder_that_names_nothing_fails(text, message):
    with pytest.raises(offset.OffsetError, match=message):
        study.expand(text, ROOT)


def test_slice_op_runs_with_the_inputs_at_the_top_of_the_range(tmp_path):
    values = study.slice_op_values(tmp_path, ROOT, corners=("tt",))["slice_op_tt"]
    assert ".param vdd=1.8 vcm=1.3" in (tmp_path / "slice_op_tt" / "deck.sp").read_text().splitlines()
    assert values["pair_vds_v"] == pytest.approx(0.702, abs=0.005)


def test_slice_op_prints_a_line_for_each_corner(tmp_path, capsys):
    study.slice_op_values(tmp_path, ROOT, corners=("tt", "ss_hot"), what="slice-op: the deck")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("slice-op: the deck: 2 ngspice runs, ")
    assert sorted(line.split(" done")[0] for line in lines[1:]) == ["slice-op: the deck: ss_hot", "slice-op: the deck: tt"]
