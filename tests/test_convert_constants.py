from pathlib import Path

import pytest

from kotta_sizer import convert, sizes, spice, testbench

ROOT = Path(__file__).resolve().parents[1]


# the CDS capacitor

def test_cds_capacitor_as_the_kit_simulates_it(tmp_path):
    # 1 V of AC across the slice's C1, so the current at 1 MHz gives its capacitance
    body = "\n".join([
        "VAC top 0 dc 0 ac 1",
        "XC1 top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cds = mag(i(vac)) / (2 * pi * 1e6)",
        "print cds",
        ".endc",
    ])
    deck = spice.Deck("cds", "* one cap_mim_m3_1 of 10 x 10 um", "tt", body, ("cds",), temp=27)
    simulated = spice.run([deck], tmp_path)["cds"]["cds"]

    capacitor = sizes.Capacitor("cds_cap", "C1", "sky130_fd_pr__cap_mim_m3_1", {}, 10.0, 10.0, 1)
    chosen = sizes.SizesFile("comparator_slice", "sky130A", "", (), (capacitor,), (), tmp_path / "sizes.toml")
    # in fF, since approx's default absolute tolerance of 1e-12 would swallow any error in farads
    assert 1e15 * testbench.capacitor_f(chosen) == pytest.approx(1e15 * simulated, rel=1e-3)


# the pixel's span

def test_full_signal_covers_the_input_range(tmp_path):
    found = convert.span(["tt"], tmp_path, ROOT)["tt"]

    # PD steps down by the width of the 0.6 to 1.3 V input range
    deck = (tmp_path / "span_tt" / "deck.sp").read_text()
    assert "let pdf = v(pd) - 0.7\n" in deck

    # the follower passes about 0.8 of that step to COL
    assert 0.45 < found["col_reset"] - found["col_full"] < 0.7
