"""rppd resistor array"""

from fractions import Fraction

import klayout.db as db
import pytest

from wesmi.magic import Cell, MagicError
from wesmi.primitives.rppd_array import PORTS, RppdArray, levels, row_order
from wesmi.sizing import SizingError

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)


@pytest.mark.parametrize("sizes, ohms", [
    # 260 * 1.275 / 2.006 + 2 * 35 / 2 for each unit, two in series, two strings
    ({"w": 2, "l": 1.275, "series": 2, "parallel": 2}, 200.2542),
    # 260 * 1.58 / 2.006 + 35, over eight strings
    ({"w": 2, "l": 1.58, "series": 1, "parallel": 8}, 239.7856 / 8),
    # 260 * 10 / 0.506 + 140, three in series
    ({"w": 0.5, "l": 10, "series": 3, "parallel": 1}, 3 * 5278.3399),
    # 260 * 2 / 1.006 + 70, three in series, two strings
    ({"w": 1, "l": 2, "series": 3, "parallel": 2}, 1.5 * 586.8986),
])
def test_nominal_value_matches_the_hand_figure(sizes, ohms):
    assert RppdArray(**sizes).ohms == pytest.approx(ohms, rel=1e-6)


def test_defaults_are_the_200_ohm_load():
    array = RppdArray()
    assert (array.w, array.l, array.series, array.parallel, array.dummies) == (2.0, 1.275, 2, 2, 1)
    assert array.ohms == pytest.approx(200.25, abs=0.01)
    assert array.rated_ma >= 1.5


def elements(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def equivalent(units, start, end):
    """Resistance from START to END of unit resistors between the nets given, by nodal analysis."""
    nets = sorted({net for unit in units for net in unit} - {end})
    index = {net: number for number, net in enumerate(nets)}
    size = len(nets)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for first, second in units:
        for here, there in ((first, second), (second, first)):
            if here == end:
                continue
            matrix[index[here]][index[here]] += 1
            if there != end:
                matrix[index[here]][index[there]] -= 1
    matrix[index[start]][size] = Fraction(1)

    # Solve by Gauss-Jordan elimination for the voltage at START under one unit of current
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    return matrix[index[start]][size] / matrix[index[start]][index[start]]


@pytest.mark.parametrize("series, parallel, dummies", [(1, 1, 1), (2, 2, 1), (1, 8, 1), (3, 2, 2), (4, 3, 1)])
def test_netlist_joins_the_units_in_series_and_parallel(series, parallel, dummies):
    print(f"netlist of {series} by {parallel} with {dummies} dummies at each end")
    array = RppdArray(w=1, l=2, series=series, parallel=parallel, dummies=dummies)
    text = array.netlist()
    units = elements(text)
    assert "m=" not in text
    assert f".subckt {array.name} a b gnd\n" in text
    assert f"{array.ohms:.2f} ohm nominal" in text.splitlines()[0]
    assert len(units) == series * parallel + 2 * dummies
    assert all(unit[3] == "sub" and unit[4] == "rppd" and unit[5:] == ["w=1u", "l=2u", "b=0"]
               for unit in units)

    # Check the dummies sit on gnd and nothing else does
    dummies_found = [unit for unit in units if unit[0].startswith("XD")]
    assert len(dummies_found) == 2 * dummies
    assert all(unit[1:3] == ["gnd", "gnd"] for unit in dummies_found)
    active = [unit for unit in units if unit[0].startswith("XR")]
    assert all("gnd" not in unit[1:3] for unit in active)

    # Check that a and b each touch one unit of every string
    assert sum(unit[1:3].count("a") for unit in active) == parallel
    assert sum(unit[1:3].count("b") for unit in active) == parallel
    assert equivalent([tuple(unit[1:3]) for unit in active], "a", "b") == Fraction(series, parallel)


def test_netlist_takes_other_port_and_net_names():
    text = RppdArray(series=1, parallel=1).netlist(ports=("a", "b", "gnd", "sub"), nets={"sub": "gnd"})
    assert ".subckt rppd_array a b gnd sub\n" in text
    assert all(unit[3] == "gnd" for unit in elements(text))


def centroid(row, string):
    places = [column for column, (owner, _) in enumerate(row) if owner == string]
    return Fraction(sum(places), len(places))


@pytest.mark.parametrize("series, parallel", [(2, 2), (2, 3), (4, 2), (6, 4)])
def test_every_string_shares_the_row_centre_for_even_series(series, parallel):
    row = row_order(series, parallel)
    centre = Fraction(len(row) - 1, 2)
    assert sorted(row) == [(string, unit) for string in range(parallel) for unit in range(series)]
    assert all(centroid(row, string) == centre for string in range(parallel))


def test_odd_series_places_the_last_units_in_forward_order():
    row = row_order(3, 2)
    assert row == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 2), (1, 2)]
    assert centroid(row, 0) != centroid(row, 1)


def test_default_row_reads_a_b_b_a_between_dummies():
    names = [instance for instance, _, _, column in sorted(RppdArray().units(), key=lambda u: u[3])]
    assert names == ["XD1", "XR1_1", "XR2_1", "XR2_2", "XR1_2", "XD2"]


@pytest.mark.parametrize("order", [1, -1])
def test_bar_levels_nest_outward_from_the_pads(order):
    nets = {"inner": [3, 4], "middle": [2, 5], "outer": [1, 6], "outermost": [0, 7], "beside": [8, 9]}
    ordered = dict(list(nets.items())[::order])
    assert levels(ordered) == {"inner": 0, "middle": 1, "outer": 2, "outermost": 3, "beside": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_a_net_takes_the_level_above_its_deepest_inner_net(order):
    nets = {"shallow": [1, 2], "deep": [5, 6], "around": [4, 7], "outer": [0, 8]}
    ordered = dict(list(nets.items())[::order])
    assert levels(ordered)["outer"] == 2


@pytest.mark.parametrize("nets", [{"x": [0, 2], "y": [1, 3]}, {"x": [0, 3], "y": [1, 4, 2]}])
def test_crossing_nets_are_refused(nets):
    with pytest.raises(MagicError, match="cross"):
        levels(nets)


@pytest.mark.parametrize("series, parallel", [(1, 1), (2, 2), (3, 2), (4, 3), (5, 1), (1, 8)])
def test_every_order_routes_without_a_crossing(series, parallel):
    array = RppdArray(series=series, parallel=parallel)
    for side in (1, 2):
        nets = {}
        for _, bottom, top, column in array.units():
            net = (bottom, top)[side - 1]
            if net != "gnd":
                nets.setdefault(net, []).append(column)
        levels(nets)


def test_bars_carry_the_mixer_current():
    assert RppdArray(parallel=1).bar_width("a") >= 1500
    assert RppdArray(parallel=1, series=2).bar_width("n1_1") >= 1500
    assert RppdArray(parallel=2, series=2).bar_width("n1_1") >= 750
    assert RppdArray(parallel=8).bar_width("b") >= 1500


@pytest.mark.parametrize("sizes, rated", [
    ({}, 2.0),
    ({"w": 0.5, "l": 10, "series": 4, "parallel": 1}, 0.3),
    ({"w": 1, "l": 2, "series": 1, "parallel": 1}, 0.9),
    ({"w": 3, "l": 2, "series": 2, "parallel": 1}, 1.5),
    ({"w": 1, "l": 2, "series": 1, "parallel": 2}, 1.8),
])
def test_rating_takes_the_weakest_limit(sizes, rated):
    # A 0.5 um head holds one 0.3 mA contact and a 1 um head three, a 3 um
    # string's link is 1.5 mA of Metal1, and the port bars allow 2 mA
    assert RppdArray(**sizes).rated_ma == pytest.approx(rated)


@pytest.mark.parametrize("sizes, error, words", [
    ({"series": 0}, SizingError, "below 1"),
    ({"parallel": 0}, SizingError, "below 1"),
    ({"dummies": 0}, SizingError, "below 1"),
    ({"series": 2.5}, SizingError, "not a whole number"),
    ({"parallel": "2"}, SizingError, "not a whole number"),
    ({"dummies": True}, SizingError, "not a whole number"),
    ({"w": 0.495}, SizingError, "outside"),
    ({"l": 0.495}, SizingError, "outside"),
    ({"w": 50.005}, SizingError, "outside"),
    ({"l": 500.005}, SizingError, "outside"),
    ({"w": "two"}, SizingError, "not a length"),
    ({"l": "2x"}, SizingError, "not a length"),
    ({"w": 1.002}, SizingError, "off the 5 nm grid"),
])
def test_bad_sizes_are_refused(sizes, error, words):
    with pytest.raises(error, match=words):
        RppdArray(**sizes)


def test_sizes_at_the_pcell_limits_are_accepted():
    assert RppdArray(w=0.5, l=0.5).ohms > 0
    assert RppdArray(w=50, l=500).ohms > 0


def test_a_guard_ring_is_refused(kit, tmp_path):
    with pytest.raises(SizingError, match="guard ring"):
        RppdArray().draw(Cell("ringed"), kit, tmp_path, standalone=False)


def read_top(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def region(layout, top, key):
    return db.Region(top.shapes(layout.layer(*key))).merged()


def texts(layout, top, key):
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in top.shapes(layout.layer(*key)).each() if shape.is_text()}


def pads(layout, top):
    """Return the bottom and top pin pads of each placed unit, left to right."""
    found = []
    for instance in sorted(top.each_inst(), key=lambda inst: inst.trans.disp.x):
        pins = db.Region(instance.cell.shapes(layout.layer(*METAL1_PIN))).transformed(instance.trans)
        found.append(sorted(pins.each(), key=lambda polygon: polygon.bbox().bottom))
    return found


def touching(metal, polygon):
    return db.Region(polygon).interacting(metal)


@pytest.mark.parametrize("name, array", [("rppd_array", RppdArray()),
                                         ("rppd_array_30", RppdArray(w=2, l=1.58, series=1, parallel=8))])
def test_layout_places_the_row_with_dummies_on_gnd(built, name, array):
    gds, _ = built[name]
    print(f"reading {gds.name}")
    layout, top = read_top(gds, name)
    units = pads(layout, top)
    assert len(units) == array.series * array.parallel + 2 * array.dummies

    # Find the Metal1 that reaches the gnd bus through Via1
    metal1 = region(layout, top, METAL1)
    ground = metal1.interacting(region(layout, top, VIA1))
    for column, heads in enumerate(units):
        dummy = column < array.dummies or column >= len(units) - array.dummies
        for head in heads:
            assert touching(ground, head).is_empty() != dummy, f"column {column}"


def probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


@pytest.mark.parametrize("name, array, a_side, b_side", [
    ("rppd_array", RppdArray(), 0, 0),
    ("rppd_array_30", RppdArray(w=2, l=1.58, series=1, parallel=8), 0, 1),
])
def test_labels_sit_on_the_port_bars(built, name, array, a_side, b_side):
    gds, _ = built[name]
    layout, top = read_top(gds, name)
    metal1 = region(layout, top, METAL1)
    via1 = region(layout, top, VIA1)
    labels = texts(layout, top, METAL1_TEXT)
    assert set(labels) == {"a", "b"}
    ground = texts(layout, top, METAL2_TEXT)
    assert set(ground) == {"gnd"}
    assert region(layout, top, METAL2).interacting(probe(ground["gnd"])).count() == 1

    # Check that each port bar reaches the heads that the netlist gives it
    units = pads(layout, top)
    for net, side in (("a", a_side), ("b", b_side)):
        bar = metal1.interacting(probe(labels[net]))
        assert bar.count() == 1
        reached = [column for column, heads in enumerate(units) if not touching(bar, heads[side]).is_empty()]
        expected = sorted(column for _, bottom, top_net, column in array.units()
                          if (bottom, top_net)[side] == net)
        assert reached == expected

        # Keep Via1 off the signal path, where each cut would add to the wiring share
        assert bar.interacting(via1).is_empty()


@pytest.mark.parametrize("name, array", [("rppd_array", RppdArray()),
                                         ("rppd_array_30", RppdArray(w=2, l=1.58, series=1, parallel=8))])
def test_layout_metal_joins_the_units_as_the_netlist_does(built, name, array):
    gds, _ = built[name]
    print(f"tracing Metal1 of {gds.name}")
    layout, top = read_top(gds, name)
    units = pads(layout, top)
    metal1 = region(layout, top, METAL1)
    for heads in units:
        metal1 += db.Region(heads)
    pieces = list(metal1.merged().each())

    def piece(polygon):
        found = [number for number, shape in enumerate(pieces)
                 if not db.Region(shape).interacting(db.Region(polygon)).is_empty()]
        assert len(found) == 1
        return found[0]

    # Rebuild the units from the pads each Metal1 piece joins, and compare the value
    labels = texts(layout, top, METAL1_TEXT)
    ends = {net: piece(db.Polygon(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            for net, point in labels.items()}
    active = units[array.dummies:len(units) - array.dummies]
    resistors = [(piece(bottom), piece(upper)) for bottom, upper in active]
    assert equivalent(resistors, ends["a"], ends["b"]) == Fraction(array.series, array.parallel)
    assert ends["a"] != ends["b"]
