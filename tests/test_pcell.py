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


@pytest.mark.parametrize("value, text", [(0.5, "0.5u"), ("2u", "2u"), (" 10 ", "10u"), ("1.005u", "1.005u")])
def test_lengths_are_passed_in_um(value, text):
    assert pcell.check("rppd", {"w": value}) == {"w": text}


@pytest.mark.parametrize("value", ["0.495", "50.005"])
def test_rppd_width_just_past_its_range_is_refused(value):
    with pytest.raises(pcell.PCellError, match="outside 0.5 to 50"):
        pcell.check("rppd", {"w": value})


@pytest.mark.parametrize("value", ["wide", "2n", "-1", "", "1e1u"])
def test_garbled_length_is_refused(value):
    with pytest.raises(pcell.PCellError, match="not a length"):
        pcell.check("cmim", {"w": value})


def test_length_off_grid_is_refused():
    with pytest.raises(pcell.PCellError, match="grid"):
        pcell.check("cmim", {"w": "7.002"})


def test_bent_rppd_is_refused():
    assert pcell.check("rppd", {"b": 0}) == {"b": "0"}
    with pytest.raises(pcell.PCellError, match="outside 0 to 0"):
        pcell.check("rppd", {"b": 1})


def test_rppd_value_agrees_with_the_pcell_label(kit, cache):
    # The PCell prints its own value on the TEXT layer: 1167.668 ohm for 0.5 by 2 um
    assert pcell.rppd_ohms(0.5, 2) == pytest.approx(1167.668, abs=0.01)
    assert pcell.rppd_ohms(2, 1) == pytest.approx(164.611, abs=0.01)
    assert pcell.rppd_ohms(2, 1, sheet=286.0) > pcell.rppd_ohms(2, 1)


def test_export_lists_the_plates_of_a_mim_and_the_ends_of_a_resistor(kit, cache):
    print("exporting cmim 7 by 7 um and rppd 0.5 by 2 um")
    mim = pcell.export("cmim", {"w": 7, "l": 7}, kit, cache)
    assert mim.boxes("mim") == [(0, 0, 7000, 7000)]
    assert len(mim.boxes("metal5")) == len(mim.boxes("topmetal1")) == 1
    resistor = pcell.export("rppd", {"w": 0.5, "l": 2, "b": 0}, kit, cache)
    ends = resistor.boxes("metal1_pin")
    assert len(ends) == 2 and ends[0][3] < 0 < 2000 < ends[1][1]
    with pytest.raises(pcell.PCellError, match="no mim shape"):
        resistor.boxes("mim")
