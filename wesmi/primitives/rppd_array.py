"""rppd resistor array with end dummies"""

import math
from dataclasses import dataclass
from pathlib import Path

from wesmi import pcell
from wesmi.kit import Kit
from wesmi.magic import Box, Cell, Drawn, MagicError
from wesmi.primitives.wiring import WIRE, cuts, horizontal, snap, vertical
from wesmi.sizing import SizingError, kit_values, whole

PORTS = ("a", "b", "gnd")

# Poly body to poly body. Below 0.82 um the SalBlock gap falls under Sal.b
# (0.42 um), and merging the SalBlocks instead leaves the pSD and EXTBlock of
# the heads 0.04 um apart, under pSD.b and EXTB.b (0.31 um).
BODY_GAP = 820

# Metal1 sizing for the largest current the mixer puts through an array,
# 1.5 mA in R1 to R4 and in each load, at the kit's 1 mA per um at 105 C
DESIGN_MA = 1.5
METAL1_MA_PER_UM = 1.0
PORT_BAR = 2000
MIN_LINK_BAR = 1000

# rppd ratings of the kit's PCell, per um of body width and per head contact
RPPD_MA_PER_UM = 1.2
CONTACT_MA = 0.3
CONTACT_PITCH_UM = 0.34
CONTACT_INSET_UM = 0.07
CONTACT_SPACE_UM = 0.18
PAD_INSET_UM = 0.04

LEVEL_GAP = 400
STRIP_GAP = 400
GROUND_GAP = 600


def row_order(series, parallel):
    """Return the row as (string, unit) pairs, both counted from 0, left to right.

    Each pair of series units forms a block that runs the strings forward and
    then back, so every string has one unit either side of the block's centre.
    An odd last unit of each string stands in a block of its own in forward order.
    """
    row = []
    for block in range(series // 2):
        row += [(string, 2 * block) for string in range(parallel)]
        row += [(string, 2 * block + 1) for string in reversed(range(parallel))]
    if series % 2:
        row += [(string, series - 1) for string in range(parallel)]
    return row


def node(string, unit, series):
    """Name the net on the far end of UNIT of STRING."""
    if unit == series - 1:
        return "b"
    return f"n{string + 1}_{unit + 1}"


def unit_ends(string, unit, series):
    """Return the bottom and top nets of one unit; even units run upward from their string's entry."""
    entry = "a" if unit == 0 else node(string, unit - 1, series)
    leave = node(string, unit, series)
    return (entry, leave) if unit % 2 == 0 else (leave, entry)


def levels(nets):
    """Give each net of one channel side a bar level, innermost 0, or raise MagicError if two nets cross."""
    spans = {net: (min(columns), max(columns)) for net, columns in nets.items()}
    for net, (low, high) in spans.items():
        for other, columns in nets.items():
            if other == net:
                continue
            inside = [low < column < high for column in columns]
            if any(inside) and not all(inside):
                raise MagicError(f"rppd_array nets {net} and {other} cross on one channel side")

    found = {}

    def level(net):
        if net not in found:
            low, high = spans[net]
            inner = [level(other) for other, (o_low, o_high) in spans.items()
                     if other != net and low < o_low and o_high < high]
            found[net] = 1 + max(inner) if inner else 0
        return found[net]

    for net in nets:
        level(net)
    return found


@dataclass
class RppdArray:
    """Identical straight rppd units, SERIES in each of PARALLEL strings, with DUMMIES at each end."""
    name: str = "rppd_array"
    w: float = 2.0
    l: float = 1.275
    series: int = 2
    parallel: int = 2
    dummies: int = 1
    ports = PORTS

    def __post_init__(self):
        whole("series", self.series)
        whole("parallel", self.parallel)
        whole("dummies", self.dummies)
        self.values = kit_values("rppd", {"w": ("w", self.w), "l": ("l", self.l), "b": ("b", 0)})
        self.w_um = float(self.values["w"].rstrip("u"))
        self.l_um = float(self.values["l"].rstrip("u"))

    @property
    def unit_ohms(self) -> float:
        return pcell.rppd_ohms(self.w_um, self.l_um)

    @property
    def ohms(self) -> float:
        """Nominal value at tt, 27 C, without wiring."""
        return self.series / self.parallel * self.unit_ohms

    @property
    def rated_ma(self) -> float:
        """Largest DC current at 105 C that the units, their heads and the Metal1 allow."""
        contacts = max(1, math.floor((self.w_um - 2 * CONTACT_INSET_UM + CONTACT_SPACE_UM + 1e-9)
                                     / CONTACT_PITCH_UM))
        limits = [RPPD_MA_PER_UM * self.w_um, CONTACT_MA * contacts,
                  METAL1_MA_PER_UM * (self.w_um - PAD_INSET_UM)]
        if self.series > 1:
            limits.append(METAL1_MA_PER_UM * self.bar_width("link") / 1000)
        return min(self.parallel * min(limits), METAL1_MA_PER_UM * PORT_BAR / 1000)

    def units(self):
        """List each unit as (instance, bottom net, top net, column), dummies included."""
        listed = []
        for column in range(self.dummies):
            listed.append((f"XD{column + 1}", "gnd", "gnd", column))
        for index, (string, unit) in enumerate(row_order(self.series, self.parallel)):
            bottom, top = unit_ends(string, unit, self.series)
            listed.append((f"XR{string + 1}_{unit + 1}", bottom, top, self.dummies + index))
        first = self.dummies + self.series * self.parallel
        for number in range(self.dummies):
            listed.append((f"XD{self.dummies + number + 1}", "gnd", "gnd", first + number))
        return listed

    def netlist(self, ports=PORTS, nets=None) -> str:
        """Write the subcircuit from the intended connectivity, never from the layout."""
        nets = nets or {}
        size = f"w={self.values['w']} l={self.values['l']} b=0"
        lines = [f"* {self.name}: {self.series} series by {self.parallel} parallel rppd units "
                 f"of {size}, {self.ohms:.2f} ohm nominal at tt, written by wesmi",
                 f".subckt {self.name} {' '.join(ports)}"]
        for instance, bottom, top, _ in sorted(self.units()):
            terminals = " ".join(nets.get(net, net) for net in (bottom, top, "sub"))
            lines.append(f"{instance} {terminals} rppd {size}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def bar_width(self, net):
        if net in ("a", "b"):
            return PORT_BAR
        per_string = DESIGN_MA / self.parallel / METAL1_MA_PER_UM * 1000
        return max(MIN_LINK_BAR, math.ceil(per_string / 100) * 100)

    def draw(self, cell: Cell, kit: Kit, cache: Path, standalone: bool = True) -> Drawn:
        """Draw the row with the first dummy's poly at x = 0 and the bodies from y = 0."""
        if not standalone:
            raise SizingError("guard_ring is refused: an rppd_array ties its dummies on its own gnd "
                              "and takes no guard ring", "guard_ring")
        unit = pcell.export("rppd", self.values, kit, cache)
        bottom_pad, top_pad = (Box(*box) for box in unit.boxes("metal1_pin"))
        body = Box(*unit.boxes("polyres")[0])
        pitch = body.width + BODY_GAP
        listed = self.units()
        columns = len(listed)

        def pad(column, side):
            box = bottom_pad if side == 0 else top_pad
            return Box(box.x0 + column * pitch, box.y0, box.x1 + column * pitch, box.y1)

        # Place the units
        for column in range(columns):
            cell.place(unit, column * pitch, 0)

        # Collect each channel side's nets by column, dummies apart
        sides = ({}, {})
        for _, bottom, top, column in listed:
            for side, net in ((0, bottom), (1, top)):
                if net != "gnd":
                    sides[side].setdefault(net, []).append(column)

        # Stack the bars of each side outward from the pads by level
        bars = {}
        outer = [bottom_pad.y0, top_pad.y1]
        for side, nets in enumerate(sides):
            level_of = levels(nets)
            sense = -1 if side == 0 else 1
            edge = outer[side]
            for level in range(max(level_of.values()) + 1):
                members = [net for net, found in level_of.items() if found == level]
                width = max(self.bar_width(net) for net in members)
                for net in members:
                    left, right = min(nets[net]), max(nets[net])
                    near, far = edge, edge + sense * width
                    bar = Box(pad(left, side).x0, min(near, far), pad(right, side).x1, max(near, far))
                    cell.paint("m1", bar)
                    bars[net] = bar

                    # Drop a pad-wide stub from each head to the bar
                    for column in nets[net]:
                        head = pad(column, side)
                        start = head.y0 if side == 0 else head.y1
                        if start != near:
                            cell.paint("m1", Box(head.x0, min(start, near), head.x1, max(start, near)))
                edge = edge + sense * (width + LEVEL_GAP)
            outer[side] = edge - sense * LEVEL_GAP

        # Tie the dummies of each end to a Metal1 strip outside them
        ground_y = outer[1] + GROUND_GAP + WIRE // 2
        strips = []
        for dummy_columns, sense in ((range(self.dummies), -1),
                                     (range(columns - self.dummies, columns), 1)):
            heads = [pad(column, 0) for column in dummy_columns]
            if sense < 0:
                low = heads[0].x0 - STRIP_GAP - WIRE
                high = heads[-1].x1
                x = low + WIRE // 2
            else:
                low = heads[0].x0
                high = heads[-1].x1 + STRIP_GAP + WIRE
                x = high - WIRE // 2
            cell.paint("m1", Box(low, bottom_pad.y0 - WIRE, high, bottom_pad.y0))
            cell.paint("m1", Box(low, top_pad.y1, high, top_pad.y1 + WIRE))
            vertical(cell, "m1", x, bottom_pad.y0 - WIRE, ground_y + WIRE // 2)
            cuts(cell, "v1", x, ground_y)
            strips.append(x)

        # Join both ends on a Metal2 bus above the top channel
        horizontal(cell, "m2", ground_y, strips[0] - WIRE // 2, strips[1] + WIRE // 2)

        # Label the ports at the middle of their bars
        for net in ("a", "b"):
            x, y = bars[net].center
            cell.label(net, "m1", Box.around(snap(x), snap(y), 400, 400))
        cell.label("gnd", "m2", Box.around(snap(sum(strips) / 2), ground_y, 400, 400))

        # Report the pSD extent, since an rppd has no Activ
        x0, y0, x1, y1 = unit.psd
        return Drawn(Box(x0, y0, x1 + (columns - 1) * pitch, y1))
