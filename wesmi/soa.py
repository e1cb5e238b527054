"""Safe operating area bench"""

import argparse
import itertools
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from wesmi import spice
from wesmi.spice import Bench, Cell, Device, Plot, Probe, read_raw, run_ngspice

# Judged pairs of each device kind
HBT_PAIRS = (("c", "e"),)
MOS_PAIRS = tuple(itertools.combinations(("d", "g", "s", "b"), 2))

# Quad forward bias, base over collector
FORWARD_PAIR = ("b", "c")

# The kit's npn13G2 model keeps its current gain up to 0.6 V of collector-base
# forward bias, the limit of the locked row quad_forward_bias_max
FORWARD_BIAS_LIMIT = 0.6

RAW_NAME = re.compile(r"^soa_\w+\.raw$")

# Keep soa's name for the readers' error, which its callers catch
SoaError = spice.SpiceError


@dataclass(frozen=True)
class Peak:
    value: float
    device: str
    pair: tuple
    analysis: str
    time: float

    def describe(self):
        first, second = self.pair
        return f"{self.device} {first} to {second} in {self.analysis} at {self.time:.6g} s"

    def record(self):
        return {"value": self.value, "device": self.device, "pair": "-".join(self.pair),
                "analysis": self.analysis, "time_s": self.time}


def pairs(device: Device) -> tuple:
    """Return the terminal pairs whose voltage is judged on DEVICE."""
    return HBT_PAIRS if device.is_hbt else MOS_PAIRS


# Netlist and bench reading

def read_cell(text: str, cell: str) -> Cell:
    """Collect the devices of subcircuit CELL, which must hold both groups of the figures."""
    result = spice.read_cell(text, cell)
    if not result.hbts:
        raise SoaError(f"cell {cell} holds no npn13G2, so vce_max_v would be empty")
    if not result.mos:
        raise SoaError(f"cell {cell} holds no sg13_lv_nmos or sg13_lv_pmos, "
                       "so mos_lv_max_v would be empty")
    return result


def read_bench(text: str, cell: Cell) -> Bench:
    """Read a bench deck whose raw files are named soa_*.raw."""
    return spice.read_bench(text, cell, RAW_NAME)


# Simulation

def compose(cell: Cell, bench: Bench, header: Path, netlist: Path) -> str:
    lines = [f"* Safe operating area bench of {cell.name}",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             *bench.body,
             ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Run:
    cell: Cell
    bench: Bench
    probe: Probe
    analyses: dict
    quad: tuple = ()


def forward_nets(text: str) -> tuple:
    """Split the value of --forward-bias into lowercase cell net names."""
    names = [name.strip().lower() for name in text.split(",")]
    if not any(names):
        raise SoaError("--forward-bias names no net")
    if "" in names:
        raise SoaError(f"--forward-bias '{text}' holds an empty net name")
    return tuple(dict.fromkeys(names))


def select_quad(cell: Cell, nets: tuple) -> tuple:
    """Return the npn13G2 devices whose collector lies on one of NETS.

    Extracted device names change from run to run, so the quad is found by its
    collector nets and never by instance name.
    """
    for net in nets:
        if net not in cell.nets:
            raise SoaError(f"--forward-bias net {net} is neither a port nor a net of cell "
                           f"{cell.name}")
        if not any(device.nets["c"] == net for device in cell.hbts):
            raise SoaError(f"--forward-bias net {net} of cell {cell.name} holds no npn13G2 "
                           "collector, so it names no quad device")
    return tuple(device for device in cell.hbts if device.nets["c"] in nets)


def forward_bias_within(value: float, limit: float = FORWARD_BIAS_LIMIT) -> bool:
    """Tell whether a collector-base forward bias stays at or below LIMIT."""
    return value <= limit


def simulate(netlist: Path, cell_name: str, bench_path: Path, header: Path, folder: Path,
             report=print, forward=None) -> Run:
    """Run the bench on the cell in FOLDER and read every soa_*.raw that it writes.

    FORWARD, when given, names the collector nets of the quad whose forward bias is judged.
    """
    cell, bench = spice.read_inputs(netlist, bench_path, lambda text: read_cell(text, cell_name),
                                    RAW_NAME, report, "soa")
    quad = ()
    if forward is not None:
        quad = select_quad(cell, forward)
        report(f"soa: quad of {len(quad)} npn13G2 on {', '.join(forward)}: "
               f"{' '.join(device.name for device in quad)}")

    folder = Path(folder)
    found = spice.run_bench(folder, compose(cell, bench, header, netlist), "soa_*.raw", header,
                            report, "soa")
    if not found:
        raise SoaError(f"the bench wrote no soa_*.raw file in {folder}")
    missing = [name for name in bench.raws if name not in found]
    if missing:
        raise SoaError(f"the bench did not write {', '.join(missing)} in {folder}")

    report(f"soa: reading {len(found)} raw files: {' '.join(found)}")
    analyses = {}
    for name in found:
        plots = read_raw(folder / name)
        stem = Path(name).stem
        if len(plots) == 1:
            analyses[stem] = plots[0]
        else:
            for number, plot in enumerate(plots, start=1):
                analyses[f"{stem} plot {number}"] = plot
    return Run(cell, bench, Probe(cell, bench), analyses, quad)


# Measurement

def device_peak(device: Device, plot: Plot, probe: Probe, analysis: str) -> Peak:
    """Return the device's largest judged voltage over its pairs and the plot's points."""
    voltages = {terminal: probe.voltage(plot, net, analysis)
                for terminal, net in device.nets.items()}
    times = plot.times()
    best = None
    for first, second in pairs(device):
        across = numpy.abs(voltages[first] - voltages[second])
        point = int(numpy.argmax(across))
        value = float(across[point])
        if best is None or value > best.value:
            best = Peak(value, device.name, (first, second), analysis, float(times[point]))
    return best


def forward_peak(device: Device, plot: Plot, probe: Probe, analysis: str) -> Peak:
    """Return the device's largest base-to-collector voltage over the plot's points, signed."""
    base = probe.voltage(plot, device.nets["b"], analysis)
    collector = probe.voltage(plot, device.nets["c"], analysis)
    forward = base - collector
    point = int(numpy.argmax(forward))
    return Peak(float(forward[point]), device.name, FORWARD_PAIR, analysis,
                float(plot.times()[point]))


def measure(run: Run) -> dict:
    """Return the worst peak of each group and every device's peak in every analysis.

    The quad's forward bias is a group of its own only when the run names a quad.
    """
    worst = {"vce": None, "mos_lv": None}
    if run.quad:
        worst["vbc_forward"] = None
    analyses = {}
    for analysis, plot in run.analyses.items():
        peaks = {}
        for device in run.cell.devices:
            peak = device_peak(device, plot, run.probe, analysis)
            peaks[device.name] = dict(peak.record(), model=device.model)
            group = "vce" if device.is_hbt else "mos_lv"
            if worst[group] is None or peak.value > worst[group].value:
                worst[group] = peak

        # Keep the sign, as a reverse-biased quad gives a negative figure
        for device in run.quad:
            peak = forward_peak(device, plot, run.probe, analysis)
            if worst["vbc_forward"] is None or peak.value > worst["vbc_forward"].value:
                worst["vbc_forward"] = peak
        analyses[analysis] = {"plot": plot.name, "points": plot.points, "devices": peaks}
    return {"worst": worst, "analyses": analyses}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Largest npn13G2 collector-emitter voltage and largest lv MOS terminal "
                    "voltage of a cell, over every soa_*.raw that its bench writes, and "
                    "optionally the largest collector-base forward bias of its quad.")
    spice.add_arguments(parser, "soa_*.raw")
    parser.add_argument("--forward-bias", metavar="NET[,NET...]",
                        help="cell nets of the quad's collectors, such as if_p,if_n; prints "
                             "vbc_forward_max_v over the npn13G2 devices whose collector "
                             "lies on them")
    args = parser.parse_args(argv)

    try:
        spice.check_arguments(args)
        forward = None if args.forward_bias is None else forward_nets(args.forward_bias)

        run = simulate(args.netlist, args.cell, args.bench, args.header, args.dir,
                       report=lambda line: print(line, flush=True), forward=forward)
        result = measure(run)
        vce, mos = result["worst"]["vce"], result["worst"]["mos_lv"]
        quad = result["worst"].get("vbc_forward")

        # Write the record
        record = {"cell": run.cell.name, "netlist": str(args.netlist), "bench": str(args.bench),
                  "vce_max_v": vce.value, "mos_lv_max_v": mos.value}
        worst = {"vce": vce.record(), "mos_lv": mos.record()}
        if quad is not None:
            record["vbc_forward_max_v"] = quad.value
            worst["vbc_forward"] = quad.record()
        record.update(worst=worst, analyses=result["analyses"])
        (Path(args.dir) / "soa.json").write_text(json.dumps(record, indent=1) + "\n")

        # Print the figures, then their worst devices
        print(f"vce_max_v = {vce.value!r}")
        print(f"mos_lv_max_v = {mos.value!r}")
        if quad is not None:
            print(f"vbc_forward_max_v = {quad.value!r}")
        print(f"worst vce: {vce.describe()}")
        print(f"worst mos_lv: {mos.describe()}")
        if quad is not None:
            print(f"worst vbc_forward: {quad.describe()}")

            # Say where the figure stands for a reader of the log. signoff judges
            # the row itself at every supply and temperature limit.
            verdict = "within" if forward_bias_within(quad.value) else "past"
            print(f"soa: quad forward bias {quad.value!r} V is {verdict} the "
                  f"{FORWARD_BIAS_LIMIT:g} V limit")
    except SoaError as error:
        print(f"soa: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
