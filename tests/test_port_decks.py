"""Port figures of the conv and leak decks against an .ac analysis and known resistors"""

import math
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from wesmi import conv, corners, leak, mixer, soa, stimulus

LIMITS = ROOT / "signoff" / "mixer.limits.toml"
FIXTURE = ROOT / "tests" / "fixtures" / "conv_tt"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
INSTANCE = "xdut rf lo_p lo_n if_p if_n iref mode vcc 0 mixer"

# Largest difference between the running and the static port. A swapped
# current or a factor of two moves the impedance by tens of ohms.
IMPEDANCE_TOLERANCE_OHM = 0.5
S11_TOLERANCE_DB = 0.1

# S11 that wesmi.match, the post of the match bench that the conv post
# replaced, read on the run folder of signoff sim signoff/mixer.toml conv
# --schematic --corner tt of 22 December 2026. The conv post read the same
# figure to the last digit on that folder, and tests/fixtures/conv_tt holds its
# deck and cells.
MATCH_S11_DB = -9.37198964981394
MATCH_S11_DEG = -158.52503289848946


@pytest.fixture(scope="module")
def typical(tmp_path_factory, kit):
    """Build the mixer and its decks, and return the tt header and the build folder."""
    build = tmp_path_factory.mktemp("port_decks")
    print("building the mixer netlist and decks")
    mixer.build(ROOT / "sizing" / "default.toml", build)
    header = corners.header(corners.read_corners(LIMITS), "tt", kit.models)
    return header, build


def run(folder, title, body):
    folder.mkdir()
    (folder / "run.sp").write_text(title + "\n" + body)
    print(f"running ngspice in {folder}")
    return soa.run_ngspice(folder)


def bench_deck(build, bench, header, replace=None):
    """Return a bench deck with the header after its title, and the mixer swapped for REPLACE."""
    title, body = (build / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    if replace is not None:
        assert INSTANCE in body
        body = body.replace(INSTANCE, replace)
    return title, header + body


def test_running_port_agrees_with_the_static_ac(typical, tmp_path):
    header, build = typical
    netlist = (build / "netlist" / "mixer.spice").read_text()
    log = run(tmp_path / "static", "* static port", header + netlist
              + (CASES / "match_static_ac.sp").read_text())
    found = {name: float(value) for name, value in FIGURE.findall(log)}

    log = run(tmp_path / "conv", *bench_deck(build, "conv", header))
    figures = conv.measure(conv.read_waves(tmp_path / "conv" / conv.WAVES), conv.read_load(log))
    running = complex(figures["rin_ohm"], figures["xin_ohm"])
    for state in ("switched", "balanced"):
        static = complex(found[f"zin_re_{state}"], found[f"zin_im_{state}"])
        static_db = 20 * math.log10(abs((static - 50) / (static + 50)))
        print(f"{state} LO: .ac {static:.3f} ohm, {static_db:.3f} dB; running {running:.3f} ohm, "
              f"{figures['s11_db']:.3f} dB")
        assert abs(running - static) < IMPEDANCE_TOLERANCE_OHM
        assert figures["s11_db"] == pytest.approx(static_db, abs=S11_TOLERANCE_DB)


def test_conv_deck_reads_a_known_resistor_in_place_of_the_mixer(typical, tmp_path):
    # 25 ohm reflects a third with a phase of 180 degrees, and 100 ohm would read 0
    header, build = typical
    loads = "Rdut rf 0 25\nRifp vcc if_p 200\nRifn vcc if_n 200\nRlo lo_p lo_n 100"
    run(tmp_path / "resistor", *bench_deck(build, "conv", header, loads))
    figures = conv.port(conv.read_waves(tmp_path / "resistor" / conv.WAVES))
    print(f"25 ohm: {figures['rin_ohm']:.4f} + j{figures['xin_ohm']:.4f} ohm, "
          f"{figures['s11_db']:.4f} dB at {figures['s11_deg']:.2f} degrees")
    assert figures["rin_ohm"] == pytest.approx(25.0, abs=0.01)
    assert figures["xin_ohm"] == pytest.approx(0.0, abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.002)
    assert abs(figures["s11_deg"]) == pytest.approx(180.0, abs=0.1)


def test_conv_post_reads_the_match_benchs_s11_on_the_same_deck(kit, tmp_path, capsys):
    # Run the deck of the recorded folder with this kit's tt header
    title, body = (FIXTURE / "run.sp").read_text().split("\n", 1)
    body = body[body.index(".include cells.spice"):]
    header = corners.header(corners.read_corners(LIMITS), "tt", kit.models)
    folder = tmp_path / "conv_tt"
    folder.mkdir()
    shutil.copy(FIXTURE / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(title + "\n" + header + body)
    print(f"running ngspice in {folder}")
    soa.run_ngspice(folder)

    # Read it as the conv bench does
    assert conv.main(["--mode", "demanding", "--folder", str(folder)]) == 0
    out = capsys.readouterr().out
    print(out)
    printed = dict(FIGURE.findall(out))
    figures = conv.measure(conv.read_waves(folder / conv.WAVES),
                           conv.read_load((folder / "run.log").read_text()))
    print(f"conv post {figures['s11_db']!r} dB at {figures['s11_deg']!r} degrees, match post "
          f"{MATCH_S11_DB!r} dB at {MATCH_S11_DEG!r} degrees")
    assert float(printed["s11_db"]) == pytest.approx(MATCH_S11_DB, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(MATCH_S11_DB, abs=1e-6)
    assert figures["s11_deg"] == pytest.approx(MATCH_S11_DEG, abs=1e-5)


def test_leak_deck_reads_a_known_coupling_resistor_by_hand(typical, tmp_path):
    # The LO sources drive lo_p and lo_n through 50 ohm each, 100 ohm joins
    # them, and 10 kOhm couples lo_p to the RF port and its 50 ohm source
    header, build = typical
    coupling = 10e3
    loads = (f"Rc lo_p rf {coupling:g}\nRlo lo_p lo_n 100\nRifp vcc if_p 200\n"
             "Rifn vcc if_n 200")
    run(tmp_path / "coupled", *bench_deck(build, "leak", header, loads))
    figure = leak.measure(conv.read_waves(tmp_path / "coupled" / conv.WAVES))["leak_db"]

    # Solve the three nodes lo_p, lo_n and rf by hand, for a unit differential source
    half = 1 / 50
    conductance = np.array([
        [half + 1 / 100 + 1 / coupling, -1 / 100, -1 / coupling],
        [-1 / 100, half + 1 / 100, 0.0],
        [-1 / coupling, 0.0, half + 1 / coupling]])
    drive = np.array([0.5 * half, -0.5 * half, 0.0])
    port = np.linalg.solve(conductance, drive)[2]
    hand = 10 * math.log10((abs(port) ** 2 / (2 * 50)) / (1 / (8 * stimulus.LO_SOURCE_OHMS)))
    print(f"10 kOhm coupling: {figure:.4f} dB against {hand:.4f} dB by hand")
    assert figure == pytest.approx(hand, abs=0.01)
