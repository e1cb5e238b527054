"""Substrate guard ring"""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from wesmi.build import build_cell, read_sizing
from wesmi.magic import Box, Cell, Drawn
from wesmi.primitives.guard_ring import MIN_SPACING, GuardRing, enclose, ringed_netlist, ringed_ports
from wesmi.primitives.hbt_unit import HbtUnit
from wesmi.sizing import SizingError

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


def test_spacing_cut_patch_moves_the_ring_to_a_tenth_of_a_micron(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "wesmi", copy / "wesmi")
    patch = ROOT / "tests" / "faults" / "quad_ring_spacing_cut.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    entry = read_sizing(ROOT / "sizing" / "primitives.toml")["hbt_quad_ring"]

    # Build from the patched copy in a separate interpreter, so this session's modules stay clean
    print("building the ringed quad with the spacing cut")
    script = ("import sys, tomllib; from pathlib import Path; from wesmi import kit; "
              "from wesmi.build import build_cell; "
              "entry = tomllib.loads(sys.argv[1])['cell']; "
              "build_cell('hbt_quad_ring', entry, kit.load(), Path(sys.argv[2]))")
    ring = entry["guard_ring"]
    text = (f'[cell]\nprimitive = "hbt_quad"\nnx = {entry["nx"]}\n'
            f'guard_ring = {{ spacing = {ring["spacing"]}, ring = {ring["ring"]} }}\n')
    subprocess.run([sys.executable, "-c", script, text, str(tmp_path / "build")], cwd=copy,
                   check=True, env={**os.environ, "PYTHONPATH": str(copy)})
    gds = tmp_path / "build" / "gds" / "hbt_quad_ring.gds"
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
    with pytest.raises(SizingError, match="guard_ring.ring = 0.295 is narrower"):
        GuardRing(0.295)


# Widths that an odd multiple of 5 nm once put the gnd label off grid
@pytest.mark.parametrize("ring", [0.445, 0.395, 0.745, 0.485, 0.345, 0.315, 0.955, 0.655, 1.765, 0.635])
def test_ring_widths_on_the_5_nm_grid_are_drawn(ring):
    cell = Cell("odd")
    outer = GuardRing(ring).draw(cell, Box(0, 0, 10000, 10000))
    assert outer.width == 10000 + 2 * round(ring * 1000)


@pytest.mark.parametrize("ring, words", [(0.4453, "off the 5 nm grid"), ("0.5", "not a length"),
                                         (True, "not a length"), (None, "not a length")])
def test_garbled_ring_widths_are_refused(ring, words):
    with pytest.raises(SizingError, match=f"guard_ring.ring = .* {words}"):
        GuardRing(ring)


def test_spacing_just_under_the_least_is_refused():
    drawn = Drawn(Box(0, 0, 10000, 10000))
    enclose(Cell("least"), drawn, GuardRing(), MIN_SPACING / 1000)
    with pytest.raises(SizingError, match="guard_ring.spacing = 0.535 is under 0.54 um.*pSD.b"):
        enclose(Cell("close"), drawn, GuardRing(), 0.535)


@pytest.mark.parametrize("spacing, words", [(-0.005, "under 0.54 um"), (0.0, "under 0.54 um"),
                                            (1.0004, "off the 5 nm grid"), ("1", "not a length")])
def test_negative_garbled_and_off_grid_spacings_are_refused(spacing, words):
    drawn = Drawn(Box(0, 0, 10000, 10000))
    with pytest.raises(SizingError, match=f"guard_ring.spacing = .* {words}"):
        enclose(Cell("bad"), drawn, GuardRing(), spacing)


def test_ringed_ports_drop_the_substrate():
    assert ringed_ports(("c", "b", "e", "sub")) == ("c", "b", "e", "gnd")
    assert ringed_ports(("out", "gnd", "sub")) == ("out", "gnd")


def test_ringed_netlist_puts_the_bulk_on_gnd():
    text = ringed_netlist(HbtUnit(nx=2))
    assert ".subckt hbt_unit c b e gnd\n" in text
    assert "XQ1 c b e gnd npn13G2 Nx=2" in text
