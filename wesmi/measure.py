"""Measurements on extracted netlists"""

import argparse
import os
import re
import sys
from pathlib import Path

from wesmi.soa import SoaError, cell_body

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
    except SoaError as error:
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
