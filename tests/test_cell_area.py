import shutil

import klayout.db as db
import pytest

from kotta_sizer import area, cell_area, cli, rules
from kotta_sizer.sizes import read
from repository import ROOT

# the small slice of tests/cases/area_cells
CASE = ROOT / "tests" / "cases" / "area_cells"


def write_gds(folder, cell, width, height, top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = layout.create_cell(top or cell)
    drawn.shapes(layout.layer(68, 20)).insert(db.DBox(-width / 2, 0.0, width / 2, height))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))


def case_model():
    sizes = read(CASE / "sizes" / "comparator_slice.toml")
    found = area.slice_area(sizes, dict.fromkeys(sizes.cells(), 1), area.strip_limits(ROOT / area.LIMITS)[0])
    return {cell.cell: cell for cell in found.cells}


@pytest.fixture
def slice_root(tmp_path):
    """The case's tree with every cell drawn at the model's own outline and nothing pending."""
    root = tmp_path / "slice"
    shutil.copytree(CASE, root)
    (root / "signoff").mkdir()
    (root / "signoff" / "comparator.limits.toml").symlink_to(ROOT / area.LIMITS)
    (root / "signoff" / "pending").write_text("# open items\n")
    model = case_model()
    gds = root / cell_area.GDS
    for cell in ("cds_cap", "bias"):
        write_gds(gds, cell, model[cell].width, model[cell].height)
    write_gds(gds, "tail", 6.0, 5.0)
    write_gds(gds, "az_switches", 5.0, 5.0)
    return root


def listed(root, *cells):
    (root / "signoff" / "pending").write_text(
        "# open items\n" + "".join(f"{cell_area.MISS}{cell}  a case\n" for cell in cells))


def line_of(lines, cell):
    return next(line for line in lines if line.startswith(f"  {cell}"))


def test_case_cells_by_hand():
    # each unit turned with its longer side along the strip, a unit being L + 2 diff_extension by
    # W + gate_extension + the gate's reach to its poly contact, each kind over one side of its tap ring
    extension, gap = rules.generator("diff_extension"), rules.choice("unit_gap")
    side = rules.choice("ring_width") + rules.choice("ring_gap") + rules.choice("row_channel")
    reach_n = (rules.generator("gate_to_polycont") + rules.generator("contact_size") / 2
               + rules.generator("poly_surround"))
    reach_p = reach_n - rules.generator("gate_to_polycont") + rules.generator("gate_to_polycont_pfet")
    edge_n, edge_p = rules.kit("psd.5b"), max(rules.kit("nsd.5b"), rules.kit("diff/tap.10"))
    breadth_n = 2.0 + rules.generator("gate_extension") + reach_n

    # bias: MB1 2/2.29 in the nfet shelf, MPB 0.89/7.13 in the pfet shelf
    bias_width = breadth_n + 2 * edge_n
    bias_height = (edge_n + side + 2.29 + 2 * extension) + (edge_p + side + 7.13 + 2 * extension)

    # the slice's devices: MT's two 2/2 units side by side, MAZP 0.42/0.15 turned, its L across
    slice_width = 2 * breadth_n + gap + 2 * edge_n
    mazp_breadth = 0.42 + rules.generator("gate_extension") + reach_p
    slice_height = (edge_n + side + 2.0 + 2 * extension) + (edge_p + side + mazp_breadth)

    model = case_model()
    assert (model["bias"].width, model["bias"].height) == pytest.approx((bias_width, bias_height))
    assert model["bias"].area == pytest.approx(2.82 * 16.145)
    assert (model["comparator_slice"].width, model["comparator_slice"].height) == pytest.approx(
        (slice_width, slice_height))
    assert model["comparator_slice"].area == pytest.approx(6.01 * 9.18)
    assert model["cds_cap"].area == pytest.approx((10.0 + 2 * rules.kit("capm.3")) ** 2)


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_cell_at_the_band_edges(slice_root, ratio, passes):
    bias = case_model()["bias"]
    write_gds(slice_root / cell_area.GDS, "bias", bias.width, bias.area / ratio / bias.width)
    lines, failures = cell_area.check(slice_root)
    line = line_of(lines, "bias")
    found = float(line.split("ratio ")[1].split(",")[0])
    assert found == pytest.approx(ratio, abs=1e-3)
    if passes:
        assert not failures
        assert line.endswith("pass within 0.900 to 1.100")
    else:
        assert failures == [f"bias: predicted area {ratio:.3f} of the drawn, more than 10% off and not listed "
                            f"as kotta:miss:area_model_bias"]
        assert "FAIL outside 0.900 to 1.100, not listed as kotta:miss:area_model_bias" in line


def test_slice_devices_against_the_sum_of_tail_and_switches(slice_root):
    lines, failures = cell_area.check(slice_root)
    assert not failures

    # 6 x 5 and 5 x 5 um drawn, 55 um2 together against 6.01 x 9.18 um predicted
    line = line_of(lines, "comparator_slice")
    assert line == ("  comparator_slice, its devices MT MAZP drawn as tail and az_switches: predicted 6.01 x 9.18 um, "
                    "55.2 um2, drawn tail 6.00 x 5.00 um, 30.0 um2 and az_switches 5.00 x 5.00 um, 25.0 um2, "
                    f"55.0 um2 together, ratio {6.01 * 9.18 / 55.0:.3f}, pass within 0.900 to 1.100")
    assert line_of(lines, "cds_cap").startswith("  cds_cap, one of its 2 copies: predicted 10.28 x 10.28 um, 105.7 um2")

    # with the switches all but gone the tail alone is far short of the model's band
    write_gds(slice_root / cell_area.GDS, "az_switches", 0.5, 0.5)
    _, failures = cell_area.check(slice_root)
    assert failures[0].startswith(f"comparator_slice: predicted area {6.01 * 9.18 / 30.25:.3f} of the drawn")


@pytest.mark.parametrize("off, rows, code, words", [
    (True, ("bias",), 0, "FAIL outside 0.900 to 1.100, listed miss kotta:miss:area_model_bias"),
    (True, (), 1, "FAIL outside 0.900 to 1.100, not listed as kotta:miss:area_model_bias"),
    (False, ("bias",), 1, "pass within 0.900 to 1.100, but still listed as kotta:miss:area_model_bias: remove the row"),
])
def test_misses_against_the_pending_list(slice_root, monkeypatch, capsys, off, rows, code, words):
    if off:
        bias = case_model()["bias"]
        write_gds(slice_root / cell_area.GDS, "bias", bias.width, 1.5 * bias.height)
    listed(slice_root, *rows)
    monkeypatch.setattr(area, "check", lambda: ([], []))
    monkeypatch.chdir(slice_root)
    assert cli.main(["area-check"]) == code
    captured = capsys.readouterr()
    assert line_of(captured.out.splitlines(), "bias").endswith(words)
    assert len(captured.err.splitlines()) == code


def one_line_failure(root, monkeypatch, capsys):
    monkeypatch.setattr(area, "check", lambda: ([], []))
    monkeypatch.chdir(root)
    assert cli.main(["area-check"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("kotta-sizer: ") and len(error.splitlines()) == 1
    return error


def test_missing_cell_gds_fails_with_one_line(slice_root, monkeypatch, capsys):
    (slice_root / cell_area.GDS / "az_switches.gds").unlink()
    error = one_line_failure(slice_root, monkeypatch, capsys)
    assert "az_switches.gds: layout not found" in error


def test_gds_without_its_cell_fails_with_one_line(slice_root, monkeypatch, capsys):
    write_gds(slice_root / cell_area.GDS, "bias", 3.0, 16.0, top="other")
    assert "bias.gds: no cell 'bias'" in one_line_failure(slice_root, monkeypatch, capsys)


def test_garbled_pending_list_fails_with_one_line(slice_root, monkeypatch, capsys):
    (slice_root / "signoff" / "pending").write_bytes(b"\xff\xfe\x00kotta")
    assert "pending list is not text" in one_line_failure(slice_root, monkeypatch, capsys)


def test_floorplan_must_draw_every_device(slice_root):
    floorplan = slice_root / cell_area.FLOORPLAN
    floorplan.write_text(floorplan.read_text().replace('devices = ["MAZP"]', 'devices = ["MT"]'))
    with pytest.raises(area.AreaError, match="no cell draws MAZP of comparator_slice"):
        cell_area.check(slice_root)
