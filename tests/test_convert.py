import re
from pathlib import Path

import pytest

from kotta_sizer import convert, offset, spice
from kotta_sizer.convert import ConvertError
from repository import pending_file

ROOT = Path(__file__).resolve().parents[1]


# ratios against the hand calculations

@pytest.mark.parametrize("band", [convert.DELAY_BAND, convert.CURRENT_BAND, convert.KICK_BAND])
def test_band_edges_pass(band):
    for edge in band:
        assert "ratio" in convert.judge_ratio(edge * 3.0, 3.0, band, "x")


@pytest.mark.parametrize("band", [convert.DELAY_BAND, convert.CURRENT_BAND, convert.KICK_BAND])
def test_just_past_each_edge_fails(band):
    for ratio in (band[0] - 0.001, band[1] + 0.001):
        with pytest.raises(ConvertError, match="outside"):
            convert.judge_ratio(ratio * 3.0, 3.0, band, "x")


@pytest.mark.parametrize("band", [convert.DELAY_BAND, convert.CURRENT_BAND])
def test_factor_of_two_fails_both_ways(band):
    middle = (band[0] + band[1]) / 2
    for factor in (0.5, 2.0):
        with pytest.raises(ConvertError, match="outside"):
            convert.judge_ratio(middle * factor * 3.0, 3.0, band, "x")


def test_no_positive_hand_figure_fails():
    with pytest.raises(ConvertError, match="not a positive"):
        convert.judge_ratio(1.0, 0.0, convert.DELAY_BAND, "x")


# the decision's sense

def test_sense_as_the_port_table_says():
    assert "low before the rising step" in convert.judge_sense([0.0, 1.8, 1.8, 0.0], 0.9)


@pytest.mark.parametrize("levels", [[1.8, 1.8, 1.8, 0.0], [0.0, 0.0, 1.8, 0.0], [0.0, 1.8, 0.0, 0.0],
                                    [0.0, 1.8, 1.8, 1.8], [1.8, 0.0, 0.0, 1.8]])
def test_each_wrong_level_fails(levels):
    with pytest.raises(ConvertError, match="must turn OUT high"):
        convert.judge_sense(levels, 0.9)


def test_missing_level_fails():
    with pytest.raises(ConvertError, match="four OUT levels"):
        convert.judge_sense([0.0, 1.8, 1.8], 0.9)


# the hand calculation itself

VALUES = {"op_gm_m1": 11e-6, "op_cgg_m1": 17e-15, "op_gm_mn": 2.1e-6, "op_cgg_mn": 39e-15,
          "op_gm_mq": 16.7e-6, "op_cgg_mq": 20.5e-15, "op_gm_ml": 7.6e-6, "op_cgg_ml": 41e-15,
          "op_cgg_min": 0.9e-15, "op_cgg_mip": 1.5e-15, "op_cgd_ms1": 0.16e-15, "chk_branches_ua": 6.0}


def test_prediction_by_hand():
    found = convert.predict(VALUES, 1.8)
    divider = convert.CDS_F / (convert.CDS_F + 34e-15)
    tau = (39e-15 + 20.5e-15) / 2.1e-6
    after = 0.002 * divider * 22e-6 / 2.1e-6
    expected = tau * 2.3979 + 82e-15 / 7.6e-6 + 2.4e-15 * 0.45 / (16.7e-6 * after)
    assert found.delay_ns == pytest.approx(1e9 * expected, rel=1e-3)
    assert found.kick_mv == pytest.approx(1000 * 0.16e-15 * 1.8 * divider / 1e-12, rel=1e-6)
    assert found.ivdd_ua == 6.0


def test_slower_diode_loads_give_a_longer_delay():
    slow = dict(VALUES, op_cgg_mn=2 * VALUES["op_cgg_mn"], op_cgg_mq=2 * VALUES["op_cgg_mq"])
    assert convert.predict(slow, 1.8).delay_ns > 1.6 * convert.predict(VALUES, 1.8).delay_ns


# the pixel's span

def spans(reset_a, full_a, reset_b, full_b):
    return {"a": {"pd_reset": 1.3, "col_reset": reset_a, "col_full": full_a},
            "b": {"pd_reset": 1.3, "col_reset": reset_b, "col_full": full_b}}


@pytest.mark.parametrize("reset_a, reset_b, worst", [(0.55, 0.60, "a"), (0.60, 0.55, "b")])
def test_lowest_reset_level_is_the_worst_in_either_order(reset_a, reset_b, worst):
    top, lowest, _, _ = convert.shortfall(spans(reset_a, 0.1, reset_b, 0.1))
    assert lowest == worst
    assert top == pytest.approx(0.75)


@pytest.mark.parametrize("full_a, full_b, worst", [(0.7, 0.65, "a"), (0.65, 0.7, "b")])
def test_highest_full_signal_level_is_the_worst_in_either_order(full_a, full_b, worst):
    _, _, bottom, highest = convert.shortfall(spans(1.4, full_a, 1.4, full_b))
    assert highest == worst
    assert bottom == pytest.approx(0.1)


def test_span_just_covering_the_range_is_met():
    top, _, bottom, _ = convert.shortfall(spans(1.3, 0.6, 1.3, 0.6))
    assert (top, bottom) == (0.0, 0.0)


def test_span_just_short_is_not_met():
    top, _, bottom, _ = convert.shortfall(spans(1.299, 0.5, 1.4, 0.601))
    assert top == pytest.approx(0.001)
    assert bottom == pytest.approx(0.001)


def test_no_corner_fails():
    with pytest.raises(ConvertError, match="no corner"):
        convert.shortfall({})


def test_span_miss_must_be_listed(tmp_path):
    short = spans(0.55, 0.1, 0.6, 0.1)
    assert "listed miss" in convert.judge_span(short, pending_file(tmp_path, [convert.SPAN_MISS]))[-1]
    with pytest.raises(ConvertError, match="not met and not listed"):
        convert.judge_span(short, pending_file(tmp_path, []))


def test_met_span_must_not_be_listed(tmp_path):
    full = spans(1.35, 0.5, 1.4, 0.55)
    assert "short" in convert.judge_span(full, pending_file(tmp_path, []))[-1]
    with pytest.raises(ConvertError, match="remove the row"):
        convert.judge_span(full, pending_file(tmp_path, [convert.SPAN_MISS]))
    with pytest.raises(ConvertError, match="not found"):
        convert.judge_span(full, tmp_path / "none")


# copies of the bench

def test_probe_needs_the_figure_lines():
    with pytest.raises(ConvertError, match="no delay_ns line"):
        convert.probed("* t\n.control\nop\n.endc\n")


def test_unknown_corner_fails():
    with pytest.raises(ConvertError, match="no corner named 'nokit'"):
        convert.point("nokit", 0.95, None, ROOT)


def test_garbled_or_missing_figure_fails():
    deck = spice.Deck(name="convert", title="* t", section="tt", body="", values=("delay_ns",))
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse(deck, "delay_ns = 1.0e-9.5\n", Path("deck.out"))
    with pytest.raises(spice.SpiceError, match="printed no value"):
        spice.parse(deck, "delay_ns =\n", Path("deck.out"))


def copy_project(tmp_path, text):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / convert.BENCH).write_text(text)
    for netlist in convert.NETLISTS:
        (tmp_path / netlist).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / netlist).write_text((ROOT / netlist).read_text())
    (tmp_path / offset.LIMITS).parent.mkdir()
    (tmp_path / offset.LIMITS).write_text((ROOT / offset.LIMITS).read_text())
    return tmp_path


def run_copy(tmp_path, name, text):
    root = copy_project(tmp_path / name, text)
    chosen = convert.point("tt", 0.95, None, root)
    return convert.run(chosen, tmp_path / name / "work", root)


def log_of(tmp_path, name):
    return (tmp_path / name / "work" / "convert" / "deck.out").read_text()


BENCH_TEXT = (ROOT / convert.BENCH).read_text()


def test_bench_runs_at_the_ends_of_the_input_range(tmp_path):
    # at vcm = 0.6 V the signal and reset levels of COL are the same
    root = copy_project(tmp_path / "ends", BENCH_TEXT)
    text = convert.bench_text(root / convert.BENCH)
    decks = [convert.deck(f"vcm_{vcm}", text, convert.point("tt", vcm, None, root), root, ("delay_ns", "kick_mv"))
             for vcm in (0.6, 1.3)]
    results = spice.run(decks, tmp_path / "ends" / "work")
    assert all(0 < result["delay_ns"] < 200 for result in results.values())


def test_column_just_within_and_just_past_one_millivolt(tmp_path):
    run_copy(tmp_path, "plain", BENCH_TEXT)
    reset_level = float(re.search(r"and ([\d.]+) V after reset", log_of(tmp_path, "plain")).group(1))
    # the follower moves COL by about 0.8 of its gate, so these ceilings leave COL 0.7 and 1.3 mV short
    assert "set phi = 3.3" in BENCH_TEXT
    inside = BENCH_TEXT.replace("set phi = 3.3", f"set phi = {reset_level - 0.0009:.6f}")
    past = BENCH_TEXT.replace("set phi = 3.3", f"set phi = {reset_level - 0.0016:.6f}")
    assert run_copy(tmp_path, "inside", inside)["delay_ns"] > 0
    with pytest.raises(spice.SpiceError, match="printed no value for delay_ns"):
        run_copy(tmp_path, "past", past)
    assert "COL reaches no closer than" in log_of(tmp_path, "past")


@pytest.mark.parametrize("shift, found", [(0.1015, True), (0.1035, False), (-0.1035, False)])
def test_trip_point_within_and_past_the_bracket(tmp_path, shift, found):
    # RAMP reaches the slice shifted by a bench source after auto-zero, which would store a shift
    # present during it, so the trip point moves by -shift
    assert "XDUT vdds vss col ramp az vb out comparator_slice" in BENCH_TEXT
    text = BENCH_TEXT.replace("XDUT vdds vss col ramp az vb out comparator_slice",
                              f"VSHIFT rampx ramp pwl(0 0 1.1u 0 1.2u {shift})\nXDUT vdds vss col rampx az vb out comparator_slice")
    if found:
        assert run_copy(tmp_path, "shifted", text)["delay_ns"] > 0
        assert re.search(r"trip point at RAMP - vcm of -10[12]\.\d+ mV", log_of(tmp_path, "shifted"))
    else:
        with pytest.raises(spice.SpiceError, match="printed no value"):
            run_copy(tmp_path, "shifted", text)
        assert "no figure" in log_of(tmp_path, "shifted")


@pytest.mark.parametrize("step, slower", [
    ("4.001u {rtrip + rstep*0.002}\n+ 6u {rtrip + rstep*0.002}", "falling"),
    ("8.001u {rtrip - rstep*0.002}\n+ 9.5u {rtrip - rstep*0.002}", "rising")])
def test_delay_is_the_worse_decision_in_either_order(tmp_path, step, slower):
    # one of the two steps overdriven by 20 mV instead of 2 mV, so the other decision is the slower
    assert step in BENCH_TEXT
    text = BENCH_TEXT.replace(step, step.replace("0.002", "0.020"))
    delay = run_copy(tmp_path, slower, text)["delay_ns"]
    rising, falling = map(float, re.search(r"rising decision ([\d.]+) ns falling decision ([\d.]+) ns",
                                           log_of(tmp_path, slower)).groups())
    assert delay == pytest.approx(max(rising, falling), abs=1e-3)
    assert (falling > rising) == (slower == "falling")
