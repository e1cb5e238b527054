"""cap_cmim unit array"""

from dataclasses import dataclass
from pathlib import Path

from wesmi import pcell
from wesmi.kit import Kit
from wesmi.magic import Box, Cell, Drawn, MagicError
from wesmi.primitives.wiring import snap
from wesmi.sizing import SizingError, kit_values, whole

PORTS = ("top", "bottom")

# Area and sidewall terms of the kit's cmim_core at tt, in F/um2 and F/um
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18

# Below 2.4 um a side the PCell's TopMetal1 plate holds a single TopVia1
# column and is 1.26 um wide, under the 1.64 um of TM1.a
MIN_SIDE = 2.4

# Metal5 enclosure of the MIM (Mim.c) and TopMetal1 space (TM1.b) in nm
METAL5_ENCLOSURE = 600
TOP_SPACE = 1640

# Plate straps wider than the 1.64 um of TM1.a
TOP_STRAP = 2000
LABEL = 500


def unit_capacitance(w: float, l: float, area: float = CMIM_AREA) -> float:
    """Return the capacitance in farads of one cap_cmim of W by L um, as cmim_core gives it."""
    return area * w * l + 2 * CMIM_PERIMETER * (w + l)


@dataclass
class CmimArray:
    """UNITS identical cap_cmim of W by L um in rows of COLUMNS, top plates and bottom plates joined."""
    name: str = "cmim_array"
    w: float = 10.0
    l: float = 10.0
    units: int = 4
    columns: int = 2
    ports = PORTS

    def __post_init__(self):
        values = kit_values("cmim", {"w": ("w", self.w), "l": ("l", self.l)})
        self.params = values
        self.w_nm, self.l_nm = (round(float(values[key].rstrip("u")) * 1000) for key in ("w", "l"))
        for key, side in (("w", self.w_nm), ("l", self.l_nm)):
            if side < MIN_SIDE * 1000:
                raise SizingError(f"{key} = {getattr(self, key)!r} is under {MIN_SIDE} um, where the "
                                  f"PCell's TopMetal1 plate is narrower than TM1.a", key)
        whole("units", self.units)
        whole("columns", self.columns)
        if self.units % self.columns:
            raise SizingError(f"units = {self.units} do not fill rows of columns = {self.columns}",
                              "units")

    @property
    def rows(self) -> int:
        return self.units // self.columns

    @property
    def capacitance(self) -> float:
        """Nominal capacitance at tt and 27 C in farads, from the kit's cmim_core model."""
        return self.units * unit_capacitance(self.w_nm / 1000, self.l_nm / 1000)

    def netlist(self, ports=PORTS, nets=None) -> str:
        """Write one cap_cmim a unit, top plate first, from the intended connectivity."""
        nets = nets or {}
        top, bottom = (nets.get(net, net) for net in PORTS)
        lines = [f"* {self.name}: {self.units} cap_cmim units of {self.params['w']} by "
                 f"{self.params['l']}, written by wesmi",
                 f".subckt {self.name} {' '.join(ports)}"]
        for number in range(1, self.units + 1):
            lines.append(f"XC{number} {top} {bottom} cap_cmim w={self.params['w']} l={self.params['l']}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def draw(self, cell: Cell, kit: Kit, cache: Path, standalone: bool = True) -> Drawn:
        """Draw the array with the first unit's MIM corner at 0, 0 and return its Metal5 outline."""
        unit = pcell.export("cmim", self.params, kit, cache)
        mim = Box(*unit.boxes("mim")[0])
        plate = Box(*unit.boxes("topmetal1")[0])
        if min(plate.width, plate.height) < TOP_STRAP:
            raise MagicError(f"{unit.cell} has a TopMetal1 plate of {plate.width} by {plate.height} nm, "
                             f"too narrow for a {TOP_STRAP} nm strap")

        # Space the units so that neighbouring plates keep TM1.b, where the
        # PCell's plate may overhang its MIM by a few tens of nm
        gap_x = max(2 * METAL5_ENCLOSURE, TOP_SPACE - 2 * (plate.x0 - mim.x0))
        gap_y = max(2 * METAL5_ENCLOSURE, TOP_SPACE - 2 * (plate.y0 - mim.y0))
        pitch_x, pitch_y = snap(mim.width + gap_x), snap(mim.height + gap_y)

        def origin(number):
            row, column = divmod(number, self.columns)
            return column * pitch_x, row * pitch_y

        # Place the units
        for number in range(self.units):
            cell.place(unit, *origin(number))

        # Join the bottom plates in one Metal5 sheet
        outline = Box(mim.x0 - METAL5_ENCLOSURE, mim.y0 - METAL5_ENCLOSURE,
                      (self.columns - 1) * pitch_x + mim.x1 + METAL5_ENCLOSURE,
                      (self.rows - 1) * pitch_y + mim.y1 + METAL5_ENCLOSURE)
        cell.paint("m5", outline)

        # Join neighbouring top plates on TopMetal1 straps
        centre_x, centre_y = (snap(value) for value in plate.center)
        half = TOP_STRAP // 2
        for number in range(self.units):
            x, y = origin(number)
            row, column = divmod(number, self.columns)
            if column + 1 < self.columns:
                cell.paint("m6", Box(x + plate.x1 - half, y + centre_y - half,
                                     x + pitch_x + plate.x0 + half, y + centre_y + half))
            if row + 1 < self.rows:
                cell.paint("m6", Box(x + centre_x - half, y + plate.y1 - half,
                                     x + centre_x + half, y + pitch_y + plate.y0 + half))

        # Label the ports on the first unit, top on its plate and bottom on the Metal5 rim
        cell.paint("m6", Box.around(centre_x, centre_y, LABEL, LABEL))
        cell.label("top", "m6", Box.around(centre_x, centre_y, LABEL, LABEL))
        rim = Box(outline.x0, centre_y - LABEL // 2, mim.x0, centre_y + LABEL // 2)
        cell.label("bottom", "m5", rim)
        return Drawn(outline)
