"""Two-tone benches on ngspice decks with known nonlinearities"""

import math

import pytest

from conftest import CASES
from wesmi import mixer, soa, stimulus, two_tone

# A cubic term of -4/3 puts the intercept at 1 V at the port, +10 dBm, and a
# square term of 1 / A2 puts IIP2 at A2 volts at the port, +51 dBm
CUBIC = -4 / 3
SQUARE_VOLTS = math.sqrt(2 * stimulus.SOURCE_OHMS * 1e-3 * 10 ** (51 / 10))


def run(folder, bench):
    values = {**two_tone.deck_values("demanding", bench=bench), **stimulus.lo_tokens(),
              "cubic": f"{CUBIC:.12g}", "square": f"{1 / SQUARE_VOLTS:.12g}"}
    deck, _ = mixer.fill((CASES / "polynomial_mixer.sp").read_text(), values,
                         "polynomial_mixer.sp")
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    print(f"running ngspice in {folder}")
    soa.run_ngspice(folder)
    return two_tone.measure(folder, bench)


def hand_iip3_dbm():
    """Return what the fit gives for the cubic: the mean of Pin + (Pfund - Pim3) / 2."""
    found = []
    for dbm in stimulus.TONE_LEVELS_DBM:
        port = stimulus.open_circuit_amplitude(dbm, stimulus.SOURCE_OHMS) / 2
        fundamental = port + 9 / 4 * CUBIC * port ** 3
        found.append(dbm + 10 * math.log10(fundamental / (3 / 4 * abs(CUBIC) * port ** 3)))
    return sum(found) / len(found)


def test_iip3_deck_with_a_known_cubic_gives_its_iip3_by_hand(tmp_path, kit):
    figures = run(tmp_path / "iip3", "iip3")
    print(f"deck: IIP3 {figures['iip3_dbm']:.4f} dBm against {hand_iip3_dbm():.4f} by hand, "
          f"slope {figures['im3_slope']:.4f}")
    assert figures["iip3_dbm"] == pytest.approx(hand_iip3_dbm(), abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip2_deck_with_a_known_square_law_gives_its_iip2_by_hand(tmp_path, kit):
    # The cubic term compresses the fundamental by 9/4 a3 A^2 at the upper level
    port = stimulus.open_circuit_amplitude(stimulus.UPPER_TONE_DBM, stimulus.SOURCE_OHMS) / 2
    hand = 51 + 20 * math.log10(1 + 9 / 4 * CUBIC * port ** 2)
    figures = run(tmp_path / "iip2", "iip2")
    print(f"deck: IIP2 {figures['iip2_dbm']:.4f} dBm against {hand:.4f} by hand")
    assert figures["iip2_dbm"] == pytest.approx(hand, abs=0.01)
