"""Conversion-gain measurement"""

import math

import numpy as np
import pytest

from wesmi import conv, mixer
from wesmi.measure import MeasureError, conversion_gain_db, phasor, resample, return_loss_db

PERIOD = 1 / conv.LO_HZ
HAND_MATCHED = 10 * math.log10(32 / math.pi ** 2 * (50 / 100) ** 2)


def ideal_mixer(rin=50.0, load=200.0, sense=1.0, sideband="low", points=100, periods=None):
    """Waves of an ideal transconductor and hard switch, as the conv deck writes them.

    The RF source is a cosine and the LO a sine, as in the bench. The input
    current is the source voltage over 50 ohm plus RIN, and the switch puts it
    into the loads with the LO's sign, so that each load sees i_in / pi at IF.
    """
    periods = periods or conv.SETTLE_PERIODS + conv.WINDOW_PERIODS + 1
    times = (np.arange(periods * points) + 0.5) * PERIOD / points
    amplitude = conv.open_circuit_amplitude(conv.RF_DBM, conv.SOURCE_OHMS)
    source = amplitude * np.cos(2 * np.pi * conv.RF_HZ * times)
    current = source / (conv.SOURCE_OHMS + rin)
    lo = np.sin(2 * np.pi * conv.LO_HZ * times)
    if sideband == "low":
        output = load * current * np.sign(lo)
    else:
        # Keep the IF tone but give it the image sideband's phase, the LO's
        # phase less the RF's, which is -90 degrees here against +90 for the
        # signal sideband
        fundamental = load * amplitude / (conv.SOURCE_OHMS + rin) * 2 / math.pi
        output = fundamental * np.cos(2 * np.pi * conv.IF_HZ * times - math.pi / 2)
    lo_amplitude = conv.open_circuit_amplitude(conv.LO_DBM, conv.LO_SOURCE_OHMS) / 2
    return {"time": times,
            "v(if_p)": 2.2 + sense * output / 2, "v(if_n)": 2.2 - sense * output / 2,
            "v(rf_source)": source, "v(rf)": source * rin / (conv.SOURCE_OHMS + rin),
            "v(lo_source_p)": lo_amplitude * lo, "v(lo_source_n)": -lo_amplitude * lo}


def write_run(folder, waves, log="load_ohm = 200\nreplica_current_ma = 1.5\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    rows = np.column_stack([waves[name] for name in conv.COLUMNS])
    text = " ".join(conv.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row)
                                                    for row in rows)
    (folder / conv.WAVES).write_text(text + "\n")


def test_ideal_mixer_gives_the_plans_gain_at_50_and_at_0_ohm():
    print(f"hand: {HAND_MATCHED:.3f} dB matched, "
          f"{10 * math.log10(32 / math.pi ** 2):.3f} dB at zero input resistance")
    matched = conv.measure(ideal_mixer(rin=50.0), 200.0)
    shorted = conv.measure(ideal_mixer(rin=0.0), 200.0)
    assert matched["gain_db"] == pytest.approx(-0.91, abs=0.01)
    assert shorted["gain_db"] == pytest.approx(5.11, abs=0.01)
    assert matched["gain_db"] == pytest.approx(HAND_MATCHED, abs=0.003)


def test_a_source_at_another_level_fails():
    waves = ideal_mixer()
    waves["v(rf_source)"] = waves["v(rf_source)"] * 1.01
    with pytest.raises(MeasureError, match="RF source reads"):
        conv.measure(waves, 200.0)
    waves["v(rf_source)"] = waves["v(rf_source)"] / 1.01 * 1.004
    conv.measure(waves, 200.0)


def test_input_resistance_reads_a_known_resistor():
    for rin in (22.0, 50.0):
        assert conv.measure(ideal_mixer(rin=rin), 200.0)["rin_ohm"] == pytest.approx(rin, rel=1e-3)


def test_gain_follows_the_load_it_is_given():
    # The same IF voltage into a load read twice as large is half the power
    waves = ideal_mixer(rin=25.0, load=200.0)
    assert (conv.measure(waves, 200.0)["gain_db"] - conv.measure(waves, 400.0)["gain_db"]
            == pytest.approx(10 * math.log10(2), abs=1e-9))


def test_swapped_if_pair_fails():
    with pytest.raises(MeasureError, match="wrong sense"):
        conv.measure(ideal_mixer(sense=-1.0), 200.0)


def test_image_sideband_phase_fails():
    with pytest.raises(MeasureError, match="wrong sense"):
        conv.measure(ideal_mixer(sideband="image"), 200.0)


@pytest.mark.parametrize("degrees, passes", [(89.0, True), (91.0, False), (-89.0, True),
                                             (-91.0, False)])
def test_sense_holds_just_inside_a_quarter_turn(degrees, passes):
    ratio = 1.6 * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))
    if passes:
        assert conversion_gain_db(ratio, 200.0, 50.0) == pytest.approx(
            10 * math.log10(100 * 1.6 ** 2 / 200), abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="wrong sense"):
            conversion_gain_db(ratio, 200.0, 50.0)


def test_window_must_hold_whole_grid_periods():
    step = PERIOD / conv.POINTS_PER_PERIOD
    for periods, passes in ((233, True), (234, False), (466, True)):
        times = np.arange(periods * conv.POINTS_PER_PERIOD) * step
        values = np.cos(2 * np.pi * conv.IF_HZ * times)
        if passes:
            assert abs(phasor(times, values, conv.IF_HZ)) == pytest.approx(1.0, rel=1e-9)
        else:
            with pytest.raises(MeasureError, match="whole number"):
                phasor(times, values, conv.IF_HZ)


def test_a_bench_window_off_the_grid_fails(monkeypatch):
    monkeypatch.setattr(conv, "WINDOW_PERIODS", 117)
    with pytest.raises(MeasureError, match="whole number"):
        conv.measure(ideal_mixer(), 200.0)


def test_tone_off_the_grid_and_uneven_samples_fail():
    times = np.arange(23300) * PERIOD / 100
    with pytest.raises(MeasureError, match="not on the"):
        phasor(times, np.cos(times), 75e6)
    uneven = times.copy()
    uneven[10] += PERIOD / 1000
    with pytest.raises(MeasureError, match="not uniform"):
        phasor(uneven, np.cos(times), conv.IF_HZ)


def test_resample_refuses_a_short_garbled_or_unsorted_waveform():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="covers"):
        resample(times, times, 0.0, 1e-10, 12)
    with pytest.raises(MeasureError, match="finite"):
        resample(times, np.where(times > 5e-10, np.nan, 0.0), 0.0, 1e-10, 5)
    with pytest.raises(MeasureError, match="rise"):
        resample(times[::-1], times, 0.0, 1e-10, 5)
    with pytest.raises(MeasureError, match="fewer than two"):
        resample(times[:1], times[:1], 0.0, 1e-10, 5)


def test_deck_tokens_give_the_planned_sources_and_window():
    tokens = conv.deck_values("demanding")
    assert float(tokens["rf_amplitude"]) == pytest.approx(0.02, rel=1e-9)
    assert 2 * float(tokens["lo_amplitude"]) == pytest.approx(math.sqrt(0.8), rel=1e-9)
    assert float(tokens["lo_ohms"]) == 50
    assert tokens["mode_level"] == "1.2"
    assert conv.deck_values("relaxed")["mode_level"] == "0"
    window = (float(tokens["conv_stop"]) - float(tokens["conv_start"])
              - PERIOD) * conv.GRID_HZ
    assert window == pytest.approx(1.0, rel=1e-8)
    assert float(tokens["conv_step"]) * conv.POINTS_PER_PERIOD == pytest.approx(PERIOD, rel=1e-8)
    with pytest.raises(ValueError):
        conv.deck_values("idle")


def test_each_bench_of_the_testbench_takes_its_own_mode_and_source():
    # The leak decks hold the RF source at zero, and every deck runs one mode
    for bench in conv.BENCHES:
        for mode, level in (("demanding", "1.2"), ("relaxed", "0")):
            tokens = conv.deck_values(mode, bench=bench)
            assert tokens["mode_level"] == level
            assert float(tokens["rf_amplitude"]) == (0.0 if bench == "leak" else
                                                     pytest.approx(0.02, rel=1e-9))
            assert f"wesmi.{bench}" == tokens["post"]
    with pytest.raises(ValueError, match="no bench"):
        conv.deck_values("demanding", bench="noise")
    for name, (schematic, tokens) in mixer.TESTBENCHES.items():
        if name.endswith("_relaxed"):
            assert tokens["mode_level"] == "0", name
        elif schematic in ("conv_tb", "two_tone_tb"):
            assert tokens["mode_level"] == "1.2", name


def test_main_prints_the_figures_of_a_written_run(tmp_path, capsys):
    write_run(tmp_path, ideal_mixer(rin=25.0))
    assert conv.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    hand = 10 * math.log10(32 / math.pi ** 2 * (50 / 75) ** 2)
    assert float(figures["gain_demanding_db"]) == pytest.approx(hand, abs=0.01)
    assert float(figures["rin_demanding_ohm"]) == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("log, message", [
    ("", "0 times"),
    ("load_ohm = 200\nload_ohm = 201\n", "2 times"),
    ("load_ohm = abc\n", "no number"),
    ("load_ohm = 0\n", "no resistance"),
    ("load_ohm = -200\n", "no resistance"),
    ("load_ohm = 200\n", "replica_current_ma 0 times"),
    ("load_ohm = 200\nreplica_current_ma = 1.5\nreplica_current_ma = 1.5\n", "2 times"),
    ("load_ohm = 200\nreplica_current_ma = 1.5mA\n", "no number"),
    ("load_ohm = 200\nreplica_current_ma = nan\n", "no finite current"),
    ("load_ohm = 200\nreplica_current_ma = inf\n", "no finite current"),
    ("load_ohm = 200\nreplica_current_ma = -1.5\n", "dead"),
])
def test_a_missing_or_garbled_load_fails(tmp_path, capsys, log, message):
    write_run(tmp_path, ideal_mixer(), log=log)
    assert conv.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("v(if_n)", "v(if_x)", 1), "columns"),
    (lambda text: text.replace("e-", "x-", 1), "not a row of numbers"),
    (lambda text: text + "1.0 2.0\n", "values, not"),
    (lambda text: text.splitlines()[0] + "\n", "fewer than two"),
])
def test_a_garbled_or_empty_waveform_fails(tmp_path, capsys, garble, message):
    write_run(tmp_path, ideal_mixer())
    path = tmp_path / conv.WAVES
    path.write_text(garble(path.read_text()))
    assert conv.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert conv.main(["--mode", "relaxed", "--folder", str(tmp_path / "absent")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_waveform_that_ends_inside_the_window_fails(tmp_path, capsys):
    write_run(tmp_path, ideal_mixer(periods=conv.SETTLE_PERIODS + 100))
    assert conv.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    assert "covers" in capsys.readouterr().err


@pytest.mark.parametrize("current, passes", [(0.201, True), (0.199, False)])
def test_a_replica_current_just_past_the_floor_fails(tmp_path, capsys, current, passes):
    print(f"replica at {current} mA against {conv.REPLICA_FLOOR_MA} mA")
    write_run(tmp_path, ideal_mixer(), log=f"load_ohm = 200\nreplica_current_ma = {current}\n")
    code = conv.main(["--mode", "relaxed", "--folder", str(tmp_path)])
    out = capsys.readouterr()
    if passes:
        assert code == 0 and "gain_relaxed_db = " in out.out
    else:
        assert code == 1 and " = " not in out.out
        assert f"carries {current:g} mA" in out.err and "dead" in out.err


def test_a_dead_operating_point_fails_whatever_load_it_gives(tmp_path, capsys):
    # A replica without current gives its drop over nearly nothing, here a
    # plausible 200 ohm from 2 pV over 1e-11 mA
    write_run(tmp_path, ideal_mixer(), log="load_ohm = 200\nreplica_current_ma = 1e-11\n")
    assert conv.main(["--mode", "demanding", "--folder", str(tmp_path)]) == 1
    assert "dead" in capsys.readouterr().err


# S11 from the conversion-gain window

AMPLITUDE = conv.open_circuit_amplitude(conv.RF_DBM, conv.SOURCE_OHMS)


def loaded(impedance, points=conv.POINTS_PER_PERIOD):
    """Waves of a conv run whose RF port is IMPEDANCE at 2.4 GHz, with no conversion at the IF."""
    periods = conv.SETTLE_PERIODS + conv.WINDOW_PERIODS + 1
    times = (np.arange(periods * points) + 0.5) * PERIOD / points
    source = AMPLITUDE * np.exp(2j * np.pi * conv.RF_HZ * times)
    port = source * impedance / (conv.SOURCE_OHMS + impedance)
    lo = np.sin(2 * np.pi * conv.LO_HZ * times)
    return {"time": times, "v(if_p)": 2.0 + 0.01 * lo, "v(if_n)": 2.0 - 0.01 * lo,
            "v(rf_source)": source.real, "v(rf)": port.real,
            "v(lo_source_p)": 0.2 * lo, "v(lo_source_n)": -0.2 * lo}


@pytest.mark.parametrize("ohms, phase", [(25.0, 180.0), (100.0, 0.0)])
def test_a_resistor_reads_its_reflection_and_its_sense(ohms, phase):
    # 25 and 100 ohm both reflect a third, of opposite sign
    figures = conv.port(loaded(ohms))
    print(f"{ohms:g} ohm: {figures['s11_db']:.4f} dB at {figures['s11_deg']:.2f} degrees")
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.001)
    assert abs(figures["s11_deg"]) == pytest.approx(phase, abs=0.1)
    assert figures["rin_ohm"] == pytest.approx(ohms, rel=1e-3)
    assert figures["xin_ohm"] == pytest.approx(0.0, abs=0.05)


def test_a_capacitive_port_reads_a_negative_reactance():
    impedance = 25.0 - 7.0j
    figures = conv.port(loaded(impedance))
    assert figures["xin_ohm"] == pytest.approx(-7.0, abs=0.02)
    reflection = (impedance - 50) / (impedance + 50)
    assert figures["s11_deg"] == pytest.approx(math.degrees(np.angle(reflection)), abs=0.1)


@pytest.mark.parametrize("decibels", [-10.01, -9.99])
def test_return_loss_reads_just_inside_and_just_past_the_limit(decibels):
    # A resistor below 50 ohm whose reflection is DECIBELS
    gamma = 10 ** (decibels / 20)
    ohms = 50 * (1 - gamma) / (1 + gamma)
    figure = conv.port(loaded(ohms))["s11_db"]
    assert figure == pytest.approx(decibels, abs=0.002)
    assert (figure <= -10) == (decibels <= -10)


def test_gain_run_reads_the_port_of_its_own_window():
    # The ideal mixer's port is a resistor, 22 ohm here, which reflects 0.389
    figures = conv.measure(ideal_mixer(rin=22.0), 200.0)
    hand = 20 * math.log10(28 / 72)
    print(f"22 ohm input: {figures['s11_db']:.4f} dB against {hand:.4f} dB by hand")
    assert figures["s11_db"] == pytest.approx(hand, abs=0.002)
    assert abs(figures["s11_deg"]) == pytest.approx(180.0, abs=0.1)
    assert figures["rin_ohm"] == pytest.approx(22.0, rel=1e-3)


def test_main_prints_s11_under_the_rows_name_in_the_demanding_mode_alone(tmp_path, capsys):
    write_run(tmp_path, ideal_mixer(rin=25.0))
    hand = 20 * math.log10(1 / 3)
    for mode, name in (("demanding", "s11_db"), ("relaxed", "s11_relaxed_db")):
        assert conv.main(["--mode", mode, "--folder", str(tmp_path)]) == 0
        out = capsys.readouterr().out
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        print(mode, figures)
        assert float(figures[name]) == pytest.approx(hand, abs=0.001)
        assert float(figures[f"xin_{mode}_ohm"]) == pytest.approx(0.0, abs=0.05)
        other = "s11_relaxed_db" if mode == "demanding" else "s11_db"
        assert other not in figures


def test_a_matched_or_garbled_port_fails():
    with pytest.raises(MeasureError, match="matched exactly"):
        return_loss_db(50.0 + 0j, 50.0)
    with pytest.raises(MeasureError, match="no number"):
        return_loss_db(complex(float("nan"), 0), 50.0)


def test_a_run_without_the_rf_tone_fails():
    waves = loaded(25.0)
    waves["v(rf_source)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="RF source reads 0 V"):
        conv.port(waves)


def test_an_open_port_fails():
    # The port follows the source, so no current flows into it
    waves = loaded(25.0)
    waves["v(rf)"] = waves["v(rf_source)"]
    with pytest.raises(MeasureError, match="no current flows"):
        conv.port(waves)
