"""Single npn13G2 with its terminals on metal"""

from dataclasses import dataclass
from pathlib import Path

from wesmi import pcell
from wesmi.kit import Kit
from wesmi.magic import Box, Cell, Drawn
from wesmi.sizing import kit_values

PORTS = ("c", "b", "e", "sub")


@dataclass
class HbtUnit:
    """One npn13G2 PCell, the smallest HBT group that a guard ring can enclose."""
    name: str = "hbt_unit"
    nx: int = 1
    ports = PORTS

    def __post_init__(self):
        kit_values("npn13G2", {"Nx": ("nx", self.nx)})

    def netlist(self, ports=PORTS, nets=None) -> str:
        nets = nets or {}
        terminals = " ".join(nets.get(net, net) for net in PORTS)
        return (f"* {self.name}: single npn13G2, written by wesmi\n"
                f".subckt {self.name} {' '.join(ports)}\n"
                f"XQ1 {terminals} npn13G2 Nx={self.nx} le=0.9u we=0.07u\n.ends\n")

    def draw(self, cell: Cell, kit: Kit, cache: Path, standalone: bool = True) -> Drawn:
        unit = pcell.export("npn13G2", {"Nx": self.nx}, kit, cache)
        cell.place(unit, 0, 0)

        # Label the terminals on the PCell's own pin shapes
        for port, pin in (("c", "C"), ("b", "B"), ("e", "E")):
            cell.label(port, unit.pins[pin]["layer"].replace("metal", "m"), Box(*unit.pin(pin)))
        ax0, ay0, ax1, ay1 = unit.activ
        # Label the substrate on pSD over the PCell ring, as the quad does
        if standalone:
            patch = Box(ax0, 0, ax0 + pcell.NPN_RING, pcell.NPN_RING)
            cell.paint("psd", patch)
            cell.label("sub", "psd", patch)
        return Drawn(Box(ax0, ay0, ax1, ay1))
