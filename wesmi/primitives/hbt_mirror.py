"""Emitter-degenerated npn13G2 mirror"""

import math
from dataclasses import dataclass
from pathlib import Path

from wesmi import pcell
from wesmi.kit import Kit
from wesmi.magic import Box, Cell, Drawn, MagicError
from wesmi.primitives.hbt_quad import BAR_PAD, COLLECTOR_CUTS, CUT_MARGIN
from wesmi.primitives.wiring import (CUT, CUT_PITCH, ENCLOSURE, PITCH, WIRE, cuts, horizontal, snap,
                                    span, vertical)
from wesmi.sizing import SizingError, kit_values, whole

PORTS = ("in", "out", "gnd", "sub")
TOLERANCE = 0.02
MAX_UNIT_LENGTH = 500.0
MIN_UNIT_LENGTH = 0.5

# Activ width of the npn13G2 PCell at Nx = 1 and its growth for each further
# emitter, which fix the pitch before any export. draw checks them.
NPN_ACTIV = 6300
NPN_ACTIV_STEP = 1850

# Clearance between neighbouring rppd PCells, whose outline reaches 0.2 um past their width
RESISTOR_GAP = 600
RESISTOR_OUTLINE = 200
MAX_RESISTOR_CUTS = 4

FIRST_TRACK_GAP = 740
BASE_DROP = 1000
EMITTER_CUTS = 4
BAR_TO_RESISTOR = 400

# The ground bus carries every emitter current of the mirror, so it is drawn
# twice the strap width on both Metal2 and Metal3 to keep its drop well under
# a millivolt, and the straps that join it to the ring are as wide
BUS = 2 * WIRE
STRAP = 2 * WIRE
BUS_TOP_INSET = 80
STRAP_FOOT = 180


def row_order(units: int, ratio: int) -> list:
    """Return the active HBT row, Q2 as A and Q3 as B, mirrored about its centre."""
    a_count, b_count = units, units * ratio
    half_a, half_b = a_count // 2, b_count // 2
    total = half_a + half_b
    half = []
    for index in range(total):
        before = math.floor(index * half_a / total)
        after = math.floor((index + 1) * half_a / total)
        half.append("A" if after > before else "B")
    middle = ["A"] * (a_count % 2) + ["B"] * (b_count % 2)
    return half + middle + half[::-1]


def resistor_unit(ohms: float, units: int, width: float, limit: int):
    """Choose the rppd unit and its count under each HBT unit for a degeneration of OHMS.

    Return (count, length) for the least count, up to LIMIT, whose unit is at
    least the minimum length and gives OHMS within TOLERANCE. Raise SizingError
    if no count can make it.
    """
    for count in range(1, limit + 1):
        target = ohms * units * count
        exact = (target - 2 * pcell.RPPD_HEAD / width) * (width + pcell.RPPD_WIDTH_OFFSET) / pcell.RPPD_SHEET
        if exact > MAX_UNIT_LENGTH:
            raise SizingError(f"degeneration = {ohms} needs an rppd unit of {exact:.1f} um, "
                              f"longer than {MAX_UNIT_LENGTH} um", "degeneration")
        if exact < MIN_UNIT_LENGTH:
            continue
        length = snap(exact * 1000) / 1000
        made = pcell.rppd_ohms(width, length) / (units * count)
        if abs(made / ohms - 1) <= TOLERANCE:
            return count, length
    raise SizingError(f"degeneration = {ohms} cannot be made from {width} um rppd units, "
                      f"{limit} or fewer under each npn13G2 unit, each at least {MIN_UNIT_LENGTH} um long",
                      "degeneration")


@dataclass
class HbtMirror:
    """Q2 diode-connected and Q3 mirroring it, with rppd degeneration R2 and R3, and end dummies."""
    name: str = "hbt_mirror"
    ratio: int = 1
    degeneration: float = 30.0
    units: int = 2
    nx: int = 2
    resistor_width: float = 2.0
    ports = PORTS

    def __post_init__(self):
        whole("ratio", self.ratio)
        whole("units", self.units)
        value = self.degeneration
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"degeneration = {value!r} is not a resistance in ohm above 0",
                              "degeneration")
        kit_values("npn13G2", {"Nx": ("nx", self.nx)})
        kit_values("rppd", {"w": ("resistor_width", self.resistor_width)})

        # Fit the resistor units of each HBT unit within its pitch
        pitch = self.hbt_pitch()
        widest = self.widest_resistor()
        if snap(self.resistor_width * 1000) > widest:
            raise SizingError(f"resistor_width = {self.resistor_width} is wider than {widest / 1000:g} um, "
                              f"the widest rppd unit that fits the {pitch / 1000:g} um pitch of "
                              f"npn13G2 units of Nx = {self.nx}", "resistor_width")
        footprint = snap(self.resistor_width * 1000) + 2 * RESISTOR_OUTLINE
        limit = pitch // (footprint + RESISTOR_GAP)
        self.per_unit, self.length = resistor_unit(self.degeneration, self.units,
                                                   self.resistor_width, limit)
        kit_values("rppd", {"l": ("degeneration", self.length)})
        self.order = row_order(self.units, self.ratio)

    def hbt_pitch(self) -> int:
        """Pitch of npn13G2 units that share their PCell rings, in nm."""
        return NPN_ACTIV + NPN_ACTIV_STEP * (self.nx - 1) - pcell.NPN_RING

    def widest_resistor(self) -> int:
        """Width of the widest rppd unit that fits one under each npn13G2 unit, in nm."""
        return self.hbt_pitch() - 2 * RESISTOR_OUTLINE - RESISTOR_GAP

    @property
    def unit_ohms(self) -> float:
        return pcell.rppd_ohms(self.resistor_width, self.length)

    @property
    def r2_ohms(self) -> float:
        return self.unit_ohms / (self.units * self.per_unit)

    @property
    def r3_ohms(self) -> float:
        return self.unit_ohms / (self.units * self.ratio * self.per_unit)

    def devices(self):
        """List each unit as (instance, terminals, model text) in row order.

        Every npn13G2 unit has its own emitter node and its own rppd units, so
        that each column of the row is the same circuit drawn the same way.
        """
        hbt = f"npn13G2 Nx={self.nx} le=0.9u we=0.07u"
        rppd = f"rppd w={pcell.Length.text(str(self.resistor_width))} l={pcell.Length.text(str(self.length))} b=0"
        nets = {"A": ("in", "in"), "B": ("out", "in")}
        names = {"A": ("Q2", "R2", "e2"), "B": ("Q3", "R3", "e3")}
        counts = {"A": 0, "B": 0}
        units = [("XQD1", ("gnd", "gnd", "gnd", "sub"), hbt),
                 ("XRD1", ("gnd", "gnd", "sub"), rppd)]
        for device in self.order:
            transistor, resistor, node = names[device]
            collector, base = nets[device]
            counts[device] += 1
            emitter = f"{node}_{counts[device]}"
            units.append((f"X{transistor}_{counts[device]}", (collector, base, emitter, "sub"), hbt))
            for part in range(self.per_unit):
                number = (counts[device] - 1) * self.per_unit + part + 1
                units.append((f"X{resistor}_{number}", ("gnd", emitter, "sub"), rppd))
        units += [("XQD2", ("gnd", "gnd", "gnd", "sub"), hbt),
                  ("XRD2", ("gnd", "gnd", "sub"), rppd)]
        return units

    def netlist(self, ports=PORTS, nets=None) -> str:
        """Write the subcircuit from the intended connectivity, never from the layout."""
        nets = nets or {}
        lines = [f"* {self.name}: npn13G2 mirror of ratio {self.ratio} with rppd degeneration, "
                 f"written by wesmi",
                 f"* R2 {self.r2_ohms:.2f} ohm, R3 {self.r3_ohms:.2f} ohm, "
                 f"{self.per_unit} rppd units under each npn13G2 unit",
                 f".subckt {self.name} {' '.join(ports)}"]
        for instance, terminals, model in self.devices():
            lines.append(f"{instance} {' '.join(nets.get(net, net) for net in terminals)} {model}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def draw(self, cell: Cell, kit: Kit, cache: Path, standalone: bool = True) -> Drawn:
        """Draw the HBT row with the first dummy's origin at 0, 0 and the resistor row below it."""
        unit = pcell.export("npn13G2", {"Nx": self.nx}, kit, cache)
        resistor = pcell.export("rppd", {"w": self.resistor_width, "l": self.length, "b": 0}, kit, cache)
        ax0, ay0, ax1, ay1 = unit.activ
        pitch = (ax1 - ax0) - pcell.NPN_RING
        if pitch != self.hbt_pitch():
            raise MagicError(f"{unit.cell} gives a pitch of {pitch} nm, where the resistor units "
                             f"were fitted to {self.hbt_pitch()} nm")
        collector, base, emitter = (Box(*unit.pin(name)) for name in ("C", "B", "E"))
        centre = snap((collector.x0 + collector.x1) / 2)
        columns = len(self.order) + 2
        last = columns - 1

        def column_x(column):
            return column * pitch + centre

        def boundary_x(column):
            return column * pitch + ax0 + pcell.NPN_RING // 2

        def middle(pin):
            return snap((pin.y0 + pin.y1) / 2)

        c_y, b_y, e_y = middle(collector), middle(base), middle(emitter)

        # Tracks above and below the HBT row
        in_y = collector.y1 + FIRST_TRACK_GAP
        out_y = in_y + PITCH
        base_y = b_y - BASE_DROP
        emitter_y = base_y - PITCH

        # Resistor row, its top pins below the emitter bars
        bottom_pin, top_pin = (Box(*box) for box in resistor.boxes("metal1_pin"))
        resistor_y = emitter_y - WIRE // 2 - BAR_TO_RESISTOR - resistor.bbox[3]
        top_y = resistor_y + middle(top_pin)
        bottom_y = resistor_y + middle(bottom_pin)
        pin_x = snap((top_pin.x0 + top_pin.x1) / 2)
        bus_top = resistor_y + bottom_pin.y1 + BUS_TOP_INSET
        bus_y = bus_top - BUS // 2
        resistor_cuts = max(1, min(MAX_RESISTOR_CUTS, (top_pin.width - 2 * ENCLOSURE + CUT_PITCH - CUT) // CUT_PITCH))
        strap = span(resistor_cuts)

        # Resistor centres, PER_UNIT under each active HBT unit and a dummy at each end
        step = pitch / self.per_unit
        offsets = [snap((part - (self.per_unit - 1) / 2) * step) for part in range(self.per_unit)]
        resistors = []
        for column, device in enumerate(self.order, start=1):
            for offset in offsets:
                resistors.append((column_x(column) + offset, device))
        step = snap(step)
        resistors = ([(resistors[0][0] - step, "D")] + resistors + [(resistors[-1][0] + step, "D")])

        # Place the HBT row
        for column in range(columns):
            cell.place(unit, column * pitch, 0)

        # Place the resistor row
        for x, _ in resistors:
            cell.place(resistor, x - pin_x, resistor_y)

        # Strap each active HBT unit
        for column, device in enumerate(self.order, start=1):
            x = column_x(column)
            track = in_y if device == "A" else out_y

            # Collector up on metal2 to its metal3 track
            cuts(cell, "v1", x, c_y, columns=COLLECTOR_CUTS)
            half = span(COLLECTOR_CUTS) // 2
            cell.paint("m2", Box(x - half, c_y - CUT_MARGIN, x + half, c_y + BAR_PAD - CUT_MARGIN))
            vertical(cell, "m2", x, c_y, track + WIRE // 2)
            cuts(cell, "v2", x, track, rows=2)

            # Base down on metal2 to the base track
            cuts(cell, "v1", x, b_y)
            cell.paint("m2", Box.around(x, b_y, WIRE, BAR_PAD))
            vertical(cell, "m2", x, b_y, base_y - WIRE // 2)

            # Emitter down on metal4 to its own metal3 bar over its resistors
            width = span(EMITTER_CUTS)
            cuts(cell, "v2", x, e_y, rows=2, columns=EMITTER_CUTS)
            cell.paint("m3", Box.around(x, e_y, width, WIRE))
            cuts(cell, "v3", x, e_y, rows=2, columns=EMITTER_CUTS)
            vertical(cell, "m4", x, e_y + WIRE // 2, emitter_y - WIRE // 2, width=width)
            cuts(cell, "v3", x, emitter_y, rows=2, columns=EMITTER_CUTS)
            reach = max(width, offsets[-1] - offsets[0] + strap)
            horizontal(cell, "m3", emitter_y, x - reach // 2, x + reach // 2)

        # Strap each resistor top up on metal2 to its emitter bar
        for x, device in resistors:
            cuts(cell, "v1", x, top_y, columns=resistor_cuts)
            if device == "D":
                vertical(cell, "m2", x, top_y + STRAP_FOOT, bus_y, width=strap)
                continue
            vertical(cell, "m2", x, top_y - STRAP_FOOT, emitter_y + WIRE // 2, width=strap)
            cuts(cell, "v2", x, emitter_y, columns=resistor_cuts)

        # Tie every resistor bottom to the ground bus on metal2 and metal3
        left, right = resistors[0][0] - strap // 2, resistors[-1][0] + strap // 2
        cell.paint("m2", Box(left, bus_top - BUS, right, bus_top))
        for x, _ in resistors:
            cuts(cell, "v1", x, bottom_y, columns=resistor_cuts)
            cuts(cell, "v2", x, bus_y, rows=2, columns=resistor_cuts)

        # Tie each HBT dummy to a metal3 ground strap
        straps = []
        for column in (0, last):
            x = column_x(column)
            for y in (c_y, b_y):
                cuts(cell, "v1", x, y)
                cell.paint("m2", Box.around(x, y, WIRE, BAR_PAD))
                cuts(cell, "v2", x, y)
            cuts(cell, "v2", x, e_y)
            strap_box = Box(x - STRAP // 2, bus_top - BUS, x + STRAP // 2, out_y + WIRE // 2)
            cell.paint("m3", strap_box)
            straps.append(strap_box)

        # Run the Metal3 bus over the end resistors' Via2 arrays as well. A single
        # unit of 2 um or wider under each HBT takes four cuts, wider than the strap.
        cell.paint("m3", Box(min(straps[0].x0, left), bus_top - BUS, max(straps[1].x1, right), bus_top))

        # Run the collector and base tracks over the active columns
        start, end = boundary_x(1) - WIRE // 2, boundary_x(last) + WIRE // 2
        for y in (in_y, out_y):
            horizontal(cell, "m3", y, start, end)
        horizontal(cell, "m2", base_y, start, end)

        # Join the collector and base tracks of in on metal5 at both ends
        for x in (boundary_x(1), boundary_x(last)):
            vertical(cell, "m5", x, base_y - WIRE // 2, in_y + WIRE // 2)
            for y in (in_y, base_y):
                cell.paint("m4", Box.around(x, y, WIRE, WIRE))
                cuts(cell, "v3", x, y, rows=2)
                cuts(cell, "v4", x, y, rows=2)
            cell.paint("m3", Box.around(x, base_y, WIRE, WIRE))
            cuts(cell, "v2", x, base_y, rows=2)

        # Label the ports
        middle_x = snap((start + end) / 2)
        cell.label("in", "m3", Box.around(middle_x, in_y, 400, 400))
        cell.label("out", "m3", Box.around(middle_x, out_y, 400, 400))
        if standalone:
            cell.label("gnd", "m3", Box.around(middle_x, bus_y, 400, 400))

            # Label the substrate on pSD over the first dummy's PCell ring, as the quad does
            patch = Box(ax0, 0, ax0 + pcell.NPN_RING, pcell.NPN_RING)
            cell.paint("psd", patch)
            cell.label("sub", "psd", patch)

        # Give the ring the HBT row's Activ grown down over the resistor row and its bus
        extent = Box(ax0, min(bus_top - BUS, resistor_y + resistor.bbox[1]), last * pitch + ax1, ay1)
        return Drawn(extent, straps)
