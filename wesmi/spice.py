"""SPICE netlists, raw files and ngspice runs"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from wesmi import kit as kits

HBT_MODELS = ("npn13g2",)
PASSIVE_MODELS = ("rppd", "cap_cmim")
TERMINALS = {"npn13g2": ("c", "b", "e", "s"),
             "sg13_lv_nmos": ("d", "g", "s", "b"),
             "sg13_lv_pmos": ("d", "g", "s", "b")}
GROUND = ("0", "gnd")

ONE_THREAD = "set num_threads=1"
WRITE_LINE = re.compile(r"^\s*write\s+['\"]?([^\s'\"]+)", re.I)
NUMBER = re.compile(r"^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$")

# ngspice often exits 0 after a failed command in a .control block, so its log is
# searched too. An instance line that ngspice ignores leaves a device out of the
# run, which would hide its voltages, so that warning counts as an error.
NGSPICE_ERRORS = re.compile(
    r"^\s*error\b|\berror during\b|no such command|simulation\(s\) aborted|"
    r"timestep too small|\bfatal\b|not a valid .* line, ignored", re.I)


class SpiceError(RuntimeError):
    """An input is missing or garbled, or the simulation failed."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: dict

    @property
    def is_hbt(self):
        return self.model in HBT_MODELS


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    nets: tuple

    @property
    def hbts(self):
        return tuple(device for device in self.devices if device.is_hbt)

    @property
    def mos(self):
        return tuple(device for device in self.devices if not device.is_hbt)


@dataclass(frozen=True)
class Bench:
    body: tuple
    instance: str
    nets: tuple
    raws: tuple


@dataclass(frozen=True)
class Plot:
    name: str
    variables: tuple
    kinds: tuple
    values: numpy.ndarray

    def __post_init__(self):
        nodes, vectors = {}, {}
        for index, (name, kind) in enumerate(zip(self.variables, self.kinds)):
            if kind == "voltage":
                nodes.setdefault(node_name(name), index)
            vectors.setdefault(vector_name(name), index)
        object.__setattr__(self, "nodes", nodes)
        object.__setattr__(self, "vectors", vectors)

    @property
    def points(self):
        return self.values.shape[0]

    def voltage(self, node: str):
        """Return the node's voltage at every point, or None if the plot lacks it."""
        index = self.nodes.get(node.lower())
        return None if index is None else self.values[:, index]

    def vector(self, name: str):
        """Return any variable at every point by its bare name, or None if the plot lacks it.

        ngspice writes a saved device value such as @q.x1.q1[ic] as
        i(@q.x1.q1[ic]) or v(@q.x1.q1[ic]), by the kind that it gives the value.
        """
        index = self.vectors.get(vector_name(name))
        return None if index is None else self.values[:, index]

    def times(self):
        """Return the time of every point, zeros for a plot without a time scale."""
        for index, (name, kind) in enumerate(zip(self.variables, self.kinds)):
            if kind == "time" or name.lower() == "time":
                return self.values[:, index]
        return numpy.zeros(self.points)


def node_name(name: str) -> str:
    """Strip ngspice's v( ) from a raw file's variable name."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def vector_name(name: str) -> str:
    """Strip ngspice's v( ) or i( ) from a raw file's variable name."""
    name = name.strip().lower()
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        name = name[2:-1]
    return name


# Netlist reading

def logical_lines(text: str) -> list:
    """Return (line number, text) of each card, comments dropped and continuations joined."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise SpiceError(f"line {number} continues nothing: '{line}'")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def tokens(line: str) -> list:
    """Split a card into words, with key = value written as key=value."""
    line = re.sub(r"\s[$;].*$", "", line)
    return re.sub(r"\s*=\s*", "=", line).split()


def instance_parts(words: list) -> tuple:
    """Split an X card into its nets and its subcircuit name."""
    end = len(words)
    for index, word in enumerate(words):
        if index > 0 and ("=" in word or word.lower() == "params:"):
            end = index
            break
    if end < 2:
        raise SpiceError(f"instance '{' '.join(words)}' names no subcircuit")
    return words[1:end - 1], words[end - 1]


def cell_body(text: str, cell: str) -> tuple:
    """Return the ports and the cards of subcircuit CELL."""
    ports, body, found, inside = None, [], 0, False
    for number, line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside:
                raise SpiceError(f"line {number}: subcircuit {cell} starts inside itself")
            found += 1
            inside = True
            ports = tuple(word.lower() for word in words[2:]
                          if "=" not in word and word.lower() != "params:")
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword == ".subckt":
            raise SpiceError(f"line {number}: subcircuit {words[1] if len(words) > 1 else ''} is "
                             f"defined inside {cell}, and the command reads a flat cell")
        elif inside:
            body.append((number, line))
    if found == 0:
        raise SpiceError(f"the netlist holds no subcircuit {cell}")
    if found > 1:
        raise SpiceError(f"the netlist defines subcircuit {cell} {found} times")
    if inside:
        raise SpiceError(f"subcircuit {cell} has no .ends")
    return ports, body


def read_cell(text: str, cell: str) -> Cell:
    """Collect every npn13G2 and lv MOS device of subcircuit CELL, and every net."""
    ports, body = cell_body(text, cell)
    devices, nets = [], list(ports)

    for number, line in body:
        words = tokens(line)
        name, kind = words[0], words[0][0].upper()

        # Take the parasitics' nets and nothing else
        if kind in "RC":
            if len(words) < 3:
                raise SpiceError(f"line {number}: element '{line}' has fewer than two nets")
            nets.extend(net.lower() for net in words[1:3])
            continue
        if kind == "." and words[0].lower() == ".param":
            continue
        if kind != "X":
            raise SpiceError(f"line {number}: element '{name}' of kind {kind} in cell {cell} is "
                             "not a kit device, so its voltages would be left out")

        instance_nets, model = instance_parts(words)
        model = model.lower()
        nets.extend(net.lower() for net in instance_nets)
        if model in PASSIVE_MODELS:
            continue
        if model not in TERMINALS:
            raise SpiceError(f"line {number}: instance '{name}' of subcircuit {model} in cell "
                             f"{cell} is neither npn13G2, sg13_lv_nmos, sg13_lv_pmos, rppd "
                             "nor cap_cmim")

        terminals = TERMINALS[model]
        if len(instance_nets) != len(terminals):
            raise SpiceError(f"line {number}: {model} instance '{name}' has {len(instance_nets)} "
                             f"nets, not {len(terminals)} ({' '.join(terminals)})")
        nets_of = dict(zip(terminals, (net.lower() for net in instance_nets)))
        devices.append(Device(name, model, nets_of))

    return Cell(cell, ports, tuple(devices), tuple(dict.fromkeys(nets)))


# Bench reading

def read_bench(text: str, cell: Cell, raw_name: re.Pattern) -> Bench:
    """Drop the title, models, cell copy and .end of a bench deck, and find its instance.

    The bench's raws are the files that its control block writes under a name
    that RAW_NAME matches.
    """
    lines = text.splitlines()
    body, instances, raws = [], [], []
    in_copy, in_control, depth = False, False, 0

    # Group each card with its continuation lines
    cards = []
    for number, raw in enumerate(lines[1:], start=2):
        stripped = raw.strip()
        if stripped.startswith("+") and cards and not in_control:
            cards[-1][1].append(raw)
            continue
        cards.append((number, [raw]))
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False

    in_control = False
    for number, raws_of_card in cards:
        joined = " ".join(part.strip().lstrip("+") for part in raws_of_card).strip()
        words = tokens(joined) if joined and not joined.startswith("*") else []
        keyword = words[0].lower() if words else ""

        if in_control:
            body.extend(raws_of_card)
            if keyword == ".endc":
                in_control = False
                continue
            match = WRITE_LINE.match(joined)
            if match and raw_name.match(Path(match.group(1)).name):
                raws.append(Path(match.group(1)).name)
            continue

        if in_copy:
            if keyword == ".ends":
                in_copy = False
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.name.lower():
            in_copy = True
            continue
        if keyword in (".lib", ".include", ".inc"):
            continue
        if keyword == ".end":
            break
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword.startswith("x") and depth == 0 and words[-1].lower() == cell.name.lower():
            instances.append((number, words))
        body.extend(raws_of_card)

    if in_copy:
        raise SpiceError(f"the bench's copy of subcircuit {cell.name} has no .ends")
    if not instances:
        raise SpiceError(f"the bench holds no instance of cell {cell.name}")
    if len(instances) > 1:
        lines_of = ", ".join(str(number) for number, _ in instances)
        raise SpiceError(f"the bench holds {len(instances)} instances of cell {cell.name} "
                         f"(lines {lines_of}), and the command maps one")

    number, words = instances[0]
    nets = tuple(word.lower() for word in words[1:-1])
    if len(nets) != len(cell.ports):
        raise SpiceError(f"line {number}: instance {words[0]} connects {len(nets)} nets, "
                         f"but cell {cell.name} has {len(cell.ports)} ports")
    return Bench(tuple(body), words[0].lower(), nets, tuple(dict.fromkeys(raws)))


class Probe:
    """Map the cell's nets to the node names of the bench's raw files."""

    def __init__(self, cell: Cell, bench: Bench):
        self.instance = bench.instance
        self.ports = dict(zip(cell.ports, bench.nets))

    def node(self, net: str):
        """Return the raw file's node for a cell net, or None for ground."""
        net = net.lower()
        if net in self.ports:
            outside = self.ports[net]
            return None if outside in GROUND else outside
        if net in GROUND:
            return None
        return f"{self.instance}.{net}"

    def voltage(self, plot: Plot, net: str, analysis: str):
        node = self.node(net)
        if node is None:
            return numpy.zeros(plot.points)
        values = plot.voltage(node)
        if values is None:
            raise SpiceError(f"{analysis} holds no voltage of node {node} (cell net {net})")
        return values


# Raw files

def variable_line(line: str) -> list:
    """Split a raw file's variable line into its number, name and kind.

    ngspice separates the fields by tabs, and a .noise generator's name may
    hold spaces, such as 'onoise_n.xdut.xr1a.nr1_body thermal noise'.
    """
    if "\t" in line.strip():
        return [field.strip() for field in line.strip().split("\t") if field.strip()]
    return line.split()


def parse_raw(text: str, source: str = "raw file", complex_values: bool = False) -> list:
    """Read every plot of an ngspice ascii raw file.

    A complex plot, such as an .ac run's, is refused unless COMPLEX_VALUES is
    set, and then its values are complex.
    """
    lines = text.splitlines()
    plots, index = [], 0

    def fail(message):
        raise SpiceError(f"{source} is garbled: {message}")

    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue

        # Read the header up to the variable list
        header = {}
        while index < len(lines) and lines[index].strip() != "Variables:":
            line = lines[index]
            if line.strip() in ("Values:", "Binary:"):
                fail(f"line {index + 1}: {line.strip()} before any variable")
            if ":" not in line:
                fail(f"line {index + 1}: '{line.strip()}' is not a header line")
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
            index += 1
        if index >= len(lines):
            fail("no variable list")
        index += 1

        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in header:
                fail(f"no '{key}' in the header")
        is_complex = "complex" in header["flags"].lower()
        if is_complex and not complex_values:
            fail(f"plot '{header['plotname']}' is complex, and node voltages need a real plot")
        try:
            count, points = int(header["no. variables"]), int(header["no. points"])
        except ValueError:
            fail("the variable or point count is not a whole number")
        if count < 1 or points < 1:
            fail(f"plot '{header['plotname']}' holds {count} variables and {points} points")

        # Read the variable list
        names, kinds = [], []
        for number in range(count):
            if index >= len(lines):
                fail("the variable list ends early")
            words = variable_line(lines[index])
            if len(words) < 3 or words[0] != str(number):
                fail(f"line {index + 1}: '{lines[index].strip()}' is not variable {number}")
            names.append(words[1])
            kinds.append(words[2].lower())
            index += 1
        if index >= len(lines) or lines[index].strip() != "Values:":
            if index < len(lines) and lines[index].strip() == "Binary:":
                fail("the values are binary: write the file with 'set filetype=ascii'")
            fail("no 'Values:' line after the variable list")
        index += 1

        # Read the values, one point index and COUNT numbers for each point
        words = []
        needed = points * (count + 1)
        while index < len(lines) and len(words) < needed:
            line = lines[index]
            if line.strip().startswith("Title:"):
                break
            words.extend(line.split())
            index += 1
        if len(words) < needed:
            fail(f"plot '{header['plotname']}' ends after {len(words)} of {needed} values")
        if len(words) > needed:
            fail(f"plot '{header['plotname']}' holds more values than its {points} points")

        values = numpy.empty((points, count), dtype=complex if is_complex else float)
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                fail(f"point {point} is numbered '{row[0]}'")
            for column, word in enumerate(row[1:]):
                parts = word.split(",") if is_complex else [word]
                if len(parts) != (2 if is_complex else 1) or not all(NUMBER.match(part)
                                                                      for part in parts):
                    fail(f"'{word}' for {names[column]} at point {point} is not a number")
                values[point, column] = (complex(float(parts[0]), float(parts[1])) if is_complex
                                         else float(word))
        if not numpy.all(numpy.isfinite(values)):
            fail(f"plot '{header['plotname']}' holds a value out of range")

        # Make sure the next plot starts cleanly
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index < len(lines) and not lines[index].startswith("Title:"):
            fail(f"line {index + 1}: '{lines[index].strip()}' follows the values")
        plots.append(Plot(header["plotname"], tuple(names), tuple(kinds), values))

    if not plots:
        raise SpiceError(f"{source} is empty")
    return plots


def read_raw(path: Path, complex_values: bool = False) -> list:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    if not text.strip():
        raise SpiceError(f"{path} is empty")
    return parse_raw(text, str(path), complex_values)


# Simulation

def run_ngspice(folder: Path, deck: str = "run.sp") -> str:
    """Run ngspice on DECK in FOLDER with the kit's .spiceinit, and return its log."""
    try:
        kit = kits.load()
    except kits.KitError as error:
        raise SpiceError(str(error)) from error
    # Hold ngspice to one thread. Its OpenMP worker otherwise spin-waits, and
    # with more runs than cores each run took up to a hundred times its CPU time.
    spiceinit = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\n" + ONE_THREAD + "\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SpiceError(f"cannot run ngspice: {error}") from error
    log = result.stdout
    (folder / "run.log").write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}; see run.log:\n"
                         + "\n".join(log.splitlines()[-8:]))
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERRORS.search(line)]
    if errors:
        raise SpiceError(f"ngspice reported an error in {folder}: " + " | ".join(errors[:5]))
    return log


# Bench commands

def add_arguments(parser, raws: str):
    """Add the options that every bench command takes, with signoff's variables as defaults.

    RAWS names the raw files that the command clears from its run folder.
    """
    parser.add_argument("--cell", required=True)
    parser.add_argument("--bench", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header, $SIGNOFF_HEADER by default")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder, $SIGNOFF_DIR by default; its {raws} files are removed")


def check_arguments(args):
    """Refuse a command line that names no netlist, header or run folder."""
    if args.netlist is None:
        raise SpiceError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    if args.header is None:
        raise SpiceError("no corner header: give --header or set SIGNOFF_HEADER")
    if args.dir is None:
        raise SpiceError("no run folder: give --dir or set SIGNOFF_DIR")


def read_inputs(netlist: Path, bench_path: Path, read_cell, raw_name: re.Pattern, report,
                command: str) -> tuple:
    """Read the cell from NETLIST with READ_CELL, and the bench that runs it.

    READ_CELL takes the netlist's text and returns the cell, and COMMAND names
    the bench command in the progress lines.
    """
    report(f"{command}: reading netlist {netlist}")
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read netlist {netlist}: {error}") from error
    cell = read_cell(text)
    report(f"{command}: cell {cell.name} holds {len(cell.devices)} devices, "
           f"{len(cell.hbts)} npn13G2 and {len(cell.mos)} lv MOS")

    report(f"{command}: reading bench {bench_path}")
    try:
        bench_text = Path(bench_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read bench {bench_path}: {error}") from error
    return cell, read_bench(bench_text, cell, raw_name)


def run_bench(folder: Path, deck: str, raws: str, header: Path, report, command: str) -> list:
    """Write DECK to FOLDER as run.sp, run it, and return the names of the RAWS files written.

    The folder's old RAWS files go first, so that none can stand in for a missing one.
    """
    if not Path(header).is_file():
        raise SpiceError(f"the corner header {header} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(raws):
        old.unlink()
    (folder / "run.sp").write_text(deck)

    report(f"{command}: running ngspice in {folder}")
    run_ngspice(folder)
    return sorted(path.name for path in folder.glob(raws))
