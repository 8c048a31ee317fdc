from pathlib import Path

import pytest

from kotta_sizer import balance, cli

CASES = Path(__file__).parent / "cases"


def netlist(tmp_path, lines):
    path = tmp_path / "pair.spice"
    path.write_text("\n".join([".subckt pair D1 D2 G1 G2 S VSS", *lines, ".ends", ""]))
    return path


def symmetric(g1="1.0f", g2="1.0f", d1="1.0f", d2="1.0f"):
    return [f"C0 G1 VSS {g1}", f"C1 G2 VSS {g2}", f"C2 D1 S {d1}", f"C3 D2 S {d2}"]


def test_hand_sums_with_every_unit_suffix():
    found = balance.couplings(CASES / "balance_hand.spice")
    totals = {difference.first: difference.first_ff for difference in balance.differences(found)}
    assert totals["D1"] == pytest.approx(3.0)
    assert totals["G1"] == pytest.approx(2.5)
    largest = balance.worst(found)
    assert (largest.first, largest.second) == ("G1", "G2")
    assert largest.delta_ff == pytest.approx(0.03)


@pytest.mark.parametrize("g1, g2, passed", [
    ("1.0f", "1.049f", True),
    ("1.0f", "1.051f", False),
    ("1.051f", "1.0f", False),
    ("1.049f", "1.0f", True),
])
def test_limit_in_both_orders(tmp_path, g1, g2, passed):
    assert balance.judge(netlist(tmp_path, symmetric(g1=g1, g2=g2)))[0] is passed


@pytest.mark.parametrize("d1, d2, g1, g2, first", [
    ("1.0f", "1.2f", "1.0f", "1.1f", "D1"),
    ("1.0f", "1.1f", "1.0f", "1.2f", "G1"),
    ("1.2f", "1.0f", "1.1f", "1.0f", "D1"),
    ("1.1f", "1.0f", "1.2f", "1.0f", "G1"),
])
def test_worst_picked_in_either_order(tmp_path, d1, d2, g1, g2, first):
    found = balance.couplings(netlist(tmp_path, symmetric(g1=g1, g2=g2, d1=d1, d2=d2)))
    assert balance.worst(found).first == first


def test_coupling_without_its_mirror_counts_in_full(tmp_path):
    found = balance.couplings(netlist(tmp_path, symmetric() + ["C9 D1 G2 0.2f"]))
    largest = balance.worst(found)
    assert (largest.first, largest.second) == ("D1-G2", "D2-G1")
    assert largest.delta_ff == pytest.approx(0.2)


@pytest.mark.parametrize("lines, message", [
    (["C0 G1 VSS"], "too few fields"),
    (["C0 G1 VSS one"], "not a number"),
    (["C0 G1 VSS 1.0meg"], "not a number"),
    (["R0 G1 VSS 10"], "no capacitors"),
    (["C0 G1 VSS 1f", "C1 D1 S 1f", "C2 D2 S 1f"], "net G2"),
])
def test_garbled_netlists_fail(tmp_path, lines, message):
    with pytest.raises(balance.BalanceError, match=message):
        balance.judge(netlist(tmp_path, lines))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="not found"):
        balance.judge(tmp_path / "absent.spice")


@pytest.mark.parametrize("g2, listed, code", [
    ("1.0f", False, 0),
    ("1.2f", False, 1),
    ("1.2f", True, 0),
    ("1.0f", True, 1),
])
def test_listed_miss(tmp_path, capsys, g2, listed, code):
    path = netlist(tmp_path, symmetric(g2=g2))
    pending = tmp_path / "pending"
    pending.write_text("kotta:miss:balance_pair  a case\n" if listed else "# nothing open\n")
    assert cli.main(["balance", "--cell", "pair", "--sizes", str(CASES / "balance_pair.toml"), "--netlist", str(path),
                     "--pending", str(pending)]) == code


def test_missing_pending_list_fails(tmp_path, capsys):
    path = netlist(tmp_path, symmetric())
    assert cli.main(["balance", "--cell", "pair", "--sizes", str(CASES / "balance_pair.toml"), "--netlist", str(path),
                     "--pending", str(tmp_path / "none")]) == 1
    assert "pending list not found" in capsys.readouterr().err


def test_hand_sums_with_the_larger_suffixes():
    found = balance.couplings(CASES / "balance_suffixes.spice")
    totals = {}
    for difference in balance.differences(found):
        if difference.first in balance.HALVES:
            totals.update({difference.first: difference.first_ff, difference.second: difference.second_ff})
    assert totals == pytest.approx({"D1": 3.0, "D2": 3.0, "G1": 2.5, "G2": 2.52})
