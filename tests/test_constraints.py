from pathlib import Path

import pytest

from kotta_sizer import constraints, size, sizes
from kotta_sizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "sizes" / "comparator_slice.toml"
EVERY_LIMIT = size.limits(ROOT / size.LIMITS)
STEP = 1e-6


def past(limit: size.Limit) -> float:
    step = STEP * max(abs(limit.bound), 1.0)
    return limit.bound + step if limit.sense == "max" else limit.bound - step


def inside(limit: size.Limit) -> float:
    step = STEP * max(abs(limit.bound), 1.0)
    return limit.bound - step if limit.sense == "max" else limit.bound + step


def met_values() -> dict[str, float]:
    return {limit.figure: inside(limit) for limit in EVERY_LIMIT}


# each limit just past and just inside

@pytest.mark.parametrize("limit", EVERY_LIMIT, ids=[limit.figure for limit in EVERY_LIMIT])
def test_each_limit_fails_just_past_its_bound(limit):
    values = met_values()
    values[limit.figure] = past(limit)
    found = constraints.judge_limits(values, EVERY_LIMIT)
    assert [verdict.name for verdict in found if not verdict.held] == [limit.figure]


def test_every_limit_holds_just_inside():
    assert all(verdict.held for verdict in constraints.judge_limits(met_values(), EVERY_LIMIT))


def test_limit_at_its_bound_holds():
    values = {limit.figure: limit.bound for limit in EVERY_LIMIT}
    assert all(verdict.held for verdict in constraints.judge_limits(values, EVERY_LIMIT))


def test_missing_figure_fails():
    values = met_values()
    del values["kick_mv"]
    with pytest.raises(constraints.ConstraintError, match="no kick_mv"):
        constraints.judge_limits(values, EVERY_LIMIT)


def test_each_line_names_its_bound():
    values = met_values()
    values["offset_sigma_mv"] = 4.5
    lines, unlisted = constraints.report(constraints.judge_limits(values, EVERY_LIMIT), {})
    assert "FAIL offset_sigma_mv 4.5, at most 4 (offset_sigma row), not listed (pending row comparator:spec:offset_sigma)" \
        in lines
    assert unlisted == ["offset_sigma_mv"]
    assert lines[-1] == f"1 of {len(EVERY_LIMIT)} constraints broken, 0 of them listed on the pending list"


@pytest.mark.parametrize("width, held", [(11.4 + STEP, False), (11.4, True), (11.4 - STEP, True)])
def test_array_width_against_the_strip(width, held):
    found = constraints.judge_widths({"input_pair_M1_M2": width, "load_pair_MN1_MN2": 8.0}, 11.4)
    assert [verdict.held for verdict in found] == [held, True]
    found = constraints.judge_widths({"load_pair_MN1_MN2": 8.0, "input_pair_M1_M2": width}, 11.4)
    assert [verdict.held for verdict in found] == [True, held]


# the pending rows that list a break

def broken(row: str, named: str | None = None) -> constraints.Verdict:
    return constraints.Verdict("figure", False, row, "figure", named)


def test_a_break_on_its_own_row_is_listed():
    assert constraints.listed(broken("comparator:spec:delay"), {"comparator:spec:delay": "why"}) == \
        "comparator:spec:delay"
    assert constraints.listed(broken("comparator:spec:delay"), {"comparator:spec:kickback": "why"}) is None


def test_a_star_row_lists_its_items():
    rows = {"comparator:spec:width*": "why"}
    assert constraints.listed(broken("comparator:spec:width"), rows) == "comparator:spec:width*"
    assert constraints.listed(broken("comparator:spec:area"), rows) is None


def test_the_miss_wildcard_lists_nothing():
    assert constraints.listed(broken("kotta:miss:predict_headroom_v"), {"kotta:miss:*": "named on its own row"}) \
        is None
    assert constraints.listed(broken("kotta:miss:predict_headroom_v"), {"kotta:miss:predict_headroom_v": "why"}) \
        == "kotta:miss:predict_headroom_v"


def test_a_pattern_row_must_name_the_array():
    rows = {"kotta:pattern:cc2x2": "input_pair_M1_M2 has three units"}
    assert constraints.listed(broken("kotta:pattern:cc2x2", "input_pair_M1_M2"), rows) == "kotta:pattern:cc2x2"
    assert constraints.listed(broken("kotta:pattern:cc2x2", "load_pair_MN1_MN2"), rows) is None
    assert constraints.listed(broken("kotta:pattern:cc2x2", "input_pair_M1"), rows) is None


# kotta-sizer predict

def three_units(tmp_path: Path) -> Path:
    text = SLICE.read_text()
    for name in ("M1", "M2"):
        old = f'name = "{name}"\nmodel = "sky130_fd_pr__nfet_01v8"\nnets = {{d = "D{name[1]}", g = "G{name[1]}", ' \
              f's = "S", b = "VSS"}}\nw_finger = 5.82\nl = 0.96\nfingers = 1\nmultiplier = 2'
        assert old in text
        text = text.replace(old, old[:-1] + "3")
    path = tmp_path / "comparator_slice.toml"
    path.write_text(text)
    return path


def test_predict_passes_the_committed_sizes(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["predict"]) == 0
    out = capsys.readouterr().out
    assert "pass array input_pair_M1_M2 forms cc2x2" in out
    assert out.splitlines()[-1] == "0 of 20 constraints broken, 0 of them listed on the pending list"


def test_predict_fails_an_unformable_pair(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = three_units(tmp_path)
    assert main(["predict", str(path), "--pending", str(ROOT / "signoff" / "pending")]) == 1
    captured = capsys.readouterr()
    assert ("FAIL array input_pair_M1_M2 cannot form cc2x2: 3 units per device, and cc2x2 needs 2, not listed "
            "(pending row kotta:pattern:cc2x2)") in captured.out
    assert "1 broken constraints not listed" in captured.err
    assert "pattern_input_pair_M1_M2" in captured.err


def test_predict_passes_an_unformable_pair_that_is_listed(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = three_units(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text((ROOT / "signoff" / "pending").read_text()
                       + "kotta:pattern:cc2x2 input_pair_M1_M2 has three units\n")
    assert main(["predict", str(path), "--pending", str(pending)]) == 0
    assert "listed on kotta:pattern:cc2x2" in capsys.readouterr().out


def binary(folder: Path) -> Path:
    path = folder / "pending"
    path.write_bytes(b"\xff\xfe\x00garbled")
    return path


@pytest.mark.parametrize("make", [lambda folder: folder / "absent", lambda folder: folder, binary])
def test_predict_fails_without_a_pending_list(tmp_path, capsys, monkeypatch, make):
    monkeypatch.chdir(ROOT)
    assert main(["predict", "--pending", str(make(tmp_path))]) == 1
    error = capsys.readouterr().err
    assert error.startswith("kotta-sizer: ") and "pending list" in error and len(error.splitlines()) == 1


def test_predict_refuses_a_pair_cells_sizes(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["predict", "sizes/input_pair.toml"]) == 1
    assert capsys.readouterr().err == ("kotta-sizer: sizes/input_pair.toml: sizes of cell input_pair; the prediction "
                                       "takes a sizes file of comparator_slice\n")
