"""Emitter-degenerated HBT mirror"""

import klayout.db as db
import pytest

from wesmi import pcell
from wesmi.build import build_cell
from wesmi.sizing import SizingError
from wesmi.primitives import hbt_mirror
from wesmi.primitives.guard_ring import ringed_netlist
from wesmi.primitives.hbt_mirror import PORTS, HbtMirror, resistor_unit, row_order

ACTIV = (1, 0)
VIA2 = (29, 0)
RING_NM = 500
SPACING_NM = 1000


def units_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parallel_ohms(units, emitter_prefix):
    """Sum the conductance of the rppd units from nets starting with EMITTER_PREFIX to gnd."""
    conductance = 0.0
    for unit in units:
        if unit[4] != "rppd" or not unit[2].startswith(emitter_prefix):
            continue
        assert unit[1] == "gnd" and unit[3] == "sub"
        values = dict(word.split("=") for word in unit[5:])
        conductance += 1 / pcell.rppd_ohms(float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return 1 / conductance


def centroid(order, device):
    places = [index for index, name in enumerate(order) if name == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratio, units", [(1, 2), (2, 1), (2, 2), (3, 2), (4, 1)])
def test_row_shares_one_centroid(ratio, units):
    order = row_order(units, ratio)
    print(f"ratio {ratio}, {units} units of Q2: {''.join(order)}")
    assert order.count("A") == units and order.count("B") == units * ratio
    assert order == order[::-1]
    assert centroid(order, "A") == centroid(order, "B")


def test_row_with_two_odd_counts_is_not_symmetric():
    order = row_order(1, 3)
    assert order.count("A") == 1 and order.count("B") == 3
    assert centroid(order, "A") != centroid(order, "B")


@pytest.mark.parametrize("ratio, units", [(1, 2), (2, 1), (3, 1)])
def test_netlist_follows_the_intended_connectivity(ratio, units):
    mirror = HbtMirror(ratio=ratio, units=units, degeneration=60.0 / units)
    text = mirror.netlist()
    print(text)
    assert "m=" not in text
    assert f".subckt hbt_mirror {' '.join(PORTS)}\n" in text
    found = units_of(text)
    transistors = [unit for unit in found if unit[5] == "npn13G2"]
    resistors = [unit for unit in found if unit[4] == "rppd"]
    q2 = [unit for unit in transistors if unit[0].startswith("XQ2_")]
    q3 = [unit for unit in transistors if unit[0].startswith("XQ3_")]
    assert len(q2) == units and len(q3) == units * ratio
    assert len(transistors) == units * (1 + ratio) + 2
    assert len(resistors) == mirror.per_unit * units * (1 + ratio) + 2

    # Check Q2 is diode-connected and Q3 mirrors it, each unit on its own emitter
    assert all(unit[1:3] == ["in", "in"] and unit[4] == "sub" for unit in q2)
    assert all(unit[1:3] == ["out", "in"] and unit[4] == "sub" for unit in q3)
    emitters = [unit[3] for unit in q2 + q3]
    assert len(set(emitters)) == len(emitters)
    for emitter in emitters:
        mine = [unit for unit in resistors if unit[2] == emitter]
        assert len(mine) == mirror.per_unit

    # Check R3 is R2 over the ratio, and R2 is the asked degeneration
    r2, r3 = parallel_ohms(resistors, "e2_"), parallel_ohms(resistors, "e3_")
    assert r3 == pytest.approx(r2 / ratio, rel=1e-9)
    assert r2 == pytest.approx(mirror.degeneration, rel=hbt_mirror.TOLERANCE)

    # Check the dummies are tied to gnd
    dummies = [unit for unit in found if unit[0].startswith(("XQD", "XRD"))]
    assert len(dummies) == 4
    assert all(unit[1:4] == ["gnd", "gnd", "gnd"] for unit in dummies if unit[0].startswith("XQD"))
    assert all(unit[1:3] == ["gnd", "gnd"] for unit in dummies if unit[0].startswith("XRD"))


def test_ringed_netlist_puts_the_substrate_on_gnd():
    text = ringed_netlist(HbtMirror())
    assert ".subckt hbt_mirror in out gnd\n" in text
    assert all("sub" not in unit for unit in units_of(text))


def test_default_mirror_uses_two_units_under_each_hbt():
    mirror = HbtMirror()
    assert (mirror.per_unit, mirror.length) == (2, 0.655)
    assert mirror.r2_ohms == pytest.approx(30.0, rel=0.002)


def test_least_count_is_chosen():
    assert resistor_unit(30.0, 2, 2.0, 2) == (2, 0.655)
    assert resistor_unit(30.0, 2, 2.0, 5)[0] == 2
    assert resistor_unit(1000.0, 2, 2.0, 2)[0] == 1
    assert resistor_unit(1000.0, 2, 2.0, 5)[0] == 1


@pytest.mark.parametrize("ratio", [0, -1, 1.5, True, "2"])
def test_ratio_that_is_not_a_whole_number_of_one_or_more_is_refused(ratio):
    with pytest.raises(SizingError, match="ratio"):
        HbtMirror(ratio=ratio)


@pytest.mark.parametrize("units", [0, 2.0])
def test_bad_unit_count_is_refused(units):
    with pytest.raises(SizingError, match="units"):
        HbtMirror(units=units)


@pytest.mark.parametrize("ohms", [0, -30.0, "30", None, False])
def test_garbled_degeneration_is_refused(ohms):
    with pytest.raises(SizingError, match="degeneration"):
        HbtMirror(degeneration=ohms)


def test_degeneration_just_past_the_shortest_unit_is_refused():
    # Two 2 um units of the kit's 0.5 um least length under each of two HBT
    # units give 24.95 ohm, the least that the default pitch can make
    HbtMirror(degeneration=25.0)
    with pytest.raises(SizingError, match="cannot be made"):
        HbtMirror(degeneration=24.9)


def test_degeneration_just_past_the_longest_unit_is_refused():
    # One 500 um unit under each of two HBT units gives 32420 ohm
    HbtMirror(degeneration=32400.0)
    with pytest.raises(SizingError, match="longer than"):
        HbtMirror(degeneration=32500.0)


def test_degeneration_that_no_snapped_length_meets_is_refused(monkeypatch):
    monkeypatch.setattr(hbt_mirror, "TOLERANCE", 1e-9)
    with pytest.raises(SizingError, match="cannot be made"):
        HbtMirror(degeneration=30.0)


def test_narrow_pitch_that_fits_too_few_resistors_is_refused():
    # Units of Nx = 1 leave room for one 2 um rppd under each, which cannot reach 30 ohm
    with pytest.raises(SizingError, match="cannot be made"):
        HbtMirror(nx=1)
    assert HbtMirror(nx=1, degeneration=60.0).per_unit == 1


@pytest.mark.parametrize("nx", [0, 11])
def test_unit_size_outside_the_model_is_refused(nx):
    with pytest.raises(SizingError, match=f"nx = {nx} is outside 1 to 10"):
        HbtMirror(nx=nx)


def test_resistor_width_outside_the_range_is_refused():
    with pytest.raises(SizingError, match="resistor_width = 0.45 is outside 0.5 to 50 um"):
        HbtMirror(resistor_width=0.45)


def read_top(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


def placed(top, prefix):
    return sorted((inst for inst in top.each_inst() if inst.cell.name.startswith(prefix)),
                  key=lambda inst: inst.trans.disp.x)


def read_row_order(layout, top):
    """Tell each HBT column's device from the Via2 cuts of its collector on the in or out track."""
    where = labels(layout, top)
    cuts = db.Region(top.shapes(layout.layer(*VIA2)))
    unit = placed(top, "npn13G2")[0].cell
    activ = db.Region(unit.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    centre = activ.center().x
    order = []
    for inst in placed(top, "npn13G2"):
        x = inst.trans.disp.x + centre
        hits = {net for net in ("in", "out")
                if not cuts.interacting(db.Region(db.Box(x - 400, where[net][1] - 500,
                                                         x + 400, where[net][1] + 500))).is_empty()}
        order.append({frozenset({"in"}): "A", frozenset({"out"}): "B"}.get(frozenset(hits), "D"))
    return order


@pytest.mark.parametrize("name, ratio, units", [("hbt_mirror", 1, 2), ("hbt_mirror_ratio2", 2, 1)])
def test_layout_row_order_and_dummies(built, name, ratio, units):
    gds, _ = built[name]
    layout, top = read_top(gds, name)
    mirror = HbtMirror(ratio=ratio, units=units, degeneration=60.0 / units)
    order = read_row_order(layout, top)
    print(f"{name}: HBT row {''.join(order)}")
    assert order == ["D"] + mirror.order + ["D"]

    # Check the resistor row holds its units and two dummies at one pitch
    resistors = placed(top, "rppd")
    assert len(resistors) == mirror.per_unit * len(mirror.order) + 2
    steps = {b.trans.disp.x - a.trans.disp.x for a, b in zip(resistors, resistors[1:])}
    assert max(steps) - min(steps) <= 10
    hbts = placed(top, "npn13G2")
    assert all(inst.trans.disp.y == 0 and not inst.trans.is_mirror() for inst in hbts)
    assert all(inst.trans.disp.y < -3000 for inst in resistors)


@pytest.mark.parametrize("name", ["hbt_mirror", "hbt_mirror_ratio2"])
def test_ringed_mirror_labels_and_ring_around_both_rows(built, name):
    gds, _ = built[name]
    layout, top = read_top(gds, name)
    assert set(labels(layout, top)) == {"in", "out", "gnd"}

    # Check the ring's opening clears the HBT Activ and the rppd units by its spacing
    opening = db.Region(top.shapes(layout.layer(*ACTIV))).bbox().enlarged(-RING_NM, -RING_NM)
    activ, resistors = db.Region(), db.Region()
    for inst in top.each_inst():
        if inst.cell.name.startswith("npn13G2"):
            activ += db.Region(inst.cell.begin_shapes_rec(layout.layer(*ACTIV))).transformed(inst.trans)
        else:
            resistors += db.Region(inst.cell.bbox()).transformed(inst.trans)
    hbt, rppd = activ.bbox(), resistors.bbox()
    assert (hbt.left - opening.left, opening.right - hbt.right, opening.top - hbt.top) == (SPACING_NM,) * 3
    assert rppd.bottom - opening.bottom > SPACING_NM
    assert opening.left < rppd.left and rppd.right < opening.right


def test_standalone_mirror_labels_the_substrate(tmp_path, kit):
    print("building a standalone mirror")
    gds, spice = build_cell("mirror_alone", {"primitive": "hbt_mirror"}, kit, tmp_path)
    layout, top = read_top(gds, "mirror_alone")
    assert set(labels(layout, top)) == set(PORTS)
    assert ".subckt mirror_alone in out gnd sub\n" in spice.read_text()
