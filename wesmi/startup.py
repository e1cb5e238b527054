"""Start-up bench figures"""

import argparse
import os
import re
import sys
from pathlib import Path

MODES = ("demanding", "relaxed")

# Readings of the start-up deck, each a settled supply current over the
# operating-point current of the same mode
READINGS = ("ramp", "step")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class StartupError(ValueError):
    """The deck's log lacks a reading, or holds one that is no number."""


def read_log(text: str) -> dict:
    """Return every reading of the start-up deck that TEXT prints."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name.split("_")[0] not in READINGS:
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise StartupError(f"{name} reads '{value}', which is no number") from error
        if number != number:
            raise StartupError(f"{name} is not a number")
        found[name] = number
    missing = [f"{reading}_{mode}" for mode in MODES for reading in READINGS
               if f"{reading}_{mode}" not in found]
    if missing:
        raise StartupError(f"the log has no {', '.join(missing)}")
    return found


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
        readings = read_log(log.read_text())
    except (OSError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # Print each mode's worst reading as its figure, and where it came from
    for mode in MODES:
        value, reading = worst(readings, mode)
        where = "after the ramp" if reading == "ramp" else "after the mode step"
        print(f"startup: the {mode} mode reads farthest from one {where}")
        print(f"ratio_{mode} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
