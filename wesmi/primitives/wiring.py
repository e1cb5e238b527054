"""Straps, tracks and via cuts"""

from wesmi.magic import GRID_NM, Box, MagicError

WIRE = 720
PITCH = 1200
CUT = 200
CUT_PITCH = 420
ENCLOSURE = 50


def snap(value: float) -> int:
    """Round to the drawing grid."""
    return int(round(value / GRID_NM)) * GRID_NM


def span(count):
    """Width of a row of COUNT via squares with their metal enclosure."""
    return count * CUT + (count - 1) * (CUT_PITCH - CUT) + 2 * ENCLOSURE


def cuts(cell, layer, x, y, rows=1, columns=2):
    """Paint a via array of COLUMNS by ROWS squares, centred on X, Y."""
    if rows not in (1, 2) or columns < 1:
        raise MagicError(f"a via array of {columns} by {rows} does not fit a {WIRE} nm strap")
    for column in range(columns):
        for row in range(rows):
            dx = (2 * column - (columns - 1)) * CUT_PITCH // 2
            dy = (2 * row - (rows - 1)) * CUT_PITCH // 2
            cell.paint(layer, Box.around(snap(x + dx), snap(y + dy), CUT, CUT))


def vertical(cell, layer, x, y0, y1, width=WIRE):
    """Paint a strap of WIDTH from Y0 to Y1, centred on X."""
    low, high = sorted((snap(y0), snap(y1)))
    cell.paint(layer, Box(snap(x) - width // 2, low, snap(x) + width // 2, high))


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    """Paint a track of WIDTH from X0 to X1, centred on Y."""
    low, high = sorted((snap(x0), snap(x1)))
    cell.paint(layer, Box(low, snap(y) - width // 2, high, snap(y) + width // 2))
