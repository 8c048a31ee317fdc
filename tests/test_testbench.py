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
