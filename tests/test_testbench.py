from pathlib import Path

import pytest

from kotta_sizer import convert, offset, testbench

ROOT = Path(__file__).resolve().parents[1]


def test_a_shared_step_fails_as_each_runner_error(tmp_path):
    with pytest.raises(testbench.BenchError, match="no bench"):
        testbench.bench_text(tmp_path / "absent.sp")
    with pytest.raises(offset.OffsetError, match="no bench"):
        offset.bench_text(tmp_path / "absent.sp")
    with pytest.raises(convert.ConvertError, match="no bench"):
        convert.bench_text(tmp_path / "absent.sp")


def test_an_unknown_corner_fails():
    with pytest.raises(testbench.BenchError, match="no corner named 'nokit'"):
        testbench.point("nokit", 0.95, None, ROOT / testbench.LIMITS)


def test_a_missing_netlist_fails(tmp_path):
    chosen = testbench.point("tt", 0.95, None, ROOT / testbench.LIMITS)
    with pytest.raises(convert.ConvertError, match="no netlist"):
        convert.body("* t\n", chosen, tmp_path)


def test_the_column_netlists_hold_the_slice_and_its_load():
    assert testbench.COLUMN_NETLISTS[:2] == testbench.SLICE_NETLISTS
    assert all((ROOT / netlist).is_file() for netlist in testbench.COLUMN_NETLISTS)


def test_an_other_error_passes_through():
    with pytest.raises(KeyError):
        with testbench.raised_as(offset.OffsetError):
            raise KeyError("x")


# the row's driver from the kit's standard library

DRIVEN = "* t\nXAZ azin vss vss vddp vddp az sky130_fd_sc_hd__buf_2\n"


def test_a_bench_with_a_standard_cell_includes_the_library():
    chosen = testbench.point("tt", 0.95, None, ROOT / testbench.LIMITS)
    lines = convert.body(DRIVEN, chosen, ROOT).splitlines()
    included = [line for line in lines if line.endswith(testbench.STANDARD_CELLS.as_posix())]
    assert len(included) == 1 and Path(included[0].split()[1]).is_file()
    assert not any(line.endswith(testbench.STANDARD_CELLS.as_posix())
                   for line in convert.body("* t\nR1 a 0 1k\n", chosen, ROOT).splitlines())


def test_the_convert_bench_drives_az_through_a_standard_cell():
    chosen = testbench.point("tt", 0.95, None, ROOT / testbench.LIMITS)
    text = convert.bench_text(ROOT / convert.BENCH)
    assert any(line.endswith(testbench.STANDARD_CELLS.as_posix())
               for line in convert.body(text, chosen, ROOT).splitlines())


def test_a_kit_without_the_standard_library_fails(tmp_path, monkeypatch):
    (tmp_path / testbench.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    chosen = testbench.point("tt", 0.95, None, ROOT / testbench.LIMITS)
    with pytest.raises(convert.ConvertError, match="standard cells, and there is no library"):
        convert.body(DRIVEN, chosen, ROOT)


def test_a_missing_kit_fails_for_a_driven_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    chosen = testbench.point("tt", 0.95, None, ROOT / testbench.LIMITS)
    with pytest.raises(convert.ConvertError, match="not installed"):
        convert.body(DRIVEN, chosen, ROOT)
