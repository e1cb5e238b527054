"""Two-tone measurement: IIP3, IM3 slope and IIP2"""

import math

import numpy as np
import pytest

from wesmi import conv, stimulus, two_tone
from wesmi.measure import MeasureError, iip2_dbm, iip3_fit

PERIOD = 1 / stimulus.LO_HZ
LEVELS = stimulus.TONE_LEVELS_DBM


def port_amplitude(dbm):
    """Return the peak voltage of each tone at a matched 50 ohm port."""
    return stimulus.open_circuit_amplitude(dbm, stimulus.SOURCE_OHMS) / 2


def hand_iip3_dbm(port_volts):
    """Return the power available at the port amplitude PORT_VOLTS, in dBm."""
    return 10 * math.log10(port_volts ** 2 / (2 * stimulus.SOURCE_OHMS) / 1e-3)


def waves(dbm, output, points=two_tone.POINTS["iip3"]):
    """Waves of a run at DBM a tone, as the two-tone deck writes them.

    OUTPUT maps the source's port voltage and the LO's unit sine to the
    differential IF voltage. The port is matched, so it sees half the source.
    """
    periods = conv.SETTLE_PERIODS + conv.WINDOW_PERIODS + 1
    times = (np.arange(periods * points) + 0.5) * PERIOD / points
    amplitude = stimulus.open_circuit_amplitude(dbm, stimulus.SOURCE_OHMS)
    phases = [math.radians(phase) for phase in stimulus.tone_phases(stimulus.TONE_CREST_PERIODS)]
    source = sum(amplitude * np.sin(2 * np.pi * frequency * times + phase)
                 for frequency, phase in zip(stimulus.TONES_HZ, phases))
    lo = np.sin(2 * np.pi * stimulus.LO_HZ * times)
    difference = output(source / 2, lo)
    lo_amplitude = stimulus.open_circuit_amplitude(stimulus.LO_DBM, stimulus.LO_SOURCE_OHMS) / 2
    return {"time": times, "v(if_p)": 2.0 + difference / 2, "v(if_n)": 2.0 - difference / 2,
            "v(rf_source)": source, "v(rf)": source / 2,
            "v(lo_source_p)": lo_amplitude * lo, "v(lo_source_n)": -lo_amplitude * lo}


def cubic(linear, third):
    """Return an ideal mixer whose transconductor is LINEAR x + THIRD x^3."""
    return lambda port, lo: (linear * port + third * port ** 3) * 2 * lo


def synthetic(dbm, amplitudes, points=two_tone.POINTS["iip3"]):
    """Waves whose IF holds only AMPLITUDES, cosines by frequency in Hz."""
    def output(port, lo):
        times = (np.arange(port.size) + 0.5) * PERIOD / points
        return sum(value * np.cos(2 * np.pi * frequency * times)
                   for frequency, value in amplitudes.items())
    return waves(dbm, output, points)


def write(folder, number, run):
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([run[name] for name in conv.COLUMNS])
    text = " ".join(conv.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                                    for row in rows)
    (folder / two_tone.WAVES.format(number)).write_text(text + "\n")


def read(dbm, run):
    return two_tone.read_level(run, dbm, two_tone.POINTS["iip3"])


def slope_levels(im3_low, im3_high, fundamental=0.1, im3_base=1e-4):
    """Two levels whose IM3 products rise with slopes IM3_LOW (60 MHz) and IM3_HIGH (90 MHz)."""
    rise = LEVELS[1] - LEVELS[0]
    found = []
    for index, dbm in enumerate(LEVELS):
        gain = 10 ** (index * rise / 20)
        amplitudes = {70e6: fundamental * gain, 80e6: fundamental * gain,
                      60e6: im3_base * 10 ** (index * rise * im3_low / 20),
                      90e6: im3_base * 10 ** (index * rise * im3_high / 20)}
        found.append((dbm, read(dbm, synthetic(dbm, amplitudes))))
    return found


# Fit against a known cubic

def test_known_cubic_gives_its_iip3_by_hand():
    # A transconductor of 1 - 4/3 x^2 has its intercept at 1 V at the port, +10 dBm
    third = -4 / 3
    levels = [(dbm, read(dbm, waves(dbm, cubic(1.0, third)))) for dbm in LEVELS]
    figures = two_tone.iip3_figures(levels)

    # Each level reads Pin + (Pfund - Pim3) / 2 with the fundamental compressed
    # by 9/4 a3 A^3, and the fit takes their mean
    by_hand = []
    for dbm in LEVELS:
        port = port_amplitude(dbm)
        fundamental = port + 9 / 4 * third * port ** 3
        product = 3 / 4 * abs(third) * port ** 3
        by_hand.append(dbm + 10 * math.log10(fundamental / product))
    hand = sum(by_hand) / len(by_hand)
    print(f"cubic: {figures['iip3_dbm']:.4f} dBm against {hand:.4f} by hand, "
          f"{hand_iip3_dbm(1.0):.4f} in the small-signal limit, slope {figures['im3_slope']:.4f}")
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=0.002)
    assert figures["iip3_dbm"] == pytest.approx(hand_iip3_dbm(1.0), abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.002)


def test_a_stronger_cubic_gives_a_lower_iip3():
    # Four times the cubic term is 6 dB lower in IIP3
    weak = two_tone.iip3_figures([(dbm, read(dbm, waves(dbm, cubic(1.0, -1 / 30))))
                                  for dbm in LEVELS])
    strong = two_tone.iip3_figures([(dbm, read(dbm, waves(dbm, cubic(1.0, -4 / 30))))
                                    for dbm in LEVELS])
    assert weak["iip3_dbm"] - strong["iip3_dbm"] == pytest.approx(20 * math.log10(2), abs=0.01)


# Slope at the row's limits

@pytest.mark.parametrize("slope", [2.69, 2.71, 3.29, 3.31])
def test_slope_reads_just_inside_and_just_past_each_limit(slope):
    figures = two_tone.iip3_figures(slope_levels(slope, slope))
    print(f"slope {slope}: read {figures['im3_slope']:.5f}")
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.001)
    assert (2.7 <= figures["im3_slope"] <= 3.3) == (2.7 <= slope <= 3.3)


@pytest.mark.parametrize("low, high, worst", [(3.31, 3.0, 3.31), (3.0, 3.31, 3.31),
                                              (2.69, 3.2, 2.69), (3.2, 2.69, 2.69)])
def test_slope_farthest_from_three_is_taken_in_either_order(low, high, worst):
    assert two_tone.iip3_figures(slope_levels(low, high))["im3_slope"] == pytest.approx(
        worst, abs=0.001)


@pytest.mark.parametrize("low, high", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_lesser_iip3_of_the_two_products_is_taken_in_either_order(low, high):
    found = []
    for index, dbm in enumerate(LEVELS):
        scale = 10 ** (index * 5 / 20)
        amplitudes = {70e6: 0.1 * scale, 80e6: 0.1 * scale,
                      60e6: low * scale ** 3, 90e6: high * scale ** 3}
        found.append((dbm, read(dbm, synthetic(dbm, amplitudes))))
    figures = two_tone.iip3_figures(found)

    # The larger product is 6 dB up, which is 3 dB less IIP3
    larger = max(low, high)
    hand = sum(dbm + 10 * math.log10(0.1 * 10 ** (index * 5 / 20)
                                     / (larger * 10 ** (index * 15 / 20)))
               for index, dbm in enumerate(LEVELS)) / 2
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=0.002)
    assert max(entry["iip3_dbm"] for entry in figures["products"].values()) \
        - figures["iip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.002)


# The fit itself

def test_fit_by_hand_on_two_points():
    # Pin + (Pfund - Pim3) / 2 is 10 and 12 dBm, and the product rises 14 dB in 5
    iip3, slope = iip3_fit([(-20, -10, -70), (-15, -5, -56)])
    assert iip3 == pytest.approx((10 + 10.5) / 2)
    assert slope == pytest.approx(14 / 5)


def test_fit_refuses_one_level_close_levels_and_garbled_points():
    with pytest.raises(MeasureError, match="two levels"):
        iip3_fit([(-20, -10, -70)])
    with pytest.raises(MeasureError, match="less than 1 dB apart"):
        iip3_fit([(-20, -10, -70), (-19.5, -9.5, -68.5)])
    with pytest.raises(MeasureError, match="three finite numbers"):
        iip3_fit([(-20, -10, float("nan")), (-15, -5, -56)])
    with pytest.raises(MeasureError, match="three finite numbers"):
        iip3_fit([(-20, -10), (-15, -5, -56)])


# IIP2

def test_known_square_law_gives_its_iip2_by_hand():
    # A square term of x^2 / A2 straight to the IF puts the intercept at A2
    # volts at the port, whatever the level
    intercept = math.sqrt(2 * stimulus.SOURCE_OHMS * 1e-3 * 10 ** (51 / 10))

    def output(port, lo):
        return port * 2 * lo + port ** 2 / intercept

    dbm = stimulus.UPPER_TONE_DBM
    run = waves(dbm, output, two_tone.POINTS["iip2"])
    figures = two_tone.iip2_figures(dbm, two_tone.read_level(run, dbm, two_tone.POINTS["iip2"]))
    print(f"square law: IIP2 {figures['iip2_dbm']:.4f} dBm against 51 by hand")
    assert figures["iip2_dbm"] == pytest.approx(51.0, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_iip2_takes_the_weaker_tone_in_either_order(first, second):
    dbm = stimulus.UPPER_TONE_DBM
    run = synthetic(dbm, {70e6: first, 80e6: second, 10e6: 1e-5}, two_tone.POINTS["iip2"])
    figures = two_tone.iip2_figures(dbm, two_tone.read_level(run, dbm, two_tone.POINTS["iip2"]))
    assert figures["iip2_dbm"] == pytest.approx(dbm + 20 * math.log10(0.1 / 1e-5), abs=0.002)


@pytest.mark.parametrize("intercept", [50.99, 51.01])
def test_iip2_reads_just_past_and_just_inside_the_stretch_limit(intercept):
    dbm = stimulus.UPPER_TONE_DBM
    product = 0.1 / 10 ** ((intercept - dbm) / 20)
    run = synthetic(dbm, {70e6: 0.1, 80e6: 0.1, 10e6: product}, two_tone.POINTS["iip2"])
    figures = two_tone.iip2_figures(dbm, two_tone.read_level(run, dbm, two_tone.POINTS["iip2"]))
    assert figures["iip2_dbm"] == pytest.approx(intercept, abs=0.001)
    assert (figures["iip2_dbm"] >= 51) == (intercept >= 51)


def test_iip2_refuses_a_garbled_input():
    with pytest.raises(MeasureError, match="no finite number"):
        iip2_dbm(-15, float("inf"), -80)


# Inputs

def test_measure_reads_both_levels_from_a_folder(tmp_path):
    for number, dbm in enumerate(LEVELS, start=1):
        write(tmp_path, number, waves(dbm, cubic(1.0, -4 / 3)))
    figures = two_tone.measure(tmp_path, "iip3")
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.002)
    assert two_tone.main(["--bench", "iip3", "--mode", "demanding", "--folder",
                          str(tmp_path)]) == 0


def test_a_missing_level_fails(tmp_path):
    write(tmp_path, 1, waves(LEVELS[0], cubic(1.0, -4 / 3)))
    with pytest.raises(MeasureError, match="cannot read"):
        two_tone.measure(tmp_path, "iip3")
    assert two_tone.main(["--bench", "iip3", "--mode", "demanding", "--folder",
                          str(tmp_path)]) == 1


def test_a_garbled_level_fails(tmp_path):
    for number, dbm in enumerate(LEVELS, start=1):
        write(tmp_path, number, waves(dbm, cubic(1.0, -4 / 3)))
    path = tmp_path / two_tone.WAVES.format(2)
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        two_tone.measure(tmp_path, "iip3")


def test_levels_swapped_between_the_files_fail(tmp_path):
    # The upper level written where the lower one belongs is a deck that does not match the post
    for number, dbm in enumerate(reversed(LEVELS), start=1):
        write(tmp_path, number, waves(dbm, cubic(1.0, -4 / 3)))
    with pytest.raises(MeasureError, match="GHz tone reads"):
        two_tone.measure(tmp_path, "iip3")


def test_a_window_shorter_than_the_bench_fails():
    run = waves(LEVELS[0], cubic(1.0, -4 / 3))
    short = {name: values[:len(values) // 2] for name, values in run.items()}
    with pytest.raises(MeasureError, match="not the window"):
        read(LEVELS[0], short)


def test_deck_tokens_run_each_level_in_turn():
    values = two_tone.deck_values("demanding")
    runs = values["tone_runs"].splitlines()
    amplitudes = [line.split("=")[1].strip() for line in runs if line.startswith("alterparam")]
    assert [float(value) for value in amplitudes] == pytest.approx(
        [stimulus.open_circuit_amplitude(dbm, 50) for dbm in LEVELS], rel=1e-9)
    assert [line.split()[1] for line in runs if line.startswith("wrdata")] == \
        ["two_tone_1.txt", "two_tone_2.txt"]
    assert float(values["conv_step"]) == pytest.approx(PERIOD / 100, rel=1e-9)
    iip2 = two_tone.deck_values("demanding", bench="iip2")
    assert iip2["tone_runs"].count("tran ") == 1
    assert float(iip2["conv_step"]) == pytest.approx(PERIOD / 50, rel=1e-9)
    with pytest.raises(ValueError, match="no two-tone bench"):
        two_tone.deck_values("demanding", bench="iip4")
