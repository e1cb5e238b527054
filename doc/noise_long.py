"""Long form of the noise bench"""

# Runs outside CI, at one corner, in the demanding mode. It holds a fixed
# record, by default just long enough for a 60 to 80 MHz reading with the
# spread of the short form's first record, reads the band in sub-bands and
# fits a line through its bins to show it flat, and reads the figure again
# with rbp in the base lead, for information.
#
#   python3 doc/noise_long.py --header HEADER --corner tt --dir build/noise_long [--seeds N]

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wesmi import conv, noise_check, noise_figure, stimulus  # noqa: E402

# The narrow band and the sub-bands of the flatness reading
NARROW_HZ = (60e6, 80e6)
SUB_BANDS = 6

# Seeds for the narrow reading at the short form's first spread, and for the
# figure with rbp in the base lead
RBP_SEEDS = 8


def narrow_seeds() -> int:
    """Return the seeds that give the narrow band the T B of the short form's first record."""
    width = NARROW_HZ[1] - NARROW_HZ[0]
    return math.ceil(noise_figure.FIRST_TB / (noise_figure.RUN_RECORD * width) - 1e-9)


def band_reading(mode, seeds: int, ohms: float, low: float, high: float) -> dict:
    """Return the figure and spread over LOW to HIGH from the first SEEDS seeds."""
    frequencies = noise_figure.band_frequencies()
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    densities = [mode.densities[number][1] for number in range(seeds)]
    record = sum(mode.densities[number][2] for number in range(seeds))
    factors = noise_figure.noise_factors(numpy.mean(densities, axis=0)[inside],
                                         mode.gain[inside], ohms)
    return {"low_hz": low, "high_hz": high, "figure_db": noise_figure.figure_db(factors),
            "spread_db": noise_check.spread_db(record, high - low),
            "tb": record * (high - low)}


def slope(mode, seeds: int, ohms: float) -> dict:
    """Fit a straight line to the bins' figures, and return its change over the band and
    that change's standard error."""
    frequencies = noise_figure.band_frequencies()
    densities = numpy.array([mode.densities[number][1] for number in range(seeds)])
    factors = noise_figure.noise_factors(numpy.mean(densities, axis=0), mode.gain, ohms)
    decibels = 10 * numpy.log10(factors)
    fit, covariance = numpy.polyfit(frequencies, decibels, 1, cov=True)
    width = noise_figure.band_width()
    return {"change_db": float(fit[0] * width),
            "error_db": float(math.sqrt(covariance[0, 0]) * width)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/mixer.spice"))
    parser.add_argument("--bench", type=Path, default=Path("build/benches/noise.sp"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/mixer.limits.toml"))
    parser.add_argument("--dir", type=Path, default=Path("build/noise_long"))
    parser.add_argument("--seeds", type=int, default=narrow_seeds(),
                        help="seeds of the long record, at least enough for the narrow band")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    report = lambda line: print(line, flush=True)

    options = argparse.Namespace(
        cell="mixer", bench=args.bench, netlist=args.netlist, header=args.header, dir=args.dir,
        input="vrf", source_resistor="rrf", output=["if_p", "if_n"], lo=["vlop", "vlon"],
        lo_bases=["lo_base_p", "lo_base_n"], mode_source="vmode", limits=args.limits,
        jobs=args.jobs)
    setup = noise_check.read_setup(options)
    options.source_ohms = noise_figure.source_ohms(args.bench.read_text(), "rrf")
    step = stimulus.time_step(noise_figure.POINTS_PER_PERIOD)
    body = noise_figure.mode_body(setup.body, "vmode", conv.MODES["demanding"])
    limit = noise_figure.limit_of(args.limits, "demanding")

    # Run the long record as the bench places every source
    seeds = args.seeds
    if seeds < narrow_seeds():
        parser.error(f"--seeds must be {narrow_seeds()} or more for the 60 to 80 MHz reading")
    placed = noise_figure.Mode("demanding", setup, body, args.dir / "demanding", limit)
    noise_figure.prepare(placed, options, step, report)
    noise_figure.run_seeds(placed, seeds, step, args.jobs, report)

    # Run the figure with rbp in the base lead
    moved = noise_figure.Mode("demanding", setup, body, args.dir / "rbp_at_base", limit)
    noise_figure.prepare(moved, options, step, report, rbp_at_base=True)
    noise_figure.run_seeds(moved, RBP_SEEDS, step, args.jobs, report)

    # Read the band, its sub-bands and the narrow band
    ohms = options.source_ohms
    low, high = noise_figure.BAND_HZ
    edges = numpy.linspace(low, high, SUB_BANDS + 1)
    bin_width = noise_figure.SEGMENT ** -1
    results = {
        "corner": args.corner, "seeds": seeds, "band": band_reading(placed, seeds, ohms, low, high),
        "sub_bands": [band_reading(placed, seeds, ohms, start + (bin_width if index else 0), stop)
                      for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:]))],
        "slope": slope(placed, seeds, ohms),
        "narrow": band_reading(placed, seeds, ohms, *NARROW_HZ),
        "first_record": band_reading(placed, noise_figure.first_seeds(), ohms, low, high),
        "rbp_at_base": band_reading(moved, RBP_SEEDS, ohms, low, high),
        "rbp_as_placed": band_reading(placed, RBP_SEEDS, ohms, low, high)}
    (args.dir / "long.json").write_text(json.dumps(results, indent=1) + "\n")

    for key in ("band", "narrow", "first_record", "rbp_as_placed", "rbp_at_base"):
        entry = results[key]
        print(f"{key}: {entry['figure_db']:.3f} dB over {entry['low_hz'] / 1e6:.0f} to "
              f"{entry['high_hz'] / 1e6:.0f} MHz, T B {entry['tb']:.0f}, spread "
              f"{entry['spread_db']:.3f} dB")
    for entry in results["sub_bands"]:
        print(f"sub-band {entry['low_hz'] / 1e6:.0f} to {entry['high_hz'] / 1e6:.0f} MHz: "
              f"{entry['figure_db']:.3f} dB, spread {entry['spread_db']:.3f} dB")
    print(f"straight-line change over the band: {results['slope']['change_db']:+.3f} dB, "
          f"standard error {results['slope']['error_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
