"""Sizing refusals"""

import pytest

from wesmi.sizing import SizingError, kit_values, length, read_toml, whole


def test_whole_count_at_its_least_is_taken_and_below_is_refused():
    assert whole("units", 1) == 1
    with pytest.raises(SizingError, match="units = 0 is below 1") as error:
        whole("units", 0)
    assert error.value.key == "units"


@pytest.mark.parametrize("value", [1.0, "1", True, None])
def test_garbled_count_is_refused_by_key(value):
    with pytest.raises(SizingError, match="ratio = .* is not a whole number"):
        whole("ratio", value)


@pytest.mark.parametrize("value", ["0.5", True, None, [1.0]])
def test_garbled_length_is_refused_by_key(value):
    with pytest.raises(SizingError, match="guard_ring.ring = .* is not a length in um"):
        length("guard_ring.ring", value)


def test_kit_values_name_the_sizing_key_and_not_the_kit_parameter():
    assert kit_values("rppd", {"w": ("resistor_width", 2.0)}) == {"w": "2u"}
    with pytest.raises(SizingError) as error:
        kit_values("rppd", {"w": ("resistor_width", -2.0)})
    assert str(error.value) == "resistor_width = -2.0 is not a length in um"
    assert error.value.key == "resistor_width"


@pytest.mark.parametrize("nx, words", [(10, None), (11, "is outside 1 to 10"), (0, "is outside 1 to 10"),
                                       (2.0, "is not a whole number"), ("2", "is not a whole number")])
def test_kit_values_keep_the_kit_range(nx, words):
    if words is None:
        assert kit_values("npn13G2", {"Nx": ("nx", nx)}) == {"Nx": "10"}
        return
    with pytest.raises(SizingError, match=f"nx = .* {words}"):
        kit_values("npn13G2", {"Nx": ("nx", nx)})


def test_bad_byte_is_placed_by_its_offset_and_by_characters_within_its_line(tmp_path):
    # Put a two-byte UTF-8 letter before the bad byte, so the column counts characters
    path = tmp_path / "mixed.toml"
    path.write_bytes(b'[a]\nx = 1 # \xc3\xa9t\xe9\n')
    with pytest.raises(SizingError) as error:
        read_toml(path)
    assert str(error.value) == (f"cannot read sizing file {path}: byte 0xe9 at offset 15 "
                                "(line 2, column 11) is not UTF-8")


def test_utf8_sizing_file_is_read(tmp_path):
    path = tmp_path / "utf8.toml"
    path.write_bytes(b'[a]\nx = 1 # \xc3\xa9t\xc3\xa9\n')
    assert read_toml(path) == {"a": {"x": 1}}


@pytest.mark.parametrize("text", [None, b"[a\nx = 1\n"])
def test_missing_and_garbled_toml_is_refused(tmp_path, text):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(SizingError, match=f"cannot read sizing file {path}: "):
        read_toml(path)
