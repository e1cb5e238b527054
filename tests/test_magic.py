"""Magic Tcl writer"""

import klayout.db as db
import pytest

from wesmi import pcell
from wesmi.magic import Box, Cell, MagicError, ring_boxes


def test_box_refuses_zero_and_negative_sizes():
    Box(0, 0, 5, 5)
    for corners in ((0, 0, 0, 5), (0, 0, 5, 0), (10, 0, 5, 5), (0, 10, 5, 5)):
        with pytest.raises(MagicError, match="no area"):
            Box(*corners)


def test_box_refuses_off_grid_and_fractional_coordinates():
    with pytest.raises(MagicError, match="grid"):
        Box(0, 0, 12, 10)
    with pytest.raises(MagicError, match="whole number"):
        Box(0, 0, 10.0, 10)


def test_box_grow_and_tcl():
    box = Box(0, 100, 50, 300)
    assert box.grow(10) == Box(-10, 90, 60, 310)
    assert box.tcl() == "0.000um 0.100um 0.050um 0.300um"


def test_ring_width_limits():
    outer = Box(0, 0, 1000, 2000)
    assert len(ring_boxes(outer, 495)) == 4
    for width in (0, -5, 500):
        with pytest.raises(MagicError):
            ring_boxes(outer, width)


def test_tcl_reads_pcells_readonly_and_paints_cuts_last(kit, cache):
    unit = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    cell = Cell("small")
    cell.place(unit, 0, 0)
    cell.paint("v1", Box(0, 0, 200, 200))
    cell.paint("m1", Box(-100, -100, 300, 300))
    cell.label("a", "m1", Box(0, 0, 100, 100))
    text = cell.tcl("/tmp/small.gds")
    lines = text.splitlines()
    assert lines.index("gds readonly true") < lines.index(f"gds read {unit.gds}")
    assert "getcell npn13G2_Nx1 child 0 0 parent 0.000um 0.000um" in lines
    assert lines.index("paint m1") < lines.index("paint v1")
    assert "label a FreeSans 0.1um 0 0 0 c metal1" in lines
    assert "port make 1" in lines
    assert "gds write /tmp/small.gds" in lines


def test_cell_refuses_unknown_layers_and_repeated_ports():
    cell = Cell("small")
    with pytest.raises(MagicError, match="no layer"):
        cell.paint("poly", Box(0, 0, 10, 10))
    cell.label("a", "m1", Box(0, 0, 10, 10))
    with pytest.raises(MagicError, match="twice"):
        cell.label("a", "m2", Box(0, 0, 10, 10))
    with pytest.raises(MagicError, match="not a metal"):
        cell.label("b", "v1", Box(0, 0, 10, 10))
    with pytest.raises(MagicError, match="letters"):
        Cell("bad name")


def test_written_gds_holds_the_instance_shapes_and_label(kit, cache, tmp_path):
    print("writing a small cell with Magic")
    unit = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    cell = Cell("small")
    cell.place(unit, 10000, 0, mirror=True)
    cell.paint("m3", Box(0, 0, 1000, 1000))
    cell.label("net", "m3", Box(100, 100, 500, 500))
    gds = cell.write(tmp_path / "small.gds", tmp_path / "magic", kit)

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("small")
    instances = list(top.each_inst())
    assert len(instances) == 1
    assert instances[0].cell.name == "npn13G2_Nx1"
    assert instances[0].trans.disp == db.Vector(10000, 0)
    assert instances[0].trans.is_mirror()
    texts = [shape.text.string for shape in top.shapes(layout.layer(30, 0)).each() if shape.is_text()]
    texts += [shape.text.string for shape in top.shapes(layout.layer(30, 25)).each() if shape.is_text()]
    assert "net" in texts
    metal3 = db.Region(top.shapes(layout.layer(30, 0)))
    assert metal3.bbox() == db.Box(0, 0, 1000, 1000)


def test_missing_pcell_gds_is_refused(kit, cache, tmp_path):
    unit = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    broken = pcell.Footprint(unit.device, "npn13G2_missing", tmp_path / "missing.gds",
                             unit.bbox, unit.activ, unit.psd, unit.pins)
    cell = Cell("broken")
    cell.place(broken, 0, 0)
    with pytest.raises(MagicError, match="missing GDS"):
        cell.write(tmp_path / "broken.gds", tmp_path / "magic", kit)


def test_pcell_absent_from_its_gds_stops_magic(kit, cache, tmp_path):
    unit = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    wrong = pcell.Footprint(unit.device, "npn13G2_other", unit.gds,
                            unit.bbox, unit.activ, unit.psd, unit.pins)
    cell = Cell("wrong")
    cell.place(wrong, 0, 0)
    with pytest.raises(MagicError, match="was not read"):
        cell.write(tmp_path / "wrong.gds", tmp_path / "magic", kit)
    assert not (tmp_path / "wrong.gds").exists()


def test_via_arrays_are_centred_and_bounded():
    from wesmi.primitives.wiring import cuts, span

    cell = Cell("vias")
    cuts(cell, "v2", 1000, 1000, rows=2, columns=2)
    centres = sorted(box.center for _, box in cell.cuts)
    assert centres == [(790, 790), (790, 1210), (1210, 790), (1210, 1210)]
    assert span(1) == 300 and span(2) == 720 and span(4) == 1560
    for rows, columns in ((3, 2), (0, 2), (1, 0)):
        with pytest.raises(MagicError, match="does not fit"):
            cuts(cell, "v2", 0, 0, rows=rows, columns=columns)


def test_missing_magic_is_reported(kit, cache, tmp_path, monkeypatch):
    unit = pcell.export("npn13G2", {"Nx": 1}, kit, cache)
    cell = Cell("small")
    cell.place(unit, 0, 0)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="did not write"):
        cell.write(tmp_path / "small.gds", tmp_path / "magic", kit)
