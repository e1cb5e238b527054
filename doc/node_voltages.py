"""Node-voltage tables of the mixer"""

import argparse
import concurrent.futures
import datetime
import hashlib
import os
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wesmi import corners as corner_headers  # noqa: E402
from wesmi import kit as kits  # noqa: E402
from wesmi import soa  # noqa: E402

MODES = (("demanding", "high"), ("relaxed", "low"))
HBT_VOLTAGES = (("VCE", "c", "e"), ("VBE", "b", "e"), ("VCB", "c", "b"))
MOS_VOLTAGES = (("VDS", "d", "s"), ("VGS", "g", "s"), ("VGB", "g", "b"),
                ("VDB", "d", "b"), ("VSB", "s", "b"), ("VGD", "g", "d"))
LIMIT_FIGURES = {"vce": "soa.vce_max_v", "mos_lv": "soa.mos_lv_max_v"}
DEVICE_CORNERS = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}


class PageError(RuntimeError):
    """A corner's run failed, or its results cannot fill the page."""


def content_digest(path) -> str:
    """Return the SHA-256 of a netlist's cards, leaving out its comment lines.

    xschem writes the schematic's absolute path into a comment, so the digest
    skips comments to stay the same in every clone."""
    cards = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(cards).encode()).hexdigest()[:16]


def operating_points(run: soa.Run) -> dict:
    """Return each mode's node voltages and signed terminal voltages from its op raw."""
    result = {}
    for mode, _ in MODES:
        analysis = f"soa_op_{mode}"
        if analysis not in run.analyses:
            raise PageError(f"the bench wrote no {analysis}.raw with a single plot")
        plot = run.analyses[analysis]
        if plot.points != 1:
            raise PageError(f"{analysis} holds {plot.points} points, not one operating point")

        def voltage(net):
            return float(run.probe.voltage(plot, net, analysis)[0])

        nodes = {net: voltage(net) for net in run.cell.nets}
        devices = {}
        for device in run.cell.devices:
            table = HBT_VOLTAGES if device.is_hbt else MOS_VOLTAGES
            devices[device.name] = {
                label: voltage(device.nets[first]) - voltage(device.nets[second])
                for label, first, second in table}
        result[mode] = {"nodes": nodes, "devices": devices}
    return result


def run_corner(name, header_text, netlist, bench, folder, cell_name="mixer"):
    """Run the bench at one corner in its own folder and return its operating points."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    run = soa.simulate(netlist, cell_name, bench, header, folder,
                       report=lambda line: print(f"{name}: {line}", flush=True))
    return run.cell, operating_points(run)


# Page writing

def volts(value):
    return f"{0.0 if abs(value) < 5e-4 else value:.3f}"


def csv_table(header, rows):
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{cell}"' for cell in header), ""]
    lines.extend("   " + ", ".join(row) for row in rows)
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def device_rows(cell, results, mode, names, kinds, judged):
    """Return table rows of every device's voltages and the largest judged one per corner."""
    corners = list(results)
    largest = {}
    for corner in corners:
        best = None
        for device in kinds:
            for label in judged:
                value = abs(results[corner][mode]["devices"][device.name][label])
                if best is None or value > best[0]:
                    best = (value, device.name, label)
        largest[corner] = best

    rows = []
    for device in kinds:
        for position, label in enumerate(names):
            row = [f"``{device.name}``" if position == 0 else "", label]
            for corner in corners:
                value = results[corner][mode]["devices"][device.name][label]
                text = volts(value)

                # Mark every value that ties with the largest as printed
                if label in judged and volts(abs(value)) == volts(largest[corner][0]):
                    text = f"**{text}**"
                row.append(text)
            rows.append(row)
    return rows, largest


def worst_sentence(largest, what, limit):
    value, device, label, corner = max((best + (corner,) for corner, best in largest.items()),
                                       key=lambda item: item[0])
    sentence = (f"The largest {what} in this mode is {volts(value)} V, the {label} of "
                f"``{device}`` at the {corner} corner")
    if limit is not None:
        sentence += f", against the limit of {limit:g} V"
    return sentence + "."


def write_page(cell, corners, results, command, date, netlist, digest, bench, bench_digest,
               limits=None, limits_file="signoff/mixer.limits.toml"):
    """Return the RST page of node and terminal voltages for every corner and mode."""
    limits = limits or {}
    names = list(results)
    lines = heading("Node voltages", "=")
    lines += [
        f"This page gives the DC operating point of the cell ``{cell.name}`` at the corners of "
        f"``{limits_file}``, in the demanding mode (``mode`` high) and in the relaxed "
        "mode (``mode`` low). It lists the voltage of every net of the cell and the terminal "
        "voltages of every npn13G2 and lv MOS device, so you can see how much room each device "
        "has below its safe operating area limits. The ``soa`` bench judges those limits at "
        "every pair of supply and temperature limits as well, and this page shows the nominal "
        "corners only.",
        "",
        f"The page is generated, so do not edit it by hand. It was written on {date} by this "
        f"command, from the netlist ``{netlist}`` (SHA-256 of its cards ``{digest}``) and the bench "
        f"``{bench}`` (SHA-256 of its cards ``{bench_digest}``), of which only the operating points "
        "``soa_op_demanding`` and ``soa_op_relaxed`` are used.",
        "",
        "::",
        "",
        f"    {command}",
        "",
    ]

    lines += heading("Corners", "-")
    rows = []
    for name in names:
        corner = corners[name]
        rows.append([name, corner["process"],
                     *(DEVICE_CORNERS[corner.get(key, "typ")] for key in ("hbt", "res", "cap")),
                     f"{corner['vdd']:g} V", f"{corner['temp']:g} C"])
    lines += csv_table(["Corner", "MOS", "HBT", "rppd", "cap_cmim", "Supply", "Temperature"], rows)

    for mode, level in MODES:
        lines += heading(f"{mode.capitalize()} mode", "-")
        lines += [f"The ``mode`` input is {level} in these tables. Every voltage is in volts.", ""]

        lines += heading(f"Nets in the {mode} mode", "~")
        lines += ["Each net's voltage is given to ground. The ports come first, then the "
                  "cell's inner nets.", ""]
        rows = [[f"``{net}``", *(volts(results[corner][mode]["nodes"][net]) for corner in names)]
                for net in cell.nets]
        lines += csv_table(["Net", *names], rows)

        lines += heading(f"npn13G2 devices in the {mode} mode", "~")
        rows, largest = device_rows(cell, results, mode, [label for label, _, _ in HBT_VOLTAGES],
                                    cell.hbts, ["VCE"])
        lines += ["VCE is the collector voltage less the emitter voltage, and VBE and VCB "
                  "follow the same order. Bold marks the largest VCE at each corner, "
                  "and every VCE that ties with it as printed. "
                  + worst_sentence(largest, "collector-emitter voltage", limits.get("vce")), ""]
        lines += csv_table(["Device", "Voltage", *names], rows)

        lines += heading(f"lv MOS devices in the {mode} mode", "~")
        labels = [label for label, _, _ in MOS_VOLTAGES]
        rows, largest = device_rows(cell, results, mode, labels, cell.mos, labels)
        lines += ["VDS is the drain voltage less the source voltage, and the other pairs follow "
                  "the same order, so a PMOS device shows negative values. Bold marks the largest "
                  "magnitude of any pair of any device at each corner, and every value that ties "
                  "with it as printed. "
                  + worst_sentence(largest, "terminal voltage", limits.get("mos_lv")), ""]
        lines += csv_table(["Device", "Voltage", *names], rows)

    return "\n".join(lines).rstrip() + "\n"


def spec_limits(data: dict) -> dict:
    """Return the tightest max of the rows that judge each SOA figure."""
    limits = {}
    for key, figure in LIMIT_FIGURES.items():
        values = [row["max"] for row in data.get("spec", [])
                  if row.get("figure") == figure and "max" in row]
        if values:
            limits[key] = min(values)
    return limits


def shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write doc/node_voltages.rst from the soa "
                                                 "bench's operating points at every corner.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/netlist/mixer.spice")
    parser.add_argument("--bench", type=Path, default=ROOT / "build/benches/soa.sp")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/mixer.limits.toml")
    parser.add_argument("--cell", default="mixer")
    parser.add_argument("--build", type=Path, default=ROOT / "build/node_voltages")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/node_voltages.rst")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "doc/node_voltages.py",
                          *(sys.argv[1:] if argv is None else argv)])

    try:
        corners = corner_headers.read_corners(args.limits)
        with open(args.limits, "rb") as handle:
            limits = spec_limits(tomllib.load(handle))
        models = kits.load().models
        headers = {name: corner_headers.header(corners, name, models) for name in corners}
        digest = content_digest(args.netlist)
        bench_digest = content_digest(args.bench)
    except (corner_headers.CornerError, kits.KitError, PageError, OSError) as error:
        print(f"node_voltages: {error}", file=sys.stderr)
        return 2

    # Run the corners side by side, one ngspice run in each folder
    print(f"node_voltages: running {len(corners)} corners, up to {args.jobs} at a time",
          flush=True)
    results, failures, cell = {}, [], None
    workers = max(1, min(args.jobs, len(corners)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_corner, name, headers[name], args.netlist, args.bench,
                                     args.build / name, args.cell)
                   for name in corners}
        for name, future in futures.items():
            try:
                cell, results[name] = future.result()
            except (soa.SoaError, PageError, OSError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        for failure in failures:
            print(f"node_voltages: {failure}", file=sys.stderr)
        print("node_voltages: the page was not written", file=sys.stderr)
        return 2

    page = write_page(cell, corners, results, command, datetime.date.today().isoformat(),
                      shown(args.netlist), digest, shown(args.bench), bench_digest, limits,
                      shown(args.limits))
    args.out.write_text(page)
    print(f"node_voltages: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
