from pathlib import Path

import pytest

from kotta_sizer import az_rise, testbench

ROOT = Path(__file__).resolve().parents[1]
NETLIST = (ROOT / testbench.SLICE_NETLISTS[0]).read_text()
DECK = (ROOT / az_rise.BENCH).read_text()


def subcircuit(text):
    return text.splitlines()


# the study's slice

def test_each_switch_gate_moves_to_its_own_port():
    lines = subcircuit(az_rise.study_slice(NETLIST))
    assert lines[0].split()[:2] == [".subckt", "az_study"] and lines[0].split()[-4:] == ["AZN", "AZP", "AZW", "AZWB"]
    gates = {line.split()[0]: line.split()[2] for line in lines if line.split() and line.split()[0] in az_rise.SWITCHES}
    assert gates == {"XMS1": "AZN", "XMS2": "AZN", "XMS1P": "AZP", "XMS2P": "AZP"}
    assert lines[-1] == ".ends" and all(weak in lines for weak in az_rise.WEAK)


def test_the_rest_of_the_slice_is_kept():
    drawn = NETLIST.splitlines()
    start = next(i for i, line in enumerate(drawn) if line.startswith(".subckt comparator_slice "))
    end = next(i for i in range(start, len(drawn)) if drawn[i].startswith(".ends"))
    kept = [line for line in drawn[start + 1:end] if line.split()[0] not in az_rise.SWITCHES]
    studied = subcircuit(az_rise.study_slice(NETLIST))
    assert [line for line in studied[1:] if line in kept] == kept


def test_a_slice_without_a_switch_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XMS2P "))
    with pytest.raises(az_rise.AzRiseError, match="no auto-zero switch XMS2P"):
        az_rise.study_slice(text)


def test_a_switch_on_another_gate_fails():
    with pytest.raises(az_rise.AzRiseError, match="XMS1 has its gate on RST, not on AZ"):
        az_rise.study_slice(NETLIST.replace("XMS1 G1 AZ Y1", "XMS1 G1 RST Y1"))


def test_a_netlist_without_the_slice_fails():
    with pytest.raises(az_rise.AzRiseError, match="no subcircuit comparator_slice"):
        az_rise.study_slice(".subckt other A B\n.ends\n")


# the deck of each variant

def test_the_drawn_variant_holds_the_slice_itself():
    text = az_rise.deck_text(DECK, az_rise.VARIANTS[0], NETLIST)
    assert az_rise.DRAWN in text and "az_study" not in text and az_rise.SLICE_LINE not in text


@pytest.mark.parametrize("variant", az_rise.VARIANTS[1:], ids=lambda variant: variant.name)
def test_each_attempt_sets_its_parameters(variant):
    text = az_rise.deck_text(DECK, variant, NETLIST)
    assert az_rise.STUDIED in text and ".subckt az_study " in text
    for name, value in variant.params.items():
        assert f"\n.param {name} = {value}\n" in text


def test_an_unknown_parameter_fails():
    variant = az_rise.Variant("odd", "a variant", {"nokit": "1"})
    with pytest.raises(az_rise.AzRiseError, match="no .param nokit"):
        az_rise.deck_text(DECK, variant, NETLIST)


def test_a_deck_without_the_slice_line_fails():
    with pytest.raises(az_rise.AzRiseError, match="no {{slice}} line"):
        az_rise.deck_text(DECK.replace(az_rise.SLICE_LINE, ""), az_rise.VARIANTS[0], NETLIST)


# the even draw by hand

def test_even_draw_by_hand():
    # 206 fF times 0.7 V is 144.2 fC, 0.1442 uA over 1 us, and 3.9 mV through 27.1 kOhm
    assert az_rise.even_draw_mv(206e-15, 0.7, 27.1) == pytest.approx(3.9078, rel=1e-4)
    assert az_rise.even_draw_mv(206e-15, 0.7, 27.1, phase_s=2e-6) == pytest.approx(3.9078 / 2, rel=1e-4)


# the worst of a variant and the row's limit

def results(both, below):
    found = {}
    for corner in az_rise.CORNERS:
        found[f"drawn_{corner}"] = {"kick_both_mv": 1.0, "kick_below_mv": 1.0, "kick_above_mv": 1.0}
    found["drawn_ss_hot"] = {"kick_both_mv": both, "kick_below_mv": below, "kick_above_mv": 1.0}
    return found


@pytest.mark.parametrize("both, below, start", [(9.0, 7.0, "both"), (7.0, 9.0, "below")])
def test_the_worst_is_taken_in_either_order(both, below, start):
    assert az_rise.worst(results(both, below), "drawn") == (9.0, "ss_hot", start)


def test_a_kick_just_past_the_row_misses():
    assert az_rise.verdict(5.0, 5.0) == "meets"
    assert az_rise.verdict(5.001, 5.0) == "misses"


def test_the_kick_row_is_read_from_the_specification():
    assert az_rise.kick_limit(ROOT / testbench.LIMITS) == 5.0


def test_a_specification_without_the_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "delay"\nmax = 200\n')
    with pytest.raises(az_rise.AzRiseError, match="no maximum for the kickback row"):
        az_rise.kick_limit(path)
    path.write_text("[[spec]\n")
    with pytest.raises(az_rise.AzRiseError, match="not readable"):
        az_rise.kick_limit(path)
    with pytest.raises(az_rise.AzRiseError, match="not found"):
        az_rise.kick_limit(tmp_path / "none.toml")
