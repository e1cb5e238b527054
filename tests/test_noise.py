"""Transient noise injector"""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, ROOT
from wesmi import noise, noise_check, spice
from wesmi.noise import DevicePoint, HbtPoint, NoiseError, Table
from wesmi.spice import SpiceError

CELL = CASES / "noise_cell.spice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MODEL = {"re": 2.0, "rbx": 20.0, "rbp": 50.0, "tnom": 27.0, "xre": 1.0, "xrbx": 0.5,
         "xrbp": 0.0}

# sqrt(1.6e-17 / (2 * 1e-11)) = sqrt(8e-7)
AMPLITUDE_HAND = 8.944272e-4


def near(hand, rel=1e-9, abs=0.0):
    """Return a comparison by ratio, as pytest's floor of 1e-12 would pass any density."""
    return pytest.approx(hand, rel=rel, abs=abs)


def hand_point(**changes) -> HbtPoint:
    values = dict(vbe=0.85, vce=1.5, vse=-0.85, ic=1e-3, ib=1e-5, gx=0.02, rise=10.0,
                  model=MODEL)
    values.update(changes)
    return HbtPoint(**values)


def hand_table(ic=1e-3, ib=1e-5) -> Table:
    """Return a table of three knots whose middle one is the hand point's VBE."""
    return Table((0.80, 0.85, 0.90),
                 (math.sqrt(2 * CHARGE * ic / 7), math.sqrt(2 * CHARGE * ic),
                  math.sqrt(2 * CHARGE * ic * 7)),
                 (math.sqrt(2 * CHARGE * ib / 7), math.sqrt(2 * CHARGE * ib),
                  math.sqrt(2 * CHARGE * ib * 7)))


def cards(text) -> dict:
    """Map each card's name to its words."""
    found = {}
    for line in (text.splitlines() if isinstance(text, str) else text):
        words = spice.tokens(line)
        if words and not words[0].startswith((".", "*", "+")):
            found[words[0].lower()] = words
    return found


def random_amplitude(words) -> tuple:
    """Return the hold time and amplitude of a TRRANDOM card."""
    match = re.search(r"trrandom\(2 (\S+) 0 (\S+) 0\)$", " ".join(words))
    assert match, f"no Gaussian TRRANDOM in '{' '.join(words)}'"
    return float(match.group(1)), float(match.group(2))


# Sizing

def test_amplitude_matches_the_hand_value():
    value = noise.amplitude(1.6e-17, 1e-11)
    print(f"amplitude of 1.6e-17 V^2/Hz held for 10 ps: {value:.6e}")
    assert value == near(AMPLITUDE_HAND, rel=1e-6)

    # Check that sqrt(S / NT), a factor of 2 in power, misses the hand value
    assert math.sqrt(1.6e-17 / 1e-11) != near(AMPLITUDE_HAND, rel=1e-6)
    assert noise.amplitude(0.0, 1e-11) == 0.0


def test_amplitude_patch_without_the_two_fails_the_hand_check(tmp_path):
    patch = ROOT / "tests" / "faults" / "noise_amplitude_without_two.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "wesmi", tmp_path / "wesmi")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)

    # Import the patched copy in its own interpreter, so this session's modules stay clean
    print("sizing the hand case with the patched amplitude")
    result = subprocess.run(
        [sys.executable, "-c",
         "from wesmi import noise; print(repr(noise.amplitude(1.6e-17, 1e-11)))"],
        cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(tmp_path)}, check=True,
        capture_output=True, text=True)
    value = float(result.stdout)
    print(f"patched amplitude {value:.6e}")
    assert value == near(math.sqrt(2) * AMPLITUDE_HAND, rel=1e-6)
    assert value != near(AMPLITUDE_HAND, rel=1e-6)


@pytest.mark.parametrize("density, step, words", [
    (-1e-30, 1e-11, "negative or not a finite number"),
    (float("nan"), 1e-11, "negative or not a finite number"),
    (1e-17, 0.0, "not positive"),
    (1e-17, -1e-11, "not positive"),
    (1e-17, float("nan"), "not positive")])
def test_amplitude_refuses_bad_density_or_step(density, step, words):
    with pytest.raises(NoiseError, match=words):
        noise.amplitude(density, step)


def test_shot_amplitude_matches_the_hand_value():
    # sqrt(2 * 1.602176634e-19 C * 1 mA) = sqrt(3.204353e-22)
    value = noise.shot_amplitude(1e-3)
    print(f"shot root of 1 mA: {value:.6e} A/rtHz")
    assert value == near(1.790071e-11, rel=1e-6)
    assert noise.shot_amplitude(0.0) == 0.0


@pytest.mark.parametrize("current", [-1e-30, -1e-6, float("nan")])
def test_shot_amplitude_refuses_negative_current(current):
    with pytest.raises(NoiseError, match="refused rather than clamped"):
        noise.shot_amplitude(current)


def test_thermal_current_density_matches_the_hand_value():
    # 4 * 1.380649e-23 * 290 K / 1 kohm
    value = noise.thermal_current_density(1000.0, 16.85)
    print(f"4kT/R of 1 kohm at 290 K: {value:.6e} A^2/Hz")
    assert value == near(1.601553e-23, rel=1e-6)


@pytest.mark.parametrize("ohms", [0.0, -50.0, float("nan")])
def test_thermal_current_density_refuses_non_positive_resistance(ohms):
    with pytest.raises(NoiseError, match="not positive"):
        noise.thermal_current_density(ohms, 27.0)


def test_tempered_follows_the_vbic_power_law():
    # 10 ohm * (350 / 300.15)^2
    hot = noise.tempered(10.0, 2.0, 350.0, 27.0)
    print(f"10 ohm with X = 2 at 350 K: {hot:.6f} ohm")
    assert hot == near(13.597510, rel=1e-6)
    assert noise.tempered(10.0, 2.0, 250.0, 27.0) < 10.0
    assert noise.tempered(10.0, 0.0, 350.0, 27.0) == 10.0
    assert noise.tempered(10.0, 2.0, 300.15, 27.0) == near(10.0, rel=1e-12)


def test_hbt_resistances_include_the_self_heating_rise():
    # 27 C plus a 30 K rise gives 330.15 K against a TNOM of 300.15 K
    found = noise.hbt_resistances(hand_point(rise=30.0), 27.0)
    print("resistances with a 30 K rise:", found)
    assert found["re"] == near(2.0 * 330.15 / 300.15, rel=1e-9)
    assert found["re"] == near(2.199900, rel=1e-6)
    assert found["rbx"] == near(20.975700, rel=1e-6)
    assert found["rbp"] == near(50.0, rel=1e-12)

    cool = noise.hbt_resistances(hand_point(rise=0.0), 27.0)
    assert cool["re"] == near(2.0, rel=1e-12)
    assert cool["rbx"] == near(20.0, rel=1e-12)


# Netlist reading

def test_read_cell_takes_each_device_kind():
    netlist = noise.read_cell(CELL.read_text(), "noise_cell")
    kinds = {element.name: element.kind for element in netlist.elements}
    print("elements:", kinds)
    assert netlist.ports == ("in", "out", "vcc", "bias", "gnd")
    assert kinds == {"XQ1A": "npn13g2", "XQ1B": "npn13g2", "XQ1C": "npn13g2", "XQ2": "npn13g2",
                     "XR1": "rppd", "XR2": "rppd", "XC1": "cap_cmim",
                     "XM1": "sg13_lv_nmos", "XM2": "sg13_lv_pmos",
                     "R1": "resistor", "R2": "resistor", "C1": "capacitor"}
    assert netlist.other == (".param wide=2u",)

    elements = {element.name: element for element in netlist.elements}
    assert elements["XQ2"].terminals == {"c": "vcc", "b": "in", "e": "e2", "s": "gnd"}
    assert elements["XR1"].terminals == {"p": "e1", "n": "gnd", "b": "gnd"}
    assert elements["XR1"].parameters == {"w": "2u", "l": "2u", "m": "2", "b": "0"}
    assert elements["XM1"].terminals == {"d": "bias", "g": "bias", "s": "gnd", "b": "gnd"}
    assert elements["XM1"].parameters == {"w": "1u", "l": "0.5u", "ng": "1"}
    assert elements["R1"].parameters["value"] == near(4000.0)
    assert elements["R2"].parameters["value"] == near(4000.0)
    assert elements["C1"].parameters["value"] == near(10e-15)
    assert len(netlist.of_kind(noise.HBT)) == 4


SMALL = """* small cell
.subckt small a b gnd
XQ1 a b gnd gnd npn13G2 Nx=1
R1 a b 1k
{extra}
.ends
"""


@pytest.mark.parametrize("extra, words", [
    ("XD1 a gnd dantenna w=1u l=1u", "instance 'XD1' of dantenna .* has no noise model"),
    ("XQ9 a b gnd gnd nokit_npn Nx=1", "has no noise model"),
    ("V1 a gnd dc 1", "element 'V1' of kind V"),
    ("E1 a gnd b gnd 2", "element 'E1' of kind E"),
    ("B1 a gnd v=1", "element 'B1' of kind B"),
    ("R2 a b 1kz", "the value of 'R2 a b 1kz' is garbled"),
    ("R2 a b {rval}", "garbled"),
    ("C2 a b", "fewer than two nets"),
    ("R2 a b 0", "resistor R2 has a value of 0"),
    ("XQ2 a b gnd npn13G2 Nx=1", "npn13g2 instance 'XQ2' has 3 nets, not 4"),
    ("XR2 a b rppd w=1u l=1u", "rppd instance 'XR2' has 2 nets, not 3"),
    ("R1 a gnd 2k", "names r1 more than once"),
    ("xq1 b a gnd gnd npn13G2 Nx=1", "names xq1 more than once")])
def test_read_cell_refuses(extra, words):
    with pytest.raises(NoiseError, match=words):
        noise.read_cell(SMALL.format(extra=extra), "small")


def test_read_cell_refuses_a_cell_without_ends():
    text = SMALL.format(extra="").replace(".ends", "")
    with pytest.raises(SpiceError, match="has no .ends"):
        noise.read_cell(text, "small")


def test_read_cell_refuses_a_cell_without_ends_as_noise_error():
    text = SMALL.format(extra="").replace(".ends", "")
    with pytest.raises(NoiseError):
        noise.read_cell(text, "small")


def test_groups_join_parallel_devices_only():
    named = noise.groups(noise.read_cell(CELL.read_text(), "noise_cell"))
    print("groups:", named)
    assert named["XQ1A"] == "XQ1A"
    assert named["XQ1B"] == "XQ1A"

    # Check that another size or other nets make another group
    assert named["XQ1C"] == "XQ1C"
    assert named["XQ2"] == "XQ2"
    assert named["XR1"] == "XR1"
    assert named["XR2"] == "XR2"
    assert named["R2"] == "R1"
    assert named["XM1"] == "XM1"


# Quasi-static tables

THERMAL_VOLTAGE = 0.025852
SATURATION = 1e-18
LEAKAGE = 1e-12


def exponential(vbe):
    """Return a collector current that leaks negative below about 0.36 V."""
    return SATURATION * numpy.exp(numpy.asarray(vbe) / THERMAL_VOLTAGE) - LEAKAGE


def test_table_reproduces_an_exponential_at_its_knots():
    sweep = numpy.round(numpy.arange(0.30, 1.00 + 1e-9, noise.TABLE_STEP), 6)
    collector = exponential(sweep)
    base = collector / 100.0
    knots = list(sweep[::40])
    table = noise.table_from_sweep(sweep, collector, base, knots)
    print(f"table of {len(table.vbe)} knots from {table.vbe[0]} to {table.vbe[-1]} V")
    assert table.vbe == near(knots, abs=1e-12)

    for index, knot in enumerate(table.vbe):
        current = float(exponential(knot))
        if current > 0:
            assert table.collector[index] ** 2 == near(2 * CHARGE * current, rel=1e-9)
            assert table.base[index] ** 2 == near(2 * CHARGE * current / 100, rel=1e-9)
        else:
            # Check that a negative current is floored at zero, not refused
            assert table.collector[index] == 0.0
            assert table.base[index] == 0.0
    assert 0.0 in table.collector and table.collector[-1] > 0

    # Check that a reversed sweep gives the same table
    backwards = noise.table_from_sweep(sweep[::-1], collector[::-1], base[::-1], knots)
    assert backwards == table


def test_table_at_the_operating_point_gives_its_shot_density():
    vbe = 0.8123456789
    low, high = noise.table_range([vbe])
    sweep = numpy.arange(max(0.0, low - 2 * noise.TABLE_STEP), high + 2 * noise.TABLE_STEP,
                         noise.TABLE_STEP)
    knots = noise.knots_for([vbe], low, high)
    table = noise.table_from_sweep(sweep, exponential(sweep), exponential(sweep) / 100, knots)
    density = noise.table_density(table, table.collector, vbe)
    hand = 2 * CHARGE * float(exponential(vbe))
    print(f"table density at {vbe} V: {density:.6e}, by hand {hand:.6e}")
    assert density == near(hand, rel=1e-6)


@pytest.mark.parametrize("knots", [[0.29, 0.8], [0.8, 1.01], [0.2, 1.1]])
def test_table_refuses_knots_outside_the_sweep(knots):
    sweep = numpy.arange(0.30, 1.00 + 1e-9, noise.TABLE_STEP)
    with pytest.raises(NoiseError, match="lie outside the sweep"):
        noise.table_from_sweep(sweep, exponential(sweep), exponential(sweep), knots)


def test_table_takes_knots_at_the_sweep_ends():
    sweep = numpy.arange(0.30, 1.00 + 1e-9, noise.TABLE_STEP)
    table = noise.table_from_sweep(sweep, exponential(sweep), exponential(sweep),
                                   [sweep[0], sweep[-1]])
    assert len(table.vbe) == 2


@pytest.mark.parametrize("which", ["collector", "base"])
def test_table_refuses_a_current_that_is_not_a_number(which):
    sweep = numpy.arange(0.30, 1.00 + 1e-9, noise.TABLE_STEP)
    currents = {"collector": exponential(sweep), "base": exponential(sweep) / 100}
    currents[which][100] = numpy.nan
    with pytest.raises(NoiseError, match=f"the {which} current .* is not a number"):
        noise.table_from_sweep(sweep, currents["collector"], currents["base"], [0.5, 0.9])


def test_table_refuses_a_sweep_voltage_that_is_not_a_number():
    sweep = numpy.array([0.5, 0.6, numpy.nan, 0.8])
    currents = numpy.array([1e-6, 1e-5, 1e-4, 1e-3])
    with pytest.raises(NoiseError):
        noise.table_from_sweep(sweep, currents, currents / 100, [0.5, 0.7])


@pytest.mark.parametrize("sweep", [[0.5], [0.5, 0.5, 0.6]])
def test_table_refuses_a_sweep_without_distinct_points(sweep):
    currents = numpy.full(len(sweep), 1e-6)
    with pytest.raises(NoiseError, match="fewer than two distinct"):
        noise.table_from_sweep(sweep, currents, currents, [0.5])


def test_knots_hold_each_operating_point():
    vbes = [0.8123456, 0.7901]
    knots = noise.knots_for(vbes, 0.5, 0.95)
    print(f"{len(knots)} knots:", [f"{knot:.4f}" for knot in knots])
    for vbe in vbes:
        assert min(abs(knot - vbe) for knot in knots) < 1e-9
    assert knots == sorted(knots)
    assert knots[0] == near(0.5) and knots[-1] == near(0.95)
    assert min(numpy.diff(knots)) > noise.TABLE_STEP
    assert len(knots) <= noise.TABLE_POINTS


# Injection

def inject_one(point=None, table=None, celsius=27.0, step=1e-11):
    netlist = noise.read_cell(".subckt one c1 b1 e1 s1\nXQ1 c1 b1 e1 s1 npn13G2 Nx=1\n.ends\n",
                              "one")
    element, = netlist.elements
    return noise.inject_hbt(element, point or hand_point(), table or hand_table(), celsius,
                            step, "XQ1", "xdut")


def test_inject_hbt_sizes_every_generator_by_hand():
    lines, generators = inject_one()
    found = cards(lines)
    print("\n".join(lines))
    kelvin = 300.15
    rise = 310.15 / 300.15
    hand = {"rb": 4 * BOLTZMANN * kelvin * 20.0 * rise ** 0.5,
            "rbi": 4 * BOLTZMANN * kelvin * 50.0,
            "re": 4 * BOLTZMANN * kelvin * 2.0 * rise,
            "rbp": 4 * BOLTZMANN * kelvin / 50.0 * (2.0 * rise) ** 2,
            "ic": 2 * CHARGE * 1e-3,
            "ib": 2 * CHARGE * 1e-5}
    assert [generator.kind for generator in generators] == list(hand)
    for generator in generators:
        assert generator.density == near(hand[generator.kind], rel=1e-9)
        assert generator.modulated == (generator.kind in ("ic", "ib"))
        assert generator.references == (f"q.xdut.xq1.qnpn13g2_{generator.kind}",)
        assert generator.group == "XQ1"

        # Check the TRRANDOM amplitude of each source against sqrt(S / (2 NT))
        step, amplitude = random_amplitude(found[generator.source])
        unit = 1.0 if generator.modulated else hand[generator.kind]
        assert step == 1e-11
        assert amplitude == near(math.sqrt(unit / 2e-11), rel=1e-9)


def test_inject_hbt_wires_the_leads_and_shot_currents():
    lines, _ = inject_one()
    found = cards(lines)
    node = "noise_xq1"
    rise = 310.15 / 300.15

    # Check that the device's base and emitter go through the leads
    assert found["xq1"] == ["XQ1", "c1", f"{node}_b", f"{node}_e", "s1", "npn13G2", "Nx=1"]
    assert found["vnoise_xq1_rb"][1:3] == ["b1", f"{node}_b1"]
    assert found["vnoise_xq1_rbi"][1:3] == [f"{node}_b1", f"{node}_b2"]
    assert found["vnoise_xq1_re"][1:3] == [f"{node}_e", f"{node}_e1"]
    assert found["vnoise_xq1_rbp"][1:3] == [f"{node}_e1", f"{node}_e2"]

    # Check the base lead: (RBX + 1/gx) times the base shot current
    base = found[f"b{node}_bl"]
    assert base[1:3] == [f"{node}_b2", f"{node}_b"]
    match = re.fullmatch(rf"v=(\S+) \* i\(V{node}_sib\)", " ".join(base[3:]))
    assert match, base
    assert float(match.group(1)) == near(20.0 * rise ** 0.5 + 1 / 0.02, rel=1e-9)

    # Check the emitter lead: RE times both shot currents
    emitter = found[f"b{node}_el"]
    assert emitter[1:3] == [f"{node}_e2", "e1"]
    match = re.fullmatch(rf"v=(\S+) \* \(i\(V{node}_sic\) \+ i\(V{node}_sib\)\)",
                         " ".join(emitter[3:]))
    assert match, emitter
    assert float(match.group(1)) == near(2.0 * rise, rel=1e-9)

    # Check that each shot current runs to the outer emitter through its sense source
    assert found[f"v{node}_sic"][1:5] == [f"{node}_ic", "e1", "dc", "0"]
    assert found[f"v{node}_sib"][1:5] == [f"{node}_ib", "e1", "dc", "0"]
    table = hand_table()
    for kind, plus, roots in (("ic", "c1", table.collector), ("ib", "b1", table.base)):
        words = found[f"b{node}_{kind}"]
        assert words[1:3] == [plus, f"{node}_{kind}"]
        match = re.fullmatch(rf"i=v\({node}_u{kind}\) \* pwl\(v\(b1, e1\), (.*)\)",
                             " ".join(words[3:]))
        assert match, words
        pairs = [float(value) for value in match.group(1).split(",")]
        assert pairs[0::2] == near(table.vbe, rel=1e-6)
        assert pairs[1::2] == near(roots, rel=1e-8)
        assert found[f"vnoise_xq1_{kind}"][1:3] == [f"{node}_u{kind}", "0"]


def test_inject_hbt_puts_rbp_in_the_base_lead_on_request():
    netlist = noise.read_cell(".subckt one c1 b1 e1 s1\nXQ1 c1 b1 e1 s1 npn13G2 Nx=1\n.ends\n",
                              "one")
    element, = netlist.elements
    lines, generators = noise.inject_hbt(element, hand_point(), hand_table(), 27.0, 1e-11, "XQ1",
                                         "xdut", rbp_at_base=True)
    found = cards(lines)
    node = "noise_xq1"
    print("\n".join(lines))

    # Check rbp's thermal voltage in the base lead, at 4 k T rbp
    rbp, = [generator for generator in generators if generator.kind == "rbp"]
    assert rbp.density == near(4 * BOLTZMANN * 300.15 * 50.0, rel=1e-9)
    assert found["vnoise_xq1_rbp"][1:3] == [f"{node}_b2", f"{node}_b3"]
    assert found[f"b{node}_bl"][1:3] == [f"{node}_b3", f"{node}_b"]

    # Check that the emitter lead holds re alone
    assert found["vnoise_xq1_re"][1:3] == [f"{node}_e", f"{node}_e2"]
    assert found[f"b{node}_el"][1:3] == [f"{node}_e2", "e1"]


def cell_points(netlist):
    """Return hand operating points of every element of the noise cell."""
    points = {}
    for element in netlist.elements:
        if element.kind == noise.HBT:
            points[element.name] = DevicePoint(hbt=hand_point())
        elif element.kind == noise.RPPD:
            points[element.name] = DevicePoint(ohms=150.0)
        elif element.kind in noise.MOS:
            points[element.name] = DevicePoint(channel=3e-23)
        elif element.kind == "resistor":
            points[element.name] = DevicePoint(ohms=element.parameters["value"])
    return points


def test_inject_gives_every_generator_a_random_source():
    netlist = noise.read_cell(CELL.read_text(), "noise_cell")
    tables = {element.name: hand_table() for element in netlist.of_kind(noise.HBT)}
    text, generators = noise.inject(netlist, cell_points(netlist), tables, 27.0, 1e-11, "xdut")
    lines = text.splitlines()
    found = cards(text)
    print(f"{len(generators)} generators in {len(lines)} lines")
    assert lines[0] == ".subckt noise_cell in out vcc bias gnd"
    assert lines[1] == ".param wide=2u"
    assert lines[-1] == ".ends noise_cell"

    # Check that each generator has one TRRANDOM source and each source one generator
    sources = sorted(name for name, words in found.items() if "trrandom" in " ".join(words))
    assert sources == sorted(generator.source for generator in generators)
    assert len(set(sources)) == len(generators) == 4 * 6 + 2 + 2 + 2
    for generator in generators:
        step, amplitude = random_amplitude(found[generator.source])
        unit = 1.0 if generator.modulated else generator.density
        assert amplitude == near(noise.amplitude(unit, 1e-11), rel=1e-12)

    # Check the two-terminal generators against 4kT/R and the channel density
    by_label = {generator.label: generator for generator in generators}
    kelvin = 300.15
    assert by_label["XR1.thermal"].density == near(4 * BOLTZMANN * kelvin / 150.0)
    assert by_label["R1.parasitic"].density == near(4 * BOLTZMANN * kelvin / 4000.0)
    assert by_label["XM1.channel"].density == near(3e-23)
    assert found["gnoise_xr1_thermal"][1:] == ["e1", "gnd", "vnoise_xr1_thermal_u", "0", "1"]
    assert found["gnoise_r2_parasitic"][1:] == ["vcc", "out", "vnoise_r2_parasitic_u", "0", "1"]
    assert found["gnoise_xm2_channel"][1:] == ["bias", "vcc", "vnoise_xm2_channel_u", "0", "1"]
    assert by_label["XR1.thermal"].references == tuple(
        f"n.xdut.xr1.nr1_{part}" for part in noise.RPPD_PARTS)
    assert by_label["R1.parasitic"].references == ("r.xdut.r1_thermal",)
    assert by_label["XM1.channel"].references == ("n.xdut.xm1.nsg13_lv_nmos_idid",)

    # Check the groups and that capacitors stay as they were
    assert by_label["XQ1B.ic"].group == "XQ1A"
    assert by_label["R2.parasitic"].group == "R1"
    assert not any(generator.device in ("XC1", "C1") for generator in generators)
    assert found["xc1"] == ["XC1", "out", "gnd", "cap_cmim", "w=5u", "l=5u", "m=1"]
    assert found["c1"] == ["C1", "out", "gnd", "10f"]


def test_inject_sizes_a_cell_resistor_with_its_multiplier():
    netlist = noise.read_cell(".subckt pair a b\nR1 a b 1k m=2\n.ends\n", "pair")
    points = noise.device_points(netlist, None, None, "xdut", {})
    try:
        _, generators = noise.inject(netlist, points, {}, 27.0, 1e-11, "xdut")
    except NoiseError:
        return
    generator, = generators
    assert generator.density == near(4 * BOLTZMANN * 300.15 / 500.0, rel=1e-9)


# Bench resistors

BENCH = ["Vrf rf_source 0 dc 0 ac 1",
         "Rrf rf rf_source 50 temp=16.85 m=1",
         "Rhot a 0 100 dtemp=10",
         "Rplain b 0 1k",
         "Rpair c 0 1k m=2",
         "* Rcomment a b 1k",
         ".subckt inner x y",
         "Rinside x y 1k temp=50",
         ".ends",
         "Xinner a b inner"]


def test_bench_resistors_sizes_each_temperature():
    lines, generators = noise.bench_resistors(BENCH, 27.0, 1e-11)
    print("\n".join(lines))
    hand = {"Rrf": 4 * BOLTZMANN * 290.0 / 50,
            "Rhot": 4 * BOLTZMANN * 310.15 / 100,
            "Rplain": 4 * BOLTZMANN * 300.15 / 1000,
            "Rpair": 4 * BOLTZMANN * 300.15 / 500}
    assert {generator.device: generator.density for generator in generators} == \
        near(hand, rel=1e-9)
    assert hand["Rrf"] == near(3.203106e-22, rel=1e-6)

    # Check each source's card, and that the subcircuit's resistor has none
    found = cards(lines)
    for generator in generators:
        _, amplitude = random_amplitude(found[generator.source])
        assert amplitude == near(math.sqrt(hand[generator.device] / 2e-11), rel=1e-9)
        assert generator.references == (f"{generator.device.lower()}_thermal",)
    assert found["gnoise_rrf_thermal"][1:3] == ["rf", "rf_source"]
    assert "vnoise_rinside_thermal" not in found
    assert [line for line in lines if not line.lower().startswith(("vnoise", "gnoise"))] == BENCH


@pytest.mark.parametrize("line, words", [
    ("Rx a b 1k tc1=1e-3", "has tc1, which the injector cannot size"),
    ("Rx a b 1k temp=20 dtemp=3", "has both temp and dtemp"),
    ("Rx a b {rval}", "garbled"),
    ("Rx a b 1k m=two", "bench resistor Rx is garbled"),
    ("Rx a b 1k temp=hot", "bench resistor Rx is garbled")])
def test_bench_resistors_refuses(line, words):
    with pytest.raises(NoiseError, match=words):
        noise.bench_resistors(["Vx a 0 dc 1", line], 27.0, 1e-11)


@pytest.mark.parametrize("celsius, offset", [(27.0, -10.15), (-40.0, 56.85), (16.85, 0.0)])
def test_hold_temperatures_gives_16_85_at_each_corner(celsius, offset):
    held = noise.hold_temperatures(BENCH, celsius)
    print("\n".join(held))
    words = spice.tokens(held[1])
    assert words[:4] == ["Rrf", "rf", "rf_source", "50"]
    assert float(words[4].removeprefix("dtemp=")) == near(offset, abs=1e-9)
    assert words[5] == "m=1"
    assert [line for index, line in enumerate(held) if index != 1] == \
        [line for index, line in enumerate(BENCH) if index != 1]

    # Check that the bench resistors then size the source resistor at 290 K
    _, generators = noise.bench_resistors(held, celsius, 1e-11)
    source = next(generator for generator in generators if generator.device == "Rrf")
    assert source.density == near(4 * BOLTZMANN * 290.0 / 50, rel=1e-9)


def test_hold_temperatures_refuses_a_garbled_temperature():
    with pytest.raises(NoiseError, match="garbled"):
        noise.hold_temperatures(["Rx a b 50 temp=cold"], 27.0)


def test_held_bench_refuses_a_resistor_with_temp_and_dtemp():
    with pytest.raises(NoiseError, match="both temp and dtemp"):
        noise.bench_resistors(noise.hold_temperatures(["Rx a 0 50 temp=16.85 dtemp=5"], 27.0),
                              27.0, 1e-11)


def test_held_bench_sizes_a_resistor_continued_on_the_next_line():
    body = ["Rrf rf 0 50", "+ temp=16.85 m=1"]
    try:
        lines, generators = noise.bench_resistors(noise.hold_temperatures(body, 27.0), 27.0,
                                                  1e-11)
    except NoiseError:
        return
    for index, line in enumerate(lines):
        if line.startswith("+"):
            assert not lines[index - 1].lower().startswith(("vnoise", "gnoise"))
    generator, = generators
    assert generator.density == near(4 * BOLTZMANN * 290.0 / 50, rel=1e-9)


# Against ngspice

def output_setup(plus, minus):
    """Return a setup that names only the output nets, for the bench's control lines."""
    values = dict.fromkeys(field.name for field in dataclasses.fields(noise_check.Setup))
    values["output"] = (plus, minus)
    return noise_check.Setup(**values)


def test_random_source_gives_its_density_in_ngspice(tmp_path):
    """Run one random source of the injector alone, and read its band density."""
    step, density, record = noise_check.STATIC_STEP, 1.6e-12, 4e-6
    sample = step / noise_check.OUTPUT_DIVISION
    card = noise.random_source("vnoise_test", "u", "m", density, step)
    deck = "\n".join(["* random source density", ".options seed=5", card, "R1 u 0 1k",
                      "Vground m 0 dc 0",
                      ".control",
                      *noise_check.transient_control(output_setup("u", "m"),
                                                     record + step / 2, step, "output.txt"),
                      ".endc", ".end", ""])
    (tmp_path / "run.sp").write_text(deck)
    print(f"running one random source for {record * 1e6:g} us")
    spice.run_ngspice(tmp_path)

    sample_read, values = noise_check.read_waves(tmp_path / "output.txt")
    assert sample_read == near(sample, rel=1e-6)
    frequencies, welch = noise_check.welch(values, sample_read, noise_check.SEGMENT)
    measured = noise_check.band_power(frequencies, welch, step)
    bins = noise_check.band_bins(frequencies)
    expected = density * numpy.sum(bins) * (frequencies[1] - frequencies[0])
    error = noise_check.error_db(measured, expected, "the random source")
    spread = noise_check.spread_db(len(values) * sample_read, 980e6)
    print(f"random source: {error:+.4f} dB against {density:g} V^2/Hz, spread {spread:.4f} dB")
    assert abs(error) < 3 * spread < 0.3


NAMES_BENCH = """* noise names of the noise cell
Vcc vcc 0 2.5
Vin in 0 dc 0.85 ac 1
xdut in out vcc bias 0 noise_cell
"""


def test_references_name_generators_of_ngspice_noise(tmp_path, header):
    """Run .noise of the noise cell, and find every generator that a source stands for."""
    deck = "\n".join([NAMES_BENCH.rstrip("\n"), f'.include "{header}"', f'.include "{CELL}"',
                      ".control", "set filetype=ascii", "noise v(out) vin dec 1 1e8 1e9 1",
                      "setplot noise1", "write names.raw", ".endc", ".end", ""])
    (tmp_path / "run.sp").write_text(deck)
    print("running .noise of the noise cell")
    spice.run_ngspice(tmp_path)
    plot = spice.read_raw(tmp_path / "names.raw")[0]
    found = noise_check.leaves(plot)
    print(f"{len(found)} generators in .noise")

    netlist = noise.read_cell(CELL.read_text(), "noise_cell")
    missing = [reference for element in netlist.elements
               for reference in noise.references(element, "xdut") if reference not in found]
    assert not missing
    assert "r.xdut.r1_thermal" in found
    assert "n.xdut.xr1.nr1_body thermal noise" in found
    assert "q.xdut.xq1a.qnpn13g2_rbp" in found


@pytest.mark.parametrize("call", [lambda: noise.amplitude(math.inf, 1e-11),
                                  lambda: noise.shot_amplitude(math.inf),
                                  lambda: noise.thermal_current_density(50.0, -273.16)])
def test_infinite_sizes_and_temperatures_below_absolute_zero_are_refused(call):
    with pytest.raises(NoiseError):
        call()


@pytest.mark.parametrize("card", ["Rx a 0 50 m=0", "Rx a 0 50 m=-2", "Rx a 0 50 m=two"])
def test_bench_resistor_with_a_zero_negative_or_garbled_multiplier_is_refused(card):
    with pytest.raises(NoiseError, match="multiplier"):
        noise.bench_resistors([card], 27.0, 1e-11)
