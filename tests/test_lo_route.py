"""Shielded differential LO route"""

import importlib.util

import klayout.db as db
import pytest

from conftest import CASES
from wesmi import layout_check
from wesmi.build import build_cell
from wesmi.primitives.hbt_quad import PORTS
from wesmi.primitives.lo_route import (BUNDLE, LINE, LINE_GAP, PITCH, LoRoute, offset_path,
                                       path_length)
from wesmi.sizing import SizingError

ROUTES = ("lo_route", "lo_route_long")
ORDER = ("m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5")
GAP = 1000
PROBE = 20
RINGED = {"primitive": "hbt_quad", "nx": 2, "guard_ring": {"spacing": 1.0, "ring": 0.5}}


def load_cases():
    spec = importlib.util.spec_from_file_location("lo_route_cases", CASES / "lo_route_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Traced:
    """Nets of a built cell as the layout check traces them, through metal and vias only."""

    def __init__(self, gds, cell):
        self.shapes = layout_check.Layout(gds, cell)
        self.layers = dict(zip(ORDER[::2], self.shapes.metals))
        self.layers.update(zip(ORDER[1::2], self.shapes.vias))

        # Read the ring and the labels from the cell before it is flattened
        source = db.Layout()
        source.read(str(gds))
        top = source.cell(cell)

        # Take the guard ring's outer edge from the top cell's only Activ
        self.ring = db.Region(top.shapes(source.layer(1, 0))).bbox()
        world = self.ring.enlarged(400000, 400000)
        self.outside = db.Region(world) - db.Region(self.ring)
        self.labels = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append(
                        (info.layer, info.datatype, shape.text.x, shape.text.y))

    def net(self, name, layer):
        assert self.shapes.nets({name}), f"no net {name}"
        return self.shapes.net_shapes({name}, self.layers[layer])


def pair_outline(traced):
    """Return the pair outside the ring with its inner gap closed, and its port-end edge."""
    pair = (traced.net("lo_p", "m4") + traced.net("lo_n", "m4")) & traced.outside
    closed = pair.sized(PITCH // 4).sized(-PITCH // 4)
    points = [(x, y) for name in ("lo_p", "lo_n") for layer, _, x, y in traced.labels[name]]
    middle = (sum(x for x, _ in points) // 2, sum(y for _, y in points) // 2)
    near = db.Region(db.Box(middle[0] - 1000, middle[1] - 1000, middle[0] + 1000, middle[1] + 1000))
    tip = closed.edges().interacting(near)
    return closed, tip


def unshielded_side(traced):
    """Return where no gnd metal lies on the pair's layer at a gap of 0.98 to 1 um.

    The band is taken beside the pair only, up to the line of its port end.
    """
    closed, tip = pair_outline(traced)
    band = (closed.sized(GAP) - closed.sized(GAP - PROBE)) & traced.outside
    beyond = tip.extended(GAP + 100, GAP + 100, GAP + 100, 0, False)
    return band - beyond - traced.net("gnd", "m4")


def unshielded_below(traced):
    """Return where the pair, its side lines or the stretch past its port end lack gnd below."""
    closed, tip = pair_outline(traced)
    sides = traced.net("gnd", "m4") & closed.sized(GAP + BUNDLE) & traced.outside
    return (closed + sides + tip.extended_out(500)) - traced.net("gnd", "m3")


@pytest.fixture(scope="module")
def traced(built):
    return {name: Traced(built[name][0], name) for name in ROUTES}


@pytest.mark.parametrize("bends", [0, 2, 4, 6, 8])
def test_lines_are_equally_long_for_every_accepted_bend_count(bends):
    route = LoRoute(length=(bends + 1) * 12.5, bends=bends)
    lengths = route.line_lengths()
    print(f"{bends} bends: {lengths}")
    assert lengths["lo_p"] == lengths["lo_n"]
    assert path_length(route.centre_line((0, 0))) == round(route.length * 1000)


def test_one_bend_leaves_the_inner_line_short_by_twice_the_pitch():
    centre = [(0, 0), (-20000, 0), (-20000, 20000)]
    outer, inner = (path_length(offset_path(centre, offset)) for offset in (PITCH // 2, -PITCH // 2))
    assert outer - inner == 2 * PITCH


@pytest.mark.parametrize("bends", [0, 2, 4])
def test_shortest_route_is_one_bundle_width_a_run(bends):
    LoRoute(length=(bends + 1) * BUNDLE / 1000, bends=bends)
    with pytest.raises(SizingError, match="needs at least"):
        LoRoute(length=((bends + 1) * BUNDLE - 5) / 1000, bends=bends)


@pytest.mark.parametrize("bends", [1, 3, 5])
def test_odd_bend_count_is_refused(bends):
    with pytest.raises(SizingError, match="cannot be balanced"):
        LoRoute(length=100, bends=bends)


@pytest.mark.parametrize("length, bends, match", [
    (-50, 2, "not positive"), (0, 0, "not positive"), (-0.005, 0, "not positive"),
    (50.0012, 2, "off the 5 nm grid"), ("50u", 2, "not a length"), (True, 2, "not a length"),
    (50, -2, "negative"), (50, 2.0, "not a whole number"), (50, True, "not a whole number"),
    (50, "2", "not a whole number")])
def test_garbled_and_negative_arguments_are_refused(length, bends, match):
    with pytest.raises(SizingError, match=match):
        LoRoute(length=length, bends=bends)


@pytest.mark.parametrize("entry, match", [
    ({"lo_route": {"length": 50}}, "table of length and bends"),
    ({"lo_route": {"length": 50, "bends": 2, "layer": 4}}, "table of length and bends"),
    ({"lo_route": 50}, "table of length and bends"),
    ({"lo_route": {"length": 50, "bends": 3}}, "cannot be balanced"),
    ({"lo_route": {"length": 5, "bends": 2}}, "needs at least"),
    ({"guard_ring": None, "lo_route": {"length": 50, "bends": 2}}, "no guard_ring"),
    ({"primitive": "hbt_unit", "nx": 1, "lo_route": {"length": 50, "bends": 2}}, "LO inputs")])
def test_builder_refuses_a_malformed_or_misplaced_route(tmp_path, kit, entry, match):
    sizing = {**RINGED, **entry}
    sizing = {key: value for key, value in sizing.items() if value is not None}
    with pytest.raises(SizingError, match=match):
        build_cell("route", sizing, kit, tmp_path)


@pytest.mark.parametrize("name", ROUTES)
def test_ports_are_labelled_once_with_the_lo_pair_on_metal4(traced, name):
    labels = traced[name].labels
    assert set(labels) == set(PORTS) - {"sub"}
    for port in ("lo_p", "lo_n"):
        assert [entry[:2] for entry in labels[port]] == [(50, 25)]
        x, y = labels[port][0][2:]
        assert not traced[name].ring.contains(db.Point(x, y))


@pytest.mark.parametrize("name", ROUTES)
def test_pair_runs_on_metal4_alone_outside_the_ring(traced, name):
    cell = traced[name]
    for net in ("lo_p", "lo_n"):
        assert not (cell.net(net, "m4") & cell.outside).is_empty()
        for layer in ORDER:
            if layer != "m4":
                assert (cell.net(net, layer) & cell.outside).is_empty(), f"{net} on {layer}"


@pytest.mark.parametrize("name", ROUTES)
def test_both_lines_have_the_same_area_outside_the_ring(traced, name):
    cell = traced[name]
    areas = [(cell.net(net, "m4") & cell.outside).area() for net in ("lo_p", "lo_n")]
    print(f"{name}: line areas {areas} nm2")
    assert areas[0] == areas[1]


@pytest.mark.parametrize("name", ROUTES)
def test_side_lines_follow_the_whole_pair_on_gnd(traced, name):
    missing = unshielded_side(traced[name])
    print(f"{name}: {missing.area()} nm2 of the 1 um band without gnd metal4")
    assert missing.is_empty()


@pytest.mark.parametrize("name", ROUTES)
def test_plane_covers_the_pair_and_its_side_lines_on_gnd(traced, name):
    missing = unshielded_below(traced[name])
    print(f"{name}: {missing.area()} nm2 of the pair and side lines without gnd metal3")
    assert missing.is_empty()


@pytest.mark.parametrize("name", ROUTES)
def test_shield_reaches_the_ring_metal1_through_metal(traced, name):
    cell = traced[name]
    ring = db.Region(cell.ring) - db.Region(cell.ring.enlarged(-500, -500))
    assert not (cell.net("gnd", "m1") & ring).is_empty()
    closed, _ = pair_outline(cell)
    plane = (cell.net("gnd", "m3") & cell.outside).interacting(closed)
    sides = (cell.net("gnd", "m4") & cell.outside).interacting(closed.sized(GAP))
    assert plane.count() == 1
    assert sides.count() == 2


@pytest.mark.parametrize("kind", ["side", "below"])
def test_cut_cases_keep_every_label_and_lose_their_shield(built, tmp_path, kind):
    cases = load_cases()
    source, _ = built["lo_route"]
    out = tmp_path / f"lo_route_{kind}.gds"
    print(cases.make_case(source, "lo_route", kind, out))
    whole, cut = Traced(source, "lo_route"), Traced(out, "lo_route")
    assert cut.labels == whole.labels
    side, below = unshielded_side(cut), unshielded_below(cut)
    print(f"{kind}: {side.area()} nm2 unshielded beside, {below.area()} nm2 below")
    if kind == "side":
        assert side.area() == 5000 * PROBE and below.is_empty()
    else:
        assert below.area() == 5000 * (2 * LINE + LINE_GAP) and side.is_empty()


def test_case_generator_refuses_bad_inputs(built, tmp_path):
    cases = load_cases()
    source, _ = built["lo_route"]
    with pytest.raises(cases.CaseError, match="neither"):
        cases.make_case(source, "lo_route", "above", tmp_path / "out.gds")
    with pytest.raises(cases.CaseError, match="cannot read"):
        cases.make_case(tmp_path / "absent.gds", "lo_route", "side", tmp_path / "out.gds")
    with pytest.raises(cases.CaseError, match="no cell"):
        cases.make_case(source, "hbt_quad", "side", tmp_path / "out.gds")
    with pytest.raises(cases.CaseError, match="no side line"):
        cases.make_case(built["hbt_quad_ring"][0], "hbt_quad_ring", "side", tmp_path / "out.gds")
    with pytest.raises(cases.CaseError, match="no lo_p and lo_n"):
        cases.make_case(built["guard_ring"][0], "guard_ring", "below", tmp_path / "out.gds")
