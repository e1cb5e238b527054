"""PCell export to GDS"""

import hashlib
import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from wesmi.kit import Kit

EXPORT_SCRIPT = Path(__file__).with_name("pcell_export.py")
INTEGER = re.compile(r"^\d+$")
LENGTH = re.compile(r"^(\d+(?:\.\d*)?|\.\d+)u?$")
GRID_NM = 5


class PCellError(ValueError):
    """A PCell parameter is unknown, garbled or out of range, or the export failed.

    REASON is the refusal without the device and parameter, for a caller that
    names the value by its own key.
    """

    def __init__(self, message: str, reason: str | None = None):
        super().__init__(message)
        self.reason = reason or message


@dataclass(frozen=True)
class Integer:
    low: int
    high: int

    def check(self, device, name, value):
        if not INTEGER.match(value):
            reason = "is not a whole number"
            raise PCellError(f"{device} {name}='{value}' {reason}", reason)
        if not self.low <= int(value) <= self.high:
            reason = f"is outside {self.low} to {self.high}, the range of the kit's model"
            raise PCellError(f"{device} {name}={value} {reason}", reason)


@dataclass(frozen=True)
class Length:
    """A length in um, given as a number or as a string such as '2u', on the drawing grid."""
    low: float
    high: float

    def check(self, device, name, value):
        match = LENGTH.match(value)
        if not match:
            reason = "is not a length in um"
            raise PCellError(f"{device} {name}='{value}' {reason}", reason)
        nm = float(match.group(1)) * 1000
        if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
            reason = f"is off the {GRID_NM} nm grid"
            raise PCellError(f"{device} {name}={value} {reason}", reason)
        if not self.low <= nm / 1000 <= self.high:
            reason = f"is outside {self.low} to {self.high} um, the range that wesmi draws"
            raise PCellError(f"{device} {name}={value} {reason}", reason)

    @staticmethod
    def text(value):
        nm = round(float(LENGTH.match(value).group(1)) * 1000)
        return f"{nm / 1000:g}u"


# Width of the npn13G2 PCell's own ptap ring, which neighbouring units share
NPN_RING = 500

# Parameters that wesmi sets, with the ranges of the kit's models and rules.
# rppd units are always straight (b = 0), and series units are joined in metal.
PARAMETERS = {
    "npn13G2": {"Nx": Integer(1, 10)},
    "rppd": {"w": Length(0.5, 50), "l": Length(0.5, 500), "b": Integer(0, 0)},
    "cmim": {"w": Length(1.14, 75), "l": Length(1.14, 75)},
}

# rppd model constants of the kit: sheet resistance at tt, width offset and head resistance
RPPD_SHEET = 260.0
RPPD_WIDTH_OFFSET = 0.006
RPPD_HEAD = 35.0


def rppd_ohms(w: float, l: float, sheet: float = RPPD_SHEET) -> float:
    """Return the resistance at 27 C of a straight rppd unit W by L um, as the kit's model gives it."""
    return sheet * l / (w + RPPD_WIDTH_OFFSET) + 2 * RPPD_HEAD / w


# cap_cmim model constants of the kit at cap_typ: area and perimeter capacitance
CMIM_AREA = 1.5e-15      # F per um2
CMIM_PERIMETER = 4.0e-17  # F per um


def cmim_farads(w: float, l: float) -> float:
    """Return the capacitance of a cap_cmim unit W by L um at cap_typ, as the kit's model gives it."""
    return CMIM_AREA * w * l + CMIM_PERIMETER * 2 * (w + l)


# Footprint entries that each device must have
REQUIRED = {"npn13G2": ("activ", "pins"), "rppd": ("shapes",), "cmim": ("shapes",)}


@dataclass(frozen=True)
class Footprint:
    """A PCell variant frozen to GDS, with the shapes the wiring needs (nm)."""
    device: str
    cell: str
    gds: Path
    bbox: tuple
    activ: tuple
    psd: tuple
    pins: dict
    shapes: dict = field(default_factory=dict, compare=False)

    def pin(self, name):
        if name not in self.pins:
            raise PCellError(f"{self.cell} has no pin {name}")
        return tuple(self.pins[name]["box"])

    def boxes(self, layer):
        """Return the merged shapes of LAYER as boxes, or raise PCellError if there are none."""
        found = self.shapes.get(layer) or []
        if not found:
            raise PCellError(f"{self.cell} has no {layer} shape")
        return [tuple(box) for box in found]


def check(device: str, params: dict) -> dict:
    """Return PARAMS as strings, or raise PCellError."""
    if device not in PARAMETERS:
        raise PCellError(f"wesmi exports no PCell '{device}'")
    rules = PARAMETERS[device]
    values = {}
    for name, value in params.items():
        if name not in rules:
            raise PCellError(f"{device} has no parameter '{name}' that wesmi sets")
        text = str(value).strip()
        rules[name].check(device, name, text)
        values[name] = Length.text(text) if isinstance(rules[name], Length) else text
    return values


def cell_name(device: str, values: dict) -> str:
    """Name a variant by its values, so that variants never share a cell name."""
    words = [f"{name}{value}".replace(".", "p") for name, value in sorted(values.items())]
    return "_".join([device] + words)


def export(device: str, params: dict, kit: Kit, cache: Path) -> Footprint:
    """Export DEVICE with PARAMS once, and return its footprint."""
    values = check(device, params)
    cell = cell_name(device, values)
    digest = hashlib.sha1(json.dumps([device, values], sort_keys=True).encode()).hexdigest()[:10]
    folder = Path(cache) / f"{cell}-{digest}"
    record = folder / f"{cell}.json"

    # Export on a cache miss
    if not record.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout))
        command = ["klayout", "-zz", "-r", str(EXPORT_SCRIPT),
                   "-rd", f"device={device}", "-rd", f"params={json.dumps(values)}",
                   "-rd", f"cell={cell}", "-rd", f"out={folder}"]
        try:
            result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise PCellError(f"klayout could not export {cell}: {error}") from error
        if result.returncode != 0 or not record.is_file():
            detail = (result.stderr or result.stdout).strip().splitlines()[-3:]
            raise PCellError(f"klayout could not export {cell}: {' '.join(detail)}")

    try:
        data = json.loads(record.read_text())
    except json.JSONDecodeError as error:
        raise PCellError(f"{record} is not a footprint: {error}") from error
    lacking = [key for key in REQUIRED.get(device, ()) if not data.get(key)]
    if lacking:
        raise PCellError(f"{record} lacks {' and '.join(lacking)}")
    return Footprint(device, cell, folder / f"{cell}.gds", tuple(data["bbox"]),
                     tuple(data.get("activ") or ()), tuple(data.get("psd") or ()),
                     data.get("pins") or {}, data.get("shapes") or {})
