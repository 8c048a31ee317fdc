from dataclasses import replace
from pathlib import Path

import pytest

from kotta_sizer import netlist
from kotta_sizer.layout import plan
from kotta_sizer.patterns import unit_map
from repository import CELLS, ROOT, cell_sizes

# decks written from sizes/; the slice's netlist is exported from its schematic by xschem
COMMITTED = sorted(ROOT / "cells" / cell / f"{cell}.spice" for cell in CELLS)


@pytest.fixture(params=CELLS)
def sizes(request):
    return cell_sizes(request.param)


def test_one_instance_per_unit(sizes):
    instances = [line for line in netlist.text(sizes).splitlines() if line.startswith("X")]
    assert len(instances) == len(unit_map(sizes.pattern))


def test_dummies_on_vss(sizes):
    fields = {line.split()[0]: line.split() for line in netlist.text(sizes).splitlines()}
    dummies = [unit.name for unit in plan(sizes) if unit.device == "dummy"]
    assert dummies
    for name in dummies:
        assert fields[f"X{name}"][1:5] == ["VSS"] * 4


def test_no_multiplier(sizes):
    assert not any("m=" in line for line in netlist.text(sizes).splitlines())


def test_no_ideal_elements(sizes):
    ideal = tuple("RCLVIEGFHB")
    assert not any(line.upper().startswith(ideal) for line in netlist.text(sizes).splitlines())


def test_subckt_ports(sizes):
    subckt = [line for line in netlist.text(sizes).splitlines() if line.startswith(".subckt")]
    assert [line.split() for line in subckt] == [
        [".subckt", sizes.cell, "D1", "D2", "G1", "G2", "S", "VSS"]]


@pytest.mark.parametrize("deck", COMMITTED, ids=[deck.stem for deck in COMMITTED])
def test_committed_deck_is_current(deck):
    assert deck.read_text() == netlist.text(cell_sizes(deck.stem))


def test_names_and_nets_come_from_the_sizes_file():
    nets = ({"d": "OUTP", "g": "INP", "s": "TAIL", "b": "VSS"}, {"d": "OUTN", "g": "INN", "s": "TAIL", "b": "VSS"})
    lines = netlist.text(replace(cell_sizes("input_pair"), names=("MA", "MB"), nets=nets)).splitlines()
    assert lines[1].split()[2:] == ["OUTP", "OUTN", "INP", "INN", "TAIL", "VSS"]
    first = [line.split()[1:5] for line in lines if line.startswith("XMA_")]
    second = [line.split()[1:5] for line in lines if line.startswith("XMB_")]
    assert first == [["OUTP", "INP", "TAIL", "VSS"]] * 2
    assert second == [["OUTN", "INN", "TAIL", "VSS"]] * 2
