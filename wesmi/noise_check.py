"""Static noise check bench"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from wesmi import measure, noise, spice
from wesmi.noise import NoiseError
from wesmi.spice import SpiceError
from wesmi.stimulus import LO_HZ

STATES = ("peak", "balanced")
BAND_HZ = (20e6, 1e9)
MINIMUM_TB = 840

# Record of each run, and the Welch segment that sets the bin width
SEGMENT = 0.25e-6
SETTLE = 20e-9
RUN_RECORD = 0.5e-6
RUNS_PER_STATE = 2

# Sample time of the random sources. The static circuit translates nothing in
# frequency, so a sample time longer than the running mixer's 10 ps is used
# here, and the held sources' own sinc^2 shape is divided out of each bin.
STATIC_STEP = 100e-12
OUTPUT_DIVISION = 4

# Generators compared one by one, and the report's length
GENERATOR_SHARE = 0.05
REPORTED = 20

# Generators without a source must together stay under 0.05 dB
LEFT_OUT_DB = 0.05

# Least collector current at which a table must give the operating point's
TABLE_CHECK_CURRENT = 1e-6

# LO peak: settle, then read the largest base difference over a window
LO_SETTLE_PERIODS = 20
LO_WINDOW_PERIODS = 10
LO_POINTS_PER_PERIOD = 50
LO_TOLERANCE = 0.5e-3
LO_TRIES = 6
LO_FIRST_CURRENT = 3e-3

# .noise grid, wider than the band so that every bin is interpolated
NOISE_POINTS_PER_DECADE = 20
NOISE_START = 15e6
NOISE_STOP = 1.2e9


class CheckError(SpiceError):
    """An input is missing or garbled, a run failed, or the record is too short."""


@dataclass(frozen=True)
class Setup:
    netlist: Path
    netlist_text: str
    cell: noise.Netlist
    body: tuple
    static_body: tuple
    probe: spice.Probe
    instance: str
    header: Path
    celsius: float
    input_source: str
    output: tuple
    lo_bases: tuple


# Spread and band

def spread_db(record: float, band: float) -> float:
    """Return the spread sigma = 4.34 / sqrt(T B) of a noise power read over band B for time T."""
    product = record * band
    if not product > 0:
        raise CheckError(f"a record of {record!r} s over {band!r} Hz has no spread")
    return 4.34 / math.sqrt(product)


def check_record(record: float, band: float):
    """Refuse a record whose T B is under the limit."""
    product = record * band
    if not product >= MINIMUM_TB:
        raise CheckError(f"the record gives T B = {product:.1f}, under {MINIMUM_TB}: "
                         f"{record * 1e6:.4g} us over {band / 1e6:.4g} MHz")


def band_bins(frequencies) -> numpy.ndarray:
    frequencies = numpy.asarray(frequencies)
    return (frequencies >= BAND_HZ[0] * (1 - 1e-9)) & (frequencies <= BAND_HZ[1] * (1 + 1e-9))


def held_shape(frequencies, step: float):
    """Return the sinc^2 shape of a random source whose values are held for STEP."""
    return numpy.sinc(numpy.asarray(frequencies) * step) ** 2


def welch(values, sample: float, segment: float) -> tuple:
    """Return the frequencies and one-sided density of VALUES by Welch's method.

    Each segment of SEGMENT seconds loses its straight-line trend and takes a
    Hann window, and the segments overlap by half.
    """
    values = numpy.asarray(values, dtype=float)
    length = int(round(segment / sample))
    if length < 8:
        raise CheckError(f"a segment of {segment!r} s holds under 8 samples of {sample!r} s")
    if len(values) < length:
        raise CheckError(f"the record holds {len(values)} samples, under one segment of {length}")
    if not numpy.all(numpy.isfinite(values)):
        raise CheckError("the record holds a value that is not a number")
    window = numpy.hanning(length + 1)[:length]
    scale = 1.0 / (numpy.sum(window ** 2) / sample)
    hop = length // 2
    axis = numpy.arange(length)
    total, count = 0.0, 0
    for start in range(0, len(values) - length + 1, hop):
        piece = values[start:start + length]
        slope, offset = numpy.polyfit(axis, piece, 1)
        spectrum = numpy.fft.rfft((piece - slope * axis - offset) * window)
        total = total + numpy.abs(spectrum) ** 2
        count += 1
    density = 2.0 * scale * total / count
    density[0] /= 2.0
    if length % 2 == 0:
        density[-1] /= 2.0
    return numpy.fft.rfftfreq(length, sample), density


def band_power(frequencies, density, step: float) -> float:
    """Return the band's power from a Welch density, with the held sources' shape divided out."""
    frequencies = numpy.asarray(frequencies)
    bins = band_bins(frequencies)
    if not numpy.any(bins):
        raise CheckError("no Welch bin lies in the band")
    width = frequencies[1] - frequencies[0]
    return float(numpy.sum(numpy.asarray(density)[bins] / held_shape(frequencies[bins], step))
                 * width)


def interpolated_power(frequencies, density, bins_hz) -> float:
    """Return the band's power from densities on a grid, at the Welch bins in the band."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    bins_hz = numpy.asarray(bins_hz, dtype=float)
    inside = bins_hz[band_bins(bins_hz)]
    if len(inside) == 0:
        raise CheckError("no Welch bin lies in the band")
    if frequencies[0] > inside[0] * (1 + 1e-9) or frequencies[-1] < inside[-1] * (1 - 1e-9):
        raise CheckError(f"the grid {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not "
                         f"cover the band {inside[0]:.4g} to {inside[-1]:.4g} Hz")
    width = bins_hz[1] - bins_hz[0]
    return float(numpy.sum(numpy.interp(numpy.log(inside), numpy.log(frequencies), density))
                 * width)


def error_db(measured: float, reference: float, what: str) -> float:
    if not (measured > 0 and reference > 0):
        raise CheckError(f"{what} compares {measured!r} with {reference!r}, and both must be "
                         "positive")
    return 10.0 * math.log10(measured / reference)


def worst_error(errors: dict) -> tuple:
    """Return the label and value of the error largest in magnitude; a tie keeps the first."""
    if not errors:
        raise CheckError("no generator gives the share that the comparison needs")
    label, worst = None, None
    for key, value in errors.items():
        if not math.isfinite(value):
            raise CheckError(f"the error of {key} is {value!r}")
        if worst is None or abs(value) > abs(worst):
            label, worst = key, value
    return label, worst


# .noise output

def leaves(plot: spice.Plot) -> dict:
    """Return each generator's density column from a .noise spectrum plot, totals left out.

    A name that another name extends with '_' is a total, such as a device's
    sum or a resistor's thermal and 1/f parts. Columns of equal name, which
    ngspice writes for a MOS device's two flicker terms, are summed.
    """
    names = [name for name in plot.variables if name.lower().startswith("onoise_")
             and name.lower() != "onoise_spectrum"]
    bare = [name[len("onoise_"):].lower() for name in names]
    prefixes = set()
    for name in bare:
        for index in range(len(name)):
            if name[index] == "_":
                prefixes.add(name[:index])
    found = {}
    for column, name in enumerate(plot.variables):
        lowered = name.lower()
        if not lowered.startswith("onoise_") or lowered == "onoise_spectrum":
            continue
        key = lowered[len("onoise_"):]
        if key in prefixes:
            continue
        found[key] = found.get(key, 0.0) + numpy.abs(plot.values[:, column]) ** 2
    return found


def spectrum(plot: spice.Plot, what: str) -> tuple:
    """Return the frequencies, the output density and the generators of a .noise plot."""
    frequency = plot.vector("frequency")
    total = plot.vector("onoise_spectrum")
    if frequency is None or total is None:
        raise CheckError(f"the {what} .noise plot holds no frequency or onoise_spectrum")
    frequency = numpy.real(frequency)
    total = numpy.abs(total) ** 2
    if not numpy.all(total > 0):
        raise CheckError(f"the {what} .noise plot reads no output noise at some frequency")
    generators = leaves(plot)
    if not generators:
        raise CheckError(f"the {what} .noise plot holds no generator; run it with a summary")
    summed = sum(generators.values())
    mismatch = numpy.max(numpy.abs(summed / total - 1.0))
    if mismatch > 1e-3:
        raise CheckError(f"the {what} .noise generators sum to within {mismatch:.2%} of the "
                         "output only, so some are misread")
    return frequency, total, generators


# Bench reading

def read_setup(args) -> Setup:
    report = lambda line: print(line, flush=True)
    report(f"noise_check: reading netlist {args.netlist}")
    try:
        text = Path(args.netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {args.netlist}: {error}") from error
    cell = noise.read_cell(text, args.cell)
    report(f"noise_check: cell {cell.cell} holds {len(cell.elements)} elements, "
           f"{len(cell.of_kind(noise.HBT))} npn13G2")

    report(f"noise_check: reading bench {args.bench}")
    try:
        bench_text = Path(args.bench).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read bench {args.bench}: {error}") from error
    shell = spice.Cell(cell.cell, cell.ports, (), ())
    bench = spice.read_bench(bench_text, shell, re.compile(r"^$"))
    if any(line.strip().lower().startswith(".control") for line in bench.body):
        raise CheckError(f"the bench {args.bench} holds a .control block; noise_check writes "
                         "its own analyses")

    names = {spice.tokens(line.strip())[0].lower(): index
             for index, line in enumerate(bench.body)
             if line.strip() and not line.strip().startswith(("*", "+", "."))}
    for source in (*([args.input] if args.input else []), *args.lo):
        if source.lower() not in names:
            raise CheckError(f"the bench holds no source {source}")
    static = list(bench.body)
    for source in args.lo:
        index = names[source.lower()]
        static[index] = re.sub(r"\s(sin|pulse|pwl)\s*\(.*\)", "", static[index], flags=re.I)

    header_text = Path(args.header).read_text() if Path(args.header).is_file() else ""
    match = re.search(r"^\s*\.temp\s+(\S+)", header_text, re.M | re.I)
    if not match:
        raise CheckError(f"the corner header {args.header} gives no .temp")
    if len(args.lo) != 2 or len(args.lo_bases) != 2:
        raise CheckError("the LO sources and the quad bases each take two names")
    for base in args.lo_bases:
        if base.lower() not in {net for element in cell.elements for net in element.nets}:
            raise CheckError(f"cell {cell.cell} has no net {base}")
    celsius = float(match.group(1))
    body = noise.hold_temperatures(bench.body, celsius)
    static = noise.hold_temperatures(static, celsius)
    return Setup(Path(args.netlist), text, cell, tuple(body), tuple(static),
                 spice.Probe(shell, bench), bench.instance, Path(args.header),
                 celsius, (args.input or "").lower(), tuple(args.output or ()),
                 tuple(args.lo_bases))


def deck(setup: Setup, title: str, body, control, netlist=None, seed=None) -> str:
    lines = [f"* noise_check {title}"]
    if seed is not None:
        # The first seed option wins, so this one goes ahead of the header's
        lines.append(f".options seed={seed}")
    lines += [f'.include "{setup.header.resolve()}"',
              f'.include "{Path(netlist or setup.netlist).resolve()}"',
              *body, ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def lo_source(setup: Setup, current: float) -> str:
    plus, minus = (f"{setup.instance}.{base}" for base in setup.lo_bases)
    return f"Inoise_lo {minus} {plus} dc {current!r}"


def run(folder: Path, text: str, report) -> str:
    """Run one step's deck in its own folder, emptied first so that no old output stands in."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    report(f"noise_check: running ngspice in {folder}")
    return spice.run_ngspice(folder)


def printed(log: str, name: str) -> float:
    match = re.search(rf"^{re.escape(name)} = (\S+)$", log, re.M)
    if not match:
        raise CheckError(f"the run printed no {name}")
    return float(match.group(1))


# Static LO states

def lo_peak(setup: Setup, folder: Path, report) -> float:
    """Return the running LO's largest difference between the quad bases."""
    period = 1.0 / LO_HZ
    step = period / LO_POINTS_PER_PERIOD
    start = LO_SETTLE_PERIODS * period
    stop = (LO_SETTLE_PERIODS + LO_WINDOW_PERIODS) * period
    plus, minus = (f"{setup.instance}.{base}" for base in setup.lo_bases)
    control = [f"tran {step!r} {stop!r} {start!r} {step!r}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata lo_bases.txt v({plus}) v({minus})"]
    run(folder, deck(setup, "LO peak", setup.body, control), report)
    rows = numpy.loadtxt(folder / "lo_bases.txt", skiprows=1, ndmin=2)
    if rows.shape[1] != 3 or rows.shape[0] < LO_POINTS_PER_PERIOD:
        raise CheckError("the LO run wrote a garbled lo_bases.txt")
    return float(numpy.max(numpy.abs(rows[:, 1] - rows[:, 2])))


def lo_current(setup: Setup, folder: Path, target: float, report) -> float:
    """Find the DC current between the quad bases that holds them TARGET apart."""
    plus, minus = (f"{setup.instance}.{base}" for base in setup.lo_bases)
    points = []
    current = LO_FIRST_CURRENT
    for attempt in range(LO_TRIES):
        control = ["op", f"let difference = v({plus}) - v({minus})",
                   'echo "difference = $&difference"']
        log = run(folder, deck(setup, "LO state", [*setup.static_body, lo_source(setup, current)],
                               control), report)
        difference = printed(log, "difference")
        points.append((current, difference))
        if abs(difference - target) <= LO_TOLERANCE:
            return current
        if len(points) == 1:
            current = current * target / difference if difference > 0 else 2 * current
        else:
            (first, first_v), (second, second_v) = points[-2], points[-1]
            if second_v == first_v:
                raise CheckError("the base difference does not move with the LO current")
            current = second + (target - second_v) * (second - first) / (second_v - first_v)
    raise CheckError(f"no DC current held the quad bases {target:.4f} V apart in {LO_TRIES} "
                     f"tries; the last gave {points[-1][1]:.4f} V")


def write_state(setup: Setup, folder: Path, current: float, step: float, out=None,
                report=print) -> Path:
    """Size one static LO state and write the cell's injected copy, for wesmi.noise."""
    bodies = {state: [*setup.static_body, lo_source(setup, current)] for state in STATES}
    points = operating_points(setup, bodies, folder / "op", report)
    built = tables(setup, points, folder / "tables", report)
    state = STATES[0]
    state_tables = {name: built[(name, state)] for name, point in points[state].items()
                    if point.hbt}
    text, generators = noise.inject(setup.cell, points[state], state_tables, setup.celsius,
                                    step, setup.instance)
    path = Path(out) if out else folder / "injected.spice"
    path.write_text(f"* {setup.cell.cell} with {len(generators)} noise sources, "
                    f"{current!r} A between the quad bases\n" + text)
    return path


def state_bodies(setup: Setup, current: float) -> dict:
    return {"peak": [*setup.static_body, lo_source(setup, current)],
            "balanced": [*setup.static_body, lo_source(setup, 0.0)]}


# Operating points and tables

def operating_points(setup: Setup, bodies: dict, folder: Path, report) -> tuple:
    """Run both states' operating points, and read each device's sizing values."""
    cell = setup.cell
    control = ["set filetype=ascii"]
    for state in STATES:
        control += [f"alter inoise_lo dc = {lo_value(bodies[state])!r}", "op",
                    f"write op_{state}.raw"]
    control += noise.model_prints(cell, setup.instance)
    body = [*bodies["peak"], *noise.save_cards(cell, setup.instance), ".save all"]
    log = run(folder, deck(setup, "operating points", body, control), report)
    models = noise.read_models(log, cell, setup.instance)

    points = {}
    for state in STATES:
        plots = spice.read_raw(folder / f"op_{state}.raw")
        if len(plots) != 1 or plots[0].points != 1:
            raise CheckError(f"op_{state}.raw holds no single operating point")
        points[state] = noise.device_points(cell, plots[0], setup.probe, setup.instance, models)
    return points


def lo_value(body) -> float:
    for line in body:
        if line.lower().startswith("inoise_lo "):
            return float(line.split()[-1])
    raise CheckError("the state holds no LO current")


def tables(setup: Setup, points: dict, folder: Path, report) -> dict:
    """Sweep a copy of every npn13G2 at each state's collector and substrate voltages."""
    hbt_points = {(name, state): points[state][name].hbt
                  for state in STATES for name in points[state] if points[state][name].hbt}
    low, high = noise.table_range([point.vbe for point in hbt_points.values()])
    return swept_tables(setup, hbt_points, high,
                        lambda key, point: noise.knots_for([point.vbe], low, high),
                        folder, report)


def swept_tables(setup: Setup, hbt_points: dict, high: float, knots_of, folder: Path,
                 report) -> dict:
    """Build a table for each (device, state) of HBT_POINTS from one .dc sweep of copies.

    Each copy holds its collector and substrate at the point's voltages, and
    KNOTS_OF gives each table's knots. The sweep starts with every copy off.
    A first point at a few hundred millivolts failed to converge at the slow
    corner for some start values, and from zero each point starts from a
    converged neighbour.
    """
    cards, copies = noise.table_cards(setup.cell, hbt_points)
    saves = [".save v(table_sweep)"] + [
        f".save @q.x{copy}.qnpn13g2[ic] @q.x{copy}.qnpn13g2[ib]" for copy in copies.values()]
    text = "\n".join(["* noise tables",
                      f'.include "{setup.header.resolve()}"',
                      f'.include "{setup.netlist.resolve()}"',
                      *cards, *saves, ".control", "set filetype=ascii",
                      noise.sweep_line(0.0, high), "write tables.raw", ".endc", ".end", ""])
    run(folder, text, report)
    plot, = spice.read_raw(folder / "tables.raw")
    sweep = plot.vector("table_sweep")
    if sweep is None:
        raise CheckError("tables.raw holds no sweep voltage")

    built = {}
    for (name, state), point in hbt_points.items():
        copy = copies[(name, round(point.vce, 4), round(point.vse, 4))]
        collector = plot.vector(f"@q.x{copy}.qnpn13g2[ic]")
        base = plot.vector(f"@q.x{copy}.qnpn13g2[ib]")
        if collector is None or base is None:
            raise CheckError(f"tables.raw holds no currents of {name}'s copy")
        table = noise.table_from_sweep(sweep, collector, base, knots_of((name, state), point))
        built[(name, state)] = table

        # Hold a conducting device's table to its operating point
        if point.ic < TABLE_CHECK_CURRENT:
            continue
        ratio = noise.table_density(table, table.collector, point.vbe) / (
            2 * noise.CHARGE * point.ic)
        if abs(ratio - 1) > 0.01:
            raise CheckError(f"{name}'s table gives {ratio:.4f} of its {state} collector current "
                             "at its operating point")
    return built


# Analyses

def noise_runs(setup: Setup, bodies: dict, folder: Path, report) -> dict:
    """Run .noise of the plain netlist at both states, and read each spectrum."""
    plus, minus = setup.output
    control = ["set filetype=ascii"]
    for index, state in enumerate(STATES):
        control += [f"alter inoise_lo dc = {lo_value(bodies[state])!r}",
                    f"noise v({plus},{minus}) {setup.input_source} dec "
                    f"{NOISE_POINTS_PER_DECADE} {NOISE_START!r} {NOISE_STOP!r} 1",
                    f"setplot noise{2 * index + 1}", f"write noise_{state}.raw"]
    run(folder, deck(setup, ".noise", bodies["peak"], control), report)
    found = {}
    for state in STATES:
        plots = spice.read_raw(folder / f"noise_{state}.raw")
        found[state] = spectrum(plots[0], state)
    return found


def shares(spectra: dict, bins_hz) -> dict:
    """Return each .noise generator's share of the band's output noise at each state."""
    found = {}
    for state, (frequency, total, generators) in spectra.items():
        whole = interpolated_power(frequency, total, bins_hz)
        found[state] = {name: interpolated_power(frequency, density, bins_hz) / whole
                        for name, density in generators.items()}
    return found


def transient_control(setup: Setup, stop: float, step: float, name: str) -> list:
    plus, minus = setup.output
    sample = step / OUTPUT_DIVISION
    return [f"tran {sample!r} {stop!r} 0 {sample!r}",
            f"let output = v({plus}) - v({minus})",
            "linearize output",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name} output"]


def ac_control(setup: Setup, generators) -> list:
    plus, minus = setup.output
    control = ["set filetype=ascii", "set appendwrite", f"alter {setup.input_source} acmag = 0",
               "op"]
    for generator in generators:
        control += [f"alter {source_path(setup, generator)} acmag = {generator.ac_magnitude!r}",
                    f"ac dec {NOISE_POINTS_PER_DECADE} {NOISE_START!r} {NOISE_STOP!r}",
                    f"let output = v({plus}) - v({minus})",
                    "write transfers.raw output",
                    f"alter {source_path(setup, generator)} acmag = 0"]
    return control


def source_path(setup: Setup, generator: noise.Generator) -> str:
    """Return ngspice's name of a generator's source, inside the cell or at the top level."""
    if generator.references and not generator.references[0].startswith(
            ("q.", "n.", "r.")):
        return generator.source
    return f"{generator.source[0]}.{setup.instance}.{generator.source}".lower()


def read_waves(path: Path) -> tuple:
    try:
        rows = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != 2 or rows.shape[0] < 16:
        raise CheckError(f"{path} is garbled: {rows.shape[0]} rows of {rows.shape[1]} columns")
    times, values = rows[:, 0], rows[:, 1]
    steps = numpy.diff(times)
    if not numpy.allclose(steps, numpy.mean(steps), rtol=1e-3, atol=0):
        raise CheckError(f"{path} is not on a uniform time grid")
    return float(numpy.mean(steps)), values


# Main flow

def seeds(state: str) -> list:
    first = 1 + STATES.index(state) * RUNS_PER_STATE
    return list(range(first, first + RUNS_PER_STATE))


def check(args, report=lambda line: print(line, flush=True)) -> dict:
    setup = read_setup(args)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    step = args.step
    check_record(RUNS_PER_STATE * RUN_RECORD, BAND_HZ[1] - BAND_HZ[0])

    # Set the two LO states
    peak = lo_peak(setup, folder / "lo", report)
    report(f"noise_check: running LO peak between the quad bases {peak:.4f} V")
    current = lo_current(setup, folder / "lo", peak, report)
    report(f"noise_check: {current * 1e3:.4f} mA between the bases holds the peak")
    bodies = state_bodies(setup, current)

    # Size every generator
    points = operating_points(setup, bodies, folder / "op", report)
    built = tables(setup, points, folder / "tables", report)
    spectra = noise_runs(setup, bodies, folder / "noise", report)
    bins_hz = numpy.fft.rfftfreq(int(round(SEGMENT / (step / OUTPUT_DIVISION))),
                                 step / OUTPUT_DIVISION)
    share = shares(spectra, bins_hz)

    injected, generators = {}, {}
    for state in STATES:
        state_tables = {name: built[(name, state)] for name, point in points[state].items()
                        if point.hbt}
        text, found = noise.inject(setup.cell, points[state], state_tables, setup.celsius, step,
                                   setup.instance)
        body, bench_found = noise.bench_resistors(bodies[state], setup.celsius, step)
        path = folder / f"injected_{state}.spice"
        path.write_text(f"* {setup.cell.cell} with noise sources, {state} LO state\n" + text)
        injected[state] = (path, body)
        generators[state] = found + bench_found

    # Account for the generators left without a source
    left_out = left_out_shares(share, generators)
    limit = 10 ** (LEFT_OUT_DB / 10) - 1
    for state in STATES:
        total, largest = left_out[state]
        report(f"noise_check: generators without a source give {total:.3%} at the {state} "
               f"state, the largest {largest[0]} at {largest[1]:.3%}")
        if total > limit:
            raise CheckError(f"generators without a source give {total:.3%} of the {state} "
                             f"state's noise, over {limit:.3%} (0.05 dB)")

    # Choose the generators compared one by one
    grouped = {state: group_shares(share[state], generators[state]) for state in STATES}
    compared = {state: [key for key, _ in sorted(grouped[state].items(),
                                                  key=lambda item: -item[1])[:REPORTED]]
                for state in STATES}

    # Run the transfers and the transients in parallel
    jobs = []
    for state in STATES:
        path, body = injected[state]
        members = [generator for generator in generators[state]
                   if (generator.group, generator.kind) in compared[state]]
        jobs.append((folder / f"ac_{state}",
                     deck(setup, f"transfers, {state}", body, ac_control(setup, members), path),
                     ("ac", state, members)))
        for seed in seeds(state):
            # End half a sample time past a step of the sources: ngspice 45 failed
            # with a time step too small when both fell at the stop time
            control = transient_control(setup, SETTLE + RUN_RECORD + step / 2, step,
                                        "output.txt")
            jobs.append((folder / f"tran_{state}_{seed}",
                         deck(setup, f"transient, {state}, seed {seed}", body, control, path,
                              seed=seed),
                         ("tran", state, seed)))
    workers = max(1, min(len(jobs), args.jobs))
    report(f"noise_check: {len(jobs)} runs on {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run(job[0], job[1], report), jobs))

    # Read the transients
    results = {"lo_peak_v": peak, "lo_current_a": current, "step_s": step, "states": {}}
    for state in STATES:
        frequency, total, _ = spectra[state]
        reference = interpolated_power(frequency, total, bins_hz)
        densities, record = [], 0.0
        for seed in seeds(state):
            sample, values = read_waves(folder / f"tran_{state}_{seed}" / "output.txt")
            kept = values[int(round(SETTLE / sample)):]
            record += len(kept) * sample
            frequencies, density = welch(kept, sample, SEGMENT)
            densities.append(density)
        check_record(record, BAND_HZ[1] - BAND_HZ[0])
        measured = band_power(frequencies, numpy.mean(densities, axis=0), step)
        results["states"][state] = {
            "error_db": error_db(measured, reference, f"the {state} state's output noise"),
            "record_s": record, "spread_db": spread_db(record, BAND_HZ[1] - BAND_HZ[0]),
            "tran_v2": measured, "noise_v2": reference}

    # Compare generator by generator
    comparisons = {}
    for state in STATES:
        frequency, total, references = spectra[state]
        whole = interpolated_power(frequency, total, bins_hz)
        members = [generator for generator in generators[state]
                   if (generator.group, generator.kind) in compared[state]]
        plots = spice.read_raw(folder / f"ac_{state}" / "transfers.raw", complex_values=True)
        if len(plots) != len(members):
            raise CheckError(f"transfers.raw of the {state} state holds {len(plots)} plots for "
                             f"{len(members)} generators")
        injected_power = {}
        for generator, plot in zip(members, plots):
            ac_frequency = numpy.real(plot.vector("frequency"))
            output = plot.vector("output")
            if output is None:
                raise CheckError(f"the transfer of {generator.label} holds no output")
            power = interpolated_power(ac_frequency, numpy.abs(output) ** 2, bins_hz)
            key = (generator.group, generator.kind)
            injected_power[key] = injected_power.get(key, 0.0) + power
        rows = {}
        for key in compared[state]:
            expected = grouped[state][key] * whole
            rows[key] = {"share": grouped[state][key], "noise_v2": expected,
                         "injected_v2": injected_power[key],
                         "error_db": error_db(injected_power[key], expected,
                                              f"generator {key[0]}.{key[1]}")}
        comparisons[state] = rows

    held = {f"{key[0]}.{key[1]} ({state})": row["error_db"]
            for state in STATES for key, row in comparisons[state].items()
            if row["share"] >= GENERATOR_SHARE}
    label, worst = worst_error(held)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    results.update({
        "error_db": results["states"]["peak"]["error_db"],
        "error_balanced_db": results["states"]["balanced"]["error_db"],
        "generator_error_db": worst, "generator_error_of": label,
        "left_out": {state: left_out[state][0] for state in STATES},
        "kinds": {state: kind_shares(share[state], generators[state]) for state in STATES},
        "comparisons": {state: [dict(generator=f"{key[0]}.{key[1]}", **row)
                                for key, row in comparisons[state].items()]
                        for state in STATES},
        "cpu_s": (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)})
    return results


def left_out_shares(share: dict, generators: dict) -> dict:
    """Return the share of every .noise generator that no source stands for, and the largest."""
    found = {}
    for state in STATES:
        covered = {reference for generator in generators[state]
                   for reference in generator.references}
        missing = {name: value for name, value in share[state].items() if name not in covered}
        unknown = covered - set(share[state])
        if unknown:
            raise CheckError(f".noise has no generator {sorted(unknown)[0]}, which a source "
                             "stands for")
        largest = max(missing.items(), key=lambda item: item[1]) if missing else ("none", 0.0)
        found[state] = (sum(missing.values()), largest)
    return found


def kind_shares(share: dict, generators) -> dict:
    """Sum the share of each kind of generator, such as every npn13G2's rbp."""
    found = {}
    for generator in generators:
        found[generator.kind] = found.get(generator.kind, 0.0) + sum(
            share.get(name, 0.0) for name in generator.references)
    return found


def group_shares(share: dict, generators) -> dict:
    """Sum each group's share, where parallel halves of one device form a group."""
    found = {}
    for generator in generators:
        key = (generator.group, generator.kind)
        found[key] = found.get(key, 0.0) + sum(share.get(name, 0.0)
                                               for name in generator.references)
    return found


def add_noise_arguments(parser, input_help: str, lo_help: str):
    """Add the options that both noise benches take: the bench's sources, nets and workers."""
    spice.add_arguments(parser, "run folders'")
    parser.add_argument("--input", required=True, help=input_help)
    parser.add_argument("--output", required=True, type=lambda text: text.split(","),
                        help="the two output nets, as p,n")
    parser.add_argument("--lo", required=True, type=lambda text: text.split(","), help=lo_help)
    parser.add_argument("--lo-bases", required=True, type=lambda text: text.split(","),
                        help="the cell's two quad base nets, as p,n")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)


def check_noise_arguments(args):
    """Refuse a command line without its netlist, header or folder, or with a pair that is not."""
    spice.check_arguments(args)
    for option in ("output", "lo", "lo_bases"):
        if len(getattr(args, option)) != 2:
            raise CheckError(f"--{option.replace('_', '-')} takes two names")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Compare the random noise sources that wesmi.noise injects with .noise, at "
                    "the LO's peak and at zero differential LO, over 20 MHz to 1 GHz.")
    add_noise_arguments(parser, "the bench's RF source, for .noise",
                        "the bench's two LO sources, held at DC in the static states")
    parser.add_argument("--step", type=float, default=STATIC_STEP,
                        help="sample time of the random sources in seconds")
    args = parser.parse_args(argv)

    try:
        check_noise_arguments(args)
        results = check(args)
        (Path(args.dir) / "noise_check.json").write_text(json.dumps(results, indent=1) + "\n")
        for state in STATES:
            entry = results["states"][state]
            print(f"{state}: {entry['error_db']:+.3f} dB over {entry['record_s'] * 1e6:.3g} us, "
                  f"spread {entry['spread_db']:.3f} dB")
        print(f"error_db = {results['error_db']!r}")
        print(f"error_balanced_db = {results['error_balanced_db']!r}")
        print(f"spread_db = {results['states']['peak']['spread_db']!r}")
        print(f"generator_error_db = {results['generator_error_db']!r}")
        print(f"generator_error_of: {results['generator_error_of']}")
        print(f"cpu_s = {results['cpu_s']!r}")
    except SpiceError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
