"""Contacted substrate guard ring"""

from dataclasses import dataclass

from wesmi.magic import Box, Cell, MagicError, ring_boxes
from wesmi.primitives.wiring import WIRE, cuts, snap, vertical

CONT_INSET = 70
MIN_RING = 300
TAB = 800


@dataclass
class GuardRing:
    """A closed Activ and pSD ring, contacted along its whole length, on Metal1 tied to gnd."""
    ring: float = 0.5

    def __post_init__(self):
        if snap(self.ring * 1000) < MIN_RING:
            raise MagicError(f"a guard ring of {self.ring} um is narrower than {MIN_RING / 1000} um, "
                             f"which leaves no room for a contact")

    def draw(self, cell: Cell, inner: Box, label: bool = True) -> Box:
        """Draw the ring around the opening INNER and return its outer edge."""
        width = snap(self.ring * 1000)
        outer = inner.grow(width)

        # Paint diffusion, then the contact inside it, then Metal1 over the whole ring
        for box in ring_boxes(outer, width):
            cell.paint("psd", box)
        for box in ring_boxes(outer.grow(-CONT_INSET), width - 2 * CONT_INSET):
            cell.paint("psc", box)
        for box in ring_boxes(outer, width):
            cell.paint("m1", box)

        if label:
            y = snap((outer.y0 + outer.y1) / 2)
            cell.label("gnd", "m1", Box(outer.x0, y - width // 2, outer.x0 + width, y + width // 2))
        return outer


def enclose(cell: Cell, drawn, ring: GuardRing, spacing: float) -> Box:
    """Ring a drawn HBT group at SPACING um from its Activ, and tie its gnd straps to the ring."""
    gap = snap(spacing * 1000)
    if gap < 0:
        raise MagicError(f"guard ring spacing {spacing} um is negative")
    outer = ring.draw(cell, drawn.activ.grow(gap))

    # Tie each metal3 strap to a Metal1 tab outside the top and bottom sides.
    # Each tab takes 2 by 2 cuts, so that the four tabs of a mirror carry its
    # 3 mA of ground current at the kit's 0.4 mA per via with room to spare.
    for strap in drawn.ground_straps:
        x = snap((strap.x0 + strap.x1) / 2)
        for edge, sense in ((outer.y1, 1), (outer.y0, -1)):
            y = edge + sense * TAB // 2
            cell.paint("m1", Box(x - WIRE // 2, min(edge, edge + sense * TAB),
                                 x + WIRE // 2, max(edge, edge + sense * TAB)))
            for layer in ("m2", "m3"):
                cell.paint(layer, Box.around(x, y, WIRE, WIRE))
            vertical(cell, "m3", x, y, strap.y1 if sense > 0 else strap.y0)
            cuts(cell, "v1", x, y, rows=2)
            cuts(cell, "v2", x, y, rows=2)
    return outer


def ringed_ports(ports):
    """Ports of a group inside a guard ring, where the substrate is gnd."""
    kept = [port for port in ports if port != "sub"]
    return tuple(kept if "gnd" in kept else kept + ["gnd"])


def ringed_netlist(group) -> str:
    """Write the group's netlist with its substrate tied to the ring's gnd."""
    return group.netlist(ports=ringed_ports(group.ports), nets={"sub": "gnd"})
