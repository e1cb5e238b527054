"""Guard ring and LO shield check"""

import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from wesmi import layout_check, pcell
from wesmi.build import build_cell, read_sizing

sys.path.insert(0, str(CASES))
import layout_check_cases as cases  # noqa: E402
import lo_route_cases  # noqa: E402


@pytest.fixture(scope="session")
def device(kit, cache):
    return pcell.export("npn13G2", {"Nx": 1}, kit, cache).gds


@pytest.fixture(scope="session")
def coupling_devices(kit, cache):
    """The coupling array's unit and the 44 ohm LO bias resistor of the mixer's sizing."""
    cap = pcell.export("cmim", {"w": 10.0, "l": 10.0}, kit, cache).gds
    resistor = pcell.export("rppd", {"w": 4.5, "l": 0.5, "b": 0}, kit, cache).gds
    return cap, resistor


def run(path, **options):
    print(f"checking {path.name}")
    return layout_check.check(path, **options)


# Drawn cells

@pytest.mark.parametrize("name", ["hbt_quad_ring", "guard_ring", "guard_ring_wide",
                                  "lo_route", "lo_route_long"])
def test_ringed_cells_pass(built, name):
    result = run(built[name][0])
    assert result.passed, result.problems
    assert result.devices >= 1 and result.unringed == 0 and result.rings == 1


@pytest.mark.parametrize("name, length", [("lo_route", 100.0), ("lo_route_long", 300.0)])
def test_drawn_routes_are_measured_outside_the_ring(built, name, length):
    # Two lines of the route's length each
    assert run(built[name][0]).lo_outside_um == pytest.approx(length, abs=0.01)


@pytest.mark.parametrize("name", ["lo_route", "lo_route_long"])
@pytest.mark.parametrize("kind, words, length", [("side", "beside it", 5.0),
                                                 ("below", "below it", 10.0)])
def test_drawn_routes_with_a_shield_cut_fail(built, tmp_path, name, kind, words, length):
    out = tmp_path / f"{name}_{kind}.gds"
    lo_route_cases.make_case(built[name][0], name, kind, out)
    result = run(out)
    assert not result.passed
    assert any(words in problem for problem in result.problems), result.problems
    assert result.unshielded_um == pytest.approx(length, abs=0.05)


@pytest.mark.parametrize("name", ["hbt_quad", "hbt_quad_nx1"])
def test_bare_pcell_quad_fails(built, name):
    result = run(built[name][0])
    assert not result.passed
    assert result.unringed == result.devices == 12
    assert any("a device's own pSD" in problem for problem in result.problems)


# Small cases

@pytest.mark.parametrize("name", ["ring", "route"])
def test_complete_cases_pass(tmp_path, device, name):
    result = run(cases.make(device, name, tmp_path / f"{name}.gds"))
    assert result.passed, result.problems


@pytest.mark.parametrize("name, words", [
    ("bare", "outside a guard ring"),
    ("no_contacts", "from a contact along"),
    ("substrate_tie", "not tied to the ground label in metal"),
])
def test_rings_that_do_not_count(tmp_path, device, name, words):
    result = run(cases.make(device, name, tmp_path / f"{name}.gds"))
    assert result.unringed == 1
    assert any(words in problem for problem in result.problems), result.problems


def test_opened_ring_is_named_with_its_reason(tmp_path, device):
    result = run(cases.make(device, "opened", tmp_path / "opened.gds"))
    assert result.unringed == 1
    assert any("is not closed around the devices" in problem for problem in result.problems), \
        result.problems


def test_bare_case_names_the_pcell_ring_when_it_has_one(tmp_path, device):
    result = run(cases.make(device, "bare", tmp_path / "bare.gds"))
    assert any("a device's own pSD" in problem for problem in result.problems)


@pytest.mark.parametrize("name, words, length", [
    ("side_cut", "beside it", 5.0),
    ("below_cut", "below it", 10.0),
    ("end_short", "beside it", None),
])
def test_routes_with_a_shield_stretch_missing_fail(tmp_path, device, name, words, length):
    result = run(cases.make(device, name, tmp_path / f"{name}.gds"))
    assert result.unringed == 0
    assert not result.passed
    assert any(words in problem for problem in result.problems), result.problems
    # A 5 um cut in one side line leaves 5 um of one line open; a 5 um hole
    # in the plane under the pair leaves 5 um of each of the two lines open
    if length is not None:
        assert result.unshielded_um == pytest.approx(length, abs=0.01)
    else:
        assert 3.5 < result.unshielded_um < 5.5


@pytest.mark.xfail(strict=True, reason="a side line that stops less than 1 um short of the "
                   "port end lies in the pair end's zone, where the check lets the shield open")
def test_side_line_stopping_just_short_of_the_port_fails(tmp_path, device):
    result = run(cases.route_case(device, "short", tmp_path / "short.gds", end_short=800))
    assert not result.passed


def test_shield_tied_only_to_itself_fails(tmp_path, device):
    result = run(cases.make(device, "floating_shield", tmp_path / "floating.gds"))
    assert any("below it" in problem for problem in result.problems)
    assert any("beside it" in problem for problem in result.problems)


# Coupling array and bias resistor

COUPLING_LO = ("lo_p", "lo_base_p")


def test_coupling_array_with_its_bias_resistor_passes(tmp_path, coupling_devices):
    path = cases.coupling_case(*coupling_devices, tmp_path / "coupling.gds")
    result = run(path, lo_names=COUPLING_LO, named=True)
    assert result.passed, result.problems
    assert result.outlines == 2

    # The Metal3 line runs 19.2 um from the cap's Metal5 plate to the rppd's EXTBlock
    assert result.lo_outside_um == pytest.approx(19.2, abs=0.01)


@pytest.mark.parametrize("cut, words", [("below", "below it"), ("side", "beside it")])
def test_coupling_wiring_with_a_shield_cut_fails(tmp_path, coupling_devices, cut, words):
    path = cases.coupling_case(*coupling_devices, tmp_path / f"coupling_{cut}.gds", cut=cut)
    result = run(path, lo_names=COUPLING_LO, named=True)
    assert not result.passed
    assert any(words in problem for problem in result.problems), result.problems
    assert result.unshielded_um == pytest.approx(5.0, abs=0.01)


def test_named_lo_label_that_the_layout_lacks_is_refused(tmp_path, coupling_devices, capsys):
    path = cases.coupling_case(*coupling_devices, tmp_path / "coupling.gds")
    names = ("lo_p", "lo_n", "lo_base_p", "lo_base_n")
    with pytest.raises(layout_check.LayoutCheckError, match="no 'lo_n', 'lo_base_n' label"):
        layout_check.check(path, lo_names=names, named=True)
    assert layout_check.main([str(path), "--lo", *names]) == 2
    assert layout_check.main([str(path), "--lo", *COUPLING_LO]) == 0
    assert "no 'lo_n', 'lo_base_n' label" in capsys.readouterr().err


def test_default_pair_half_present_is_refused(tmp_path, coupling_devices):
    path = cases.coupling_case(*coupling_devices, tmp_path / "coupling.gds")
    with pytest.raises(layout_check.LayoutCheckError, match="no 'lo_n' label"):
        layout_check.check(path)
    assert layout_check.main([str(path)]) == 2


# Limits

# Contacts 0.16 um square on the centre line of a 0.5 um ring leave the ring's
# edge 0.17 um from their row, so the edge midway along a gap G lies
# sqrt((G / 2)^2 + 0.17^2) from the nearest contact, 0.5 um at G = 0.9404 um
@pytest.mark.parametrize("gap, passes", [(935, True), (945, False)])
def test_contact_gap_limit(tmp_path, device, gap, passes):
    result = run(cases.contact_gap_case(device, gap, tmp_path / f"gap{gap}.gds"))
    assert result.passed is passes, result.problems


@pytest.mark.parametrize("options, passes", [
    ({"gap": 1000}, True), ({"gap": 1005}, False),
    ({"pitch": 2720}, True), ({"pitch": 2725}, False),
    ({"line": 3760, "pitch": 4240}, True), ({"line": 3765, "pitch": 4245}, False),
])
def test_route_limits(tmp_path, device, options, passes):
    # Side shield within 1 um, lines of a pair within 2 um, pair ends up to 8 um wide
    name = "_".join(f"{key}{value}" for key, value in options.items())
    result = run(cases.route_case(device, name, tmp_path / f"{name}.gds", **options))
    assert result.passed is passes, result.problems


# A row of contacts INSET from the outer edge of a 1 um ring leaves the ring's
# outer corner INSET * sqrt(2) from the corner contact, 0.5 um at 0.354 um.
# The 0.49 um inset puts the corner 0.69 um from a contact on the diagonal,
# which a square reach of 0.5 um took as contacted.
@pytest.mark.parametrize("inset, passes", [(350, True), (355, False), (490, False)])
def test_contact_reach_on_the_diagonal(tmp_path, device, inset, passes):
    result = run(cases.contact_row_case(device, 1000, inset, tmp_path / f"row{inset}.gds"))
    assert result.passed is passes, result.problems


# Inputs that can't be checked

def test_missing_and_unreadable_layouts_are_refused(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="no layout"):
        layout_check.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02this is not a stream")
    with pytest.raises(layout_check.LayoutCheckError, match="cannot read"):
        layout_check.check(garbled)


def test_layout_without_ground_label_is_refused(tmp_path, device):
    path = cases.make(device, "ring", tmp_path / "ring.gds")
    with pytest.raises(layout_check.LayoutCheckError, match="no 'vss' label"):
        layout_check.check(path, ground="vss")


def test_layout_with_nothing_to_check_is_refused(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(8, 25)).insert(db.Text("gnd", db.Trans(db.Point(500, 500))))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(layout_check.LayoutCheckError, match="nothing to check"):
        layout_check.check(path)


def test_unknown_or_unnamed_top_cell_is_refused(tmp_path, device):
    path = cases.make(device, "ring", tmp_path / "ring.gds")
    with pytest.raises(layout_check.LayoutCheckError, match="no cell other"):
        layout_check.check(path, cell="other")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("second")
    two = tmp_path / "two.gds"
    layout.write(str(two))
    with pytest.raises(layout_check.LayoutCheckError, match="2 top cells"):
        layout_check.check(two)


# Command line

def test_command_exits_by_the_worst_result_in_either_order(tmp_path, device, capsys):
    good = cases.make(device, "ring", tmp_path / "ring.gds")
    bad = cases.make(device, "bare", tmp_path / "bare.gds")
    absent = tmp_path / "absent.gds"
    assert layout_check.main([str(good)]) == 0
    assert layout_check.main([str(good), str(bad)]) == 1
    assert layout_check.main([str(bad), str(good)]) == 1
    assert layout_check.main([str(bad), str(absent)]) == 2
    assert layout_check.main([str(absent), str(bad)]) == 2
    out = capsys.readouterr().out
    assert "ring_unringed_hbt = 0" in out and "bare_unringed_hbt = 1" in out
    assert "bare: FAIL" in out


# Fault patch

def test_guard_ring_deleted_patch_fails_the_check(tmp_path, kit):
    patch = ROOT / "tests" / "faults" / "guard_ring_deleted.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "project"
    (copy / "sizing").mkdir(parents=True)
    shutil.copy(ROOT / "sizing" / "primitives.toml", copy / "sizing")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    entry = read_sizing(copy / "sizing" / "primitives.toml")["hbt_quad_ring"]
    assert "guard_ring" not in entry
    print("building the quad-in-ring cell with its ring deleted")
    gds, _ = build_cell("hbt_quad_ring", entry, kit, tmp_path / "build")
    result = run(gds)
    assert result.unringed == 12
    assert any("outside a guard ring" in problem for problem in result.problems)


def test_make_checks_every_ringed_cell_of_the_sizing_file():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    line = next(line for line in text.splitlines() if line.startswith("CHECKED :="))
    checked = set(line.split(":=")[1].split())
    ringed = {name for name, entry in read_sizing(ROOT / "sizing" / "primitives.toml").items()
              if "guard_ring" in entry}
    assert checked == ringed
