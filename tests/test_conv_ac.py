"""Conversion gain against a static .ac with the switching factor by hand"""

import cmath
import math
import re

import pytest

from conftest import CASES, ROOT
from wesmi import conv, corners, mixer, soa

LIMITS = ROOT / "signoff" / "mixer.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Largest difference that the transient may show against the static
# prediction. A factor of two in power is 3 dB, and a swapped IF pair or
# sideband turns the phase by 180 degrees.
GAIN_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 20.0


@pytest.fixture(scope="module")
def typical(tmp_path_factory, kit):
    """Build the mixer and return the tt header and the build folder."""
    build = tmp_path_factory.mktemp("conv_ac")
    print("building the mixer netlist and decks")
    mixer.build(ROOT / "sizing" / "default.toml", build)
    header = corners.header(corners.read_corners(LIMITS), "tt", kit.models)
    return header, build


def run(folder, deck):
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    print(f"running ngspice in {folder}")
    return soa.run_ngspice(folder)


def test_transient_gain_agrees_with_the_static_quad_by_hand(typical, tmp_path):
    header, build = typical
    netlist = (build / "netlist" / "mixer.spice").read_text()

    # Transfer of the static quad, then the hard-switching factor 2 / pi and
    # the IF network's impedance moved from the RF to the IF
    log = run(tmp_path / "static", "* static quad\n" + header + netlist
              + (CASES / "conv_static_ac.sp").read_text())
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    transfer, z_rf, z_if, lo = (complex(found[f"{name}_re"], found[f"{name}_im"])
                                for name in ("transfer", "z_rf", "z_if", "lo_transfer"))
    assert found["lo_base_v"] > 0.3, "the static LO does not switch the quad fully"

    # The IF takes the RF's phase less the LO's at the quad bases, which the
    # coupling arrays and bias resistors turn from the LO source's
    predicted = 2 / math.pi * transfer * z_if / z_rf * abs(lo) / lo
    print(f"LO transfer to the bases {abs(lo):.3f} at {math.degrees(cmath.phase(lo)):.1f} degrees")

    # The conv deck as signoff runs it, with the corner header after the title
    deck = (build / "benches" / "conv.sp").read_text().split("\n", 1)
    log = run(tmp_path / "conv", deck[0] + "\n" + header + deck[1])
    load = conv.read_load(log)
    figures = conv.measure(conv.read_waves(tmp_path / "conv" / conv.WAVES), load)

    hand_db = 10 * math.log10(2 * conv.SOURCE_OHMS * abs(predicted) ** 2 / load)
    hand_deg = math.degrees(cmath.phase(predicted))
    print(f"transient {figures['gain_db']:.3f} dB at {figures['phase_deg']:.1f} degrees, "
          f"static by hand {hand_db:.3f} dB at {hand_deg:.1f} degrees")
    assert figures["gain_db"] == pytest.approx(hand_db, abs=GAIN_TOLERANCE_DB)
    assert figures["phase_deg"] == pytest.approx(hand_deg, abs=PHASE_TOLERANCE_DEG)
