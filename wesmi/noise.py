"""Transient noise injector"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from wesmi import spice
from wesmi.measure import MeasureError, spice_number
from wesmi.spice import SpiceError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
SOURCE_CELSIUS = 16.85

# Points of each quasi-static current table, and the step of the sweep behind it
TABLE_POINTS = 25
TABLE_STEP = 0.5e-3
TABLE_BELOW = 0.30
TABLE_ABOVE = 0.15

# Device kinds with a noise model here
HBT = "npn13g2"
RPPD = "rppd"
CMIM = "cap_cmim"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {HBT: ("c", "b", "e", "s"), RPPD: ("p", "n", "b"), CMIM: ("p", "n"),
             "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}

# Generators of each kind, as .noise names them after the device's path
HBT_GENERATORS = ("ic", "ib", "rb", "rbi", "re", "rbp")
RPPD_PARTS = ("body thermal noise", "end 1 resistance thermal noise",
              "end 2 resistance thermal noise")
MOS_INNER = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# npn13G2 model values read from each instance's model
MODEL_VALUES = ("re", "rbx", "rbp", "tnom", "xre", "xrbx", "xrbp")


class NoiseError(SpiceError):
    """A netlist, operating point or table cannot be given noise sources."""


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nets: tuple
    words: tuple
    line: int
    parameters: dict

    @property
    def terminals(self) -> dict:
        return dict(zip(TERMINALS.get(self.kind, ("p", "n")), self.nets))

    def signature(self) -> tuple:
        """Return what makes two elements the same device in parallel."""
        return (self.kind, self.nets, tuple(sorted(self.parameters.items())))


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    elements: tuple
    other: tuple

    def of_kind(self, *kinds) -> tuple:
        return tuple(element for element in self.elements if element.kind in kinds)


@dataclass(frozen=True)
class Generator:
    """One noise generator and the random source that stands for it.

    DENSITY is the generator's one-sided density at the operating point, in
    A^2/Hz for a current and V^2/Hz for a voltage. A modulated generator's
    source is a unit-density voltage, scaled by a current table in its
    behavioural sources. REFERENCES are the same generator's names in .noise.
    """
    device: str
    kind: str
    source: str
    density: float
    modulated: bool
    references: tuple
    group: str

    @property
    def label(self) -> str:
        return f"{self.device}.{self.kind}"

    @property
    def ac_magnitude(self) -> float:
        """Return the source's AC magnitude that gives the generator's density at the output."""
        return 1.0 if self.modulated else math.sqrt(self.density)


@dataclass(frozen=True)
class HbtPoint:
    """An npn13G2's operating point and the model values its noise needs."""
    vbe: float
    vce: float
    vse: float
    ic: float
    ib: float
    gx: float
    rise: float
    model: dict


@dataclass(frozen=True)
class Table:
    """Quasi-static sqrt(2 q I) of an npn13G2 against its outer base-emitter voltage."""
    vbe: tuple
    collector: tuple
    base: tuple


# Sizing

def amplitude(density: float, step: float) -> float:
    """Return the rms amplitude NA that gives DENSITY with sample time STEP.

    A random source of rms NA held for NT has a one-sided density of
    2 NA^2 NT at low frequency, so NA = sqrt(S / (2 NT)).
    """
    if not step > 0:
        raise NoiseError(f"the sample time {step!r} s is not positive")
    if not (density >= 0 and math.isfinite(density)):
        raise NoiseError(f"a noise density of {density!r} is negative or not a finite number")
    return math.sqrt(density / (2.0 * step))


def shot_amplitude(current: float) -> float:
    """Return sqrt(2 q I) of a current, which must not be negative."""
    if not (current >= 0 and math.isfinite(current)):
        raise NoiseError(f"a shot current of {current!r} A is negative or not a finite number, "
                         "and its root is refused rather than clamped")
    return math.sqrt(2.0 * CHARGE * current)


def thermal_current_density(ohms: float, celsius: float) -> float:
    """Return 4 k T / R of a resistor."""
    if not ohms > 0:
        raise NoiseError(f"a resistance of {ohms!r} ohm is not positive")
    if not celsius + KELVIN > 0:
        raise NoiseError(f"a temperature of {celsius!r} C lies below absolute zero")
    return 4.0 * BOLTZMANN * (celsius + KELVIN) / ohms


def tempered(ohms: float, exponent: float, kelvin: float, nominal_celsius: float) -> float:
    """Return a VBIC resistance at device temperature KELVIN, as (T / TNOM)^X scales it."""
    return ohms * (kelvin / (nominal_celsius + KELVIN)) ** exponent


def hbt_resistances(point: HbtPoint, celsius: float) -> dict:
    """Return the emitter, outer base and parasitic base resistances at the device's temperature.

    The model's resistances follow the device temperature, self-heating
    included, while .noise takes the thermal noise at the circuit temperature.
    """
    model = point.model
    kelvin = celsius + KELVIN + point.rise
    return {"re": tempered(model["re"], model["xre"], kelvin, model["tnom"]),
            "rbx": tempered(model["rbx"], model["xrbx"], kelvin, model["tnom"]),
            "rbp": tempered(model["rbp"], model["xrbp"], kelvin, model["tnom"])}


# Netlist reading

def parameters_of(words, start: int) -> dict:
    found = {}
    for word in words[start:]:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def element_value(words, line: int) -> float:
    """Return the value of an R or C card, written bare or as r= or c=."""
    if len(words) < 4:
        raise NoiseError(f"line {line}: element '{' '.join(words)}' has no value")
    text = words[3]
    if "=" in text:
        key, text = text.split("=", 1)
        if key.lower() not in ("r", "c", "resistance", "capacitance"):
            raise NoiseError(f"line {line}: element '{' '.join(words)}' has no value")
    try:
        return spice_number(text)
    except MeasureError as error:
        raise NoiseError(f"line {line}: the value of '{' '.join(words)}' is garbled: "
                         f"{error}") from error


def read_cell(text: str, cell: str) -> Netlist:
    """Read subcircuit CELL, refusing any element that the injector has no model for."""
    try:
        ports, body = spice.cell_body(text, cell)
    except NoiseError:
        raise
    except SpiceError as error:
        raise NoiseError(str(error)) from error
    elements, other = [], []
    for number, line in body:
        words = tuple(spice.tokens(line))
        name, letter = words[0], words[0][0].upper()
        if letter == "." and words[0].lower() == ".param":
            other.append(line)
            continue
        if letter in "RC":
            if len(words) < 4:
                raise NoiseError(f"line {number}: element '{line}' has fewer than two nets "
                                 "and a value")
            kind = "resistor" if letter == "R" else "capacitor"
            value = element_value(words, number)
            if not value > 0:
                raise NoiseError(f"line {number}: {kind} {name} has a value of {value!r}")
            elements.append(Element(name, kind, tuple(net.lower() for net in words[1:3]), words,
                                    number, {"value": value, **parameters_of(words, 4)}))
            continue
        if letter != "X":
            raise NoiseError(f"line {number}: element '{name}' of kind {letter} in cell {cell} "
                             "has no noise model here")
        nets, model = spice.instance_parts(list(words))
        model = model.lower()
        if model not in TERMINALS:
            raise NoiseError(f"line {number}: instance '{name}' of {model} in cell {cell} has no "
                             "noise model here; the injector models npn13G2, rppd, cap_cmim, "
                             "sg13_lv_nmos and sg13_lv_pmos")
        if len(nets) != len(TERMINALS[model]):
            raise NoiseError(f"line {number}: {model} instance '{name}' has {len(nets)} nets, "
                             f"not {len(TERMINALS[model])}")
        elements.append(Element(name, model, tuple(net.lower() for net in nets), words, number,
                                 parameters_of(words, len(nets) + 2)))
    names = [element.name.lower() for element in elements]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NoiseError(f"cell {cell} names {', '.join(repeated)} more than once")
    return Netlist(cell, tuple(ports), tuple(elements), tuple(other))


def groups(netlist: Netlist) -> dict:
    """Name each element's group: devices of one kind and size on the same nets are one device."""
    first = {}
    named = {}
    for element in netlist.elements:
        key = element.signature()
        first.setdefault(key, element.name)
        named[element.name] = first[key]
    return named


def device_path(instance: str, name: str) -> str:
    return f"{instance}.{name}".lower()


def references(element: Element, instance: str) -> tuple:
    """Return the .noise names of an element's generators that the injector stands in for."""
    path = device_path(instance, element.name)
    if element.kind == HBT:
        return tuple(f"q.{path}.qnpn13g2_{kind}" for kind in HBT_GENERATORS)
    if element.kind == RPPD:
        return tuple(f"n.{path}.nr1_{part}" for part in RPPD_PARTS)
    if element.kind in MOS:
        return (f"n.{path}.{MOS_INNER[element.kind]}_idid",)
    if element.kind == "resistor":
        return (f"r.{path}_thermal",)
    return ()


# Operating point

def save_cards(netlist: Netlist, instance: str) -> list:
    """Return the .save cards of the device values that the sizing reads."""
    cards = []
    for element in netlist.elements:
        path = device_path(instance, element.name)
        if element.kind == HBT:
            inner = f"@q.{path}.qnpn13g2"
            cards.append(f".save {inner}[ic] {inner}[ib] {inner}[gx] v({path}.t)")
        elif element.kind == RPPD:
            cards.append(f".save @n.{path}.nr1[r_dc]")
        elif element.kind in MOS:
            cards.append(f".save @n.{path}.{MOS_INNER[element.kind]}[sid]")
    return cards


def model_prints(netlist: Netlist, instance: str) -> list:
    """Return control lines that print each npn13G2's model values as 'name = value'."""
    lines = []
    for element in netlist.of_kind(HBT):
        model = f"@{device_path(instance, element.name)}:npn13g2_nx_vbic"
        lines.extend(f"print {model}[{value}]" for value in MODEL_VALUES)
    return lines


def read_models(log: str, netlist: Netlist, instance: str) -> dict:
    """Collect each npn13G2's printed model values from an ngspice log."""
    printed = {}
    for match in re.finditer(r"^@(\S+?):npn13g2_nx_vbic\[(\w+)\] = (\S+)$", log, re.M | re.I):
        try:
            printed[(match.group(1).lower(), match.group(2).lower())] = float(match.group(3))
        except ValueError as error:
            raise NoiseError(f"the model value '{match.group(0)}' is garbled") from error
    models = {}
    for element in netlist.of_kind(HBT):
        path = device_path(instance, element.name)
        missing = [value for value in MODEL_VALUES if (path, value) not in printed]
        if missing:
            raise NoiseError(f"the operating-point run printed no {', '.join(missing)} for the "
                             f"model of {element.name}")
        models[element.name] = {value: printed[(path, value)] for value in MODEL_VALUES}
    return models


def saved(plot: spice.Plot, name: str, what: str) -> float:
    values = plot.vector(name)
    if values is None:
        raise NoiseError(f"the operating point holds no {name} ({what})")
    value = float(values[0])
    if not math.isfinite(value):
        raise NoiseError(f"the operating point's {name} ({what}) is {value!r}")
    return value


def hbt_point(element: Element, plot: spice.Plot, probe: spice.Probe, instance: str,
              model: dict) -> HbtPoint:
    path = device_path(instance, element.name)
    inner = f"@q.{path}.qnpn13g2"
    volts = {terminal: float(probe.voltage(plot, net, "the operating point")[0])
             for terminal, net in element.terminals.items()}
    return HbtPoint(vbe=volts["b"] - volts["e"], vce=volts["c"] - volts["e"],
                    vse=volts["s"] - volts["e"],
                    ic=saved(plot, f"{inner}[ic]", f"collector current of {element.name}"),
                    ib=saved(plot, f"{inner}[ib]", f"base current of {element.name}"),
                    gx=saved(plot, f"{inner}[gx]", f"inner base conductance of {element.name}"),
                    rise=saved(plot, f"{path}.t", f"self-heating of {element.name}"),
                    model=model)


# Quasi-static tables

def table_cards(netlist: Netlist, points: dict, prefix: str = "table") -> list:
    """Return a copy of each npn13G2 for every distinct operating point, for one .dc sweep.

    POINTS maps (device, state) to its HbtPoint. Each copy holds the
    device's collector and substrate at their operating-point voltages
    against its emitter, and takes its base from the swept node.
    """
    cards, seen = [f"V{prefix}_sweep {prefix}_sweep 0 dc 0"], {}
    for (name, state), point in sorted(points.items()):
        element = next(element for element in netlist.elements if element.name == name)
        key = (name, round(point.vce, 4), round(point.vse, 4))
        if key in seen:
            continue
        copy = f"{prefix}_{len(seen)}"
        seen[key] = copy
        words = list(element.words)
        words[0] = f"X{copy}"
        words[1:5] = [f"{copy}_c", f"{copy}_b", "0", f"{copy}_s"]
        cards += [f"V{copy}_c {copy}_c 0 dc {point.vce!r}",
                  f"V{copy}_s {copy}_s 0 dc {point.vse!r}",
                  f"V{copy}_b {copy}_b {prefix}_sweep dc 0",
                  " ".join(words)]
    return cards, seen


def table_range(vbes) -> tuple:
    low = max(0.0, min(vbes) - TABLE_BELOW)
    high = max(vbes) + TABLE_ABOVE
    return low, high


def sweep_line(low: float, high: float, prefix: str = "table") -> str:
    """Return the .dc sweep of the table copies, two steps past each end of the knots."""
    return (f"dc V{prefix}_sweep {max(0.0, low - 2 * TABLE_STEP)!r} {high + 2 * TABLE_STEP!r} "
            f"{TABLE_STEP!r}")


def table_from_sweep(vbe, collector, base, knots) -> Table:
    """Build a table at KNOTS from a fine sweep, with each current floored at zero.

    A reverse-biased junction leaks a little negative current, and the base
    current of a device near avalanche turns negative, so the floor keeps
    every root defined. The root is tabulated, so ngspice never takes one.
    """
    vbe = numpy.asarray(vbe, dtype=float)
    if not numpy.all(numpy.isfinite(vbe)):
        raise NoiseError("the table sweep's base-emitter voltage is not a number")
    order = numpy.argsort(vbe)
    vbe = vbe[order]
    if len(vbe) < 2 or numpy.any(numpy.diff(vbe) <= 0):
        raise NoiseError("the table sweep holds fewer than two distinct base-emitter voltages")
    knots = numpy.asarray(sorted(set(float(knot) for knot in knots)))
    if knots[0] < vbe[0] - 1e-9 or knots[-1] > vbe[-1] + 1e-9:
        raise NoiseError(f"the table's knots {knots[0]:.4f} to {knots[-1]:.4f} V lie outside the "
                         f"sweep {vbe[0]:.4f} to {vbe[-1]:.4f} V")
    roots = {}
    for label, current in (("collector", collector), ("base", base)):
        current = numpy.asarray(current, dtype=float)[order]
        if not numpy.all(numpy.isfinite(current)):
            raise NoiseError(f"the {label} current of the table sweep is not a number")
        floored = numpy.maximum(numpy.interp(knots, vbe, current), 0.0)
        roots[label] = tuple(shot_amplitude(value) for value in floored)
    return Table(tuple(float(knot) for knot in knots), roots["collector"], roots["base"])


def knots_for(vbes, low: float, high: float, count: int = TABLE_POINTS) -> list:
    """Return COUNT knots from LOW to HIGH that include each operating point's VBE.

    Each operating point takes the place of the nearest evenly spaced inner
    knot, so that the table keeps its COUNT knots and both of its ends.
    """
    fixed = sorted(set(round(value, 9) for value in vbes))
    if len(fixed) > count - 2:
        raise NoiseError(f"{len(fixed)} operating points do not fit among {count} knots")
    knots = [float(value) for value in numpy.linspace(low, high, count)]
    free = list(range(1, count - 1))
    for point in fixed:
        nearest = min(free, key=lambda index: abs(knots[index] - point))
        knots[nearest] = point
        free.remove(nearest)
    return sorted(knots)


def table_density(table: Table, roots, vbe: float) -> float:
    """Return the shot density 2 q I that a table gives at VBE, as its pwl() does."""
    return float(numpy.interp(vbe, table.vbe, roots)) ** 2


def pwl(control: str, voltages, values) -> str:
    pairs = ", ".join(f"{volt:.6g}, {value:.9g}" for volt, value in zip(voltages, values))
    return f"pwl({control}, {pairs})"


# Injection

def source_name(device: str, kind: str) -> str:
    return f"Vnoise_{device}_{kind}".lower()


def random_source(name: str, plus: str, minus: str, density: float, step: float) -> str:
    """Return a zero-mean Gaussian random source of one-sided density DENSITY, AC magnitude 0.

    ngspice 45 fills trnoise's pool at start-up from the process number, out
    of reach of any seed, while TRRANDOM's Gaussian draws follow the deck's
    seed. Each value is held for STEP, which gives the same 2 NA^2 NT.
    """
    return (f"{name} {plus} {minus} dc 0 ac 0 "
            f"trrandom(2 {step!r} 0 {amplitude(density, step)!r} 0)")


def inject_hbt(element: Element, point: HbtPoint, table: Table, celsius: float, step: float,
               group: str, instance: str, rbp_at_base: bool = False) -> tuple:
    """Return the cards of one npn13G2 with its generators, and the generators.

    The shot sources are terminal currents with fully correlated voltages in
    the base and emitter leads, which put them between the inner base or
    collector and the inner emitter, where .noise has them. ngspice 45 puts the
    thermal noise of rbp across the emitter resistance, and so does this.
    RBP_AT_BASE puts it in the base lead instead, where rbp sits, for a figure
    that is printed for information and that no .noise run can check.
    """
    name = element.name.lower()
    nets = element.terminals
    resistances = hbt_resistances(point, celsius)
    kelvin = celsius + KELVIN
    base_lead = resistances["rbx"] + 1.0 / point.gx
    node = f"noise_{name}"
    control = f"v({nets['b']}, {nets['e']})"

    words = list(element.words)
    words[2], words[3] = f"{node}_b", f"{node}_e"
    generators = []

    def generator(kind, density, modulated):
        found = Generator(element.name, kind, source_name(name, kind), density, modulated,
                          (f"q.{device_path(instance, element.name)}.qnpn13g2_{kind}",), group)
        generators.append(found)
        return found.source

    rb = generator("rb", 4 * BOLTZMANN * kelvin * resistances["rbx"], False)
    rbi = generator("rbi", 4 * BOLTZMANN * kelvin / point.gx, False)
    re_ = generator("re", 4 * BOLTZMANN * kelvin * resistances["re"], False)
    rbp_density = (4 * BOLTZMANN * kelvin * resistances["rbp"] if rbp_at_base
                   else 4 * BOLTZMANN * kelvin / resistances["rbp"] * resistances["re"] ** 2)
    rbp = generator("rbp", rbp_density, False)
    ic = generator("ic", table_density(table, table.collector, point.vbe), True)
    ib = generator("ib", table_density(table, table.base, point.vbe), True)

    cards = [f"* {element.name} and its noise",
             " ".join(words),
             random_source(rb, nets["b"], f"{node}_b1", generators[0].density, step),
             random_source(rbi, f"{node}_b1", f"{node}_b2", generators[1].density, step)]
    if rbp_at_base:
        cards += [random_source(rbp, f"{node}_b2", f"{node}_b3", generators[3].density, step),
                  f"B{node}_bl {node}_b3 {node}_b v = {base_lead!r} * i(V{node}_sib)",
                  random_source(re_, f"{node}_e", f"{node}_e2", generators[2].density, step)]
    else:
        cards += [f"B{node}_bl {node}_b2 {node}_b v = {base_lead!r} * i(V{node}_sib)",
                  random_source(re_, f"{node}_e", f"{node}_e1", generators[2].density, step),
                  random_source(rbp, f"{node}_e1", f"{node}_e2", generators[3].density, step)]
    cards += [f"B{node}_el {node}_e2 {nets['e']} v = {resistances['re']!r} * "
              f"(i(V{node}_sic) + i(V{node}_sib))",
              random_source(ic, f"{node}_uic", "0", 1.0, step),
              random_source(ib, f"{node}_uib", "0", 1.0, step),
              f"B{node}_ic {nets['c']} {node}_ic i = v({node}_uic) * "
              + pwl(control, table.vbe, table.collector),
              f"V{node}_sic {node}_ic {nets['e']} dc 0",
              f"B{node}_ib {nets['b']} {node}_ib i = v({node}_uib) * "
              + pwl(control, table.vbe, table.base),
              f"V{node}_sib {node}_ib {nets['e']} dc 0"]
    return cards, generators


def inject_two_terminal(element: Element, density: float, step: float, group: str,
                        instance: str) -> tuple:
    """Return a resistor's or MOS channel's card with a current source across it."""
    name = element.name.lower()
    plus, minus = (element.terminals["d"], element.terminals["s"]) if element.kind in MOS \
        else element.nets[:2]
    kind = {"resistor": "parasitic"}.get(element.kind,
                                          "channel" if element.kind in MOS else "thermal")
    found = Generator(element.name, kind, source_name(name, kind), density, False,
                      references(element, instance), group)
    return [" ".join(element.words), *current_source(found, plus, minus, step)], [found]


def current_source(generator: Generator, plus: str, minus: str, step: float) -> list:
    """Return a random current from PLUS to MINUS, a random voltage driving a transconductance.

    A current source's own TRRANDOM showed in its saved current but drove
    nothing in the mixer's transient, so each current comes from a G element.
    """
    node = f"{generator.source}_u"
    return [random_source(generator.source, node, "0", generator.density, step),
            f"G{generator.source[1:]} {plus} {minus} {node} 0 1"]


@dataclass(frozen=True)
class DevicePoint:
    """What the sizing of one element reads at the operating point."""
    hbt: HbtPoint = None
    ohms: float = None
    channel: float = None


def multiplier_of(name: str, parameters: dict) -> float:
    """Return an element's m=, 1 when it has none, refusing a garbled or non-positive one."""
    text = parameters.get("m", "1")
    try:
        value = spice_number(text)
    except MeasureError as error:
        raise NoiseError(f"{name} is garbled: its multiplier '{text}' is not a number") from error
    if not value > 0:
        raise NoiseError(f"{name} has a multiplier of {value!r}")
    return value


def rppd_ohms(element: Element, plot: spice.Plot, instance: str) -> float:
    """Return an rppd's resistance, its unit's r_dc over its multiplier."""
    path = device_path(instance, element.name)
    unit = saved(plot, f"@n.{path}.nr1[r_dc]", f"resistance of {element.name}")
    if not unit > 0:
        raise NoiseError(f"{element.name} reads {unit!r} ohm")
    return unit / multiplier_of(element.name, element.parameters)


def device_points(netlist: Netlist, plot: spice.Plot, probe: spice.Probe, instance: str,
                  models: dict) -> dict:
    """Read each element's operating-point values that its noise sizing needs."""
    points = {}
    for element in netlist.elements:
        if element.kind == HBT:
            points[element.name] = DevicePoint(hbt=hbt_point(element, plot, probe, instance,
                                                             models[element.name]))
        elif element.kind == RPPD:
            points[element.name] = DevicePoint(ohms=rppd_ohms(element, plot, instance))
        elif element.kind in MOS:
            path = device_path(instance, element.name)
            points[element.name] = DevicePoint(channel=saved(
                plot, f"@n.{path}.{MOS_INNER[element.kind]}[sid]",
                f"channel noise of {element.name}"))
        elif element.kind == "resistor":
            points[element.name] = DevicePoint(
                ohms=element.parameters["value"] / multiplier_of(element.name,
                                                                 element.parameters))
    return points


def inject(netlist: Netlist, points: dict, tables: dict, celsius: float, step: float,
           instance: str, rbp_at_base: bool = False) -> tuple:
    """Write subcircuit CELL with a random source for every generator, and list the generators.

    POINTS come from device_points and TABLES map each npn13G2 to its Table.
    Every parasitic resistor gets a source. Capacitors get none: the kit's
    cap_cmim noise lies in a series resistance that .noise ranks with the
    other generators left out.
    """
    named = groups(netlist)
    lines = [f".subckt {netlist.cell} {' '.join(netlist.ports)}", *netlist.other]
    generators = []
    for element in netlist.elements:
        point = points.get(element.name)
        if element.kind == HBT:
            cards, found = inject_hbt(element, point.hbt, tables[element.name], celsius, step,
                                      named[element.name], instance, rbp_at_base)
        elif element.kind == RPPD:
            cards, found = inject_two_terminal(
                element, thermal_current_density(point.ohms, celsius), step,
                named[element.name], instance)
        elif element.kind in MOS:
            cards, found = inject_two_terminal(element, point.channel, step,
                                               named[element.name], instance)
        elif element.kind == "resistor":
            cards, found = inject_two_terminal(
                element, thermal_current_density(point.ohms, celsius), step,
                named[element.name], instance)
        else:
            cards, found = [" ".join(element.words)], []
        lines.extend(cards)
        generators.extend(found)
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n", generators


# Bench resistors

def bench_resistors(body, celsius: float, step: float) -> tuple:
    """Add a thermal source across each resistor of a bench's top level.

    A resistor's own temp= sets its noise temperature, as it sets .noise's, so
    the 50 ohm source resistor held at 290 K is sized at 290 K.
    """
    lines, generators, depth = [], [], 0
    for line in joined(body):
        lines.append(line)
        words = spice.tokens(line.strip()) if line.strip() and not line.strip().startswith("*") \
            else []
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        if depth or keyword[0] != "r":
            continue
        value = element_value(words, 0)
        parameters = parameters_of(words, 4)
        unknown = sorted(set(parameters) - {"m", "temp", "dtemp"})
        if unknown or {"temp", "dtemp"} <= set(parameters):
            raise NoiseError(f"bench resistor {words[0]} has "
                             f"{', '.join(unknown or ['both temp and dtemp'])}, which the "
                             "injector cannot size")
        multiplier = multiplier_of(f"bench resistor {words[0]}", parameters)
        try:
            temperature = celsius
            if "temp" in parameters:
                temperature = spice_number(parameters["temp"])
            elif "dtemp" in parameters:
                temperature = celsius + spice_number(parameters["dtemp"])
        except MeasureError as error:
            raise NoiseError(f"bench resistor {words[0]} is garbled: {error}") from error
        density = thermal_current_density(value / multiplier, temperature)
        name = words[0].lower()
        found = Generator(words[0], "thermal", source_name(name, "thermal"), density, False,
                          (f"{name}_thermal",), words[0])
        generators.append(found)
        lines.extend(current_source(found, words[1], words[2], step))
    return lines, generators


def joined(body) -> list:
    """Join each continuation line of a bench's top level to the card above it."""
    lines = []
    for line in body:
        if line.strip().startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + line.strip()[1:].strip()
        else:
            lines.append(line)
    return lines


def hold_temperatures(body, celsius: float) -> list:
    """Rewrite each top-level resistor's temp= as the dtemp= that gives it at CELSIUS.

    ngspice 45 takes a resistor's temp= for its noise as that many degrees
    above 300.15 K at every circuit temperature, so temp=16.85 reads 317 K in
    .noise. dtemp= gives the intended temperature.
    """
    lines, depth = [], 0
    for line in joined(body):
        words = spice.tokens(line.strip()) if line.strip() and not line.strip().startswith("*") \
            else []
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not depth and keyword.startswith("r"):
            parameters = parameters_of(words, 4)
            if {"temp", "dtemp"} <= set(parameters):
                raise NoiseError(f"bench resistor {words[0]} has both temp and dtemp")
            if "temp" in parameters:
                try:
                    offset = spice_number(parameters["temp"]) - celsius
                except MeasureError as error:
                    raise NoiseError(f"bench resistor {words[0]} is garbled: {error}") from error
                line = " ".join(f"dtemp={offset!r}" if word.lower().startswith("temp=") else word
                                for word in words)
        lines.append(line)
    return lines


# Command

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Run the operating point of a cell in its bench with a DC current between "
                    "its quad bases, and write a copy of the cell with a random source for every "
                    "noise generator.")
    spice.add_arguments(parser, "step folders'")
    parser.add_argument("--lo", required=True, type=lambda text: text.split(","),
                        help="the bench's two LO sources, held at DC")
    parser.add_argument("--lo-bases", required=True, type=lambda text: text.split(","),
                        help="the cell's two quad base nets, as p,n")
    parser.add_argument("--lo-current", type=float, default=0.0,
                        help="DC current from the n base to the p base in amperes; 0 gives "
                             "zero differential LO")
    parser.add_argument("--step", type=float, default=10e-12,
                        help="sample time of the random sources in seconds")
    parser.add_argument("--out", type=Path, default=None,
                        help="the injected copy, injected.spice in the run folder by default")
    args = parser.parse_args(argv)

    from wesmi import noise_check
    try:
        spice.check_arguments(args)
        args.input, args.output = None, None
        setup = noise_check.read_setup(args)
        path = noise_check.write_state(setup, Path(args.dir), args.lo_current, args.step,
                                       args.out, report=lambda line: print(line, flush=True))
    except SpiceError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    print(f"noise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
