"""Transient SSB noise figure bench"""

import argparse
import hashlib
import json
import math
import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from wesmi import conv, noise, noise_check, spice, stimulus
from wesmi.measure import MeasureError, spice_number
from wesmi.noise_check import CheckError
from wesmi.spice import SpiceError

# IF band, read bin by bin. The long form shows the figure flat over it.
BAND_HZ = (20e6, 440e6)

# Welch segment of 233 LO periods, which puts every bin on the 10 MHz grid of
# the multi-tone run, and each seed's record of four half-overlapped segments
SEGMENT = 0.1e-6
RUN_RECORD = 0.25e-6
SETTLE_PERIODS = 20

# Sample time of the random sources, one time step of the transient benches.
# Every source steps together, and ngspice cuts its time step after each step
# of a source, so a run takes about five points in each sample time.
POINTS_PER_PERIOD = stimulus.POINTS_PER_PERIOD

# Sequential record: start at T B of 210, double while the figure lies
# within four spreads of its limit, up to each form's cap
FIRST_TB = 210
CAPS = {"short": 840, "long": 3360}
CLOSE_SPREADS = 4.0

# Multi-tone run for the signal-sideband transfer, one tone a bin. A tone
# 120 dB under the strongest counts as missing.
TONE_DBM = -45.0
MISSING_TONE = 1e-6
TONE_STEP_DIVISION = 4

# Noise figure reference temperature, and the source resistor's own
REFERENCE_KELVIN = 290.0
SOURCE_TOLERANCE_KELVIN = 0.01

# Tables span each device's running base-emitter swing and this much more
TABLE_MARGIN = 0.03

# Seeds of each mode start here, so that no two modes share a seed
SEED_BASES = {"demanding": 1, "relaxed": 1001}

# Each mode's row in the limits file
FIGURE = "noise.nf_ssb_{mode}_db"


# Band and record

def band_width() -> float:
    return BAND_HZ[1] - BAND_HZ[0]


def band_frequencies() -> numpy.ndarray:
    """Return the Welch bins that lie in the band."""
    bins = numpy.fft.rfftfreq(int(round(SEGMENT / stimulus.time_step(POINTS_PER_PERIOD))),
                              stimulus.time_step(POINTS_PER_PERIOD))
    return bins[(bins >= BAND_HZ[0] * (1 - 1e-9)) & (bins <= BAND_HZ[1] * (1 + 1e-9))]


def record_tb(seeds: int) -> float:
    return seeds * RUN_RECORD * band_width()


def first_seeds() -> int:
    return math.ceil(FIRST_TB / record_tb(1) - 1e-9)


def grows(figure: float, limit: float, spread: float, tb: float, cap: float) -> bool:
    """Return whether a record must grow: its figure lies within four spreads of the
    limit, and doubling it stays within the cap."""
    for name, value in (("figure", figure), ("limit", limit), ("spread", spread), ("T B", tb),
                        ("cap", cap)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"the sequential record's {name} is {value!r}")
    if not (spread > 0 and tb > 0):
        raise CheckError(f"a record of T B {tb!r} with spread {spread!r} cannot grow")
    return still_close(figure, limit, spread) and 2 * tb <= cap * (1 + 1e-9)


def still_close(figure: float, limit: float, spread: float) -> bool:
    return abs(figure - limit) < CLOSE_SPREADS * spread


def sequential(measure, limit: float, cap: float, report=print) -> dict:
    """Grow a record by doubling until its figure clears the limit by four spreads or
    the record reaches CAP.

    MEASURE takes a number of seeds and returns the figure and the record's T B
    over those seeds. The record starts at T B of 210.
    """
    seeds = first_seeds()
    history = []
    while True:
        figure, tb = measure(seeds)
        spread = noise_check.spread_db(tb, 1.0)
        history.append({"seeds": seeds, "tb": tb, "figure_db": figure, "spread_db": spread})
        report(f"noise: {seeds} seeds, T B {tb:.0f}, {figure:.3f} dB, spread {spread:.3f} dB, "
               f"limit {limit:g} dB")
        if not grows(figure, limit, spread, tb, cap):
            break
        seeds *= 2
    return {"figure_db": figure, "spread_db": spread, "tb": tb, "seeds": seeds,
            "close": still_close(figure, limit, spread), "history": history}


# Limits

def limit_of(path: Path, mode: str) -> float:
    """Return the specification's largest noise figure of MODE from a limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read limits {path}: {error}") from error
    figure = FIGURE.format(mode=mode)
    found = [row for row in data.get("spec", []) if row.get("figure") == figure]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise CheckError(f"{path} holds {len(found)} rows with a largest {figure}; one is needed")
    return float(found[0]["max"])


# Bench edits

def element_line(body, name: str) -> int:
    for index, line in enumerate(body):
        words = spice.tokens(line.strip()) if line.strip() else []
        if words and words[0].lower() == name.lower():
            return index
    raise CheckError(f"the bench holds no element {name}")


def mode_body(body, source: str, level: float) -> list:
    """Set the mode source to a DC LEVEL."""
    body = list(body)
    index = element_line(body, source)
    words = spice.tokens(body[index].strip())
    body[index] = f"{words[0]} {words[1]} {words[2]} dc {level!r}"
    return body


def source_ohms(text: str, resistor: str) -> float:
    """Return the source resistor's value, refusing one not held at 290 K.

    Each noise run holds the source at 290 K whatever the corner, so that the
    figure is the noise factor against k T0.
    """
    for line in noise.joined(text.splitlines()):
        words = spice.tokens(line.strip()) if line.strip() else []
        if not words or words[0].lower() != resistor.lower():
            continue
        parameters = noise.parameters_of(words, 4)
        if "temp" not in parameters:
            raise CheckError(f"the source resistor {words[0]} has no temp=, so it would sit at "
                             "the corner's temperature; hold it at 16.85 C (290 K)")
        try:
            kelvin = spice_number(parameters["temp"]) + noise.KELVIN
        except MeasureError as error:
            raise CheckError(f"the source resistor {words[0]} is garbled: {error}") from error
        if abs(kelvin - REFERENCE_KELVIN) > SOURCE_TOLERANCE_KELVIN:
            raise CheckError(f"the source resistor {words[0]} sits at {kelvin:.2f} K, not at "
                             f"{REFERENCE_KELVIN:g} K")
        ohms = noise.element_value(words, 0) / noise.multiplier_of(words[0], parameters)
        if not ohms > 0:
            raise CheckError(f"the source resistor {words[0]} reads {ohms!r} ohm")
        return ohms
    raise CheckError(f"the bench holds no source resistor {resistor}")


def tone_frequencies(frequencies) -> numpy.ndarray:
    """Return the RF tone that lands on each IF bin through the signal sideband.

    The LO sits below the RF, so the signal sideband is the upper one.
    """
    return stimulus.LO_HZ + numpy.asarray(frequencies, dtype=float)


def tone_body(body, source: str, frequencies, amplitude: float) -> list:
    """Replace the input source by a series chain of one sine a tone.

    Each tone takes a Schroeder phase, which keeps the crest of the sum low.
    """
    body = list(body)
    index = element_line(body, source)
    words = spice.tokens(body[index].strip())
    plus, minus = words[1], words[2]
    count = len(frequencies)
    chain = []
    for number, frequency in enumerate(frequencies):
        upper = plus if number == 0 else f"tone_{number}"
        lower = minus if number == count - 1 else f"tone_{number + 1}"
        phase = (180.0 * number * number / count) % 360.0
        chain.append(f"{words[0]}_{number} {upper} {lower} dc 0 "
                     f"sin(0 {amplitude!r} {float(frequency)!r} 0 0 {phase!r})")
    return body[:index] + chain + body[index + 1:]


# Runs

def settle() -> float:
    return SETTLE_PERIODS * stimulus.lo_period()


def output_control(setup, step: float, stop: float, name: str, lets=()) -> list:
    """Return a transient's control lines that write the differential output on a grid of STEP,
    with the vectors that LETS define beside it."""
    plus, minus = setup.output
    vectors = ["output"] + [line.split()[1] for line in lets]
    return [f"tran {step!r} {stop!r} 0 {step!r}",
            f"let output = v({plus}) - v({minus})", *lets,
            f"linearize {' '.join(vectors)}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name} {' '.join(vectors)}"]


def vbe_lets(setup) -> tuple:
    """Return a let line for each npn13G2's base-emitter voltage, and the device names."""
    lines, names = [], []
    for number, element in enumerate(setup.cell.of_kind(noise.HBT)):
        nets = element.terminals
        base, emitter = (setup.probe.node(nets[terminal]) for terminal in ("b", "e"))
        expression = " - ".join(f"v({node})" for node in (base, emitter) if node) or "0"
        if base is None and emitter:
            expression = f"0 - v({emitter})"
        lines.append(f"let vbe_{number} = {expression}")
        names.append(element.name)
    return lines, names


def read_columns(path: Path, columns: int) -> numpy.ndarray:
    try:
        rows = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != columns or rows.shape[0] < 16:
        raise CheckError(f"{path} is garbled: {rows.shape[0]} rows of {rows.shape[1]} columns, "
                         f"{columns} columns expected")
    if not numpy.all(numpy.isfinite(rows)):
        raise CheckError(f"{path} holds a value that is not a number")
    return rows


def window(rows: numpy.ndarray, start: float, length: float, sample: float) -> numpy.ndarray:
    """Return the rows of LENGTH from START on a uniform grid of SAMPLE."""
    times = rows[:, 0]
    steps = numpy.diff(times)
    if not numpy.allclose(steps, sample, rtol=1e-3, atol=0):
        raise CheckError(f"the run is not on a uniform grid of {sample!r} s")
    first = int(numpy.searchsorted(times, start - sample / 4))
    count = int(round(length / sample))
    if first + count > len(times):
        raise CheckError(f"the run ends at {times[-1]!r} s, before its window of {length!r} s "
                         f"from {start!r} s")
    return rows[first:first + count]


def transfer(rows: numpy.ndarray, frequencies, amplitude: float) -> numpy.ndarray:
    """Return the complex IF output over each tone's open-circuit amplitude, by a coherent DFT."""
    times, values = rows[:, 0], rows[:, 1]
    count = len(values)
    phasors = numpy.array([2.0 / count * numpy.sum(values * numpy.exp(-2j * numpy.pi * f * times))
                           for f in frequencies])
    # Refuse a tone lost in the others' round-off, as well as a dead output
    magnitudes = numpy.abs(phasors)
    strongest = numpy.max(magnitudes)
    if not (strongest > 0 and numpy.all(magnitudes > MISSING_TONE * strongest)):
        raise CheckError("a tone gives no IF output")
    return phasors / amplitude


def noise_factors(density, gain, ohms: float) -> numpy.ndarray:
    """Return each bin's noise factor: output density over the source's through the signal
    sideband, the source at 290 K."""
    density = numpy.asarray(density, dtype=float)
    gain = numpy.abs(numpy.asarray(gain))
    if density.shape != gain.shape or len(density) == 0:
        raise CheckError(f"{len(density)} densities against {len(gain)} transfers")
    if not (numpy.all(density > 0) and numpy.all(gain > 0) and ohms > 0):
        raise CheckError("a bin's density or transfer is not positive")
    source = 4 * noise.BOLTZMANN * REFERENCE_KELVIN * ohms * gain ** 2
    return density / source


def figure_db(factors) -> float:
    factors = numpy.asarray(factors, dtype=float)
    if len(factors) == 0 or not numpy.all(numpy.isfinite(factors)):
        raise CheckError("the band holds no finite noise factor")
    mean = float(numpy.mean(factors))
    if not mean > 0:
        raise CheckError(f"the band's mean noise factor is {mean!r}")
    return 10.0 * math.log10(mean)


def seed_density(path: Path, sample: float) -> tuple:
    """Return the band's Welch density of one seed's record, and the record's length."""
    rows = read_columns(path, 2)
    kept = window(rows, settle(), RUN_RECORD, sample)
    frequencies, density = noise_check.welch(kept[:, 1], sample, SEGMENT)
    inside = (frequencies >= BAND_HZ[0] * (1 - 1e-9)) & (frequencies <= BAND_HZ[1] * (1 + 1e-9))
    return frequencies[inside], density[inside], len(kept) * sample


# Operating point and tables

def operating_point(setup, body, folder: Path, report) -> dict:
    cell = setup.cell
    control = ["set filetype=ascii", "op", "write op.raw", *noise.model_prints(cell, setup.instance)]
    body = [*body, *noise.save_cards(cell, setup.instance), ".save all"]
    log = noise_check.run(folder, noise_check.deck(setup, "operating point", body, control),
                          report)
    models = noise.read_models(log, cell, setup.instance)
    plots = spice.read_raw(folder / "op.raw")
    if len(plots) != 1 or plots[0].points != 1:
        raise CheckError(f"{folder / 'op.raw'} holds no single operating point")
    return noise.device_points(cell, plots[0], setup.probe, setup.instance, models)


def swing(rows: numpy.ndarray, names) -> dict:
    """Return each device's least and greatest base-emitter voltage over the window."""
    if rows.shape[1] != len(names) + 2:
        raise CheckError(f"the tone run wrote {rows.shape[1] - 2} base-emitter voltages for "
                         f"{len(names)} npn13G2")
    return {name: (float(numpy.min(rows[:, 2 + index])), float(numpy.max(rows[:, 2 + index])))
            for index, name in enumerate(names)}


def running_tables(setup, points: dict, swings: dict, folder: Path, report) -> dict:
    """Sweep a copy of every npn13G2 at its operating point's collector and substrate
    voltages, and put 25 knots over its running swing with the margin."""
    hbt = {(name, "running"): point.hbt for name, point in points.items() if point.hbt}
    missing = sorted({name for name, _ in hbt} - set(swings))
    if missing:
        raise CheckError(f"no running swing of {missing[0]}")
    high = max(high for _, high in swings.values()) + TABLE_MARGIN

    def knots_of(key, point):
        least, greatest = swings[key[0]]
        return noise.knots_for([point.vbe], max(0.0, min(least, point.vbe) - TABLE_MARGIN),
                               max(greatest, point.vbe) + TABLE_MARGIN)

    built = noise_check.swept_tables(setup, hbt, high, knots_of, folder, report)
    return {name: table for (name, _), table in built.items()}


# Record store

def record_key(netlist_text: str, corner: str, seeds) -> Path:
    checksum = hashlib.sha256(netlist_text.encode()).hexdigest()[:16]
    return Path(checksum) / corner / f"seeds_{min(seeds)}-{max(seeds)}"


def store_record(root: Path, key: Path, entry: dict):
    folder = Path(root) / key
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(entry, indent=1) + "\n")


# Main flow

class Mode:
    """One mode's runs: its bench, sizing and growing record."""

    def __init__(self, name: str, setup, body, folder: Path, limit: float):
        self.name, self.setup, self.body, self.folder, self.limit = name, setup, body, folder, limit
        self.densities = {}
        self.factors = None
        self.gain = None
        self.injected = None

    def seed(self, number: int) -> int:
        return SEED_BASES[self.name] + number

    def seed_job(self, number: int, step: float) -> tuple:
        path, body = self.injected
        seed = self.seed(number)
        stop = settle() + RUN_RECORD + step / 2
        plus, minus = self.setup.output
        control = [f"save v({plus}) v({minus})",
                   *output_control(self.setup, step, stop, "output.txt")]
        return (self.folder / f"seed_{seed}",
                noise_check.deck(self.setup, f"noise, {self.name} mode, seed {seed}", body,
                                 control, path, seed=seed))


def prepare(mode: Mode, args, step: float, report, rbp_at_base: bool = False) -> dict:
    """Run a mode's operating point and noiseless tones, then size and write its sources.

    RBP_AT_BASE moves each npn13G2's rbp noise into its base lead, for the long
    form's figure for information.
    """
    setup = mode.setup
    frequencies = band_frequencies()
    amplitude = stimulus.open_circuit_amplitude(TONE_DBM, args.source_ohms)
    tone_step = step / TONE_STEP_DIVISION
    lets, names = vbe_lets(setup)
    stop = settle() + SEGMENT + tone_step / 2
    tones = tone_body(mode.body, args.input, tone_frequencies(frequencies), amplitude)
    tone_deck = noise_check.deck(setup, f"tones, {mode.name} mode", tones,
                                 output_control(setup, tone_step, stop, "tones.txt", lets))

    # Run the operating point and the tones together
    with ThreadPoolExecutor(max_workers=2) as pool:
        point_run = pool.submit(operating_point, setup, mode.body, mode.folder / "op", report)
        tone_run = pool.submit(noise_check.run, mode.folder / "tones", tone_deck, report)
        points = point_run.result()
        tone_run.result()

    rows = window(read_columns(mode.folder / "tones" / "tones.txt", len(names) + 2),
                  settle(), SEGMENT, tone_step)
    mode.gain = transfer(rows[:, :2], frequencies, amplitude)
    swings = swing(rows, names)
    tables = running_tables(setup, points, swings, mode.folder / "tables", report)
    text, generators = noise.inject(setup.cell, points, tables, setup.celsius, step,
                                    setup.instance, rbp_at_base)
    body, bench_generators = noise.bench_resistors(mode.body, setup.celsius, step)
    path = mode.folder / "injected.spice"
    path.write_text(f"* {setup.cell.cell} with {len(generators)} noise sources, {mode.name} "
                    "mode\n" + text)
    mode.injected = (path, body)
    report(f"noise: {mode.name} mode has {len(generators) + len(bench_generators)} sources; "
           f"signal-sideband gain {20 * math.log10(abs(mode.gain[0])):.2f} to "
           f"{20 * math.log10(abs(mode.gain[-1])):.2f} dB over the band")
    return {"swings": swings, "sources": len(generators) + len(bench_generators)}


def run_seeds(mode: Mode, seeds: int, step: float, jobs: int, report):
    """Run the first SEEDS seeds of a mode that have not run yet, in parallel."""
    work = [(number, *mode.seed_job(number, step)) for number in range(seeds)
            if number not in mode.densities]
    if not work:
        return
    workers = max(1, min(len(work), jobs))
    report(f"noise: {mode.name} mode, {len(work)} seeds on {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: noise_check.run(job[1], job[2], report), work))
    for number, folder, _ in work:
        mode.densities[number] = seed_density(folder / "output.txt", step)


def reading(mode: Mode, seeds: int, ohms: float) -> tuple:
    """Return the figure, T B and each bin's noise factor over the first SEEDS seeds."""
    frequencies = band_frequencies()
    densities = []
    record = 0.0
    for number in range(seeds):
        found, density, length = mode.densities[number]
        if len(found) != len(frequencies) or not numpy.allclose(found, frequencies):
            raise CheckError(f"seed {mode.seed(number)} gives other bins than the band's")
        densities.append(density)
        record += length
    factors = noise_factors(numpy.mean(densities, axis=0), mode.gain, ohms)
    return figure_db(factors), record * band_width(), factors


def measure(args, report=lambda line: print(line, flush=True)) -> dict:
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = noise_check.read_setup(args)
    bench_text = Path(args.bench).read_text()
    args.source_ohms = source_ohms(bench_text, args.source_resistor)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    step = stimulus.time_step(POINTS_PER_PERIOD)
    cap = CAPS[args.form]

    modes = []
    for name in args.modes:
        body = mode_body(setup.body, args.mode_source, conv.MODES[name])
        modes.append(Mode(name, setup, body, folder / name, limit_of(args.limits, name)))

    # Size each mode's sources
    with ThreadPoolExecutor(max_workers=len(modes)) as pool:
        prepared = dict(zip((mode.name for mode in modes),
                            pool.map(lambda mode: prepare(mode, args, step, report), modes)))

    # Grow each mode's record, both modes at once
    def grow(mode):
        def batch(seeds):
            run_seeds(mode, seeds, step, args.jobs, report)
            figure, tb, factors = reading(mode, seeds, args.source_ohms)
            mode.factors = factors
            return figure, tb
        return sequential(batch, mode.limit, cap,
                          lambda line: report(line.replace("noise:", f"noise: {mode.name} mode,")))

    with ThreadPoolExecutor(max_workers=len(modes)) as pool:
        results = dict(zip((mode.name for mode in modes), pool.map(grow, modes)))
    for mode in modes:
        results[mode.name].update({"limit_db": mode.limit, "factors": mode.factors.tolist()})

    # Keep each mode's record for the model bench
    corner = args.corner or Path(args.header).stem
    frequencies = band_frequencies()
    for mode in modes:
        entry = results[mode.name]
        numbers = [mode.seed(number) for number in range(entry["seeds"])]
        key = record_key(setup.netlist_text, corner, numbers)
        store_record(Path(args.records) / mode.name, key, {
            "netlist": str(setup.netlist), "corner": corner, "mode": mode.name,
            "seeds": numbers, "frequencies_hz": frequencies.tolist(),
            "densities_v2_hz": [mode.densities[number][1].tolist()
                                for number in range(entry["seeds"])],
            "gain_re": numpy.real(mode.gain).tolist(), "gain_im": numpy.imag(mode.gain).tolist(),
            "source_ohms": args.source_ohms, "figure_db": entry["figure_db"]})
        entry.update({"record": str(Path(mode.name) / key),
                      "gain_db": (20 * numpy.log10(numpy.abs(mode.gain))).tolist(),
                      "sources": prepared[mode.name]["sources"],
                      "swings": prepared[mode.name]["swings"]})

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"band_hz": list(BAND_HZ), "frequencies_hz": frequencies.tolist(), "form": args.form,
            "cap": cap, "step_s": step, "modes": results,
            "cpu_s": (finished.ru_utime + finished.ru_stime)
            - (started.ru_utime + started.ru_stime)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Read the SSB noise figure of the running mixer from a transient with the "
                    "random noise sources of wesmi.noise, bin by bin over the IF band.")
    noise_check.add_noise_arguments(parser, "the bench's RF source",
                                    "the bench's two LO sources")
    parser.add_argument("--source-resistor", required=True,
                        help="the RF source's resistor, held at 290 K")
    parser.add_argument("--mode-source", required=True, help="the bench's mode source")
    parser.add_argument("--modes", default="demanding,relaxed",
                        type=lambda text: text.split(","))
    parser.add_argument("--limits", type=Path, required=True,
                        help="the specification's limits file")
    parser.add_argument("--form", choices=sorted(CAPS), default="short")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--records", type=Path, default=Path("build/noise_record"),
                        help="folder that keeps each record for the model bench")
    args = parser.parse_args(argv)

    try:
        noise_check.check_noise_arguments(args)
        unknown = [mode for mode in args.modes if mode not in conv.MODES]
        if len(set(args.modes)) != len(args.modes):
            raise CheckError(f"--modes names a mode twice: {','.join(args.modes)}")
        if unknown or not args.modes:
            raise CheckError(f"no mode {unknown[0] if unknown else '(none)'}; the modes are "
                             f"{', '.join(conv.MODES)}")
        results = measure(args)
        (Path(args.dir) / "noise.json").write_text(json.dumps(results, indent=1) + "\n")
        for name, entry in results["modes"].items():
            note = " (still within four spreads of the limit at the cap)" if entry["close"] else ""
            print(f"{name}: {entry['figure_db']:.3f} dB over {entry['seeds']} seeds, T B "
                  f"{entry['tb']:.0f}, spread {entry['spread_db']:.3f} dB{note}")
            print(f"nf_ssb_{name}_db = {entry['figure_db']!r}")
            print(f"nf_ssb_{name}_spread_db = {entry['spread_db']!r}")
            print(f"nf_ssb_{name}_tb = {entry['tb']!r}")
            if entry["close"]:
                print(f"note: nf_ssb_{name}_db lies within four spreads of its limit at T B "
                      f"{entry['tb']:.0f}, the longest record of the {args.form} form")
        print(f"cpu_s = {results['cpu_s']!r}")
    except SpiceError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
