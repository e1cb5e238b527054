"""cap_cmim unit array"""

import os
import re
import subprocess

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from wesmi.sizing import SizingError
from wesmi.primitives.cmim_array import (CMIM_AREA, CMIM_PERIMETER, METAL5_ENCLOSURE, PORTS,
                                         CmimArray, unit_capacitance)

MIM = (36, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
METAL5_TEXT = (67, 25)
TOPMETAL1_TEXT = (126, 25)

BENCH = ROOT / "benches" / "cmim_ac.sp"
STAND_INS = CASES / "cmim_arrays.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

PCELL_VALUE = """
import pya
declaration = pya.Library.library_by_name("SG13_dev").layout().pcell_declaration("cmim")
for parameter in declaration.get_parameters():
    if parameter.name in ("C", "w", "l"):
        print(f"{parameter.name} = {parameter.default}")
"""


def femto(value):
    return value * 1e15


def test_unit_capacitance_by_hand():
    # 10 by 10 um: 1.5 fF/um2 over 100 um2 and 40 aF/um over twice 20 um
    assert femto(unit_capacitance(10, 10)) == pytest.approx(151.6, abs=1e-9)
    assert femto(unit_capacitance(20, 20)) == pytest.approx(603.2, abs=1e-9)
    assert femto(unit_capacitance(7, 7)) == pytest.approx(74.62, abs=1e-9)


def test_unequal_sides_give_the_same_value_in_both_orders():
    assert unit_capacitance(10, 20) == pytest.approx(unit_capacitance(20, 10))
    assert femto(unit_capacitance(10, 20)) == pytest.approx(302.4, abs=1e-9)
    assert CmimArray(w=10, l=20).capacitance == pytest.approx(CmimArray(w=20, l=10).capacitance)


def test_corner_area_term_scales_the_area_only():
    assert femto(unit_capacitance(10, 10, area=1.1 * CMIM_AREA)) == pytest.approx(166.6, abs=1e-9)
    assert femto(unit_capacitance(10, 10, area=0.9 * CMIM_AREA)) == pytest.approx(136.6, abs=1e-9)


def test_array_capacitance_counts_its_units():
    print("nominal capacitance of the two sizing entries")
    assert femto(CmimArray().capacitance) == pytest.approx(606.4, abs=1e-9)
    assert femto(CmimArray(w=20, l=20, units=9, columns=3).capacitance) == pytest.approx(5428.8, abs=1e-9)
    assert CmimArray(units=6, columns=3).capacitance == pytest.approx(6 * unit_capacitance(10, 10))


def test_constants_are_the_kits_model(kit):
    library = (kit.models / "capacitors_mod.lib").read_text()
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", library, re.M | re.I)
    assert model, "capacitors_mod.lib has no cmim_core model"
    terms = dict(re.findall(r"(\w+)=(\S+)", model.group(1)))
    assert terms["CJ"] == "cap_carea"
    assert float(terms["CJSW"]) == CMIM_PERIMETER

    corners = (kit.models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corners, re.M | re.S)
    assert typical, "cornerCAP.lib has no cap_typ section"
    area = re.search(r"cap_carea\s*=\s*(\S+)", typical.group(1))
    assert float(area.group(1)) == CMIM_AREA


def test_model_agrees_with_the_pcell_value(kit, tmp_path):
    script = tmp_path / "pcell_value.py"
    script.write_text(PCELL_VALUE)
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout))
    print("reading the cmim PCell's own capacitance with klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env,
                            capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert values.get("C") == "74.6f", result.stdout + result.stderr

    # The PCell's 74.6 fF is its default of 6.99 um a side plus a 0.01 um
    # line-width delta, which is the model's 7 by 7 um unit
    assert values["w"] == values["l"] == "6.99u"
    assert round(femto(unit_capacitance(7, 7)), 1) == 74.6


def test_netlist_lists_one_unit_an_instance_top_plate_first():
    text = CmimArray(w=12.5, l=8, units=6, columns=3).netlist()
    assert "m=" not in text
    assert f".subckt cmim_array {' '.join(PORTS)}\n" in text
    units = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(units) == 6
    assert len({unit[0] for unit in units}) == 6
    for unit in units:
        assert unit[1:4] == ["top", "bottom", "cap_cmim"]
        assert unit[4:] == ["w=12.5u", "l=8u"]


def test_netlist_takes_other_nets():
    text = CmimArray(units=2, columns=1).netlist(ports=("rf", "base"), nets={"top": "rf", "bottom": "base"})
    assert ".subckt cmim_array rf base\n" in text
    assert text.count("rf base cap_cmim") == 2


@pytest.mark.parametrize("units, columns", [(1, 1), (4, 4), (4, 2), (9, 3), (6, 1)])
def test_counts_that_fill_rows_are_accepted(units, columns):
    array = CmimArray(units=units, columns=columns)
    assert array.rows * array.columns == units


@pytest.mark.parametrize("units, columns, message", [
    (0, 1, "units = 0 is below 1"), (-2, 1, "units = -2 is below 1"), (4, 0, "columns = 0 is below 1"),
    (4, 3, "do not fill"), (4, 5, "do not fill"), (9, 2, "do not fill")])
def test_counts_that_cannot_be_drawn_are_refused(units, columns, message):
    with pytest.raises(SizingError, match=message):
        CmimArray(units=units, columns=columns)


@pytest.mark.parametrize("key, value", [("units", "4"), ("units", 2.5), ("units", True),
                                        ("columns", None), ("columns", 2.0)])
def test_garbled_counts_are_refused(key, value):
    with pytest.raises(SizingError, match=f"{key} = .* is not a whole number"):
        CmimArray(**{key: value})


@pytest.mark.parametrize("side", [2.4, 75, "10u", " 20 "])
def test_unit_sides_in_range_are_accepted(side):
    CmimArray(w=side, l=side)


@pytest.mark.parametrize("key, value, message", [
    ("w", 2.395, "under 2.4 um"), ("l", 2.395, "under 2.4 um"), ("w", 1.14, "under 2.4 um"),
    ("w", 75.005, "outside"), ("l", 80, "outside"), ("w", 0, "outside"),
    ("w", "ten", "not a length"), ("l", "10 um", "not a length"), ("w", -5, "not a length"),
    ("w", 10.002, "off the 5 nm grid")])
def test_unit_sides_out_of_range_or_garbled_are_refused(key, value, message):
    with pytest.raises(SizingError, match=f"{key} = .*{message}"):
        CmimArray(**{key: value})


def read_top(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def flat(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def spot(point):
    return db.Region(db.Box(point, point).enlarged(1, 1))


def texts(layout, top, layer):
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}


@pytest.mark.parametrize("name, units", [("cmim_array", 4), ("cmim_array_decap", 9)])
def test_layout_places_every_unit_and_joins_both_plates(built, name, units):
    gds, spice = built[name]
    print(f"reading {gds.name}")
    layout, top = read_top(gds, name)
    assert sum(1 for _ in top.each_inst()) == units
    mim = flat(layout, top, MIM)
    assert mim.count() == units
    assert flat(layout, top, TOPMETAL1).count() == 1
    metal5 = flat(layout, top, METAL5)
    assert metal5.count() == 1
    # Every MIM keeps the Metal5 enclosure of Mim.c, and no two MIMs are closer than Mim.b
    assert (mim.sized(METAL5_ENCLOSURE) - metal5).is_empty()
    assert mim.space_check(600).is_empty()
    lines = spice.read_text().splitlines()
    assert sum(1 for line in lines if line.startswith("XC")) == units


@pytest.mark.parametrize("name", ["cmim_array", "cmim_array_decap"])
def test_ports_are_labelled_on_their_plates(built, name):
    gds, _ = built[name]
    layout, top = read_top(gds, name)
    upper = texts(layout, top, TOPMETAL1_TEXT)
    lower = texts(layout, top, METAL5_TEXT)
    assert set(upper) == {"top"} and set(lower) == {"bottom"}
    assert flat(layout, top, TOPMETAL1).interacting(spot(upper["top"])).count() == 1

    # Keep the bottom label on the bare Metal5 rim, clear of every MIM and plate
    rim = spot(lower["bottom"])
    assert flat(layout, top, METAL5).interacting(rim).count() == 1
    assert flat(layout, top, MIM).interacting(rim).is_empty()
    assert flat(layout, top, TOPMETAL1).interacting(rim).is_empty()


def run_bench(kit, folder, parasitics, stand_ins=STAND_INS):
    """Run the bench deck at tt on stand-in arrays, and return ngspice's exit code and the figures."""
    title, body = BENCH.read_text().split("\n", 1)
    values = " ".join(f"{name}={value}f" for name, value in parasitics.items())
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.lib {kit.models / 'cornerCAP.lib'} cap_typ\n.param {values}\n"
                    f".include {stand_ins}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running cmim_ac on stand-ins with {values}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def parasitics(array=(5, 3, 6), decap=(10, 20, 40)):
    names = ("plates", "top", "bottom")
    return {**{f"array_{name}": value for name, value in zip(names, array)},
            **{f"decap_{name}": value for name, value in zip(names, decap)}}


def test_bench_reads_the_stand_in_arrays_by_hand(kit, tmp_path):
    code, figures = run_bench(kit, tmp_path, parasitics())
    assert code == 0
    assert figures["array_unit_ff"] == pytest.approx(151.6, rel=1e-4)
    assert figures["decap_unit_ff"] == pytest.approx(603.2, rel=1e-4)

    # The bench sees the plates' coupling and the top plate's substrate capacitance
    for frequency in ("70meg", "2g4"):
        assert figures[f"array_c_{frequency}_ff"] == pytest.approx(606.4 + 8, rel=1e-4)
        assert figures[f"decap_c_{frequency}_ff"] == pytest.approx(5428.8 + 30, rel=1e-4)
    assert figures["array_share_pct"] == pytest.approx(100 * 8 / 606.4, rel=1e-3)
    assert figures["decap_share_pct"] == pytest.approx(100 * 30 / 5428.8, rel=1e-3)
    assert figures["array_bottom_substrate_ff"] == pytest.approx(6, rel=1e-3)
    assert figures["decap_bottom_substrate_ff"] == pytest.approx(40, rel=1e-3)


def test_bench_tells_the_bottom_plate_from_the_top_in_both_orders(kit, tmp_path):
    code, figures = run_bench(kit, tmp_path, parasitics(array=(5, 6, 3), decap=(10, 40, 20)))
    assert code == 0
    assert figures["array_bottom_substrate_ff"] == pytest.approx(3, rel=1e-3)
    assert figures["decap_bottom_substrate_ff"] == pytest.approx(20, rel=1e-3)
    assert figures["array_share_pct"] == pytest.approx(100 * 11 / 606.4, rel=1e-3)


@pytest.mark.parametrize("share, array, decap", [
    (3.01, 0.0301 * 606.4, 0.0151 * 5428.8), (2.99, 0.0299 * 606.4, 0.0149 * 5428.8)])
def test_bench_resolves_shares_either_side_of_the_limits(kit, tmp_path, share, array, decap):
    code, figures = run_bench(kit, tmp_path, parasitics(array=(array / 2, array / 2, 1),
                                                         decap=(decap / 2, decap / 2, 1)))
    assert code == 0
    assert figures["array_share_pct"] == pytest.approx(share, abs=1e-3)
    assert figures["decap_share_pct"] == pytest.approx(share - 1.5, abs=1e-3)


def test_bench_fails_on_a_missing_array(kit, tmp_path):
    stand_ins = tmp_path / "missing.spice"
    stand_ins.write_text(STAND_INS.read_text().replace(".subckt cmim_array_decap ", ".subckt other "))
    code, figures = run_bench(kit, tmp_path, parasitics(), stand_ins)
    assert code != 0
    assert not figures


def test_bench_fails_on_a_garbled_netlist(kit, tmp_path):
    stand_ins = tmp_path / "garbled.spice"
    stand_ins.write_text(STAND_INS.read_text().replace("XC3 top bottom cap_cmim w=10u l=10u",
                                                       "XC3 top bottom cap_cmim w=ten l=10u"))
    code, figures = run_bench(kit, tmp_path, parasitics(), stand_ins)
    assert code != 0
    assert not figures
