"""Corner headers from a limits file"""

import tomllib
from pathlib import Path

from wesmi.kit import KNOWN_KITS

# MOS and diode sections of each process corner
PROCESSES = {"tt": ("mos_tt", "dio_tt"), "ss": ("mos_ss", "dio_ss"), "ff": ("mos_ff", "dio_ff")}

# Library and section prefix of each device corner key
DEVICE_KEYS = {"hbt": ("cornerHBT.lib", "hbt"), "res": ("cornerRES.lib", "res"),
               "cap": ("cornerCAP.lib", "cap")}
DEVICE_VALUES = ("typ", "wcs", "bcs")


class CornerError(ValueError):
    """A corner is missing, or holds a value that the kit has no section for."""


def read_corners(path: Path) -> dict:
    """Return the [[corner]] entries of a limits file by name, in file order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read {path}: {error}") from error

    kit = data.get("kit")
    if kit is not None and kit not in KNOWN_KITS:
        raise CornerError(f"{path} is for kit '{kit}', and headers are written for "
                          f"{', '.join(KNOWN_KITS)} only")

    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not name:
            raise CornerError(f"{path} has a [[corner]] without a name")
        if name in corners:
            raise CornerError(f"{path} defines corner {name} twice")
        corners[name] = entry
    if not corners:
        raise CornerError(f"{path} holds no [[corner]] entry")
    return corners


def libraries(corner: dict) -> list:
    """Return (library file, section) of every corner library, in header order."""
    name = corner.get("name", "?")
    process = corner.get("process")
    if process not in PROCESSES:
        raise CornerError(f"corner {name} has process '{process}', not one of "
                          f"{', '.join(PROCESSES)}")
    mos, diode = PROCESSES[process]

    sections = [("cornerMOSlv.lib", mos), ("cornerMOShv.lib", mos)]
    for key in ("res", "cap", "hbt"):
        library, prefix = DEVICE_KEYS[key]

        # Only a tt corner may leave a device key out, and then it means typ
        value = corner.get(key, "typ" if process == "tt" else None)
        if value is None:
            raise CornerError(f"corner {name} has no {key} key, which only a tt corner may omit")
        if value not in DEVICE_VALUES:
            raise CornerError(f"corner {name} has {key} = '{value}', not one of "
                              f"{', '.join(DEVICE_VALUES)}")
        sections.append((library, f"{prefix}_{value}"))
    sections.append(("cornerDIO.lib", diode))
    return sections


def header(corners: dict, name: str, models: Path, seed: int = 1, temp=None, vdd=None,
           mismatch: bool = False) -> str:
    """Return the ngspice header of corner NAME, as signoff writes it.

    TEMP and VDD, when given, move the corner to one point of a row's `at` key.
    MISMATCH takes each device's mismatch section, as a sample run does, with
    SEED as the sample's number.
    """
    if name not in corners:
        raise CornerError(f"no corner named {name}; the limits file has {', '.join(corners)}")
    corner = dict(corners[name])
    for key, value in (("temp", temp), ("vdd", vdd)):
        if value is not None:
            corner[key] = value
    for key in ("vdd", "temp"):
        if not isinstance(corner.get(key), (int, float)) or isinstance(corner.get(key), bool):
            raise CornerError(f"corner {name} has no numeric {key}")

    # Take the mismatch sections of every library but the diodes', which have none
    sections = libraries(corner)
    if mismatch:
        sections = [(library, section if library == "cornerDIO.lib" else f"{section}_mismatch")
                    for library, section in sections]
    lines = [f".lib {Path(models) / library} {section}" for library, section in sections]
    lines += [f".include {Path(models) / 'sg13g2_bondpad.lib'}",
              f".option seed={seed}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
