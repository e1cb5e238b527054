"""Conversion-gain bench figures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from wesmi.measure import (GRID_HZ, MeasureError, conversion, conversion_gain_db,
                           input_impedance, phasor, reflection, resample, return_loss_db)
from wesmi.stimulus import (IF_HZ, LO_DBM, LO_HZ, LO_SOURCE_OHMS, POINTS_PER_PERIOD, RF_HZ,
                            SOURCE_OHMS, lo_period, lo_tokens, open_circuit_amplitude,
                            time_step)

RF_DBM = -30.0

# Settling and window, counted in LO periods. 233 periods are 100 ns, one
# period of the 10 MHz grid, so every tone of the bench is coherent. A test
# holds the figures within 0.001 dB with the settling doubled.
SETTLE_PERIODS = 12
WINDOW_PERIODS = 233

MODES = {"demanding": 1.2, "relaxed": 0.0}

# Benches of the conv testbench: name -> (what the deck measures, its post,
# whether the RF source runs). The leak bench holds the RF source at zero.
BENCHES = {"conv": ("Conversion gain and RF input match", "wesmi.conv", True),
           "leak": ("LO-to-RF leakage", "wesmi.leak", False)}

WAVES = "conv_waves.txt"
COLUMNS = ("time", "v(if_p)", "v(if_n)", "v(rf_source)", "v(rf)", "v(lo_source_p)",
           "v(lo_source_n)")

# Least current of the load replica at the operating point, in mA. The
# replica's resistance is its DC voltage over this current, so a dead
# operating point gives no resistance. The relaxed mode carries least, 0.607 mA
# at the slow and cold corners and 85 C, against 0.62 to 0.64 mA elsewhere and
# 1.40 to 1.60 mA in the demanding mode with mismatch (signoff sim
# signoff/mixer.toml conv_relaxed and conv --schematic, 22 December 2026). The
# floor is a third of the least.
REPLICA_FLOOR_MA = 0.2

# Largest relative error of the RF source's amplitude as read from the window.
# Linear interpolation between ngspice's points reads a 2.4 GHz tone about
# 0.05 % low at 100 points an LO period and about 0.2 % low at 50.
SOURCE_TOLERANCE = 0.005


def deck_values(mode: str, points: int = POINTS_PER_PERIOD, settle: int = SETTLE_PERIODS,
                bench: str = "conv") -> dict:
    """Return the tokens that the conv testbench takes for MODE and BENCH.

    POINTS and SETTLE differ from the bench's own only in the step and settling tests.
    """
    if mode not in MODES:
        raise ValueError(f"no mode {mode}; the modes are {', '.join(MODES)}")
    if bench not in BENCHES:
        raise ValueError(f"no bench {bench} on the conv testbench; the benches are "
                         f"{', '.join(BENCHES)}")
    measures, post, rf_on = BENCHES[bench]
    if rf_on:
        purpose = (f"{measures} in the {mode} mode. RF at {RF_HZ / 1e9:g} GHz and {RF_DBM:g} dBm "
                   f"from a {SOURCE_OHMS:g} ohm source,")
    else:
        purpose = f"{measures} in the {mode} mode, the {SOURCE_OHMS:g} ohm RF source at zero."
    amplitude = open_circuit_amplitude(RF_DBM, SOURCE_OHMS) if rf_on else 0.0
    period = lo_period()
    return {"mode": mode, "mode_level": f"{MODES[mode]:g}", **lo_tokens(),
            "purpose": purpose, "post": post,
            "settle_periods": str(settle), "window_periods": str(WINDOW_PERIODS),
            "rf_hz": f"{RF_HZ:.10g}",
            "rf_amplitude": f"{amplitude:.10g}",
            "rf_ohms": f"{SOURCE_OHMS:g}",
            "conv_step": f"{time_step(points):.10g}",
            "conv_start": f"{(settle - 1) * period:.10g}",
            "conv_stop": f"{(settle + WINDOW_PERIODS) * period:.10g}"}


def read_waves(path: Path) -> dict:
    """Return the columns of the deck's wrdata file by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise MeasureError(f"{path} has the columns {' '.join(names)}, not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not a row of numbers") from error
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path} line {number} has {len(row)} values, not {len(COLUMNS)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def read_logged(text: str, name: str) -> float:
    """Return the one value that the deck's log prints as NAME."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name} reads '{found[0]}', which is no number") from error


def read_load(text: str) -> float:
    """Return the replica load's resistance that the deck's log prints, over a live replica."""
    ohms = read_logged(text, "load_ohm")
    if not ohms > 0 or math.isinf(ohms):
        raise MeasureError(f"load_ohm reads {ohms}, which is no resistance")
    read_replica_current(text)
    return ohms


def read_replica_current(text: str) -> float:
    """Return the load replica's current in mA that the deck's log prints, refusing a dead one."""
    current = read_logged(text, "replica_current_ma")
    if not math.isfinite(current):
        raise MeasureError(f"replica_current_ma reads {current}, which is no finite current")
    if current < REPLICA_FLOOR_MA:
        raise MeasureError(f"the load replica carries {current:.4g} mA at the operating point, "
                           f"under the floor of {REPLICA_FLOOR_MA:g} mA, so the operating point "
                           "is dead and the run's figures mean nothing")
    return current


def window(waves: dict, points: int = POINTS_PER_PERIOD, settle: int = SETTLE_PERIODS) -> tuple:
    """Resample every column of a run onto the window's exact grid, and return its times."""
    count = WINDOW_PERIODS * points
    start = settle * lo_period()
    step = time_step(points)
    found = {}
    for name in COLUMNS[1:]:
        times, found[name] = resample(waves["time"], waves[name], start, step, count)
    return times, found


def rf_source(times, columns: dict) -> complex:
    """Return the RF source's phasor, after a check that the deck made the bench's level."""
    source = phasor(times, columns["v(rf_source)"], RF_HZ)
    amplitude = open_circuit_amplitude(RF_DBM, SOURCE_OHMS)
    if abs(abs(source) / amplitude - 1) > SOURCE_TOLERANCE:
        raise MeasureError(f"the RF source reads {abs(source):.5g} V, not the bench's "
                           f"{amplitude:.5g} V")
    return source


def port_figures(times, columns: dict) -> dict:
    """Return S11 in dB and degrees and the port impedance at the RF, with the LO running.

    The port's current is the source resistor's voltage over its resistance.
    """
    source = rf_source(times, columns)
    port = phasor(times, columns["v(rf)"], RF_HZ)
    impedance = input_impedance(source, port, SOURCE_OHMS)
    return {"s11_db": return_loss_db(impedance, SOURCE_OHMS),
            "s11_deg": math.degrees(np.angle(reflection(impedance, SOURCE_OHMS))),
            "rin_ohm": impedance.real, "xin_ohm": impedance.imag}


def port(waves: dict, points: int = POINTS_PER_PERIOD, settle: int = SETTLE_PERIODS) -> dict:
    """Return the port figures of a run alone, for a deck whose IF carries no conversion."""
    return port_figures(*window(waves, points, settle))


def measure(waves: dict, load_ohms: float, points: int = POINTS_PER_PERIOD,
            settle: int = SETTLE_PERIODS) -> dict:
    """Return the gain in dB, the conversion phase and the port figures of a run."""
    times, columns = window(waves, points, settle)

    # Read each tone
    if_phasor = phasor(times, columns["v(if_p)"] - columns["v(if_n)"], IF_HZ)
    source = rf_source(times, columns)
    lo = phasor(times, columns["v(lo_source_p)"] - columns["v(lo_source_n)"], LO_HZ)

    # Use the bench's own RF level, since linear interpolation reads the 2.4 GHz
    # tone slightly low
    exact = open_circuit_amplitude(RF_DBM, SOURCE_OHMS) * np.exp(1j * np.angle(source))

    ratio = conversion(if_phasor, exact, lo)
    return {"gain_db": conversion_gain_db(ratio, load_ohms, SOURCE_OHMS),
            "phase_deg": math.degrees(np.angle(ratio)), **port_figures(times, columns)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Report the conversion gain of a conv run.")
    parser.add_argument("--mode", choices=tuple(MODES), required=True)
    parser.add_argument("--folder", type=Path, help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        try:
            log = (folder / "run.log").read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the deck's log: {error}") from error
        load = read_load(log)
        print(f"conv: {args.mode} mode, load {load:.5g} ohm, window {WINDOW_PERIODS} LO periods "
              f"after {SETTLE_PERIODS}, {GRID_HZ / 1e6:g} MHz grid", flush=True)
        figures = measure(read_waves(folder / WAVES), load)
    except MeasureError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1

    # Name S11 of the demanding mode as the s11 row reads it, and the relaxed mode's apart
    s11 = "s11" if args.mode == "demanding" else "s11_relaxed"
    print(f"gain_{args.mode}_db = {figures['gain_db']:.5g}")
    print(f"rin_{args.mode}_ohm = {figures['rin_ohm']:.5g}")
    print(f"xin_{args.mode}_ohm = {figures['xin_ohm']:.5g}")
    print(f"phase_{args.mode}_deg = {figures['phase_deg']:.4g}")
    print(f"{s11}_db = {figures['s11_db']:.5g}")
    print(f"{s11}_deg = {figures['s11_deg']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
