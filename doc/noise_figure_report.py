"""Noise figure report"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wesmi import noise_figure  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
MODES = ("demanding", "relaxed")
STATES = {"peak": "LO at its peak", "balanced": "zero differential LO"}
KINDS = {"ic": "collector shot", "ib": "base shot", "rb": "rbx thermal", "rbi": "rbi thermal",
         "re": "re thermal", "rbp": "rbp thermal across re", "thermal": "resistor thermal",
         "channel": "MOS channel", "parasitic": "parasitic resistor thermal"}
CONTRIBUTORS = 6

INTRODUCTION = """\
SSB noise figure
================

This page is written by `doc/noise_figure_report.py` from the `noise` and
`noise_check` benches' records of one `signoff` run, and from the long form's
record. Do not edit it by hand. Run the script again.

How the bench works
-------------------

The `noise` bench reads the SSB noise figure of the running mixer in both
modes. The LO runs at 2.33 GHz and 0 dBm, and the RF port sees the 50 ohm
source held at 290 K. The only noise in the transient comes from the random
sources that `wesmi.noise` adds to the netlist, the sources that the
`noise_check` bench accepts against `.noise`. The collector and base shot
noise of each npn13G2 follows its quasi-static current, read from a 25-point
table of sqrt(2 q I) against its base-emitter voltage. The table spans the
device's swing in a noiseless run of the same bench, with 30 mV more on each
side.

For each mode the bench runs one noiseless multi-tone transient, with one RF
tone at LO + f for each IF bin f from 20 to 440 MHz in 10 MHz steps. Its
coherent DFT gives each bin's signal-sideband transfer. Seeded transients of
0.25 us each then give the output noise density by Welch's method, with
0.1 us Hann segments. Each bin's noise factor is its output density over the
source's own through the signal sideband, 4 k 290 K 50 ohm |H|^2, and the
figure is the mean factor over the band, in dB.

The record starts with two seeds, a T B of 210 and a spread of 0.30 dB. While
a figure lies within four spreads of its limit, the bench doubles that mode's
record, up to a T B of 840 in the short form that CI runs and 3360 in the long
form. A figure still that close at the cap is printed with a note. Each seed
runs in its own folder with one ngspice thread. The random sources step every
8.58 ps, one LO period over 50, and ngspice cuts its time step after each step
of a source, so a noise run takes about five points in each sample time.

Each mode's record is kept under `build/noise_record/`, keyed by the netlist's
checksum, the corner and the seeds, for the `model` bench.
"""


def table(header, rows) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def read(path: Path) -> dict:
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise_figure_report: cannot read {path}: {error}")
    print(f"noise_figure_report: read {path}")
    return found


def conv_figure(path: Path, name: str) -> float:
    """Return a figure that a conv run printed in its log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SystemExit(f"noise_figure_report: cannot read {path}: {error}")
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"noise_figure_report: {path} prints no {name}")
    return float(match.group(1))


def values_figure(path: Path, row: str, corner: str) -> float:
    """Return a row's value at a corner from a run's values.csv."""
    try:
        lines = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        raise SystemExit(f"noise_figure_report: cannot read {path}: {error}")
    found = [line for line in lines if line["row"] == row and line["where"] == corner]
    if len(found) != 1:
        raise SystemExit(f"noise_figure_report: {path} holds {len(found)} values of {row} at "
                         f"{corner}")
    return float(found[0]["value"])


def contributors(record: dict, state: str) -> list:
    """Return the largest generators of a static state, by their share of the output noise."""
    rows = sorted(record["comparisons"][state], key=lambda row: -row["share"])
    return rows[:CONTRIBUTORS]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path,
                        help="the run's spec folder, holding noise/ and noise_check/")
    parser.add_argument("--run", required=True, help="the run that made the records")
    parser.add_argument("--long", type=Path, help="the long form's long.json")
    parser.add_argument("--long-run", help="the command and date of the long form")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent / "noise.rst")
    args = parser.parse_args(argv)

    noise = {corner: read(args.folder / "noise" / corner / "noise.json") for corner in CORNERS}
    check = {corner: read(args.folder / "noise_check" / corner / "noise_check.json")
             for corner in CORNERS}

    # Figures
    lines = [INTRODUCTION, "Results", "-------", "",
             f"The figures come from {args.run}, on the schematic.", ""]
    rows = []
    for corner in CORNERS:
        for mode in MODES:
            entry = noise[corner]["modes"][mode]
            note = " (close at the cap)" if entry["close"] else ""
            rows.append([corner, mode, f"{entry['figure_db']:.2f} dB{note}",
                         f"{entry['spread_db']:.2f} dB", f"{entry['tb']:.0f}",
                         f"{entry['limit_db'] - entry['figure_db']:.2f} dB",
                         f"{entry['gain_db'][5]:.2f} dB"])
    lines += table(["Corner", "Mode", "Noise figure", "Spread", "T B", "Margin",
                    "Signal-sideband gain at 70 MHz"], rows)
    lines += ["The limits are 15 dB in the demanding mode and 28.8 dB in the relaxed "
              "mode. The gain column is the voltage gain from the source's open-circuit "
              "voltage to the differential IF output, read from the multi-tone run.", ""]
    # Transfer against the conv bench
    rows = []
    for corner in CORNERS:
        load = conv_figure(args.folder / "conv" / corner / "run.log", "load_ohm")
        gain = values_figure(args.folder / "values.csv", "gain_demanding", corner)
        transfer = noise[corner]["modes"]["demanding"]["gain_db"][5]
        rows.append([corner, f"{transfer:.3f} dB", f"{load:.1f} ohm",
                     f"{transfer + 10 * math.log10(100 / load):.3f} dB", f"{gain:.3f} dB"])
    lines += ["The multi-tone run's transfer at 70 MHz gives the power gain into the two "
              "loads as |H|^2 times 100 ohm over one load's resistance. The table holds it "
              "against the `conv` bench's `gain_demanding_db` of the same run, a second "
              "simulation of the same gain.", ""]
    lines += table(["Corner", "Transfer at 70 MHz", "Load", "Power gain from the transfer",
                    "`conv` bench"], rows)
    rows = [[corner, f"{noise[corner]['cpu_s']:.0f} s",
             " and ".join(f"{noise[corner]['modes'][mode]['seeds']}"
                          for mode in MODES)] for corner in CORNERS]
    lines += ["CPU time", "--------", "",
              "Each corner's run, both modes together, took this much CPU time. The seeds "
              "column gives the demanding and relaxed records' lengths.", ""]
    lines += table(["Corner", "CPU time", "Seeds"], rows)

    # Static contributors
    lines += ["Largest contributors", "--------------------", "",
              "The static check's `.noise` runs rank the generators at two LO states. "
              "The tables give the largest at each corner as shares of the IF output "
              "noise over 20 MHz to 1 GHz, in the demanding mode. Parallel halves of one "
              "device form one generator, named by its first half. Rrf is the 50 ohm "
              "source.", ""]
    for corner in CORNERS:
        for state, title in STATES.items():
            rows = [[row["generator"], f"{100 * row['share']:.1f} %"]
                    for row in contributors(check[corner], state)]
            lines += [f"{corner}, {title}:", ""]
            lines += table(["Generator", "Share"], rows)
        kinds = check[corner]["kinds"]
        rows = [[KINDS.get(kind, kind), f"{100 * kinds['peak'][kind]:.1f} %",
                 f"{100 * kinds['balanced'][kind]:.1f} %"]
                for kind in sorted(kinds["balanced"], key=lambda kind: -kinds["balanced"][kind])]
        lines += [f"{corner}, shares by kind:", ""]
        lines += table(["Kind", "Peak", "Zero differential LO"], rows)

    lines += ["Known limits", "------------", "",
              "A table's straight lines between knots read the shot noise of a swinging "
              "device a little high. In `tests/test_noise_figure_hand.py` a hard-switched pair "
              "reads its shot density 0.17 dB over 2 q times its mean current over all bins, "
              "with knots about 21 mV apart, against 18 mV over the quad's swing in the "
              "mixer at tt. The error makes the figure pessimistic. The resistances' noise is sized "
              "at the operating point and does not follow the LO.", ""]

    # Limiting generators
    kinds = check["slow"]["kinds"]
    quad = sum(kinds["balanced"].get(kind, 0.0) for kind in ("rbi", "rb", "rbp", "re"))
    lines += ["What limits the demanding figure", "--------------------------------", "",
              "The running mixer passes through both static states in each LO period. At "
              "zero differential LO, at slow, the npn13G2 collector shot noise gives "
              f"{100 * kinds['balanced']['ic']:.0f} % of the output noise and the base and "
              f"emitter resistances {100 * quad:.0f} %, nearly all of it in the quad. At the "
              f"LO's peak the resistors give {100 * kinds['peak']['thermal']:.0f} %, mostly R3, "
              "R2, the loads and the source, and the npn13G2 generators the rest. The "
              "demanding figure is therefore set by the quad's own noise around each LO "
              "crossing and by the input stage and loads in between. The static shares do not "
              "say how the running figure splits between the two, since no transient here "
              "switches off one generator at a time.", ""]

    # Long form
    if args.long:
        long = read(args.long)
        band, narrow = long["band"], long["narrow"]
        lines += ["Long form", "---------", "",
                  f"The long form ran at {long['corner']} in the demanding mode, "
                  f"{args.long_run}. It pooled {long['seeds']} seeds, which give the 60 to "
                  "80 MHz reading at least the T B of the short form's first record.", ""]
        rows = [[f"{entry['low_hz'] / 1e6:.0f} to {entry['high_hz'] / 1e6:.0f} MHz",
                 f"{entry['figure_db']:.3f} dB", f"{entry['spread_db']:.3f} dB",
                 f"{entry['tb']:.0f}"]
                for entry in [band, narrow, long["first_record"], *long["sub_bands"]]]
        rows[2][0] += ", first two seeds"
        lines += table(["Band", "Noise figure", "Spread", "T B"], rows)
        slope = long["slope"]
        lines += [f"A straight line through the bins' figures changes by "
                  f"{slope['change_db']:+.3f} dB over the band, with a standard error of "
                  f"{slope['error_db']:.3f} dB. The 60 to 80 MHz reading differs from the "
                  f"band's by {narrow['figure_db'] - band['figure_db']:+.3f} dB, against "
                  f"its own spread of {narrow['spread_db']:.3f} dB.", ""]
        scatter = statistics.stdev(entry["figure_db"] for entry in long["sub_bands"])
        bound = abs(slope["change_db"]) + 2 * slope["error_db"]
        if bound <= 0.2:
            verdict = (f"The band is therefore flat within 0.2 dB at two standard errors, "
                       f"{bound:.3f} dB.")
        else:
            verdict = (f"The record shows no change across the band beyond its spread, but at "
                       f"two standard errors it bounds the change only to {bound:.2f} dB, not "
                       "to 0.2 dB. A bound of 0.2 dB would take a record about "
                       f"{(bound / 0.2) ** 2:.0f} times as long.")
        lines += [f"The six sub-bands scatter by {scatter:.3f} dB about their mean, against "
                  f"their own spread of about {long['sub_bands'][1]['spread_db']:.2f} dB. "
                  + verdict, ""]
        moved, placed = long["rbp_at_base"], long["rbp_as_placed"]
        lines += [f"With rbp's thermal noise in the base lead, where the prototype put it, "
                  f"the first {round(moved['tb'] / noise_figure.record_tb(1))} seeds read {moved['figure_db']:.3f} dB, against {placed['figure_db']:.3f} "
                  f"dB for the same seeds with ngspice's placement across re. This figure is "
                  "printed for information. No `.noise` run checks it, and the rows are "
                  "read with ngspice's placement.", ""]

    args.out.write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"noise_figure_report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
