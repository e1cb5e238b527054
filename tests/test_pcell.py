"""PCell parameters and export"""

import pytest

from wesmi import pcell


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_at_the_model_limits_is_accepted(nx):
    assert pcell.check("npn13G2", {"Nx": nx}) == {"Nx": str(nx)}


@pytest.mark.parametrize("nx", [0, 11])
def test_nx_just_past_the_model_limits_is_refused(nx):
    with pytest.raises(pcell.PCellError, match="outside 1 to 10"):
        pcell.check("npn13G2", {"Nx": nx})


@pytest.mark.parametrize("value", ["two", "2.5", "", "1e1", "-1", "2u"])
def test_garbled_nx_is_refused(value):
    with pytest.raises(pcell.PCellError, match="not a whole number"):
        pcell.check("npn13G2", {"Nx": value})


def test_values_are_passed_as_trimmed_strings():
    assert pcell.check("npn13G2", {"Nx": " 2 "}) == {"Nx": "2"}


def test_unknown_parameter_and_device_are_refused():
    with pytest.raises(pcell.PCellError, match="no parameter 'le'"):
        pcell.check("npn13G2", {"le": "0.9u"})
    with pytest.raises(pcell.PCellError, match="no PCell 'nodevice'"):
        pcell.check("nodevice", {})


def test_variant_names_differ_by_value():
    assert pcell.cell_name("npn13G2", {"Nx": "1"}) == "npn13G2_Nx1"
    assert pcell.cell_name("npn13G2", {"Nx": "1"}) != pcell.cell_name("npn13G2", {"Nx": "2"})


def test_export_gives_pins_and_is_cached(kit, cache):
    print("exporting npn13G2 Nx=1")
    first = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    assert first.gds.is_file()
    assert set(first.pins) == {"C", "B", "E"}
    assert first.pins["E"]["layer"] == "metal2"
    assert first.activ[2] - first.activ[0] == 6300
    stamp = first.gds.stat().st_mtime_ns
    second = pcell.export("npn13G2", {"Nx": "1"}, kit, cache)
    assert second == first
    assert second.gds.stat().st_mtime_ns == stamp


def test_export_grows_with_nx(kit, cache):
    one = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    two = pcell.export("npn13G2", {"Nx": 2}, kit, cache)
    assert (two.activ[2] - two.activ[0]) - (one.activ[2] - one.activ[0]) == 1850


def test_failed_export_is_reported(kit, cache, monkeypatch):
    monkeypatch.setitem(pcell.PARAMETERS, "nodevice", {})
    with pytest.raises(pcell.PCellError, match="klayout could not export"):
        pcell.export("nodevice", {}, kit, cache)


def test_garbled_footprint_is_refused(kit, cache):
    footprint = pcell.export("npn13G2", {"Nx": 3}, kit, cache)
    record = footprint.gds.with_suffix(".json")
    record.write_text('{"activ": null, "pins": {}}')
    with pytest.raises(pcell.PCellError, match="lacks"):
        pcell.export("npn13G2", {"Nx": 3}, kit, cache)


def test_missing_klayout_is_reported(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pcell.PCellError, match="klayout could not export"):
        pcell.export("npn13G2", {"Nx": 5}, kit, tmp_path / "cache")
