"""DC region bench"""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wesmi import spice
from wesmi.spice import Bench, Cell, Device, Plot, Probe, SpiceError

# Forward-active floor of every npn13G2
CURRENT_MIN = 1e-6
VBE_MIN = 0.5
VCE_MIN = 0.2

# Least drain current of an lv MOS that is held to its VDSAT
MOS_CURRENT_MIN = 1e-6

RAW_NAME = re.compile(r"^region_op_(\w+)\.raw$")
OPERATING_POINT = "operating point"

# Model instance inside each kit subcircuit, and the values read from it
INNER = {"npn13g2": "q.{}.qnpn13g2",
         "sg13_lv_nmos": "n.{}.nsg13_lv_nmos",
         "sg13_lv_pmos": "n.{}.nsg13_lv_pmos"}
VALUES = {"npn13g2": ("ic",), "sg13_lv_nmos": ("ids", "vdss"), "sg13_lv_pmos": ("ids", "vdss")}


class RegionError(SpiceError):
    """An input is missing or garbled, or the simulation failed."""


@dataclass(frozen=True)
class HbtPoint:
    device: str
    mode: str
    ic: float
    vbe: float
    vce: float

    def faults(self) -> tuple:
        """Return why the device is out of forward active, or nothing if it is in it."""
        found = []
        if not self.ic >= CURRENT_MIN:
            found.append(f"collector current {self.ic * 1e6:.6g} uA under "
                         f"{CURRENT_MIN * 1e6:g} uA")
        if not self.vbe >= VBE_MIN:
            found.append(f"VBE {self.vbe:.6g} V under {VBE_MIN:g} V")
        if not self.vce >= VCE_MIN:
            found.append(f"VCE {self.vce:.6g} V under {VCE_MIN:g} V")
        return tuple(found)

    def describe(self):
        return (f"{self.device} in {self.mode} mode, VCE {self.vce:.6g} V, VBE {self.vbe:.6g} V, "
                f"collector current {self.ic * 1e6:.6g} uA")

    def record(self):
        return {"device": self.device, "mode": self.mode, "ic_a": self.ic, "vbe_v": self.vbe,
                "vce_v": self.vce}


@dataclass(frozen=True)
class MosPoint:
    device: str
    mode: str
    ids: float
    vds: float
    vdsat: float

    @property
    def conducts(self) -> bool:
        return abs(self.ids) >= MOS_CURRENT_MIN

    @property
    def margin(self) -> float:
        """Return |VDS| less |VDSAT|."""
        return abs(self.vds) - abs(self.vdsat)

    def faults(self) -> tuple:
        """Return why a conducting device is out of saturation, or nothing."""
        if self.conducts and not abs(self.vds) >= abs(self.vdsat):
            return (f"|VDS| {abs(self.vds):.6g} V under |VDSAT| {abs(self.vdsat):.6g} V",)
        return ()

    def describe(self):
        return (f"{self.device} in {self.mode} mode, |VDS| {abs(self.vds):.6g} V, "
                f"|VDSAT| {abs(self.vdsat):.6g} V, |IDS| {abs(self.ids) * 1e6:.6g} uA")

    def record(self):
        return {"device": self.device, "mode": self.mode, "ids_a": self.ids, "vds_v": self.vds,
                "vdsat_v": self.vdsat, "conducts": self.conducts, "margin_v": self.margin}


@dataclass(frozen=True)
class Run:
    cell: Cell
    bench: Bench
    probe: Probe
    modes: dict


@dataclass(frozen=True)
class Result:
    points: tuple
    violations: tuple
    vce_min: HbtPoint
    margin_min: MosPoint


# Netlist and bench reading

def read_cell(text: str, cell: str) -> Cell:
    """Collect the devices of subcircuit CELL, which must hold an npn13G2 and an lv MOS."""
    result = spice.read_cell(text, cell)
    if not result.hbts:
        raise RegionError(f"cell {cell} holds no npn13G2, so it has no least VCE to give")
    if not result.mos:
        raise RegionError(f"cell {cell} holds no sg13_lv_nmos or sg13_lv_pmos, so it has no "
                          "least VDS margin to give")
    return result


def vector(probe: Probe, device: Device, value: str) -> str:
    """Return ngspice's name of an operating-point value of DEVICE inside the bench instance."""
    path = f"{probe.instance}.{device.name}".lower()
    return f"@{INNER[device.model].format(path)}[{value}]"


def saves(cell: Cell, probe: Probe) -> list:
    """Return the .save cards of every node and of each device's values."""
    cards = [".save all"]
    for device in cell.devices:
        cards.append(".save " + " ".join(vector(probe, device, value)
                                         for value in VALUES[device.model]))
    return cards


def compose(cell: Cell, bench: Bench, probe: Probe, header: Path, netlist: Path) -> str:
    lines = [f"* DC region bench of {cell.name}",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             *saves(cell, probe),
             *bench.body,
             ".end", ""]
    return "\n".join(lines)


def read_inputs(netlist: Path, cell_name: str, bench_path: Path, report=print) -> tuple:
    cell, bench = spice.read_inputs(netlist, bench_path, lambda text: read_cell(text, cell_name),
                                    RAW_NAME, report, "region")
    if not bench.raws:
        raise RegionError(f"the bench {bench_path} writes no region_op_*.raw file")
    return cell, bench


def operating_point(path: Path) -> Plot:
    """Read a raw file that must hold one operating point and nothing else."""
    plots = spice.read_raw(path)
    if len(plots) != 1:
        raise RegionError(f"{path} holds {len(plots)} plots, not one operating point")
    plot, = plots
    if plot.name.strip().lower() != OPERATING_POINT or plot.points != 1:
        raise RegionError(f"{path} holds '{plot.name}' of {plot.points} points, not one "
                          "operating point")
    return plot


def simulate(netlist: Path, cell_name: str, bench_path: Path, header: Path, folder: Path,
             report=print) -> Run:
    """Run the bench on the cell in FOLDER, and read the operating point of each mode."""
    cell, bench = read_inputs(netlist, cell_name, bench_path, report)
    probe = Probe(cell, bench)
    folder = Path(folder)
    spice.run_bench(folder, compose(cell, bench, probe, header, netlist), "region_op_*.raw",
                    header, report, "region")

    missing = [name for name in bench.raws if not (folder / name).is_file()]
    if missing:
        raise RegionError(f"the bench did not write {', '.join(missing)} in {folder}")

    modes = {}
    for name in bench.raws:
        report(f"region: reading {name}")
        modes[RAW_NAME.match(name).group(1)] = operating_point(folder / name)
    return Run(cell, bench, probe, modes)


# Measurement

def device_value(plot: Plot, probe: Probe, device: Device, value: str, mode: str) -> float:
    name = vector(probe, device, value)
    found = plot.vector(name)
    if found is None:
        raise RegionError(f"the {mode} operating point holds no {name} of {device.name}")
    return float(found[0])


def voltage(plot: Plot, probe: Probe, net: str, mode: str) -> float:
    return float(probe.voltage(plot, net, f"the {mode} operating point")[0])


def hbt_point(device: Device, plot: Plot, probe: Probe, mode: str) -> HbtPoint:
    """Read an npn13G2's collector current and its VBE and VCE at its outer nodes."""
    base, emitter, collector = (voltage(plot, probe, device.nets[terminal], mode)
                                for terminal in "bec")
    return HbtPoint(device.name, mode, device_value(plot, probe, device, "ic", mode),
                    base - emitter, collector - emitter)


def mos_point(device: Device, plot: Plot, probe: Probe, mode: str) -> MosPoint:
    """Read an lv MOS's drain current and VDSAT, and its VDS at its outer nodes."""
    drain, source = (voltage(plot, probe, device.nets[terminal], mode) for terminal in "ds")
    return MosPoint(device.name, mode, device_value(plot, probe, device, "ids", mode),
                    drain - source, device_value(plot, probe, device, "vdss", mode))


def judge(points) -> Result:
    """Collect the violations, the least VCE and the least VDS margin of conducting MOS.

    A tie keeps the first point read.
    """
    points = tuple(points)
    hbts = [point for point in points if isinstance(point, HbtPoint)]
    conducting = [point for point in points if isinstance(point, MosPoint) and point.conducts]
    if not hbts:
        raise RegionError("no npn13G2 was read, so the least VCE has no value")
    if not conducting:
        raise RegionError(f"no lv MOS conducts {MOS_CURRENT_MIN * 1e6:g} uA in any mode, so the "
                          "least VDS margin has no value")

    vce_min = hbts[0]
    for point in hbts[1:]:
        if point.vce < vce_min.vce:
            vce_min = point
    margin_min = conducting[0]
    for point in conducting[1:]:
        if point.margin < margin_min.margin:
            margin_min = point
    violations = tuple(point for point in points if point.faults())
    return Result(points, violations, vce_min, margin_min)


def measure(run: Run) -> Result:
    points = []
    for mode, plot in run.modes.items():
        for device in run.cell.devices:
            read = hbt_point if device.is_hbt else mos_point
            points.append(read(device, plot, run.probe, mode))
    return judge(points)


def record(run: Run, result: Result, netlist: Path, bench: Path) -> dict:
    modes = {mode: {} for mode in run.modes}
    for point in result.points:
        entry = point.record()
        modes[point.mode][entry.pop("device")] = entry
        entry.pop("mode")
    return {"cell": run.cell.name, "netlist": str(netlist), "bench": str(bench),
            "region_violations": len(result.violations),
            "vce_min_v": result.vce_min.vce, "mos_vds_margin_min_v": result.margin_min.margin,
            "least": {"vce": result.vce_min.record(), "mos_margin": result.margin_min.record()},
            "violations": [dict(point.record(), faults=list(point.faults()))
                           for point in result.violations],
            "modes": modes}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Count the npn13G2 out of forward active and the conducting lv MOS out of "
                    "saturation at the operating point of each mode that the bench writes as "
                    "region_op_MODE.raw, and give the least VCE and VDS margin.")
    spice.add_arguments(parser, "region_op_*.raw")
    args = parser.parse_args(argv)

    try:
        spice.check_arguments(args)
        run = simulate(args.netlist, args.cell, args.bench, args.header, args.dir,
                       report=lambda line: print(line, flush=True))
        result = measure(run)
        (Path(args.dir) / "region.json").write_text(
            json.dumps(record(run, result, args.netlist, args.bench), indent=1) + "\n")

        # Print the figures, then the devices behind them
        print(f"region_violations = {len(result.violations)}")
        print(f"vce_min_v = {result.vce_min.vce!r}")
        print(f"mos_vds_margin_min_v = {result.margin_min.margin!r}")
        print(f"least vce: {result.vce_min.describe()}")
        print(f"least mos margin: {result.margin_min.describe()}")
        for point in result.violations:
            print(f"violation: {point.describe()}: {', '.join(point.faults())}")
    except SpiceError as error:
        print(f"region: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
