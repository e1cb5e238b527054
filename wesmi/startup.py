"""Start-up bench figures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

MODES = ("demanding", "relaxed")

# Readings of the start-up deck, each a settled supply current over the
# operating-point current of the same mode
READINGS = ("ramp", "step")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# Operating-point supply current of each mode, which the deck prints in mA
CURRENTS = {mode: f"idd_op_{mode}_ma" for mode in MODES}

# Least operating-point supply current that the ratios may be taken over, in
# mA. The relaxed mode draws least, 1.537 mA at the slow and cold corners,
# 85 C and 2.375 V (signoff sim signoff/mixer.toml startup --schematic at the
# four corners and the row's 16 points, 22 December 2026). The floor is a third
# of that. An operating point under it is dead, and a ratio over it means nothing.
IDD_FLOOR_MA = 0.5


class StartupError(ValueError):
    """The deck's log lacks a reading, garbles one, or shows a dead operating point."""


def read_values(text: str, wanted) -> dict:
    """Return the value of every line NAME = VALUE of TEXT for which WANTED(NAME) holds."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not wanted(name):
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise StartupError(f"{name} reads '{value}', which is no number") from error
        if number != number:
            raise StartupError(f"{name} is not a number")
        if not math.isfinite(number):
            raise StartupError(f"{name} reads {number}, which is not finite")
        if name in found:
            raise StartupError(f"the log prints {name} more than once")
        found[name] = number
    return found


def read_log(text: str) -> dict:
    """Return every reading of the start-up deck that TEXT prints."""
    found = read_values(text, lambda name: name.split("_")[0] in READINGS)
    missing = [f"{reading}_{mode}" for mode in MODES for reading in READINGS
               if f"{reading}_{mode}" not in found]
    if missing:
        raise StartupError(f"the log has no {', '.join(missing)}")
    return found


def read_currents(text: str) -> dict:
    """Return each mode's operating-point supply current in mA, and refuse a dead one."""
    found = read_values(text, lambda name: name in CURRENTS.values())
    missing = [name for name in CURRENTS.values() if name not in found]
    if missing:
        raise StartupError(f"the log has no {', '.join(missing)}")
    for mode, name in CURRENTS.items():
        current = found[name]
        if current < IDD_FLOOR_MA:
            raise StartupError(f"the {mode} operating point draws {current:.4g} mA, under the "
                               f"floor of {IDD_FLOOR_MA:g} mA, so it is dead and its start-up "
                               "ratios mean nothing")
    return {mode: found[name] for mode, name in CURRENTS.items()}


def worst(readings: dict, mode: str) -> tuple[float, str]:
    """Return MODE's reading farthest from one, and the reading it came from."""
    values = [(readings[f"{reading}_{mode}"], reading) for reading in READINGS]
    return max(values, key=lambda item: abs(item[0] - 1))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Report each mode's start-up ratio.")
    parser.add_argument("--log", type=Path, help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        readings = read_log(text)
        currents = read_currents(text)
    except (OSError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # Print each mode's worst reading as its figure, and where it came from
    for mode in MODES:
        value, reading = worst(readings, mode)
        where = "after the ramp" if reading == "ramp" else "after the mode step"
        print(f"startup: the {mode} mode draws {currents[mode]:.5g} mA at its operating point "
              f"and reads farthest from one {where}")
        print(f"ratio_{mode} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
