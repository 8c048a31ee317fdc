from pathlib import Path

import pytest

from kotta_sizer import balance, cli, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOAD = CASES / "balance_load.toml"
SLICE = sizes.read(ROOT / "sizes" / "comparator_slice.toml")


def load_netlist(tmp_path, extra=(), **values):
    lines = []
    for line in (CASES / "balance_load.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in values:
            line = " ".join(fields[:3] + [values[fields[0]]])
        if line == ".ends":
            lines += extra
        lines.append(line)
    path = tmp_path / "load.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def verdicts(path):
    return {verdict.name: verdict for verdict in balance.judge_cell(path, sizes.read(LOAD), "load")}


def run(tmp_path, netlist, rows=(), *options):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}  a case\n" for row in rows) or "# nothing open\n")
    arguments = ["balance", "--cell", "load", "--sizes", str(LOAD), "--netlist", str(netlist),
                 "--pending", str(pending)]
    return cli.main(arguments + list(options))


def one_line(capsys, *words):
    error = capsys.readouterr().err
    assert error.startswith("kotta-sizer: ") and len(error.splitlines()) == 1, error
    for word in words:
        assert word in error, error


# halves

@pytest.mark.parametrize("cell, first, expected", [
    ("input_pair", "M1", {"D1": "D2", "G1": "G2"}),
    ("load_pair", "MP1", {"X1": "X2"}),
    ("load_pair", "MN1", {"Y1": "Y2"}),
    ("second_stage", "MQ1", {"Z": "ZM", "Y1": "Y2"}),
    ("second_stage", "ML1", {"Z": "ZM"}),
])
def test_halves_of_the_slice_arrays(cell, first, expected):
    assert balance.halves(SLICE, SLICE.array_of(cell, first)) == expected


@pytest.mark.parametrize("cell", ["input_pair", "input_pair_abba", "input_pair_cc4x4"])
def test_pair_cells_keep_their_halves(cell):
    pair = sizes.read(ROOT / "sizes" / f"{cell}.toml")
    assert balance.halves(pair, pair.arrays[0]) == balance.HALVES


def two_devices(first, second):
    devices = tuple(sizes.Device("cell", name, sizes.MODELS[0], dict(zip(sizes.TERMINALS, nets)), 1.0, 1.0, 1, 2)
                    for name, nets in (("A", first), ("B", second)))
    array = sizes.Array("cell", ("A", "B"), "cc2x2", "full", None)
    return sizes.SizesFile("cell", "sky130A", "# hand-written", devices, (), (array,), Path("case.toml")), array


def test_cross_coupled_devices_give_one_mirror():
    assert balance.halves(*two_devices(("Q", "QB", "S", "VSS"), ("QB", "Q", "S", "VSS"))) == {"Q": "QB"}


@pytest.mark.parametrize("first, second, message", [
    (("D", "G", "S", "VSS"), ("D", "G", "S", "VSS"), "share every net"),
    (("X1", "X2", "S", "VSS"), ("X2", "X3", "S", "VSS"), "pairs with both"),
])
def test_halves_that_cannot_mirror_fail(first, second, message):
    with pytest.raises(balance.BalanceError, match=message):
        balance.halves(*two_devices(first, second))


# limit and worst

def test_the_hand_written_load_is_balanced():
    found = verdicts(CASES / "balance_load.spice")
    assert found["MP1/MP2"].passed and found["MN1/MN2"].passed
    assert found["MP1/MP2"].worst.delta_ff == pytest.approx(0.0)


@pytest.mark.parametrize("values, passed", [
    ({"C1": "2.049f"}, True),
    ({"C1": "2.051f"}, False),
    ({"C0": "2.051f"}, False),
    ({"C0": "2.049f"}, True),
])
def test_limit_on_an_array_in_both_orders(tmp_path, values, passed):
    found = verdicts(load_netlist(tmp_path, **values))
    assert found["MP1/MP2"].passed is passed
    assert found["MN1/MN2"].passed


@pytest.mark.parametrize("values, first, second", [
    ({"C1": "2.1f", "C2": "1.2f"}, "VBP-X1", "VBP-X2"),
    ({"C1": "2.2f", "C2": "1.1f"}, "VDD-X1", "VDD-X2"),
])
def test_worst_of_two_nets_in_either_order(tmp_path, values, first, second):
    largest = verdicts(load_netlist(tmp_path, **values))["MP1/MP2"].worst
    assert (largest.first, largest.second) == (first, second)
    assert largest.delta_ff == pytest.approx(0.2)


@pytest.mark.parametrize("values, mp, mn", [
    ({"C1": "2.1f", "C5": "3.3f"}, 0.1, 0.3),
    ({"C1": "2.3f", "C5": "3.1f"}, 0.3, 0.1),
])
def test_each_array_keeps_its_own_worst_in_either_order(tmp_path, values, mp, mn):
    found = verdicts(load_netlist(tmp_path, **values))
    assert found["MP1/MP2"].worst.delta_ff == pytest.approx(mp)
    assert found["MN1/MN2"].worst.delta_ff == pytest.approx(mn)


@pytest.mark.parametrize("values, array", [
    ({"C1": "2.1f"}, "MP1/MP2"),
    ({"C5": "3.1f"}, "MN1/MN2"),
])
def test_the_unbalanced_one_of_two_arrays_fails_by_name(tmp_path, capsys, values, array):
    assert run(tmp_path, load_netlist(tmp_path, **values)) == 1
    one_line(capsys, f"load {array}", "0.100 fF (limit 0.05 fF)", "kotta:miss:balance_load_" + array.replace("/", "_"))


# the pending list

def test_verdict_lines_name_cell_array_and_limit(tmp_path, capsys):
    assert run(tmp_path, load_netlist(tmp_path, C1="2.1f"), ["kotta:miss:balance_load_MP1_MP2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "load MP1/MP2: unbalanced: worst X1 against X2, 0.100 fF (limit 0.05 fF)" in printed
    assert "load MP1/MP2: listed miss kotta:miss:balance_load_MP1_MP2, 0.100 fF (limit 0.05 fF)" in printed
    assert "load MN1/MN2: balanced: worst Y1 against Y2, 0.000 fF (limit 0.05 fF)" in printed


def test_a_listed_miss_that_is_met_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "balance_load.spice", ["kotta:miss:balance_load_MN1_MN2"]) == 1
    one_line(capsys, "load MN1/MN2 is balanced", "kotta:miss:balance_load_MN1_MN2: remove the row")


def test_a_cell_row_names_no_array_of_two(tmp_path, capsys):
    assert run(tmp_path, load_netlist(tmp_path, C1="2.1f"), ["kotta:miss:balance_load_MP1_MP2",
                                                             "kotta:miss:balance_load"]) == 1
    one_line(capsys, "kotta:miss:balance_load names no array")


@pytest.mark.parametrize("row", ["kotta:miss:balance_pair", "kotta:miss:balance_pair_M1_M2"])
def test_a_pair_cell_takes_either_row(tmp_path, row):
    netlist = tmp_path / "pair.spice"
    netlist.write_text("C0 D1 S 1f\nC1 D2 S 1f\nC2 G1 VSS 1f\nC3 G2 VSS 1.2f\n")
    pending = tmp_path / "pending"
    pending.write_text(f"{row}  a case\n")
    assert cli.main(["balance", "--cell", "pair", "--sizes", str(CASES / "balance_pair.toml"), "--netlist",
                     str(netlist), "--pending", str(pending)]) == 0


# bad input

def test_a_missing_netlist_fails_in_one_line(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "load.spice") == 1
    one_line(capsys, "extracted netlist not found", "signoff extract signoff/comparator.toml load")


@pytest.mark.parametrize("extra, words", [
    (["C11 X1 VSS 0.3q"], "is not a number"),
    (["C11 X1 VSS"], "too few fields"),
])
def test_a_garbled_capacitor_line_fails_in_one_line(tmp_path, capsys, extra, words):
    assert run(tmp_path, load_netlist(tmp_path, extra)) == 1
    one_line(capsys, "load.spice:14", words)


def test_a_half_missing_from_the_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "load.spice"
    netlist.write_text("C0 X1 VDD 1f\nC1 X2 VDD 1f\nC2 Y1 VSS 1f\n")
    assert run(tmp_path, netlist) == 1
    one_line(capsys, "load MN1/MN2", "net Y2 has no wiring capacitance")


@pytest.mark.parametrize("text, words", [
    (None, "sizes file not found"),
    ("# hand-written\ncell = [\n", "not readable as TOML"),
])
def test_a_missing_or_garbled_sizes_file_fails_in_one_line(tmp_path, capsys, text, words):
    path = tmp_path / "sizes.toml"
    if text is not None:
        path.write_text(text)
    assert run(tmp_path, CASES / "balance_load.spice", (), "--sizes", str(path)) == 1
    one_line(capsys, words)


def test_a_cell_without_an_array_fails(tmp_path, capsys):
    assert cli.main(["balance", "--cell", "bias", "--sizes", str(ROOT / "sizes" / "comparator_slice.toml"),
                     "--netlist", str(CASES / "balance_load.spice"), "--pending", "/dev/null"]) == 1
    one_line(capsys, "no [[array]] of cell bias")


# against a hand sum

def test_second_stage_figures_equal_the_sums_by_awk():
    # awk '$1 ~ /^[Cc]/ && $2 != $3 && ($2 == "zm" || $3 == "zm") {s += $4} END {print s * 1e15}', and Z alike
    path = CASES / "balance_second_stage.spice"
    totals = balance.differences(balance.couplings(path, ["Z", "ZM"]), {"Z": "ZM"})[0]
    assert (totals.first, totals.second) == ("Z", "ZM")
    assert totals.first_ff == pytest.approx(9.100830, abs=1e-6)
    assert totals.second_ff == pytest.approx(12.372060, abs=1e-6)

    # the extraction spells the internal net zm, and Cw8 and Cw6 are VDD-zm and VDD-Z
    found = {verdict.name: verdict for verdict in balance.judge_cell(path, SLICE, "second_stage")}
    largest = found["ML1/ML2"].worst
    assert (largest.first, largest.second) == ("VDD-Z", "VDD-ZM")
    assert largest.delta_ff == pytest.approx(6.30173 - 2.05139, abs=1e-6)


def test_the_cells_mirror_swaps_the_other_array_too():
    found = {("X1", "Y1"): 4.0, ("X2", "Y2"): 4.0, ("X1", "Y2"): 0.5, ("X2", "Y1"): 0.5}
    alone = balance.worst(found, {"Y1": "Y2"})
    together = balance.worst(found, {"Y1": "Y2"}, {"X1": "X2", "Y1": "Y2"})
    assert alone.delta_ff == pytest.approx(3.5)
    assert together.delta_ff == pytest.approx(0.0)
