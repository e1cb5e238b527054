"""Noise injector against hand calculations"""

import math
import re
import resource
from types import SimpleNamespace

import numpy
import pytest

from conftest import CASES
from wesmi import noise, noise_check, spice

RC = CASES / "noise_hand_rc.sp"
HELD = CASES / "noise_hand_held.sp"
PAD = CASES / "noise_hand_pad.sp"
CELL = CASES / "noise_hand_hbt.spice"
COLLECTOR = CASES / "noise_hand_collector.sp"
STAGE = CASES / "noise_hand_ce.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BAND = noise_check.BAND_HZ[1] - noise_check.BAND_HZ[0]

# Sample times of the running mixer and of the static check
SHORT_STEP = 10e-12
LONG_STEP = noise_check.STATIC_STEP

# Sub-bands at the bottom and the top of the band
LOW_BAND = (20e6, 200e6)
TOP_BAND = (800e6, 1e9)

# .noise and .ac grid, as the static check's
GRID = (f"dec {noise_check.NOISE_POINTS_PER_DECADE} {noise_check.NOISE_START!r} "
        f"{noise_check.NOISE_STOP!r}")


# Runs

def body_of(path):
    """Return a case deck's cards without its title and .end."""
    lines = path.read_text().splitlines()[1:]
    return [line for line in lines if line.strip().lower() != ".end"]


def simulate(folder, title, body, control, seed=None, includes=()):
    """Run one deck in its own folder, with the kit's .spiceinit held to one thread."""
    folder.mkdir(parents=True)
    lines = [f"* {title}"]
    if seed is not None:
        # The first seed option wins, so this one goes ahead of any header's
        lines.append(f".options seed={seed}")
    lines += [f'.include "{path}"' for path in includes]
    lines += [*body, ".control", *control, ".endc", ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run_ngspice(folder)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    print(f"ran {title} in {folder.name}: {used:.2f} CPU-s", flush=True)
    return log


def transient(step, record, outputs):
    """Return control lines of a transient sampled at a quarter of STEP, one file per output.

    The run ends half a sample time past a step of the sources, where the
    static check ends its own.
    """
    sample = step / noise_check.OUTPUT_DIVISION
    stop = noise_check.SETTLE + record + step / 2
    lines = [f"tran {sample!r} {stop!r} 0 {sample!r}"]
    lines += [f"let {name} = {expression}" for name, expression in outputs.items()]
    lines += [f"linearize {' '.join(outputs)}", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata {name}.txt {name}" for name in outputs]
    return lines


def spectrum_of(path):
    """Return the Welch bins, density, record length and kept samples of one output."""
    sample, values = noise_check.read_waves(path)
    kept = values[int(round(noise_check.SETTLE / sample)):]
    frequencies, density = noise_check.welch(kept, sample, noise_check.SEGMENT)
    return frequencies, density, len(kept) * sample, kept


def noise_spectrum(folder, name="noise.raw"):
    plot = spice.read_raw(folder / name)[0]
    return noise_check.spectrum(plot, name)


# Band sums

def within(frequencies, band):
    frequencies = numpy.asarray(frequencies)
    return (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))


def plain_power(frequencies, density, band=noise_check.BAND_HZ):
    """Return the power of the bins in BAND, with no shape divided out."""
    bins = within(frequencies, band)
    return float(numpy.sum(numpy.asarray(density)[bins]) * (frequencies[1] - frequencies[0]))


def held_power(frequencies, density, step, band):
    """Return the power of the bins in BAND with the held sources' sinc^2 divided out."""
    bins = within(frequencies, band)
    shape = noise_check.held_shape(frequencies[bins], step)
    return float(numpy.sum(numpy.asarray(density)[bins] / shape)
                 * (frequencies[1] - frequencies[0]))


def decibels(measured, reference):
    return 10.0 * math.log10(measured / reference)


def effective_band(values, width):
    """Return (sum S)^2 / sum S^2 times the bin width, the bandwidth that sets the spread."""
    values = numpy.asarray(values)
    return float(numpy.sum(values) ** 2 / numpy.sum(values ** 2) * width)


# Resistor into an RC

def test_resistor_into_rc_gives_4ktr_over_the_pole(tmp_path):
    ohms, farads, celsius = 1e3, 0.5e-12, 27.0
    body, generators = noise.bench_resistors(body_of(RC), celsius, SHORT_STEP)
    assert [generator.device for generator in generators] == ["R1", "Rslip"]
    hand_density = 4 * BOLTZMANN * (celsius + KELVIN) / ohms
    for generator in generators:
        assert generator.density == pytest.approx(hand_density, rel=1e-12)

    # Size Rslip's source with NA = sqrt(S / NT), a factor of 2 in power over the right one
    slipped = math.sqrt(generators[1].density / SHORT_STEP)
    right = noise.amplitude(generators[1].density, SHORT_STEP)
    body = [line.replace(f"{right!r} 0)", f"{slipped!r} 0)")
            if line.lower().startswith(generators[1].source + " ") else line for line in body]
    assert sum(f"{slipped!r}" in line for line in body) == 1

    record = 1e-6
    print(f"RC: {ohms:g} ohm, {farads * 1e12:g} pF, {record * 1e6:g} us at NT = "
          f"{SHORT_STEP * 1e12:g} ps")
    simulate(tmp_path / "tran", "resistor into an RC", body,
             transient(SHORT_STEP, record, {"right": "v(out)", "slip": "v(slip)"}), seed=11)

    frequencies, density, kept, _ = spectrum_of(tmp_path / "tran" / "right.txt")
    bins = frequencies[within(frequencies, noise_check.BAND_HZ)]
    pole = 1 / (2 * math.pi * ohms * farads)
    hand = 4 * BOLTZMANN * (celsius + KELVIN) * ohms / (1 + (bins / pole) ** 2)
    expected = float(numpy.sum(hand) * (frequencies[1] - frequencies[0]))
    effective = effective_band(hand, frequencies[1] - frequencies[0])
    sigma = noise_check.spread_db(kept, effective)
    measured = noise_check.band_power(frequencies, density, SHORT_STEP)
    error = decibels(measured, expected)
    print(f"RC: band power {measured:.4e} V^2 against {expected:.4e} by hand, {error:+.3f} dB; "
          f"spread {sigma:.3f} dB over an effective band of {effective / 1e6:.0f} MHz")
    assert abs(error) <= 3 * sigma

    frequencies, density, kept, _ = spectrum_of(tmp_path / "tran" / "slip.txt")
    slip_error = decibels(noise_check.band_power(frequencies, density, SHORT_STEP), expected)
    print(f"RC: the slipped sizing reads {slip_error:+.3f} dB, outside {3 * sigma:.3f} dB")
    assert slip_error > 3 * sigma
    assert slip_error == pytest.approx(10 * math.log10(2), abs=3 * sigma)


# Held random source

def held_record(folder, density, step, record, seed):
    """Run one held source of DENSITY into its load, and read its spectrum and its draws."""
    rms = noise.amplitude(density, step)
    card = noise.random_source("Vheld", "held", "0", density, step)
    assert card.endswith(f"trrandom(2 {step!r} 0 {rms!r} 0)")
    print(f"held source: NA = {rms * 1e3:.4f} mV, NT = {step * 1e12:g} ps, "
          f"{record * 1e6:g} us, seed {seed}")
    simulate(folder, f"held source, NT = {step!r} s", [*body_of(HELD), card],
             transient(step, record, {"held": "v(held)"}), seed=seed)
    frequencies, density_read, kept, values = spectrum_of(folder / "held.txt")

    # Take one sample from the middle of each hold. The kept record starts on a step
    # of the source, and each hold takes the four samples after its step.
    per_hold = noise_check.OUTPUT_DIVISION
    draws = values[per_hold // 2::per_hold]
    draw_frequencies, draw_density = noise_check.welch(draws, step, noise_check.SEGMENT)
    assert numpy.allclose(draw_frequencies, frequencies[:len(draw_frequencies)])
    return {"rms": rms, "frequencies": frequencies, "density": density_read, "record": kept,
            "draw_frequencies": draw_frequencies, "draw_density": draw_density}


def test_held_source_gives_2_na2_nt_and_a_long_hold_agrees_once_corrected(tmp_path):
    density = 1e-16
    records = {SHORT_STEP: held_record(tmp_path / "short", density, SHORT_STEP, 2e-6, 21),
               LONG_STEP: held_record(tmp_path / "long", density, LONG_STEP, 10e-6, 22)}

    corrected, normalized, sigmas = {}, {}, {}
    for step, found in records.items():
        frequencies, measured = found["frequencies"], found["density"]
        hand = 2 * found["rms"] ** 2 * step
        assert hand == pytest.approx(density, rel=1e-12)

        # Read the density at the bottom of the band
        low = float(numpy.mean(measured[within(frequencies, LOW_BAND)]))
        low_sigma = noise_check.spread_db(found["record"], LOW_BAND[1] - LOW_BAND[0])
        low_error = decibels(low, hand)
        print(f"NT = {step * 1e12:g} ps: {low:.4e} V^2/Hz at {LOW_BAND[0] / 1e6:g} to "
              f"{LOW_BAND[1] / 1e6:g} MHz against 2 NA^2 NT = {hand:.4e}, {low_error:+.3f} dB, "
              f"spread {low_sigma:.3f} dB")
        assert abs(low_error) <= 3 * low_sigma

        # Compare the corrected band power with the hand value on the same bins
        bins = within(frequencies, noise_check.BAND_HZ)
        expected = hand * numpy.count_nonzero(bins) * (frequencies[1] - frequencies[0])
        corrected[step] = noise_check.band_power(frequencies, measured, step)
        sigmas[step] = noise_check.spread_db(found["record"], BAND)
        error = decibels(corrected[step], expected)
        print(f"NT = {step * 1e12:g} ps: corrected band power {error:+.3f} dB from the hand "
              f"value, spread {sigmas[step]:.3f} dB")
        assert abs(error) <= 3 * sigmas[step]

        # Divide by the band power of the record's own draws, which takes out their spread
        draws = found["draw_frequencies"], found["draw_density"]
        normalized[step] = {
            "band": decibels(corrected[step], plain_power(*draws)),
            "top": decibels(held_power(frequencies, measured, step, TOP_BAND),
                            plain_power(*draws, TOP_BAND)),
            "top uncorrected": decibels(plain_power(frequencies, measured, TOP_BAND),
                                        plain_power(*draws, TOP_BAND))}
        print(f"NT = {step * 1e12:g} ps against its own draws: band "
              f"{normalized[step]['band']:+.4f} dB, top {normalized[step]['top']:+.4f} dB "
              f"corrected and {normalized[step]['top uncorrected']:+.4f} dB uncorrected")

    # Compare the long hold with the short one
    direct = decibels(corrected[LONG_STEP], corrected[SHORT_STEP])
    direct_sigma = math.hypot(sigmas[LONG_STEP], sigmas[SHORT_STEP])
    print(f"long against short hold: {direct:+.3f} dB directly, spread {direct_sigma:.3f} dB; "
          f"{normalized[LONG_STEP]['band'] - normalized[SHORT_STEP]['band']:+.4f} dB against "
          "their own draws")
    assert abs(direct) <= 3 * direct_sigma
    assert abs(normalized[LONG_STEP]["band"] - normalized[SHORT_STEP]["band"]) <= 0.1
    assert abs(normalized[LONG_STEP]["top"] - normalized[SHORT_STEP]["top"]) <= 0.1

    # Show that the long hold without its correction sits lower at the top of the band
    long = normalized[LONG_STEP]
    assert long["top uncorrected"] < -0.08
    assert abs(long["top uncorrected"]) > abs(long["top"]) + 0.05


# Attenuator noise figure

def transfer(generator, output):
    """Return control lines of the .ac transfer of one top-level generator, all else at 0."""
    control = ["set filetype=ascii", "alter vin acmag = 0",
               f"alter {generator.source} acmag = {generator.ac_magnitude!r}",
               f"ac {GRID}", f"let output = {output}", "write transfer.raw output"]
    return control


def test_attenuator_at_85c_gives_f_of_1_plus_l_minus_1_t_over_290k(tmp_path):
    celsius = 85.0
    loss = 10 ** (6 / 10)
    hand = 1 + (loss - 1) * (celsius + KELVIN) / 290.0
    print(f"pad: L = {loss:.4f} at {celsius + KELVIN:.2f} K gives F = {hand:.4f} by hand, "
          f"{10 * math.log10(hand):.3f} dB")

    # Hold the source at 290 K and size every resistor's source
    held = noise.hold_temperatures(body_of(PAD), celsius)
    assert any("dtemp=-68.15" in line for line in held)
    body, generators = noise.bench_resistors(held, celsius, LONG_STEP)
    source = next(generator for generator in generators if generator.device == "Rsource")
    assert source.density == pytest.approx(4 * BOLTZMANN * 290.0 / 50.0, rel=1e-9)
    assert len(generators) == 4

    # Run the transient, and the source's own transfer to the output
    record = 4e-6
    simulate(tmp_path / "tran", "pad transient", body,
             transient(LONG_STEP, record, {"output": "v(out)"}), seed=31)
    simulate(tmp_path / "ac", "pad transfer", body, transfer(source, "v(out)"))
    frequencies, density, kept, _ = spectrum_of(tmp_path / "tran" / "output.txt")
    total = noise_check.band_power(frequencies, density, LONG_STEP)
    plot = spice.read_raw(tmp_path / "ac" / "transfer.raw", complex_values=True)[0]
    share = noise_check.interpolated_power(numpy.real(plot.vector("frequency")),
                                           numpy.abs(plot.vector("output")) ** 2, frequencies)
    measured = total / share
    sigma = noise_check.spread_db(kept, BAND)
    error = decibels(measured, hand)
    print(f"pad: transient F = {measured:.4f}, {error:+.3f} dB from the hand value, spread "
          f"{sigma:.3f} dB over {kept * 1e6:.3g} us")
    assert abs(error) <= 3 * sigma

    # Read F from .noise, with the source held at 290 K and with its temp= left as written
    figures = {}
    for name, lines in (("held", held), ("as written", body_of(PAD))):
        folder = tmp_path / f"noise {name}".replace(" ", "_")
        simulate(folder, f"pad .noise, temp {name}", lines,
                 ["set filetype=ascii", f"noise v(out) vin {GRID} 1", "setplot noise1",
                  "write noise.raw"])
        noise_frequencies, noise_total, parts = noise_spectrum(folder)
        from_source = sum(values for part, values in parts.items()
                          if part.startswith("rsource"))
        figures[name] = (noise_check.interpolated_power(noise_frequencies, noise_total,
                                                        frequencies)
                         / noise_check.interpolated_power(noise_frequencies, from_source,
                                                          frequencies))
        print(f"pad: .noise with temp {name} gives F = {figures[name]:.4f}, "
              f"{decibels(figures[name], hand):+.4f} dB from the hand value")
    assert abs(decibels(figures["held"], hand)) <= 0.01
    assert abs(decibels(figures["as written"], hand)) > 0.2


# One npn13G2

def corner_celsius(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", header.read_text(), re.M | re.I)
    assert match, f"{header} gives no .temp"
    return float(match.group(1))


def sized_hbt(bench_path, folder, header, step):
    """Run the bench's operating point and the table sweep, and inject the one-npn13G2 cell.

    Return the bench, its operating-point plot, the npn13G2's point, the
    injected cell's path and its generators by kind, as the static check
    makes them.
    """
    cell = noise.read_cell(CELL.read_text(), "noise_hand_hbt")
    shell = spice.Cell(cell.cell, cell.ports, (), ())
    bench = spice.read_bench(bench_path.read_text(), shell, re.compile(r"^$"))
    instance = bench.instance
    celsius = corner_celsius(header)

    # Read the operating point and the model values
    log = simulate(folder / "op", "operating point",
                   [*bench.body, *noise.save_cards(cell, instance), ".save all"],
                   ["set filetype=ascii", "op", "write op.raw",
                    *noise.model_prints(cell, instance)], includes=(header, CELL))
    models = noise.read_models(log, cell, instance)
    plot, = spice.read_raw(folder / "op" / "op.raw")
    points = noise.device_points(cell, plot, spice.Probe(shell, bench), instance, models)
    point = points["XQ1"].hbt

    # Sweep a copy at the same collector and substrate voltages
    cards, copies = noise.table_cards(cell, {("XQ1", "bench"): point})
    low, high = noise.table_range([point.vbe])
    copy, = copies.values()
    simulate(folder / "tables", "table sweep",
             [*cards, ".save v(table_sweep)",
              f".save @q.x{copy}.qnpn13g2[ic] @q.x{copy}.qnpn13g2[ib]"],
             ["set filetype=ascii", noise.sweep_line(low, high), "write tables.raw"],
             includes=(header,))
    sweep, = spice.read_raw(folder / "tables" / "tables.raw")
    table = noise.table_from_sweep(sweep.vector("table_sweep"),
                                   sweep.vector(f"@q.x{copy}.qnpn13g2[ic]"),
                                   sweep.vector(f"@q.x{copy}.qnpn13g2[ib]"),
                                   noise.knots_for([point.vbe], low, high))

    text, generators = noise.inject(cell, points, {"XQ1": table}, celsius, step, instance)
    injected = folder / "injected.spice"
    injected.write_text("* noise_hand_hbt with noise sources\n" + text)
    return bench, plot, point, injected, {generator.kind: generator for generator in generators}


THERMAL = ("rb", "rbi", "re", "rbp")


def generator_part(parts, generator):
    """Return the .noise density of one injected generator, by its reference name."""
    reference, = generator.references
    assert reference in parts, f".noise has no generator {reference}"
    return parts[reference]


def test_collector_shot_noise_gives_2_q_ic(tmp_path, header):
    bench, plot, point, injected, generators = sized_hbt(COLLECTOR, tmp_path, header,
                                                         LONG_STEP)
    collector = float(plot.vector("vsense")[0])
    hand = 2 * CHARGE * collector
    shot = generators["ic"].density
    thermal_voltage = BOLTZMANN * (corner_celsius(header) + KELVIN) / CHARGE
    print(f"collector: Ic = {collector * 1e6:.3f} uA, gm RE = "
          f"{collector / thermal_voltage * point.model['re']:.4f}; "
          f"injected shot density {shot:.5e} A^2/Hz against 2 q Ic = {hand:.5e}, "
          f"{shot / hand - 1:+.3%}")
    assert 10e-6 <= collector <= 50e-6
    assert shot == pytest.approx(hand, rel=0.005)

    # Run .noise of the plain cell and the transient of the injected one
    simulate(tmp_path / "noise", "collector .noise", bench.body,
             ["set filetype=ascii", f"noise v(sense) vb {GRID} 1", "setplot noise1",
              "write noise.raw"], includes=(header, CELL))
    record = 2e-6
    simulate(tmp_path / "tran", "collector transient", bench.body,
             transient(LONG_STEP, record, {"output": "v(sense)"}), seed=41,
             includes=(header, injected))

    frequencies, density, kept, _ = spectrum_of(tmp_path / "tran" / "output.txt")
    measured = noise_check.band_power(frequencies, density, LONG_STEP)
    noise_frequencies, total, parts = noise_spectrum(tmp_path / "noise")
    reference = noise_check.interpolated_power(noise_frequencies, total, frequencies)
    sigma = noise_check.spread_db(kept, BAND)
    error = decibels(measured, reference)
    print(f"collector: transient {measured:.4e} A^2 against .noise {reference:.4e}, "
          f"{error:+.3f} dB, spread {sigma:.3f} dB over {kept * 1e6:.3g} us")
    assert abs(error) <= 3 * sigma

    # Take the thermal generators' share from .noise
    thermal = sum(noise_check.interpolated_power(noise_frequencies,
                                                 generator_part(parts, generators[kind]),
                                                 frequencies) for kind in THERMAL)
    own = {kind: noise_check.interpolated_power(
        noise_frequencies, generator_part(parts, generators[kind]), frequencies) / reference
        for kind in ("ic", "ib", *THERMAL)}
    share = 10 * math.log10(reference / (reference - thermal))
    print("collector: .noise shares " + ", ".join(f"{kind} {value:.2%}"
                                                  for kind, value in own.items())
          + f"; the thermal generators add {share:.3f} dB")
    bins = within(frequencies, noise_check.BAND_HZ)
    expected = hand * numpy.count_nonzero(bins) * (frequencies[1] - frequencies[0])
    hand_error = decibels(measured, expected)
    print(f"collector: transient {hand_error:+.3f} dB from 2 q Ic, within 3 sigma plus "
          f"{share:.3f} dB; .noise's own ic generator gives "
          f"{decibels(own['ic'] * reference, expected):+.3f} dB from 2 q Ic")
    assert abs(hand_error) <= 3 * sigma + share


# Common-emitter stage, generator by generator

def transfers(folder, title, bench, injected, header, members):
    """Run the static check's .ac transfers of MEMBERS, and return each one's output density."""
    # Read the output across the load, since ngspice has no vector named 0
    setup = SimpleNamespace(instance=bench.instance, input_source="vb", output=("out", "vcc"))
    simulate(folder, title, bench.body, noise_check.ac_control(setup, members),
             includes=(header, injected))
    plots = spice.read_raw(folder / "transfers.raw", complex_values=True)
    assert len(plots) == len(members)
    return {generator.kind: (numpy.real(plot.vector("frequency")),
                             numpy.abs(plot.vector("output")) ** 2)
            for generator, plot in zip(members, plots)}


def compared(frequencies, density, grid, reference):
    """Return DENSITY over REFERENCE in dB at the band's points, REFERENCE taken log-log on GRID.

    ngspice's .noise and .ac lay their points a little apart on one dec sweep.
    """
    inside = within(frequencies, noise_check.BAND_HZ)
    taken = numpy.exp(numpy.interp(numpy.log(frequencies[inside]), numpy.log(grid),
                                   numpy.log(reference)))
    return 10 * numpy.log10(density[inside] / taken)


@pytest.fixture(scope="module")
def stage(tmp_path_factory, header):
    """Compare each generator's .ac transfer with .noise on the common-emitter stage."""
    folder = tmp_path_factory.mktemp("stage")
    bench, plot, point, injected, generators = sized_hbt(STAGE, folder, header, LONG_STEP)
    print(f"stage: Ic = {point.ic * 1e3:.4f} mA, VBE = {point.vbe:.4f} V, "
          f"VCE = {point.vce:.4f} V, self-heating {point.rise:.2f} K")

    simulate(folder / "noise", "stage .noise", bench.body,
             ["set filetype=ascii", f"noise v(out, vcc) vb {GRID} 1", "setplot noise1",
              "write noise.raw"], includes=(header, CELL))
    grid, total, parts = noise_spectrum(folder / "noise")
    found = transfers(folder / "ac", "stage transfers", bench, injected, header,
                      [generators[kind] for kind in noise.HBT_GENERATORS])
    bins = numpy.fft.rfftfreq(int(round(noise_check.SEGMENT * noise_check.OUTPUT_DIVISION
                                        / LONG_STEP)), LONG_STEP / noise_check.OUTPUT_DIVISION)
    whole = noise_check.interpolated_power(grid, total, bins)

    results = {"points": {}, "band": {}}
    for kind in noise.HBT_GENERATORS:
        frequencies, output = found[kind]
        reference = generator_part(parts, generators[kind])
        results["points"][kind] = compared(frequencies, output, grid, reference)
        expected = noise_check.interpolated_power(grid, reference, bins)
        results["band"][kind] = decibels(noise_check.interpolated_power(frequencies, output, bins),
                                         expected)
        errors = results["points"][kind]
        lowest = frequencies[within(frequencies, noise_check.BAND_HZ)][0]
        print(f"stage: {kind:>3} gives {expected / whole:7.3%} of the band's output; "
              f"{errors[0]:+.4f} dB at {lowest / 1e6:.0f} MHz, "
              f"worst {errors[numpy.argmax(numpy.abs(errors))]:+.4f} dB, band power "
              f"{results['band'][kind]:+.4f} dB")

    # Put the collector shot source at the external terminals, with no emitter-lead term
    text = injected.read_text()
    lead = "(i(Vnoise_xq1_sic) + i(Vnoise_xq1_sib))"
    assert text.count(lead) == 1
    outside = folder / "outside.spice"
    outside.write_text(text.replace(lead, "i(Vnoise_xq1_sib)"))
    frequencies, output = transfers(folder / "ac_outside", "stage transfer, shot outside",
                                    bench, outside, header, [generators["ic"]])["ic"]
    results["outside"] = compared(frequencies, output, grid,
                                  generator_part(parts, generators["ic"]))
    print(f"stage: the shot source at the external terminals reads "
          f"{results['outside'].min():+.3f} to {results['outside'].max():+.3f} dB from .noise")
    return results


SELF_HEATING = ("the npn13G2's self-heating feeds the collector shot current that .noise "
                "puts inside the device back into its collector current below the thermal "
                "corner near 33 MHz, and the injected source, which flows outside the "
                "device's branches, reads 0.22 dB over .noise at 20 MHz at 1.47 mA")


@pytest.mark.parametrize("kind", [
    pytest.param("ic", marks=pytest.mark.xfail(strict=True, reason=SELF_HEATING)),
    "ib", "rb", "rbi", "re", "rbp"])
def test_stage_generator_matches_noise_at_every_point(stage, kind):
    worst = numpy.max(numpy.abs(stage["points"][kind]))
    print(f"stage: {kind} lies within {worst:.4f} dB of .noise at every point of the band")
    assert worst <= 0.1


@pytest.mark.parametrize("kind", noise.HBT_GENERATORS)
def test_stage_generator_band_power_matches_noise(stage, kind):
    print(f"stage: {kind} band power {stage['band'][kind]:+.4f} dB from .noise")
    assert abs(stage["band"][kind]) <= 0.1


def test_stage_shot_source_at_the_external_terminals_misses_noise(stage):
    assert numpy.min(numpy.abs(stage["outside"])) > 0.5
