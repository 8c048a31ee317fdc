import math
from pathlib import Path

import numpy as np
import pytest

from kotta_sizer import fit, gmid, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
SMALL = ROOT / "tests" / "cases" / "gmid_small.csv"
BODY_OP = ROOT / "tests" / "cases" / "gmid_body_op.spice"
JUNCTION_OP = ROOT / "tests" / "cases" / "gmid_junction_op.spice"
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


def switch_variant(tmp_path, old, new):
    text = (gmid.DATA / "switch_nfet_01v8.csv").read_text()
    assert old in text
    path = tmp_path / "switch.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def body_variant(tmp_path, swaps):
    text = (gmid.DATA / "body_nfet_01v8.csv").read_text()
    for old, new in swaps:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "body.csv"
    path.write_text(text)
    return path


def row_of(path, prefix):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    row = next(line for line in lines if line.startswith(prefix))
    return {name: float(word) for name, word in zip(lines[0].split(","), row.split(",")) if name not in
            ("corner", "process")}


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
    deck = gmid.deck(PFET, corner, 0.42)
    assert (deck.name, deck.section, deck.temp) == ("pfet_01v8_ss_hot_w0.42", "ss", 85)
    assert "vdd s 0 1.8" in deck.body and "vsd s d 0.9" in deck.body
    assert "dc vsg 0 1.8 0.02" in deck.body
    for index, length in enumerate(gmid.GRID_L):
        assert (f"xp{index + 1} d g s s {PFET} w=0.42 l={length:g} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 "
                f"nrd=0.690476 nrs=0.690476") in deck.body


def test_sweep_devices_carry_the_schematic_diffusions():
    assert gmid.diffusion(0.42) == "ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476"
    assert gmid.diffusion(1) == "ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29"
    assert gmid.diffusion(4) == "ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725"
    deck = gmid.deck(NFET, gmid.corners(LIMITS)[0], 4)
    assert f"xn9 d g 0 0 {NFET} w=4 l=20 nf=1 {gmid.diffusion(4)}" in deck.body
    assert f"@m.xn9.m{NFET}[capbd]" in deck.body


def test_body_decks_bias_the_bulk_against_the_source():
    corner = gmid.corners(LIMITS)[0]
    nfet, pfet = gmid.body_deck(NFET, corner), gmid.body_deck(PFET, corner)
    assert (nfet.name, pfet.name) == ("body_nfet_01v8_tt", "body_pfet_01v8_tt")
    assert "vsb 0 b 0" in nfet.body and "vgs g 0 0.9" in nfet.body and "vds d 0 0.9" in nfet.body
    assert "vsb b s 0" in pfet.body and "vsg s g 0.9" in pfet.body and "vsd s d 0.9" in pfet.body
    for deck in (nfet, pfet):
        assert "dc vsb 0 1.2 0.05" in deck.body
    grid = [(width, length) for width in gmid.GRID_W for length in gmid.GRID_L]
    assert len(grid) == 36
    for index, (width, length) in enumerate(grid):
        assert f"xn{index + 1} d g 0 b {NFET} w={width:g} l={length:g} nf=1" in nfet.body
        assert f"xp{index + 1} d g s b {PFET} w={width:g} l={length:g} nf=1" in pfet.body


def test_switch_decks_hold_the_gate_on():
    corner = gmid.corners(LIMITS)[2]
    nfet, pfet = gmid.switch_deck(NFET, corner), gmid.switch_deck(PFET, corner)
    assert (pfet.name, pfet.section, pfet.temp) == ("switch_pfet_01v8_ff_cold", "ff", -40)
    assert "vgate g 0 1.8" in nfet.body and "vdd b 0 1.8" in pfet.body
    for deck in (nfet, pfet):
        assert "dc vlevel 0 1.8 0.02" in deck.body
    for index, length in enumerate(gmid.SWITCH_L):
        assert f"xn{index + 1} x g x 0 {NFET} w=0.42 l={length:g} nf=1" in nfet.body
        assert f"xp{index + 1} x 0 x b {PFET} w=0.42 l={length:g} nf=1" in pfet.body


def test_filter_starts_at_the_peak_and_skips_bumps():
    gm_id = np.array([20.0, 25.0, 28.0, 27.0, 20.0, 21.0, 19.0, 19.0, 10.0, np.nan, 5.0])
    assert gmid.usable(gm_id) == [2, 3, 4, 6, 8, 10]


# table loading

@pytest.mark.parametrize("old, new, message", [
    ("1e-06,30", "1e-O6,30", "not a number"),
    (",ft_hz", ",ft", "no column ft_hz"),
    (",cdb_w,", ",cdb,", "no column cdb_w"),
    ("3.75e-16,5e-16,1e+09", "3.75e-16,0,1e+09", "cdb_w = '0', which is out of range"),
    (",w_um,", ",", "no column w_um"),
    ("tt,tt,27,4,0.5,0.6,10", "tt,tt,27,4,0.5,0.6", "fields"),
    ("tt,tt,27,1,0.5,0.7,", "tt,tt,27,0,0.5,0.7,", "w_um = '0', which is out of range"),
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
    found = gmid.Table.load(SMALL).lookup("tt", 0.5, 10, 4)
    assert found == pytest.approx({"vgs_v": 0.6, "id_w": 1e-6, "gm_gds": 30, "cgg_w": 1.5e-15, "cgs_w": 7.5e-16,
                                   "cgd_w": 3.75e-16, "cdb_w": 5e-16, "ft_hz": 1e9}, rel=1e-12)


def test_lookup_between_points_by_hand():
    table = gmid.Table.load(SMALL)

    # along gm/ID at L = 2 um, three quarters of the way from 4 to 12
    found = table.lookup("tt", 2, 10, 4)
    assert found["id_w"] == pytest.approx(2.5e-7 * 10**0.25)
    assert found["gm_gds"] == pytest.approx(110)
    assert found["vgs_v"] == pytest.approx(0.65)
    assert found["cdb_w"] == pytest.approx(5.05e-16)
    assert 2.5e-7 < found["id_w"] < 2.5e-6 and 6e-15 < found["cgg_w"] < 8e-15

    # L = 1 um lies halfway between 0.5 and 2 um in log L
    found = table.lookup("tt", 1, 10, 4)
    assert found["id_w"] == pytest.approx(math.sqrt(1e-6 * 2.5e-7 * 10**0.25))
    assert found["gm_gds"] == pytest.approx((30 + 110) / 2)
    assert found["vgs_v"] == pytest.approx((0.6 + 0.65) / 2)


def test_at_density_by_hand():
    table = gmid.Table.load(SMALL)

    # at a row, and a decade lower halfway between rows in log ID/W
    assert table.at_density("tt", 0.5, 1e-6, 4) == pytest.approx(
        {"gm_id": 10, **table.lookup("tt", 0.5, 10, 4)}, rel=1e-12)
    found = table.at_density("tt", 0.5, math.sqrt(1e-7 * 1e-6), 4)
    assert (found["gm_id"], found["vgs_v"]) == pytest.approx((15, 0.5))

    # L = 1 um halfway between 0.5 and 2 um, each length read at 1e-6 A/um
    at_long = 12 - 8 * math.log10(4)
    found = table.at_density("tt", 1, 1e-6, 4)
    assert found["id_w"] == pytest.approx(1e-6, rel=1e-12)
    assert found["gm_id"] == pytest.approx((10 + at_long) / 2)
    assert found["vgs_v"] == pytest.approx((0.6 + 0.6 + 0.2 * math.log10(4)) / 2)
    assert table.lookup("tt", 1, found["gm_id"], 4)["id_w"] > 1.1e-6


def test_at_vgs_by_hand():
    table = gmid.Table.load(SMALL)
    found = table.at_vgs("tt", 0.5, 0.5, 4)
    assert found["gm_id"] == pytest.approx(15)
    assert found["id_w"] == pytest.approx(math.sqrt(1e-7 * 1e-6))

    found = table.at_vgs("tt", 1, 0.7, 4)
    assert found["vgs_v"] == pytest.approx(0.7)
    assert found["gm_id"] == pytest.approx((7.5 + 8) / 2)


def test_between_widths_by_hand():
    table = gmid.Table.load(SMALL)

    # W = 2 um lies halfway between 1 and 4 um in log W, at the gm/ID of a row of both
    found = table.lookup("tt", 0.5, 10, 2)
    assert found == pytest.approx({"vgs_v": 0.65, "id_w": math.sqrt(1e-6 * 5e-7), "gm_gds": 30,
                                   "cgg_w": 2.25e-15, "cgs_w": 1.125e-15, "cgd_w": 5.625e-16, "cdb_w": 5.5e-16,
                                   "ft_hz": math.sqrt(1e9 * 5e8)}, rel=1e-12)

    # each width read at 1e-6 A/um, which at W = 1 um lies log10(2) of a decade above the 5e-7 row
    found = table.at_density("tt", 0.5, 1e-6, 2)
    narrow = math.log10(2)
    assert found["id_w"] == pytest.approx(1e-6, rel=1e-12)
    assert found["gm_id"] == pytest.approx((10 + 10 - 5 * narrow) / 2)
    assert found["vgs_v"] == pytest.approx((0.6 + 0.7 + 0.2 * narrow) / 2)

    found = table.at_vgs("tt", 0.5, 0.7, 2)
    assert found["vgs_v"] == pytest.approx(0.7)
    assert found["gm_id"] == pytest.approx((7.5 + 10) / 2)
    assert found["id_w"] == pytest.approx(math.sqrt(math.sqrt(1e-6 * 1e-5) * 5e-7))

    # W and L both between grid points
    corners = [table.lookup("tt", length, 10, width)["vgs_v"] for width in (1, 4) for length in (0.5, 2)]
    assert table.lookup("tt", 1, 10, 2)["vgs_v"] == pytest.approx(sum(corners) / 4)


@pytest.mark.parametrize("w_um, message", [
    (0.99, "W = 0.99 um per finger is outside the 1 to 4 um of corner tt$"),
    (4.01, "W = 4.01 um per finger is outside the 1 to 4 um of corner tt; draw the device as fingers of at most 4 um"),
    (0, "outside the 1 to 4 um"),
    (math.inf, "W = inf is not a finite number"),
])
def test_width_outside_the_hand_table_fails(w_um, message):
    table = gmid.Table.load(SMALL)
    with pytest.raises(gmid.GmidError, match=message):
        table.lookup("tt", 1, 10, w_um)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_density("tt", 1, 1e-6, w_um)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_vgs("tt", 1, 0.6, w_um)


def test_hand_table_has_no_body_effect():
    table = gmid.Table.load(SMALL)
    assert table.lookup("tt", 1, 10, 4, vsb_v=0) == table.lookup("tt", 1, 10, 4)
    with pytest.raises(gmid.GmidError, match="loaded without a body-effect table, so VSB = 0.3 V cannot be read"):
        table.lookup("tt", 1, 10, 4, vsb_v=0.3)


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
        gmid.Table.load(SMALL).lookup("tt", l_um, gm_id, 4)


@pytest.mark.parametrize("l_um, id_w, message", [
    (0.5, 2e-5, "ID/W = 2e-05 A/um is outside the 1e-07 to 1e-05 A/um covered at tt, W = 4 um, L = 0.5 um"),
    (0.5, 5e-8, "ID/W = 5e-08 A/um is outside the 1e-07"),
    (0.5, 0, "ID/W = 0 A/um is outside"),
    (1, 5e-6, "2.5e-08 to 2.5e-06 A/um covered at tt, W = 4 um, L = 2 um, above the asked L = 1 um"),
    (1, math.nan, "id_w = nan is not a finite number"),
])
def test_density_outside_the_table_fails(l_um, id_w, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.Table.load(SMALL).at_density("tt", l_um, id_w, 4)


@pytest.mark.parametrize("l_um, vgs_v, message", [
    (0.5, 0.9, "VGS = 0.9 V is outside the 0.4 to 0.8 V covered at tt, W = 4 um, L = 0.5 um"),
    (2, 0.3, "VGS = 0.3 V is outside the 0.4 to 0.8 V covered at tt, W = 4 um, L = 2 um"),
    (1, -0.1, "below the asked L = 1 um"),
])
def test_vgs_outside_the_table_fails(l_um, vgs_v, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.Table.load(SMALL).at_vgs("tt", l_um, vgs_v, 4)


@pytest.mark.parametrize("name, new", [("id_w", "0.6,10,1e-08"), ("vgs_v", "0.3,10,1e-06")])
def test_table_with_a_figure_out_of_order_fails(tmp_path, name, new):
    old = "0.6,10,1e-06"
    with pytest.raises(gmid.GmidError, match=f"tt, W = 4 um, L = 0.5 um has {name} not rising"):
        gmid.Table.load(small_variant(tmp_path, old, new))


def test_unknown_corner_fails():
    with pytest.raises(gmid.GmidError, match="no corner 'ss_hot'"):
        gmid.Table.load(SMALL).lookup("ss_hot", 1, 10, 4)


# committed tables; make check-generated writes them again and fails on a difference

def test_grid_is_the_tables_own():
    assert gmid.GRID_L == (0.15, 0.25, 0.5, 1, 2, 4, 8, 16, 20)
    assert gmid.GRID_W == (0.42, 1, 4, 8)
    assert fit.GRID_L == (0.5, 1, 2, 4)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_committed_table_covers_every_corner_and_length(device):
    table = gmid.load_device(device)
    assert table.corners() == ["tt", "ss_hot", "ff_cold"]
    for corner in table.corners():
        assert table.widths(corner) == list(gmid.GRID_W)
        assert table.lengths(corner) == list(gmid.GRID_L)
        for width in gmid.GRID_W:
            for length in (0.15, 16):
                assert table.lookup(corner, length, 10, width)["id_w"] > 0
                assert table.at_density(corner, length, 1e-7, width)["gm_id"] > 0
                assert table.at_vgs(corner, length, 1.2, width)["id_w"] > 0
                assert table.at_density(corner, length, 1e-7, width, vsb_v=1.2)["vgs_v"] > 0


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("l_um", [0.1, 0.149, 20.01, 40])
def test_committed_table_fails_outside_its_lengths(device, l_um):
    table = gmid.load_device(device)
    message = f"L = {l_um:g} um is outside the 0.15 to 20 um of corner tt"
    with pytest.raises(gmid.GmidError, match=message):
        table.lookup("tt", l_um, 10, 4)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_density("tt", l_um, 1e-7, 1)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_vgs("tt", l_um, 0.8, 0.42)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_vgs("tt", l_um, 0.8, 0.42, vsb_v=0.5)


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("w_um, message", [
    (0.3, "W = 0.3 um per finger is outside the 0.42 to 8 um of corner tt$"),
    (0.419, "W = 0.419 um per finger is outside the 0.42 to 8 um of corner tt$"),
    (8.01, "W = 8.01 um per finger is outside the 0.42 to 8 um of corner tt; draw the device as fingers of at most 8"),
    (16, "W = 16 um per finger is outside the 0.42 to 8 um of corner tt; draw the device as fingers of at most 8 um"),
])
def test_committed_table_fails_outside_its_widths(device, w_um, message):
    table = gmid.load_device(device)
    with pytest.raises(gmid.GmidError, match=message):
        table.lookup("tt", 1, 10, w_um)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_density("tt", 1, 1e-7, w_um)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_vgs("tt", 1, 0.8, w_um)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_density("tt", 1, 1e-7, w_um, vsb_v=0.5)


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("lower, upper", [(0.15, 0.25), (0.5, 1), (4, 8), (8, 16)])
def test_committed_table_between_two_lengths(device, corner, lower, upper):
    table = gmid.load_device(device)
    middle = math.sqrt(lower * upper)

    def between(name, read):
        ends = sorted(read(length)[name] for length in (lower, upper))
        assert ends[0] <= read(middle)[name] <= ends[1]

    between("id_w", lambda length: table.lookup(corner, length, 10, 4))
    between("vgs_v", lambda length: table.lookup(corner, length, 10, 4))
    between("gm_id", lambda length: table.at_density(corner, length, 1e-7, 4))
    between("vgs_v", lambda length: table.at_density(corner, length, 1e-7, 4))
    between("vgs_v", lambda length: table.at_density(corner, length, 1e-7, 4, vsb_v=0.7))
    between("id_w", lambda length: table.at_vgs(corner, length, 1.2, 4))
    between("gm_gds", lambda length: table.at_vgs(corner, length, 1.2, 4))
    assert table.at_density(corner, middle, 1e-7, 4)["id_w"] == pytest.approx(1e-7, rel=1e-9)
    assert table.at_vgs(corner, middle, 1.2, 4)["vgs_v"] == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("lower, upper", [(0.42, 1), (1, 4)])
@pytest.mark.parametrize("l_um", [0.15, 1, 3])
def test_committed_table_between_two_widths(device, corner, lower, upper, l_um):
    table = gmid.load_device(device)
    middle = math.sqrt(lower * upper)

    def between(name, read):
        ends = sorted(read(width)[name] for width in (lower, upper))
        assert ends[0] <= read(middle)[name] <= ends[1]

    between("id_w", lambda width: table.lookup(corner, l_um, 10, width))
    between("vgs_v", lambda width: table.lookup(corner, l_um, 10, width))
    between("cgg_w", lambda width: table.lookup(corner, l_um, 10, width))
    between("gm_id", lambda width: table.at_density(corner, l_um, 1e-7, width))
    between("vgs_v", lambda width: table.at_density(corner, l_um, 1e-7, width))
    between("vgs_v", lambda width: table.at_density(corner, l_um, 1e-7, width, vsb_v=0.7))
    between("id_w", lambda width: table.at_vgs(corner, l_um, 1.2, width))
    between("gm_gds", lambda width: table.at_vgs(corner, l_um, 1.2, width))
    assert table.at_density(corner, l_um, 1e-7, middle)["id_w"] == pytest.approx(1e-7, rel=1e-9)
    assert table.at_vgs(corner, l_um, 1.2, middle, vsb_v=0.7)["vgs_v"] == pytest.approx(1.2, rel=1e-9)


def test_committed_table_lookup_at_a_row():
    table = gmid.load_device(NFET)
    for width in gmid.GRID_W:
        row = row_of(gmid.DATA / "gmid_nfet_01v8.csv", f"tt,tt,27,{width:g},1,0.7,")
        figures = {name: row[name] for name in ("vgs_v",) + gmid.FIGURES}
        assert table.lookup("tt", 1, row["gm_id"], width) == pytest.approx(figures, rel=1e-9)
        assert table.at_density("tt", 1, row["id_w"], width) == pytest.approx({"gm_id": row["gm_id"], **figures},
                                                                              rel=1e-9)
        assert table.at_vgs("tt", 1, 0.7, width) == pytest.approx({"gm_id": row["gm_id"], **figures}, rel=1e-9)
        assert 0 < row["cgd_w"] < row["cgg_w"] / 4


def test_device_name_needs_the_kit_prefix():
    with pytest.raises(gmid.GmidError, match="not a sky130_fd_pr__ device"):
        gmid.load_device("nfet_01v8")


# checks against a second simulation and the square law

def test_operating_point_gm_matches_a_finite_difference(tmp_path):
    inner = f"@m.xn1.m{NFET}"
    body = "\n".join([
        "vds d 0 0.9",
        "vgs g 0 0.7",
        f"xn1 d g 0 0 {NFET} w=4 l=1 nf=1 {gmid.diffusion(4)}",
        ".control",
        "op",
        f"let gm_op = {inner}[gm]",
        f"let id_op = {inner}[id]",
        f"let cgdo_op = {inner}[cgdo]",
        f"let cgs_op = abs({inner}[cgs])",
        f"let cgso_op = {inner}[cgso]",
        f"let cgg_op = {inner}[cgg]",
        "print gm_op id_op cgdo_op cgs_op cgso_op cgg_op",
        "dc vgs 0.695 0.705 0.01",
        "let id_low = -i(vds)[0]",
        "let id_high = -i(vds)[1]",
        "let vg_low = v(g)[0]",
        "let vg_high = v(g)[1]",
        "print id_low id_high vg_low vg_high",
        ".endc",
    ])
    names = ("gm_op", "id_op", "cgdo_op", "cgs_op", "cgso_op", "cgg_op", "id_low", "id_high", "vg_low", "vg_high")
    deck = spice.Deck("gm_check", "nfet gm against a 10 mV difference", "tt", body, names, temp=27)
    found = spice.run([deck], tmp_path)["gm_check"]

    assert found["vg_high"] - found["vg_low"] == pytest.approx(0.01)
    difference = (found["id_high"] - found["id_low"]) / (found["vg_high"] - found["vg_low"])
    assert difference == pytest.approx(found["gm_op"], rel=0.02)

    point = gmid.load_device(NFET).lookup("tt", 1, found["gm_op"] / found["id_op"], 4)
    assert point["id_w"] == pytest.approx(found["id_op"] / 4, rel=1e-3)
    assert point["vgs_v"] == pytest.approx(0.7, abs=1e-3)
    assert point["cgd_w"] == pytest.approx(found["cgdo_op"] / 4, rel=1e-5)
    assert point["cgs_w"] == pytest.approx((found["cgs_op"] + found["cgso_op"]) / 4, rel=2e-3)
    # in saturation the channel's charge follows the source, not the drain, and the bulk takes the rest
    assert point["cgd_w"] < point["cgs_w"] < found["cgg_op"] / 4 + point["cgd_w"]


def test_square_law_at_gm_id_of_ten():
    nfet = gmid.load_device(NFET).lookup("tt", 1, 10, 4)["id_w"]
    pfet = gmid.load_device(PFET).lookup("tt", 1, 10, 4)["id_w"]

    # the square law ignores the slope factor and mobility loss, so it only has to land within 1.5x
    assert 1 / 1.5 < nfet / square_law_id_w(NFET_U0, NFET_TOXE, 1, 10) < 1.5
    assert 1 / 1.5 < pfet / square_law_id_w(PFET_U0, PFET_TOXE, 1, 10) < 1.5
    assert nfet > 2.5 * pfet


# body effect

@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("width, length, vsb", [(4, 1, 1), (0.42, 16, 0.35), (1, 0.15, 1.2)])
def test_body_bias_raises_vgs_by_the_threshold_shift(device, width, length, vsb):
    path = gmid.DATA / f"body_{gmid.short(device)}.csv"
    zero = row_of(path, f"tt,tt,27,{width:g},{length:g},0,")["vth_v"]
    biased = row_of(path, f"tt,tt,27,{width:g},{length:g},{vsb:g},")["vth_v"]
    assert 0.05 < biased - zero < 0.4
    table = gmid.load_device(device)

    plain, found = table.lookup("tt", length, 8, width), table.lookup("tt", length, 8, width, vsb_v=vsb)
    assert found == pytest.approx({**plain, "vgs_v": plain["vgs_v"] + biased - zero}, rel=1e-9)

    plain, found = table.at_density("tt", length, 1e-7, width), table.at_density("tt", length, 1e-7, width, vsb)
    assert found == pytest.approx({**plain, "vgs_v": plain["vgs_v"] + biased - zero}, rel=1e-9)

    # at_vgs reads the curve at VGS less the shift and hands back the asked VGS
    plain, found = table.at_vgs("tt", length, 1.2 - (biased - zero), width), table.at_vgs("tt", length, 1.2, width, vsb)
    assert found == pytest.approx({**plain, "vgs_v": 1.2}, rel=1e-9)


def test_body_shift_between_rows_and_widths():
    path = gmid.DATA / "body_nfet_01v8.csv"
    table = gmid.load_device(NFET)

    def shift(width, vsb):
        rows = [row_of(path, f"tt,tt,27,{width:g},1,{level:g},") for level in (0, vsb)]
        return rows[1]["vth_v"] - rows[0]["vth_v"]

    assert table.shift("tt", 4, 1, 0.325) == pytest.approx((shift(4, 0.3) + shift(4, 0.35)) / 2, rel=1e-9)
    assert table.shift("tt", 2, 1, 0.3) == pytest.approx((shift(1, 0.3) + shift(4, 0.3)) / 2, rel=1e-9)
    assert table.shift("tt", 2, 1, 0) == 0


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("vsb, message", [
    (-0.01, "VSB = -0.01 V is outside the 0 to 1.2 V covered at tt, W = 4 um, L = 1 um"),
    (1.21, "VSB = 1.21 V is outside the 0 to 1.2 V covered at tt, W = 4 um, L = 1 um"),
    (math.nan, "vsb = nan is not a finite number"),
])
def test_body_bias_outside_the_table_fails(device, vsb, message):
    table = gmid.load_device(device)
    with pytest.raises(gmid.GmidError, match=message):
        table.lookup("tt", 1, 10, 4, vsb_v=vsb)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_density("tt", 1, 1e-7, 4, vsb_v=vsb)
    with pytest.raises(gmid.GmidError, match=message):
        table.at_vgs("tt", 1, 1.2, 4, vsb_v=vsb)


def test_vgs_below_the_threshold_shift_fails():
    with pytest.raises(gmid.GmidError, match=r"VGS less its 199 mV threshold shift = -0.098955 V is outside the 0 to "
                                             r"1.8 V covered at tt, W = 4 um, L = 1 um"):
        gmid.load_device(NFET).at_vgs("tt", 1, 0.1, 4, vsb_v=1.0)


def test_missing_body_table_fails(tmp_path, monkeypatch):
    (tmp_path / "gmid_nfet_01v8.csv").write_bytes((gmid.DATA / "gmid_nfet_01v8.csv").read_bytes())
    monkeypatch.setattr(gmid, "DATA", tmp_path)
    with pytest.raises(gmid.GmidError, match="no body-effect table at .*body_nfet_01v8.csv"):
        gmid.load_device(NFET)


@pytest.mark.parametrize("swaps, message", [
    ([("tt,tt,27,4,1,0.05,", "tt,tt,27,4,1,0.O5,")], r"has vsb_v = '0.O5', which is not a number"),
    ([("tt,tt,27,4,1,0.05,", "tt,tt,27,4,1,")], "has 6 fields, not 7"),
    ([(",vth_v", ",vth")], "no column vth_v"),
    ([("tt,tt,27,4,1,0.05,", "tt,tt,27,4,1,0.05,-")], r"has vth_v = '-.*', which is out of range"),
    ([("tt,tt,27,4,1,0,", "tt,tt,27,4,1,0.01,")], "tt, W = 4 um, L = 1 um needs two or more distinct vsb_v points"),
    ([("tt,tt,27,4,1,0.5,", "tt,tt,27,4,1,0.55x,"), ("tt,tt,27,4,1,0.55,", "tt,tt,27,4,1,0.5,"),
      ("tt,tt,27,4,1,0.55x,", "tt,tt,27,4,1,0.55,")], "tt, W = 4 um, L = 1 um has vth_v not rising"),
])
def test_garbled_body_table_fails(tmp_path, swaps, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.Table.load(gmid.DATA / "gmid_nfet_01v8.csv", body_variant(tmp_path, swaps))


def test_body_table_short_of_a_width_fails(tmp_path):
    text = (gmid.DATA / "body_nfet_01v8.csv").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("ff_cold,ff,-40,0.42,")]
    path = tmp_path / "body.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(gmid.GmidError, match="corner ff_cold does not cover the widths and lengths of"):
        gmid.Table.load(gmid.DATA / "gmid_nfet_01v8.csv", path)


# the slice's devices against the tables

def test_narrow_diode_load_matches_the_slice():
    # MN of the load pair, 0.42/16 at 0.51 uA, as the slice's simulation puts it at tt
    point = gmid.load_device(NFET).at_density("tt", 16, 0.51e-6 / 0.42, 0.42)
    assert point["vgs_v"] == pytest.approx(0.981, rel=0.03)
    assert point["gm_id"] * 0.51e-6 == pytest.approx(2.137e-6, rel=0.06)


def test_body_biased_devices_match_one_op(tmp_path):
    names = ("nfet_vgs", "nfet_vds", "pfet_vsg", "pfet_vsd")
    deck = spice.Deck("body_op", "devices under source-bulk bias", "tt", BODY_OP.read_text(), names, temp=27)
    found = spice.run([deck], tmp_path)["body_op"]
    assert found["nfet_vds"] == pytest.approx(0.9, abs=1e-4)
    assert found["pfet_vsd"] == pytest.approx(0.9, abs=1e-4)

    # one unit of the input pair, its source 1.0 V above bulk at the top of the input range
    nfet = gmid.load_device(NFET).at_density("tt", 1, 0.485e-6 / 4, 4, vsb_v=1.0)
    assert nfet["vgs_v"] == pytest.approx(found["nfet_vgs"], rel=0.03)

    # the cascode MC, its source 0.33 V below its bulk at vdd
    pfet = gmid.load_device(PFET).at_density("tt", 0.5, 0.51e-6 / 2, 2, vsb_v=0.33)
    assert pfet["vgs_v"] == pytest.approx(found["pfet_vsg"], rel=0.03)


# drain junction

def test_drain_junction_of_the_latch_devices():
    # capbd of the slice's latch devices at tt as the nodes cross, their drains at 0.1 to 0.2 V
    nfet = gmid.load_device(NFET).lookup("tt", 0.15, 10, 0.42)["cdb_w"] * 0.42
    pfet = gmid.load_device(PFET).lookup("tt", 1, 10, 0.42)["cdb_w"] * 0.42

    # the nfet's drain sits only 0.15 V above its bulk in the slice, against 0.9 V in the table,
    # while the pfet's sits 1.65 V below its bulk at vdd, so the pfet's junction is the one
    # reverse-biased harder in the slice and its table value comes out above the slice's
    assert 0.5 < nfet / 0.279e-15 < 1.0
    assert 1.0 < pfet / 0.178e-15 < 1.5


def test_drain_junction_matches_one_op(tmp_path):
    deck = spice.Deck("junction_op", "pfet drain junction at the tables' drain bias", "tt", JUNCTION_OP.read_text(),
                      ("pfet_id", "pfet_capbd"), temp=27)
    found = spice.run([deck], tmp_path)["junction_op"]
    point = gmid.load_device(PFET).at_vgs("tt", 1, 1.2, 1)
    assert point["cdb_w"] == pytest.approx(found["pfet_capbd"], rel=0.03)
    assert point["id_w"] == pytest.approx(found["pfet_id"], rel=0.03)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_drain_junction_hardly_follows_the_gate(device):
    table = gmid.load_device(device)
    for corner in table.corners():
        for width in gmid.GRID_W:
            for length in (0.15, 1, 16):
                values = [table.lookup(corner, length, gm_id, width)["cdb_w"] for gm_id in (5, 10, 15)]
                assert max(values) < 1.05 * min(values)
                assert 3e-16 < min(values) < 8e-16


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


# switch tables

def test_missing_switch_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no switch table at"):
        gmid.SwitchTable.load(tmp_path / "absent.csv")


@pytest.mark.parametrize("old, new, message", [
    ("tt,tt,27,0.15,0.02,", "tt,tt,27,0.15,0.O2,", r"row 3 has level_v = '0.O2', which is not a number"),
    ("tt,tt,27,0.15,0.02,", "tt,tt,27,0.15,", "row 3 has 6 fields, not 7"),
    ("tt,tt,27,0.15,0.02,", "tt,tt,27,0.15,0.02,-", "row 3 has g_w = '-.*', which is out of range"),
    (",g_w,", ",g,", "no column g_w"),
])
def test_garbled_switch_table_fails(tmp_path, old, new, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.SwitchTable.load(switch_variant(tmp_path, old, new))


@pytest.mark.parametrize("device", [NFET, PFET])
def test_committed_switch_table_covers_every_corner(device):
    table = gmid.load_switch(device)
    assert table.corners() == ["tt", "ss_hot", "ff_cold"]
    for corner in table.corners():
        assert table.lengths(corner) == list(gmid.SWITCH_L)
        for level in (0, 0.9, 1.8):
            found = table.g_on(corner, 0.15, level)
            assert found["g_w"] > 0 and 1e-17 < found["cgd_w"] < 1e-15


@pytest.mark.parametrize("l_um, level_v, message", [
    (0.1, 0.9, "L = 0.1 um is outside the 0.15 to 0.5 um of corner tt"),
    (0.6, 0.9, "L = 0.6 um is outside the 0.15 to 0.5 um"),
    (0.15, -0.01, "level = -0.01 V is outside the 0 to 1.8 V covered at tt, L = 0.15 um"),
    (0.2, 1.81, "level = 1.81 V is outside the 0 to 1.8 V covered at tt, L = 0.15 um, below the asked L = 0.2 um"),
])
def test_switch_lookup_never_extrapolates(l_um, level_v, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.load_switch(NFET).g_on("tt", l_um, level_v)


def test_switch_conductance_between_rows():
    table = gmid.load_switch(PFET)
    path = gmid.DATA / "switch_pfet_01v8.csv"
    low, high = row_of(path, "tt,tt,27,0.3,1,"), row_of(path, "tt,tt,27,0.3,1.02,")
    assert table.g_on("tt", 0.3, 1.01)["g_w"] == pytest.approx(math.sqrt(low["g_w"] * high["g_w"]))
    shorter, longer = table.g_on("tt", 0.15, 1.01)["g_w"], table.g_on("tt", 0.3, 1.01)["g_w"]
    assert longer < table.g_on("tt", 0.2, 1.01)["g_w"] < shorter


def test_switch_conductance_matches_a_small_drain_step(tmp_path):
    inner = f"@m.xn1.m{NFET}"
    body = "\n".join([
        "vgate g 0 1.8",
        "vs s 0 0.981",
        "vd d s 0",
        f"xn1 d g s 0 {NFET} w=0.42 l=0.15 nf=1",
        ".control",
        "op",
        f"let gds_op = {inner}[gds]",
        "print gds_op",
        "dc vd -0.001 0.001 0.002",
        "let id_low = -i(vd)[0]",
        "let id_high = -i(vd)[1]",
        "print id_low id_high",
        ".endc",
    ])
    deck = spice.Deck("switch_check", "nfet switch against a 2 mV drain step", "tt", body,
                      ("gds_op", "id_low", "id_high"), temp=27)
    found = spice.run([deck], tmp_path)["switch_check"]

    table = gmid.load_switch(NFET).g_on("tt", 0.15, 0.981)["g_w"] * 0.42
    assert (found["id_high"] - found["id_low"]) / 0.002 == pytest.approx(table, rel=0.01)
    assert found["gds_op"] == pytest.approx(table, rel=0.005)


SLICE_SWITCH = [
    ("ss_hot", 1.047, 2.19e6, 38.3e3),
    ("tt", 0.981, 202e3, 40.3e3),
    ("ff_cold", 0.923, None, 31.1e3),
]


@pytest.mark.parametrize("corner, level, nfet_ohm, gate_ohm", SLICE_SWITCH)
def test_switch_tables_give_the_slice_resistances(corner, level, nfet_ohm, gate_ohm):
    nfet = gmid.load_switch(NFET).g_on(corner, 0.15, level)["g_w"] * 0.42
    pfet = gmid.load_switch(PFET).g_on(corner, 0.15, level)["g_w"] * 0.42
    assert 1 / (nfet + pfet) == pytest.approx(gate_ohm, rel=0.1)
    if nfet_ohm is not None:
        assert 1 / nfet == pytest.approx(nfet_ohm, rel=0.1)


def test_width_past_a_one_width_table_asks_for_fingers(tmp_path):
    path = tmp_path / "one_width.csv"
    lines = SMALL.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if line.startswith(("#", "corner")) or line.split(",")[3] == "4")
                    + "\n")
    with pytest.raises(gmid.GmidError, match="draw the device as fingers of at most 4 um"):
        gmid.Table.load(path).lookup("tt", 1, 10, 4.01)


def test_sweep_rows_start_below_the_names(tmp_path):
    path = tmp_path / gmid.SWEEP_FILE
    path.write_text("a b\n1 2\n3 4\n")
    sweep = gmid.read_sweep(path)
    assert sweep["a"].tolist() == [1.0, 3.0]
    assert sweep["b"].tolist() == [2.0, 4.0]


def test_sweep_figures_are_per_um_of_width():
    values = {"gm": 1e-5, "gds": 1e-7, "id": 1e-6, "cgg": 2e-15, "cgs": 1e-15, "cgso": 1e-15, "cgdo": 1e-15,
              "cgbo": 1e-16, "capbd": 4e-15}
    sweep = {gmid.vector(NFET, 0, name).lower(): np.array([value]) for name, value in values.items()}
    found = gmid.figures(sweep, NFET, 0, 2.0)
    assert found["cgd_w"].tolist() == pytest.approx([5e-16], abs=1e-21)
    assert found["id_w"].tolist() == pytest.approx([5e-7], abs=1e-15)
