"""Straps, tracks and via cuts"""

from wesmi.magic import Box, GRID_NM

WIRE = 720
PITCH = 1200
CUT = 200
CUT_PITCH = 420
ENCLOSURE = 50


def snap(value: float) -> int:
    """Round to the drawing grid."""
    return int(round(value / GRID_NM)) * GRID_NM


def cuts(cell, layer, x, y):
    """Paint two via squares side by side, centred on X, Y."""
    for offset in (-CUT_PITCH // 2, CUT_PITCH // 2):
        cell.paint(layer, Box.around(snap(x + offset), snap(y), CUT, CUT))


def vertical(cell, layer, x, y0, y1, width=WIRE):
    """Paint a strap of WIDTH from Y0 to Y1, centred on X."""
    low, high = sorted((snap(y0), snap(y1)))
    cell.paint(layer, Box(snap(x) - width // 2, low, snap(x) + width // 2, high))


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    """Paint a track of WIDTH from X0 to X1, centred on Y."""
    low, high = sorted((snap(x0), snap(x1)))
    cell.paint(layer, Box(low, snap(y) - width // 2, high, snap(y) + width // 2))
