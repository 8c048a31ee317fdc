import math
from pathlib import Path

import numpy as np
import pytest

from kotta_sizer import gmid, spice
from kotta_sizer.fit import GRID_L

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
SMALL = ROOT / "tests" / "cases" / "gmid_small.csv"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# square-law inputs from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice,
# bin 20 of nshort_model and pshort_model, the one holding W = 4 um, L = 1 um
EPSILON_OX = 3.9 * 8.854e-12
NFET_U0 = 0.033817816925289
NFET_TOXE = 4.148e-9
PFET_U0 = 6.111550817111351e-3
PFET_TOXE = 4.23e-9


def small_variant(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "variant.csv"
    path.write_text(text.replace(old, new))
    return path


def square_law_id_w(u0, toxe, l_um, gm_id):
    mu_cox = u0 * EPSILON_OX / toxe
    return 2 * mu_cox / (l_um * 1e-6 * gm_id**2) * 1e-6


# corners

def test_corners_come_from_the_limits_file():
    assert [(corner.name, corner.process, corner.temp, corner.vdd) for corner in gmid.corners(LIMITS)] == [
        ("tt", "tt", 27, 1.8),
        ("ss_hot", "ss", 85, 1.8),
        ("ff_cold", "ff", -40, 1.8),
    ]


@pytest.mark.parametrize("entry", [
    'name = "tt"\nvdd = 1.8\ntemp = 27',
    'name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = "warm"',
    'name = "tt"\nprocess = 7\nvdd = 1.8\ntemp = 27',
])
def test_garbled_corner_fails(tmp_path, entry):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(gmid.GmidError, match="corner"):
        gmid.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no limits file"):
        gmid.corners(tmp_path / "absent.toml")


# decks and sweep filter

def test_pfet_deck_is_mirrored_at_the_corner():
    corner = gmid.corners(LIMITS)[1]
    deck = gmid.deck(PFET, corner)
    assert (deck.name, deck.section, deck.temp) == ("pfet_01v8_ss_hot", "ss", 85)
    assert "vdd s 0 1.8" in deck.body and "vsd s d 0.9" in deck.body
    assert "dc vsg 0 1.8 0.02" in deck.body
    for index, length in enumerate(GRID_L):
        assert f"xp{index + 1} d g s s {PFET} w=4 l={length:g} nf=1" in deck.body


def test_filter_starts_at_the_peak_and_skips_bumps():
    gm_id = np.array([20.0, 25.0, 28.0, 27.0, 20.0, 21.0, 19.0, 19.0, 10.0, np.nan, 5.0])
    assert gmid.usable(gm_id) == [2, 3, 4, 6, 8, 10]


# table loading

@pytest.mark.parametrize("old, new, message", [
    ("1e-06,30", "1e-O6,30", "not a number"),
    (",ft_hz", ",ft", "no column ft_hz"),
    ("tt,tt,27,0.5,0.6,10", "tt,tt,27,0.5,0.6", "fields"),
])
def test_bad_table_fails(tmp_path, old, new, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.Table.load(small_variant(tmp_path, old, new))


def test_empty_or_missing_table_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("".join(SMALL.read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(gmid.GmidError, match="no rows"):
        gmid.Table.load(path)
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.Table.load(tmp_path / "absent.csv")


# lookup on the hand table

def test_lookup_at_a_table_point():
    found = gmid.Table.load(SMALL).lookup("tt", 0.5, 10)
    assert found == pytest.approx({"id_w": 1e-6, "gm_gds": 30, "cgg_w": 1.5e-15, "ft_hz": 1e9}, rel=1e-12)


def test_lookup_between_points_by_hand():
    table = gmid.Table.load(SMALL)

    # along gm/ID at L = 2 um, three quarters of the way from 4 to 12
    found = table.lookup("tt", 2, 10)
    assert found["id_w"] == pytest.approx(2.5e-7 * 10**0.25)
    assert found["gm_gds"] == pytest.approx(110)
    assert 2.5e-7 < found["id_w"] < 2.5e-6 and 6e-15 < found["cgg_w"] < 8e-15

    # L = 1 um lies halfway between 0.5 and 2 um in log L
    found = table.lookup("tt", 1, 10)
    assert found["id_w"] == pytest.approx(math.sqrt(1e-6 * 2.5e-7 * 10**0.25))
    assert found["gm_gds"] == pytest.approx((30 + 110) / 2)


@pytest.mark.parametrize("l_um, gm_id, message", [
    (0.499, 10, "outside"),
    (2.001, 10, "outside"),
    (0.5, 4.99, "outside the 5 to 20"),
    (0.5, 20.01, "outside the 5 to 20"),
    (2, 3.99, "outside the 4 to 22"),
    (2, 22.01, "outside the 4 to 22"),
    (1, 4.5, "L = 0.5 um"),
    (1, 21, "L = 0.5 um"),
])
def test_lookup_never_extrapolates(l_um, gm_id, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.Table.load(SMALL).lookup("tt", l_um, gm_id)


def test_unknown_corner_fails():
    with pytest.raises(gmid.GmidError, match="no corner 'ss_hot'"):
        gmid.Table.load(SMALL).lookup("ss_hot", 1, 10)


# committed tables

def test_committed_tables_are_current(tmp_path):
    written = gmid.write_tables(tmp_path / "data", tmp_path / "work", LIMITS)
    for path in written:
        assert path.read_bytes() == (gmid.DATA / path.name).read_bytes()


@pytest.mark.parametrize("device", [NFET, PFET])
def test_committed_table_covers_every_corner_and_length(device):
    table = gmid.load_device(device)
    assert table.corners() == ["tt", "ss_hot", "ff_cold"]
    for corner in table.corners():
        assert table.lengths(corner) == list(GRID_L)
        with pytest.raises(gmid.GmidError, match="outside"):
            table.lookup(corner, 0.49, 10)
        with pytest.raises(gmid.GmidError, match="outside"):
            table.lookup(corner, 4.01, 10)


def test_committed_table_lookup_at_a_row():
    path = gmid.DATA / "gmid_nfet_01v8.csv"
    row = next(line for line in path.read_text().splitlines() if line.startswith("tt,tt,27,1,0.7,"))
    gm_id, id_w, gm_gds, cgg_w, ft_hz = (float(word) for word in row.split(",")[5:])
    found = gmid.load_device(NFET).lookup("tt", 1, gm_id)
    assert found == pytest.approx({"id_w": id_w, "gm_gds": gm_gds, "cgg_w": cgg_w, "ft_hz": ft_hz}, rel=1e-9)


def test_device_name_needs_the_kit_prefix():
    with pytest.raises(gmid.GmidError, match="not a sky130_fd_pr__ device"):
        gmid.load_device("nfet_01v8")


# checks against a second simulation and the square law

def test_operating_point_gm_matches_a_finite_difference(tmp_path):
    inner = f"@m.xn1.m{NFET}"
    body = "\n".join([
        "vds d 0 0.9",
        "vgs g 0 0.7",
        f"xn1 d g 0 0 {NFET} w=4 l=1 nf=1",
        ".control",
        "op",
        f"let gm_op = {inner}[gm]",
        f"let id_op = {inner}[id]",
        "print gm_op id_op",
        "dc vgs 0.695 0.705 0.01",
        "let id_low = -i(vds)[0]",
        "let id_high = -i(vds)[1]",
        "let vg_low = v(g)[0]",
        "let vg_high = v(g)[1]",
        "print id_low id_high vg_low vg_high",
        ".endc",
    ])
    names = ("gm_op", "id_op", "id_low", "id_high", "vg_low", "vg_high")
    deck = spice.Deck("gm_check", "nfet gm against a 10 mV difference", "tt", body, names, temp=27)
    found = spice.run([deck], tmp_path)["gm_check"]

    assert found["vg_high"] - found["vg_low"] == pytest.approx(0.01)
    difference = (found["id_high"] - found["id_low"]) / (found["vg_high"] - found["vg_low"])
    assert difference == pytest.approx(found["gm_op"], rel=0.02)

    table = gmid.load_device(NFET)
    assert table.lookup("tt", 1, found["gm_op"] / found["id_op"])["id_w"] == pytest.approx(
        found["id_op"] / 4, rel=1e-3)


def test_square_law_at_gm_id_of_ten():
    nfet = gmid.load_device(NFET).lookup("tt", 1, 10)["id_w"]
    pfet = gmid.load_device(PFET).lookup("tt", 1, 10)["id_w"]

    # the square law ignores the slope factor and mobility loss, so it only has to land within 1.5x
    assert 1 / 1.5 < nfet / square_law_id_w(NFET_U0, NFET_TOXE, 1, 10) < 1.5
    assert 1 / 1.5 < pfet / square_law_id_w(PFET_U0, PFET_TOXE, 1, 10) < 1.5
    assert nfet > 2.5 * pfet


# table header

HEADER_CORNERS = {corner.name: corner for corner in gmid.corners(LIMITS)}
HEADER_CORNERS["tt_hot"] = gmid.Corner("tt_hot", "tt", 85, 1.8)


@pytest.mark.parametrize("names, listed", [
    (["tt"], "tt"),
    (["tt", "tt_hot"], "tt"),
    (["tt", "ss_hot"], "tt and ss"),
    (["tt", "ss_hot", "ff_cold"], "tt, ss and ff"),
    (["ff_cold", "tt_hot", "ss_hot", "tt"], "ff, tt and ss"),
])
def test_header_names_each_process_once(names, listed):
    text = gmid.header(NFET, [HEADER_CORNERS[name] for name in names])
    assert f"from the kit's {listed} sections at the specification's corner temperatures;" in text
