"""LO-to-RF leakage measurement"""

import math

import numpy as np
import pytest

from wesmi import conv, leak, stimulus
from wesmi.measure import MeasureError, leakage_db

PERIOD = 1 / stimulus.LO_HZ
POINTS = stimulus.POINTS_PER_PERIOD
LO_AMPLITUDE = stimulus.open_circuit_amplitude(stimulus.LO_DBM, stimulus.LO_SOURCE_OHMS) / 2


def leaking(port_volts, lo_scale=1.0, rf_source=0.0):
    """Waves of a leak run whose RF port carries PORT_VOLTS peak at the LO."""
    periods = conv.SETTLE_PERIODS + conv.WINDOW_PERIODS + 1
    times = (np.arange(periods * POINTS) + 0.5) * PERIOD / POINTS
    lo = np.sin(2 * np.pi * stimulus.LO_HZ * times)
    return {"time": times, "v(if_p)": 2.0 + 0.01 * lo, "v(if_n)": 2.0 - 0.01 * lo,
            "v(rf_source)": rf_source * np.cos(2 * np.pi * stimulus.RF_HZ * times),
            "v(rf)": port_volts * np.cos(2 * np.pi * stimulus.LO_HZ * times + 0.3),
            "v(lo_source_p)": lo_scale * LO_AMPLITUDE * lo,
            "v(lo_source_n)": -lo_scale * LO_AMPLITUDE * lo}


def port_volts(decibels):
    """Return the peak voltage at the RF port that puts DECIBELS of the 0 dBm LO into 50 ohm."""
    return math.sqrt(2 * stimulus.SOURCE_OHMS * 1e-3 * 10 ** (decibels / 10))


def test_leakage_by_hand():
    # 1 mV peak into 50 ohm is 10 nW, -50 dB under the 1 mW of the LO
    assert leak.measure(leaking(1e-3))["leak_db"] == pytest.approx(-50.0, abs=0.001)


@pytest.mark.parametrize("decibels", [-40.01, -39.99])
def test_leakage_reads_just_inside_and_just_past_the_limit(decibels):
    figure = leak.measure(leaking(port_volts(decibels)))["leak_db"]
    assert figure == pytest.approx(decibels, abs=0.001)
    assert (figure <= -40) == (decibels <= -40)


def test_leakage_against_the_source_power_by_hand():
    # Twice the voltage into the resistor is four times the power, and twice
    # the source's voltage makes four times the power available
    assert leakage_db(2e-3, 50, 0.4, 100) - leakage_db(1e-3, 50, 0.4, 100) == pytest.approx(
        10 * math.log10(4))
    assert leakage_db(1e-3, 50, 0.8, 100) - leakage_db(1e-3, 50, 0.4, 100) == pytest.approx(
        -10 * math.log10(4))


def test_an_rf_signal_in_the_run_fails():
    with pytest.raises(MeasureError, match="RF source is not at zero"):
        leak.measure(leaking(1e-3, rf_source=0.02))


def test_an_lo_at_another_level_fails():
    with pytest.raises(MeasureError, match="LO source reads"):
        leak.measure(leaking(1e-3, lo_scale=1.01))


def test_no_leakage_at_all_fails():
    with pytest.raises(MeasureError, match="no power at all"):
        leak.measure(leaking(0.0))


def test_a_missing_or_garbled_run_fails(tmp_path):
    assert leak.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    (tmp_path / conv.WAVES).write_text(" ".join(conv.COLUMNS) + "\n1 2 3\n")
    assert leak.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    with pytest.raises(MeasureError, match="has 3 values"):
        conv.read_waves(tmp_path / conv.WAVES)


def write_run(folder, waves, log):
    """Write a leak run's log and its waves as the deck writes them."""
    (folder / "run.log").write_text(log)
    rows = np.column_stack([waves[name] for name in conv.COLUMNS])
    np.savetxt(folder / conv.WAVES, rows, header=" ".join(conv.COLUMNS), comments="")


@pytest.mark.parametrize("current, passes", [(0.201, True), (0.199, False)])
def test_a_replica_current_just_past_the_floor_fails(tmp_path, capsys, current, passes):
    print(f"leak run with the load replica at {current} mA")
    write_run(tmp_path, leaking(1e-3), f"load_ohm = 200\nreplica_current_ma = {current}\n")
    code = leak.main(["--mode", "demanding", "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == (0 if passes else 1)
    assert ("lo_rf_demanding_db = -50" in captured.out) is passes
    assert ("dead" in captured.err) is not passes


@pytest.mark.parametrize("log, message", [
    (None, "cannot read the deck's log"),
    ("load_ohm = 200\n", "replica_current_ma 0 times"),
    ("load_ohm = 200\nreplica_current_ma = 1.5mA\n", "no number"),
    ("load_ohm = 200\nreplica_current_ma = nan\n", "no finite current"),
])
def test_a_missing_or_garbled_operating_point_fails(tmp_path, capsys, log, message):
    write_run(tmp_path, leaking(1e-3), log or "")
    if log is None:
        (tmp_path / "run.log").unlink()
    assert leak.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
