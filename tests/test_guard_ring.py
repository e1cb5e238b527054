"""Substrate guard ring"""

import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from wesmi.build import build_cell, read_sizing
from wesmi.magic import Box, Cell, Drawn, MagicError
from wesmi.primitives.guard_ring import GuardRing, enclose, ringed_netlist, ringed_ports
from wesmi.primitives.hbt_unit import HbtUnit

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)


def ring_gap(gds, name, ring_nm):
    """Return the four gaps between the ring's Activ and the PCells' Activ, in nm."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    ring = db.Region(top.shapes(layout.layer(*ACTIV))).bbox()
    devices = db.Region()
    for instance in top.each_inst():
        child = db.Region(instance.cell.begin_shapes_rec(layout.layer(*ACTIV)))
        devices += child.transformed(instance.trans)
    inner = ring.enlarged(-ring_nm, -ring_nm)
    box = devices.bbox()
    return (box.left - inner.left, box.bottom - inner.bottom,
            inner.right - box.right, inner.top - box.top)


def test_ring_sits_at_its_spacing_from_the_quad(built):
    gds, _ = built["hbt_quad_ring"]
    assert ring_gap(gds, "hbt_quad_ring", 500) == (1000, 1000, 1000, 1000)


def test_ring_is_contacted_and_covered_in_metal1(built):
    gds, _ = built["guard_ring"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("guard_ring")
    activ = db.Region(top.shapes(layout.layer(*ACTIV))).merged()
    metal1 = db.Region(top.shapes(layout.layer(*METAL1))).merged()
    contacts = db.Region(top.shapes(layout.layer(*CONT)))
    assert activ.count() == 1
    assert next(activ.each()).holes() == 1
    assert (activ - metal1).is_empty()
    # Every side of the ring carries contacts at a pitch of 0.34 um
    perimeter = activ.bbox().perimeter()
    assert contacts.count() >= 0.9 * perimeter / 340


def test_spacing_cut_patch_moves_the_ring_to_a_tenth_of_a_micron(tmp_path, kit):
    copy = tmp_path / "project"
    (copy / "sizing").mkdir(parents=True)
    shutil.copy(ROOT / "sizing" / "primitives.toml", copy / "sizing")
    patch = ROOT / "tests" / "faults" / "quad_ring_spacing_cut.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    entry = read_sizing(copy / "sizing" / "primitives.toml")["hbt_quad_ring"]
    print("building the ringed quad with the spacing cut")
    gds, _ = build_cell("hbt_quad_ring", entry, kit, tmp_path / "build")
    assert ring_gap(gds, "hbt_quad_ring", 500) == (100, 100, 100, 100)


@pytest.mark.parametrize("patch", ["quad_ring_spacing_cut.patch", "quad_channel_order.patch"])
def test_fault_patches_say_so_and_apply(tmp_path, patch):
    path = ROOT / "tests" / "faults" / patch
    assert path.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    shutil.copytree(ROOT / "wesmi", tmp_path / "wesmi")
    subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=tmp_path, check=True)


def test_narrow_ring_is_refused():
    GuardRing(0.3)
    with pytest.raises(MagicError, match="narrower"):
        GuardRing(0.295)


def test_negative_spacing_is_refused():
    drawn = Drawn(Box(0, 0, 10000, 10000))
    enclose(Cell("zero"), drawn, GuardRing(), 0.0)
    with pytest.raises(MagicError, match="negative"):
        enclose(Cell("negative"), drawn, GuardRing(), -0.005)


def test_ringed_ports_drop_the_substrate():
    assert ringed_ports(("c", "b", "e", "sub")) == ("c", "b", "e", "gnd")
    assert ringed_ports(("out", "gnd", "sub")) == ("out", "gnd")


def test_ringed_netlist_puts_the_bulk_on_gnd():
    text = ringed_netlist(HbtUnit(nx=2))
    assert ".subckt hbt_unit c b e gnd\n" in text
    assert "XQ1 c b e gnd npn13G2 Nx=2" in text
