"""Sizing files and the cell builder"""

import pytest

from wesmi.build import SizingError, build_cell, main, read_sizing


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_missing_and_garbled_sizing_files_are_refused(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        read_sizing(tmp_path / "absent.toml")
    with pytest.raises(SizingError, match="cannot read"):
        read_sizing(write(tmp_path, "[cell\nnx = 2\n"))
    with pytest.raises(SizingError, match="names no cell"):
        read_sizing(write(tmp_path, ""))
    with pytest.raises(SizingError, match="no primitive"):
        read_sizing(write(tmp_path, "[cell]\nnx = 2\n"))


def test_unknown_primitive_and_keys_are_refused(tmp_path, kit):
    with pytest.raises(SizingError, match="does not have"):
        build_cell("cell", {"primitive": "nothing"}, kit, tmp_path)
    with pytest.raises(SizingError, match="width"):
        build_cell("cell", {"primitive": "hbt_quad", "width": 2}, kit, tmp_path)
    with pytest.raises(SizingError, match="table of spacing and ring"):
        build_cell("cell", {"primitive": "hbt_unit", "guard_ring": {"gap": 1}}, kit, tmp_path)
    with pytest.raises(SizingError, match="table of spacing and ring"):
        build_cell("cell", {"primitive": "hbt_unit", "guard_ring": 1.0}, kit, tmp_path)
    with pytest.raises(SizingError, match="not a length"):
        build_cell("cell", {"primitive": "hbt_unit", "guard_ring": {"spacing": "1u"}}, kit, tmp_path)


def test_main_reports_errors_with_a_nonzero_exit(tmp_path, capsys):
    assert main([str(tmp_path / "absent.toml"), "--build", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_main_builds_one_cell(tmp_path, capsys):
    path = write(tmp_path, '[unit]\nprimitive = "hbt_unit"\nnx = 1\n')
    assert main([str(path), "--build", str(tmp_path / "build")]) == 0
    assert (tmp_path / "build" / "gds" / "unit.gds").is_file()
    netlist = (tmp_path / "build" / "netlist" / "unit.spice").read_text()
    assert "XQ1 c b e sub npn13G2 Nx=1" in netlist
    assert "unit wrote unit.gds" in capsys.readouterr().out
