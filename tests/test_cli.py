from pathlib import Path

from kotta_sizer.cli import main


def test_unknown_pattern(capsys):
    assert main(["pattern", "nosuch"]) == 1
    assert capsys.readouterr().err.startswith("kotta-sizer:")


def test_missing_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "--cell", "missing_cell"]) == 1
    assert "not found" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_pattern_with_ring(capsys):
    assert main(["pattern", "cc2x2"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "D D D D",
        "D A B D",
        "D B A D",
        "D D D D",
    ]


def test_fit_check_passes_on_the_committed_fit_and_pending_list(capsys):
    assert main(["fit-check"]) == 0
    assert "listed miss kotta:miss:area_scaled_nfet_01v8" in capsys.readouterr().out


def test_fit_check_fails_when_a_miss_is_not_listed(tmp_path, capsys):
    pending = tmp_path / "pending"
    rows = Path("signoff/pending").read_text().splitlines()
    pending.write_text("\n".join(row for row in rows if "area_scaled_nfet_01v8" not in row) + "\n")
    assert main(["fit-check", "--pending", str(pending)]) == 1
    assert "kotta:miss:area_scaled_nfet_01v8 is not met and not listed" in capsys.readouterr().err


def test_fit_check_fails_on_a_missing_fit(tmp_path, capsys):
    assert main(["fit-check", "--fit", str(tmp_path / "pelgrom.json")]) == 1
    assert "fit not found" in capsys.readouterr().err


def test_gmid_with_a_garbled_corner_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    assert main(["gmid", "--limits", str(limits), "--out", str(tmp_path / "data")]) == 1
    assert "corner 1 has no" in capsys.readouterr().err


def test_bench_deck_loads_the_kit_by_lib():
    from kotta_sizer import bench, fit
    deck = fit.pair_deck(fit.DEVICES[bench.MODEL], 1, 1, 1, 3e-7, 5, "one")
    text = bench.lib_text(deck, "sky130A")
    assert text.splitlines()[1].endswith("sky130.lib.spice tt_mm")
    assert ".option seed=5" in text
