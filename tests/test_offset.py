import math
import re
from pathlib import Path

import pytest

from kotta_sizer import offset, spice
from kotta_sizer.offset import OffsetError
from repository import pending_file

ROOT = Path(__file__).resolve().parents[1]


# the sign and scale of a planted shift

def test_sign_and_scale_inside_the_band():
    assert offset.judge_sign(0.1, 3.7, -3.5, 3.0) == pytest.approx(1.2)


@pytest.mark.parametrize("gain", [offset.GAIN_BAND[0], offset.GAIN_BAND[1]])
def test_band_edges_pass(gain):
    assert offset.judge_sign(0.0, 3 * gain, -3 * gain, 3.0) == pytest.approx(gain)


@pytest.mark.parametrize("gain", [offset.GAIN_BAND[0] - 0.001, offset.GAIN_BAND[1] + 0.001, 0.6, 2.4])
def test_just_past_each_band_edge_and_a_factor_of_two_fail(gain):
    with pytest.raises(OffsetError, match="outside"):
        offset.judge_sign(0.0, 3 * gain, -3 * gain, 3.0)


@pytest.mark.parametrize("plus, minus", [(-3.6, 3.6), (3.6, 3.7), (-3.7, -3.6)])
def test_a_swapped_or_one_sided_response_fails(plus, minus):
    with pytest.raises(OffsetError, match="does not follow"):
        offset.judge_sign(0.0, plus, minus, 3.0)


def test_shift_must_be_positive():
    with pytest.raises(OffsetError, match="positive"):
        offset.judge_sign(0.0, -3.6, 3.6, -3.0)


# agreement of the search with the settled transfer

@pytest.mark.parametrize("difference", [0.1, -0.1, 0.0])
def test_agreement_at_the_limit(difference):
    assert "searched" in offset.judge_agreement(2.0, 2.0 + difference, "x")


@pytest.mark.parametrize("difference", [0.1001, -0.1001])
def test_agreement_just_past_the_limit_in_both_directions(difference):
    with pytest.raises(OffsetError, match="more than 0.1 mV"):
        offset.judge_agreement(2.0, 2.0 + difference, "x")


# the crossing of a transfer

def test_falling_crossing_is_interpolated():
    assert offset.crossing([0.0, 1.0, 2.0], [2.0, 1.0, -1.0], falling=True) == pytest.approx(1.5)


def test_rising_crossing_when_rising_is_asked():
    assert offset.crossing([0.0, 1.0], [-1.0, 3.0], falling=False) == pytest.approx(0.25)


def test_crossing_in_the_wrong_sense_fails():
    with pytest.raises(OffsetError, match="as it falls"):
        offset.crossing([0.0, 1.0], [-1.0, 3.0], falling=True)


@pytest.mark.parametrize("ys", [[1.0, 2.0, 3.0], [-1.0, -2.0, -3.0], [1.0, -1.0, 1.0]])
def test_no_crossing_or_two_crossings_fail(ys):
    with pytest.raises(OffsetError, match="crosses zero"):
        offset.crossing([0.0, 1.0, 2.0], ys, falling=True)


@pytest.mark.parametrize("xs, ys", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, -1.0])])
def test_garbled_transfer_fails(xs, ys):
    with pytest.raises(OffsetError):
        offset.crossing(xs, ys, falling=True)


# copies of the bench

def test_plant_stands_from_the_start_and_after_every_reset():
    text = offset.bench_text(ROOT / offset.BENCH)
    copy = offset.planted(text, 3.0)
    resets = copy.count("\nreset") + copy.count(" reset\n")
    assert copy.count("alter @m.xdut.xpair.xm1_r1c2") >= 1
    assert copy.count("alter @m.xdut.xpair.xm1_r1c2") == copy.count("alter @m.xdut.xpair.xm1_r2c1")
    assert copy.count("alter @m.xdut.xpair.xm1_r1c2") == text.count("reset\n") + 1
    # the operating point of the auto-zero levels comes before any reset
    assert copy.index("alter @m.xdut.xpair.xm1_r1c2") < copy.index("\nop\n")
    assert resets >= text.count("reset\n")
    assert "+ 0.003" in copy


def test_plant_needs_a_reset():
    with pytest.raises(OffsetError, match="no reset"):
        offset.planted("* t\n.control\nop\n.endc\n", 1.0)


def test_transfer_needs_the_search_loop():
    with pytest.raises(OffsetError, match="no search loop"):
        offset.transfer("* t\n.control\nop\n.endc\n", [0.0])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(OffsetError, match="no bench"):
        offset.bench_text(tmp_path / "offset.sp")


@pytest.mark.parametrize("text, message", [(".param a=1\n.control\n.endc\n", "title"),
                                           ("* t\n.param a=1\n", "no .control")])
def test_garbled_bench_fails(tmp_path, text, message):
    path = tmp_path / "offset.sp"
    path.write_text(text)
    with pytest.raises(OffsetError, match=message):
        offset.bench_text(path)


def test_corner_from_the_specification():
    chosen = offset.point("ss_hot", 0.6, 4, ROOT / offset.LIMITS)
    assert (chosen.section, chosen.temp, chosen.vdd, chosen.seed) == ("ss_mm", 85.0, 1.8, 4)
    assert offset.point("tt", 0.95, None, ROOT / offset.LIMITS).section == "tt"


def test_unknown_corner_and_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(OffsetError, match="no corner named 'nokit'"):
        offset.point("nokit", 0.95, None, ROOT / offset.LIMITS)
    with pytest.raises(OffsetError, match="no limits file"):
        offset.point("tt", 0.95, None, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(OffsetError, match="garbled.toml"):
        offset.point("tt", 0.95, None, garbled)


# the bench itself, run nominal at tt with COL raised through the bench

def shifted_bench(tmp_path, shift_v):
    """A copy of the project whose bench raises COL by shift_v while vos_mv's inputs move, through a source in series."""
    text = (ROOT / offset.BENCH).read_text()
    instance = "XDUT vdd vss col ramp az rst vb out comparator_slice"
    assert instance in text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "offset.sp").write_text(text.replace(
        instance, f"VSHIFT colx col pwl(0 0 0.1u 0 0.5u {shift_v})\n" + instance.replace(" col ", " colx ")))
    for netlist in offset.NETLISTS:
        (tmp_path / netlist).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / netlist).write_text((ROOT / netlist).read_text())
    (tmp_path / offset.LIMITS).parent.mkdir()
    (tmp_path / offset.LIMITS).write_text((ROOT / offset.LIMITS).read_text())
    return tmp_path


def test_trip_point_just_inside_the_bracket_is_found(tmp_path):
    root = shifted_bench(tmp_path, 0.1015)
    chosen = offset.point("tt", 0.95, None, root / offset.LIMITS)
    found = offset.search(chosen, tmp_path / "work", root)[0.0]
    # COL raised by 101.5 mV trips 101.5 mV lower, about the slice's own small offset
    assert -102.4 < found < -101.0


@pytest.mark.parametrize("shift_v, message", [(0.1035, "vos_mv"), (-0.1035, "vos_mv")])
def test_trip_point_just_past_the_bracket_prints_no_figure(tmp_path, shift_v, message):
    root = shifted_bench(tmp_path, shift_v)
    chosen = offset.point("tt", 0.95, None, root / offset.LIMITS)
    with pytest.raises(spice.SpiceError, match=f"printed no value for {message}"):
        offset.search(chosen, tmp_path / "work", root)
    log = next((tmp_path / "work").glob("*/deck.out")).read_text()
    agreeing = "both ends of the bracket decide OUT high" if shift_v < 0 else "does not decide OUT high"
    assert agreeing in log


def test_garbled_figure_fails():
    deck = spice.Deck(name="offset", title="* t", section="tt", body="", values=("vos_mv",))
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse(deck, "vos_mv = 1.2.3\n", Path("deck.out"))
    with pytest.raises(spice.SpiceError, match="printed no value"):
        spice.parse(deck, "vos_mv: both ends of the bracket decide OUT high, no figure\n", Path("deck.out"))


# a comparison whose miss stands on the pending list

def test_met_and_not_listed_passes(tmp_path):
    assert offset.judge_listed("fine", None, pending_file(tmp_path, []), offset.PREAMP_MISS) == "fine"


def test_missed_and_listed_is_reported(tmp_path):
    line = offset.judge_listed(None, OffsetError("0.106 mV"), pending_file(tmp_path, [offset.PREAMP_MISS]),
                               offset.PREAMP_MISS)
    assert line.startswith(f"listed miss {offset.PREAMP_MISS}")


def test_missed_and_not_listed_fails(tmp_path):
    with pytest.raises(OffsetError, match="not met and not listed"):
        offset.judge_listed(None, OffsetError("0.106 mV"), pending_file(tmp_path, []), offset.PREAMP_MISS)


def test_met_but_still_listed_fails(tmp_path):
    with pytest.raises(OffsetError, match="remove the row"):
        offset.judge_listed("fine", None, pending_file(tmp_path, [offset.PREAMP_MISS]), offset.PREAMP_MISS)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(OffsetError, match="not found"):
        offset.judge_listed("fine", None, tmp_path / "none", offset.PREAMP_MISS)


# the gate settling of auto-zero against the switch's resistance and the gate capacitance by hand

# each op_ figure is the whole device's, summed over its kit instances
SETTLING = {"chk_t_from": 10e-9, "chk_t_to": 10e-9 + 9e-9 * 2.302585093, "op_gds_ms1": 5e-6, "op_gds_ms1p": 20e-6,
            "op_gm_m1": 22e-6, "op_cgg_m1": 34e-15, "op_gm_mn": 2.1e-6, "op_cgg_mn": 45e-15, "op_cgg_mq": 20e-15}


def test_settling_by_hand():
    found = offset.predict_settling(SETTLING, 206e-15)
    assert found.measured_ns == pytest.approx(9.0, rel=1e-6)
    assert found.ron_ohm == pytest.approx(40e3)
    assert found.gate_f == pytest.approx(240e-15)
    # the slower root of the two-node loop, by the quadratic formula
    g, cg, cy, gm1, gmn = 25e-6, 240e-15, 65e-15, 22e-6, 2.1e-6
    a, b, c, d = -g / cg, g / cg, (g - gm1) / cy, -(gmn + g) / cy
    trace, det = a + d, a * d - b * c
    slow = (trace + (trace * trace - 4 * det) ** 0.5) / 2
    assert found.predicted_ns == pytest.approx(-1e9 / slow, rel=1e-9)


def test_a_switch_ten_times_as_resistive_settles_slower():
    weak = dict(SETTLING, op_gds_ms1=0.5e-6, op_gds_ms1p=2e-6)
    assert offset.predict_settling(weak, 206e-15).predicted_ns > 2 * offset.predict_settling(SETTLING, 206e-15).predicted_ns


def settling_at(ratio):
    found = offset.predict_settling(SETTLING, 206e-15)
    return offset.Settling(found.predicted_ns * ratio, found.predicted_ns, found.ron_ohm, found.gate_f, found.gain,
                           found.common_ns)


@pytest.mark.parametrize("ratio", offset.SETTLING_BAND)
def test_settling_band_edges_pass(ratio):
    assert "a ratio of" in offset.judge_settling(settling_at(ratio), 1000.0, 1e-6, 700.0)


@pytest.mark.parametrize("ratio", [offset.SETTLING_BAND[0] - 0.001, offset.SETTLING_BAND[1] + 0.001, 0.5, 2.0])
def test_settling_just_past_the_band_and_a_factor_of_two_fail(ratio):
    with pytest.raises(OffsetError, match="outside"):
        offset.judge_settling(settling_at(ratio), 1000.0, 1e-6, 700.0)


@pytest.mark.parametrize("change, message", [
    ({"chk_t_to": 5e-9}, "does not fall through"),
    ({"op_gds_ms1": 0.0, "op_gds_ms1p": 0.0}, "conducts nothing")])
def test_settling_garbled_values_fail(change, message):
    with pytest.raises(OffsetError, match=message):
        offset.predict_settling(dict(SETTLING, **change), 206e-15)


def test_settling_missing_value_fails():
    with pytest.raises(OffsetError, match="no chk_t_from"):
        offset.predict_settling({k: v for k, v in SETTLING.items() if k != "chk_t_from"}, 206e-15)


def test_settling_probe_needs_the_auto_zero_transient():
    with pytest.raises(OffsetError, match="no auto-zero transient"):
        offset.settling("* t\n.control\nop\n.endc\n")
    text = offset.settling(offset.bench_text(ROOT / offset.BENCH))
    assert "foreach pulse" not in text
    assert f"meas tran chk_t_to when dg={offset.SETTLING_TO_MV:g} fall=1" in text


def test_a_complex_pair_settles_with_its_real_part():
    weak = dict(SETTLING, op_gds_ms1=0.5e-6, op_gds_ms1p=2e-6)
    g, cg, cy, gm1, gmn = 2.5e-6, 240e-15, 65e-15, 22e-6, 2.1e-6
    trace = -g / cg - (gmn + g) / cy
    assert offset.predict_settling(weak, 206e-15).predicted_ns == pytest.approx(-2e9 / trace, rel=1e-9)


def test_common_mode_time_constant_by_hand():
    found = offset.predict_settling(SETTLING, 206e-15)
    assert found.common_ns == pytest.approx(1e9 * (240e-15 + 65e-15) / 2.1e-6, rel=1e-9)


def test_settling_without_a_positive_hand_figure_fails():
    found = settling_at(1.0)
    for broken in (offset.Settling(1.0, 0.0, 1.0, 1.0, 1.0, 100.0), offset.Settling(1.0, 1.0, 1.0, 1.0, 1.0, 0.0)):
        with pytest.raises(OffsetError, match="not two positive"):
            offset.judge_settling(broken, 1000.0, 1e-6, 700.0)
    assert "not judged" in offset.judge_settling(found, 1000.0, 1e-6, 700.0)


def test_settling_probe_keeps_the_error_line_whole():
    text = ("* t\n.control\nalterparam ic1 = $raised1\nalterparam ic2 = $vaz2\nreset\ntran 0.1n 1u\n"
            'set azerr = "$&azd"\n.endc\n')
    assert 'tran 0.1n 1u\nset azerr = "$&azd"\necho az_error_mv = $azerr\n' in offset.settling(text)


# the search alone, in a copy whose decisions come from stated trip points instead of transients: OUT is
# high below fine_mv when a decision steps at most 10 ns, and below coarse_mv when it steps at most 20 ns

DECISION = "      tran 5n $tend 0 $tmax\n      let dd = v(out)[length(v(out)) - 1] gt $vddh\n"


def oracle(fine_mv, coarse_mv):
    text = (ROOT / offset.BENCH).read_text()
    assert DECISION in text
    text = text.replace(DECISION, f"""      if $fine = 1
        let dd = $dv lt {fine_mv / 1000:.9g}
      else
        let dd = $dv lt {coarse_mv / 1000:.9g}
      end
""")
    for gate in ("1", "2"):
        measured = f"meas tran azg{gate} find v(xdut.g{gate}) at=0.999u"
        assert measured in text
        text = text.replace(measured, f"let azg{gate} = 0")
    return text


def run_oracle(tmp_path, fine_mv, coarse_mv):
    root = shifted_bench(tmp_path, 0.0)
    (root / offset.BENCH).write_text(oracle(fine_mv, coarse_mv))
    chosen = offset.point("tt", 0.95, None, root / offset.LIMITS)
    deck = offset.deck("oracle", offset.bench_text(root / offset.BENCH), chosen, root, ())
    spice.run([deck], tmp_path / "work")
    log = (tmp_path / "work" / "oracle" / "deck.out").read_text()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(vos_mv|vres_mv) = (\S+)$", log)}
    counts = [int(count) for count in re.findall(r"in (\d+) decisions", log)]
    return figures, counts, log


def test_search_in_the_estimates_bracket_ends_in_the_trip_points_cell(tmp_path):
    # the nominal slice's auto-zero difference is a fraction of a millivolt, so 0.31 mV lies in both brackets
    figures, counts, _ = run_oracle(tmp_path, 0.31, 0.31)
    assert figures == {"vos_mv": 0.325, "vres_mv": 0.325}
    assert counts == [8, 6]


def test_a_coarse_decision_that_differs_is_decided_again(tmp_path):
    # at 20 ns the estimate's low end decides the wrong way, so the search leaves that bracket; the end of the
    # last cell that the coarse decision proved is decided again at 10 ns, and the search finds the cell of
    # the 10 ns trip point from the other side
    figures, counts, _ = run_oracle(tmp_path, -1.52, -1.6)
    assert figures["vos_mv"] == -1.525
    assert counts[0] > 20


@pytest.mark.parametrize("trip_mv, message", [(103.0, "both ends of the bracket decide OUT high"),
                                              (-103.0, "the low end of the bracket does not decide OUT high")])
def test_a_trip_point_past_the_full_bracket_prints_no_figure(tmp_path, trip_mv, message):
    figures, _, log = run_oracle(tmp_path, trip_mv, trip_mv)
    assert figures == {}
    # ngspice drops the comma of an echo
    assert f"vos_mv: {message} no figure" in log


# the lines of offset-check: a verdict word and the band or limit on each judged line

@pytest.mark.parametrize("gain", offset.GAIN_BAND)
def test_gain_line_at_each_edge_passes_and_names_its_band(gain):
    failures = []
    line = offset.judged(failures, "tt: ", offset.judge_gain, 0.0, 3 * gain, -3 * gain, 3.0)
    assert line == (f"pass tt: {gain:.3f} mV at COL per mV at the gate, within 1 to 1.6 from the CDS divider's "
                    f"hand calculation")
    assert failures == []


@pytest.mark.parametrize("gain", [offset.GAIN_BAND[0] - 0.001, offset.GAIN_BAND[1] + 0.001])
def test_gain_line_just_past_each_edge_fails_and_names_its_band(gain):
    failures = []
    line = offset.judged(failures, "tt: ", offset.judge_gain, 0.0, 3 * gain, -3 * gain, 3.0)
    assert line.startswith("FAIL tt: ") and "outside 1 to 1.6" in line
    assert failures == [line.removeprefix("FAIL ")]


@pytest.mark.parametrize("plus, minus", [(math.nan, -3.6), (3.6, math.nan)])
def test_gain_line_of_a_garbled_search_fails(plus, minus):
    failures = []
    assert offset.judged(failures, "", offset.judge_gain, 0.0, plus, minus, 3.0).startswith("FAIL planted")
    assert "does not follow" in failures[0]


@pytest.mark.parametrize("difference, verdict", [(0.1, "pass"), (-0.1, "pass"), (0.1001, "FAIL"), (-0.1001, "FAIL")])
def test_agreement_line_names_its_limit(difference, verdict):
    failures = []
    line = offset.judged(failures, "seed 1: ", offset.judge_agreement, 2.0, 2.0 + difference, "x")
    assert line.startswith(f"{verdict} seed 1: x crosses at ")
    assert line.endswith(", within 0.1 mV" if verdict == "pass" else ", more than 0.1 mV")
    assert len(failures) == (verdict == "FAIL")


def test_agreement_of_a_garbled_crossing_fails():
    with pytest.raises(OffsetError, match="not two numbers"):
        offset.judge_agreement(2.0, math.nan, "x")


@pytest.mark.parametrize("ratio, verdict", [(offset.SETTLING_BAND[0], "pass"), (offset.SETTLING_BAND[1], "pass"),
                                            (offset.SETTLING_BAND[0] - 0.001, "FAIL"),
                                            (offset.SETTLING_BAND[1] + 0.001, "FAIL")])
def test_settling_line_names_its_band_beside_the_ratio(ratio, verdict):
    failures = []
    line = offset.judged(failures, "tt, vcm 0.95 V: ", offset.judge_settling, settling_at(ratio), 1000.0, 1e-6, 700.0)
    word = "within" if verdict == "pass" else "outside"
    assert line.startswith(f"{verdict} tt, vcm 0.95 V: gate settling")
    assert f"a ratio of {ratio:.3f} {word} 0.6 to 1.6; " in line
    assert len(failures) == (verdict == "FAIL")


def test_settling_check_without_its_bench_fails_in_one_line(tmp_path):
    with pytest.raises(OffsetError, match="no bench"):
        list(offset.settling_check(["tt"], 0.95, tmp_path / "work", tmp_path))
