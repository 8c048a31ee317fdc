import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from kotta_sizer import gmid, mismatch, montecarlo, predict, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "sizes" / "comparator_slice.toml"
HAND_SIZES = ROOT / "sizes" / "comparator_slice_hand.toml"


def figures(corner: str, **changes) -> predict.Figures:
    values = {name: 1.0 for name in predict.WORST} | changes
    return predict.Figures(corner, values)


# worst corner

@pytest.mark.parametrize("name", ["offset_sigma_mv", "delay_ns", "supply_current_ua", "kick_mv"])
def test_worst_takes_the_greater_in_both_orders(name):
    low, high = figures("tt", **{name: 2.0}), figures("ss_hot", **{name: 3.0})
    for order in ([low, high], [high, low]):
        values, corners = predict.worst(order)
        assert (values[name], corners[name]) == (3.0, "ss_hot")


@pytest.mark.parametrize("name", ["headroom_v", "az_time_constants"])
def test_worst_takes_the_least_margin_in_both_orders(name):
    low, high = figures("ff_cold", **{name: 0.1}), figures("tt", **{name: 0.3})
    for order in ([low, high], [high, low]):
        values, corners = predict.worst(order)
        assert (values[name], corners[name]) == (0.1, "ff_cold")


def test_worst_of_nothing_fails():
    with pytest.raises(predict.PredictError, match="no corner"):
        predict.worst([])


# inputs

def test_bench_reads_the_offset_bench():
    found = predict.bench(ROOT / predict.OFFSET_BENCH)
    assert (found.reference_a, found.reference_w, found.reference_l) == (pytest.approx(0.5e-6), 2.0, 2.0)
    assert (found.az_ns, found.swing_v) == (pytest.approx(1000.0), 0.7)


@pytest.mark.parametrize("line, what", [("IREF vdd vb", "reference current"), ("XREF vb vb", "reference device"),
                                        ("VAZ az 0", "auto-zero phase"), ("set rowswing", "swing")])
def test_bench_without_a_line_fails(tmp_path, line, what):
    text = (ROOT / predict.OFFSET_BENCH).read_text()
    kept = "\n".join(row for row in text.splitlines() if not row.startswith(line))
    path = tmp_path / "offset.sp"
    path.write_text(kept)
    with pytest.raises(predict.PredictError, match=what):
        predict.bench(path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="no bench"):
        predict.bench(tmp_path / "absent.sp")


def test_missing_correction_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="make delay-fit"):
        predict.correction(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{factor: 1", '{"factor": "1.4"}', '{"factor": 0}', '{"factor": true}', "[]"])
def test_garbled_correction_fails(tmp_path, text):
    path = tmp_path / "correction.json"
    path.write_text(text)
    with pytest.raises(predict.PredictError):
        predict.correction(path)


def test_committed_correction_loads():
    assert 1.0 < predict.correction(ROOT / predict.CORRECTION)["factor"] < 2.5


def test_missing_figure_fails():
    with pytest.raises(predict.PredictError, match="kick_mv"):
        predict.figure(["delay_ns = 1"], "kick_mv")


# hand calculations

def test_two_node_loop_against_one_pole():
    # with a switch far stronger than the loads, G1 and Y1 move as one node of C_G + C_Y against gm_M1 + gm_MN
    gate, out, gm_in, gm_load = 200e-15, 60e-15, 20e-6, 2e-6
    expected = 1e9 * (gate + out) / (gm_in + gm_load)
    assert predict.two_node_ns(1.0, gate, out, gm_in, gm_load) == pytest.approx(expected, rel=1e-3)


def test_loop_that_cannot_settle_fails():
    with pytest.raises(predict.PredictError, match="does not settle"):
        predict.two_node_ns(1e-6, 200e-15, 60e-15, -20e-6, -30e-6)


# the offset check

def test_offset_judge_edges():
    band = montecarlo.band(200)
    spread = [-1.0, 1.0] * 100
    sigma = montecarlo.sigma(spread)
    predict.judge_offset(spread, sigma / (1 + 0.99 * band))
    with pytest.raises(predict.PredictError, match="outside"):
        predict.judge_offset(spread, sigma / (1 + 1.01 * band))
    predict.judge_offset(spread, sigma / (1 - 0.99 * band))
    with pytest.raises(predict.PredictError, match="outside"):
        predict.judge_offset(spread, sigma / (1 - 1.01 * band))


def test_offset_judge_fails_a_factor_of_two():
    # at the count that CI runs
    spread = [-1.0, 1.0] * (predict.CHECK_SAMPLES // 2)
    sigma = montecarlo.sigma(spread)
    for predicted in (sigma / 2, sigma * 2):
        with pytest.raises(predict.PredictError):
            predict.judge_offset(spread, predicted)


def test_offset_judge_needs_two_samples():
    with pytest.raises(predict.PredictError, match="cannot give a sigma"):
        predict.judge_offset([1.0], 1.0)


# against the hand figures

HAND = {name: 10.0 for name in predict.HAND_FIGURES}


@pytest.mark.parametrize("factor", [0.951, 1.049])
def test_hand_judge_passes_just_inside(factor):
    predicted = dict(HAND, delay_uncorrected_ns=10.0 * factor)
    lines = predict.judge_hand(predicted, HAND)
    assert len(lines) == len(predict.HAND_FIGURES)
    assert all(line.startswith("pass ") and line.endswith(", within 5%") for line in lines)


@pytest.mark.parametrize("factor", [0.949, 1.051])
def test_hand_judge_fails_just_past(factor):
    predicted = dict(HAND, supply_current_ua=10.0 * factor)
    with pytest.raises(predict.PredictError, match="supply_current_ua"):
        predict.judge_hand(predicted, HAND)


def test_hand_judge_needs_every_figure():
    with pytest.raises(predict.PredictError, match="no offset_sigma_mv"):
        predict.judge_hand({name: 1.0 for name in predict.HAND_FIGURES[1:]}, HAND)


# on the committed tables

@pytest.fixture(scope="module")
def tables():
    return predict.Tables()


def changed(path: Path, tmp_path: Path, old: str, new: str) -> Path:
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
    return copy


def test_committed_sizes_print_every_figure():
    lines = predict.run(SLICE, root=ROOT)
    for name in ("offset_sigma_mv", "residual_sigma_mv", "supply_current_ua", "delay_ns", "kick_mv", "area_um2",
                 "headroom_v", "mirror_headroom_v", "az_time_constants", "set_gate_trip_v"):
        assert predict.figure(lines, name) > 0
    assert predict.figure(lines, "unformable_arrays") == 0
    assert predict.figure(predict.run(HAND_SIZES, root=ROOT), "unformable_arrays") == 4


def test_worst_corner_of_the_slice_is_one_of_its_corners(tables):
    chosen = sizes.read(SLICE)
    reference = predict.bench(ROOT / predict.OFFSET_BENCH)
    figures = [predict.corner_figures(chosen, name, 1.8, tables, reference, 1.0, reset_transfer=1.0)
               for name in predict.CORNERS]
    values, corners = predict.worst(figures)
    delays = {entry.corner: entry.values["delay_ns"] for entry in figures}
    assert corners["delay_ns"] == max(delays, key=delays.get)


@pytest.mark.parametrize("old, new, words", [
    ('name = "MPC"\nmodel = "sky130_fd_pr__pfet_01v8"\nnets = {d = "VBC", g = "VBC", s = "VDD", b = "VDD"}\n'
     'w_finger = 0.42\nl = 6.0', 'name = "MPC"\nmodel = "sky130_fd_pr__pfet_01v8"\n'
     'nets = {d = "VBC", g = "VBC", s = "VDD", b = "VDD"}\nw_finger = 0.42\nl = 24.0', "L = 24 um is outside"),
    ('name = "MT"\nmodel = "sky130_fd_pr__nfet_01v8"\nnets = {d = "S", g = "VB", s = "VSS", b = "VSS"}\n'
     'w_finger = 2.0', 'name = "MT"\nmodel = "sky130_fd_pr__nfet_01v8"\n'
     'nets = {d = "S", g = "VB", s = "VSS", b = "VSS"}\nw_finger = 12.0', "W = 12 um per finger"),
])
def test_a_unit_outside_the_tables_fails(tmp_path, tables, old, new, words):
    path = changed(HAND_SIZES, tmp_path, old, new)
    with pytest.raises(gmid.GmidError, match=words):
        predict.run(path, "tt", root=ROOT, tables=tables)


def test_missing_device_of_a_role_fails(tmp_path, tables):
    path = changed(SLICE, tmp_path, 'name = "MC1"', 'name = "MC9"')
    with pytest.raises(predict.PredictError, match="MC1 in load_pair"):
        predict.run(path, "tt", root=ROOT, tables=tables)


def test_missing_sizes_file_fails(tmp_path, tables):
    with pytest.raises(sizes.SizesError, match="not found"):
        predict.run(tmp_path / "absent.toml", root=ROOT, tables=tables)


def test_garbled_sizes_file_fails(tmp_path, tables):
    path = tmp_path / "garbled.toml"
    path.write_text("# written from nothing\n[[device]\n")
    with pytest.raises(sizes.SizesError, match="not readable as TOML"):
        predict.run(path, root=ROOT, tables=tables)


def test_unknown_corner_fails(tables):
    with pytest.raises(predict.PredictError, match="no corner 'slow'"):
        predict.run(SLICE, "slow", root=ROOT, tables=tables)


def test_missing_gmid_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.Table.load(tmp_path / "gmid_nfet_01v8.csv")


def test_garbled_gmid_table_fails(tmp_path):
    path = tmp_path / "gmid_nfet_01v8.csv"
    lines = (ROOT / "data" / "gmid_nfet_01v8.csv").read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace(",", ";", 2)] + lines[4:50]) + "\n")
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(path)


def test_missing_fit_fails(tmp_path, tables):
    from kotta_sizer import mismatch
    chosen = sizes.read(SLICE)
    op = predict.operating_point(chosen, "tt", 1.8, tables, predict.bench(ROOT / predict.OFFSET_BENCH))
    with pytest.raises(mismatch.MismatchError, match="fit not found"):
        predict.offset(chosen, op, tmp_path / "pelgrom.json")


def test_starved_load_fails(tmp_path, tables):
    # a tail far wider than the sources mirror takes more than they give
    path = changed(HAND_SIZES, tmp_path, 'name = "MT"\nmodel = "sky130_fd_pr__nfet_01v8"\n'
                   'nets = {d = "S", g = "VB", s = "VSS", b = "VSS"}\nw_finger = 2.0\nl = 2.0\nfingers = 1\n'
                   'multiplier = 4', 'name = "MT"\nmodel = "sky130_fd_pr__nfet_01v8"\n'
                   'nets = {d = "S", g = "VB", s = "VSS", b = "VSS"}\nw_finger = 2.0\nl = 2.0\nfingers = 1\n'
                   'multiplier = 8')
    with pytest.raises(predict.PredictError, match="load starves"):
        predict.run(path, "tt", root=ROOT, tables=tables)


def test_offset_judge_prints_the_signed_mean():
    assert "(mean +2.000 mV)" in predict.judge_offset([1.0, 2.0, 3.0] * 7, 1.0)


def test_offset_judge_refuses_too_few_samples():
    with pytest.raises(predict.PredictError, match="too wide to catch a factor of 2"):
        predict.judge_offset([1.0, 2.0, 3.0], 1.0)


def test_latch_regeneration_by_hand():
    # every device at 1 fF and 100 uS: Q holds seven capacitances, QB nine
    names = ("cross_n1", "cross_n2", "cross_p1_on", "cross_p2_on", "reset", "set", "out_n", "out_p")
    op = {name: {"cgg": 1e-15, "cgd": 1e-15, "cdb": 1e-15, "gm": 100e-6} for name in names}
    expected = math.sqrt(7e-15 * 9e-15) / 100e-6 * math.log(9)
    assert predict.latch_regeneration(op, 1.8) == pytest.approx(expected, rel=1e-6)


def typical_figures(tables):
    vdd = predict.corner_supplies(ROOT / "signoff" / "comparator.limits.toml")["tt"]
    reference = predict.bench(ROOT / predict.OFFSET_BENCH)
    chosen = sizes.read(HAND_SIZES)
    op = predict.operating_point(chosen, "tt", vdd, tables, reference)
    return op, vdd, predict.corner_figures(chosen, "tt", vdd, tables, reference, 1.0, reset_transfer=1.0).values


def test_typical_corner_of_the_hand_sizes(tables):
    _, _, values = typical_figures(tables)
    assert values["preamp_gain"] == pytest.approx(10.28, abs=0.005)
    assert values["residual_sigma_mv"] == pytest.approx(0.400, abs=5e-4)
    assert values["delay_nominal_ns"] == pytest.approx(100.00, abs=0.005)
    assert values["delay_uncorrected_ns"] == pytest.approx(111.91, abs=0.005)


def test_regeneration_figure_is_the_latch_regeneration(tables):
    op, vdd, values = typical_figures(tables)
    assert values["regeneration_ns"] == pytest.approx(1e9 * predict.latch_regeneration(op, vdd), rel=1e-9)
    assert values["regeneration_ns"] == pytest.approx(0.443, abs=5e-4)


def fit_with_a_stub(monkeypatch, tmp_path, tables, samples):
    built = []

    def fake(decks, work, **progress):
        built.extend(decks)
        return {deck.name: {"delay_ns": 130.0, "kick_reset_mv": 0.05} for deck in decks}

    monkeypatch.setattr(spice, "run", fake)
    found = predict.fit_delay(HAND_SIZES.relative_to(ROOT), tmp_path, root=ROOT, samples=samples, tables=tables)
    return found, built


def test_delay_fit_builds_a_deck_per_seed(monkeypatch, tmp_path, tables):
    found, built = fit_with_a_stub(monkeypatch, tmp_path, tables, 2)
    assert [deck.name for deck in built] == ["delay_1", "delay_2"]
    assert found["seeds"] == [1, 2]


def test_delay_fit_records_the_hand_sizings_prediction(monkeypatch, tmp_path, tables):
    found, _ = fit_with_a_stub(monkeypatch, tmp_path, tables, 2)
    assert found["predicted_ns"] == predict.correction(ROOT / predict.CORRECTION)["predicted_ns"]


# the load current's spread, the set gate's trip and the delay's terms

def test_load_sigma_by_hand():
    # every mirror device of one unit of 1 um2 whose threshold sigma is a, and gm/ID of 10, 8 and 20 per volt
    op = {"source": {"id": 2e-6, "gm_id": 8.0}, "tail": {"id": 3e-6, "gm_id": 20.0}, "bias_n1": {"gm_id": 10.0}}
    nfet = sizes.Device("bias", "MB1", predict.NFET, {}, 2.0, 2.0, 1, 1)
    pfet = sizes.Device("bias", "MPB", predict.PFET, {}, 2.0, 2.0, 1, 1)
    chosen = sizes.SizesFile("comparator_slice", "sky130A", "", (
        nfet, pfet, replace(pfet, cell="load_pair", name="MP1"), replace(nfet, cell="comparator_slice", name="MT")),
        (), (), Path("sizes.toml"))
    reference = predict.Bench(0.5e-6, 2.0, 2.0, 1000.0, 0.7)
    n = 1e-3 * mismatch.unit_sigma_mv(predict.NFET, 2.0, 2.0)
    p = 1e-3 * mismatch.unit_sigma_mv(predict.PFET, 2.0, 2.0)
    # XREF moves MB1 and MT together: 2 uA x 10 against 1.5 uA x 20 per volt
    expected = math.sqrt(((2e-6 * 10 - 1.5e-6 * 20) * n) ** 2 + (2e-6 * 10 * n) ** 2
                         + (2e-6 * 8) ** 2 * 2 * p ** 2 + (1.5e-6 * 20 * n) ** 2)
    assert predict.load_sigma_a(chosen, op, reference) == pytest.approx(expected, rel=1e-12)


def test_the_set_gates_trip_rises_with_a_stronger_pull_up(tables):
    hand = sizes.read(HAND_SIZES)
    pull_down, pull_up = hand.device("latch", "MSN1"), hand.device("latch", "MSP2")
    trip = predict.set_gate_trip(tables, "tt", pull_down, pull_up, 1.8)
    stronger = predict.set_gate_trip(tables, "tt", pull_down, replace(pull_up, w_finger=4.0, l=0.15), 1.8)
    assert 0.3 < trip < stronger < 1.5


def test_the_spread_judge_edges():
    spread = [-1.0, 1.0] * 100
    sigma, band = montecarlo.sigma(spread), montecarlo.band(200)
    for sense in (1, -1):
        predict.judge_spread(spread, sigma / (1 + sense * 0.99 * band))
        with pytest.raises(predict.PredictError, match="outside"):
            predict.judge_spread(spread, sigma / (1 + sense * 1.01 * band))


@pytest.mark.parametrize("predicted_factor", [0.5, 2.0])
def test_the_spread_judge_fails_a_factor_of_two(predicted_factor):
    spread = [-1.0, 1.0] * (predict.CHECK_SAMPLES // 2)
    with pytest.raises(predict.PredictError, match="outside"):
        predict.judge_spread(spread, montecarlo.sigma(spread) * predicted_factor)


def test_the_spread_judge_needs_two_samples():
    with pytest.raises(predict.PredictError, match="cannot give a sigma"):
        predict.judge_spread([0.5], 0.1)


def test_the_delay_is_taken_at_the_worse_end_of_the_loads_spread(tables):
    values = predict.corner_figures(sizes.read(HAND_SIZES), "ss_hot", 1.8, tables,
                                    predict.bench(ROOT / predict.OFFSET_BENCH), 1.0, reset_transfer=1.0).values
    assert values["delay_uncorrected_ns"] > values["delay_nominal_ns"]
    assert values["load_sigma_ua"] > 0


def test_pair_headroom_of_the_committed_sizes_at_tt(tables):
    # vdsat is taken as 2 / (gm/ID), the square law's overdrive
    lines = predict.run(SLICE, "tt", root=ROOT, tables=tables)
    vds, vdsat = predict.figure(lines, "pair_vds_v"), predict.figure(lines, "pair_vdsat_v")
    assert vdsat == pytest.approx(0.0894, abs=5e-4)
    assert predict.figure(lines, "headroom_v") == pytest.approx(0.586, abs=5e-4)
    assert predict.figure(lines, "headroom_v") == pytest.approx(vds - vdsat, abs=2e-4)
