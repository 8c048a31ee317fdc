import copy
import json

import pytest

from kotta_sizer import cli, geometry, matching, sizes
from repository import ROOT, drawn_layout

# the hand sizing's input pair, nfet units of W 4 um and L 1 um at pitches of 2.2 um in x and 6 um in y
PAIR = ROOT / "tests" / "cases" / "geometry" / "hand_input_pair.toml"
RELATIVE = PAIR.relative_to(ROOT).as_posix()
LONGEST = 200


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return geometry.extract(drawn_layout(sizes.load(PAIR), tmp_path_factory.mktemp("positions")))


def judged(record):
    return {line.rule: line for line in matching.judge(record, sizes.read(PAIR))}


def unit_at(record, x, y):
    found = [device for device in record["devices"] if (device["x"], device["y"]) == (x, y)]
    assert len(found) == 1, (x, y)
    return found[0]


def changed(record, place, **fields):
    record = copy.deepcopy(record)
    unit_at(record, *place).update(fields)
    return record


def command(record, tmp_path, monkeypatch, capsys):
    # as make rules runs it, from the project with a relative sizes file
    monkeypatch.chdir(ROOT)
    path = tmp_path / "positions.json"
    path.write_text(json.dumps(record))
    code = cli.main(["rules", str(path), "--sizes", RELATIVE])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


# one active unit of another size

# M1 at (4.4, 6.155) is the first unit of the array, M2 at (2.2, 6.155) a later one
@pytest.mark.parametrize("place, device", [((4.4, 6.155), "M1"), ((2.2, 6.155), "M2")])
@pytest.mark.parametrize("quantity, value, wanted", [("w", 3.9, "4.000"), ("w", -4.0, "4.000"), ("l", 1.1, "1.000")])
def test_odd_unit_is_named_and_the_dummies_pass(pair, tmp_path, monkeypatch, capsys, place, device, quantity, value,
                                                wanted):
    record = changed(pair, place, **{quantity: value})
    code, lines, _ = command(record, tmp_path, monkeypatch, capsys)
    assert code == 1
    assert (f"FAIL unit-size input_pair M1 M2: {device} at ({place[0]:.3f}, {place[1]:.3f}) um has "
            f"{quantity.upper()} {value:.3f} um against the {wanted} um of {device}, more than 5 nm apart") in lines
    assert any(line.startswith("pass dummy-ring input_pair M1 M2: 12 dummies") for line in lines)
    assert lines[-1] == "input_pair: 1 of 5 rules broken"
    assert max(len(line) for line in lines) <= LONGEST


@pytest.mark.parametrize("quantity, nominal", [("w", 4.0), ("l", 1.0)])
@pytest.mark.parametrize("offset, held", [(0.005, True), (0.006, False), (-0.005, True), (-0.006, False)])
def test_unit_size_tolerance(pair, quantity, nominal, offset, held):
    record = changed(pair, (2.2, 12.155), **{quantity: round(nominal + offset, 4)})
    lines = judged(record)
    assert lines["unit-size"].held is held
    assert lines["dummy-ring"].held
    if held:
        assert lines["unit-size"].text == (f"4 units within 5 nm of the W 4.000 um and L 1.000 um of M1 and M2 "
                                           f"in {PAIR}")
    else:
        assert (f"M1 at (2.200, 12.155) um has {quantity.upper()} {nominal + offset:.3f} um against the "
                f"{nominal:.3f} um of M1, more than 5 nm apart") == lines["unit-size"].text


@pytest.mark.parametrize("offset, held", [(0.005, True), (0.006, False), (-0.005, True), (-0.006, False)])
def test_dummy_held_to_the_devices_width(pair, offset, held):
    record = changed(pair, (4.4, 6.155), w=3.9)
    unit_at(record, 2.2, 18.155)["w"] = round(4.0 + offset, 4)
    line = judged(record)["dummy-ring"]
    assert line.held is held
    if not held:
        assert line.text == (f"dummy at row 3 column 1 (2.200, 18.155) um has W {4.0 + offset:.3f} um against "
                             f"4.000 um, more than 5 nm apart")


@pytest.mark.parametrize("place, device", [((4.4, 6.155), "M1"), ((4.4, 12.155), "M2")])
def test_rotated_unit_first_or_last_leaves_the_grid(pair, place, device):
    # the grid takes the rotation of most units, so one turned unit is named wherever it comes in the file
    lines = judged(changed(pair, place, rotation=90))
    assert not lines["orientation"].held
    assert lines["orientation"].text == (f"{device} at ({place[0]:.3f}, {place[1]:.3f}) um is rotated, its channel "
                                         f"runs along y against x")
    assert lines["dummy-ring"].held
    assert lines["unit-size"].held


def test_every_unit_of_another_width_counted(pair, tmp_path, monkeypatch, capsys):
    # a layout drawn at W 4.1 um judged against W 4 um: every unit and dummy is off, but no dummy is off pitch
    record = copy.deepcopy(pair)
    for device in record["devices"]:
        device["w"] = 4.1
    code, lines, _ = command(record, tmp_path, monkeypatch, capsys)
    assert code == 1
    assert ("FAIL unit-size input_pair M1 M2: 4 units, M1 at (4.400, 6.155) um, M1 at (2.200, 12.155) um, "
            "M2 at (2.200, 6.155) um and 1 more, each has W 4.100 um against 4.000 um, more than 5 nm apart") in lines
    assert ("FAIL dummy-ring input_pair M1 M2: 12 dummies at row 0 column 0, row 0 column 1, row 0 column 2 "
            "and 9 more, each has W 4.100 um against 4.000 um, more than 5 nm apart") in lines
    assert max(len(line) for line in lines) <= LONGEST


def test_unit_without_a_width_cannot_be_judged(pair):
    record = copy.deepcopy(pair)
    del unit_at(record, 4.4, 6.155)["w"]
    with pytest.raises(matching.MatchingError, match="missing key 'w'"):
        judged(record)


# a dummy moved off its place

# the left column's dummy at (0, 6.155) along x, whose window is half the 2.2 um pitch, and the bottom row's at
# (2.2, 0.155) along y, whose window is half the 6 um pitch
MOVES = [("x", (0.0, 6.155), "row 1 column 0", 1.1), ("y", (2.2, 0.155), "row 0 column 1", 3.0)]


@pytest.mark.parametrize("axis, place, name, half", MOVES)
@pytest.mark.parametrize("sign", [-1, 1])
def test_dummy_half_a_pitch_off_leaves_its_place_empty(pair, tmp_path, monkeypatch, capsys, axis, place, name, half,
                                                       sign):
    index = 0 if axis == "x" else 1
    moved = round(place[index] + sign * half, 4)
    record = changed(pair, place, **{axis: moved})
    code, lines, _ = command(record, tmp_path, monkeypatch, capsys)
    assert code == 1
    where = (moved, place[1]) if axis == "x" else (place[0], moved)
    assert (f"FAIL dummy-ring input_pair M1 M2: dummy ring incomplete, no dummy at {name} near "
            f"({place[0]:.3f}, {place[1]:.3f}) um; stray unit at ({where[0]:.3f}, {where[1]:.3f}) um, "
            f"{half:.3f} um in {axis} from {name} (window {half:.3f} um)") in lines
    assert max(len(line) for line in lines) <= LONGEST


@pytest.mark.parametrize("axis, place, name, half", MOVES)
@pytest.mark.parametrize("sign", [-1, 1])
def test_dummy_just_inside_half_a_pitch_holds_its_place(pair, axis, place, name, half, sign):
    index = 0 if axis == "x" else 1
    line = judged(changed(pair, place, **{axis: round(place[index] + sign * (half - 0.005), 4)}))["dummy-ring"]
    assert not line.held
    assert "incomplete" not in line.text and "stray" not in line.text
    assert f"dummy at {name} is off pitch" in line.text


# the ring's bounds lie two and a half pitches beyond the outer units, 2.2 - 5.5 um in x and 6.155 - 15 um in y
@pytest.mark.parametrize("axis, place, bound", [("x", (0.0, 6.155), -3.3), ("y", (2.2, 0.155), -8.845)])
def test_stray_within_the_rings_bounds(pair, axis, place, bound):
    line = judged(changed(pair, place, **{axis: round(bound + 0.005, 4)}))["dummy-ring"]
    assert not line.held
    assert "dummy ring incomplete" in line.text
    assert "stray unit at" in line.text
    with pytest.raises(matching.MatchingError, match="belongs to no array"):
        judged(changed(pair, place, **{axis: bound}))


def test_second_unit_at_one_place(pair):
    record = copy.deepcopy(pair)
    record["devices"].append({**unit_at(record, 0.0, 6.155), "x": 0.3})
    line = judged(record)["dummy-ring"]
    assert not line.held
    assert line.text == "stray unit at (0.300, 6.155) um, beside the dummy at row 1 column 0"


def test_column_of_strays_counted(pair, tmp_path, monkeypatch, capsys):
    record = copy.deepcopy(pair)
    for device in record["devices"]:
        if device["x"] == 0.0:
            device["x"] = -1.1
    code, lines, _ = command(record, tmp_path, monkeypatch, capsys)
    assert code == 1
    assert ("FAIL dummy-ring input_pair M1 M2: dummy ring incomplete, no dummy at 4 places, row 0 column 0, "
            "row 1 column 0, row 2 column 0 and 1 more; 4 stray units at (-1.100, 0.155) um, (-1.100, 6.155) um, "
            "(-1.100, 12.155) um and 1 more, each at no place of the ring") in lines


@pytest.mark.parametrize("y, name", [(8.655, "row 1 column 0"), (9.655, "row 2 column 0")])
def test_stray_between_two_places_measured_from_the_nearer(pair, y, name):
    # the dummies at (0, 6.155) and (0, 12.155) stay, and a third unit stands 2.5 um from one and 3.5 um
    # from the other
    record = copy.deepcopy(pair)
    record["devices"].append({**unit_at(record, 0.0, 6.155), "y": y})
    line = judged(record)["dummy-ring"]
    assert not line.held
    assert line.text == f"stray unit at (0.000, {y:.3f}) um, 2.500 um in y from {name} (window 2.000 um)"


def test_a_folder_as_the_position_file_cannot_be_judged(tmp_path):
    with pytest.raises(matching.MatchingError, match="position file not readable"):
        matching.read(tmp_path)
