"""Sizing files and the cell builder"""

import subprocess
import sys

import pytest

from conftest import ROOT
from wesmi.build import build_cell, main, read_sizing
from wesmi.sizing import SizingError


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
    with pytest.raises(SizingError, match=r"\[cell\] hbt_quad has no key width"):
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


# Refusals found by the random size sweep of the primitives, each under
# python3 -m wesmi.build, where a second copy of the builder's module once
# let a primitive's refusal escape as a traceback
REFUSED = [
    ('primitive = "rppd_array"\nseries = 1.5', "series = 1.5 is not a whole number"),
    ('primitive = "hbt_mirror"\nratio = 1.5', "ratio = 1.5 is not a whole number"),
    ('primitive = "hbt_mirror"\nresistor_width = -2.0', "resistor_width = -2.0 is not a length in um"),
    ('primitive = "hbt_mirror"\nnx = 1', "degeneration = 30.0 cannot be made"),
    ('primitive = "hbt_quad"\nnx = 10\nguard_ring = { spacing = 0.245, ring = 0.5 }',
     "guard_ring.spacing = 0.245 is under 0.54 um"),
    ('primitive = "hbt_quad"\nnx = 1\nguard_ring = { spacing = 0.375, ring = 0.5 }\n'
     'lo_route = { length = 50.0, bends = 2 }', "guard_ring.spacing = 0.375 is under 0.54 um"),
    ('primitive = "hbt_unit"\nnx = 6\nguard_ring = { spacing = 0.85, ring = 0.4453 }',
     "guard_ring.ring = 0.4453 is off the 5 nm grid"),
    ('primitive = "hbt_unit"\nnx = "2"', "nx = '2' is not a whole number"),
    ('primitive = "cmim_array"\nunits = 4\ncolumns = 3', "units = 4 do not fill rows of columns = 3"),
    ('primitive = "hbt_quad"\nwidth = 2', "hbt_quad has no key width"),
    ('primitive = "rppd_array"\nguard_ring = { spacing = 1.0 }', "guard_ring is refused"),
    ('primitive = "hbt_quad"\nguard_ring = { spacing = 1.0 }\nlo_route = { length = 5.0, bends = 2 }',
     "lo_route.length = 5.0 is too short"),
    ('primitive = "hbt_mirror"\nratio = 1\nunits = 1\nnx = 1\ndegeneration = 1151.38\n'
     'resistor_width = 4.925\nguard_ring = { spacing = 1.01, ring = 0.695 }',
     "resistor_width = 4.925 is wider than 4.8 um"),
]


@pytest.mark.parametrize("entry, words", REFUSED)
def test_refusal_names_the_cell_and_the_key_and_exits_2(tmp_path, entry, words):
    path = write(tmp_path, f"[swept]\n{entry}\n")
    print(f"building {entry.splitlines()}")
    result = subprocess.run([sys.executable, "-m", "wesmi.build", str(path), "--build",
                             str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    assert f"build: [swept] {words}" in result.stderr


# Widest rppd unit that fits one under each npn13G2 unit: the pitch less two
# outlines of 0.2 um and the 0.6 um gap between neighbours
WIDEST = [(1, 4.8), (2, 6.65), (4, 10.35)]


def swept_mirror(nx, width):
    return {"primitive": "hbt_mirror", "ratio": 1, "units": 1, "nx": nx, "degeneration": 1151.38,
            "resistor_width": width, "guard_ring": {"spacing": 1.01, "ring": 0.695}}


@pytest.mark.parametrize("nx, widest", WIDEST)
def test_widest_resistor_builds_and_one_grid_step_wider_is_refused(tmp_path, kit, nx, widest):
    print(f"building a mirror of Nx = {nx} with {widest} um resistors")
    _, spice = build_cell("widest", swept_mirror(nx, widest), kit, tmp_path)
    assert f"rppd w={widest:g}u" in spice.read_text()

    wider = round(widest + 0.005, 3)
    print(f"refusing {wider} um")
    with pytest.raises(SizingError) as error:
        build_cell("wider", swept_mirror(nx, wider), kit, tmp_path)
    assert error.value.key == "resistor_width"
    assert str(error.value).startswith(f"[wider] resistor_width = {wider} is wider than {widest:g} um, "
                                       f"the widest rppd unit that fits")
    assert f"npn13G2 units of Nx = {nx}" in str(error.value)


def run_build(path, build):
    print(f"building {path.name}")
    return subprocess.run([sys.executable, "-m", "wesmi.build", str(path), "--build", str(build)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_sizing_file_that_is_not_utf8_is_refused_by_position(tmp_path):
    # Write a Latin-1 e acute into a comment on the second line
    path = tmp_path / "latin1.toml"
    path.write_bytes(b'[unit]\n# caf\xe9 unit\nprimitive = "hbt_unit"\nnx = 1\n')
    result = run_build(path, tmp_path / "build")
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    assert (f"build: cannot read sizing file {path}: byte 0xe9 at offset 12 (line 2, column 6) "
            "is not UTF-8") in result.stderr


def test_sizing_file_with_the_same_letter_in_utf8_builds(tmp_path):
    path = tmp_path / "utf8.toml"
    path.write_bytes(b'[unit]\n# caf\xc3\xa9 unit\nprimitive = "hbt_unit"\nnx = 1\n')
    result = run_build(path, tmp_path / "build")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "netlist" / "unit.spice").is_file()
