"""Transient SSB noise figure bench"""

import contextlib
import math
import re

import numpy
import pytest

from conftest import CASES, ROOT
from wesmi import conv, noise_check, noise_figure, spice, stimulus
from wesmi.noise_check import CheckError
from wesmi.spice import SpiceError

BOLTZMANN = 1.380649e-23
LIMITS = ROOT / "signoff" / "mixer.limits.toml"


def near(hand, rel=1e-9, abs=0.0):
    return pytest.approx(hand, rel=rel, abs=abs)


# Band and record

def test_band_spans_20_to_440_mhz_in_10_mhz_bins():
    frequencies = noise_figure.band_frequencies()
    print(f"band: {len(frequencies)} bins from {frequencies[0] / 1e6:g} to "
          f"{frequencies[-1] / 1e6:g} MHz")
    assert len(frequencies) == 43
    assert frequencies[0] == near(20e6)
    assert frequencies[-1] == near(440e6)
    assert numpy.allclose(numpy.diff(frequencies), 10e6, rtol=1e-9, atol=0)


def test_first_record_holds_two_seeds_and_reaches_210():
    seeds = noise_figure.first_seeds()
    print(f"first record: {seeds} seeds, T B {noise_figure.record_tb(seeds):g}")
    assert seeds == 2
    assert noise_figure.record_tb(seeds) >= 210
    assert noise_figure.record_tb(seeds - 1) < 210

    # Check one seed's T B, 0.25 us over 420 MHz
    assert noise_figure.record_tb(1) == near(105.0)


# Growing the record

@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_a_figure_just_inside_four_spreads_grows_and_just_outside_does_not(side):
    limit, spread = 15.0, 0.2
    inside = limit + side * (4 * spread - 1e-6)
    outside = limit + side * (4 * spread + 1e-6)
    print(f"grows: {inside:.6f} and {outside:.6f} dB against {limit:g} dB, spread {spread:g} dB")
    assert noise_figure.grows(inside, limit, spread, 210, 840)
    assert not noise_figure.grows(outside, limit, spread, 210, 840)


def test_a_record_grows_up_to_its_cap_and_no_further():
    print("grows: T B 420 and 840 under a cap of 840, figure on the limit")
    assert noise_figure.grows(15.0, 15.0, 0.2, 420, 840)
    assert not noise_figure.grows(15.0, 15.0, 0.2, 420.01, 840)
    assert not noise_figure.grows(15.0, 15.0, 0.2, 840, 840)
    assert noise_figure.grows(15.0, 15.0, 0.2, 840, 3360)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "15"])
def test_a_value_that_is_not_a_finite_number_cannot_grow(position, value):
    values = [15.0, 15.0, 0.2, 210.0, 840.0]
    values[position] = value
    print(f"grows: refuses {values}")
    with pytest.raises(CheckError, match="sequential record"):
        noise_figure.grows(*values)


@pytest.mark.parametrize("spread, tb", [(0.0, 210.0), (-0.2, 210.0), (0.2, 0.0), (0.2, -210.0)])
def test_a_spread_or_record_without_length_cannot_grow(spread, tb):
    print(f"grows: refuses spread {spread:g} dB at T B {tb:g}")
    with pytest.raises(CheckError, match="cannot grow"):
        noise_figure.grows(15.0, 15.0, spread, tb, 840)


def grown(offset, cap, limit=15.0):
    """Run the sequential record on a measure that reads LIMIT + OFFSET at every length."""
    asked, lines = [], []

    def measure(seeds):
        asked.append(seeds)
        return limit + offset, noise_figure.record_tb(seeds)

    result = noise_figure.sequential(measure, limit, cap, lines.append)
    for line in lines:
        print(line)
    return result, asked, lines


def test_a_figure_far_from_its_limit_stops_at_the_first_record():
    result, asked, lines = grown(-5.0, 840)
    assert asked == [noise_figure.first_seeds()]
    assert result["tb"] == near(210.0)
    assert result["seeds"] == 2
    assert result["figure_db"] == 10.0
    assert result["spread_db"] == near(4.34 / math.sqrt(210))
    assert not result["close"]
    assert len(lines) == 1 and "2 seeds, T B 210, 10.000 dB" in lines[0]


def test_a_figure_one_db_under_its_limit_stops_at_420():
    # Four spreads are 1.198 dB at T B 210 and 0.847 dB at 420
    result, asked, _ = grown(-1.0, 840)
    assert asked == [2, 4]
    assert result["tb"] == near(420.0)
    assert 4 * result["spread_db"] == near(0.847081, rel=1e-5)
    assert not result["close"]
    assert [entry["tb"] for entry in result["history"]] == [near(210.0), near(420.0)]


def test_a_figure_half_a_db_over_its_limit_grows_to_the_short_cap():
    result, asked, _ = grown(0.5, 840)
    assert asked == [2, 4, 8]
    assert result["seeds"] == 8
    assert result["tb"] == near(840.0)
    assert result["close"]
    history = result["history"]
    assert [entry["seeds"] for entry in history] == [2, 4, 8]
    assert [entry["tb"] for entry in history] == [near(210.0), near(420.0), near(840.0)]
    assert [entry["figure_db"] for entry in history] == [15.5] * 3
    assert [entry["spread_db"] for entry in history] == [
        near(4.34 / math.sqrt(tb)) for tb in (210, 420, 840)]


def test_a_figure_half_a_db_over_its_limit_stops_at_1680_under_the_long_cap():
    # Four spreads are 0.599 dB at T B 840 and 0.424 dB at 1680
    result, asked, _ = grown(0.5, 3360)
    assert asked == [2, 4, 8, 16]
    assert result["tb"] == near(1680.0)
    assert not result["close"]


def test_a_figure_a_quarter_db_over_its_limit_grows_to_the_long_cap():
    # Four spreads are 0.299 dB at T B 3360
    result, asked, _ = grown(0.25, 3360)
    assert asked == [2, 4, 8, 16, 32]
    assert result["tb"] == near(3360.0)
    assert result["close"]
    assert [entry["seeds"] for entry in result["history"]] == [2, 4, 8, 16, 32]


@pytest.mark.parametrize("figure, tb", [(float("nan"), 210.0), (15.0, float("nan")),
                                        (float("inf"), 210.0), (15.0, 0.0)])
def test_a_measure_that_reads_no_number_stops_the_record(figure, tb):
    print(f"sequential: measure reads {figure!r} dB at T B {tb!r}")
    with pytest.raises(CheckError):
        noise_figure.sequential(lambda seeds: (figure, tb), 15.0, 840, print)


# Noise factor

def test_twice_the_source_density_reads_3_01_db():
    gain = numpy.full(43, 3 + 4j)
    source = 4 * BOLTZMANN * 290.0 * 50.0 * 25.0
    factors = noise_figure.noise_factors(numpy.full(43, 2 * source), gain, 50.0)
    figure = noise_figure.figure_db(factors)
    print(f"noise factor 2 in every bin: {figure:.4f} dB")
    assert factors == near(numpy.full(43, 2.0))
    assert figure == near(10 * math.log10(2))
    assert round(figure, 3) == 3.010


def test_the_transfer_enters_by_its_magnitude():
    density = numpy.array([1e-17, 1e-17])
    plain = noise_figure.noise_factors(density, numpy.array([2.0, 2j]), 50.0)
    inverted = noise_figure.noise_factors(density, numpy.array([-2.0, -2j]), 50.0)
    print(f"noise factors {plain} and {inverted} for opposite transfers")
    assert inverted == near(plain)
    assert plain[0] == near(1e-17 / (4 * BOLTZMANN * 290.0 * 50.0 * 4.0))


@pytest.mark.parametrize("factors", [[1.0, 3.0], [3.0, 1.0]])
def test_unequal_bins_average_in_linear_power(factors):
    source = 4 * BOLTZMANN * 290.0 * 50.0
    density = numpy.array(factors) * source
    figure = noise_figure.figure_db(noise_figure.noise_factors(density, numpy.ones(2), 50.0))
    print(f"noise factors {factors}: {figure:.4f} dB")
    assert figure == near(10 * math.log10(2))

    # Check that a mean of the decibels would read otherwise
    assert abs(figure - 10 * math.log10(math.sqrt(3))) > 0.6


@pytest.mark.parametrize("density, gain, ohms", [
    ([1e-17, 1e-17, 1e-17], [1.0, 1.0], 50.0),
    ([1e-17], [1.0, 1.0], 50.0),
    ([], [], 50.0),
    ([1e-17, 0.0], [1.0, 1.0], 50.0),
    ([1e-17, -1e-17], [1.0, 1.0], 50.0),
    ([1e-17, float("nan")], [1.0, 1.0], 50.0),
    ([1e-17, 1e-17], [1.0, 0.0], 50.0),
    ([1e-17, 1e-17], [1.0, float("nan")], 50.0),
    ([1e-17, 1e-17], [1.0, 1.0], 0.0),
    ([1e-17, 1e-17], [1.0, 1.0], -50.0),
])
def test_noise_factors_refuse_a_mismatched_empty_or_non_positive_input(density, gain, ohms):
    print(f"noise factors: refuse {density} against {gain} at {ohms:g} ohm")
    with pytest.raises(CheckError):
        noise_figure.noise_factors(density, gain, ohms)


def test_figure_db_refuses_an_empty_array():
    print("figure_db: refuse an empty array")
    with pytest.raises(CheckError):
        noise_figure.figure_db(numpy.array([]))


@pytest.mark.parametrize("factors", [[0.0], [-1.0, 0.5]])
def test_figure_db_refuses_a_mean_that_is_not_positive(factors):
    print(f"figure_db: refuse {factors}")
    with pytest.raises(CheckError):
        noise_figure.figure_db(numpy.array(factors))


# Source resistor

SOURCE = "* bench\nVrf rf_source 0 dc 0\nRrf rf rf_source 50 temp={temp} m={m}\nxdut rf mixer\n"


@pytest.mark.parametrize("m, ohms", [("1", 50.0), ("2", 25.0)])
def test_source_resistor_reads_its_value_over_its_multiplier(m, ohms):
    value = noise_figure.source_ohms(SOURCE.format(temp="16.85", m=m), "Rrf")
    print(f"source resistor, m={m}: {value:g} ohm")
    assert value == near(ohms)


def test_source_resistor_reads_through_continuations_and_spaced_keys():
    text = "* bench\nrrf rf rf_source r = 50\n+ temp = 16.85\n"
    value = noise_figure.source_ohms(text, "RRF")
    print(f"source resistor over two lines: {value:g} ohm")
    assert value == near(50.0)


@pytest.mark.parametrize("temp", ["16.841", "16.859"])
def test_source_resistor_just_inside_the_tolerance_passes(temp):
    value = noise_figure.source_ohms(SOURCE.format(temp=temp, m="1"), "Rrf")
    print(f"source resistor at temp={temp}: {value:g} ohm")
    assert value == near(50.0)


@pytest.mark.parametrize("temp", ["16.839", "16.861", "27", "-273.15"])
def test_source_resistor_past_the_tolerance_fails(temp):
    print(f"source resistor: refuse temp={temp}")
    with pytest.raises(CheckError, match="not at 290 K"):
        noise_figure.source_ohms(SOURCE.format(temp=temp, m="1"), "Rrf")


@pytest.mark.parametrize("text, message", [
    ("* bench\nRrf rf rf_source 50 m=1\n", "has no temp="),
    ("* bench\nRrf rf rf_source 50 dtemp=0 m=1\n", "has no temp="),
    ("* bench\nRrf rf rf_source 50 temp=warm m=1\n", "is garbled"),
    ("* bench\nRrf rf rf_source 50 temp={tsource} m=1\n", "is garbled"),
    ("* bench\nRlo rf rf_source 50 temp=16.85\n* Rrf rf rf_source 50 temp=16.85\n",
     "no source resistor Rrf"),
    ("", "no source resistor Rrf"),
])
def test_source_resistor_missing_or_garbled_fails(text, message):
    print(f"source resistor: refuse {text!r}")
    with pytest.raises(CheckError, match=re.escape(message)):
        noise_figure.source_ohms(text, "Rrf")


def test_source_resistor_with_no_multiplier_fails():
    print("source resistor: refuse m=0")
    with pytest.raises(SpiceError, match="multiplier of 0"):
        noise_figure.source_ohms(SOURCE.format(temp="16.85", m="0"), "Rrf")


# Limits

@pytest.mark.parametrize("mode, figure", [("demanding", 15.0), ("relaxed", 28.8)])
def test_limits_give_each_mode_its_largest_figure(mode, figure):
    limit = noise_figure.limit_of(LIMITS, mode)
    print(f"limits: {mode} mode at most {limit:g} dB")
    assert limit == figure


ROW = '[[spec]]\nname = "nf_ssb_demanding"\nfigure = "noise.nf_ssb_demanding_db"\nmax = {value}\n'


@pytest.mark.parametrize("text", [
    None,
    "[[spec]\nname = ",
    '[[spec]]\nname = "gain"\nfigure = "conv.gain_demanding_db"\nmax = 20\n',
    ROW.format(value='"15"'),
    ROW.format(value="15") + ROW.format(value="16"),
])
def test_limits_missing_garbled_or_without_one_row_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    print(f"limits: refuse {text!r}")
    with pytest.raises(CheckError):
        noise_figure.limit_of(path, "demanding")


def test_limits_refuse_a_mode_without_a_row():
    print("limits: refuse mode fast")
    with pytest.raises(CheckError, match="noise.nf_ssb_fast_db"):
        noise_figure.limit_of(LIMITS, "fast")


# Bench edits

BENCH = ["* noise figure bench", "Vcc vcc 0 1.2", "Vmode mode 0 dc 0",
         "Vrf rf_source 0 dc 0", "Rrf rf rf_source 50 temp=16.85", "xdut rf lo_p lo_n mixer"]


def test_tones_sit_on_the_signal_sideband_above_the_lo():
    frequencies = noise_figure.band_frequencies()
    tones = noise_figure.tone_frequencies(frequencies)
    print(f"tones: {tones[0] / 1e9:.3f} to {tones[-1] / 1e9:.3f} GHz")
    assert tones == near(stimulus.LO_HZ + frequencies)
    assert noise_figure.tone_frequencies([stimulus.IF_HZ])[0] == near(stimulus.RF_HZ)


def chain_of(lines):
    pattern = re.compile(r"^(\S+) (\S+) (\S+) dc 0 sin\(0 (\S+) (\S+) 0 0 (\S+)\)$")
    found = [pattern.match(line) for line in lines]
    assert all(found), lines
    return [match.groups() for match in found]


@pytest.mark.parametrize("count", [1, 3])
def test_tone_chain_runs_from_the_plus_to_the_minus_node(count):
    frequencies = stimulus.LO_HZ + 10e6 * numpy.arange(2, 2 + count)
    body = noise_figure.tone_body(tuple(BENCH), "vrf", frequencies, 3.5e-3)
    for line in body:
        print(line)
    assert body[:3] == BENCH[:3]
    assert body[3 + count:] == BENCH[4:]
    chain = chain_of(body[3:3 + count])
    assert [name for name, *_ in chain] == [f"Vrf_{number}" for number in range(count)]
    assert chain[0][1] == "rf_source"
    assert chain[-1][2] == "0"
    for before, after in zip(chain, chain[1:]):
        assert before[2] == after[1]
    assert len({lower for _, _, lower, *_ in chain}) == count
    assert [float(amplitude) for _, _, _, amplitude, _, _ in chain] == [3.5e-3] * count
    assert [float(frequency) for *_, frequency, _ in chain] == list(frequencies)


@pytest.mark.parametrize("edit", ["tone", "mode"])
def test_bench_without_the_source_fails(edit):
    print(f"{edit} body: refuse a bench without the source")
    with pytest.raises(CheckError, match="no element Vnone"):
        if edit == "tone":
            noise_figure.tone_body(BENCH, "Vnone", [2.4e9], 1e-3)
        else:
            noise_figure.mode_body(BENCH, "Vnone", 1.2)


@pytest.mark.parametrize("mode", ["demanding", "relaxed"])
def test_mode_source_takes_the_mode_level(mode):
    body = noise_figure.mode_body(tuple(BENCH), "VMODE", conv.MODES[mode])
    print(f"mode body, {mode}: {body[2]}")
    assert body[2] == f"Vmode mode 0 dc {conv.MODES[mode]!r}"
    assert body[:2] + body[3:] == BENCH[:2] + BENCH[3:]
    assert BENCH[2] == "Vmode mode 0 dc 0"


# Window and transfer

def grid(count, sample, start=0.0):
    return start + numpy.arange(count) * sample


def test_window_gives_its_length_from_its_start():
    sample = stimulus.time_step()
    start, length = noise_figure.settle(), noise_figure.RUN_RECORD
    count = int(round(length / sample))
    first = int(round(start / sample))
    times = grid(first + count, sample)
    rows = numpy.column_stack([times, numpy.arange(len(times))])
    kept = noise_figure.window(rows, start, length, sample)
    print(f"window: {len(kept)} rows from {kept[0, 0] * 1e9:.4f} ns")
    assert len(kept) == count == 29125
    assert kept[0, 0] == near(start)
    assert kept[0, 1] == first == 1000


def test_window_of_a_run_that_ends_one_row_early_fails():
    sample = stimulus.time_step()
    start, length = noise_figure.settle(), noise_figure.RUN_RECORD
    times = grid(int(round((start + length) / sample)) - 1, sample)
    print(f"window: refuse a run that ends at {times[-1] * 1e9:.4f} ns")
    with pytest.raises(CheckError, match="before its window"):
        noise_figure.window(numpy.column_stack([times, times]), start, length, sample)


@pytest.mark.parametrize("slip, uniform", [(0.9e-3, True), (1.1e-3, False),
                                           (-0.9e-3, True), (-1.1e-3, False)])
def test_window_takes_a_grid_within_a_thousandth_of_its_step(slip, uniform):
    sample = 1e-12
    times = grid(200, sample)
    times[100:] += slip * sample
    rows = numpy.column_stack([times, times])
    print(f"window: one step off by {slip:+.1e} of the sample time")
    if uniform:
        assert len(noise_figure.window(rows, 10e-12, 100e-12, sample)) == 100
    else:
        with pytest.raises(CheckError, match="not on a uniform grid"):
            noise_figure.window(rows, 10e-12, 100e-12, sample)


def tone_rows(gains, amplitude, frequencies):
    """Return the tone run's output over one segment: each tone's gain times AMPLITUDE."""
    step = stimulus.time_step() / noise_figure.TONE_STEP_DIVISION
    times = grid(int(round(noise_figure.SEGMENT / step)), step, noise_figure.settle())
    values = numpy.zeros_like(times)
    for gain, frequency in zip(gains, frequencies):
        values += amplitude * abs(gain) * numpy.cos(2 * numpy.pi * frequency * times
                                                    + numpy.angle(gain))
    return numpy.column_stack([times, values])


def test_transfer_gives_back_each_tone_amplitude_and_phase():
    frequencies = noise_figure.band_frequencies()
    generator = numpy.random.default_rng(11)
    gains = generator.uniform(0.5, 5.0, len(frequencies)) * numpy.exp(
        1j * generator.uniform(-math.pi, math.pi, len(frequencies)))
    amplitude = stimulus.open_circuit_amplitude(noise_figure.TONE_DBM, 50.0)
    found = noise_figure.transfer(tone_rows(gains, amplitude, frequencies), frequencies,
                                  amplitude)
    error = numpy.max(numpy.abs(found - gains) / numpy.abs(gains))
    print(f"transfer: {len(found)} tones, largest relative error {error:.2e}")
    assert error < 1e-9


def test_transfer_of_a_silent_output_fails():
    frequencies = noise_figure.band_frequencies()
    rows = tone_rows(numpy.zeros(len(frequencies)), 1e-3, frequencies)
    print("transfer: refuse an output without any tone")
    with pytest.raises(CheckError, match="no IF output"):
        noise_figure.transfer(rows, frequencies, 1e-3)


def test_transfer_with_one_tone_missing_fails():
    frequencies = noise_figure.band_frequencies()
    gains = numpy.ones(len(frequencies))
    gains[0] = 0.0
    rows = tone_rows(gains, 1e-3, frequencies)
    print("transfer: refuse an output that lacks its first tone")
    with pytest.raises(CheckError, match="no IF output"):
        noise_figure.transfer(rows, frequencies, 1e-3)


# Seed records

def write_rows(path, rows, header="time output"):
    numpy.savetxt(path, rows, header=header, comments="")
    return path


@pytest.mark.parametrize("text, columns, message", [
    (None, 2, "cannot read"),
    ("time output\n" + "0 1\n" * 15 + "0 warm\n", 2, "cannot read"),
    ("time output\n" + "0 1\n" * 15 + "0 1 2\n", 2, "cannot read"),
    ("time output\n" + "0 1 2\n" * 16, 2, "3 columns"),
    ("time output\n" + "0 1\n" * 15 + "0 nan\n", 2, "not a number"),
    ("time output\n" + "0 1\n" * 15 + "0 inf\n", 2, "not a number"),
    ("time output\n" + "0 1\n" * 15, 2, "15 rows"),
    ("time output\n", 2, "0 rows"),
])
def test_missing_or_garbled_columns_fail(tmp_path, text, columns, message):
    path = tmp_path / "output.txt"
    if text is not None:
        path.write_text(text)
    print(f"columns: refuse {str(text)[:40]!r}")
    empty = pytest.warns(UserWarning) if text == "time output\n" else contextlib.nullcontext()
    with empty, pytest.raises(CheckError, match=message):
        noise_figure.read_columns(path, columns)


def test_sixteen_good_rows_are_read(tmp_path):
    path = tmp_path / "output.txt"
    path.write_text("time output\n" + "0 1\n" * 15 + "1.5e-9 -1.5e-3\n")
    rows = noise_figure.read_columns(path, 2)
    print(f"columns: {rows.shape[0]} rows of {rows.shape[1]}")
    assert rows.shape == (16, 2)
    assert rows[-1, 1] == -1.5e-3


def white_record(path, sigma, seed=5):
    sample = stimulus.time_step(noise_figure.POINTS_PER_PERIOD)
    stop = noise_figure.settle() + noise_figure.RUN_RECORD + sample / 2
    times = grid(int(stop / sample) + 1, sample)
    values = numpy.random.default_rng(seed).normal(0.0, sigma, len(times))
    return write_rows(path, numpy.column_stack([times, values])), sample


def test_white_record_gives_its_density_over_the_band(tmp_path):
    sigma = 1e-4
    path, sample = white_record(tmp_path / "output.txt", sigma)
    frequencies, density, length = noise_figure.seed_density(path, sample)

    # A white sequence of variance s^2 in steps of dt has a one-sided density of 2 s^2 dt
    hand = 2 * sigma ** 2 * sample
    error = 10 * math.log10(numpy.mean(density) / hand)
    spread = noise_check.spread_db(length, noise_figure.band_width())
    print(f"white record: {error:+.4f} dB from {hand:.4e} V^2/Hz, spread {spread:.4f} dB "
          f"over {length * 1e6:.4f} us")
    assert frequencies == near(noise_figure.band_frequencies())
    assert length == near(noise_figure.RUN_RECORD)
    assert abs(error) < 2 * spread
    assert abs(10 * math.log10(numpy.mean(density) / (hand / 2))) > 2 * spread


def test_seed_record_that_ends_early_fails(tmp_path):
    path, sample = white_record(tmp_path / "output.txt", 1e-4)
    rows = numpy.loadtxt(path, skiprows=1)
    write_rows(path, rows[:-2])
    print(f"seed density: refuse a record of {len(rows) - 2} rows")
    with pytest.raises(CheckError, match="before its window"):
        noise_figure.seed_density(path, sample)


# Record store

def test_record_key_follows_the_netlist_corner_and_seeds():
    key = noise_figure.record_key("* netlist\n.subckt mixer\n.ends\n", "tt", [1003, 1001, 1002])
    print(f"record key: {key}")
    assert key.parts[1:] == ("tt", "seeds_1001-1003")
    assert len(key.parts[0]) == 16
    assert noise_figure.record_key("* netlist\n.subckt mixer\n.ends\n", "tt", [1001, 1003]) == key
    assert noise_figure.record_key("* netlist\n.subckt mixer \n.ends\n", "tt",
                                   [1001, 1003]).parts[0] != key.parts[0]
    assert noise_figure.record_key("* netlist\n.subckt mixer\n.ends\n", "ff",
                                   [1001, 1003]).parts[1] == "ff"
    assert noise_figure.record_key("* netlist\n.subckt mixer\n.ends\n", "tt",
                                   [1, 2]).parts[2] == "seeds_1-2"


# Command line

COMMAND_BENCH = """* noise figure bench of the noise cell
Vcc vcc 0 1.2
Vmode bias_source 0 dc 0
Vrf rf_source 0 dc 0
Rrf in rf_source 50 temp=16.85 m=1
Vlop spare_p 0 dc 0 sin(0 0.1 1e9)
Vlon spare_n 0 dc 0 sin(0 -0.1 1e9)
xdut in out vcc bias 0 noise_cell
"""


@pytest.fixture
def command(tmp_path, monkeypatch):
    """Return the command line of a small bench that reads, and refuse any ngspice run."""
    def refuse(*args, **kwargs):
        raise AssertionError("the command ran ngspice")

    monkeypatch.setattr(noise_check, "run", refuse)
    monkeypatch.setattr(spice, "run_ngspice", refuse)
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    bench = tmp_path / "bench.sp"
    bench.write_text(COMMAND_BENCH)
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.temp 27\n")
    options = {"--cell": "noise_cell", "--bench": bench, "--netlist": CASES / "noise_cell.spice",
               "--header": header, "--dir": tmp_path / "run", "--input": "Vrf",
               "--source-resistor": "Rrf", "--output": "out,vcc", "--lo": "Vlop,Vlon",
               "--lo-bases": "e2,bias", "--mode-source": "Vmode", "--limits": LIMITS,
               "--records": tmp_path / "records", "--jobs": "1"}

    def argv(**changes):
        merged = {**options, **{f"--{key.replace('_', '-')}": value
                                for key, value in changes.items()}}
        return [word for key, value in merged.items() if value is not None
                for word in (key, str(value))]
    return argv


@pytest.mark.parametrize("changes, message", [
    ({"netlist": "missing.spice"}, "cannot read netlist"),
    ({"netlist": None}, "no netlist"),
    ({"limits": "missing.toml"}, "cannot read limits"),
    ({"output": "out"}, "--output takes two names"),
    ({"lo_bases": "e2,bias,e1"}, "--lo-bases takes two names"),
    ({"modes": "demanding,fast"}, "no mode fast"),
    ({"modes": ""}, "no mode"),
    ({"source_resistor": "Rnone"}, "no source resistor Rnone"),
    ({"mode_source": "Vnone"}, "no element Vnone"),
])
def test_command_refuses_a_missing_or_garbled_input(command, capsys, tmp_path, changes, message):
    if changes.get("netlist") == "missing.spice":
        changes = {"netlist": tmp_path / "missing.spice"}
    if changes.get("limits") == "missing.toml":
        changes = {"limits": tmp_path / "missing.toml"}
    print(f"command: refuse {changes}")
    assert noise_figure.main(command(**changes)) == 2
    assert message in capsys.readouterr().err


def test_command_refuses_a_mode_named_twice(command, capsys):
    print("command: refuse --modes demanding,demanding")
    assert noise_figure.main(command(modes="demanding,demanding")) == 2
    assert "demanding" in capsys.readouterr().err
