"""Generator of the layout check's small test layouts"""

# Each case places one exported npn13G2 PCell at the origin and draws, with
# klayout.db, the guard ring, ties and LO route that the case names. The tests
# write the cases into a temporary folder; no GDS is committed.
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
LABEL = 25

# Ring around the PCell's Activ, 1 um away and 0.5 um wide
OPENING = (-4150, -4130, 4150, 4580)
RING = 500
CONTACT = 160
CONTACT_PITCH = 340
GAP_START = -2000

# LO pair on Metal3, running left out of the ring and turning up to the port
LINE = 720
PITCH = 1200
SHIELD_GAP = 500
ENTRY_X = -3000
CORNER_X = -30000
PORT_Y = 20000
CUT = (-20000, -15000)

# Cut of the opened ring's right side
OPEN_CUT = (-250, 250)

RING_CASES = ("ring", "bare", "no_contacts", "substrate_tie", "opened")
ROUTE_CASES = ("route", "side_cut", "below_cut", "end_short", "floating_shield")


class Case:
    def __init__(self, pcell_gds, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        source = db.Layout()
        source.read(str(pcell_gds))
        device = source.top_cells()[0]
        self.top = self.layout.create_cell(name)
        child = self.layout.create_cell(device.name)
        child.copy_tree(device)
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1),
                                                                  max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], LABEL)
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def ring_sides(self, width, opened=False):
        """Draw the ring's Activ, Metal1 and pSD around OPENING, and return its outer edge.

        OPENED cuts the Activ of the right side over 0.5 um.
        """
        x0, y0, x1, y1 = OPENING
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            self.box(METAL1, *side)
            self.box(PSD, side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30)
            if opened and side[0] == x1:
                self.box(ACTIV, side[0], side[1], side[2], OPEN_CUT[0])
                self.box(ACTIV, side[0], OPEN_CUT[1], side[2], side[3])
            else:
                self.box(ACTIV, *side)
        return outer

    def ring(self, contacts=True, gap=None, opened=False):
        """Draw the ring. GAP leaves that many nm between two contacts on its bottom side.

        OPENED cuts the Activ of the right side, and its contacts, over 0.5 um.
        """
        outer = self.ring_sides(RING, opened)
        if not contacts:
            return outer

        # Place contacts along each side, and leave the gap on the bottom side
        half = CONTACT // 2
        bottom, top = outer[1] + RING // 2, outer[3] - RING // 2
        left, right = outer[0] + RING // 2, outer[2] - RING // 2
        for x in range(outer[0] + 250, outer[2] - 250 + 1, CONTACT_PITCH):
            self.box(CONT, x - half, top - half, x + half, top + half)
            if gap is None or x + half < GAP_START or x - half > GAP_START + gap:
                self.box(CONT, x - half, bottom - half, x + half, bottom + half)
        if gap is not None:
            self.box(CONT, GAP_START - CONTACT, bottom - half, GAP_START, bottom + half)
            self.box(CONT, GAP_START + gap, bottom - half, GAP_START + gap + CONTACT, bottom + half)
        for y in range(outer[1] + 250, outer[3] - 250 + 1, CONTACT_PITCH):
            for x in (left, right):
                if opened and x == right and OPEN_CUT[0] - half < y < OPEN_CUT[1] + half:
                    continue
                self.box(CONT, x - half, y - half, x + half, y + half)
        return outer

    def contact_row_ring(self, width, inset):
        """Draw a ring of WIDTH whose only contacts form one row INSET from its outer edge."""
        outer = self.ring_sides(width)

        # Run the row round the ring, a contact in each corner square
        low_x, high_x = outer[0] + inset, outer[2] - inset - CONTACT
        low_y, high_y = outer[1] + inset, outer[3] - inset - CONTACT
        steps_x = -(-(high_x - low_x) // CONTACT_PITCH)
        steps_y = -(-(high_y - low_y) // CONTACT_PITCH)
        for step in range(steps_x + 1):
            x = low_x + (high_x - low_x) * step // steps_x
            for y in (low_y, high_y):
                self.box(CONT, x, y, x + CONTACT, y + CONTACT)
        for step in range(1, steps_y):
            y = low_y + (high_y - low_y) * step // steps_y
            for x in (low_x, high_x):
                self.box(CONT, x, y, x + CONTACT, y + CONTACT)
        return outer

    def tie(self, x, y):
        """Draw a contacted ptap tab with its own Metal1, labelled gnd."""
        self.box(ACTIV, x, y, x + 1000, y + 1000)
        self.box(PSD, x - 30, y - 30, x + 1030, y + 1030)
        for dx in (250, 590):
            for dy in (250, 590):
                self.box(CONT, x + dx, y + dy, x + dx + CONTACT, y + dy + CONTACT)
        self.box(METAL1, x, y, x + 1000, y + 1000)
        self.label(METAL1, "gnd", x + 500, y + 500)

    def write(self, path):
        self.layout.write(str(path))
        return path


def route(case, side_cut=False, below_cut=False, end_short=0, tied=True, gap=SHIELD_GAP,
          line=LINE, pitch=PITCH):
    """Draw the LO pair from inside the ring to the port, with its shield.

    END_SHORT stops the outer side line that many nm before the port end.
    """
    half = line // 2
    inner_y, outer_y = pitch // 2, -pitch // 2
    inner_x, outer_x = CORNER_X + pitch // 2, CORNER_X - pitch // 2

    # Draw the pair, lo_p on the inside of the bend
    case.box(METAL3, inner_x - half, inner_y - half, ENTRY_X, inner_y + half)
    case.box(METAL3, inner_x - half, inner_y - half, inner_x + half, PORT_Y)
    case.box(METAL3, outer_x - half, outer_y - half, ENTRY_X, outer_y + half)
    case.box(METAL3, outer_x - half, outer_y - half, outer_x + half, PORT_Y)
    case.label(METAL3, "lo_p", inner_x, PORT_Y - 500)
    case.label(METAL3, "lo_n", outer_x, PORT_Y - 500)

    # Draw the side shields
    shield_in = inner_y + half + gap
    shield_out = outer_y - half - gap
    in_x = inner_x + half + gap
    out_x = outer_x - half - gap
    case.box(METAL3, in_x, shield_in, ENTRY_X, shield_in + LINE)
    case.box(METAL3, in_x, shield_in, in_x + LINE, PORT_Y)
    top = PORT_Y - end_short
    case.box(METAL3, out_x - LINE, shield_out - LINE, out_x, top)
    if side_cut:
        case.box(METAL3, out_x - LINE, shield_out - LINE, CUT[0], shield_out)
        case.box(METAL3, CUT[1], shield_out - LINE, ENTRY_X, shield_out)
    else:
        case.box(METAL3, out_x - LINE, shield_out - LINE, ENTRY_X, shield_out)

    # Draw the plane below, reaching the ring's left side
    plane = db.Region()
    edge = out_x - LINE - 500
    plane.insert(db.Box(edge, shield_out - LINE - 500, -4000, shield_in + LINE + 500))
    plane.insert(db.Box(edge, shield_out - LINE - 500, in_x + LINE + 500, PORT_Y + 500))
    if below_cut:
        plane -= db.Region(db.Box(CUT[0], outer_y - half, CUT[1], inner_y + half))
    for polygon in plane.merged().each():
        case.top.shapes(case.layout.layer(*METAL2)).insert(polygon)

    # Stitch the shields to the plane, and the plane to the ring
    via = 190
    for x in range(out_x - LINE + 200, ENTRY_X - 600, 2000):
        if side_cut and CUT[0] - 400 < x < CUT[1]:
            continue
        case.box(VIA2, x, shield_out - 455, x + via, shield_out - 265)
        if x > in_x:
            case.box(VIA2, x, shield_in + 265, x + via, shield_in + 455)
    for y in range(shield_out, top - 400, 2000):
        case.box(VIA2, out_x - 455, y, out_x - 265, y + via)
    for y in range(shield_in + 2000, PORT_Y - 400, 2000):
        case.box(VIA2, in_x + 265, y, in_x + 455, y + via)
    if tied:
        for y in range(shield_out, shield_in + LINE, 600):
            case.box(VIA1, -4495, y, -4305, y + via)


def make(pcell_gds, name, out):
    """Write case NAME, for a PCell GDS, to the file OUT."""
    case = Case(pcell_gds, name)
    if name == "bare":
        case.tie(6000, 0)
    elif name == "no_contacts":
        case.ring(contacts=False)
        case.label(METAL1, "gnd", OPENING[0] - RING // 2, 0)
    elif name == "substrate_tie":
        case.ring()
        case.tie(7000, 0)
    elif name == "opened":
        case.ring(opened=True)
        case.label(METAL1, "gnd", OPENING[0] - RING // 2, 0)
    elif name in RING_CASES or name in ROUTE_CASES:
        case.ring()
        case.label(METAL1, "gnd", OPENING[0] - RING // 2, 0)
    else:
        raise ValueError(f"no layout check case '{name}'")

    options = {"route": {}, "side_cut": {"side_cut": True}, "below_cut": {"below_cut": True},
               "end_short": {"end_short": 5000}, "floating_shield": {"tied": False}}
    if name in options:
        route(case, **options[name])
    return case.write(out)


def contact_gap_case(pcell_gds, gap, out):
    """Write the ringed case with GAP nm between two contacts of the ring's bottom side."""
    case = Case(pcell_gds, "contact_gap")
    case.ring(gap=gap)
    case.label(METAL1, "gnd", OPENING[0] - RING // 2, 0)
    return case.write(out)


def route_case(pcell_gds, name, out, **options):
    """Write a ringed case with an LO route drawn with OPTIONS, for cases at a limit."""
    case = Case(pcell_gds, name)
    case.ring()
    case.label(METAL1, "gnd", OPENING[0] - RING // 2, 0)
    route(case, **options)
    return case.write(out)


def contact_row_case(pcell_gds, width, inset, out):
    """Write a ring of WIDTH nm with one row of contacts INSET nm from its outer edge."""
    case = Case(pcell_gds, "contact_row")
    case.contact_row_ring(width, inset)
    case.label(METAL1, "gnd", OPENING[0] - width // 2, 0)
    return case.write(out)


# Coupling array and bias resistor on lo_base_p. The cap's top plate is lo_p
# and its Metal5 plate lo_base_p, which runs on Metal3 to the resistor's
# head, over a grounded Metal2 plane and between grounded Metal3 side lines.
WIRE_Y = 5000
CAP_EXIT_X = 10000
CAP_PLATE = 10600
RESISTOR_X = 30000
HEAD_X = RESISTOR_X + 2250
HEAD_DROP = 40
SIDE_GAP = 500
PLANE_MARGIN = 1500
WIRE_CUT = (18000, 23000)


def stack(case, x, y, layers, vias, size=600):
    """Draw a via stack at X, Y through VIAS, with a pad of SIZE on each of LAYERS."""
    half = size // 2
    for layer in layers:
        case.box(layer, x - half, y - half, x + half, y + half)
    for via in vias:
        case.box(via, x - 95, y - 95, x + 95, y + 95)


def coupling_case(cap_gds, resistor_gds, out, cut=None):
    """Write the coupling array case. CUT is None, 'below' or 'side', a 5 um gap in that shield."""
    case = Case(cap_gds, "coupling")
    source = db.Layout()
    source.read(str(resistor_gds))
    device = source.top_cells()[0]
    resistor = case.layout.create_cell(device.name)
    resistor.copy_tree(device)
    pads = db.Region(resistor.begin_shapes_rec(case.layout.layer(*METAL1))).merged()
    head = min(pads.each(), key=lambda pad: pad.bbox().bottom).bbox()
    # Set the head 40 nm below the line, so that the 0.72 um line lies wholly in the
    # outline, which reaches only 0.33 um below the head's centre
    head_y = WIRE_Y - HEAD_DROP
    origin = db.Point(RESISTOR_X, head_y - head.center().y)
    case.top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(origin)))
    outline = db.Region(resistor.begin_shapes_rec(case.layout.layer(111, 0))).bbox().moved(origin)

    # Take lo_base_p down from the Metal5 plate and up from the resistor's head
    stack(case, CAP_EXIT_X + 300, WIRE_Y, [METAL4, METAL3], [VIA4, VIA3])
    stack(case, HEAD_X, head_y, [METAL3, METAL2], [VIA2, VIA1])
    half = LINE // 2
    case.box(METAL3, CAP_EXIT_X, WIRE_Y - half, HEAD_X + 300, WIRE_Y + half)
    case.label(METAL3, "lo_base_p", (CAP_PLATE + outline.left) // 2, WIRE_Y)
    case.label(TOPMETAL1, "lo_p", 5000, 5000)

    # Lay the plane between the two outlines
    plane = db.Region(db.Box(CAP_EXIT_X, WIRE_Y - half - PLANE_MARGIN, outline.left,
                             WIRE_Y + half + PLANE_MARGIN))
    if cut == "below":
        plane -= db.Region(db.Box(WIRE_CUT[0], WIRE_Y - half, WIRE_CUT[1], WIRE_Y + half))
    for polygon in plane.merged().each():
        case.top.shapes(case.layout.layer(*METAL2)).insert(polygon)
    case.label(METAL2, "gnd", (CAP_PLATE + outline.left) // 2, WIRE_Y + half + PLANE_MARGIN - 300)

    # Run a side line each side, stitched to the plane
    for sense in (-1, 1):
        near = WIRE_Y + sense * (half + SIDE_GAP)
        far = near + sense * LINE
        pieces = [(CAP_PLATE, outline.left)]
        if cut == "side" and sense > 0:
            pieces = [(CAP_PLATE, WIRE_CUT[0]), (WIRE_CUT[1], outline.left)]
        for start, end in pieces:
            case.box(METAL3, start, near, end, far)
            for x in range(start + 300, end - 300, 2000):
                y = (near + far) // 2
                case.box(VIA2, x - 95, y - 95, x + 95, y + 95)
    return case.write(out)
