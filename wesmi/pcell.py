"""PCell export to GDS"""

import hashlib
import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from wesmi.kit import Kit

EXPORT_SCRIPT = Path(__file__).with_name("pcell_export.py")
INTEGER = re.compile(r"^\d+$")


class PCellError(ValueError):
    """A PCell parameter is unknown, garbled or out of range, or the export failed."""


@dataclass(frozen=True)
class Integer:
    low: int
    high: int

    def check(self, device, name, value):
        if not INTEGER.match(value):
            raise PCellError(f"{device} {name}='{value}' is not a whole number")
        if not self.low <= int(value) <= self.high:
            raise PCellError(f"{device} {name}={value} is outside {self.low} to {self.high}, "
                             f"the range of the kit's model")


# Width of the npn13G2 PCell's own ptap ring, which neighbouring units share
NPN_RING = 500

# Parameters that wesmi sets, with the ranges of the kit's models
PARAMETERS = {
    "npn13G2": {"Nx": Integer(1, 10)},
}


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

    def pin(self, name):
        if name not in self.pins:
            raise PCellError(f"{self.cell} has no pin {name}")
        return tuple(self.pins[name]["box"])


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
        values[name] = text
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

    data = json.loads(record.read_text())
    if not data.get("activ") or not data.get("pins"):
        raise PCellError(f"{record} lacks the Activ outline or the pins")
    return Footprint(device, cell, folder / f"{cell}.gds", tuple(data["bbox"]),
                     tuple(data["activ"]), tuple(data["psd"]), data["pins"])
