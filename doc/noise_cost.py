"""Static noise check cost against parasitic resistors"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from wesmi import noise

ROOT = Path(__file__).resolve().parent.parent
TERMINALS = {"npn13g2": (0, 1, 2), "rppd": (0, 1)}


def with_parasitics(text: str, cell: str, count: int) -> str:
    """Return the netlist with COUNT 1 ohm resistors in series with its device terminals.

    An extracted netlist splits each net into pieces joined by resistors, and
    this stands in for it: every resistor adds a node and a noise source. The
    resistors go one to a terminal in turn, and a terminal takes a second one
    only when every terminal has one.
    """
    netlist = noise.read_cell(text, cell)
    words = {element.name: list(element.words) for element in netlist.elements}
    slots = [(element.name, index) for element in netlist.elements
             for index in TERMINALS.get(element.kind, ())]
    pieces = []
    for added in range(count):
        name, index = slots[added % len(slots)]
        net = words[name][1 + index]
        piece = f"piece{added}"
        pieces.append(f"Rpiece{added} {net} {piece} 1")
        words[name][1 + index] = piece
    lines = [f".subckt {cell} {' '.join(netlist.ports)}", *pieces,
             *(" ".join(words[element.name]) for element in netlist.elements), f".ends {cell}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--counts", default="0,40,80,120")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    text = (ROOT / "build" / "netlist" / "mixer.spice").read_text()
    results = {}
    for count in (int(value) for value in args.counts.split(",")):
        folder = args.dir / f"parasitics_{count}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "mixer.spice"
        netlist.write_text(with_parasitics(text, "mixer", count))
        print(f"noise_cost: static check with {count} parasitic resistors", flush=True)
        run = subprocess.run(
            [sys.executable, "-m", "wesmi.noise_check", "--cell", "mixer",
             "--bench", str(ROOT / "build" / "benches" / "noise_check.sp"),
             "--netlist", str(netlist), "--header", str(args.header), "--dir", str(folder / "run"),
             "--input", "vrf", "--output", "if_p,if_n", "--lo", "vlop,vlon",
             "--lo-bases", "lo_base_p,lo_base_n", "--jobs", str(args.jobs)],
            cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            print(run.stdout[-2000:], run.stderr[-2000:])
            return 1
        record = json.loads((folder / "run" / "noise_check.json").read_text())
        results[count] = {"cpu_s": record["cpu_s"], "error_db": record["error_db"],
                          "error_balanced_db": record["error_balanced_db"]}
        print(f"noise_cost: {count} resistors, {record['cpu_s']:.1f} CPU-seconds", flush=True)
    print(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
