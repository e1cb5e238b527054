"""Common-centroid npn13G2 switching quad"""

from dataclasses import dataclass
from pathlib import Path

from wesmi import pcell
from wesmi.kit import Kit
from wesmi.magic import Box, Cell, Drawn
from wesmi.sizing import kit_values
from wesmi.primitives.wiring import PITCH, WIRE, cuts, horizontal, snap, span, vertical

# Metal2 pad height on a PCell bar, which keeps it 0.21 um or more from the emitter plate
BAR_PAD = 280
EMITTER_PAD = 360

# The wide collector pad runs parallel to the emitter plate for over 1 um, where
# the kit asks 0.24 um of Metal2 space, so it starts just below its cuts and
# grows away from the plate
CUT_MARGIN = 105

# Four Via1 cuts on each collector bar keep the on device's 0.75 mA per unit
# under the kit's 0.4 mA per via at 105 C
COLLECTOR_CUTS = 4
BASE_OFFSET = 500
FIRST_TRACK_GAP = 740
PORTS = ("out_p", "out_n", "lo_p", "lo_n", "tail_a", "tail_b", "gnd", "sub")

# Devices of the two pairs as collector, base and emitter nets
DEVICES = {
    "Q5": ("out_p", "lo_p", "tail_a"),
    "Q6": ("out_n", "lo_n", "tail_a"),
    "Q7": ("out_p", "lo_n", "tail_b"),
    "Q8": ("out_n", "lo_p", "tail_b"),
}

# Rows ABBA over BAAB, where A takes lo_p and B takes lo_n, with a dummy at each end
ROWS = (("D", "Q5", "Q6", "Q7", "Q8", "D"),
        ("D", "Q6", "Q5", "Q8", "Q7", "D"))

# Channel tracks outward from each row, emitters nearest on metal4. The lower
# row takes each pair in the other order, so that both sides of a pair see the
# same neighbours and the same strap lengths over the whole quad.
CHANNELS = ((("tail_a", "m4"), ("tail_b", "m4"), ("out_p", "m3"), ("out_n", "m3"), ("gnd", "m3")),
            (("tail_b", "m4"), ("tail_a", "m4"), ("out_n", "m3"), ("out_p", "m3"), ("gnd", "m3")))

# Top-to-bottom joins on metal5, at the ring strip left of each column
JOINS = {1: "out_p", 2: "tail_a", 4: "tail_b", 5: "out_n"}


@dataclass
class HbtQuad:
    """Q5 to Q8 of the micromixer, each two PCell units, in two rows with end dummies."""
    name: str = "hbt_quad"
    nx: int = 2
    ports = PORTS

    def __post_init__(self):
        kit_values("npn13G2", {"Nx": ("nx", self.nx)})

    def devices(self):
        """List each unit as (instance, collector, base, emitter)."""
        units = []
        for row, names in enumerate(ROWS):
            for column, device in enumerate(names):
                if device == "D":
                    units.append((f"XD{row + 1}{column}", "gnd", "gnd", "gnd"))
                else:
                    units.append((f"X{device}{'AB'[row]}", *DEVICES[device]))
        return units

    def netlist(self, ports=PORTS, nets=None) -> str:
        """Write the subcircuit from the intended connectivity, never from the layout."""
        nets = nets or {}
        lines = [f"* {self.name}: common-centroid npn13G2 quad, written by wesmi",
                 f".subckt {self.name} {' '.join(ports)}"]
        for instance, collector, base, emitter in sorted(self.devices()):
            terminals = [nets.get(net, net) for net in (collector, base, emitter, "sub")]
            lines.append(f"{instance} {' '.join(terminals)} npn13G2 Nx={self.nx} le=0.9u we=0.07u")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def draw(self, cell: Cell, kit: Kit, cache: Path, standalone: bool = True,
             lo_labels: bool = True) -> Drawn:
        """Draw the quad with the first dummy's origin at 0, 0; label gnd and sub if STANDALONE.

        Leave lo_p and lo_n unlabelled unless LO_LABELS, for a route that labels them at its
        far end. The LO tracks are kept in lo_tracks for that route.
        """
        unit = pcell.export("npn13G2", {"Nx": self.nx}, kit, cache)
        ax0, ay0, ax1, ay1 = unit.activ
        pitch = (ax1 - ax0) - pcell.NPN_RING
        row_y = (0, 2 * ay0 + pcell.NPN_RING)
        middle = ay0 + pcell.NPN_RING // 2
        collector, base, emitter = (Box(*unit.pin(name)) for name in ("C", "B", "E"))
        centre = snap((collector.x0 + collector.x1) / 2)

        def column_x(column):
            return column * pitch + centre

        def boundary_x(column):
            return column * pitch + ax0 + pcell.NPN_RING // 2

        def track_y(row, net):
            sense = 1 if row == 0 else -1
            first = collector.y1 + FIRST_TRACK_GAP
            index = [name for name, _ in CHANNELS[row]].index(net)
            return row_y[row] + sense * (first + index * PITCH)

        lo_y = {"lo_p": middle + PITCH // 2, "lo_n": middle - PITCH // 2}

        def pin_y(row, pin):
            y = (pin.y0 + pin.y1) / 2
            return snap(row_y[row] + (y if row == 0 else -y))

        # Place the units, the lower row mirrored so that its bases face the middle
        for row, names in enumerate(ROWS):
            for column in range(len(names)):
                cell.place(unit, column * pitch, row_y[row], mirror=row == 1)

        # Strap each active unit to its channel and the middle
        for row, names in enumerate(ROWS):
            sense = 1 if row == 0 else -1
            for column, device in enumerate(names):
                if device == "D":
                    continue
                c_net, b_net, e_net = DEVICES[device]
                x = column_x(column)
                c_y, b_y, e_y = (pin_y(row, pin) for pin in (collector, base, emitter))

                # Collector up on metal2 to its metal3 track
                cuts(cell, "v1", x, c_y, columns=COLLECTOR_CUTS)
                edges = sorted((c_y - sense * CUT_MARGIN, c_y + sense * (BAR_PAD - CUT_MARGIN)))
                half = span(COLLECTOR_CUTS) // 2
                cell.paint("m2", Box(x - half, edges[0], x + half, edges[1]))
                vertical(cell, "m2", x, c_y, track_y(row, c_net) + sense * WIRE // 2)
                cuts(cell, "v2", x, track_y(row, c_net), rows=2)

                # Emitter up on metal3 to its metal4 track
                cuts(cell, "v2", x, e_y, rows=2)
                vertical(cell, "m3", x, e_y - sense * EMITTER_PAD, track_y(row, e_net) + sense * WIRE // 2)
                cuts(cell, "v3", x, track_y(row, e_net), rows=2)

                # Base down on metal2 to its LO track, offset so the two rows pass
                bx = x - sense * BASE_OFFSET
                cuts(cell, "v1", bx, b_y)
                cell.paint("m2", Box.around(bx, b_y, WIRE, BAR_PAD))
                vertical(cell, "m2", bx, b_y, lo_y[b_net] - sense * WIRE // 2)
                cuts(cell, "v2", bx, lo_y[b_net])

        # Tie each dummy column on one metal3 strip between the gnd tracks
        straps = []
        for column in (0, len(ROWS[0]) - 1):
            x = column_x(column)
            for row in (0, 1):
                c_y, b_y, e_y = (pin_y(row, pin) for pin in (collector, base, emitter))
                for y in (c_y, b_y):
                    cuts(cell, "v1", x, y)
                    cell.paint("m2", Box.around(x, y, WIRE, BAR_PAD))
                    cuts(cell, "v2", x, y)
                cuts(cell, "v2", x, e_y)
            top, bottom = track_y(0, "gnd") + WIRE // 2, track_y(1, "gnd") - WIRE // 2
            vertical(cell, "m3", x, bottom, top)
            straps.append(Box(x - WIRE // 2, bottom, x + WIRE // 2, top))

        # Run the channel and LO tracks
        left, right = boundary_x(1) - WIRE // 2, boundary_x(5) + WIRE // 2
        for row in (0, 1):
            for net, layer in CHANNELS[row]:
                if net == "gnd":
                    horizontal(cell, layer, track_y(row, net),
                               column_x(0) - WIRE // 2, column_x(5) + WIRE // 2)
                else:
                    horizontal(cell, layer, track_y(row, net), left, right)
        for y in lo_y.values():
            horizontal(cell, "m3", y, left, right)
        self.lo_tracks = {net: Box(left, y - WIRE // 2, right, y + WIRE // 2) for net, y in lo_y.items()}

        # Join the two channels on metal5
        for column, net in JOINS.items():
            x = boundary_x(column)
            ends = (track_y(0, net), track_y(1, net))
            vertical(cell, "m5", x, ends[1] - WIRE // 2, ends[0] + WIRE // 2)
            for y in ends:
                if net.startswith("out"):
                    cell.paint("m4", Box.around(x, y, WIRE, WIRE))
                    cuts(cell, "v3", x, y, rows=2)
                cuts(cell, "v4", x, y, rows=2)

        # Label the ports
        middle_x = snap((left + right) / 2)
        for net, layer in CHANNELS[0]:
            if net != "gnd" or standalone:
                cell.label(net, layer, Box.around(middle_x, track_y(0, net), 400, 400))
        for net, y in lo_y.items():
            if lo_labels:
                cell.label(net, "m3", Box.around(middle_x, y, 400, 400))
        # Label the substrate on pSD over the first dummy's PCell ring, since that
        # ring has no contact and no metal reaches it
        if standalone:
            patch = Box(ax0, 0, ax0 + pcell.NPN_RING, pcell.NPN_RING)
            cell.paint("psd", patch)
            cell.label("sub", "psd", patch)

        activ = Box(ax0, row_y[1] - ay1, (len(ROWS[0]) - 1) * pitch + ax1, ay1)
        return Drawn(activ, straps)
