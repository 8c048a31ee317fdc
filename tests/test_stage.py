import re
from pathlib import Path

import pytest

from kotta_sizer import sizes, stage

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "sizes" / "comparator_slice_hand.toml"


def test_the_hand_sizing_is_staged_with_its_own_netlists(tmp_path):
    folder = stage.stage(sizes.read(HAND), tmp_path / "root", ROOT)
    text = (folder / "cells" / "comparator_slice" / "comparator_slice.spice").read_text()
    # MN of the hand sizing is one instance of 0.42/16, and the committed slice draws it otherwise
    assert re.search(r"(?m)^XMN1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 ", text)
    pair = (folder / "cells" / "input_pair" / "input_pair.spice").read_text()
    assert "XM1_r1c2 D1 G1 S VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1" in pair
    assert (folder / "benches").resolve() == ROOT / "benches"
    assert sizes.read(folder / "sizes" / "comparator_slice.toml").devices == sizes.read(HAND).devices


def test_the_repository_itself_is_never_a_stage(tmp_path):
    with pytest.raises(stage.StageError, match="folder of its own"):
        stage.stage(sizes.read(HAND), ROOT, ROOT)


def test_a_stage_under_a_regular_file_fails_in_one_line(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(stage.StageError, match="cannot stage the sizes"):
        stage.stage(sizes.read(HAND), tmp_path / "file" / "root", ROOT)
