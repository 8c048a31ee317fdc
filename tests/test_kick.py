import json
import math
from pathlib import Path

import pytest

from kotta_sizer import convert, predict, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "sizes" / "comparator_slice.toml"
# the bench's whole row holds AZ's rise, which the predictor does not model
BENCH = {"bench_kick_mv": 30.0, "bench_kick_az_rise_mv": 30.0, "bench_kick_az_mv": 0.11,
         "bench_kick_release_mv": 0.0, "bench_kick_decision_mv": 0.2, "bench_kick_reset_mv": 0.06}
QUIET = BENCH | {"bench_kick_mv": 0.2, "bench_kick_az_rise_mv": 0.15}
MISS = predict.KICK_RISE_MISS


@pytest.fixture
def listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{MISS}  the predictor holds no term for AZ's rise\n")
    return path


@pytest.fixture
def unlisted(tmp_path):
    path = tmp_path / "pending_without"
    path.write_text("kotta:miss:other  another row\n")
    return path


@pytest.fixture(scope="module")
def tables():
    return predict.Tables()


def kicks(total, **changes):
    return {"kick_mv": total, "kick_az_mv": 0.1, "kick_decision_mv": total, "kick_reset_mv": 0.05} | changes


def typical(tables, transfer):
    reference = predict.bench(ROOT / predict.OFFSET_BENCH)
    return predict.corner_figures(sizes.read(SLICE), "tt", 1.8, tables, reference, 1.0,
                                  reset_transfer=transfer).values


# the band against the convert bench

@pytest.mark.parametrize("total", [0.2 * 1.2499, 0.2 * 0.7501])
def test_kick_just_within_the_band_passes(total, listed):
    lines = predict.judge_kick(kicks(total), BENCH, pending_path=listed)
    assert lines[0].startswith(f"pass kick_mv after AZ's fall: {total:.4g} mV predicted against 0.2 mV by the "
                               "convert bench")
    assert lines[0].endswith(", within 25%")


@pytest.mark.parametrize("total", [0.2 * 1.2501, 0.2 * 0.7499])
def test_kick_just_past_the_band_fails(total, listed):
    with pytest.raises(predict.PredictError, match="more than 25% off"):
        predict.judge_kick(kicks(total), BENCH, pending_path=listed)


def test_kick_of_half_or_twice_the_bench_fails(listed):
    for total in (0.1, 0.4):
        with pytest.raises(predict.PredictError, match="off"):
            predict.judge_kick(kicks(total), BENCH, pending_path=listed)


@pytest.mark.parametrize("largest", ["bench_kick_az_mv", "bench_kick_decision_mv"])
def test_the_largest_modelled_window_is_compared_in_either_order(largest, listed):
    other = {"bench_kick_az_mv", "bench_kick_decision_mv"} - {largest}
    hand = BENCH | {largest: 0.2, other.pop(): 0.05}
    assert predict.judge_kick(kicks(0.2), hand, pending_path=listed)[0].startswith("pass ")
    with pytest.raises(predict.PredictError, match="off"):
        predict.judge_kick(kicks(0.05), hand, pending_path=listed)


def test_the_rise_of_az_is_a_listed_miss(listed):
    lines = predict.judge_kick(kicks(0.2), BENCH, pending_path=listed)
    assert lines[1].startswith(f"listed miss {MISS}: kick_mv over the row with AZ's rise: 0.2 mV predicted "
                               "against 30 mV")


def test_an_unlisted_miss_fails(unlisted):
    with pytest.raises(predict.PredictError, match="not met and not listed"):
        predict.judge_kick(kicks(0.2), BENCH, pending_path=unlisted)


def test_a_met_row_that_is_listed_fails(listed, unlisted):
    with pytest.raises(predict.PredictError, match="met but still listed"):
        predict.judge_kick(kicks(0.2), QUIET, pending_path=listed)
    assert predict.judge_kick(kicks(0.2), QUIET, pending_path=unlisted)[1].startswith("pass kick_mv over the row")


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(predict.PredictError):
        predict.judge_kick(kicks(0.2), BENCH, pending_path=tmp_path / "none")


def test_every_event_is_printed_beside_its_window(listed):
    lines = predict.judge_kick(kicks(0.19), BENCH, pending_path=listed)
    assert [line.split(":")[0] for line in lines[2:]] == ["kick_az_mv", "kick_decision_mv", "kick_reset_mv",
                                                          "kick_release_mv", "kick_az_rise_mv"]
    assert all(line.endswith("(not judged)") for line in lines[2:5])
    assert all("not predicted" in line for line in lines[5:])


@pytest.mark.parametrize("name", ["bench_kick_mv", "bench_kick_reset_mv", "bench_kick_release_mv",
                                  "bench_kick_az_rise_mv"])
def test_a_missing_bench_figure_fails(name, listed):
    hand = {key: value for key, value in BENCH.items() if key != name}
    with pytest.raises(predict.PredictError, match="not a figure"):
        predict.judge_kick(kicks(0.2), hand, pending_path=listed)


@pytest.mark.parametrize("value", [math.nan, -0.01])
def test_a_garbled_bench_figure_fails(value, listed):
    with pytest.raises(predict.PredictError, match="not a figure"):
        predict.judge_kick(kicks(0.2), BENCH | {"bench_kick_decision_mv": value}, pending_path=listed)


def test_a_garbled_prediction_fails(listed):
    with pytest.raises(predict.PredictError, match="not a figure"):
        predict.judge_kick(kicks(0.2, kick_az_mv=math.inf), BENCH, pending_path=listed)
    with pytest.raises(predict.PredictError, match="not a figure"):
        predict.judge_kick({"kick_mv": 0.2}, BENCH, pending_path=listed)


def test_a_bench_with_no_kick_fails(listed):
    with pytest.raises(predict.PredictError, match="not positive"):
        predict.judge_kick(kicks(0.2), BENCH | {"bench_kick_mv": 0.0}, pending_path=listed)


# the hand model

def test_charge_on_a_bare_gate_lands_on_the_column():
    # with no capacitance of its own the gate passes the whole charge: 1 fC onto 1 pF is 1 mV
    assert predict.column_kick_mv(1e-15, 0.0, 200e-15) == pytest.approx(1.0, rel=1e-12)


def test_charge_shared_by_the_gate_and_the_column_by_hand():
    # 1 fC, 50 fF on the gate, 200 fF of CDS: 200 / (200 x 1000 + 50 x 1200) fF
    expected = 1000 * 1e-15 * 200e-15 / (200e-15 * 1e-12 + 50e-15 * 1.2e-12)
    assert predict.column_kick_mv(1e-15, 50e-15, 200e-15) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.769, abs=1e-3)


def test_body_factor_is_the_threshold_slope(tables):
    device = sizes.read(SLICE).device("input_pair", "M1")
    table = tables.fets[device.model]
    vsb = 0.4
    expected = (table.shift("tt", device.w_finger, device.l, 0.45)
                - table.shift("tt", device.w_finger, device.l, 0.35)) / 0.1
    assert predict.body_factor(tables, "tt", device, vsb) == pytest.approx(expected, rel=1e-12)
    # the kit's nfet_01v8 at a few hundred mV of source bias
    assert 0.1 < expected < 0.4


def test_body_factor_at_the_table_ends(tables):
    device = sizes.read(SLICE).device("input_pair", "M1")
    assert predict.body_factor(tables, "tt", device, 0.0) > predict.body_factor(tables, "tt", device, 1.2) > 0


def test_decision_kick_by_hand_from_the_operating_point(tables):
    chosen = sizes.read(SLICE)
    reference = predict.bench(ROOT / predict.OFFSET_BENCH)
    op = predict.operating_point(chosen, "tt", 1.8, tables, reference)
    capacitor = predict.cds_f(chosen)
    gate = op["input"]["cgg"]
    eta = predict.body_factor(tables, "tt", chosen.device("input_pair", "M1"), op["input"]["vs"])
    source = 0.022 * capacitor / (capacitor + gate) / (2 * (1 + eta))
    # M1 gives up gm times the source's rise, and the cascode lifts X1 by that current over its gm
    fold = op["input"]["gm"] * source / op["cascode"]["gm"]
    charge = op["input"]["cgs"] * source + op["input"]["cgd"] * fold
    expected = 1000 * charge * capacitor / (capacitor * 1e-12 + gate * (capacitor + 1e-12))
    assert typical(tables, 1.0)["kick_decision_mv"] == pytest.approx(expected, rel=1e-9)


def test_row_kick_is_the_largest_event(tables):
    small = typical(tables, 1e-6)
    assert small["kick_mv"] == small["kick_decision_mv"] > small["kick_reset_mv"]
    large = typical(tables, 0.1)
    assert large["kick_mv"] == large["kick_reset_mv"] > large["kick_decision_mv"]
    assert large["kick_reset_mv"] == pytest.approx(0.1 * large["latch_kick_mv"], rel=1e-12)


def test_committed_sizes_predict_the_reset_kick_from_the_fit(tables):
    lines = predict.run(SLICE, "tt", root=ROOT, tables=tables)
    transfer = predict.kick_correction(ROOT / predict.KICK_CORRECTION)["transfer"]
    assert predict.figure(lines, "kick_reset_mv") == pytest.approx(
        transfer * predict.figure(lines, "latch_kick_mv"), rel=1e-3)
    assert predict.figure(lines, "kick_mv") == max(predict.figure(lines, name) for name in predict.KICK_EVENTS)


# the fitted transfer

def test_committed_transfer_is_the_worst_over_the_hand_kick():
    record = predict.kick_correction(ROOT / predict.KICK_CORRECTION)
    assert record["worst_mv"] == max(record["reset_kicks_mv"])
    assert record["transfer"] == pytest.approx(record["worst_mv"] / record["latch_kick_mv"], rel=1e-3)
    assert record["samples"] == len(record["reset_kicks_mv"]) == predict.FIT_SAMPLES


@pytest.mark.parametrize("text, words", [
    ('{"transfer": 1.5}', "between 0 and 1"),
    ('{"transfer": 0}', "between 0 and 1"),
    ('{"transfer": true}', "between 0 and 1"),
    ('{"worst_mv": 0.06}', "transfer None"),
    ('{"transfer": ', "not readable as JSON"),
])
def test_a_garbled_transfer_fails(tmp_path, text, words):
    path = tmp_path / "kick_correction.json"
    path.write_text(text)
    with pytest.raises(predict.PredictError, match=words):
        predict.kick_correction(path)


def test_a_missing_transfer_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="run make delay-fit"):
        predict.kick_correction(tmp_path / "kick_correction.json")


@pytest.mark.parametrize("resets", [[0.03, 0.07], [0.07, 0.03]])
def test_fit_takes_the_worst_reset_kick_in_either_order(monkeypatch, tmp_path, tables, resets):
    def fake(decks, work, **progress):
        return {deck.name: {"delay_ns": 130.0, "kick_reset_mv": kick} for deck, kick in zip(decks, resets)}

    monkeypatch.setattr(spice, "run", fake)
    _, kick = predict.fit_convert(SLICE.relative_to(ROOT), tmp_path, root=ROOT, samples=2, tables=tables)
    assert kick["worst_mv"] == 0.07
    assert kick["transfer"] == pytest.approx(0.07 / kick["latch_kick_mv"], rel=1e-3)


def test_fit_decks_print_every_window(monkeypatch, tmp_path, tables):
    built = []

    def fake(decks, work, **progress):
        built.extend(decks)
        return {deck.name: {"delay_ns": 130.0, "kick_reset_mv": 0.05} for deck in decks}

    monkeypatch.setattr(spice, "run", fake)
    predict.fit_convert(SLICE.relative_to(ROOT), tmp_path, root=ROOT, samples=1, tables=tables)
    assert set(convert.EVENTS) <= set(built[0].values)
    assert all(f"echo {name} = $&{window}" in built[0].body for name, window in convert.EVENTS.items())


# the bench's windows

def test_events_follow_the_kick_line():
    text = convert.events((ROOT / convert.BENCH).read_text())
    assert "  echo kick_mv = $&kick\n  echo kick_az_rise_mv = $&kr\n  echo kick_az_mv = $&k0\n" in text


def test_events_without_a_kick_line_fail():
    with pytest.raises(convert.ConvertError, match="no kick_mv line"):
        convert.events("* bench\n.control\n.endc\n")


def test_kick_record_names_its_generator():
    record = json.loads((ROOT / predict.KICK_CORRECTION).read_text())
    assert record["generator"].startswith("kotta-sizer delay-fit")


def test_fit_with_no_sample_fails(tmp_path, tables):
    with pytest.raises(predict.PredictError, match="one sample at least"):
        predict.fit_convert(SLICE.relative_to(ROOT), tmp_path, root=ROOT, samples=0, tables=tables)
