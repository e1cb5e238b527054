"""Static noise check bench"""

import argparse
import math

import numpy
import pytest

from conftest import CASES
from wesmi import noise, noise_check, spice
from wesmi.noise_check import CheckError
from wesmi.spice import SpiceError

BOLTZMANN = 1.380649e-23


def near(hand, rel=1e-9, abs=0.0):
    """Return a comparison by ratio, as pytest's floor of 1e-12 would pass any density."""
    return pytest.approx(hand, rel=rel, abs=abs)


def generator(device, kind, references, group=None):
    return noise.Generator(device, kind, f"vnoise_{device}_{kind}".lower(), 1e-20, False,
                           tuple(references), group or device)


# Spread and record

def test_spread_matches_the_hand_value():
    # 4.34 / sqrt(1 us * 840 MHz)
    spread = noise_check.spread_db(1e-6, 840e6)
    print(f"spread at T B = 840: {spread:.6f} dB")
    assert spread == near(0.149744, rel=1e-5)


@pytest.mark.parametrize("record, band", [(0.0, 1e9), (1e-6, -1e9), (float("nan"), 1e9)])
def test_spread_refuses_a_record_without_length_or_band(record, band):
    with pytest.raises(CheckError, match="has no spread"):
        noise_check.spread_db(record, band)


def test_record_of_exactly_840_passes_and_just_under_fails():
    assert 1e-6 * 840e6 == 840.0
    noise_check.check_record(1e-6, 840e6)
    with pytest.raises(CheckError, match="T B = 840.0, under 840"):
        noise_check.check_record(1e-6, 839.999e6)
    with pytest.raises(CheckError, match="under 840"):
        noise_check.check_record(float("nan"), 840e6)

    # Check the bench's own record over its band
    noise_check.check_record(noise_check.RUNS_PER_STATE * noise_check.RUN_RECORD,
                             noise_check.BAND_HZ[1] - noise_check.BAND_HZ[0])


# Welch densities

def band_expected(frequencies, density):
    """Return a flat density's power over the Welch bins in the band."""
    bins = noise_check.band_bins(frequencies)
    return density * numpy.sum(bins) * (frequencies[1] - frequencies[0])


def test_welch_gives_a_white_sequence_its_density():
    sample, record = 0.25e-9, 20e-6
    values = numpy.random.default_rng(7).normal(0.0, 1.0, int(round(record / sample)))
    frequencies, density = noise_check.welch(values, sample, noise_check.SEGMENT)
    assert frequencies[1] - frequencies[0] == near(1 / noise_check.SEGMENT)

    # A unit-variance sequence of sample time dt has a one-sided density of 2 dt
    measured = noise_check.band_power(frequencies, density, 0.0)
    expected = band_expected(frequencies, 2 * sample)
    error = noise_check.error_db(measured, expected, "the white sequence")
    spread = noise_check.spread_db(record, 980e6)
    print(f"white sequence: {error:+.4f} dB, spread {spread:.4f} dB")
    assert abs(error) < 2 * spread
    assert abs(noise_check.error_db(measured, band_expected(frequencies, sample), "a slip")) > 2.9


def test_welch_gives_a_tone_its_power():
    sample = 0.25e-9
    times = numpy.arange(int(round(4e-6 / sample))) * sample
    values = 0.3 * numpy.sin(2 * math.pi * 100e6 * times)
    frequencies, density = noise_check.welch(values, sample, noise_check.SEGMENT)
    power = float(numpy.sum(density) * (frequencies[1] - frequencies[0]))
    print(f"tone of 0.3 V: {power:.6e} V^2")
    assert power == near(0.3 ** 2 / 2, rel=1e-3)


@pytest.mark.parametrize("values, sample, words", [
    (numpy.zeros(4000), 0.25e-9 * 1000, "under 8 samples"),
    (numpy.zeros(999), 0.25e-9, "under one segment of 1000"),
    (numpy.concatenate([numpy.zeros(1500), [numpy.nan], numpy.zeros(500)]), 0.25e-9,
     "not a number")])
def test_welch_refuses(values, sample, words):
    with pytest.raises(CheckError, match=words):
        noise_check.welch(values, sample, noise_check.SEGMENT)


def test_held_shape_is_sinc_squared():
    step = 100e-12
    shape = noise_check.held_shape([0.0, 0.5 / step, 1.0 / step], step)
    assert shape[0] == 1.0
    assert shape[1] == near(4 / math.pi ** 2, rel=1e-12)
    assert shape[2] == near(0.0, abs=1e-30)


def test_band_power_divides_out_the_held_shape():
    step = 0.4e-9
    frequencies = numpy.arange(0, 2e9, 4e6)
    density = 3e-18 * noise_check.held_shape(frequencies, step)
    power = noise_check.band_power(frequencies, density, step)
    expected = band_expected(frequencies, 3e-18)
    print(f"held density over the band: {power:.6e} against {expected:.6e} V^2")
    assert power == near(expected, rel=1e-12)
    assert numpy.sum(noise_check.band_bins(frequencies)) == 246
    with pytest.raises(CheckError, match="no Welch bin lies in the band"):
        noise_check.band_power(numpy.arange(0, 16e6, 4e6), numpy.ones(4), step)


def test_held_sequence_gives_its_density_with_the_shape_divided_out():
    # Hold unit Gaussian values for 0.4 ns, so the top of the band sits at sinc^2 = 0.57
    step, sample, record = 0.4e-9, 25e-12, 20e-6
    draws = numpy.random.default_rng(11).normal(0.0, 1.0, int(round(record / step)))
    values = numpy.repeat(draws, int(round(step / sample)))
    frequencies, density = noise_check.welch(values, sample, noise_check.SEGMENT)
    expected = band_expected(frequencies, 2 * step)
    measured = noise_check.band_power(frequencies, density, step)
    plain = noise_check.band_power(frequencies, density, 0.0)
    spread = noise_check.spread_db(record, 980e6)
    error = noise_check.error_db(measured, expected, "the held sequence")
    print(f"held sequence: {error:+.4f} dB with the shape divided out, "
          f"{noise_check.error_db(plain, expected, 'plain'):+.4f} dB without, "
          f"spread {spread:.4f} dB")
    assert abs(error) < 2 * spread
    assert noise_check.error_db(plain, expected, "plain") < -0.5


# Band power from a grid

def test_interpolated_power_sums_the_welch_bins_in_the_band():
    bins_hz = numpy.arange(0, 2e9, 4e6)
    grid = numpy.logspace(math.log10(15e6), math.log10(1.2e9), 40)
    flat = noise_check.interpolated_power(grid, numpy.full(40, 2e-18), bins_hz)
    assert flat == near(2e-18 * 246 * 4e6, rel=1e-12)

    # Check that a density linear in log frequency is read exactly between the grid points
    inside = bins_hz[noise_check.band_bins(bins_hz)]
    sloped = noise_check.interpolated_power(grid, 1e-18 * numpy.log(grid / 1e6), bins_hz)
    assert sloped == near(float(numpy.sum(1e-18 * numpy.log(inside / 1e6))) * 4e6, rel=1e-9)

    # Check that a grid on the band's edges is enough
    edges = numpy.logspace(math.log10(20e6), math.log10(1e9), 30)
    assert noise_check.interpolated_power(edges, numpy.full(30, 1.0), bins_hz) == \
        near(246 * 4e6, rel=1e-12)


@pytest.mark.parametrize("low, high", [(25e6, 1.2e9), (15e6, 0.9e9), (21e6, 0.999e9)])
def test_interpolated_power_refuses_a_grid_short_of_the_band(low, high):
    grid = numpy.logspace(math.log10(low), math.log10(high), 40)
    with pytest.raises(CheckError, match="does not cover the band"):
        noise_check.interpolated_power(grid, numpy.ones(40), numpy.arange(0, 2e9, 4e6))


def test_interpolated_power_refuses_bins_outside_the_band():
    grid = numpy.logspace(math.log10(15e6), math.log10(1.2e9), 40)
    with pytest.raises(CheckError):
        noise_check.interpolated_power(grid, numpy.ones(40), numpy.array([0.0, 2e9]))


# Errors

def test_error_db_by_hand():
    assert noise_check.error_db(2.0, 1.0, "x") == near(3.010300, rel=1e-6)
    assert noise_check.error_db(1.0, 2.0, "x") == near(-3.010300, rel=1e-6)
    assert noise_check.error_db(3e-18, 3e-18, "x") == 0.0


@pytest.mark.parametrize("measured, reference", [
    (0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -2.0), (float("nan"), 1.0), (1.0, float("nan"))])
def test_error_db_refuses_non_positive_inputs(measured, reference):
    with pytest.raises(CheckError, match="both must be positive"):
        noise_check.error_db(measured, reference, "the test")


@pytest.mark.parametrize("errors, worst", [
    ({"a": 0.1, "b": -0.3}, ("b", -0.3)),
    ({"b": -0.3, "a": 0.1}, ("b", -0.3)),
    ({"a": -0.1, "b": 0.3}, ("b", 0.3)),
    ({"b": 0.3, "a": -0.1}, ("b", 0.3)),
    ({"a": 0.2, "b": -0.2}, ("a", 0.2)),
    ({"a": 0.0}, ("a", 0.0))])
def test_worst_error_keeps_the_largest_magnitude_with_its_sign(errors, worst):
    assert noise_check.worst_error(errors) == worst


@pytest.mark.parametrize("errors, words", [
    ({}, "no generator"),
    ({"a": 0.1, "b": float("nan")}, "the error of b is nan"),
    ({"a": float("inf"), "b": 0.1}, "the error of a is inf")])
def test_worst_error_refuses_empty_or_not_a_number(errors, words):
    with pytest.raises(CheckError, match=words):
        noise_check.worst_error(errors)


# .noise output

LEAF_NAMES = ["n.xdut.xr1.nr1_body thermal noise",
              "n.xdut.xr1.nr1_end 1 resistance thermal noise",
              "r.xdut.r1_1overf", "r.xdut.r1_thermal",
              "n.xdut.xm1.nsg13_lv_nmos_flicker", "n.xdut.xm1.nsg13_lv_nmos_flicker",
              "n.xdut.xm1.nsg13_lv_nmos_idid", "rrf_thermal"]
LEAF_VALUES = [3e-9, 1e-9, 0.0, 2e-9, 1e-9, 2e-9, 4e-9, 2e-9]


def noise_plot(leaf_values=LEAF_VALUES, total=None, points=2):
    """Return a .noise plot in ngspice 45's layout, device totals ahead of their parts."""
    squared = dict(zip(range(len(leaf_values)), numpy.square(leaf_values)))
    columns = [("frequency", None), ("inoise_spectrum", 1e-9),
               ("onoise_n.xdut.xm1.nsg13_lv_nmos", math.sqrt(sum(squared[i] for i in (4, 5, 6)))),
               *[(f"onoise_{LEAF_NAMES[i]}", leaf_values[i]) for i in (4, 5, 6)],
               ("onoise_n.xdut.xr1.nr1", math.sqrt(squared[0] + squared[1])),
               *[(f"onoise_{LEAF_NAMES[i]}", leaf_values[i]) for i in (0, 1)],
               ("onoise_r.xdut.r1", math.sqrt(squared[2] + squared[3])),
               *[(f"onoise_{LEAF_NAMES[i]}", leaf_values[i]) for i in (2, 3)],
               ("onoise_rrf", leaf_values[7]), ("onoise_rrf_thermal", leaf_values[7]),
               ("onoise_spectrum", math.sqrt(sum(squared.values())) if total is None else total)]
    values = numpy.array([[1e8 * 10 ** point if value is None else value
                           for _, value in columns] for point in range(points)])
    return spice.Plot("Noise Spectral Density Curves", tuple(name for name, _ in columns),
                      ("frequency", *["voltage-density"] * (len(columns) - 1)), values)


def test_leaves_drop_totals_and_sum_repeated_names():
    found = noise_check.leaves(noise_plot())
    print("leaves:", sorted(found))
    assert sorted(found) == sorted(set(LEAF_NAMES))
    assert found["n.xdut.xm1.nsg13_lv_nmos_flicker"] == near([5e-18, 5e-18])
    assert found["n.xdut.xr1.nr1_body thermal noise"] == near([9e-18, 9e-18])
    assert found["n.xdut.xm1.nsg13_lv_nmos_idid"] == near([16e-18, 16e-18])
    assert found["rrf_thermal"] == near([4e-18, 4e-18])
    assert list(found["r.xdut.r1_1overf"]) == [0.0, 0.0]


def test_spectrum_takes_generators_that_sum_to_the_output():
    frequency, total, generators = noise_check.spectrum(noise_plot(), "hand")
    assert list(frequency) == [1e8, 1e9]
    assert total == near([39e-18, 39e-18])
    assert sum(generators.values()) == near(total)


@pytest.mark.parametrize("total", [math.sqrt(39.1) * 1e-9, math.sqrt(38.9) * 1e-9,
                                   math.sqrt(2 * 39) * 1e-9])
def test_spectrum_refuses_generators_that_miss_the_output(total):
    with pytest.raises(CheckError, match="sum to within .* of the output only"):
        noise_check.spectrum(noise_plot(total=total), "hand")


def test_spectrum_takes_a_sum_just_inside_its_tolerance():
    noise_check.spectrum(noise_plot(total=math.sqrt(39 * 1.0009) * 1e-9), "hand")


def test_spectrum_refuses_a_plot_without_output_or_generators():
    plot = noise_plot()
    without_total = spice.Plot(plot.name, plot.variables[:-1], plot.kinds[:-1],
                               plot.values[:, :-1])
    with pytest.raises(CheckError, match="no frequency or onoise_spectrum"):
        noise_check.spectrum(without_total, "hand")
    bare = spice.Plot(plot.name, ("frequency", "onoise_spectrum"), ("frequency", "voltage"),
                      plot.values[:, [0, -1]])
    with pytest.raises(CheckError, match="holds no generator"):
        noise_check.spectrum(bare, "hand")


def test_spectrum_refuses_a_mismatch_beside_a_silent_point():
    plot = noise_plot()
    values = plot.values.copy()
    values[0, 1:] = 0.0
    values[1, plot.variables.index("onoise_r.xdut.r1_thermal")] = 8e-9
    with pytest.raises(CheckError):
        noise_check.spectrum(spice.Plot(plot.name, plot.variables, plot.kinds, values), "hand")


# Shares

SHARES = {"peak": {"a": 0.5, "b": 0.3, "c": 0.15, "d": 0.05},
          "balanced": {"a": 0.5, "b": 0.3, "c": 0.05, "d": 0.15}}


def test_left_out_shares_sum_and_name_the_largest_in_both_orders():
    covered = [generator("A", "thermal", ["a"]), generator("B", "thermal", ["b"])]
    found = noise_check.left_out_shares(SHARES, {"peak": covered, "balanced": covered})
    print("left out:", found)
    assert found["peak"][0] == near(0.2)
    assert found["peak"][1] == ("c", 0.15)
    assert found["balanced"][0] == near(0.2)
    assert found["balanced"][1] == ("d", 0.15)


def test_left_out_shares_of_full_cover_are_zero():
    covered = [generator("A", "thermal", ["a", "b", "c", "d"])]
    found = noise_check.left_out_shares(SHARES, {"peak": covered, "balanced": covered})
    assert found == {"peak": (0.0, ("none", 0.0)), "balanced": (0.0, ("none", 0.0))}


def test_left_out_shares_refuse_a_source_without_a_generator():
    covered = [generator("A", "thermal", ["a", "z"])]
    with pytest.raises(CheckError, match=".noise has no generator z"):
        noise_check.left_out_shares(SHARES, {"peak": covered, "balanced": covered})


def test_group_shares_add_parallel_halves_and_parts():
    share = {"q.xdut.xq1a.qnpn13g2_ic": 0.3, "q.xdut.xq1b.qnpn13g2_ic": 0.2,
             "q.xdut.xq1a.qnpn13g2_ib": 0.01, "q.xdut.xq2.qnpn13g2_ic": 0.4,
             **{f"n.xdut.xr1.nr1_{part}": value
                for part, value in zip(noise.RPPD_PARTS, (0.1, 0.02, 0.03))}}
    generators = [generator("XQ1A", "ic", ["q.xdut.xq1a.qnpn13g2_ic"]),
                  generator("XQ1B", "ic", ["q.xdut.xq1b.qnpn13g2_ic"], group="XQ1A"),
                  generator("XQ1A", "ib", ["q.xdut.xq1a.qnpn13g2_ib"]),
                  generator("XQ2", "ic", ["q.xdut.xq2.qnpn13g2_ic"]),
                  generator("XR1", "thermal",
                            [f"n.xdut.xr1.nr1_{part}" for part in noise.RPPD_PARTS])]
    found = noise_check.group_shares(share, generators)
    assert found == {("XQ1A", "ic"): near(0.5), ("XQ1A", "ib"): near(0.01),
                     ("XQ2", "ic"): near(0.4), ("XR1", "thermal"): near(0.15)}


# Waveform files

def write_waves(path, times, values, header="time output"):
    lines = [header] + [f" {time:.8e}  {value:.8e} " for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_waves_takes_a_uniform_record(tmp_path):
    times = numpy.arange(20) * 25e-12
    step, values = noise_check.read_waves(write_waves(tmp_path / "output.txt", times,
                                                      numpy.arange(20) * 1e-3))
    assert step == near(25e-12, rel=1e-6)
    assert list(values) == near(list(numpy.arange(20) * 1e-3))


def test_read_waves_refuses_garbled_files(tmp_path):
    times = numpy.arange(20) * 25e-12
    good = write_waves(tmp_path / "good.txt", times, numpy.zeros(20)).read_text()

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.replace(" 0.00000000e+00 \n", " abc \n", 1))
    with pytest.raises(CheckError, match="cannot read"):
        noise_check.read_waves(garbled)

    three = tmp_path / "three.txt"
    three.write_text("\n".join(line + " 1.0" for line in good.splitlines()) + "\n")
    with pytest.raises(CheckError, match="20 rows of 3 columns"):
        noise_check.read_waves(three)

    with pytest.raises(CheckError, match="15 rows of 2 columns"):
        noise_check.read_waves(write_waves(tmp_path / "short.txt", times[:15], numpy.zeros(15)))

    empty = tmp_path / "empty.txt"
    empty.write_text("time output\n")
    with pytest.raises(CheckError, match="garbled"):
        noise_check.read_waves(empty)

    with pytest.raises(CheckError, match="cannot read"):
        noise_check.read_waves(tmp_path / "missing.txt")


def test_read_waves_refuses_a_record_off_its_grid(tmp_path):
    times = numpy.arange(20) * 25e-12
    times[10:] += 5e-12
    with pytest.raises(CheckError, match="not on a uniform time grid"):
        noise_check.read_waves(write_waves(tmp_path / "output.txt", times, numpy.zeros(20)))


# Raw files

NOISE_RAW = """Title: * noise raw
Date: Tue Dec 22 21:43:39  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xr2.nr1\tvoltage-density
\t2\tonoise_n.xr2.nr1_body thermal noise\tvoltage-density
\t3\tonoise_n.xr2.nr1_end 1 resistance thermal noise\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+06
\t5.000000000000000e-09
\t4.000000000000000e-09
\t3.000000000000000e-09
\t5.000000000000000e-09

 1\t1.000000000000000e+07
\t5.000000000000000e-09
\t4.000000000000000e-09
\t3.000000000000000e-09
\t5.000000000000000e-09

"""

AC_RAW = """Title: * ac raw
Date: Tue Dec 22 21:43:39  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\toutput\tvoltage
Values:
 0\t1.000000000000000e+06,0.000000000000000e+00
\t2.268734485593613e-01,-1.087946120468396e-07

 1\t1.000000000000000e+07,0.000000000000000e+00
\t2.268734485537711e-01,-1.087946120439380e-06

"""


def test_variable_line_keeps_spaces_inside_tab_separated_names():
    assert spice.variable_line("\t2\tonoise_n.xr2.nr1_body thermal noise\tvoltage-density") == \
        ["2", "onoise_n.xr2.nr1_body thermal noise", "voltage-density"]
    assert spice.variable_line(" 0\tfrequency\tfrequency grid=3") == \
        ["0", "frequency", "frequency grid=3"]
    assert spice.variable_line("  1  v(out)  voltage") == ["1", "v(out)", "voltage"]


def test_parse_raw_reads_noise_names_with_spaces():
    plot, = spice.parse_raw(NOISE_RAW, "noise raw")
    assert plot.variables == ("frequency", "onoise_n.xr2.nr1",
                              "onoise_n.xr2.nr1_body thermal noise",
                              "onoise_n.xr2.nr1_end 1 resistance thermal noise", "onoise_spectrum")
    assert plot.vector("onoise_n.xr2.nr1_body thermal noise") == near([4e-9, 4e-9])
    assert plot.values.dtype == float
    found = noise_check.leaves(plot)
    assert sorted(found) == ["n.xr2.nr1_body thermal noise",
                             "n.xr2.nr1_end 1 resistance thermal noise"]
    noise_check.spectrum(plot, "noise raw")


def test_parse_raw_reads_a_complex_plot_when_asked():
    plot, = spice.parse_raw(AC_RAW, "ac raw", complex_values=True)
    assert plot.values.dtype == complex
    assert plot.vector("output")[1] == complex(2.268734485537711e-01, -1.087946120439380e-06)
    assert list(plot.vector("frequency")) == [1e6, 1e7]


def test_parse_raw_refuses_a_complex_plot_unasked():
    with pytest.raises(SpiceError, match="plot 'AC Analysis' is complex"):
        spice.parse_raw(AC_RAW, "ac raw")


@pytest.mark.parametrize("value", ["2.268734485537711e-01", "2.2e-01,abc", "2.2e-01,1.0,3.0",
                                   ",1.0", "2.2e-01,", "2.2e-01;1.0"])
def test_parse_raw_refuses_a_garbled_complex_value(value):
    text = AC_RAW.replace("2.268734485537711e-01,-1.087946120439380e-06", value)
    with pytest.raises(SpiceError, match="is not a number"):
        spice.parse_raw(text, "ac raw", complex_values=True)


def test_parse_raw_refuses_a_complex_value_in_a_real_plot():
    text = NOISE_RAW.replace("\t4.000000000000000e-09\n", "\t4.0e-09,0.0\n", 1)
    with pytest.raises(SpiceError, match="'4.0e-09,0.0' .* is not a number"):
        spice.parse_raw(text, "noise raw")


def test_ngspice_noise_and_ac_raws_match_hand_values(tmp_path, header):
    """Run .noise of a divider beside an rppd, and .ac of an RC low-pass."""
    deck = "\n".join(["* raw files of .noise and .ac", f'.include "{header}"',
                      "Vin in 0 dc 0 ac 1", "R1 in out 1k", "R2 out 0 1k",
                      "Vcc vcc 0 1", "XR3 vcc 0 0 rppd w=2u l=2u m=1 b=0",
                      "Rf in low 1k", "Cf low 0 1n",
                      ".control", "set filetype=ascii",
                      "noise v(out) vin dec 1 1e6 1e7 1", "setplot noise1", "write noise.raw",
                      "ac dec 1 1e6 1e7", "let output = v(low)",
                      "write ac.raw output", ".endc", ".end", ""])
    (tmp_path / "run.sp").write_text(deck)
    print("running .noise and .ac")
    spice.run_ngspice(tmp_path)

    # Two 1 kohm in parallel give 4 k T 500 ohm at 300.15 K
    frequency, total, generators = noise_check.spectrum(spice.read_raw(tmp_path / "noise.raw")[0],
                                                        "divider")
    print(f"divider: {total[0]:.6e} V^2/Hz")
    assert total == near([4 * BOLTZMANN * 300.15 * 500] * 2, rel=1e-6)
    assert "n.xr3.nr1_body thermal noise" in generators
    assert generators["r1_thermal"] == near(total / 2, rel=1e-6)

    # An RC low-pass of 1 us gives 1 / (1 + j 2 pi f 1 us)
    plot, = spice.read_raw(tmp_path / "ac.raw", complex_values=True)
    with pytest.raises(SpiceError, match="is complex"):
        spice.read_raw(tmp_path / "ac.raw")
    for index, hertz in enumerate((1e6, 1e7)):
        hand = 1 / complex(1, 2 * math.pi * hertz * 1e-6)
        print(f"low-pass at {hertz:g} Hz: {plot.vector('output')[index]:.6f}, by hand {hand:.6f}")
        assert plot.vector("output")[index] == near(hand, rel=1e-6)


# Small static check against .noise

STATIC_BENCH = """* static noise bench of the noise cell
Vcc vcc 0 {vcc}
Vin in_source 0 dc 0.85 ac 1
Rin in in_source 50 temp=16.85
Vlop spare_p 0 dc 0 sin(0 0.1 1e9)
Vlon spare_n 0 dc 0 sin(0 -0.1 1e9)
xdut in out vcc bias 0 noise_cell
"""


def static_errors(tmp_path, header, vcc):
    """Inject the noise cell as the bench does, and compare each generator's transfer with .noise.

    The LO sources drive nothing and the DC current between the two named
    bases is zero, so both states are the same operating point.
    """
    bench = tmp_path / "bench.sp"
    bench.write_text(STATIC_BENCH.format(vcc=vcc))
    args = argparse.Namespace(netlist=CASES / "noise_cell.spice", cell="noise_cell", bench=bench,
                              header=header, dir=tmp_path, input="Vin", output=["out", "vcc"],
                              lo=["Vlop", "Vlon"], lo_bases=["e2", "bias"])
    report = lambda line: print(line, flush=True)
    setup = noise_check.read_setup(args)
    bodies = noise_check.state_bodies(setup, 0.0)
    points = noise_check.operating_points(setup, bodies, tmp_path / "op", report)
    built = noise_check.tables(setup, points, tmp_path / "tables", report)
    spectra = noise_check.noise_runs(setup, bodies, tmp_path / "noise", report)
    step = noise_check.STATIC_STEP
    sample = step / noise_check.OUTPUT_DIVISION
    bins_hz = numpy.fft.rfftfreq(int(round(noise_check.SEGMENT / sample)), sample)
    share = noise_check.shares(spectra, bins_hz)["peak"]

    tables = {name: built[(name, "peak")] for name, point in points["peak"].items() if point.hbt}
    text, generators = noise.inject(setup.cell, points["peak"], tables, setup.celsius, step,
                                    setup.instance)
    body, bench_generators = noise.bench_resistors(bodies["peak"], setup.celsius, step)
    generators += bench_generators
    path = tmp_path / "injected.spice"
    path.write_text("* noise cell with noise sources\n" + text)
    noise_check.run(tmp_path / "ac", noise_check.deck(setup, "transfers", body,
                                                      noise_check.ac_control(setup, generators),
                                                      path), report)

    plots = spice.read_raw(tmp_path / "ac" / "transfers.raw", complex_values=True)
    assert len(plots) == len(generators)
    frequency, total, _ = spectra["peak"]
    whole = noise_check.interpolated_power(frequency, total, bins_hz)
    errors = {}
    for found, plot in zip(generators, plots):
        fraction = sum(share[name] for name in found.references)
        if fraction < 1e-4:
            continue
        power = noise_check.interpolated_power(numpy.real(plot.vector("frequency")),
                                               numpy.abs(plot.vector("output")) ** 2, bins_hz)
        errors[found.label] = noise_check.error_db(power, fraction * whole, found.label)
        print(f"{found.label}: share {fraction:.4f}, {errors[found.label]:+.4f} dB")
    return errors


def test_static_generators_match_noise_below_avalanche(tmp_path, header):
    errors = static_errors(tmp_path, header, 1.4)
    assert {"XQ1A.ic", "XQ1A.ib", "XQ1A.rbp", "XR1.thermal", "R1.parasitic", "Rin.thermal"} <= \
        set(errors)
    label, worst = noise_check.worst_error(errors)
    print(f"worst generator {label} at {worst:+.4f} dB")
    assert abs(worst) < 0.02


@pytest.mark.xfail(strict=True, reason="the base shot source follows the terminal base current, "
                                       "which the avalanche current lowers at VCE 1.6 V, while "
                                       "the ib generator of .noise does not, and XQ1A.ib reads "
                                       "-6.2 dB")
def test_static_generators_match_noise_near_avalanche(tmp_path, header):
    errors = static_errors(tmp_path, header, 2.5)
    label, worst = noise_check.worst_error(errors)
    print(f"worst generator {label} at {worst:+.4f} dB")
    assert abs(worst) < 0.02
