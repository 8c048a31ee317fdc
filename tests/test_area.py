import pytest

from kotta_sizer import area, rules
from kotta_sizer.sizes import cell_file, read, unformable
from repository import ROOT

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(name, model, w, l, units):
    return (f'[[device]]\ncell = "load_pair"\nname = "{name}"\nmodel = "{model}"\n'
            f'nets = {{d = "D", g = "G", s = "S", b = "B"}}\nw_finger = {w}\nl = {l}\nfingers = 1\nmultiplier = {units}\n')


def array(names, pattern):
    return f'[[array]]\ncell = "load_pair"\ndevices = {names}\npattern = "{pattern}"\nring = "short_ends"\nend_l = 0.5\n'


def test_unknown_rule_lists_the_known_ones():
    with pytest.raises(rules.RuleError, match="poly.2, .*capm.3"):
        rules.kit("poly.99")
    with pytest.raises(rules.RuleError, match="ring_width"):
        rules.choice("ring_widht")


@pytest.mark.parametrize("w_finger, over", [(1.3, False), (1.305, True)])
def test_one_grid_step_past_the_strip_is_over(w_finger, over):
    # turned, cc2x2 with its ring is four units across: 11.99 um wide at W = 1.3 um, 12.01 um at 1.305 um
    fit = area.fit_array("cc2x2", 2, 2, NFET, w_finger, 8.0, 1, "full", None, 12.0)
    assert fit.over is over
    assert fit.along == "y"
    assert fit.footprint.width == pytest.approx(11.99 if w_finger == 1.3 else 12.01)


def test_orientation_takes_the_narrower():
    wide, narrow, fitting = area.Footprint(14.0, 20.0), area.Footprint(13.0, 21.0), area.Footprint(11.0, 30.0)
    assert area.orient(wide, narrow, 12.0) == area.Fit("x", narrow, True)
    assert area.orient(narrow, wide, 12.0) == area.Fit("y", narrow, True)
    assert area.orient(wide, fitting, 12.0) == area.Fit("x", fitting, False)
    assert area.orient(fitting, wide, 12.0) == area.Fit("y", fitting, False)


def test_three_unit_cc2x2_is_refused():
    with pytest.raises(area.AreaError, match="cannot form cc2x2"):
        area.array_footprint("cc2x2", 2, 3, NFET, 2.0, 8.0, 1, "full")


def test_legalise_the_loads(tmp_path):
    path = tmp_path / "load_pair.toml"
    path.write_text('# hand-written, the diode and source loads as the slice sizes them\ncell = "load_pair"\n'
                    'kit = "sky130A"\n' + device("MP1", PFET, 2.0, 8.0, 3) + device("MP2", PFET, 2.0, 8.0, 3)
                    + device("MN1", NFET, 0.42, 16.0, 1) + device("MN2", NFET, 0.42, 16.0, 1)
                    + array('["MP1", "MP2"]', "cc4x4") + array('["MN1", "MN2"]', "ABBA"))
    hand = read(path)
    legal = area.legalise(hand)
    sizes = {item.name: (item.w_finger, item.l, item.fingers, item.multiplier) for item in legal.devices}
    assert sizes == {"MP1": (0.75, 8.0, 1, 8), "MP2": (0.75, 8.0, 1, 8),
                     "MN1": (0.42, 32.0, 1, 2), "MN2": (0.42, 32.0, 1, 2)}
    assert len(unformable(hand)) == 2
    assert not unformable(legal)
    assert area.slice_area(hand, {"load_pair": 1}, 12.0).area is None


def test_missing_gds_fails(tmp_path):
    with pytest.raises(area.AreaError, match="layout not found"):
        area.drawn(tmp_path / "input_pair.gds", "input_pair")
    for folder in ("sizes", "signoff", "cells"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    _, failures = area.check(tmp_path)
    assert len(failures) == len(area.PAIR_CELLS)


@pytest.mark.parametrize("ratio, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_ratio_judge(ratio, passes):
    assert area.agrees(ratio * 273.0, 273.0) is passes


def test_input_pair_by_hand():
    # cc2x2 in its ring is four units by four, nfet 4/1, L across the strip
    length = 1.0 + 2 * rules.generator("diff_extension")
    breadth = (4.0 + rules.generator("gate_extension") + rules.generator("gate_to_polycont")
               + rules.generator("contact_size") / 2 + rules.generator("poly_surround"))
    margin = rules.choice("ring_gap") + rules.choice("ring_width") + rules.kit("psd.5b")
    width = 4 * length + 3 * rules.choice("unit_gap") + 2 * margin
    height = 4 * breadth + 3 * rules.choice("row_channel") + 2 * margin

    predicted = area.pair_footprint(cell_file(read(ROOT / "sizes" / "comparator_slice_hand.toml"), "input_pair"))
    assert predicted.width == pytest.approx(width)
    assert predicted.height == pytest.approx(height)
    assert predicted.area == pytest.approx(10.83 * 25.22)


def test_group_footprint_takes_the_tallest_unit():
    from kotta_sizer.sizes import Device
    members = [Device("load_pair", "MA", NFET, {}, 0.42, 0.15, 1, 1), Device("load_pair", "MB", NFET, {}, 4.0, 4.0, 1, 1)]
    assert area.group_footprint(members, 100.0).height == pytest.approx(7.335, abs=1e-3)


def test_area_report_counts_a_repeated_cell():
    hand = read(ROOT / "sizes" / "comparator_slice_hand.toml")
    copies = area.instance_counts(ROOT / area.SLICE_NETLIST, hand)
    strip_width, area_limit = area.strip_limits(ROOT / area.LIMITS)
    lines = area.report(area.slice_area(hand, copies, strip_width), area_limit)
    assert "  cell cds_cap x2: 1 band, 10.28 x 21.76 um, 223.7 um2" in lines
