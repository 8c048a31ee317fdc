import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kotta_sizer import schematic, stage
from kotta_sizer.cli import main
from kotta_sizer.sizes import read
from repository import ROOT, pending_file

SLICE = "cells/comparator_slice/comparator_slice.spice"
HAND = ROOT / "sizes" / "comparator_slice_hand.toml"
UNFORMABLE = ["load_pair_MP1_MP2", "load_pair_MN1_MN2", "second_stage_MQ1_MQ2", "second_stage_ML1_ML2"]
ROWS = {"kotta:pattern:cc4x4": "load_pair_MP1_MP2 in 3 units", "kotta:pattern:abba": "load_pair_MN1_MN2 in 1 unit",
        "kotta:pattern:cc2x2": "second_stage_MQ1_MQ2 and second_stage_ML1_ML2 in 1 unit"}


def pattern_rows(folder: Path, rows: dict) -> Path:
    path = folder / "pending"
    path.write_text("".join(f"{key} {reason}\n" for key, reason in rows.items()))
    return path


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    """The hand sizing written into copies of the schematics and exported, whose arrays cannot all form
    their patterns."""
    return stage.stage(read(HAND), tmp_path_factory.mktemp("hand") / "root", ROOT)


@pytest.fixture
def tree(tmp_path, base):
    for folder in ("cells", "sizes"):
        shutil.copytree(base / folder, tmp_path / folder)
    shutil.copytree(base / "cells", tmp_path / "baseline")
    shutil.copy(base / "xschemrc", tmp_path / "xschemrc")
    return tmp_path


def resize(tree: Path, cell: str, name: str, **changes):
    path = tree / "sizes" / "comparator_slice.toml"
    blocks = path.read_text().split("\n\n")
    index = next(index for index, block in enumerate(blocks) if f'cell = "{cell}"\nname = "{name}"\n' in block)
    for key, value in changes.items():
        blocks[index] = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", blocks[index])
    path.write_text("\n\n".join(blocks))


def drop(tree: Path, cell: str, name: str):
    path = tree / "sizes" / "comparator_slice.toml"
    blocks = path.read_text().split("\n\n")
    path.write_text("\n\n".join(block for block in blocks if f'cell = "{cell}"\nname = "{name}"\n' not in block))


def write(tree: Path) -> list[str]:
    return schematic.write(read(tree / "sizes" / "comparator_slice.toml"), tree / "cells")


def export(tree: Path, cell: str) -> Path:
    # the Makefile's command, on the copy
    subprocess.run(["xschem", "--rcfile", "xschemrc", "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1",
                    "-o", "build/xschem", "-N", f"{cell}.spice", f"cells/{cell}/{cell}.sch"],
                   cwd=tree, check=True, capture_output=True)
    return tree / "build" / "xschem" / f"{cell}.spice"


def check(tree: Path, netlist: Path, pending: Path | None = None):
    pending = pending or pattern_rows(tree, ROWS)
    return schematic.check(read(tree / "sizes" / "comparator_slice.toml"), netlist, pending, tree / "cells")


def changed_lines(tree: Path, cell: str) -> list[tuple[str, str]]:
    before = (tree / "baseline" / cell / f"{cell}.sch").read_text().splitlines()
    after = (tree / "cells" / cell / f"{cell}.sch").read_text().splitlines()
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


def instances(tree: Path, cell: str) -> list[str]:
    text = (tree / "cells" / cell / f"{cell}.sch").read_text()
    return re.findall(r"(?m)^C \{sky130_fd_pr/\S+\} .*\{name=(\S+)", text)


# the writer

def test_written_sizes_leave_every_schematic_byte_identical(tree, monkeypatch, capsys):
    monkeypatch.chdir(tree)
    assert main(["netlist", "--sizes", "sizes/comparator_slice.toml"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "cells/comparator_slice/comparator_slice.sch: unchanged"
    for path in sorted((tree / "baseline").glob("*/*.sch")):
        assert (tree / "cells" / path.relative_to(tree / "baseline")).read_bytes() == path.read_bytes(), path.name


def test_a_new_w_changes_exactly_that_instance(tree):
    resize(tree, "bias", "MB1", w_finger=3.0)
    write(tree)
    assert changed_lines(tree, "bias") == [
        ("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}",
         "C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}")]
    for cell in ("comparator_slice", "load_pair", "second_stage", "latch", "cds_cap"):
        assert (tree / "cells" / cell / f"{cell}.sch").read_text() == (tree / "baseline" / cell / f"{cell}.sch").read_text()


def test_the_capacitor_takes_w_l_and_mf(tree):
    resize(tree, "cds_cap", "C1", w=8.0, multiplier=2)
    write(tree)
    assert changed_lines(tree, "cds_cap") == [
        ("C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}",
         "C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=10 MF=2 spiceprefix=X}")]


def test_a_raised_count_adds_copies_clear_of_every_pin(tree):
    resize(tree, "load_pair", "MN1", multiplier=2)
    resize(tree, "load_pair", "MN2", multiplier=2)
    write(tree)
    assert instances(tree, "load_pair")[-4:] == ["MN1_0", "MN1_1", "MN2_0", "MN2_1"]

    path = tree / "cells" / "load_pair" / "load_pair.sch"
    drawn = schematic.Schematic(path, schematic.Symbols(schematic.library("sky130A", tree / "cells")))
    pins = {instance.name: drawn.symbols.pins(instance) for instance in drawn.instances if not instance.is_label}
    for name in ("MN1_1", "MN2_1"):
        others = {pin for other, found in pins.items() if other != name for pin in found}
        assert not others & set(pins[name])
        copy = next(instance for instance in drawn.instances if instance.name == name)
        assert [len(on_pin) for on_pin in drawn.labels_on(copy)] == [1, 1, 1, 1]

    # the export joins each copy to its own nets, and the check then agrees
    netlist = export(tree, "comparator_slice")
    text = netlist.read_text()
    for name, net in (("MN1_0", "Y1"), ("MN1_1", "Y1"), ("MN2_0", "Y2"), ("MN2_1", "Y2")):
        assert re.search(rf"(?m)^X{name} {net} {net} VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ", text)
    rows = {key: reason for key, reason in ROWS.items() if key != "kotta:pattern:abba"}
    lines, failures = check(tree, netlist, pattern_rows(tree, rows))
    assert failures == []
    assert "load_pair: 12 kit instances agree with sizes/comparator_slice.toml" in [
        line.replace(str(tree / "sizes"), "sizes") for line in lines]


def test_a_lowered_count_removes_instances_with_their_labels(tree):
    resize(tree, "comparator_slice", "MT", multiplier=2)
    resize(tree, "second_stage", "MT2", multiplier=1)
    write(tree)
    for cell, names in (("comparator_slice", ["MT_0", "MT_1"]), ("second_stage", ["MT2"])):
        before = (tree / "baseline" / cell / f"{cell}.sch").read_text().splitlines()
        after = (tree / "cells" / cell / f"{cell}.sch").read_text().splitlines()
        assert [name for name in instances(tree, cell) if name.startswith("MT")] == names
        assert len(before) - len(after) == 5 * (4 - len(names))
    netlist = export(tree, "comparator_slice").read_text()
    assert "XMT2 S2 VB VSS VSS " in netlist
    assert not re.search(r"(?m)^X(MT_2|MT_3|MT2_0) ", netlist)


def test_a_second_run_changes_nothing(tree):
    resize(tree, "bias", "MPC", multiplier=3)
    write(tree)
    first = (tree / "cells" / "bias" / "bias.sch").read_text()
    assert f"{tree / 'cells' / 'bias' / 'bias.sch'}: unchanged" in write(tree)
    assert (tree / "cells" / "bias" / "bias.sch").read_text() == first


def test_a_kit_instance_with_no_device_fails(tree):
    drop(tree, "latch", "MON")
    with pytest.raises(schematic.SchematicError, match="kit instance MON has no device"):
        write(tree)


def test_a_device_with_no_instance_fails(tree):
    path = tree / "sizes" / "comparator_slice.toml"
    block = path.read_text().split("\n\n")[-1]
    extra = ('[[device]]\ncell = "bias"\nname = "MB3"\nmodel = "sky130_fd_pr__nfet_01v8"\n'
             'nets = {d = "VB", g = "VB", s = "VSS", b = "VSS"}\n'
             'w_finger = 1.0\nl = 1.0\nfingers = 1\nmultiplier = 1\n')
    path.write_text(path.read_text().replace(block, extra + "\n" + block))
    with pytest.raises(schematic.SchematicError, match="MB3 of .* has no instance"):
        write(tree)


def test_an_input_pair_that_disagrees_with_its_own_sizes_file_fails(tree):
    resize(tree, "input_pair", "M1", l=2.0)
    resize(tree, "input_pair", "M2", l=2.0)
    with pytest.raises(schematic.SchematicError, match="device M1 of input_pair differs from .*input_pair.toml in l"):
        write(tree)
    assert all((tree / "cells" / path.relative_to(tree / "baseline")).read_bytes() == path.read_bytes()
               for path in (tree / "baseline").glob("*/*.sch"))


def test_a_model_that_differs_from_the_drawing_fails(tree):
    resize(tree, "latch", "MON", model='"sky130_fd_pr__pfet_01v8"')
    with pytest.raises(schematic.SchematicError, match="MON is drawn as sky130_fd_pr__nfet_01v8"):
        write(tree)


# the check of the exported netlist

def edited(tree: Path, old: str, new: str) -> Path:
    text = (tree / SLICE).read_text()
    assert text.count(old) == 1, old
    path = tree / "slice.spice"
    path.write_text(text.replace(old, new))
    return path


def test_committed_export_agrees(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["schematic-check"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "cds_cap: 1 kit instance agrees with sizes/comparator_slice.toml" in lines
    assert lines[-1] == "input_pair: agrees with sizes/input_pair.toml"
    assert not any("cannot form" in line for line in lines)


def test_the_hand_sizings_export_lists_its_unformable_arrays(tree):
    lines, failures = check(tree, tree / SLICE)
    assert failures == []
    assert lines[-4:] == [f"{key} cannot form its pattern: {reason}, listed on kotta:pattern:{row}" for key, reason, row in (
        ("load_pair_MP1_MP2", "3 units per device, and cc4x4 needs 8", "cc4x4"),
        ("load_pair_MN1_MN2", "1 unit per device, and ABBA needs 2", "abba"),
        ("second_stage_MQ1_MQ2", "1 unit per device, and cc2x2 needs 2", "cc2x2"),
        ("second_stage_ML1_ML2", "1 unit per device, and cc2x2 needs 2", "cc2x2"))]


@pytest.mark.parametrize("old, new, message", [
    ("XMS1 G1 AZ Y1 VSS", "XMS1 Y1 AZ G1 VSS", "XMS1 of MS1 in comparator_slice has nodes Y1 AZ G1 VSS"),
    ("XMB1 VBP VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ", "XMB1 VBP VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=3 ",
     "XMB1 of MB1 in bias has W = 3, not 2"),
    ("XMON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ",
     "XMON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=2 ", "XMON of MON in latch has nf = 2, not 1"),
    ("XMC1 Y1 VBC X1 VDD", "XMC9 Y1 VBC X1 VDD", "kit instance XMC9 in load_pair has no device"),
    ("XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1",
     "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2", "XC1 of C1 in cds_cap has MF = 2, not 1"),
])
def test_a_disagreement_fails(tree, old, new, message):
    _, failures = check(tree, edited(tree, old, new))
    assert any(message in failure for failure in failures), failures


def test_an_extra_kit_instance_fails(tree):
    extra = "XMEXTRA OUT QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1\n"
    netlist = edited(tree, "XMON OUT QB VSS VSS", extra + "XMON OUT QB VSS VSS")
    number = netlist.read_text().splitlines().index(extra.strip()) + 1
    _, failures = check(tree, netlist)
    assert failures == [f"{netlist}:{number}: kit instance XMEXTRA in latch has no device in "
                        f"{tree / 'sizes' / 'comparator_slice.toml'}"]


def test_a_missing_instance_fails(tree):
    _, failures = check(tree, edited(tree, "XMAZP AZB AZ VDD VDD", "* XMAZP AZB AZ VDD VDD"))
    assert any("comparator_slice has no instance XMAZP of MAZP" in failure for failure in failures)


def test_an_unread_line_or_a_missing_netlist_fails(tree):
    with pytest.raises(schematic.SchematicError, match="cannot read '.param width=2'"):
        check(tree, edited(tree, "xlatch Z RST OUT VDD VSS latch", ".param width=2\nxlatch Z RST OUT VDD VSS latch"))
    with pytest.raises(schematic.SchematicError, match="exported netlist not found"):
        check(tree, tree / "absent.spice")


# unformable arrays against the pending list

def test_the_committed_rows_pass(tree):
    _, failures = check(tree, tree / SLICE, pattern_rows(tree, ROWS))
    assert failures == []


def test_an_unformable_array_with_no_row_fails(tree):
    rows = {key: reason for key, reason in ROWS.items() if key != "kotta:pattern:cc4x4"}
    _, failures = check(tree, tree / SLICE, pattern_rows(tree, rows))
    assert failures == ["load_pair_MP1_MP2 cannot form its pattern (3 units per device, and cc4x4 needs 8), "
                        "and kotta:pattern:cc4x4 is not listed"]


def test_a_row_that_does_not_name_the_array_fails(tree):
    rows = dict(ROWS, **{"kotta:pattern:cc2x2": "second_stage_MQ1_MQ2 in 1 unit, second_stage_ML1_ML2x"})
    _, failures = check(tree, tree / SLICE, pattern_rows(tree, rows))
    assert failures == ["second_stage_ML1_ML2 cannot form its pattern (1 unit per device, and cc2x2 needs 2), "
                        "and kotta:pattern:cc2x2 does not name it"]


def test_a_row_of_a_formed_pattern_fails(tree):
    rows = dict(ROWS)
    path = pattern_rows(tree, rows)
    text = (tree / "sizes" / "comparator_slice.toml").read_text()
    # the input pair's array alone left in cc2x2, and the second stage's arrays dropped
    kept = text.split("[[array]]")
    text = "[[array]]".join(part for part in kept if "second_stage" not in part.split("\n", 3)[1])
    (tree / "sizes" / "comparator_slice.toml").write_text(text)
    _, failures = check(tree, tree / SLICE, path)
    assert len(failures) == 1 and "kotta:pattern:cc2x2 is listed" in failures[0] and "remove the row" in failures[0]


def test_a_row_of_another_kind_is_left_alone(tree):
    _, failures = check(tree, tree / SLICE, pattern_rows(tree, dict(ROWS, **{"kotta:pattern:dummy_ring": "x"})))
    assert failures == []


def test_copies_of_a_tripled_pair_go_right_of_the_drawing(tree):
    path = tree / "cells" / "load_pair" / "load_pair.sch"
    edge = schematic.Schematic(path, schematic.Symbols(schematic.library("sky130A", tree / "cells"))).right_edge()
    resize(tree, "load_pair", "MN1", multiplier=3)
    resize(tree, "load_pair", "MN2", multiplier=3)
    write(tree)
    drawn = schematic.Schematic(path, schematic.Symbols(schematic.library("sky130A", tree / "cells")))
    columns = [instance.x for name in ("MN1_1", "MN1_2", "MN2_1", "MN2_2")
               for instance in drawn.instances if instance.name == name]
    assert len(columns) == 4
    assert edge < columns[0] < columns[1] < columns[2] < columns[3]


def test_two_kit_instances_agree_in_the_plural(tmp_path):
    def load(name, net):
        return (f'[[device]]\ncell = "load_pair"\nname = "{name}"\nmodel = "sky130_fd_pr__nfet_01v8"\n'
                f'nets = {{d = "{net}", g = "{net}", s = "VSS", b = "VSS"}}\n'
                'w_finger = 0.42\nl = 16.0\nfingers = 1\nmultiplier = 1\n')

    sizes_path = tmp_path / "load_pair.toml"
    sizes_path.write_text('# hand-written, the two diode loads alone\ncell = "load_pair"\nkit = "sky130A"\n'
                          + load("MN1", "Y1") + load("MN2", "Y2"))
    (tmp_path / "cells" / "load_pair").mkdir(parents=True)
    (tmp_path / "cells" / "load_pair" / "load_pair.sch").write_text("")
    netlist = tmp_path / "load_pair.spice"
    netlist.write_text(".subckt load_pair Y1 Y2 VSS\n"
                       "XMN1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 mult=1 m=1\n"
                       "XMN2 Y2 Y2 VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 mult=1 m=1\n.ends\n")
    lines, failures = schematic.check_netlist(read(sizes_path), netlist, tmp_path / "cells")
    assert failures == []
    assert lines == [f"load_pair: 2 kit instances agree with {sizes_path}"]


def test_arc_spans_its_radius_each_way():
    assert schematic.points(["A", "4", "10", "20", "5", "0", "360", "{}"]) == [(5.0, 15.0), (15.0, 25.0)]
