import math
import re
from pathlib import Path

import pytest

from kotta_sizer import convert, latch, mismatch, montecarlo, offset, spice
from kotta_sizer.latch import LatchError

ROOT = Path(__file__).resolve().parents[1]


def printed(**changes):
    values = {name: 1e-6 for name in latch.VALUES}
    values.update(chk_half=0.9, threshold_v=0.635, threshold_crossings=1, op_s_v=0.9, regeneration_ns=0.26,
                  kick_mv=75.0, kick_s_swing_v=1.44, kick_s_rise_ns=8.5)
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


# ratios against the hand figures

def test_ratio_band_edges_pass():
    for edge in latch.RATIO_BAND:
        assert latch.judge_ratio(edge * 3.0, 3.0, latch.RATIO_BAND, "x") == pytest.approx(edge)


def test_ratio_just_past_each_edge_fails():
    low, high = latch.RATIO_BAND
    for ratio in (low - 0.001, high + 0.001):
        with pytest.raises(LatchError, match="outside"):
            latch.judge_ratio(ratio * 3.0, 3.0, latch.RATIO_BAND, "x")


def test_ratio_band_fails_a_factor_of_two_both_ways():
    for factor in (0.5, 2.0):
        with pytest.raises(LatchError, match="outside"):
            latch.judge_ratio(factor * 3.0, 3.0, latch.RATIO_BAND, "x")


def test_no_positive_hand_figure_fails():
    for predicted in (0.0, -1.0, math.nan):
        with pytest.raises(LatchError, match="not a positive"):
            latch.judge_ratio(1.0, predicted, latch.RATIO_BAND, "x")


def test_sigma_just_past_each_edge_fails():
    width = montecarlo.band(100)
    for ratio in (1 - width - 0.001, 1 + width + 0.001):
        with pytest.raises(LatchError, match="outside"):
            latch.judge_sigma(ratio * 15.0, 15.0, 100, "x")
    for ratio in (1 - width + 0.001, 1 + width - 0.001):
        assert latch.judge_sigma(ratio * 15.0, 15.0, 100, "x") == pytest.approx(ratio)


def test_sigma_band_fails_a_factor_of_two():
    for factor in (0.5, 2.0):
        with pytest.raises(LatchError, match="outside"):
            latch.judge_sigma(factor * 15.0, 15.0, latch.SAMPLES, "x")


def test_too_few_samples_for_a_factor_of_two_fail():
    with pytest.raises(LatchError, match="does not fail a factor of 2"):
        latch.sigma_band(10)
    with pytest.raises(LatchError, match="two samples"):
        latch.sigma_band(1)


# the worst corner

def test_worst_corner_in_both_orders():
    assert latch.worst({"tt": 0.26, "ss_hot": 0.32}) == "ss_hot"
    assert latch.worst({"ss_hot": 0.32, "tt": 0.26}) == "ss_hot"
    assert latch.worst({"tt": 0.32, "ss_hot": 0.26, "ff_cold": 0.23}) == "tt"
    assert latch.worst({"ff_cold": 0.23, "ss_hot": 0.26, "tt": 0.32}) == "tt"


def test_no_corner_fails():
    with pytest.raises(LatchError, match="no corner"):
        latch.worst({})


def test_corner_line_puts_the_worst_first_and_collects_what_is_outside():
    failures = []
    line = latch.corner_line("x", {"tt": 1.0, "ss_hot": 2.0}, {"tt": 1.0, "ss_hot": 1.0}, latch.RATIO_BAND, failures)
    assert line.startswith("FAIL x: worst corner ss_hot 2 measured against 1 by hand, ratio 2.000, outside; tt ")
    assert line.endswith("; band 0.6 to 1.6")
    assert len(failures) == 1 and "ss_hot" in failures[0]


# the deck's printed figures

def test_complete_output_is_read():
    values = latch.parse(printed())
    assert set(values) == set(latch.VALUES)
    assert values["threshold_v"] == 0.635


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match="no value for kick_mv"):
        latch.parse(printed(kick_mv=None))


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        latch.parse(printed(threshold_v="0.63O"))


def test_ngspice_error_fails():
    with pytest.raises(spice.SpiceError, match="out of interval"):
        latch.parse("Error: measure  threshold_v  when(WHEN) : out of interval\n" + printed())


@pytest.mark.parametrize("count", [0, 2])
def test_threshold_not_crossed_once_fails(count):
    with pytest.raises(LatchError, match=f"{count} times"):
        latch.parse(printed(threshold_crossings=count))


def test_set_node_away_from_half_the_supply_fails():
    with pytest.raises(LatchError, match="not at half"):
        latch.parse(printed(op_s_v=0.95))


def test_set_node_that_does_not_rise_fails():
    with pytest.raises(LatchError, match="does not rise"):
        latch.parse(printed(kick_s_swing_v=0.0))


# hand calculations

def gate_values(**changes):
    values = {f"op_{parameter}_{device}": 0.0 for parameter in latch.PARAMETERS for device in latch.SET_GATE}
    values.update(op_gm_msn1=3e-6, op_gm_msp2=1e-6, op_gds_msp1=1e-6, op_gm_msp1=1e-6)
    values.update(changes)
    return values


def test_threshold_sigma_by_hand():
    # MSP1's gds of 1 uS halves MSP2's 1 uS, and passes half of MSP1's own 1 uS:
    # sqrt((3 x 20)^2 + (0.5 x 10)^2 + (0.5 x 10)^2) / (3 + 0.5) = sqrt(3650) / 3.5
    sigmas = {"msn1": 20.0, "msp1": 10.0, "msp2": 10.0}
    assert latch.threshold_sigma_mv(gate_values(), sigmas) == pytest.approx(17.2615, abs=1e-4)


def test_threshold_sigma_without_degeneration():
    # a stiff MSP1 leaves MSP2 as it is and passes nothing of its own: sqrt(60^2 + 10^2) / 4
    sigmas = {"msn1": 20.0, "msp1": 10.0, "msp2": 10.0}
    values = gate_values(op_gds_msp1=1.0)
    assert latch.threshold_sigma_mv(values, sigmas) == pytest.approx(math.sqrt(3700) / 4, rel=1e-5)
    weights = latch.threshold_weights(values)
    assert weights["msn1"] + weights["msp2"] == pytest.approx(1.0)


def test_threshold_without_transconductance_fails():
    with pytest.raises(LatchError, match="must be positive"):
        latch.threshold_weights(gate_values(op_gm_msn1=0.0))


def test_readme_bound():
    # cells/comparator_slice/README.md quotes 22.094 mV
    assert latch.readme_bound_mv(ROOT) == pytest.approx(22.094, abs=5e-4)
    sigmas = latch.unit_sigmas(ROOT)
    assert math.hypot(sigmas["msn1"], sigmas["msp2"]) == pytest.approx(latch.readme_bound_mv(ROOT))
    assert sigmas["msp1"] == sigmas["msp2"]


def test_stand_in_by_hand():
    values = {"z_v": 0.57, "op_gds_mq1": 0.15e-6, "op_gds_ml1": 0.05e-6}
    values.update({f"op_{part}_{device}": 1e-15 for part in ("cdd", "capbd", "cgdo") for device in ("mq1", "ml1")})
    standing = latch.stand_in(values)
    assert standing.r_ohm == pytest.approx(5e6)
    assert standing.c_f == pytest.approx(6e-15)


def test_kick_by_hand():
    standing = latch.StandIn(5e6, 3e-15, 0.57)
    values = gate_values(op_cgdo_msn1=0.25e-15, op_cgso_msn1=0.25e-15, op_cgg_msn1=0.5e-15, op_cgdo_msp2=0.05e-15,
                         op_cgso_msp2=0.05e-15, op_cgg_msp2=1.9e-15, kick_s_swing_v=1.44)
    # 0.3 fF of overlap times 1.44 V over 3 + 1 + 2 fF
    assert latch.kick_mv(values, standing) == pytest.approx(72.0)


def test_regeneration_is_the_convert_checks_formula():
    values = {f"latch_{name}": 2e-15 if name.startswith("c") else 20e-6 for name in convert.LATCH}
    values["chk_half"] = 0.9
    assert latch.regeneration_ns(values) == pytest.approx(1e9 * convert.regeneration(values)[1])
    del values["latch_gm_xn1"]
    with pytest.raises(LatchError, match="no latch_gm_xn1"):
        latch.regeneration_ns(values)


# the decks

def set_gate_sizes(text: str, names) -> dict[str, tuple[str, float, float]]:
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in names:
            sizes = dict(word.lower().split("=", 1) for word in words if word.lower()[:2] in ("w=", "l="))
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found[names[words[0].upper()]] = (model, float(sizes["w"]), float(sizes["l"]))
    return found


def test_set_gate_sizes_are_the_schematics():
    netlist = (ROOT / "cells" / "comparator_slice" / "comparator_slice.spice").read_text()
    subckt = netlist[netlist.index(".subckt latch "):]
    subckt = subckt[:subckt.index(".ends")]
    drawn = set_gate_sizes(subckt, {"XMSN1": "msn1", "XMSP1": "msp1", "XMSP2": "msp2"})
    copied = set_gate_sizes((ROOT / latch.DECK).read_text(), {"XRSN1": "msn1", "XRSP1": "msp1", "XRSP2": "msp2"})
    assert drawn == copied
    assert len(drawn) == 3
    for device, (model, w, l) in drawn.items():
        assert latch.unit_sigmas(ROOT)[device] == pytest.approx(mismatch.unit_sigma_mv(model, w, l))


def test_deck_takes_the_stand_in_after_its_title():
    text = offset.bench_text(ROOT / latch.DECK)
    chosen = offset.Point("tt", "tt", 27.0, 1.8, 1.3, None)
    rendered = latch.deck("latch_tt", text, chosen, latch.StandIn(6.5e6, 2.8e-15, 0.57), ROOT)
    assert rendered.body.startswith(".param vdd=1.8 vcm=1.3\n")
    assert re.search(r"^\.param rz=6\.5e\+06 cz=2\.8e-15$", rendered.body, re.MULTILINE)
    assert "XLATCH z rst out vdd vss latch" in rendered.body
    assert rendered.values == latch.VALUES


def test_slice_deck_is_cut_after_its_operating_point():
    text = latch.stage_text(offset.bench_text(ROOT / "benches" / "slice_op.sp"))
    assert "\ntran " not in text
    assert text.rstrip().endswith(".endc")
    for name in latch.STAGE:
        assert f"echo op_{name} = " in text


def test_slice_deck_without_its_operating_point_fails():
    with pytest.raises(LatchError, match="destroy all"):
        latch.stage_text("* deck\n.control\nop\n.endc\n")


def test_check_with_too_few_samples_fails_before_simulating(tmp_path):
    with pytest.raises(LatchError, match="does not fail a factor of 2"):
        latch.check(tmp_path / "work", ROOT, samples=5)
    assert not (tmp_path / "work").exists()


def test_corner_line_just_inside_each_edge_passes():
    for ratio in (latch.TRIP_BAND[0] + 0.001, latch.TRIP_BAND[1] - 0.001):
        failures = []
        line = latch.corner_line("x", {"tt": ratio, "ss_hot": 1.0}, {"tt": 1.0, "ss_hot": 1.0}, latch.TRIP_BAND,
                                 failures)
        assert line.startswith("pass x: worst corner ") and line.endswith("; band 0.9 to 1.1")
        assert "outside" not in line and failures == []


def test_corner_line_just_past_each_edge_fails():
    for ratio in (latch.TRIP_BAND[0] - 0.001, latch.TRIP_BAND[1] + 0.001):
        failures = []
        line = latch.corner_line("x", {"tt": ratio, "ss_hot": 1.0}, {"tt": 1.0, "ss_hot": 1.0}, latch.TRIP_BAND,
                                 failures)
        assert line.startswith("FAIL x: ")
        assert f"tt {ratio:.4g} measured against 1 by hand, ratio {ratio:.3f}, outside" in line
        assert len(failures) == 1


def test_corner_line_of_a_listed_figure_says_miss():
    missed = []
    line = latch.corner_line("x", {"tt": 0.5}, {"tt": 1.0}, latch.RATIO_BAND, missed, "miss")
    assert line.startswith("miss x: worst corner tt 0.5 measured against 1 by hand, ratio 0.500, outside")
    assert len(missed) == 1


def test_corner_line_without_a_hand_figure_fails():
    failures = []
    line = latch.corner_line("x", {"tt": 0.5}, {"tt": 0.0}, latch.RATIO_BAND, failures)
    assert line.startswith("FAIL x: ") and "ratio nan, outside" in line
    assert "not a positive figure" in failures[0]
