"""Static noise check report"""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast", "cold")
STATES = ("peak", "balanced")
KINDS = {"ic": "collector shot", "ib": "base shot", "rb": "rbx thermal", "rbi": "rbi thermal",
         "re": "re thermal", "rbp": "rbp thermal across re", "thermal": "resistor thermal",
         "channel": "MOS channel", "parasitic": "parasitic resistor thermal"}

INTRODUCTION = """\
Static noise check
==================

This page is written by `doc/noise_report.py` from the `noise_check` bench's
records of one `signoff` run. Do not edit it by hand; run the script again.

The `noise_check` bench accepts the random noise sources that `wesmi.noise`
puts into the mixer. It holds the LO at two static states, runs `.noise` on
the plain netlist and a transient on the injected one, and compares the IF
output noise over 20 MHz to 1 GHz. The first state holds the quad bases apart
by the running 0 dBm LO's peak difference, measured at each corner, with a DC
current between them. The second holds them together, so that all four quad
devices conduct. The bench then compares each generator that gives 5 % or
more of the output noise on its own, through an `.ac` transfer from its
injected source, against the same generator in `.noise`.

Parallel halves of one device, such as XQ5A and XQ5B, form one generator in
that comparison, and the tables name each pair by its first half.
"""


def table(header, rows) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header, *rows]):
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path,
                        help="the run's noise_check folder, holding one folder a corner")
    parser.add_argument("--run", required=True, help="the run that made the records, for the page")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent / "noise_check.rst")
    args = parser.parse_args(argv)

    records = {}
    for corner in CORNERS:
        path = args.folder / corner / "noise_check.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            print(f"noise_report: cannot read {path}: {error}", file=sys.stderr)
            return 1
        print(f"noise_report: read {path}")

    lines = [INTRODUCTION, "Results", "-------", "",
             f"The figures come from {args.run}. Each state pools two runs of 0.5 us "
             "with distinct fixed seeds, a T B of 980 and a spread of 0.14 dB.", ""]
    rows = []
    for corner, record in records.items():
        rows.append([corner, f"{record['lo_peak_v']:.4f} V", f"{record['error_db']:+.3f} dB",
                     f"{record['error_balanced_db']:+.3f} dB",
                     f"{record['generator_error_db']:+.4f} dB ({record['generator_error_of']})",
                     f"{record['cpu_s']:.0f} s"])
    lines += table(["Corner", "LO peak between the bases", "error_db", "error_balanced_db",
                    "generator_error_db", "CPU time"], rows)

    lines += ["The limit of each of the three rows is -0.5 to +0.5 dB.", "",
              "Share of rbp", "------------", "",
              "ngspice 45 puts the thermal noise of the parasitic base resistance rbp "
              "across the emitter resistance, and the injector follows it so that the "
              "check compares like with like. The table gives that generator's share of "
              "the output noise over the band, which is a known pessimism of the "
              "reference. Generators without a source are the rest of the .noise "
              "generators, such as MOS gate noise and flicker noise.", ""]
    rows = []
    for corner, record in records.items():
        rows.append([corner] + [f"{100 * record['kinds'][state].get('rbp', 0.0):.1f} %"
                                for state in STATES]
                    + [f"{100 * record['left_out'][state]:.3f} %" for state in STATES])
    lines += table(["Corner", "rbp at the peak", "rbp at zero LO", "Without a source, peak",
                    "Without a source, zero LO"], rows)

    lines += ["Generators by kind", "------------------", ""]
    kinds = sorted({kind for record in records.values() for state in STATES
                    for kind in record["kinds"][state]})
    for state in STATES:
        rows = [[KINDS.get(kind, kind)] + [f"{100 * records[corner]['kinds'][state].get(kind, 0):.1f} %"
                                            for corner in CORNERS] for kind in kinds]
        lines += [f"{'LO at its peak' if state == 'peak' else 'Zero differential LO'}:", ""]
        lines += table(["Kind", *CORNERS], rows)

    lines += ["Largest generators", "------------------", "",
              "Each table gives the twenty generators with the largest share at one corner "
              "and state, the injected source's contribution against .noise, and the "
              "error. Only those with 5 % or more count toward generator_error_db.", ""]
    for corner, record in records.items():
        for state in STATES:
            rows = [[row["generator"], f"{100 * row['share']:.2f} %",
                     f"{row['noise_v2'] * 1e12:.4g}", f"{row['injected_v2'] * 1e12:.4g}",
                     f"{row['error_db']:+.4f} dB"]
                    for row in record["comparisons"][state]]
            name = "LO at its peak" if state == "peak" else "zero differential LO"
            lines += [f"{corner}, {name}:", ""]
            lines += table(["Generator", "Share", ".noise (uV^2)", "Injected (uV^2)", "Error"],
                           rows)
    args.out.write_text("\n".join(lines))
    print(f"noise_report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
