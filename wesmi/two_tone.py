"""Two-tone bench figures"""

import argparse
import os
import sys
from pathlib import Path

from wesmi import conv
from wesmi.measure import MeasureError, iip2_dbm, iip3_fit, phasor, power_db
from wesmi.stimulus import (LO_HZ, POINTS_PER_PERIOD, SOURCE_OHMS, TONE_CREST_PERIODS,
                            TONE_LEVELS_DBM, TONES_HZ, UPPER_TONE_DBM, open_circuit_amplitude,
                            tone_amplitude, tone_sources)

# IF of each tone, and of the products that the benches read. The LO sits
# below both tones, so each product keeps its RF order at the IF.
FUNDAMENTALS_HZ = tuple(tone - LO_HZ for tone in TONES_HZ)
IM3_HZ = (2 * FUNDAMENTALS_HZ[0] - FUNDAMENTALS_HZ[1], 2 * FUNDAMENTALS_HZ[1] - FUNDAMENTALS_HZ[0])
IM2_HZ = TONES_HZ[1] - TONES_HZ[0]

# Levels of each bench, in dBm a tone. The iip2 bench runs the upper level
# alone, where its product stands furthest above the simulator's floor.
LEVELS = {"iip3": TONE_LEVELS_DBM, "iip2": (UPPER_TONE_DBM,)}

# Points in each LO period of each bench. The IM3 products lie near 58 dB
# below the tones at the lower level, and at 50 points the slope at the cold
# corner read 3.32 against 3.23 at 100 and 3.24 at 200, so the iip3 bench
# takes 100. The IM2 product stands higher, and the iip2 bench holds at 50.
POINTS = {"iip3": 2 * POINTS_PER_PERIOD, "iip2": POINTS_PER_PERIOD}
WAVES = "two_tone_{}.txt"
PROBES = " ".join(conv.COLUMNS[1:])


def deck_values(mode: str, bench: str = "iip3", points: int = None,
                settle: int = conv.SETTLE_PERIODS) -> dict:
    """Return the tokens that the two-tone testbench takes for MODE and BENCH.

    POINTS and SETTLE differ from the bench's own only in the step tests.
    """
    if bench not in LEVELS:
        raise ValueError(f"no two-tone bench {bench}; the benches are {', '.join(LEVELS)}")
    points = points or POINTS[bench]
    timing = conv.deck_values(mode, points, settle)
    runs = []
    for number, dbm in enumerate(LEVELS[bench], start=1):
        runs += [f"* Level {number}, {dbm:g} dBm a tone",
                 f"alterparam tone = {tone_amplitude(dbm)}",
                 "reset",
                 f"tran {timing['conv_step']} {timing['conv_stop']} {timing['conv_start']} "
                 f"{timing['conv_step']}",
                 f"wrdata {WAVES.format(number)} {PROBES}"]
    return {**timing, **tone_sources(),
            "tone_levels": " and ".join(f"{dbm:g}" for dbm in LEVELS[bench]),
            "tone1_ghz": f"{TONES_HZ[0] / 1e9:g}", "tone2_ghz": f"{TONES_HZ[1] / 1e9:g}",
            "tone_crest_periods": str(TONE_CREST_PERIODS),
            "tone_runs": "\n".join(runs)}


def read_level(waves: dict, dbm: float, points: int, settle: int = conv.SETTLE_PERIODS) -> dict:
    """Return the IF phasor at every product of one level's window, by frequency in Hz."""
    times, window = conv.window(waves, points, settle)

    # Check that the deck made both tones at this level
    amplitude = open_circuit_amplitude(dbm, SOURCE_OHMS)
    for tone in TONES_HZ:
        found = abs(phasor(times, window["v(rf_source)"], tone))
        if abs(found / amplitude - 1) > conv.SOURCE_TOLERANCE:
            raise MeasureError(f"the {tone / 1e9:g} GHz tone reads {found:.5g} V, not the "
                               f"{amplitude:.5g} V of {dbm:g} dBm")
    output = window["v(if_p)"] - window["v(if_n)"]
    frequencies = (*FUNDAMENTALS_HZ, *IM3_HZ, IM2_HZ)
    return {frequency: phasor(times, output, frequency) for frequency in frequencies}


def iip3_figures(levels: list) -> dict:
    """Return IIP3 and IM3 slope from (dBm, phasors) of two levels, lesser and worst product.

    Each product is fitted with its own neighbouring tone: 60 MHz with 70 MHz
    and 90 MHz with 80 MHz.
    """
    products = []
    for fundamental, product in zip(FUNDAMENTALS_HZ, IM3_HZ):
        points = [(dbm, power_db(found[fundamental]), power_db(found[product]))
                  for dbm, found in levels]
        products.append((product, *iip3_fit(points)))
    least = min(products, key=lambda entry: entry[1])
    worst = max(products, key=lambda entry: abs(entry[2] - 3))
    return {"iip3_dbm": least[1], "im3_slope": worst[2],
            "products": {f"{product / 1e6:g}": {"iip3_dbm": iip3, "im3_slope": slope}
                         for product, iip3, slope in products}}


def iip2_figures(dbm: float, found: dict) -> dict:
    """Return IIP2 against the weaker of the two tones at the IF."""
    weaker = min(power_db(found[frequency]) for frequency in FUNDAMENTALS_HZ)
    return {"iip2_dbm": iip2_dbm(dbm, weaker, power_db(found[IM2_HZ]))}


def measure(folder: Path, bench: str, points: int = None,
            settle: int = conv.SETTLE_PERIODS) -> dict:
    """Read every level's window in FOLDER and return the bench's figures."""
    points = points or POINTS[bench]
    levels = [(dbm, read_level(conv.read_waves(Path(folder) / WAVES.format(number)), dbm,
                               points, settle))
              for number, dbm in enumerate(LEVELS[bench], start=1)]
    if bench == "iip3":
        return iip3_figures(levels)
    return iip2_figures(*levels[0])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Report IIP3 or IIP2 of a two-tone run.")
    parser.add_argument("--bench", choices=tuple(LEVELS), required=True)
    parser.add_argument("--mode", choices=tuple(conv.MODES), required=True)
    parser.add_argument("--folder", type=Path, help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))

    levels = " and ".join(f"{dbm:g}" for dbm in LEVELS[args.bench])
    print(f"{args.bench}: {args.mode} mode, {levels} dBm a tone, window {conv.WINDOW_PERIODS} "
          f"LO periods after {conv.SETTLE_PERIODS}, {POINTS[args.bench]} points a period",
          flush=True)
    try:
        figures = measure(folder, args.bench)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    if args.bench == "iip3":
        for product, entry in figures["products"].items():
            print(f"{args.bench}: IM3 at {product} MHz gives {entry['iip3_dbm']:.4g} dBm, "
                  f"slope {entry['im3_slope']:.4g}")
        print(f"iip3_{args.mode}_dbm = {figures['iip3_dbm']:.5g}")
        print(f"im3_slope_{args.mode} = {figures['im3_slope']:.5g}")
    else:
        print(f"iip2_dbm = {figures['iip2_dbm']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
