import copy
import json

import pytest

from kotta_sizer import cli, matching, sizes
from repository import ROOT

# a hand-written 2x2 pair of nfet units of two fingers (W 1 um, L 1 um, channel along x) with a ring of
# two-finger dummies, L 0.5 um at the ends of the channel
CASE = ROOT / "tests" / "cases" / "fingers" / "finger_pair"
# written by kotta-sizer geometry from the cell writer's load_pair layout (tests/fixtures/README.md)
LOAD_PAIR = ROOT / "tests" / "fixtures" / "load_pair"


@pytest.fixture
def pair():
    return json.loads(CASE.with_suffix(".json").read_text())


def judged(record, path=CASE):
    return {line.rule: line for line in matching.judge(record, sizes.read(path.with_suffix(".toml")))}


def finger_at(record, x, y):
    found = [device for device in record["devices"] if (device["x"], device["y"]) == (x, y)]
    assert len(found) == 1, (x, y)
    return found[0]


def broken(lines):
    return [rule for rule, line in lines.items() if line.held is False]


def test_two_finger_units_keep_every_rule(pair):
    lines = judged(pair)
    assert broken(lines) == []
    assert lines["centroids"].text.startswith("M1 at (1.745, 1.250) um, M2 at (1.745, 1.250) um")
    assert lines["unit-size"].text.startswith("8 fingers of 4 units within 5 nm of the W 1.000 um and L 1.000 um")
    assert lines["dummy-ring"].text.startswith("12 dummies, edge to edge 1.200 um along x, 1.500 um along y")
    assert lines["dummy-ties"].text == "12 dummies with gate, source and drain on VSS"
    assert lines["orientation"].text == "4 units with the channel along x, each source-drain-source along it"


def test_unit_drawn_drain_first_among_source_first(pair):
    finger_at(pair, -0.645, 2.5)["source_drain"] = ["D1", "S"]
    finger_at(pair, 0.645, 2.5)["source_drain"] = ["S", "D1"]
    lines = judged(pair)
    assert broken(lines) == ["orientation"]
    assert lines["orientation"].text == ("M1 at (0.000, 2.500) um is drawn drain-source-drain along its channel "
                                         "against the source-drain-source of the others")


def test_unit_with_a_finger_missing(pair, tmp_path, capsys):
    pair["devices"].remove(finger_at(pair, 4.135, 0.0))
    with pytest.raises(matching.MatchingError, match=r"M1 of finger_pair has a unit of 1 finger at \(2.845, 0.000\) "
                                                     r"um in the layout against the 2 of each unit"):
        judged(pair)

    path = tmp_path / "positions.json"
    path.write_text(json.dumps(pair))
    assert cli.main(["rules", str(path), "--sizes", str(CASE.with_suffix(".toml"))]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "cannot judge" in error


def test_finger_off_the_stripe_leaves_its_unit(pair):
    # 10 nm along the channel opens the shared stripe, so the finger no longer counts as one of its unit's
    finger_at(pair, 0.645, 0.0)["x"] = 0.655
    with pytest.raises(matching.MatchingError, match=r"M2 of finger_pair has units of 1 finger at \(-0.645, 0.000\) "
                                                     r"um and 1 finger at \(0.655, 0.000\) um"):
        judged(pair)


@pytest.mark.parametrize("dy, message", [
    (0.01, "dummy at row 3 column 1 is off pitch, 1.510 um edge to edge along y against 1.500 um inside the array"),
    (1.25, "dummy ring incomplete, no dummy at row 3 column 1 near (0.000, 5.000) um; "
           "stray unit at (0.000, 6.250) um, 1.250 um in y from row 3 column 1 (window 1.250 um)"),
])
def test_two_finger_dummy_moved_off_its_place(pair, dy, message):
    for x in (-0.645, 0.645):
        finger = finger_at(pair, x, 5.0)
        finger["y"] = round(finger["y"] + dy, 4)
    lines = judged(pair)
    assert broken(lines) == ["dummy-ring"]
    assert lines["dummy-ring"].text.startswith(message)


def test_dummy_with_a_finger_missing(pair):
    pair["devices"].remove(finger_at(pair, 0.645, 5.0))
    line = judged(pair)["dummy-ring"]
    assert not line.held
    assert "dummy at row 3 column 1 (-0.645, 5.000) um has 1 finger against the 2 of each unit" in line.text


def test_short_dummy_finger_beside_the_array_is_refused(pair):
    finger_at(pair, -0.645, -2.5)["l"] = 0.5
    finger_at(pair, -0.645, -2.5)["x"] = -0.395
    line = judged(pair)["dummy-ring"]
    assert not line.held
    assert "dummy at row 0 column 1 (0.125, -2.500) um has L 0.500 um where 1.000 um is allowed" in line.text


def test_odd_finger_named_by_unit_size(pair):
    # drawn 0.1 um longer, so its centre moves 0.05 um to keep the shared stripe
    finger = finger_at(pair, 0.645, 0.0)
    finger["l"], finger["x"] = 1.1, 0.695
    line = judged(pair)["unit-size"]
    assert not line.held
    assert line.text == "M2 finger at (0.695, 0.000) um has L 1.100 um against the 1.000 um of M2, more than 5 nm apart"


def test_dummy_finger_on_a_signal_net(pair):
    finger_at(pair, 0.645, 5.0)["source_drain"] = ["VSS", "S"]
    line = judged(pair)["dummy-ties"]
    assert not line.held
    assert line.text == "dummy at (0.000, 5.000) um has its source on S, not VSS"


# the built load_pair

@pytest.fixture
def load_pair():
    return json.loads(LOAD_PAIR.with_suffix(".json").read_text())


def test_load_pair_as_built_keeps_every_rule(load_pair):
    lines = matching.judge(load_pair, sizes.read(LOAD_PAIR.with_suffix(".toml")))
    assert [str(line) for line in lines if line.held is False] == []
    texts = {(line.rule, line.array): line.text for line in lines}
    assert texts[("unit-size", "load_pair MP1 MP2")].startswith("8 fingers of 4 units")
    assert texts[("dummy-ring", "load_pair MP1 MP2")].startswith("12 dummies")
    assert texts[("orientation", "load_pair MP1 MP2")] == ("4 units with the channel along y, each "
                                                            "source-drain-source along it")


def test_one_finger_unit_mirrored_beside_two_finger_units(load_pair):
    record = copy.deepcopy(load_pair)
    unit = next(device for device in record["devices"] if device["gate"] == "Y1")
    unit["source_drain"].reverse()
    lines = matching.judge(record, sizes.read(LOAD_PAIR.with_suffix(".toml")))
    failed = [line for line in lines if line.held is False]
    assert [(line.rule, line.array) for line in failed] == [("orientation", "load_pair MN1 MN2")]
    assert "is mirrored, with its drain first against the source first of the others" in failed[0].text
