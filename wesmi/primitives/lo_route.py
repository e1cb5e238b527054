"""Shielded differential LO route"""

from dataclasses import dataclass

from wesmi.magic import Box, Cell, MagicError
from wesmi.primitives.wiring import CUT_PITCH, cuts, snap, span
from wesmi.sizing import SizingError

LAYER = "m4"
PLANE = "m3"

# Lines 1.6 um wide carry the 3.2 mA rms of 0 dBm into a matched 100 ohm
# differential load at the kit's 2 mA per um, which bounds the AC case. They
# sit 0.48 um apart, the gap of the quad's LO tracks, so each lands on its own
# track without a jog.
LINE = 1600
LINE_GAP = 480
PITCH = LINE + LINE_GAP
SHIELD_GAP = 480
SHIELD = 1000
SIDE_OFFSET = PITCH // 2 + LINE // 2 + SHIELD_GAP + SHIELD // 2
BUNDLE = 2 * SIDE_OFFSET + SHIELD
OVERHANG = 1000
STITCH_PITCH = 4000
STITCH_INSET = 500
LABEL = 1000
LENGTH_KEY = "lo_route.length"
BENDS_KEY = "lo_route.bends"

# Twelve Via3 cuts on each track carry 4.8 mA at the kit's 0.4 mA per via
LANDING_CUTS = 6

# Offsets of the lines to the left of the direction of travel. The route leaves
# westward with lo_p on its right, the side where the quad has its lo_p track.
OFFSETS = {"lo_p": -PITCH // 2, "lo_n": PITCH // 2}
WEST = (-1, 0)


def turn(direction, sense):
    """Turn DIRECTION by 90 degrees, to the right for a SENSE of 1 and to the left for -1."""
    dx, dy = direction
    return (dy, -dx) if sense > 0 else (-dy, dx)


def heading(a, b):
    """Return the unit direction from point A to point B, which must share an axis."""
    dx, dy = b[0] - a[0], b[1] - a[1]
    if (dx == 0) == (dy == 0):
        raise MagicError(f"the run from {a} to {b} is not a horizontal or vertical segment")
    return ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))


def path_length(points):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))


def offset_path(points, offset):
    """Shift a rectilinear path by OFFSET to its left, keeping square corners."""
    normals = [(-dy, dx) for dx, dy in (heading(a, b) for a, b in zip(points, points[1:]))]
    shifted = []
    for index, (x, y) in enumerate(points):
        around = normals[max(index - 1, 0):index + 1]
        shifted.append((x + offset * sum(n[0] for n in around),
                        y + offset * sum(n[1] for n in around)))
    return shifted


def path_boxes(points, width):
    """Cover a rectilinear path with boxes of WIDTH, square at its corners and flush at its ends."""
    half = width // 2
    boxes = []
    last = len(points) - 2
    for index, (a, b) in enumerate(zip(points, points[1:])):
        dx, dy = heading(a, b)
        start = half if index > 0 else 0
        end = half if index < last else 0
        x0, y0 = a[0] - dx * start, a[1] - dy * start
        x1, y1 = b[0] + dx * end, b[1] + dy * end
        if dx:
            boxes.append(Box(min(x0, x1), a[1] - half, max(x0, x1), a[1] + half))
        else:
            boxes.append(Box(a[0] - half, min(y0, y1), a[0] + half, max(y0, y1)))
    return boxes


def stitch_points(points):
    """Place via stitches along a path, at every corner and at most STITCH_PITCH apart."""
    found = []
    last = len(points) - 2
    for index, (a, b) in enumerate(zip(points, points[1:])):
        dx, dy = heading(a, b)
        length = abs(b[0] - a[0]) + abs(b[1] - a[1])
        first = 0 if index > 0 else STITCH_INSET
        final = length if index < last else length - STITCH_INSET
        count = max(1, -(-(final - first) // STITCH_PITCH))
        for step in range(count + 1):
            t = snap(first + (final - first) * step / count)
            point = (a[0] + dx * t, a[1] + dy * t)
            if point not in found:
                found.append(point)
    return found


@dataclass
class LoRoute:
    """The shielded lo_p and lo_n pair from the guard ring's outer edge to the LO ports."""
    length: float = 50.0
    bends: int = 2

    def __post_init__(self):
        if isinstance(self.length, bool) or not isinstance(self.length, (int, float)):
            raise SizingError(f"lo_route.length = {self.length!r} is not a length in um", LENGTH_KEY)
        if isinstance(self.bends, bool) or not isinstance(self.bends, int):
            raise SizingError(f"lo_route.bends = {self.bends!r} is not a whole number", BENDS_KEY)
        if self.bends < 0:
            raise SizingError(f"lo_route.bends = {self.bends} is negative", BENDS_KEY)
        if self.bends % 2:
            raise SizingError(f"lo_route.bends = {self.bends} cannot be balanced: the bends "
                              f"alternate in sense, and lo_p and lo_n come out equally long only "
                              f"for an even count", BENDS_KEY)
        nm = self.length * 1000
        if abs(nm - snap(nm)) > 1e-6:
            raise SizingError(f"lo_route.length = {self.length} is off the 5 nm grid", LENGTH_KEY)
        if snap(nm) <= 0:
            raise SizingError(f"lo_route.length = {self.length} is not positive", LENGTH_KEY)
        shortest = (self.bends + 1) * BUNDLE
        if snap(nm) < shortest:
            raise SizingError(f"lo_route.length = {self.length} is too short: a route of {self.bends} "
                              f"bends needs at least {shortest / 1000} um, so that each straight run "
                              f"is as long as the shielded bundle is wide", LENGTH_KEY)

    def runs(self):
        """Return the straight runs of the centre line in nm, the last taking the remainder."""
        total = snap(self.length * 1000)
        count = self.bends + 1
        run = total // count // 5 * 5
        return [run] * (count - 1) + [total - run * (count - 1)]

    def centre_line(self, start):
        """Return the centre line from START, heading west and turning right at the first bend."""
        points = [start]
        direction = WEST
        for index, run in enumerate(self.runs()):
            if index:
                direction = turn(direction, 1 if index % 2 else -1)
            x, y = points[-1]
            points.append((x + direction[0] * run, y + direction[1] * run))
        return points

    def line_lengths(self):
        """Return the length of each line from the ring's edge to the port end, in nm."""
        centre = self.centre_line((0, 0))
        return {net: path_length(offset_path(centre, offset)) for net, offset in OFFSETS.items()}

    def draw(self, cell: Cell, tracks: dict, outer: Box, ring_width: int, straps=()):
        """Draw the route from the quad's LO TRACKS out past the guard ring OUTER to its ports.

        STRAPS are the group's gnd straps on metal3, which tie the balance stubs.
        """
        lo_p, lo_n = tracks["lo_p"], tracks["lo_n"]
        if lo_p.x0 != lo_n.x0 or lo_p.height != lo_n.height or lo_p.y0 - lo_n.y1 != LINE_GAP:
            raise MagicError(f"the LO route lands on two tracks of one height and {LINE_GAP} nm apart "
                             f"with lo_p above, not on {lo_p} and {lo_n}")
        if not outer.x0 + ring_width < lo_p.x0 < outer.x1:
            raise MagicError(f"the LO tracks start at {lo_p.x0} nm, outside the ring {outer}")
        centre_y = (lo_p.y0 + lo_n.y1) // 2
        centre = self.centre_line((outer.x0, centre_y))
        end, direction = centre[-1], heading(centre[-2], centre[-1])

        # Land each line on its metal3 track
        landing = span(LANDING_CUTS)
        for track in (lo_p, lo_n):
            cuts(cell, "v3", track.x0 + landing // 2, (track.y0 + track.y1) // 2,
                 rows=2, columns=LANDING_CUTS)

        # Run the pair from the landings to the port end
        pair = [(lo_p.x0 + landing, centre_y)] + centre[1:]
        for net, offset in OFFSETS.items():
            path = offset_path(pair, offset)
            for box in path_boxes(path, LINE):
                cell.paint(LAYER, box)
            tip = path[-1]
            back = (tip[0] - direction[0] * LABEL, tip[1] - direction[1] * LABEL)
            cell.label(net, LAYER, path_boxes([back, tip], LINE)[0])

        # Mirror the lines inside the ring onto gnd stubs at the far end of the tracks
        # The lines pass under the metal5 strap of the quad's first column, and the
        # stubs give the strap of the last column the same neighbours.
        axis = lo_p.x0 + lo_p.x1
        for offset in OFFSETS.values():
            y = centre_y - offset
            stub = Box(axis - pair[0][0], y - LINE // 2, axis - outer.x0, y + LINE // 2)
            cell.paint(LAYER, stub)
            for strap in straps:
                x = snap((strap.x0 + strap.x1) / 2)
                if stub.x0 < x < stub.x1 and strap.y0 < y < strap.y1:
                    cuts(cell, "v3", x, y, rows=2, columns=2)

        # Lay the plane and the side lines from the ring's inner edge to past the port end
        shield = ([(outer.x0 + ring_width, centre_y)] + centre[1:-1]
                  + [(end[0] + direction[0] * OVERHANG, end[1] + direction[1] * OVERHANG)])
        for box in path_boxes(shield, BUNDLE):
            cell.paint(PLANE, box)
        for offset in (-SIDE_OFFSET, SIDE_OFFSET):
            side = offset_path(shield, offset)
            for box in path_boxes(side, SHIELD):
                cell.paint(LAYER, box)
            for x, y in stitch_points(side):
                cuts(cell, "v3", x, y, rows=2, columns=2)

        # Tie the plane down to the ring's Metal1 under the whole bundle
        x = outer.x0 + ring_width // 2
        cell.paint("m2", Box(outer.x0, centre_y - BUNDLE // 2, outer.x0 + ring_width,
                             centre_y + BUNDLE // 2))
        # Keep the cuts off the ring's gnd label in the middle of its side, since
        # Magic shrinks a Metal1 port to the part that no via covers
        label_y = snap((outer.y0 + outer.y1) / 2)
        reach = (BUNDLE // 2 - 300) // CUT_PITCH
        for step in range(-reach, reach + 1):
            y = centre_y + step * CUT_PITCH
            if abs(y - label_y) < ring_width // 2 + CUT_PITCH // 2:
                continue
            cuts(cell, "v1", x, y, columns=1)
            cuts(cell, "v2", x, y, columns=1)
        return centre
