import pytest

from kotta_sizer import files


class Refused(ValueError):
    pass


def test_the_text_of_a_file(tmp_path):
    (tmp_path / "a.toml").write_text("x = 1\n")
    assert files.read_text(tmp_path / "a.toml", "sizes file", Refused) == "x = 1\n"


@pytest.mark.parametrize("make, words", [
    (lambda path: None, "a.toml: sizes file not found; make size writes it"),
    (lambda path: path.mkdir(), "a.toml: sizes file not readable (Is a directory)"),
    (lambda path: path.write_bytes(b"\xff\xfe\x00"), "a.toml: sizes file is not text"),
])
def test_each_failure_is_one_line_with_the_path(tmp_path, make, words):
    path = tmp_path / "a.toml"
    make(path)
    with pytest.raises(Refused) as caught:
        files.read_text(path, "sizes file", Refused, "; make size writes it" if "found" in words else "")
    assert str(caught.value) == f"{tmp_path}/{words}"
