import json
from pathlib import Path

import pytest

from kotta_sizer.sizes import SizesError, array_key, load, read, unformable

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = sorted((ROOT / "sizes").glob("*.toml"))

NFET = "sky130_fd_pr__nfet_01v8"
DEVICE = {"cell": "pair", "name": "M1", "model": NFET, "nets": {"d": "D1", "g": "G1", "s": "S", "b": "VSS"},
          "w_finger": 4.0, "l": 1.0, "fingers": 1, "multiplier": 2}
SECOND = DEVICE | {"name": "M2", "nets": {"d": "D2", "g": "G2", "s": "S", "b": "VSS"}}
CAPACITOR = {"cell": "cap", "name": "C1", "model": "sky130_fd_pr__cap_mim_m3_1", "nets": {"top": "TOP", "bot": "BOT"},
             "w": 10.0, "l": 10.0, "multiplier": 1}
ARRAY = {"cell": "pair", "devices": ["M1", "M2"], "pattern": "cc2x2", "ring": "full"}


def value(item):
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return json.dumps(item)


def sizes_file(folder: Path, devices=(DEVICE, SECOND), capacitors=(CAPACITOR,), arrays=(ARRAY,),
               kit="sky130A") -> Path:
    lines = ["# hand-written for a test", 'cell = "pair"', f"kit = {value(kit)}"]
    for table, entries in (("device", devices), ("capacitor", capacitors), ("array", arrays)):
        for entry in entries:
            lines += ["", f"[[{table}]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    path = folder / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def without(entry: dict, key: str) -> dict:
    return {name: item for name, item in entry.items() if name != key}


@pytest.mark.parametrize("path", COMMITTED, ids=[path.stem for path in COMMITTED])
def test_committed_files_read(path):
    assert read(path).devices


def test_committed_pair_loads_as_a_pair():
    sizes = load(ROOT / "sizes" / "input_pair.toml")
    assert (sizes.pattern, sizes.multiplier, sizes.names) == ("cc2x2", 2, ("M1", "M2"))
    assert sizes.nets[1] == {"d": "D2", "g": "G2", "s": "S", "b": "VSS"}


def test_written_base_reads(tmp_path):
    sizes = read(sizes_file(tmp_path))
    assert sizes.device("pair", "M2").w_total == pytest.approx(8.0)
    assert sizes.device("pair", "M1").instances == ["M1_0", "M1_1"]


# unreadable files

def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="not found"):
        read(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("# hand-written\ncell = pair [[device\n")
    with pytest.raises(SizesError, match="not readable as TOML"):
        read(path)


def test_unknown_kit_is_named(tmp_path):
    with pytest.raises(SizesError, match="'nokit' is not supported"):
        read(sizes_file(tmp_path, kit="nokit"))


# missing keys

@pytest.mark.parametrize("key", list(DEVICE))
def test_missing_device_key_is_named(tmp_path, key):
    with pytest.raises(SizesError, match=f"missing key '{key}'"):
        read(sizes_file(tmp_path, devices=(without(DEVICE, key), SECOND)))


@pytest.mark.parametrize("key", list(CAPACITOR))
def test_missing_capacitor_key_is_named(tmp_path, key):
    with pytest.raises(SizesError, match=f"missing key '{key}'"):
        read(sizes_file(tmp_path, capacitors=(without(CAPACITOR, key),)))


@pytest.mark.parametrize("key", list(ARRAY) + ["end_l"])
def test_missing_array_key_is_named(tmp_path, key):
    array = without(ARRAY | {"ring": "short_ends"}, key) if key == "end_l" else without(ARRAY, key)
    with pytest.raises(SizesError, match=f"missing key '{key}'|: {key} must list"):
        read(sizes_file(tmp_path, arrays=(array,)))


# counts

@pytest.mark.parametrize("key, count", [("fingers", True), ("multiplier", -2), ("multiplier", 0)])
def test_count_must_be_a_whole_number(tmp_path, key, count):
    with pytest.raises(SizesError, match=f"{key} = {count!r} is not a whole number"):
        read(sizes_file(tmp_path, devices=(DEVICE | {key: count}, SECOND | {key: count})))


def test_capacitor_multiplier_must_be_a_whole_number(tmp_path):
    with pytest.raises(SizesError, match="multiplier = False"):
        read(sizes_file(tmp_path, capacitors=(CAPACITOR | {"multiplier": False},)))


# kit minimum W and L

@pytest.mark.parametrize("key, size", [("w_finger", 0.41), ("l", 0.14)])
def test_below_minimum_fails(tmp_path, key, size):
    with pytest.raises(SizesError, match="below the kit's minimum"):
        read(sizes_file(tmp_path, devices=(DEVICE | {key: size}, SECOND | {key: size})))


@pytest.mark.parametrize("changes", [{"w_finger": 0.42}, {"l": 0.15}, {"w_finger": 0.42, "l": 0.15}])
def test_at_minimum_reads(tmp_path, changes):
    sizes = read(sizes_file(tmp_path, devices=(DEVICE | changes, SECOND | changes)))
    assert {key: getattr(sizes.device("pair", "M1"), key) for key in changes} == changes


# arrays

def test_unequal_members_fail(tmp_path):
    with pytest.raises(SizesError, match="M2 differs from M1"):
        read(sizes_file(tmp_path, devices=(DEVICE, SECOND | {"w_finger": 2.0})))


def test_short_ends_of_the_units_own_l_fail(tmp_path):
    array = ARRAY | {"ring": "short_ends", "end_l": DEVICE["l"]}
    with pytest.raises(SizesError, match="not shorter than the units' L"):
        read(sizes_file(tmp_path, arrays=(array,)))


def test_short_ends_below_the_units_l_read(tmp_path):
    array = ARRAY | {"ring": "short_ends", "end_l": 0.5}
    assert read(sizes_file(tmp_path, arrays=(array,))).arrays[0].end_l == 0.5


@pytest.mark.parametrize("pattern, units, formable", [
    ("cc2x2", 3, False),
    ("cc2x2", 2, True),
    ("ABBA", 1, False),
    ("cc4x4", 8, True),
])
def test_unformable_arrays(tmp_path, pattern, units, formable):
    devices = (DEVICE | {"multiplier": units}, SECOND | {"multiplier": units})
    sizes = read(sizes_file(tmp_path, devices=devices, arrays=(ARRAY | {"pattern": pattern},)))
    found = unformable(sizes)
    assert [array_key(array) for array, _ in found] == ([] if formable else ["pair_M1_M2"])
    if not formable:
        assert f"{units} unit" in found[0][1]


def test_a_pair_cell_refuses_an_unformable_array(tmp_path):
    devices = (DEVICE | {"multiplier": 3}, SECOND | {"multiplier": 3})
    with pytest.raises(SizesError, match="3 units per device, and cc2x2 needs 2"):
        load(sizes_file(tmp_path, devices=devices, capacitors=()))


def test_the_hand_sizes_list_the_arrays_that_cannot_form_their_patterns():
    found = unformable(read(ROOT / "sizes" / "comparator_slice_hand.toml"))
    assert [array_key(array) for array, _ in found] == [
        "load_pair_MP1_MP2", "load_pair_MN1_MN2", "second_stage_MQ1_MQ2", "second_stage_ML1_ML2"]


def test_the_committed_slice_forms_every_pattern():
    assert unformable(read(ROOT / "sizes" / "comparator_slice.toml")) == []


# custom unit maps

CUSTOM = ARRAY | {"pattern": "custom", "rows": ["AAAAB"]}


def test_custom_rows_set_each_devices_count(tmp_path):
    path = sizes_file(tmp_path, devices=(DEVICE | {"multiplier": 4}, SECOND | {"multiplier": 1}), capacitors=(),
                      arrays=(CUSTOM,))
    array = read(path).arrays[0]
    assert (array.pattern, array.rows) == ("custom", ("AAAAB",))
    assert unformable(read(path)) == []
    assert load(path).rows == ("AAAAB",)


@pytest.mark.parametrize("first, second", [(4, 2), (3, 1)])
def test_custom_rows_against_the_multiplier(tmp_path, first, second):
    path = sizes_file(tmp_path, devices=(DEVICE | {"multiplier": first}, SECOND | {"multiplier": second}),
                      arrays=(CUSTOM,))
    with pytest.raises(SizesError, match="rows place .* units of M[12]"):
        read(path)


@pytest.mark.parametrize("rows, message", [(["AAXAB"], "rows hold X"), (["AAB", "AB"], "unequal length"),
                                           ([], "needs rows"), ("AAAAB", "needs rows")])
def test_garbled_custom_rows(tmp_path, rows, message):
    path = sizes_file(tmp_path, devices=(DEVICE | {"multiplier": 4}, SECOND | {"multiplier": 1}),
                      arrays=(CUSTOM | {"rows": rows},))
    with pytest.raises(SizesError, match=message):
        read(path)


def test_rows_only_with_a_custom_pattern(tmp_path):
    with pytest.raises(SizesError, match="rows are given only with pattern = 'custom'"):
        read(sizes_file(tmp_path, arrays=(ARRAY | {"rows": ["ABBA"]},)))


def test_custom_rows_still_match_the_units_size(tmp_path):
    path = sizes_file(tmp_path, devices=(DEVICE | {"multiplier": 4}, SECOND | {"multiplier": 1, "l": 2.0}),
                      arrays=(CUSTOM,))
    with pytest.raises(SizesError, match="not matched"):
        read(path)
