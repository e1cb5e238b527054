"""Guard ring and LO shield check"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# GDS layers of SG13G2
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
TRANS = (26, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METALS = (("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0)))
VIAS = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))

# Labels sit on the drawing, pin or label purpose of their metal
LABEL_PURPOSES = (0, 2, 25)

# A ring counts as contacted where every point of it lies within this reach of
# a contact, measured as a true distance. The reach is drawn as a polygon of
# REACH_SIDES sides, which falls short of the circle by under 0.1 nm. Only a
# contact that overlaps the ring's Activ contacts it.
CONTACT_REACH = 500
REACH_SIDES = 256

# Outlines of cap_cmim and rppd devices, where the LO nets run without a
# shield. A cap_cmim reaches 0.6 um past its MIM in the PCell's Metal5 plate,
# and an rppd is the box around the EXTBlock on its PolyRes. Outlines closer
# than ARRAY_GAP are joined, so that the straps between the units of an array
# are taken as part of it.
MIM_PLATE = 600
ARRAY_GAP = 1000

# The side shield must start within SIDE_GAP of the pair's outer edge. The
# band searched for openings is one rim wider, so a shield at SIDE_GAP closes it.
SIDE_GAP = 1000
RIM = 5
BAND = SIDE_GAP + RIM

# Lines of one pair up to PAIR_GAP apart are taken as one pair, and an outline
# edge up to END_LENGTH long is a pair end, where the shield may stay open
PAIR_GAP = 2000
END_LENGTH = 8000


class LayoutCheckError(RuntimeError):
    """The layout is missing or unreadable, or lacks what the check needs."""


@dataclass
class Result:
    cell: str
    devices: int = 0
    unringed: int = 0
    rings: int = 0
    outlines: int = 0
    lo_outside_um: float = 0.0
    unshielded_um: float = 0.0
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def um(value):
    return value / 1000


def where(box):
    return f"({um(box.left):.2f}, {um(box.bottom):.2f}) um"


def extent(region):
    """Return the summed centre-line lengths of REGION's pieces, taken as strips, in nm."""
    total = 0.0
    for piece in region.each():
        # Solve area = width * (half perimeter - width) for the strip's width
        half, area = piece.perimeter() / 2, piece.area()
        width = (half - math.sqrt(max(half * half - 4 * area, 0.0))) / 2
        total += area / width if width > 0 else 0.0
    return total


class Layout:
    """A flattened top cell with its metal connectivity traced."""

    def __init__(self, path: Path, cell: str | None = None):
        path = Path(path)
        if not path.is_file():
            raise LayoutCheckError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutCheckError(f"cannot read {path}: {error}") from error
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise LayoutCheckError(f"{path} has {len(tops)} top cells; name one with --cell")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise LayoutCheckError(f"{path} has no cell {cell}")
        self.name = self.top.name
        self.top.flatten(True)
        self.trace()

    def region(self, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index)).merged()

    def trace(self):
        """Connect the metals through their vias, and nothing through diffusion or substrate."""
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.metals = []
        self.texts = []
        for name, (layer, datatype) in METALS:
            metal = self.l2n.make_layer(self.layout.layer(layer, datatype), name)
            self.l2n.connect(metal)
            self.metals.append(metal)
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(layer, purpose)
                if index is None:
                    continue
                text = self.l2n.make_text_layer(index, f"{name}_text_{purpose}")
                self.l2n.connect(metal, text)
                self.texts.append((len(self.metals) - 1, index))
        self.vias = []
        for number, key in enumerate(VIAS):
            via = self.l2n.make_layer(self.layout.layer(*key), f"via_{number}")
            self.l2n.connect(via)
            self.l2n.connect(self.metals[number], via)
            self.l2n.connect(via, self.metals[number + 1])
            self.vias.append(via)
        self.l2n.extract_netlist()

    def labels(self, names):
        """Return (name, metal index, point) for each label whose text is in NAMES."""
        found = []
        for metal, index in self.texts:
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text.string in names:
                    found.append((shape.text.string, metal, db.Point(shape.text.x, shape.text.y)))
        return found

    def nets(self, names):
        """Return each net that carries a label in NAMES, once."""
        found, seen = [], set()
        for _, metal, point in self.labels(names):
            net = self.l2n.probe_net(self.metals[metal], point)
            if net is not None and net.cluster_id not in seen:
                seen.add(net.cluster_id)
                found.append(net)
        return found

    def net_shapes(self, names, layer):
        """Return the shapes on one traced LAYER of every net that carries a label in NAMES."""
        region = db.Region()
        for net in self.nets(names):
            region += self.l2n.shapes_of_net(net, layer, True)
        return region.merged()

    def net_metal(self, names):
        """Return, for each metal, the shapes of every net that carries a label in NAMES."""
        return [self.net_shapes(names, layer) for layer in self.metals]


def uncontacted(ring, contacts):
    """Return the part of RING farther than CONTACT_REACH from every contact, as a true distance.

    A square of half-side CONTACT_REACH / sqrt(2) lies inside the circle of
    reach, so the points it covers are settled first, and the exact circles are
    drawn only for the contacts near what is left. A ring with dense contacts
    then takes no circles at all.
    """
    inner = math.floor(CONTACT_REACH / math.sqrt(2))
    left = ring - contacts.sized(inner)
    if left.is_empty():
        return left
    near = contacts.interacting(left.sized(CONTACT_REACH))
    points = [db.Point(round(CONTACT_REACH * math.cos(2 * math.pi * step / REACH_SIDES)),
                       round(CONTACT_REACH * math.sin(2 * math.pi * step / REACH_SIDES)))
              for step in range(REACH_SIDES)]
    return left - near.minkowski_sum(db.Polygon(points))


def guard_rings(shapes: Layout, ground):
    """Return the filled outlines of the rings that count, and why each other ring does not."""
    activ, psd, cont = shapes.region(ACTIV), shapes.region(PSD), shapes.region(CONT)
    devices = shapes.region(TRANS)
    device_psd = psd.interacting(devices)
    valid, refused = db.Region(), []
    for polygon in activ.each():
        ring = db.Region(polygon)
        box = polygon.bbox()
        if not (ring - psd).is_empty():
            continue

        # Name an open ptap around devices, such as a ring whose Activ was cut
        if polygon.holes() == 0:
            if (ring & device_psd).is_empty() and not devices.inside(db.Region(box)).is_empty():
                refused.append(f"the ptap Activ at {where(box)} is not closed around the devices "
                               f"inside its outline, so it is no ring")
            continue
        if not (ring & device_psd).is_empty():
            refused.append(f"the ring at {where(box)} lies in a device's own pSD, as a PCell's ring does")
            continue
        far = uncontacted(ring, cont.interacting(ring))
        if not far.is_empty():
            refused.append(f"the ring at {where(box)} lies more than {um(CONTACT_REACH):.1f} um from a "
                           f"contact along {um(extent(far)):.1f} um of its length, first at "
                           f"{where(far.bbox())}")
            continue
        bare = ring - shapes.region(METALS[0][1])
        if not bare.is_empty():
            refused.append(f"the ring at {where(box)} has no Metal1 over "
                           f"{um(extent(bare)):.1f} um of its length")
            continue
        if not (ring - ground[0]).is_empty():
            refused.append(f"the ring at {where(box)} is not tied to the ground label in metal")
            continue
        valid += db.Region(db.Polygon(list(polygon.each_point_hull())))
    return valid.merged(), refused


def check_rings(shapes: Layout, ground, result: Result):
    """Count the HBTs outside every guard ring that counts, and return the area of the groups."""
    devices = shapes.region(TRANS)
    rings, refused = guard_rings(shapes, ground)
    result.devices = devices.count()
    result.rings = rings.count()
    outside = devices.not_inside(rings)
    result.unringed = outside.count()
    if result.unringed:
        result.problems.append(f"{result.unringed} of {result.devices} npn13G2 devices lie outside "
                               f"a guard ring, first at {where(outside.bbox())}")
        result.problems += refused or ["no closed, contacted ptap ring tied to ground is drawn"]

    # Take the groups' own pSD as part of the quad too, so that a bare group's
    # inner LO tracks are not also reported as unshielded routes
    groups = db.Region()
    for polygon in shapes.region(PSD).interacting(devices).each():
        groups.insert(db.Polygon(list(polygon.each_point_hull())))
    return (rings + groups).merged()


def device_outlines(shapes: Layout):
    """Return the outlines of cap_cmim and rppd devices, arrays joined."""
    outlines = shapes.region(MIM).sized(MIM_PLATE)
    for polygon in shapes.region(EXTBLOCK).interacting(shapes.region(POLYRES)).each():
        outlines.insert(polygon.bbox())
    return outlines.merged().sized(ARRAY_GAP // 2).sized(-(ARRAY_GAP // 2)).merged()


def pair_ends(pair):
    """Return the zone around each short outline edge of PAIR, where the pair ends."""
    ends = db.Edges()
    for edge in pair.edges().each():
        if edge.length() <= END_LENGTH:
            ends.insert(edge)
    return ends.extended(BAND + RIM, BAND + RIM, BAND + RIM, BAND + RIM, False)


def check_shield(shapes: Layout, ground, lo_names, exempt, result: Result):
    """Measure the LO metal outside EXEMPT that runs without grounded metal beside and below.

    EXEMPT is the quad and the cap_cmim and rppd outlines.
    """
    lo = shapes.net_metal(lo_names)
    for number, (name, _) in enumerate(METALS):
        lines = lo[number] - exempt
        if lines.is_empty():
            continue
        result.lo_outside_um += um(extent(lines))

        # Check the metal below
        missing = lines - ground[number - 1] if number else lines
        if not missing.is_empty():
            length = extent(missing)
            result.unshielded_um += um(length)
            below = f"grounded {METALS[number - 1][0]}" if number else "metal layer"
            result.problems.append(f"the LO pair on {name} has no {below} below it along "
                                   f"{um(length):.1f} um, first at {where(missing.bbox())}")

        # Look for openings in the side shield, away from the pair's ends
        pair = lines.sized(PAIR_GAP // 2).sized(-(PAIR_GAP // 2))
        band = pair.sized(BAND) - pair - exempt
        opening = band - ground[number] - pair_ends(pair)
        inner = pair.sized(RIM) - pair
        outer = band - pair.sized(BAND - RIM)
        leaks = opening.overlapping(inner).overlapping(outer) & outer
        if not leaks.is_empty():
            length = extent(leaks)
            result.unshielded_um += um(length)
            result.problems.append(f"the LO pair on {name} has no grounded {name} beside it within "
                                   f"{um(SIDE_GAP):.1f} um along {um(length):.1f} um, first at "
                                   f"{where(leaks.bbox())}")


def check(path: Path, cell=None, ground="gnd", lo_names=("lo_p", "lo_n"), named=False) -> Result:
    """Check one layout, or raise LayoutCheckError if it can't be checked.

    With NAMED, every label in LO_NAMES must be on the layout. Without it, a
    layout may carry all of them or none, as a group without LO inputs does.
    """
    shapes = Layout(path, cell)
    result = Result(shapes.name)
    if not shapes.labels({ground}):
        raise LayoutCheckError(f"{shapes.name} has no '{ground}' label on metal, so nothing can be "
                               f"traced to ground")
    ground_metal = shapes.net_metal({ground})

    # Refuse an LO label that is asked for and missing
    found = {name for name, _, _ in shapes.labels(set(lo_names))}
    missing = [name for name in lo_names if name not in found]
    if missing and (named or found):
        raise LayoutCheckError(f"{shapes.name} has no {', '.join(repr(name) for name in missing)} "
                               f"label on metal, so that LO net can't be traced")
    if shapes.region(TRANS).is_empty() and not found:
        raise LayoutCheckError(f"{shapes.name} has no npn13G2 and no LO label, so there is nothing to check")

    quads = check_rings(shapes, ground_metal, result)
    if found:
        outlines = device_outlines(shapes)
        result.outlines = outlines.count()
        check_shield(shapes, ground_metal, lo_names, (quads + outlines).merged(), result)
    return result


def report(result: Result):
    name = result.cell
    print(f"{name}_unringed_hbt = {result.unringed}")
    print(f"{name}_unshielded_lo_um = {result.unshielded_um:.3f}")
    print(f"layout_check: {name}: {result.devices} npn13G2 devices, {result.rings} guard rings that "
          f"count, {result.outlines} cap_cmim and rppd outlines, {result.lo_outside_um:.1f} um of "
          f"LO metal outside them")
    for problem in result.problems:
        print(f"layout_check: {name}: {problem}")
    print(f"layout_check: {name}: {'pass' if result.passed else 'FAIL'}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check that every HBT lies in a guard ring and "
                                                 "that the LO is shielded outside it.")
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--cell", help="the top cell, when a file has several")
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("--lo", nargs="+", help="labels of the LO nets, each of which the layout must "
                                                 "carry (default lo_p and lo_n, both or neither)")
    args = parser.parse_args(argv)
    lo_names = tuple(args.lo or ("lo_p", "lo_n"))

    status = 0
    for path in args.layouts:
        print(f"layout_check: reading {path}", flush=True)
        try:
            result = check(path, args.cell, args.ground, lo_names, named=args.lo is not None)
        except LayoutCheckError as error:
            print(f"layout_check: {error}", file=sys.stderr)
            status = 2
            continue
        except RuntimeError as error:
            print(f"layout_check: {path} could not be checked: {error}", file=sys.stderr)
            status = 2
            continue
        report(result)
        if not result.passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
