"""RF input match measurement"""

import math

import numpy as np
import pytest

from wesmi import conv, match, stimulus
from wesmi.measure import MeasureError, return_loss_db

PERIOD = 1 / stimulus.LO_HZ
POINTS = stimulus.POINTS_PER_PERIOD
AMPLITUDE = stimulus.open_circuit_amplitude(conv.RF_DBM, stimulus.SOURCE_OHMS)


def loaded(impedance):
    """Waves of a match run whose RF port is IMPEDANCE at 2.4 GHz."""
    periods = conv.SETTLE_PERIODS + conv.WINDOW_PERIODS + 1
    times = (np.arange(periods * POINTS) + 0.5) * PERIOD / POINTS
    source = AMPLITUDE * np.exp(2j * np.pi * stimulus.RF_HZ * times)
    port = source * impedance / (stimulus.SOURCE_OHMS + impedance)
    lo = np.sin(2 * np.pi * stimulus.LO_HZ * times)
    return {"time": times, "v(if_p)": 2.0 + 0.01 * lo, "v(if_n)": 2.0 - 0.01 * lo,
            "v(rf_source)": source.real, "v(rf)": port.real,
            "v(lo_source_p)": 0.2 * lo, "v(lo_source_n)": -0.2 * lo}


@pytest.mark.parametrize("ohms, phase", [(25.0, 180.0), (100.0, 0.0)])
def test_a_resistor_reads_its_reflection_and_its_sense(ohms, phase):
    # 25 and 100 ohm both reflect a third, of opposite sign
    figures = match.measure(loaded(ohms))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.001)
    assert abs(figures["s11_deg"]) == pytest.approx(phase, abs=0.1)
    assert figures["zin_re_ohm"] == pytest.approx(ohms, rel=1e-3)
    assert figures["zin_im_ohm"] == pytest.approx(0.0, abs=0.05)


def test_a_capacitive_port_reads_a_negative_reactance():
    impedance = 25.0 - 7.0j
    figures = match.measure(loaded(impedance))
    assert figures["zin_im_ohm"] == pytest.approx(-7.0, abs=0.02)
    reflection = (impedance - 50) / (impedance + 50)
    assert figures["s11_deg"] == pytest.approx(math.degrees(np.angle(reflection)), abs=0.1)


@pytest.mark.parametrize("decibels", [-10.01, -9.99])
def test_return_loss_reads_just_inside_and_just_past_the_limit(decibels):
    # A resistor below 50 ohm whose reflection is DECIBELS
    gamma = 10 ** (decibels / 20)
    ohms = 50 * (1 - gamma) / (1 + gamma)
    figure = match.measure(loaded(ohms))["s11_db"]
    assert figure == pytest.approx(decibels, abs=0.002)
    assert (figure <= -10) == (decibels <= -10)


def test_a_matched_or_garbled_port_fails():
    with pytest.raises(MeasureError, match="matched exactly"):
        return_loss_db(50.0 + 0j, 50.0)
    with pytest.raises(MeasureError, match="no number"):
        return_loss_db(complex(float("nan"), 0), 50.0)


def test_a_run_without_the_rf_tone_fails():
    waves = loaded(25.0)
    waves["v(rf_source)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no tone"):
        match.measure(waves)


def test_a_missing_run_fails(tmp_path):
    assert match.main(["--folder", str(tmp_path)]) == 1
