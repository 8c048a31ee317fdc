import copy
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from kotta_sizer import cli, geometry, layout, matching, patterns, sizes
from repository import ROOT, cell_sizes, drawn_layout

CASES = ROOT / "tests" / "cases" / "geometry"
# the hand sizing's input pair, drawn here whatever the committed sizes are
PAIR = CASES / "hand_input_pair.toml"
STEP = 0.005


def draw(chosen, folder, drop=None):
    return geometry.extract(drawn_layout(chosen, folder, drop))


@pytest.fixture(scope="module")
def positions(tmp_path_factory):
    folder = tmp_path_factory.mktemp("positions")
    drawn = {"input_pair": draw(sizes.load(PAIR), folder), "input_pair_abba": draw(cell_sizes("input_pair_abba"), folder)}
    for case in ("doc_cc2x2", "doc_abba", "doc_four_to_one"):
        drawn[case] = draw(sizes.load(CASES / f"{case}.toml"), folder)
    return drawn


def sizes_of(name):
    if name == "input_pair":
        return sizes.read(PAIR)
    path = CASES / f"{name}.toml" if name.startswith("doc_") else ROOT / "sizes" / f"{name}.toml"
    return sizes.read(path)


def judged(record, name=None):
    lines = matching.judge(record, sizes_of(name or record["cell"]))
    return {line.rule: line for line in lines}


def unit_at(record, x, y):
    found = [device for device in record["devices"] if (device["x"], device["y"]) == (x, y)]
    assert len(found) == 1, (x, y)
    return found[0]


def moved(record, gate, dx=0.0, dy=0.0):
    changed = copy.deepcopy(record)
    for device in changed["devices"]:
        if device["gate"] == gate:
            device["x"] = round(device["x"] + dx, 4)
            device["y"] = round(device["y"] + dy, 4)
    return changed


def distance(line):
    return float(re.search(r"distance ([0-9.]+) um", line.text).group(1))


# the built cells and the reference documents' cases

@pytest.mark.parametrize("cell", ["input_pair", "input_pair_abba"])
def test_pair_cells_keep_every_rule(positions, cell):
    lines = judged(positions[cell])
    assert [rule for rule, line in lines.items() if line.held is False] == []
    assert lines["moments"].held is None


@pytest.mark.parametrize("cell, pattern", [("input_pair", "cc2x2"), ("input_pair_abba", "ABBA")])
def test_moments_from_the_layout_against_the_map(positions, cell, pattern):
    text = judged(positions[cell])["moments"].text
    shape = layout.geometry(sizes.load(PAIR) if cell == "input_pair" else cell_sizes(cell))
    units = patterns.unit_map(pattern)
    for device, letter in (("M1", "A"), ("M2", "B")):
        found = re.search(rf"{device} xx ([-0-9.]+) yy ([-0-9.]+) xy ([-0-9.]+)", text).groups()
        expected = patterns.second_moments(units, letter, shape["pitch_x"], shape["pitch_y"])
        assert [float(value) for value in found] == pytest.approx(expected, abs=0.001)


def test_two_by_two_case_centres_both_devices(positions):
    record = positions["doc_cc2x2"]
    lines = judged(record)
    active = [device for device in record["devices"] if device["gate"] != "VSS"]
    centre = (sum(device["x"] for device in active) / 4, sum(device["y"] for device in active) / 4)
    assert lines["centroids"].held
    assert f"M1 at ({centre[0]:.3f}, {centre[1]:.3f}) um, M2 at ({centre[0]:.3f}, {centre[1]:.3f}) um" in lines["centroids"].text


def test_two_by_two_case_is_the_documents_diagonal(positions):
    active = {(device["x"], device["y"]): device["gate"] for device in positions["doc_cc2x2"]["devices"]
              if device["gate"] != "VSS"}
    xs = sorted({x for x, _ in active})
    ys = sorted({y for _, y in active})
    # M1a M2a over M2b M1b
    assert [active[(x, ys[1])] for x in xs] == ["G1", "G2"]
    assert [active[(x, ys[0])] for x in xs] == ["G2", "G1"]


def test_abba_case_sums(positions):
    line = judged(positions["doc_abba"])["one-dimensional"]
    assert line.held
    assert "x1 + x4 = 8.500 um, x2 + x3 = 8.500 um" in line.text


def test_four_against_one_is_off_centre_by_the_hand_figure(positions):
    line = judged(positions["doc_four_to_one"])["centroids"]
    # unit pitch L + 2 x 0.29 um diffusion beyond the gate + 0.62 um gap = 1.70 um; A at pitches 1 to 4
    # (mean 2.5), B at pitch 5, so B lies 2.5 pitches from A
    pitch = 0.5 + 2 * 0.29 + 0.62
    assert not line.held
    assert "off-centre" in line.text
    assert distance(line) == pytest.approx(2.5 * pitch, abs=0.001)


# tolerances, one grid step inside and two outside

@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_one_step_passes_two_fail(positions, axis):
    record = positions["input_pair"]
    one = moved(record, "G2", **{f"d{axis}": STEP})
    two = moved(record, "G2", **{f"d{axis}": 2 * STEP})
    assert judged(one)["centroids"].held
    assert not judged(two)["centroids"].held
    assert "off-centre" in judged(two)["centroids"].text


def test_one_unit_moved_two_steps_moves_its_centroid_one(positions):
    record = copy.deepcopy(positions["input_pair"])
    unit = unit_at(record, 2.2, 6.155)
    unit["x"] = round(unit["x"] + 2 * STEP, 4)
    assert judged(record)["centroids"].held


@pytest.mark.parametrize("steps, held", [(1, True), (2, False)])
def test_abba_sum_one_step_passes_two_fail(positions, steps, held):
    record = copy.deepcopy(positions["doc_abba"])
    outer = min((device for device in record["devices"] if device["gate"] == "G1"), key=lambda device: device["x"])
    outer["x"] = round(outer["x"] + steps * STEP, 4)
    assert judged(record)["one-dimensional"].held is held


@pytest.mark.parametrize("axis, place", [("x", (0.0, 6.155)), ("y", (2.2, 0.155))])
@pytest.mark.parametrize("steps, held", [(1, True), (2, False)])
def test_dummy_pitch_one_step_passes_two_fail(positions, axis, place, steps, held):
    record = copy.deepcopy(positions["input_pair"])
    dummy = unit_at(record, *place)
    dummy[axis] = round(dummy[axis] - steps * STEP, 4)
    line = judged(record)["dummy-ring"]
    assert line.held is held
    if not held:
        assert "off pitch" in line.text


@pytest.mark.parametrize("steps, held", [(1, True), (2, False)])
def test_one_row_ring_held_equal_on_both_sides(positions, steps, held):
    record = copy.deepcopy(positions["doc_abba"])
    top = max(device["y"] for device in record["devices"])
    dummy = next(device for device in record["devices"] if device["y"] == top)
    dummy["y"] = round(top + steps * STEP, 4)
    line = judged(record)["dummy-ring"]
    assert line.held is held
    if not held:
        assert "against 2.000 um elsewhere in the ring" in line.text


def test_one_row_ring_beyond_reach(positions):
    record = copy.deepcopy(positions["doc_abba"])
    top = max(device["y"] for device in record["devices"])
    for device in record["devices"]:
        if device["y"] == top:
            device["y"] = round(top + 1.2, 4)
    with pytest.raises(matching.MatchingError, match="belongs to no array"):
        judged(record)


# broken rules, each with its own message

def test_deleted_dummy_in_the_layout(tmp_path):
    record = draw(sizes.load(PAIR), tmp_path, drop="DUM_r1c0")
    line = judged(record)["dummy-ring"]
    assert not line.held
    assert "dummy ring incomplete, no dummy at row 1 column 0" in line.text


def test_rotated_dummy(positions):
    record = copy.deepcopy(positions["input_pair"])
    dummy = unit_at(record, 0.0, 6.155)
    dummy["rotation"] = 90
    dummy["w"], dummy["l"] = dummy["l"], dummy["w"]
    line = judged(record)["dummy-ring"]
    assert not line.held
    assert "row 1 column 0 (0.000, 6.155) um is rotated" in line.text


def test_mirrored_active_unit(positions):
    record = copy.deepcopy(positions["input_pair"])
    unit = unit_at(record, 4.4, 6.155)
    unit["source_drain"].reverse()
    line = judged(record)["orientation"]
    assert not line.held
    assert "M1 at (4.400, 6.155) um is mirrored, with its drain first against the source first" in line.text


def test_rotated_active_unit(positions):
    record = copy.deepcopy(positions["input_pair"])
    unit_at(record, 4.4, 6.155)["rotation"] = 90
    line = judged(record)["orientation"]
    assert not line.held
    assert "M1 at (4.400, 6.155) um is rotated" in line.text


@pytest.mark.parametrize("terminal", ["gate", "source"])
def test_dummy_on_the_wrong_rail(positions, terminal):
    record = copy.deepcopy(positions["input_pair"])
    dummy = unit_at(record, 0.0, 6.155)
    if terminal == "gate":
        dummy["gate"] = "VDD"
    else:
        dummy["source_drain"][0] = "VDD"
    line = judged(record)["dummy-ties"]
    assert not line.held
    assert f"dummy at (0.000, 6.155) um has its {terminal} on VDD, not VSS" in line.text


def test_dummy_on_a_signal_net(positions):
    record = copy.deepcopy(positions["input_pair"])
    unit_at(record, 0.0, 6.155)["gate"] = "G1"
    line = judged(record)["dummy-ties"]
    assert not line.held
    assert "dummy at (0.000, 6.155) um has its gate on G1, not VSS" in line.text


def test_unit_with_a_devices_gate_outside_the_ring(positions):
    record = copy.deepcopy(positions["input_pair"])
    record["devices"].append({**record["devices"][0], "x": 40.0, "gate": "G1", "source_drain": ["S", "D2"]})
    with pytest.raises(matching.MatchingError, match=r"has the gate of M1 \(G1\) but source and drain on S and D2"):
        judged(record)


def test_dummy_of_another_width(positions):
    record = copy.deepcopy(positions["input_pair"])
    unit_at(record, 2.2, 18.155)["w"] = 3.5
    line = judged(record)["dummy-ring"]
    assert not line.held
    assert "has W 3.500 um against 4.000 um" in line.text


def short_end(record, x, toward):
    # the ring's column at one end of L drawn at half the L, each dummy moved so that its gate edge keeps
    # its spacing to the array
    changed = copy.deepcopy(record)
    for device in changed["devices"]:
        if device["x"] == x:
            device["l"] = 0.5
            device["x"] = round(x + toward * 0.25, 4)
    return changed


def short_ends_sizes(tmp_path):
    text = PAIR.read_text().replace('ring = "full"', 'ring = "short_ends"\nend_l = 0.5')
    path = tmp_path / "input_pair.toml"
    path.write_text(text)
    return sizes.read(path)


def test_shorter_dummy_at_an_end_of_l(positions, tmp_path):
    record = short_end(positions["input_pair"], 0.0, +1)
    by_rule = {line.rule: line for line in matching.judge(record, short_ends_sizes(tmp_path))}
    assert by_rule["dummy-ring"].held
    full = judged(record)["dummy-ring"]
    assert not full.held
    assert "has L 0.500 um where 1.000 um is allowed" in full.text


def test_shorter_dummy_beside_the_array_is_refused(positions, tmp_path):
    record = copy.deepcopy(positions["input_pair"])
    unit_at(record, 2.2, 18.155)["l"] = 0.5
    by_rule = {line.rule: line for line in matching.judge(record, short_ends_sizes(tmp_path))}
    assert not by_rule["dummy-ring"].held
    assert "has L 0.500 um where 1.000 um is allowed" in by_rule["dummy-ring"].text


# the worst pair and the largest deviation, found in either order

def latin_square(tmp_path, shifts):
    # three devices of three units each, every one centred on the middle unit
    rows = ["ABC", "CAB", "BCA"]
    letters = {"A": "1", "B": "2", "C": "3"}
    devices = []
    ringed = ["DDDDD"] + [f"D{row}D" for row in rows] + ["DDDDD"]
    for row_index, text in enumerate(reversed(ringed)):
        for column, letter in enumerate(text):
            device = {"kind": "nfet", "w": 2.0, "l": 0.5, "rotation": 0,
                      "x": round(column * 1.7 + shifts.get(letter, 0.0), 4), "y": round(row_index * 5.0, 4)}
            if letter == "D":
                device.update(gate="VSS", source_drain=["VSS", "VSS"])
            else:
                number = letters[letter]
                device.update(gate=f"G{number}", source_drain=["S", f"D{number}"])
            devices.append(device)
    entries = "".join(
        f'[[device]]\ncell = "latin"\nname = "M{number}"\nmodel = "sky130_fd_pr__nfet_01v8"\n'
        f'nets = {{d = "D{number}", g = "G{number}", s = "S", b = "VSS"}}\n'
        f'w_finger = 2.0\nl = 0.5\nfingers = 1\nmultiplier = 3\n\n' for number in "123")
    path = tmp_path / "latin.toml"
    path.write_text('# hand-written for this test\ncell = "latin"\nkit = "sky130A"\n\n' + entries
                    + '[[array]]\ncell = "latin"\ndevices = ["M1", "M2", "M3"]\npattern = "custom"\n'
                    + 'rows = ["ABC", "CAB", "BCA"]\nring = "full"\n')
    return {"cell": "latin", "devices": devices}, sizes.read(path)


@pytest.mark.parametrize("shifts, pair", [({"B": 0.01, "C": 0.02}, "M3 lies 0.020 um in x and 0.000 um in y from M1"),
                                          ({"B": 0.02, "C": 0.01}, "M2 lies 0.020 um in x and 0.000 um in y from M1")])
def test_worst_pair_of_centroids(tmp_path, shifts, pair):
    record, chosen = latin_square(tmp_path, shifts)
    line = {line.rule: line for line in matching.judge(record, chosen)}["centroids"]
    assert not line.held
    assert pair in line.text


@pytest.mark.parametrize("first, second, where", [(0.002, 0.004, "row 1 column 3"), (0.004, 0.002, "row 1 column 0")])
def test_largest_dummy_deviation(positions, first, second, where):
    record = copy.deepcopy(positions["input_pair"])
    unit_at(record, 0.0, 6.155)["x"] = round(0.0 - first, 4)
    unit_at(record, 6.6, 6.155)["x"] = round(6.6 + second, 4)
    line = judged(record)["dummy-ring"]
    assert line.held
    assert f"largest deviation 0.004 um at {where} along x" in line.text


# files the judge cannot judge

def test_missing_position_file(tmp_path):
    with pytest.raises(matching.MatchingError, match="position file not found"):
        matching.read(tmp_path / "absent.json")


@pytest.mark.parametrize("text, message", [("\n", "position file is empty"),
                                           ('{"cell": "input_pair", "devices": [', "not readable as JSON"),
                                           ('{"cell": "input_pair"}', "no cell name and devices list")])
def test_unreadable_position_file(tmp_path, text, message):
    (tmp_path / "positions.json").write_text(text)
    with pytest.raises(matching.MatchingError, match=message):
        matching.read(tmp_path / "positions.json")


def test_device_without_a_position(positions):
    record = copy.deepcopy(positions["input_pair"])
    del record["devices"][3]["x"]
    with pytest.raises(matching.MatchingError, match="device 4 of input_pair: missing key 'x'"):
        judged(record)


def test_array_absent_from_the_layout(positions):
    record = copy.deepcopy(positions["input_pair"])
    record["devices"] = [device for device in record["devices"] if device["gate"] == "VSS"]
    with pytest.raises(matching.MatchingError, match="array input_pair M1 M2 .* is absent from the layout"):
        judged(record)


def test_unit_of_no_array(positions):
    record = copy.deepcopy(positions["input_pair"])
    record["devices"].append({**record["devices"][0], "x": 40.0, "gate": "VB"})
    with pytest.raises(matching.MatchingError, match=r"unit at \(40.000, 0.155\) um \(nfet, gate on VB\) belongs to no array"):
        judged(record)


def test_unit_count_against_the_sizes_file(positions):
    record = copy.deepcopy(positions["input_pair"])
    record["devices"].remove(unit_at(record, 4.4, 6.155))
    with pytest.raises(matching.MatchingError, match="M1 of input_pair has 1 units in the layout against 2"):
        judged(record)


# the command

def write(tmp_path, record):
    path = tmp_path / "positions.json"
    path.write_text(json.dumps(record))
    return path


def test_command_exit_codes(positions, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["rules", str(write(tmp_path, positions["input_pair"])), "--sizes", str(PAIR)]) == 0
    broken = copy.deepcopy(positions["input_pair"])
    broken["devices"].remove(unit_at(broken, 0.0, 6.155))
    assert cli.main(["rules", str(write(tmp_path, broken)), "--sizes", str(PAIR)]) == 1
    assert "dummy ring incomplete" in capsys.readouterr().out
    assert cli.main(["rules", str(tmp_path / "absent.json")]) == 2
    assert cli.main(["rules", str(write(tmp_path, positions["input_pair"])), "--sizes", str(tmp_path / "none.toml")]) == 2
    assert "cannot judge" in capsys.readouterr().err


def test_abba_of_three_devices_fails():
    array = sizes.Array("input_pair", ("M1", "M2", "M3"), "ABBA", "full", None)
    grid = matching.Grid(0, [0.0, 1.0, 2.0, 3.0], [0.0], {})
    assert matching.one_dimensional("input_pair", array, {}, grid) == matching.Line(
        "one-dimensional", "input_pair", False, "ABBA places two devices, not 3")
