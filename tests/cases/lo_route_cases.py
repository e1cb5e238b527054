"""Shield-cut copies of a built LO route cell

    python3 tests/cases/lo_route_cases.py SOURCE.gds CELL side|below OUT.gds
"""

import sys

import klayout.db as db

CUT = 5.0
PROBE = 3.0
REACH = 5.0
KINDS = ("side", "below")

# SG13G2 metal and via layers in GDS numbers, Metal1 to Metal5
METALS = (8, 10, 30, 50, 67)
VIAS = (19, 29, 49, 66)
DRAWING, TEXT = 0, 25


class CaseError(ValueError):
    """The source cannot give the case: a file, cell, label or shape is missing."""


def texts(layout, top):
    """Return every label in the top cell as (layer, datatype, string, point)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((info.layer, info.datatype, text.string, (text.x, text.y)))
    return found


def drawing(layout, top, number):
    return db.Region(top.shapes(layout.layer(number, DRAWING))).merged()


def dbu(layout, um):
    return int(round(um / layout.dbu))


def step_from(point, direction, distance):
    return (point[0] + direction[0] * distance, point[1] + direction[1] * distance)


def inside(region, point):
    return not region.interacting(db.Region(db.Box(point[0], point[1], point[0] + 1,
                                                   point[1] + 1))).is_empty()


def window_box(origin, direction, start, stop, half_width):
    """Return the box from START to STOP along DIRECTION from ORIGIN, HALF_WIDTH to either side."""
    a, b = step_from(origin, direction, start), step_from(origin, direction, stop)
    if direction[0]:
        return db.Box(min(a[0], b[0]), origin[1] - half_width, max(a[0], b[0]), origin[1] + half_width)
    return db.Box(origin[0] - half_width, min(a[1], b[1]), origin[0] + half_width, max(a[1], b[1]))


def polygon_at(region, point, what):
    """Return the polygon of REGION that holds POINT, as a region of its own."""
    found = region.interacting(db.Region(db.Box(point[0], point[1], point[0] + 1, point[1] + 1)))
    if found.count() != 1:
        raise CaseError(f"found {found.count()} shapes of {what} at {point}, not one")
    return found


def replace(layout, top, number, cut):
    """Take CUT out of the drawn shapes of layer NUMBER, keeping its labels."""
    index = layout.layer(number, DRAWING)
    kept = db.Region(top.shapes(index)).merged() - cut
    shapes = top.shapes(index)
    drawn = [shape for shape in shapes.each() if not shape.is_text()]
    for shape in drawn:
        shapes.erase(shape)
    shapes.insert(kept)


def make_case(source_gds, cell, kind, out_gds):
    """Write to OUT_GDS a copy of CELL with a CUT um stretch of its KIND of shield removed.

    The cut lies half way along the route's last straight run, away from both of its ends.
    Kind "side" cuts the side line beside lo_p on the pair's layer, and "below" cuts the
    plane under the pair on the layer below. Every label of the cell is kept.
    """
    if kind not in KINDS:
        raise CaseError(f"kind '{kind}' is neither of {', '.join(KINDS)}")
    layout = db.Layout()
    try:
        layout.read(str(source_gds))
    except RuntimeError as error:
        raise CaseError(f"cannot read {source_gds}: {error}") from error
    if not layout.has_cell(cell):
        raise CaseError(f"{source_gds} holds no cell {cell}")
    top = layout.cell(cell)
    before = sorted(texts(layout, top))

    # Find the port labels and the pair's layer
    ports = {string: (number, point) for number, datatype, string, point in before
             if string in ("lo_p", "lo_n") and datatype == TEXT}
    if set(ports) != {"lo_p", "lo_n"}:
        raise CaseError(f"{cell} has no lo_p and lo_n labels on a metal's text layer")
    (layer, at_p), (other, at_n) = ports["lo_p"], ports["lo_n"]
    if layer != other or layer not in METALS[1:]:
        raise CaseError(f"lo_p and lo_n are labelled on layers {layer} and {other}, "
                        f"not on one of Metal2 to Metal5")
    below = METALS[METALS.index(layer) - 1]
    via = VIAS[METALS.index(layer) - 1]
    metal = drawing(layout, top, layer)
    line_p = polygon_at(metal, at_p, "lo_p")
    line_n = polygon_at(metal, at_n, "lo_n")

    # Find the direction into the route from the port end, across the two labels
    dx, dy = at_p[0] - at_n[0], at_p[1] - at_n[1]
    if (dx == 0) == (dy == 0):
        raise CaseError(f"the labels at {at_p} and {at_n} do not sit side by side across "
                        f"a straight run")
    outward = ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))
    inward = None
    for candidate in ((abs(outward[1]), abs(outward[0])), (-abs(outward[1]), -abs(outward[0]))):
        if inside(line_p, step_from(at_p, candidate, dbu(layout, PROBE))):
            inward = candidate
    if inward is None:
        raise CaseError(f"lo_p at {at_p} has no straight run on layer {layer}")

    # Measure the last straight run along lo_p
    step = dbu(layout, 0.1)
    run = 0
    while inside(line_p, step_from(at_p, inward, run + step)):
        run += step
    length = dbu(layout, CUT)
    if run < 2 * length:
        raise CaseError(f"the last run of lo_p is {run * layout.dbu:.2f} um, too short to cut "
                        f"{CUT} um away from its ends")

    # Lay a window of the cut's length in the middle of the run
    start = run // 2 - length // 2
    middle = ((at_p[0] + at_n[0]) // 2, (at_p[1] + at_n[1]) // 2)
    reach = dbu(layout, REACH)
    window = window_box(middle, inward, start, start + length, reach)
    span = ((line_p + line_n) & db.Region(window)).bbox()

    if kind == "side":
        # Cut the side line beyond lo_p's outer edge
        edge = (line_p & db.Region(window)).bbox()
        if outward[0]:
            x0 = edge.right if outward[0] > 0 else edge.left - reach
            beyond = db.Box(x0, span.bottom, x0 + reach, span.top)
        else:
            y0 = edge.top if outward[1] > 0 else edge.bottom - reach
            beyond = db.Box(span.left, y0, span.right, y0 + reach)
        side = (metal - line_p - line_n).interacting(db.Region(beyond))
        if side.is_empty():
            raise CaseError(f"no side line lies beyond lo_p on layer {layer}")
        cut = side & db.Region(beyond)
        replace(layout, top, layer, cut)
        replace(layout, top, via, cut)
        what = f"the side line beside lo_p on layer {layer}/0"
    else:
        # Cut the plane under the pair
        plane = drawing(layout, top, below)
        centre = step_from(middle, inward, start + length // 2)
        cut = polygon_at(plane, centre, f"the plane on layer {below}") & db.Region(span)
        replace(layout, top, below, cut)
        what = f"the plane under the pair on layer {below}/0"

    after = sorted(texts(layout, top))
    if after != before:
        raise CaseError(f"the cut lost labels of {cell}")
    layout.write(str(out_gds))
    return f"cut {cut.area() * layout.dbu ** 2:.2f} um2 of {what}, {start * layout.dbu:.2f} um " \
           f"from the port labels, into {out_gds}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        print(f"lo_route_cases: {make_case(*argv)}", flush=True)
    except CaseError as error:
        print(f"lo_route_cases: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
