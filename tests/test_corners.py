"""Corner headers from a limits file"""

from pathlib import Path

import pytest

from conftest import ROOT
from wesmi import corners

LIMITS = ROOT / "signoff" / "mixer.limits.toml"
MODELS = Path("/models")


def limits_file(tmp_path, corner, kit="ihp-sg13g2"):
    lines = [f'kit = "{kit}"', "", "[[corner]]"]
    lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    path = tmp_path / "probe.limits.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_mixer_limits_give_four_corners_in_file_order():
    assert list(corners.read_corners(LIMITS)) == ["tt", "slow", "fast", "cold"]


def test_a_tt_corner_without_device_keys_is_typical():
    text = corners.header(corners.read_corners(LIMITS), "tt", MODELS)
    assert text.splitlines() == [
        ".lib /models/cornerMOSlv.lib mos_tt",
        ".lib /models/cornerMOShv.lib mos_tt",
        ".lib /models/cornerRES.lib res_typ",
        ".lib /models/cornerCAP.lib cap_typ",
        ".lib /models/cornerHBT.lib hbt_typ",
        ".lib /models/cornerDIO.lib dio_tt",
        ".include /models/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp 27",
        ".param vdd=2.5",
    ]


def test_the_slow_and_fast_corners_take_their_device_sections():
    found = corners.read_corners(LIMITS)
    slow = corners.header(found, "slow", MODELS).splitlines()
    assert ".lib /models/cornerMOSlv.lib mos_ss" in slow
    assert ".lib /models/cornerHBT.lib hbt_wcs" in slow
    assert ".lib /models/cornerDIO.lib dio_ss" in slow
    assert slow[-2:] == [".temp 85", ".param vdd=2.375"]
    fast = corners.header(found, "fast", MODELS, seed=7).splitlines()
    assert ".lib /models/cornerRES.lib res_bcs" in fast and ".option seed=7" in fast
    assert ".temp -40" in fast


def test_a_mismatch_sample_takes_the_mismatch_sections_as_signoff_writes_them():
    # A sample run of signoff at tt, seed 15, starts with these lines
    text = corners.header(corners.read_corners(LIMITS), "tt", MODELS, seed=15, mismatch=True)
    assert text.splitlines()[:8] == [
        ".lib /models/cornerMOSlv.lib mos_tt_mismatch",
        ".lib /models/cornerMOShv.lib mos_tt_mismatch",
        ".lib /models/cornerRES.lib res_typ_mismatch",
        ".lib /models/cornerCAP.lib cap_typ_mismatch",
        ".lib /models/cornerHBT.lib hbt_typ_mismatch",
        ".lib /models/cornerDIO.lib dio_tt",
        ".include /models/sg13g2_bondpad.lib",
        ".option seed=15",
    ]


def test_an_at_point_moves_the_temperature_and_the_supply_alone():
    found = corners.read_corners(LIMITS)
    moved = corners.header(found, "fast", MODELS, temp=85, vdd=2.375).splitlines()
    assert moved[-2:] == [".temp 85", ".param vdd=2.375"]
    assert moved[:-2] == corners.header(found, "fast", MODELS).splitlines()[:-2]
    assert corners.header(found, "fast", MODELS, temp=85).splitlines()[-1] == ".param vdd=2.625"
    assert found["fast"]["temp"] == -40
    for temp, vdd in (("85", None), (None, True)):
        with pytest.raises(corners.CornerError, match="no numeric"):
            corners.header(found, "fast", MODELS, temp=temp, vdd=vdd)


def test_a_missing_corner_name_fails():
    with pytest.raises(corners.CornerError, match="no corner named hot"):
        corners.header(corners.read_corners(LIMITS), "hot", MODELS)


@pytest.mark.parametrize("corner, message", [
    ({"name": "odd", "process": "xx", "vdd": 2.5, "temp": 27}, "process 'xx'"),
    ({"name": "odd", "process": "ss", "hbt": "slow", "res": "wcs", "cap": "wcs", "vdd": 2.5,
      "temp": 27}, "hbt = 'slow'"),
    ({"name": "odd", "process": "tt", "cap": "typical", "vdd": 2.5, "temp": 27}, "cap = 'typical'"),
    ({"name": "odd", "process": "ss", "hbt": "wcs", "cap": "wcs", "vdd": 2.5, "temp": 27},
     "no res key"),
    ({"name": "odd", "process": "tt", "temp": 27}, "numeric vdd"),
    ({"name": "odd", "process": "tt", "vdd": "2.5", "temp": 27}, "numeric vdd"),
])
def test_an_unknown_or_missing_value_fails(tmp_path, corner, message):
    found = corners.read_corners(limits_file(tmp_path, corner))
    with pytest.raises(corners.CornerError, match=message):
        corners.header(found, "odd", MODELS)


def test_a_wrong_kit_a_missing_file_or_no_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.read_corners(limits_file(tmp_path, {"name": "tt", "process": "tt"}, kit="nokit"))
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.read_corners(tmp_path / "absent.limits.toml")
    empty = tmp_path / "empty.limits.toml"
    empty.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\]"):
        corners.read_corners(empty)
