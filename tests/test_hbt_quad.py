"""Common-centroid HBT quad"""

import klayout.db as db
import pytest

from wesmi.primitives.guard_ring import ringed_netlist
from wesmi.primitives.hbt_quad import DEVICES, PORTS, ROWS, HbtQuad
from wesmi.sizing import SizingError


def centroid(devices):
    places = [(row, column) for row, names in enumerate(ROWS)
              for column, name in enumerate(names) if name in devices]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def test_each_pair_shares_its_centroid():
    assert centroid({"Q5"}) == centroid({"Q6"})
    assert centroid({"Q7"}) == centroid({"Q8"})


def test_lo_and_output_groups_share_the_array_centre():
    centre = (0.5, 2.5)
    assert centroid({"Q5", "Q8"}) == centroid({"Q6", "Q7"}) == centre
    assert centroid({"Q5", "Q7"}) == centroid({"Q6", "Q8"}) == centre


def test_every_row_ends_in_dummies():
    for names in ROWS:
        assert names[0] == names[-1] == "D"
        assert sorted(names[1:-1]) == sorted(DEVICES)


def test_netlist_follows_the_intended_connectivity():
    text = HbtQuad(nx=3).netlist()
    assert "m=" not in text
    units = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(units) == 12
    for name, nets in DEVICES.items():
        mine = [unit for unit in units if unit[0].startswith(f"X{name}")]
        assert len(mine) == 2
        assert all(unit[1:4] == list(nets) and unit[4] == "sub" for unit in mine)
    dummies = [unit for unit in units if unit[0].startswith("XD")]
    assert len(dummies) == 4
    assert all(unit[1:4] == ["gnd", "gnd", "gnd"] for unit in dummies)
    assert all("Nx=3" in unit for unit in units)
    assert f".subckt hbt_quad {' '.join(PORTS)}" in text


def test_ringed_netlist_ties_the_substrate_to_gnd():
    text = ringed_netlist(HbtQuad())
    assert " sub " not in text and not text.rstrip().endswith("sub")
    assert ".subckt hbt_quad out_p out_n lo_p lo_n tail_a tail_b gnd\n" in text


@pytest.mark.parametrize("nx", [0, 11])
def test_unit_size_outside_the_model_is_refused(nx):
    with pytest.raises(SizingError, match=f"nx = {nx} is outside 1 to 10"):
        HbtQuad(nx=nx)


def read_top(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def labels(layout, top):
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append(shape.text.string)
    return found


@pytest.mark.parametrize("name", ["hbt_quad", "hbt_quad_nx1"])
def test_quad_layout_places_two_mirrored_rows(built, name):
    gds, _ = built[name]
    layout, top = read_top(gds, name)
    instances = list(top.each_inst())
    assert len(instances) == 12
    assert sum(1 for inst in instances if inst.trans.is_mirror()) == 6
    assert sorted(set(labels(layout, top))) == sorted(PORTS)


def test_ringed_quad_labels_gnd_once_and_no_substrate_port(built):
    gds, _ = built["hbt_quad_ring"]
    layout, top = read_top(gds, "hbt_quad_ring")
    names = set(labels(layout, top))
    assert names == set(PORTS) - {"sub"}


def test_via_counts_carry_the_switched_current(built):
    # Each active unit carries up to 0.75 mA, half a 1.5 mA tail, and the kit
    # allows 0.4 mA per via at 105 C, so its collector needs four Via1 cuts
    gds, _ = built["hbt_quad"]
    layout, top = read_top(gds, "hbt_quad")
    counts = {name: db.Region(top.shapes(layout.layer(*key))).count()
              for name, key in {"via1": (19, 0), "via2": (29, 0), "via3": (49, 0),
                                "via4": (66, 0)}.items()}
    active, dummies = 8, 4
    assert counts["via1"] == active * (4 + 2) + dummies * (2 + 2)
    assert counts["via2"] == active * (4 + 4 + 2) + dummies * (2 + 2 + 2)
    assert counts["via3"] == active * 4 + 2 * 2 * 4
    assert counts["via4"] == 4 * 2 * 4
