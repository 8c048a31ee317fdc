import json
import re
import shutil
from pathlib import Path

import pytest

from kotta_sizer import area, cells, geometry, layout, patterns
from kotta_sizer.cli import main
from kotta_sizer.sizes import read
from repository import ROOT

CASES = ROOT / "tests" / "cases" / "cells"
FLOORPLAN = CASES / "floorplan.toml"
LIMIT = 11.4


def case_plan(name, sizes_name, limit=LIMIT):
    return cells.plan(read(CASES / f"{sizes_name}.toml"), cells.cell_plan(name, FLOORPLAN), limit)


def slice_plans():
    sizes = read(ROOT / "sizes" / "comparator_slice.toml")
    return [(chosen, cells.plan(sizes, chosen, LIMIT)) for chosen in cells.floorplan(ROOT / "layout" / "cells.toml")]


# placement

@pytest.mark.parametrize("array, pattern", [("MA1 MA2", "ABBA"), ("MB1 MB2", "cc2x2"), ("MC1 MC2", "cc4x4")])
def test_units_follow_the_pattern_with_two_fingers(array, pattern):
    found = case_plan("patterns", "patterns", limit=30)
    band = next(band for band in found.bands if band.name == f"array {array}")
    first, second = array.split()
    letters = {first: "A", second: "B", None: patterns.DUMMY}
    grid = list(reversed(patterns.grid(pattern)))
    assert len(band.units) == len(grid) * len(grid[0])
    for unit in band.units:
        assert grid[unit.row][unit.column] == letters[unit.device]
        if unit.device:
            assert unit.shape.fingers == 2
    xs = {column: {unit.x for unit in band.units if unit.column == column} for column in range(len(grid[0]))}
    ys = {row: {unit.y for unit in band.units if unit.row == row} for row in range(len(grid))}
    assert all(len(found) == 1 for found in list(xs.values()) + list(ys.values()))
    assert [min(xs[column]) for column in sorted(xs)] == sorted(min(value) for value in xs.values())
    assert [min(ys[row]) for row in sorted(ys)] == sorted(min(value) for value in ys.values())


@pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")
def test_drawn_fingers_sit_in_their_units(tmp_path):
    found = case_plan("patterns", "patterns", limit=30)
    tcl, gds = tmp_path / "patterns.tcl", tmp_path / "patterns.gds"
    tcl.write_text(cells.script(found))
    layout.magic_run(tcl, gds, "sky130A")
    drawn = area.drawn(gds, "patterns")
    x0, y0, x1, y1 = found.outline
    assert (drawn.width, drawn.height) == (pytest.approx(x1 - x0, abs=0.006), pytest.approx(y1 - y0, abs=0.006))
    devices = [device for device in geometry.extract(gds, "patterns")["devices"] if device["gate"] not in ("VSS", "VDD")]
    units = [unit for band in found.bands for unit in band.units if unit.device]
    assert len(devices) == 2 * len(units)
    for device in devices:
        inside = [unit for unit in units
                  if unit.box[0] <= device["x"] <= unit.box[2] and unit.box[1] <= device["y"] <= unit.box[3]]
        assert len(inside) == 1
        assert inside[0].nets["g"] == device["gate"]
        assert device["rotation"] == 90


# the cells of the slice

def test_every_port_of_every_cell_is_labelled():
    for chosen, found in slice_plans():
        text = cells.script(found)
        labelled = set(re.findall(r"^label (\S+) c m[34]$", text, re.MULTILINE))
        assert set(chosen.ports) <= labelled, chosen.name
        assert list(cells.abstract(found)["pins"]) == list(chosen.ports)


def test_every_cell_fits_inside_the_rails():
    for chosen, found in slice_plans():
        assert found.width <= LIMIT, chosen.name
        x0, _, x1, _ = found.outline
        assert x1 - x0 == pytest.approx(found.width)


def test_matched_units_share_one_orientation():
    for chosen, found in slice_plans():
        for band in found.bands:
            assert {unit.shape.model for unit in band.units} == {band.kind}
    assert "sideways" in cells.script(slice_plans()[1][1])


def test_generated_schematic_holds_each_finger():
    sizes = read(ROOT / "sizes" / "comparator_slice.toml")
    text = cells.schematic(sizes, cells.cell_plan("tail", ROOT / "layout" / "cells.toml"))
    assert text.splitlines()[1] == ".subckt tail S VB VSS"
    assert len([line for line in text.splitlines() if line.startswith("XMT_")]) == 6


# refusals

@pytest.mark.parametrize("case, width", [("wide_over", 11.43), ("wide_track_over", 12.47)])
def test_a_cell_over_the_strip_is_refused_before_magic(case, width, tmp_path, monkeypatch, capsys):
    def no_magic(*args):
        raise AssertionError("magic ran")

    monkeypatch.setattr(layout, "magic_run", no_magic)
    tcl = tmp_path / "wide.tcl"
    assert main(["cell", "--name", "wide", "--sizes", str(CASES / f"{case}.toml"), "--floorplan", str(FLOORPLAN),
                 "--tcl", str(tcl), "--abstract", str(tmp_path / "wide.json")]) == 1
    error = capsys.readouterr().err.strip()
    assert f"would be {width:.2f} um wide" in error and "11.4 um" in error
    assert len(error.splitlines()) == 1
    assert not tcl.exists()


def test_a_cell_just_inside_the_strip_is_drawn():
    assert case_plan("wide", "wide_fits").width == pytest.approx(11.39)


def test_a_sizes_entry_with_a_missing_field_fails(tmp_path, capsys):
    text = (CASES / "wide_fits.toml").read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace("l = 1.0\n", "", 1))
    assert main(["cell", "--name", "wide", "--sizes", str(broken), "--floorplan", str(FLOORPLAN),
                 "--tcl", str(tmp_path / "wide.tcl"), "--abstract", str(tmp_path / "wide.json"),
                 "--script-only"]) == 1
    error = capsys.readouterr().err
    assert "device M1 of wide: missing key 'l'" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "wide.tcl").exists()


def test_an_unknown_cell_names_the_floorplan_cells(capsys):
    assert main(["cell", "--name", "nosuch", "--floorplan", str(FLOORPLAN), "--script-only"]) == 1
    assert "patterns, wide" in capsys.readouterr().err


def test_a_missing_floorplan_fails(tmp_path, capsys):
    assert main(["cell", "--name", "wide", "--floorplan", str(tmp_path / "none.toml"), "--script-only"]) == 1
    assert "floorplan not found" in capsys.readouterr().err


def test_a_device_off_the_grid_is_refused(tmp_path):
    broken = tmp_path / "grid.toml"
    broken.write_text((CASES / "wide_fits.toml").read_text().replace("w_finger = 1.15", "w_finger = 1.155"))
    with pytest.raises(layout.LayoutError, match="off the 10 nm grid"):
        cells.plan(read(broken), cells.cell_plan("wide", FLOORPLAN), LIMIT)


def test_the_abstract_names_outline_and_pins(tmp_path):
    found = case_plan("wide", "wide_fits")
    record = cells.abstract(found)
    assert record["width_um"] == pytest.approx(11.39)
    for net, shapes in record["pins"].items():
        layer, x0, y0, x1, y1 = shapes[0]
        assert layer == "m3" and x0 < x1 and y0 < y1
        assert record["outline"][0] <= x0 and x1 <= record["outline"][2]
    json.dumps(record)


def test_a_sizes_file_of_another_kit_is_refused(tmp_path, capsys):
    other = tmp_path / "other.toml"
    other.write_text((CASES / "wide_fits.toml").read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    assert main(["cell", "--name", "wide", "--sizes", str(other), "--floorplan", str(FLOORPLAN),
                 "--tcl", str(tmp_path / "wide.tcl"), "--abstract", str(tmp_path / "wide.json"), "--script-only"]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "wide.tcl").exists()
