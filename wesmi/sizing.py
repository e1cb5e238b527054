"""Sizing refusals"""

import tomllib
from pathlib import Path

from wesmi import pcell


class SizingError(ValueError):
    """A sizing entry names an unknown primitive or key, or holds a value that wesmi can't draw.

    Primitives raise it naming their own sizing key, and the builder adds the cell.
    """

    def __init__(self, message: str, key: str | None = None):
        super().__init__(message)
        self.key = key


def read_toml(path) -> dict:
    """Return the tables of sizing file PATH, refusing one that can't be read, decoded or parsed."""
    try:
        raw = Path(path).read_bytes()
    except OSError as error:
        raise SizingError(f"cannot read sizing file {path}: {error}") from error

    # Name the first byte that is not UTF-8 by its offset, line and column
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line_start = raw.rfind(b"\n", 0, error.start) + 1
        line = raw.count(b"\n", 0, error.start) + 1
        column = len(raw[line_start:error.start].decode("utf-8")) + 1
        raise SizingError(f"cannot read sizing file {path}: byte 0x{raw[error.start]:02x} at offset "
                          f"{error.start} (line {line}, column {column}) is not UTF-8") from error

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"cannot read sizing file {path}: {error}") from error


def kit_values(device: str, keyed: dict) -> dict:
    """Check kit parameters given as {parameter: (sizing key, value)}, refusing by sizing key."""
    values = {}
    for parameter, (key, value) in keyed.items():
        rule = pcell.PARAMETERS.get(device, {}).get(parameter)
        if isinstance(rule, pcell.Integer) and (isinstance(value, bool) or not isinstance(value, int)):
            raise SizingError(f"{key} = {value!r} is not a whole number", key)
        try:
            values.update(pcell.check(device, {parameter: value}))
        except pcell.PCellError as error:
            raise SizingError(f"{key} = {value!r} {error.reason}", key) from error
    return values


def whole(key: str, value, low: int = 1) -> int:
    """Return VALUE if it is a whole number of at least LOW, or refuse it by KEY."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{key} = {value!r} is not a whole number", key)
    if value < low:
        raise SizingError(f"{key} = {value} is below {low}", key)
    return value


def length(key: str, value) -> float:
    """Return VALUE if it is a number of um, or refuse it by KEY."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{key} = {value!r} is not a length in um", key)
    return float(value)
