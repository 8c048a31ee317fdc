import argparse
from pathlib import Path

import pytest

from kotta_sizer import geometry, spice
from kotta_sizer.cli import main, os_error, placed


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


# bad input ends in one line

ROOT = Path(__file__).resolve().parents[1]


def one_line(capsys, *words):
    error = capsys.readouterr().err
    assert error.startswith("kotta-sizer: ") and len(error.splitlines()) == 1, error
    for word in words:
        assert word in error, error


@pytest.mark.parametrize("command, words", [
    (["pair-mc", "--samples", "0"], "--samples 0"),
    (["pair-mc", "--samples", "1"], "--samples 1"),
    (["latch-check", "--samples", "1"], "--samples 1"),
    (["predict-check", "--samples", "1"], "--samples 1"),
    (["delay-fit", "--samples", "0"], "--samples 0"),
    (["compare-hand", "--samples", "1"], "--samples 1"),
    (["bench-cost", "--repeats", "0"], "--repeats 0"),
    (["fit", "--pairs", "1"], "--pairs 1"),
    (["fit", "--strong-pairs", "0"], "--strong-pairs 0"),
    (["fit", "--workers", "0"], "--workers 0"),
    (["gmid", "--workers", "-2"], "--workers -2"),
])
def test_a_count_too_small_is_refused_before_any_run(tmp_path, monkeypatch, capsys, command, words):
    monkeypatch.chdir(ROOT)
    work = tmp_path / "work"
    worked = command[0] in ("latch-check", "predict-check", "delay-fit", "compare-hand", "bench-cost")
    assert main(command + (["--work", str(work)] if worked else [])) == 1
    one_line(capsys, words)
    assert not work.exists()


def test_an_unknown_corner_is_refused_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["offset-check", "--corner", "nokit", "--work", str(tmp_path / "work")]) == 1
    one_line(capsys, "'nokit'")
    assert not (tmp_path / "work").exists()


def test_a_folder_as_the_sizes_file(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["predict", "sizes"]) == 1
    one_line(capsys, "sizes: sizes file not readable (Is a directory)")


def test_a_script_under_a_regular_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    blocker = tmp_path / "README.md"
    blocker.write_text("a file\n")
    assert main(["layout", "--script-only", "--tcl", str(blocker / "x.tcl")]) == 1
    one_line(capsys, f"{blocker}: a file stands where a folder must be made")


def test_positions_under_a_regular_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(geometry, "extract", lambda gds, cell: {"cell": cell, "devices": []})
    blocker = tmp_path / "README.md"
    blocker.write_text("a file\n")
    assert main(["geometry", "--cell", "input_pair", "--gds", str(tmp_path / "any.gds"),
                 "--out", str(blocker / "x.json")]) == 1
    one_line(capsys, str(blocker))


def test_an_unwritable_output_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(geometry, "extract", lambda gds, cell: {"cell": cell, "devices": []})
    out = tmp_path / "taken"
    out.mkdir()
    assert main(["geometry", "--cell", "input_pair", "--gds", str(tmp_path / "any.gds"), "--out", str(out)]) == 1
    one_line(capsys, str(out), "Is a directory")


@pytest.mark.parametrize("error, line", [
    (FileNotFoundError(2, "No such file or directory", "a.spice"), "a.spice: No such file or directory"),
    (PermissionError(13, "Permission denied", "a", None, "b"), "a to b: Permission denied"),
    (OSError("the disk is gone"), "the disk is gone"),
])
def test_operating_system_errors_in_one_line(error, line):
    assert os_error(error) == line


def test_a_missing_extracted_netlist_names_signoff_extract(tmp_path, capsys):
    assert main(["balance", "--netlist", str(tmp_path / "input_pair.spice")]) == 1
    one_line(capsys, "signoff extract signoff/comparator.toml input_pair")


# the kit's root

def test_the_kit_root_defaults_to_the_makefiles(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert spice.pdk_root() == "/opt/pdk"
    monkeypatch.setenv("PDK_ROOT", "")
    assert spice.pdk_root() == "/opt/pdk"
    monkeypatch.setenv("PDK_ROOT", "/elsewhere")
    assert spice.pdk_root() == "/elsewhere"


def test_a_default_root_without_the_kit_says_so(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(spice, "PDK_ROOT_DEFAULT", str(tmp_path))
    with pytest.raises(spice.KitError, match=r"not installed under .* \(PDK_ROOT is not set, so its default\)"):
        spice.kit_root("sky130A")
    with pytest.raises(spice.KitError, match="'nokit' is not supported"):
        spice.kit_root("nokit")


def test_every_option_has_help(monkeypatch):
    parser = {}

    def grab(self, argv=None, namespace=None):
        parser["top"] = self
        raise SystemExit(0)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", grab)
    with pytest.raises(SystemExit):
        main([])
    commands = parser["top"]._subparsers._group_actions[0].choices
    bare = [f"{name} {action.option_strings or action.dest}" for name, command in commands.items()
            for action in command._actions if action.help is None]
    assert bare == []
    for name, command in commands.items():
        for action in command._actions:
            if action.default not in (None, False, argparse.SUPPRESS) and action.dest != "help":
                assert "%(default)s" in action.help or "default" in action.help, f"{name} {action.dest}"


def test_a_pass_word_leads_the_placed_line():
    assert placed("tt", "pass offset: 1.0") == "pass tt: offset: 1.0"
    assert placed("tt", "kick_az_mv: 0.1 (not judged)") == "tt: kick_az_mv: 0.1 (not judged)"
