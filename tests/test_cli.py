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
