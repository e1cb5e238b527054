"""Contacted substrate guard ring"""

from dataclasses import dataclass

from wesmi.magic import Box, Cell, ring_boxes
from wesmi.primitives.wiring import WIRE, cuts, snap, vertical
from wesmi.sizing import SizingError, length

CONT_INSET = 70
MIN_RING = 300
TAB = 800

# Least spacing from a group's Activ to the ring. The npn13G2 PCell's pSD
# reaches 0.2 um past its Activ and Magic draws the ring's pSD 0.03 um past
# the ring's Activ, and the two must keep the kit's 0.31 um pSD space
# (pSD.b). Closer, Magic merges the two pSD shapes, and a ring in a device's
# own pSD is not a guard ring.
PCELL_PSD = 200
RING_PSD = 30
PSD_SPACE = 310
MIN_SPACING = PCELL_PSD + PSD_SPACE + RING_PSD


def on_grid(key, value):
    """Return VALUE in um as whole nm, or refuse it by KEY if it is off the 5 nm grid."""
    nm = length(key, value) * 1000
    if abs(nm - snap(nm)) > 1e-6:
        raise SizingError(f"{key} = {value!r} is off the 5 nm grid", key)
    return snap(nm)


@dataclass
class GuardRing:
    """A closed Activ and pSD ring, contacted along its whole length, on Metal1 tied to gnd."""
    ring: float = 0.5

    def __post_init__(self):
        if on_grid("guard_ring.ring", self.ring) < MIN_RING:
            raise SizingError(f"guard_ring.ring = {self.ring!r} is narrower than {MIN_RING / 1000} um, "
                              f"which leaves no room for a contact", "guard_ring.ring")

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

        # Label a square of the left side, on grid for a width of any 5 nm step
        if label:
            y = snap((outer.y0 + outer.y1) / 2)
            half = snap(width / 2)
            cell.label("gnd", "m1", Box(outer.x0, y - half, outer.x0 + width, y + half))
        return outer


def enclose(cell: Cell, drawn, ring: GuardRing, spacing: float) -> Box:
    """Ring a drawn HBT group at SPACING um from its Activ, and tie its gnd straps to the ring."""
    gap = on_grid("guard_ring.spacing", spacing)
    if gap < MIN_SPACING:
        raise SizingError(f"guard_ring.spacing = {spacing!r} is under {MIN_SPACING / 1000} um, where "
                          f"the ring's pSD comes within the kit's {PSD_SPACE / 1000} um pSD space "
                          f"(pSD.b) of the npn13G2 PCell's pSD or merges with it, and a ring in a "
                          f"device's own pSD does not count", "guard_ring.spacing")

    # Draw the ring at its spacing from the group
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
