from pathlib import Path

import pytest

from kotta_sizer import cli, geometry, layout
from repository import CELLS, cell_sizes, drawn_layout

GATES = {"M1": "G1", "M2": "G2", "dummy": "VSS"}


@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory):
    sizes = cell_sizes(request.param)
    gds = drawn_layout(sizes, tmp_path_factory.mktemp(request.param))
    return sizes, geometry.extract(gds)["devices"]


def test_devices_sit_where_planned(built):
    sizes, devices = built
    # the channel centre lies 0.155 um above the unit's box centre, because the gate contact is at the bottom
    planned = {(round(unit.x, 3), round(unit.y + 0.155, 3)): GATES[unit.device] for unit in layout.plan(sizes)}
    found = {(round(device["x"], 3), round(device["y"], 3)): device["gate"] for device in devices}
    assert found == planned


def test_sizes_read_back(built):
    sizes, devices = built
    assert {(device["w"], device["l"]) for device in devices} == {(sizes.w_finger, sizes.l)}


def test_active_units_share_orientation(built):
    _, devices = built
    active = [device for device in devices if device["gate"] != "VSS"]
    assert {(device["rotation"], device["source_drain"][0]) for device in active} == {(0, "S")}


def test_centroids_coincide(built):
    _, devices = built

    def centroid(gate):
        chosen = [device for device in devices if device["gate"] == gate]
        return (sum(device["x"] for device in chosen) / len(chosen),
                sum(device["y"] for device in chosen) / len(chosen))

    first, second = centroid("G1"), centroid("G2")
    assert abs(first[0] - second[0]) <= 0.005
    assert abs(first[1] - second[1]) <= 0.005


def test_writer_reports_a_layout_with_a_dummy_missing(tmp_path):
    sizes = cell_sizes("input_pair")
    gds = drawn_layout(sizes, tmp_path, drop="DUM_r0c0")
    devices = geometry.extract(gds)["devices"]
    assert len(devices) == len(layout.plan(sizes)) - 1
    assert not any(device["x"] == 0 and device["y"] == 0.155 for device in devices)


def test_channel_along_y_is_rotated(tmp_path):
    import klayout.db as db

    drawn = db.Layout()
    top = drawn.create_cell("turned")

    def paint(layer, box):
        top.shapes(drawn.layer(*geometry.LAYERS[layer])).insert(db.DBox(*box))

    # one gate across a diffusion that runs along x, one across a diffusion that runs along y
    paint("diff", (0, 0, 3, 2))
    paint("poly", (1, -0.3, 2, 2.3))
    paint("diff", (10, 0, 12, 3))
    paint("poly", (9.7, 1, 12.3, 2))
    paint("nsdm", (-0.2, -0.2, 12.2, 3.2))
    drawn.write(str(tmp_path / "turned.gds"))

    found = geometry.extract(tmp_path / "turned.gds")["devices"]
    assert [(device["x"], device["rotation"], device["w"], device["l"]) for device in found] == [
        (1.5, 0, 2.0, 1.0), (11.0, 90, 2.0, 1.0)]
    assert all(None not in device["source_drain"] for device in found)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(geometry.GeometryError, match="not found"):
        geometry.extract(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    with pytest.raises(geometry.GeometryError, match="not readable"):
        geometry.extract(garbled)


def test_cli_names_a_missing_layout(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["geometry", "--cell", "input_pair"]) == 1
    assert "not found" in capsys.readouterr().err


# labels on metal 2

def labelled_on_metal2(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("met2_label")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    # one nfet, W = 2 um, L = 0.5 um, the channel along x
    box((65, 20), -1.0, 0.0, 1.0, 2.0)
    box((93, 44), -1.2, -0.2, 1.2, 2.2)
    box((66, 20), -0.25, -0.5, 0.25, 3.0)

    # its gate contact stacked up to metal 2, labelled there and nowhere else
    box((66, 44), -0.085, 2.6, 0.085, 2.77)
    for layer in ((67, 20), (67, 44), (68, 20), (68, 44), (69, 20)):
        box(layer, -0.2, 2.5, 0.2, 2.9)
    cell.shapes(layout.layer(69, 5)).insert(db.DText("G1", db.DTrans(db.DVector(0.0, 2.7))))

    layout.write(str(path))
    return path


def test_gate_named_from_a_metal2_label(tmp_path):
    [device] = geometry.extract(labelled_on_metal2(tmp_path / "met2_label.gds"))["devices"]
    assert (device["kind"], device["w"], device["l"]) == ("nfet", 2.0, 0.5)
    assert device["gate"] == "G1"
