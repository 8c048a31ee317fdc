import re
from pathlib import Path

import pytest

from kotta_sizer import convert, offset, spice
from kotta_sizer.convert import ConvertError
from repository import pending_file

ROOT = Path(__file__).resolve().parents[1]


# ratios against the hand calculations

BANDS = [convert.DELAY_BAND, convert.CURRENT_BAND, convert.KICK_BAND, convert.REGENERATION_BAND]


@pytest.mark.parametrize("band", BANDS)
def test_band_edges_pass(band):
    for edge in band:
        assert "ratio" in convert.judge_ratio(edge * 3.0, 3.0, band, "x")


@pytest.mark.parametrize("band", BANDS)
def test_just_past_each_edge_fails(band):
    for ratio in (band[0] - 0.001, band[1] + 0.001):
        with pytest.raises(ConvertError, match="outside"):
            convert.judge_ratio(ratio * 3.0, 3.0, band, "x")


@pytest.mark.parametrize("band", BANDS)
def test_factor_of_two_fails_both_ways(band):
    middle = (band[0] + band[1]) / 2
    for factor in (0.5, 2.0):
        with pytest.raises(ConvertError, match="outside"):
            convert.judge_ratio(middle * factor * 3.0, 3.0, band, "x")


def test_no_positive_hand_figure_fails():
    with pytest.raises(ConvertError, match="not a positive"):
        convert.judge_ratio(1.0, 0.0, convert.DELAY_BAND, "x")


# a judge whose miss is listed

def test_a_listed_miss_prints_and_does_not_fail(tmp_path):
    failures = []
    line = convert.judged_listed(failures, pending_file(tmp_path, [convert.KICK_FALL_MISS]), convert.KICK_FALL_MISS,
                                 convert.judge_ratio, 1.41, 1.0, convert.KICK_BAND, "kick")
    assert line.startswith(f"listed miss {convert.KICK_FALL_MISS}: kick: 1.41 measured") and failures == []


def test_an_unlisted_miss_fails(tmp_path):
    failures = []
    line = convert.judged_listed(failures, pending_file(tmp_path, []), convert.KICK_FALL_MISS, convert.judge_ratio,
                                 1.41, 1.0, convert.KICK_BAND, "kick")
    assert line.startswith("FAIL ") and "not met and not listed" in failures[0]


def test_a_met_figure_still_listed_fails(tmp_path):
    failures = []
    line = convert.judged_listed(failures, pending_file(tmp_path, [convert.KICK_FALL_MISS]), convert.KICK_FALL_MISS,
                                 convert.judge_ratio, 1.39, 1.0, convert.KICK_BAND, "kick")
    assert line.startswith("FAIL ") and "met but still listed" in failures[0]
    assert convert.judged_listed([], pending_file(tmp_path, []), convert.KICK_FALL_MISS, convert.judge_ratio,
                                 1.39, 1.0, convert.KICK_BAND, "kick").startswith("pass kick")


def test_a_missing_pending_list_fails_the_listed_judge(tmp_path):
    failures = []
    assert convert.judged_listed(failures, tmp_path / "none", convert.KICK_FALL_MISS, convert.judge_ratio,
                                 1.41, 1.0, convert.KICK_BAND, "kick").startswith("FAIL ")
    assert failures


# the decision's sense

def test_sense_as_the_port_table_says():
    assert "low before the step, high after it" in convert.judge_sense([0.0, 1.8, 1.8, 1.8, 0.0], 0.9)


@pytest.mark.parametrize("levels", [[1.8, 1.8, 1.8, 1.8, 0.0], [0.0, 0.0, 1.8, 1.8, 0.0], [0.0, 1.8, 0.0, 1.8, 0.0],
                                    [0.0, 1.8, 1.8, 0.0, 0.0], [0.0, 1.8, 1.8, 1.8, 1.8],
                                    [1.8, 0.0, 0.0, 0.0, 1.8]])
def test_each_wrong_level_fails(levels):
    with pytest.raises(ConvertError, match="must turn OUT high"):
        convert.judge_sense(levels, 0.9)


def test_missing_level_fails():
    with pytest.raises(ConvertError, match="5 OUT levels"):
        convert.judge_sense([0.0, 1.8, 1.8, 1.8], 0.9)


# the count of OUT's transitions, independent of the bench's own

T0, T1 = convert.COMPARE


def test_count_of_one_rise_and_of_a_chatter():
    times = [T0 - 1e-9, T0 + 1e-9, 5e-6, 5.001e-6, 6e-6, 6.001e-6, 7e-6, 7.001e-6]
    once = [0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8]
    thrice = [0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8]
    assert convert.count_transitions(times, once, 0.9) == 1
    assert convert.count_transitions(times, thrice, 0.9) == 3


def test_crossings_just_outside_the_window_are_not_counted():
    before = [T0 - 2e-9, T0]
    after = [T1, T1 + 1e-9]
    assert convert.count_transitions(before, [0.0, 1.8], 0.9) == 0
    assert convert.count_transitions(after, [1.8, 0.0], 0.9) == 0
    assert convert.count_transitions([T0, T0 + 1e-9], [0.0, 1.8], 0.9) == 1
    assert convert.count_transitions([T1 - 2e-9, T1 - 1e-9], [0.0, 1.8], 0.9) == 1


def test_a_level_at_half_the_supply_is_low():
    times = [3e-6, 4e-6, 5e-6]
    assert convert.count_transitions(times, [0.9, 0.9, 0.9001], 0.9) == 1
    assert convert.count_transitions(times, [0.8999, 0.9, 0.9], 0.9) == 0


@pytest.mark.parametrize("times, levels", [([3e-6], [0.0]), ([3e-6, 4e-6], [0.0]), ([4e-6, 3e-6], [0.0, 1.8]),
                                           ([3e-6, 4e-6], [0.0, float("nan")])])
def test_garbled_waveform_fails(times, levels):
    with pytest.raises(ConvertError):
        convert.count_transitions(times, levels, 0.9)


def test_waveform_file_is_read_and_garbled_files_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 3.000000e-06  0.000000e+00\n 4.000000e-06  1.800000e+00\n")
    assert convert.read_waveform(good) == ([3e-6, 4e-6], [0.0, 1.8])
    for name, text in (("short.txt", "3e-6\n"), ("word.txt", "3e-6 high\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(ConvertError):
            convert.read_waveform(tmp_path / name)
    with pytest.raises(ConvertError, match="no waveform"):
        convert.read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("printed, counted", [(1, 2), (2, 1), (0, 1)])
def test_counts_that_differ_fail(printed, counted):
    with pytest.raises(ConvertError, match="a count of its waveform"):
        convert.judge_count(printed, counted)


# the hand calculation itself

LATCH = {"latch_gm_xn1": 0.0, "latch_gm_xp1": 20e-6, "latch_gm_xn2": 0.0, "latch_gm_xp2": 20e-6,
         "latch_cgg_xn1": 0.3e-15, "latch_cgg_xp1": 1.9e-15, "latch_cgg_xn2": 0.3e-15, "latch_cgg_xp2": 1.9e-15,
         "latch_cgg_on": 0.3e-15, "latch_cgg_op": 0.9e-15, "latch_cbd_xn1": 0.25e-15, "latch_cbd_xp1": 0.2e-15,
         "latch_cbd_xn2": 0.25e-15, "latch_cbd_xp2": 0.2e-15, "latch_cbd_rst": 0.25e-15,
         "latch_cbd_set": 0.25e-15}
# each op_ figure is the whole device's, summed over its kit instances
VALUES = {"op_gm_m1": 22e-6, "op_cgg_m1": 34e-15, "op_gm_mn": 2.1e-6, "op_cgg_mn": 39e-15,
          "op_gm_mq": 16.7e-6, "op_cgg_mq": 20.5e-15, "op_gm_ml": 7.6e-6, "op_cgg_ml": 41e-15,
          "op_cgd_ms1": 0.16e-15, "op_cgd_ms1p": 0.03e-15, "op_capbd_mq": 1.0e-15, "op_capbd_ml": 0.5e-15,
          "chk_branches_ua": 6.0, "chk_half": 0.9, "chk_z_rest": 1.79, "chk_z_trip": 0.64, **LATCH}
# overlaps of 1, 1, 0.2 and 0.3 fF on M1, MN, MQ and ML, and the set gate's 2.4 fF in parts
VALUES |= {f"op_{overlap}_{name}": share for name, total in (("m1", 1e-15), ("mn", 1e-15), ("mq", 0.2e-15),
                                                              ("ml", 0.3e-15))
           for overlap, share in zip(convert.OVERLAPS, (total / 2, total / 2, 0.0))}
VALUES |= {"slew_cgg_msn1": 1.0e-15, "slew_cgso_msn1": 0.2e-15, "slew_cgdo_msn1": 0.2e-15, "slew_cgbo_msn1": 0.0,
           "slew_cgg_msp2": 0.8e-15, "slew_cgso_msp2": 0.1e-15, "slew_cgdo_msp2": 0.1e-15, "slew_cgbo_msp2": 0.0}


def test_regeneration_by_hand():
    tau, grow = convert.regeneration(VALUES)
    c_q = (0.3 + 1.9 + 0.25 + 0.2 + 0.25) * 1e-15
    c_qb = (0.3 + 1.9 + 0.3 + 0.9 + 0.25 + 0.2 + 0.25) * 1e-15
    assert tau == pytest.approx((c_q * c_qb) ** 0.5 / 20e-6, rel=1e-9)
    assert grow == pytest.approx(tau * 2.1972246, rel=1e-6)


def test_regeneration_needs_every_value_and_a_live_pair():
    with pytest.raises(ConvertError, match="no latch_gm_xn1"):
        convert.regeneration({k: v for k, v in VALUES.items() if k != "latch_gm_xn1"})
    with pytest.raises(ConvertError, match="must be positive"):
        convert.regeneration(dict(VALUES, latch_gm_xp1=0.0))
    with pytest.raises(ConvertError, match="not above"):
        convert.regeneration(dict(VALUES, chk_half=0.1))


CDS_F = 206e-15


def test_prediction_by_hand():
    found = convert.predict(VALUES, 1.8, CDS_F)
    divider = CDS_F / (CDS_F + 35e-15)
    tau = (40e-15 + 20.7e-15) / 2.1e-6
    after = 0.002 * divider * 22e-6 / 2.1e-6
    _, grow = convert.regeneration(VALUES)
    # Z holds the set gate's 2.4 fF, MQ1's and ML1's drains of 1 and 0.5 fF and their overlaps of 0.1 and 0.15 fF,
    # and falls by 1.15 V
    z_node = (2.4 + 1.0 + 0.5 + 0.1 + 0.15) * 1e-15
    expected = tau * 2.3979 + 82.6e-15 / 7.6e-6 + z_node * 1.15 / (16.7e-6 * after) + grow
    assert found.delay_ns == pytest.approx(1e9 * expected, rel=1e-3)
    assert found.regeneration_ns == pytest.approx(1e9 * grow, rel=1e-9)
    assert found.kick_mv == pytest.approx(1000 * 0.13e-15 * 1.8 * divider / 1e-12, rel=1e-6)
    assert found.ivdd_ua == 6.0


def test_kick_follows_the_larger_overlap_in_either_order():
    swapped = dict(VALUES, op_cgd_ms1=0.03e-15, op_cgd_ms1p=0.16e-15)
    assert convert.predict(swapped, 1.8, CDS_F).kick_mv == pytest.approx(convert.predict(VALUES, 1.8, CDS_F).kick_mv,
                                                                         rel=1e-9)


def test_prediction_without_the_set_gate_fails():
    with pytest.raises(ConvertError, match="no slew_cgg_msp2"):
        convert.predict({k: v for k, v in VALUES.items() if k != "slew_cgg_msp2"}, 1.8, CDS_F)


def test_z_that_does_not_fall_to_the_trip_fails():
    with pytest.raises(ConvertError, match="does not fall"):
        convert.predict(dict(VALUES, chk_z_trip=1.8), 1.8, CDS_F)


def test_slower_diode_loads_give_a_longer_delay():
    slow = dict(VALUES, op_cgg_mn=2 * VALUES["op_cgg_mn"], op_cgg_mq=2 * VALUES["op_cgg_mq"])
    assert convert.predict(slow, 1.8, CDS_F).delay_ns > 1.3 * convert.predict(VALUES, 1.8, CDS_F).delay_ns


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


def test_probe_needs_az_held_for_the_operating_point():
    text = (ROOT / convert.BENCH).read_text()
    with pytest.raises(ConvertError, match="no azop"):
        convert.probed(text.replace(convert.AZ_HELD, ".param azop = 0"), ROOT)


def test_probe_reads_the_operating_point_with_az_high():
    text = convert.probed((ROOT / convert.BENCH).read_text(), ROOT)
    tail = text[text.index("  destroy all\n  alterparam azop = 1"):]
    assert tail.splitlines()[1:4] == ["  alterparam azop = 1", "  reset", "  op"]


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


FOLLOWED = "* trip point: the RAMP level that OUT turns at"


def run_followers(tmp_path, name, text):
    """A copy that stops once both follower gate levels are found, printing whether COL reached them."""
    assert FOLLOWED in text
    root = copy_project(tmp_path / name, text.replace(FOLLOWED, "echo ok = $ok\nquit\n" + FOLLOWED))
    chosen = convert.point("tt", 0.95, None, root)
    return convert.run(chosen, tmp_path / name / "work", root, values=("ok",))["ok"]


def test_column_just_within_and_just_past_one_millivolt(tmp_path):
    assert run_followers(tmp_path, "plain", BENCH_TEXT) == 1
    reset_level = float(re.search(r"and ([\d.]+) V after reset", log_of(tmp_path, "plain")).group(1))
    # the follower moves COL by about 0.8 of its gate, so these ceilings leave COL 0.7 and 1.3 mV short
    assert "set phi = 3.3" in BENCH_TEXT
    inside = BENCH_TEXT.replace("set phi = 3.3", f"set phi = {reset_level - 0.0009:.6f}")
    past = BENCH_TEXT.replace("set phi = 3.3", f"set phi = {reset_level - 0.0016:.6f}")
    assert run_followers(tmp_path, "inside", inside) == 1
    assert "COL reaches no closer than" not in log_of(tmp_path, "inside")
    # the whole bench past the millivolt, which must print no figure
    with pytest.raises(spice.SpiceError, match="printed no value for delay_ns"):
        run_copy(tmp_path, "past", past)
    assert "COL reaches no closer than" in log_of(tmp_path, "past")


@pytest.mark.parametrize("shift, found", [(0.1015, True), (0.1035, False), (-0.1035, False)])
def test_trip_point_within_and_past_the_bracket(tmp_path, shift, found):
    # RAMP reaches the slice shifted by a bench source after auto-zero, which would store a shift
    # present during it, so the trip point moves by -shift
    assert "XDUT vdds vss col ramp az lrst vb out comparator_slice" in BENCH_TEXT
    text = BENCH_TEXT.replace("XDUT vdds vss col ramp az lrst vb out comparator_slice",
                              f"VSHIFT rampx ramp pwl(0 0 1.1u 0 1.2u {shift})\n"
                              "XDUT vdds vss col rampx az lrst vb out comparator_slice")
    if found:
        assert run_copy(tmp_path, "shifted", text)["delay_ns"] > 0
        assert re.search(r"trip point at RAMP - vcm of -10[12]\.\d+ mV", log_of(tmp_path, "shifted"))
    else:
        with pytest.raises(spice.SpiceError, match="printed no value"):
            run_copy(tmp_path, "shifted", text)
        assert "no figure" in log_of(tmp_path, "shifted")


def test_transparent_latch_turns_out_three_times(tmp_path):
    # the deliberate test bug of tests/faults/transparent_latch.patch, planted in a copy: OUT follows RAMP
    # back below the trip point and up past it again
    root = copy_project(tmp_path / "transparent", BENCH_TEXT)
    netlist = root / convert.NETLISTS[0]
    text = netlist.read_text()
    assert "XMXN2 QB Q VSS VSS" in text and "XMXP2 QB Q VDD VDD" in text
    netlist.write_text(text.replace("XMXN2 QB Q VSS VSS", "XMXN2 QB S VSS VSS").replace(
        "XMXP2 QB Q VDD VDD", "XMXP2 QB S VDD VDD"))
    chosen = convert.point("tt", 0.95, None, root)
    found = convert.run(chosen, tmp_path / "transparent" / "work", root, values=("delay_ns", "transitions"))
    assert found["transitions"] == 3


# the trip-point search alone, in a copy whose decisions come from stated trip points instead of transients:
# OUT is high with RAMP - vcm above fine_mv when a decision steps at most 10 ns, above coarse_mv at 20 ns;
# the copy stops before the row

DECISION = "    tran 5n 4u 0 $tmax\n    let dd = v(out)[length(v(out)) - 1] gt $half\n"
ROW = "  alter @vramp[pwl] = [ 0 0.6 2u 0.6 2.1u 0.58 3u 0.58 3.5u $lo20"


def run_oracle(tmp_path, fine_mv, coarse_mv):
    assert DECISION in BENCH_TEXT and ROW in BENCH_TEXT
    text = BENCH_TEXT.replace(DECISION, f"""    if $fine = 1
      let dd = $dv gt {fine_mv / 1000:.9g}
    else
      let dd = $dv gt {coarse_mv / 1000:.9g}
    end
""").replace(ROW, "  quit\n" + ROW)
    root = copy_project(tmp_path / "oracle", text)
    chosen = convert.point("tt", 0.95, None, root)
    spice.run([convert.deck("convert", text, chosen, root, ())], tmp_path / "oracle" / "work")
    log = log_of(tmp_path, "oracle")
    found = re.search(r"trip point at RAMP - vcm of (\S+) mV", log)
    counts = [int(count) for count in re.findall(r"in (\d+) decisions", log)]
    return (float(found.group(1)) if found else None), counts, log


def test_search_in_the_first_bracket_ends_in_the_trip_points_cell(tmp_path):
    trip, counts, _ = run_oracle(tmp_path, 0.31, 0.31)
    assert trip == 0.325 and counts == [8]


def test_a_coarse_decision_that_differs_is_decided_again(tmp_path):
    # at 20 ns the first bracket's high end decides the wrong way; the last cell's end that it proved is
    # decided again at 10 ns, and the search finds the cell of the 10 ns trip point from the other side
    trip, counts, _ = run_oracle(tmp_path, 1.57, 1.7)
    assert trip == 1.575 and counts[0] > 20


@pytest.mark.parametrize("trip_mv, message", [(-103.0, "RAMP below COL already decides OUT high"),
                                              (103.0, "RAMP above COL does not decide OUT high")])
def test_a_trip_point_past_the_full_bracket_prints_no_figure(tmp_path, trip_mv, message):
    trip, _, log = run_oracle(tmp_path, trip_mv, trip_mv)
    assert trip is None
    # ngspice drops the comma of an echo
    assert f"convert: {message} no figure" in log


# the lines of convert-check: a verdict word and the band on each judged line

@pytest.mark.parametrize("band", BANDS)
def test_line_at_each_edge_passes_and_names_its_band(band):
    for edge in band:
        failures = []
        line = convert.judged(failures, convert.judge_ratio, edge * 3.0, 3.0, band, "x")
        assert line == (f"pass x: {edge * 3.0:.4g} measured against 3 by hand, a ratio of {edge:.3f} within "
                        f"{band[0]:g} to {band[1]:g}")
        assert failures == []


@pytest.mark.parametrize("band", BANDS)
def test_line_just_past_each_edge_fails_and_names_its_band(band):
    for ratio in (band[0] - 0.001, band[1] + 0.001):
        failures = []
        line = convert.judged(failures, convert.judge_ratio, ratio * 3.0, 3.0, band, "x")
        assert line.startswith("FAIL x: ")
        assert line.endswith(f"a ratio of {ratio:.3f} outside {band[0]:g} to {band[1]:g}")
        assert failures == [line.removeprefix("FAIL ")]


def test_garbled_measured_figure_fails():
    for measured in (float("nan"), float("inf")):
        with pytest.raises(ConvertError, match="not a number to judge"):
            convert.judge_ratio(measured, 3.0, convert.DELAY_BAND, "x")


def test_sense_and_count_lines_lead_with_their_verdict():
    failures = []
    assert convert.judged(failures, convert.judge_sense, [0.0, 1.8, 1.8, 1.8, 0.0], 0.9).startswith("pass OUT is low")
    assert convert.judged(failures, convert.judge_sense, [0.0, 1.8, 1.8, 1.8], 0.9).startswith("FAIL 5 OUT levels")
    assert convert.judged(failures, convert.judge_count, 1, 1).startswith("pass the bench prints 1 transitions")
    assert convert.judged(failures, convert.judge_count, 1, 3).startswith("FAIL the bench prints 1 transitions")
    assert len(failures) == 2


def test_check_without_its_bench_fails_in_one_line(tmp_path):
    (tmp_path / offset.LIMITS).parent.mkdir()
    (tmp_path / offset.LIMITS).write_text((ROOT / offset.LIMITS).read_text())
    with pytest.raises(ConvertError, match="no bench"):
        list(convert.check("tt", 0.95, tmp_path / "work", tmp_path))
