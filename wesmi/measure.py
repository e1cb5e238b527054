"""Measurements on netlists and waveforms"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from wesmi.spice import SpiceError, cell_body

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class MeasureError(ValueError):
    """An input is missing, garbled or cannot give the figure."""


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def subcircuit(text: str, cell: str) -> list:
    """Return the element lines of subcircuit CELL, continuations joined."""
    try:
        _, body = cell_body(text, cell)
    except SpiceError as error:
        raise MeasureError(f"the netlist holds no complete subcircuit {cell}: {error}") from error
    return [line for _, line in body]


def net_capacitance(text: str, cell: str) -> dict:
    """Sum, for each net of CELL, every capacitor that touches it, in farads."""
    totals = {}
    for line in subcircuit(text, cell):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise MeasureError(f"capacitor line '{line}' has no value")
        value = spice_number(words[3].split("=")[-1])
        if value < 0:
            raise MeasureError(f"capacitor line '{line}' is negative")
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def balance_pct(totals: dict, first: str, second: str) -> float:
    """Return the difference of two nets' capacitances over their mean, in percent."""
    for net in (first, second):
        if net not in totals:
            raise MeasureError(f"net {net} has no capacitance in the netlist")
    mean = (totals[first] + totals[second]) / 2
    if mean <= 0:
        raise MeasureError(f"nets {first} and {second} have no capacitance to compare")
    return 100 * abs(totals[first] - totals[second]) / mean


def total_ff(totals: dict, net: str) -> float:
    """Return a net's total capacitance in fF."""
    if net not in totals:
        raise MeasureError(f"net {net} has no capacitance in the netlist")
    return totals[net] * 1e15


# Frequency grid of the benches. Every tone and every DFT window sits on it.
GRID_HZ = 10e6

# Largest step error, relative, that still counts as a uniform sample grid
UNIFORM = 1e-6


def resample(times, values, start: float, step: float, count: int):
    """Return COUNT samples of a waveform from START at STEP, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("times and values must be one column each, of equal length")
    if times.size < 2:
        raise MeasureError("the waveform holds fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the waveform's times do not rise strictly")
    if step <= 0 or count < 2:
        raise MeasureError("a window needs a positive step and at least two samples")
    grid = start + step * np.arange(count)
    if grid[0] < times[0] or grid[-1] > times[-1]:
        raise MeasureError(f"the waveform covers {times[0]:.6g} to {times[-1]:.6g} s, not the "
                           f"window {grid[0]:.6g} to {grid[-1]:.6g} s")
    return grid, np.interp(grid, times, values)


def phasor(times, values, frequency: float, grid: float = GRID_HZ) -> complex:
    """Return the peak phasor A of VALUES at FREQUENCY, so that VALUES ~ Re(A exp(j w t)).

    The samples must be uniform and span a whole number of periods of GRID,
    and FREQUENCY must lie on GRID, so that the DFT is coherent.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError("a phasor needs one column of times and one of values, equal and "
                           "at least two long")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not a finite number")

    # Check the grid, the window and the tone
    steps = np.diff(times)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > UNIFORM * step:
        raise MeasureError("the samples are not uniform in time")
    periods = times.size * step * grid
    if abs(periods - round(periods)) > UNIFORM * max(periods, 1) or round(periods) < 1:
        raise MeasureError(f"the window is {periods:.6g} periods of the {grid / 1e6:g} MHz grid, "
                           f"not a whole number")
    harmonic = frequency / grid
    if abs(harmonic - round(harmonic)) > UNIFORM * max(harmonic, 1):
        raise MeasureError(f"{frequency:.6g} Hz is not on the {grid / 1e6:g} MHz grid")
    if not 0 < frequency < 0.5 / step:
        raise MeasureError(f"{frequency:.6g} Hz is not between zero and half the sample rate")

    return complex(2 * np.sum(values * np.exp(-2j * np.pi * frequency * times)) / times.size)


def conversion(if_phasor: complex, rf_phasor: complex, lo_phasor: complex) -> complex:
    """Return the IF phasor over the RF phasor, with the LO phase taken out.

    The LO sits below the RF, so the IF carries the RF phase less the LO phase.
    A positive real part means that if_p - if_n follows the RF while lo_p is
    above lo_n, the mixer's documented sense.
    """
    if rf_phasor == 0 or lo_phasor == 0:
        raise MeasureError("the RF or the LO source has no tone at its frequency")
    return if_phasor / (rf_phasor * np.exp(-1j * np.angle(lo_phasor)))


def conversion_gain_db(ratio: complex, load_ohms: float, source_ohms: float) -> float:
    """Return the power into the two loads over the power available from the source, in dB.

    RATIO is the differential IF phasor over the source's open-circuit RF
    phasor. The loads take |V|^2 / (4 R) between them, and the source makes
    |E|^2 / (8 Rs) available.
    """
    if not (load_ohms > 0 and source_ohms > 0):
        raise MeasureError("the load and source resistances must be positive")
    if ratio.real <= 0:
        raise MeasureError(f"the IF pair is of the wrong sense: its phase is "
                           f"{math.degrees(np.angle(ratio)):.1f} degrees from the RF, so "
                           f"if_p - if_n does not follow the RF while lo_p is high")
    gain = 2 * source_ohms * abs(ratio) ** 2 / load_ohms
    return 10 * math.log10(gain)


def input_impedance(source_phasor: complex, port_phasor: complex, source_ohms: float) -> complex:
    """Return the port's impedance from its voltage and the source's open-circuit voltage."""
    current = (source_phasor - port_phasor) / source_ohms
    if current == 0:
        raise MeasureError("no current flows into the port at this frequency")
    return port_phasor / current


def power_db(value: complex) -> float:
    """Return 20 log10 of a phasor's magnitude, the power of a tone in dB of any reference."""
    magnitude = abs(value)
    if not math.isfinite(magnitude):
        raise MeasureError(f"a tone reads {value!r}, which is no number")
    if magnitude == 0:
        raise MeasureError("a tone reads exactly zero, so it has no level in dB")
    return 20 * math.log10(magnitude)


def iip3_fit(points) -> tuple:
    """Return IIP3 and the IM3 slope from (input dBm, fundamental dB, IM3 dB) at two or more levels.

    The fundamental is fitted with a slope of one and the product with a slope
    of three, both by least squares, so IIP3 is the mean over the levels of
    Pin + (Pfund - Pim3) / 2. The slope is the product's own least-squares slope.
    """
    points = [tuple(point) for point in points]
    if len(points) < 2:
        raise MeasureError(f"an IIP3 fit needs two levels or more, not {len(points)}")
    for point in points:
        if len(point) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                      for value in point):
            raise MeasureError(f"an IIP3 level reads {point!r}, not three finite numbers")
    levels = np.array([point[0] for point in points])
    products = np.array([point[2] for point in points])
    if np.ptp(levels) < 1.0:
        raise MeasureError("the IIP3 levels lie less than 1 dB apart, so they give no slope")
    intercepts = [level + (fundamental - product) / 2 for level, fundamental, product in points]
    centred = levels - levels.mean()
    slope = float(np.sum(centred * (products - products.mean())) / np.sum(centred ** 2))
    return float(np.mean(intercepts)), slope


def iip2_dbm(level_dbm: float, fundamental_db: float, product_db: float) -> float:
    """Return IIP2 from one level: Pin + Pfund - Pim2, both outputs in the same dB."""
    for value in (level_dbm, fundamental_db, product_db):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"an IIP2 input reads {value!r}, which is no finite number")
    return level_dbm + fundamental_db - product_db


def return_loss_db(impedance: complex, reference_ohms: float) -> float:
    """Return S11 in dB of a port of IMPEDANCE against REFERENCE_OHMS."""
    if not reference_ohms > 0:
        raise MeasureError("the reference resistance must be positive")
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)):
        raise MeasureError(f"the port impedance reads {impedance!r}, which is no number")
    found = reflection(impedance, reference_ohms)
    if found == 0:
        raise MeasureError("the port is matched exactly, so S11 has no level in dB")
    return 20 * math.log10(abs(found))


def reflection(impedance: complex, reference_ohms: float) -> complex:
    """Return the complex S11 of a port of IMPEDANCE against REFERENCE_OHMS."""
    return (impedance - reference_ohms) / (impedance + reference_ohms)


def leakage_db(resistor_phasor: complex, resistor_ohms: float, source_phasor: complex,
               source_ohms: float) -> float:
    """Return the power into a resistor over the power that a source makes available, in dB.

    RESISTOR_PHASOR is the tone's peak voltage across the resistor, and
    SOURCE_PHASOR the open-circuit peak voltage of a source of SOURCE_OHMS.
    """
    if not (resistor_ohms > 0 and source_ohms > 0):
        raise MeasureError("the resistances must be positive")
    if source_phasor == 0:
        raise MeasureError("the source has no tone at its frequency")
    delivered = abs(resistor_phasor) ** 2 / (2 * resistor_ohms)
    available = abs(source_phasor) ** 2 / (8 * source_ohms)
    if delivered == 0:
        raise MeasureError("no power at all reaches the resistor, so the leakage has no "
                           "level in dB")
    return 10 * math.log10(delivered / available)


def disagreements(first: dict, second: dict, tolerances: dict) -> list:
    """Return the figures on which two runs differ by more than their tolerance.

    TOLERANCES maps each figure's name to the largest difference that it may show.
    """
    for name in tolerances:
        for run, figures in (("first", first), ("second", second)):
            if name not in figures:
                raise MeasureError(f"the {run} run has no figure {name}")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise MeasureError(f"the {run} run's {name} reads {value!r}, which is no number")
    return [name for name, tolerance in tolerances.items()
            if abs(first[name] - second[name]) > tolerance]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Capacitance balance of net pairs in a cell.")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", nargs=3, action="append", default=[],
                        metavar=("FIGURE", "NET", "NET"))
    parser.add_argument("--total", action="append", default=[], metavar="NET",
                        help="also print the net's total capacitance as NET_fF")
    args = parser.parse_args(argv)

    try:
        if not args.pair and not args.total:
            raise MeasureError("nothing to measure: give --pair or --total")
        if args.netlist is None:
            raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {args.netlist}: {error}") from error
        totals = net_capacitance(text, args.cell)
        for figure, first, second in args.pair:
            print(f"{figure}_balance_pct = {balance_pct(totals, first, second):.4g}")
        for net in args.total:
            print(f"{net}_fF = {total_ff(totals, net):.4g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
