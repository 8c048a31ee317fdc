import json
from pathlib import Path

import pytest

from kotta_sizer.patterns import PATTERNS
from kotta_sizer.sizes import SizesError, load

ROOT = Path(__file__).resolve().parents[1]

TOP_KEYS = ("cell", "kit", "pattern")
BASE = {
    "cell": "input_pair",
    "kit": "sky130A",
    "pattern": "cc2x2",
    "model": "sky130_fd_pr__nfet_01v8",
    "w_finger": 4.0,
    "l": 1.0,
    "fingers": 1,
    "multiplier": 2,
}


def sizes_file(folder: Path, drop: str | None = None, **changes) -> Path:
    values = {key: value for key, value in (BASE | changes).items() if key != drop}
    lines = [f"{key} = {json.dumps(value)}" for key, value in values.items() if key in TOP_KEYS]
    lines.append("[device]")
    lines += [f"{key} = {json.dumps(value)}" for key, value in values.items() if key not in TOP_KEYS]
    path = folder / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_committed_input_pair_loads():
    sizes = load(ROOT / "sizes" / "input_pair.toml")
    assert (sizes.cell, sizes.pattern, sizes.multiplier) == ("input_pair", "cc2x2", 2)


def test_written_base_loads(tmp_path):
    assert load(sizes_file(tmp_path)).w_total == pytest.approx(8.0)


# unreadable files

def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="not found"):
        load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("cell = input_pair [device\n")
    with pytest.raises(SizesError, match="not readable as TOML"):
        load(path)


@pytest.mark.parametrize("key", ["pattern", "w_finger", "multiplier"])
def test_missing_key_is_named(tmp_path, key):
    with pytest.raises(SizesError, match=f"missing key '{key}'"):
        load(sizes_file(tmp_path, drop=key))


# kit

def test_unknown_kit_is_named(tmp_path):
    with pytest.raises(SizesError, match="nokit"):
        load(sizes_file(tmp_path, kit="nokit"))


def test_empty_pdk_root(tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(SizesError, match="not installed"):
        load(sizes_file(tmp_path))


# pattern and multiplier

def test_unknown_pattern_lists_known(tmp_path):
    with pytest.raises(SizesError) as error:
        load(sizes_file(tmp_path, pattern="nosuch"))
    assert all(name in str(error.value) for name in PATTERNS)


def test_multiplier_must_match_pattern(tmp_path):
    with pytest.raises(SizesError, match="multiplier is 3"):
        load(sizes_file(tmp_path, multiplier=3))


# kit minimum W and L

@pytest.mark.parametrize("w, l", [(0.419, 1.0), (4.0, 0.149)])
def test_below_minimum_fails(tmp_path, w, l):
    with pytest.raises(SizesError, match="minimum"):
        load(sizes_file(tmp_path, w_finger=w, l=l))


@pytest.mark.parametrize("w, l", [(0.42, 1.0), (4.0, 0.15), (0.42, 0.15)])
def test_at_minimum_loads(tmp_path, w, l):
    sizes = load(sizes_file(tmp_path, w_finger=w, l=l))
    assert (sizes.w_finger, sizes.l) == (w, l)
