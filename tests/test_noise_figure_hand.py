"""Noise figure bench against hand calculations"""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy
import pytest

from conftest import CASES, ROOT
from wesmi import mixer, noise, noise_check, noise_figure, stimulus

IDEAL = CASES / "noise_figure_ideal.sp"
LOWPASS = CASES / "noise_figure_lowpass.sp"
PAIR_CELL = CASES / "noise_figure_pair.spice"
PAIR = CASES / "noise_figure_pair.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_KELVIN = 290.0

STEP = stimulus.time_step(noise_figure.POINTS_PER_PERIOD)
WORKERS = 2

# Seeds of each record. 24 seeds of the bench's record give T B of 2520, a spread of 0.086 dB.
IDEAL_SEEDS = list(range(101, 125))
LOWPASS_SEEDS = list(range(201, 225))
IDEAL_CELSIUS = 27.0
LOWPASS_CELSIUS = 85.0

# Switching pair, two seeds of 1 us, T B of 840
PAIR_SEEDS = [301, 302]
PAIR_RECORD = 1e-6
PAIR_EDGE = 20e-12
PAIR_TAIL = 40e-6

# Each figure may lie this many spreads from its hand value
SPREADS = 3.0

# The behavioural decks' output nets
OUTPUT = SimpleNamespace(output=("outp", "outn"))


# Runs

def report(line):
    print(line, flush=True)


def children_cpu() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def deck(title, body, control, seed=None) -> str:
    lines = [f"* {title}"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    return "\n".join([*lines, *body, ".control", *control, ".endc", ".end", ""])


def run_all(jobs, title) -> float:
    """Run each (folder, deck) on two workers, and return the batch's CPU time."""
    started = children_cpu()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda job: noise_check.run(job[0], job[1], lambda line: None), jobs))
    used = children_cpu() - started
    report(f"{title}: {len(jobs)} runs in {used:.1f} CPU-s")
    return used


def filled(case, **values) -> str:
    text, _ = mixer.fill(case.read_text(), values, case.name)
    return text


def body_of(text) -> list:
    """Return a deck's cards without its title and .end."""
    return [line for line in text.splitlines()[1:] if line.strip().lower() != ".end"]


# Behavioural mixer

def sideband_run(case, folder, celsius, seeds) -> dict:
    """Read the noise figure of a behavioural mixer deck with the noise bench's own steps.

    Return plain values, so that a run on a patched copy can hand them back
    as JSON.
    """
    text = filled(case, lo_hz=stimulus.lo_tokens()["lo_hz"], celsius=f"{celsius!r}")
    ohms = noise_figure.source_ohms(text, "Rsource")
    body = noise.hold_temperatures(body_of(text), celsius)
    frequencies = noise_figure.band_frequencies()

    # Write the noiseless tone run, one tone a bin
    amplitude = stimulus.open_circuit_amplitude(noise_figure.TONE_DBM, ohms)
    tone_step = STEP / noise_figure.TONE_STEP_DIVISION
    tones = noise_figure.tone_body(body, "Vin", noise_figure.tone_frequencies(frequencies),
                                   amplitude)
    stop = noise_figure.settle() + noise_figure.SEGMENT + tone_step / 2
    jobs = [(folder / "tones",
             deck(f"{case.stem} tones", tones,
                  noise_figure.output_control(OUTPUT, tone_step, stop, "tones.txt")))]

    # Write one noise run a seed, with the bench resistors' sources
    noisy, generators = noise.bench_resistors(body, celsius, STEP)
    stop = noise_figure.settle() + noise_figure.RUN_RECORD + STEP / 2
    jobs += [(folder / f"seed_{seed}",
              deck(f"{case.stem} noise, seed {seed}", noisy,
                   noise_figure.output_control(OUTPUT, STEP, stop, "output.txt"), seed=seed))
             for seed in seeds]
    report(f"{case.stem} at {celsius:g} C: {len(frequencies)} bins, {len(seeds)} seeds, "
           f"NT = {STEP * 1e12:.3f} ps")
    cpu = run_all(jobs, case.stem)

    # Read the signal-sideband transfer and pool the seeds' densities
    rows = noise_figure.window(noise_figure.read_columns(folder / "tones" / "tones.txt", 2),
                               noise_figure.settle(), noise_figure.SEGMENT, tone_step)
    gain = noise_figure.transfer(rows, frequencies, amplitude)
    densities, record = [], 0.0
    for seed in seeds:
        found, density, length = noise_figure.seed_density(
            folder / f"seed_{seed}" / "output.txt", STEP)
        if len(found) != len(frequencies) or not numpy.allclose(found, frequencies):
            raise AssertionError(f"seed {seed} gives other bins than the band's")
        densities.append(density)
        record += length
    factors = noise_figure.noise_factors(numpy.mean(densities, axis=0), gain, ohms)
    seed_figures = [noise_figure.figure_db(noise_figure.noise_factors(density, gain, ohms))
                    for density in densities]
    tb = record * noise_figure.band_width()
    return {"figure_db": noise_figure.figure_db(factors),
            "spread_db": noise_check.spread_db(tb, 1.0), "tb": tb,
            "scatter_db": float(numpy.std(seed_figures, ddof=1) / math.sqrt(len(seeds))),
            "frequencies": frequencies.tolist(), "gain": numpy.abs(gain).tolist(),
            "ohms": ohms, "sources": [[found.device, found.density] for found in generators],
            "cpu_s": cpu, "modules": [noise.__file__, noise_figure.__file__]}


def lowpass_power(frequencies, ohms, farads):
    return 1.0 / (1.0 + (2 * math.pi * numpy.asarray(frequencies) * ohms * farads) ** 2)


def shunt_farads() -> float:
    for line in LOWPASS.read_text().splitlines():
        words = line.split()
        if words and words[0] == "Cshunt":
            return noise.element_value(words, 0)
    raise AssertionError(f"{LOWPASS.name} holds no Cshunt")


def lowpass_figures(frequencies, ohms) -> tuple:
    """Return the hand figure 1 + |H(LO - f)|^2 / |H(LO + f)|^2 and the swapped one, in dB,
    each averaged over the bins in linear power."""
    frequencies, farads = numpy.asarray(frequencies), shunt_farads()
    signal = lowpass_power(stimulus.LO_HZ + frequencies, ohms, farads)
    image = lowpass_power(stimulus.LO_HZ - frequencies, ohms, farads)
    return (10 * math.log10(float(numpy.mean(1 + image / signal))),
            10 * math.log10(float(numpy.mean(1 + signal / image))))


def show(title, found, hand):
    report(f"{title}: {found['figure_db']:.3f} dB against {hand:.3f} dB by hand, "
           f"{found['figure_db'] - hand:+.3f} dB; spread {found['spread_db']:.3f} dB at T B "
           f"{found['tb']:.0f}, seed scatter {found['scatter_db']:.3f} dB")


def test_ideal_mixer_with_equal_sidebands_reads_3_01_db(tmp_path):
    found = sideband_run(IDEAL, tmp_path, IDEAL_CELSIUS, IDEAL_SEEDS)
    hand = 10 * math.log10(2)
    show("equal sidebands", found, hand)

    # Check the source's density at 290 K and the multiplier's gain of 1/2
    (device, density), = found["sources"]
    assert device == "Rsource"
    assert density == pytest.approx(4 * BOLTZMANN * REFERENCE_KELVIN / 50.0, rel=1e-9)
    gain_error = 20 * numpy.log10(numpy.asarray(found["gain"]) / 0.5)
    report(f"equal sidebands: signal-sideband gain within {numpy.max(numpy.abs(gain_error)):.5f} "
           "dB of 1/2")
    assert numpy.max(numpy.abs(gain_error)) <= 0.01

    assert found["spread_db"] <= 0.1
    assert abs(found["figure_db"] - hand) <= SPREADS * found["spread_db"]


def test_unequal_sidebands_read_the_image_over_the_signal(tmp_path):
    found = sideband_run(LOWPASS, tmp_path, LOWPASS_CELSIUS, LOWPASS_SEEDS)
    hand, swapped = lowpass_figures(found["frequencies"], found["ohms"])
    show("low-pass", found, hand)
    tolerance = SPREADS * found["spread_db"]
    report(f"low-pass: the swapped sidebands give {swapped:.3f} dB, {swapped - hand:+.3f} dB "
           f"from the hand figure, against a tolerance of {tolerance:.3f} dB")

    # Check the tone run's transfer against half the low-pass at LO + f
    signal = lowpass_power(stimulus.LO_HZ + numpy.asarray(found["frequencies"]), found["ohms"],
                           shunt_farads())
    gain_error = 20 * numpy.log10(numpy.asarray(found["gain"]) / (0.5 * numpy.sqrt(signal)))
    report(f"low-pass: signal-sideband gain within {numpy.max(numpy.abs(gain_error)):.5f} dB "
           "of the hand transfer")
    assert numpy.max(numpy.abs(gain_error)) <= 0.01

    assert found["spread_db"] <= 0.1
    assert abs(found["figure_db"] - hand) <= tolerance
    assert abs(swapped - hand) > 3 * tolerance
    assert abs(found["figure_db"] - swapped) > tolerance


# Deliberate bugs

def patched_run(tmp_path, name) -> dict:
    """Run the low-pass check on a copy of the package with one fault patch applied."""
    patch = ROOT / "tests" / "faults" / name
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "wesmi", tmp_path / "wesmi")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)

    # Run the check in its own interpreter, so this session's modules stay clean
    report(f"running the low-pass check with {name}")
    script = "\n".join([
        "import json", "from pathlib import Path", "import test_noise_figure_hand as hand",
        f"found = hand.sideband_run(hand.LOWPASS, Path({str(tmp_path / 'runs')!r}), "
        "hand.LOWPASS_CELSIUS, hand.LOWPASS_SEEDS)",
        "print('result ' + json.dumps(found))"])
    environment = {**os.environ,
                   "PYTHONPATH": os.pathsep.join([str(tmp_path), str(ROOT / "tests")])}
    process = subprocess.Popen([sys.executable, "-c", script], cwd=tmp_path, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line.rstrip("\n"))
        if not line.startswith("result "):
            report(f"  {line.rstrip()}")
    assert process.wait() == 0, "\n".join(lines[-20:])
    results = [line for line in lines if line.startswith("result ")]
    assert len(results) == 1, "\n".join(lines[-20:])
    found = json.loads(results[0][len("result "):])
    assert all(path.startswith(str(tmp_path)) for path in found["modules"])
    return found


def test_swapped_sideband_patch_misses_the_hand_figure(tmp_path):
    found = patched_run(tmp_path, "noise_sideband_swapped.patch")
    hand, swapped = lowpass_figures(found["frequencies"], found["ohms"])
    show("low-pass, tones at LO - f", found, hand)
    tolerance = SPREADS * found["spread_db"]
    assert abs(found["figure_db"] - hand) > tolerance
    assert abs(found["figure_db"] - swapped) <= tolerance


def test_source_at_corner_patch_misses_the_hand_figure(tmp_path):
    found = patched_run(tmp_path, "noise_source_at_corner.patch")
    hand, _ = lowpass_figures(found["frequencies"], found["ohms"])
    show(f"low-pass, source at {LOWPASS_CELSIUS:g} C", found, hand)
    corner = (LOWPASS_CELSIUS + KELVIN) / REFERENCE_KELVIN
    (device, density), = found["sources"]
    assert device == "Rsource"
    assert density == pytest.approx(4 * BOLTZMANN * (LOWPASS_CELSIUS + KELVIN) / 50.0, rel=1e-9)
    tolerance = SPREADS * found["spread_db"]
    assert abs(found["figure_db"] - hand) > tolerance
    assert abs(found["figure_db"] - hand - 10 * math.log10(corner)) <= tolerance


# Hard-switched pair

@pytest.fixture(scope="module")
def pair(tmp_path_factory, header):
    """Size the pair's tables from its operating point and its running swing, as the
    noise bench's prepare step does."""
    folder = tmp_path_factory.mktemp("pair")
    period = stimulus.lo_period()
    bench = folder / PAIR.name
    bench.write_text(filled(PAIR, lo_period=f"{period:.10g}", lo_edge=f"{PAIR_EDGE:.10g}",
                            lo_width=f"{period / 2 - PAIR_EDGE:.10g}", tail=f"{PAIR_TAIL!r}"))
    args = SimpleNamespace(netlist=PAIR_CELL, cell="noise_figure_pair", bench=bench,
                           header=header, input=None, lo=["Vlop", "Vlon"],
                           lo_bases=["b1", "b2"], output=["c1", "c2"])
    setup = noise_check.read_setup(args)
    started = children_cpu()
    points = noise_figure.operating_point(setup, setup.body, folder / "op", report)

    # Run the noiseless LO with each device's base-emitter voltage beside the output
    lets, names = noise_figure.vbe_lets(setup)
    tone_step = STEP / noise_figure.TONE_STEP_DIVISION
    stop = noise_figure.settle() + noise_figure.SEGMENT + tone_step / 2
    noise_check.run(folder / "swing",
                    noise_check.deck(setup, "pair swing", setup.body,
                                     noise_figure.output_control(setup, tone_step, stop,
                                                                 "swing.txt", lets)),
                    report)
    rows = noise_figure.window(
        noise_figure.read_columns(folder / "swing" / "swing.txt", len(names) + 2),
        noise_figure.settle(), noise_figure.SEGMENT, tone_step)
    swings = noise_figure.swing(rows, names)
    tables = noise_figure.running_tables(setup, points, swings, folder / "tables", report)
    report(f"pair: operating point, swing and tables in {children_cpu() - started:.1f} CPU-s")
    for name in names:
        point, (least, greatest) = points[name].hbt, swings[name]
        report(f"pair: {name} at Ic = {point.ic * 1e6:.2f} uA, VBE = {point.vbe:.4f} V, "
               f"running {least:.4f} to {greatest:.4f} V; table of {len(tables[name].vbe)} "
               f"knots from {tables[name].vbe[0]:.4f} to {tables[name].vbe[-1]:.4f} V")
    return SimpleNamespace(setup=setup, folder=folder, points=points, names=names,
                           swings=swings, tables=tables)


def test_hard_switched_pair_gives_2_q_times_its_mean_collector_current(pair):
    setup = pair.setup
    for name in pair.names:
        least, greatest = pair.swings[name]
        assert 10e-6 <= pair.points[name].hbt.ic <= 50e-6
        assert greatest - least >= 0.35

    # Inject the pair's sources with the bench's sample time
    text, generators = noise.inject(setup.cell, pair.points, pair.tables, setup.celsius, STEP,
                                    setup.instance)
    injected = pair.folder / "injected.spice"
    injected.write_text(f"* {setup.cell.cell} with {len(generators)} noise sources\n" + text)
    senses = [f"Vnoise_{name}_sic".lower() for name in pair.names]
    for sense in senses:
        assert sum(line.lower().startswith(sense + " ") for line in text.splitlines()) == 1

    # Run each seed with the shot currents and the collector currents written out. Take
    # each collector's mean from ngspice's own time average over the record: every step of
    # a held source in the base and emitter leads sends a current spike through the
    # junction capacitances at the instant that the grid samples, and the grid samples'
    # mean wanders by several uA.
    start = noise_figure.settle()
    stop = start + PAIR_RECORD + STEP / 2
    shot = " + ".join(f"i(v.{setup.instance}.{sense})" for sense in senses)
    control = [f"tran {STEP!r} {stop!r} 0 {STEP!r}", f"let shot = {shot}",
               "let collector_1 = i(vsense1)", "let collector_2 = i(vsense2)"]
    for number in (1, 2):
        control += [f"meas tran mean_{number} avg i(vsense{number}) from={start!r} "
                    f"to={start + PAIR_RECORD!r}", f"print mean_{number}"]
    control += ["linearize shot collector_1 collector_2", "set wr_singlescale",
                "set wr_vecnames", "wrdata currents.txt shot collector_1 collector_2"]
    jobs = [(pair.folder / f"seed_{seed}",
             noise_check.deck(setup, f"pair noise, seed {seed}", setup.body, control, injected,
                              seed=seed)) for seed in PAIR_SEEDS]
    run_all(jobs, "pair noise")

    # Read the band's density and the mean collector currents over the same record
    densities, currents, whole, record = [], [], [], 0.0
    for seed in PAIR_SEEDS:
        folder = pair.folder / f"seed_{seed}"
        rows = noise_figure.window(noise_figure.read_columns(folder / "currents.txt", 4),
                                   start, PAIR_RECORD, STEP)
        frequencies, density = noise_check.welch(rows[:, 1], STEP, noise_figure.SEGMENT)
        inside = ((frequencies >= noise_figure.BAND_HZ[0] * (1 - 1e-9))
                  & (frequencies <= noise_figure.BAND_HZ[1] * (1 + 1e-9)))
        densities.append(float(numpy.mean(density[inside])))
        whole.append(float(numpy.mean(density[1:-1])))
        log = (folder / "run.log").read_text()
        currents.append([noise_check.printed(log, f"mean_{number}") for number in (1, 2)])
        record += len(rows) * STEP
        report(f"pair: seed {seed}, mean Ic1 {currents[-1][0] * 1e6:.4f} uA and Ic2 "
               f"{currents[-1][1] * 1e6:.4f} uA, where the grid samples give "
               f"{numpy.mean(rows[:, 2]) * 1e6:.3f} and {numpy.mean(rows[:, 3]) * 1e6:.3f} uA; "
               f"shot density {densities[-1]:.4e} A^2/Hz")

    measured = float(numpy.mean(densities))
    first, second = numpy.mean(currents, axis=0)
    hand = 2 * CHARGE * (first + second)
    spread = noise_check.spread_db(record, noise_figure.band_width())
    error = 10 * math.log10(measured / hand)
    report(f"pair: shot density {measured:.4e} A^2/Hz over the band against 2 q (Ic1 + Ic2) = "
           f"{hand:.4e} with Ic1 {first * 1e6:.4f} and Ic2 {second * 1e6:.4f} uA, {error:+.3f} "
           f"dB, spread {spread:.3f} dB over {record * 1e6:g} us; "
           f"{10 * math.log10(numpy.mean(whole) / hand):+.3f} dB over every bin")
    assert 0.99 * PAIR_TAIL <= first + second <= PAIR_TAIL
    assert abs(error) <= SPREADS * spread


def test_knots_stay_25_with_an_operating_point_beside_an_even_knot():
    # Put even knots every 50 mV from 0 to 1.15 V, one of them 0.3 mV from the operating point
    knots = noise.knots_for([0.5003], 0.0, 1.15)
    report(f"knots_for gives {len(knots)} knots with the operating point 0.3 mV from an even one")
    assert 0.5003 in knots
    assert len(knots) == noise.TABLE_POINTS


def test_running_tables_cover_the_swing_and_give_2_q_ic_at_the_operating_point(pair):
    margin = noise_figure.TABLE_MARGIN
    for name in pair.names:
        table, point = pair.tables[name], pair.points[name].hbt
        least, greatest = pair.swings[name]
        knots = numpy.asarray(table.vbe)
        assert len(knots) == noise.TABLE_POINTS
        assert numpy.all(numpy.diff(knots) > 0)
        assert knots[0] == pytest.approx(max(0.0, least - margin), abs=1e-9)
        assert knots[-1] == pytest.approx(greatest + margin, abs=1e-9)
        assert numpy.min(numpy.abs(knots - point.vbe)) < 1e-9

        # Read the table at the operating point as its pwl() does
        density = float(numpy.interp(point.vbe, knots, table.collector)) ** 2
        ratio = density / (2 * CHARGE * point.ic)
        report(f"pair: {name}'s table spans {least - margin:.4f} to {greatest + margin:.4f} V "
               f"and gives {ratio:.5f} of 2 q Ic at its operating point")
        assert abs(ratio - 1) <= 0.01
