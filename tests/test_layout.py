# ==============================================================================
# test_layout.py          resistor plans, lanes, tracks and .mag reading
# ==============================================================================

import pytest

from conftest import CASES
from cuttap import sizing
from cuttap.errors import CuttapError
from cuttap.arrays import Plan
from cuttap.layout import array, magfile, parts, route, tile
from cuttap.layout.magfile import Rect
from cuttap.layout.parts import Part, Pin

# ------------------------------------------------------------------------------
# Resistor plans
# ------------------------------------------------------------------------------


def ladder(units, taps=None, strings=1):
    device = sizing.Device("RX", "resistor", "res_xhigh_po_0p69", w=0.69, l=20.0,
                           parallel=strings, series=units, dummies=1,
                           nets={"top": "top", "bottom": "vss"}, taps=taps or {})
    return parts.resistor_plan(device, "vss")


def test_small_ladder_by_hand():
    plan = ladder(5, {"mid": 2})
    columns = [(column["bottom"], column["top"]) for column in plan["columns"]]
    assert columns == [("vss", "vss"), ("vss", "rx_1"), ("mid", "rx_1"), ("mid", "rx_3"),
                       ("rx_4", "rx_3"), ("rx_4", "top"), ("vss", "vss")]
    assert plan["joins"] == [(1, 2, "top"), (2, 3, "bottom"), (3, 4, "top"), (4, 5, "bottom")]
    assert (1, "bottom", "vss") in plan["pins"]
    assert (5, "top", "top") in plan["pins"]
    assert (2, "bottom", "mid") in plan["pins"]


@pytest.mark.parametrize("units, taps, strings", [
    (1, {}, 1), (2, {}, 2), (6, {}, 2), (19, {}, 1), (30, {"vref_1p0": 15, "vref_0p2": 3}, 1), (7, {"a": 1, "b": 6}, 1),
    (80, {"vref_1p0": 40, "vref_0p2": 8}, 2), (7, {"a": 1, "b": 6}, 3),
])
def test_every_join_and_pin_lands_on_its_own_net(units, taps, strings):
    plan = ladder(units, taps, strings)
    columns = plan["columns"]
    for left, right, side in plan["joins"]:
        assert right == left + 1
        assert columns[left][side] == columns[right][side]
    for index, side, net in plan["pins"]:
        assert columns[index][side] == net
    nets = {net for _, _, net in plan["pins"]}
    assert {"top", "vss", *taps} <= nets


@pytest.mark.parametrize("units, taps", [(8, {"pbo": 1}), (6, {"pco": 1}), (5, {"low": 1, "high": 4}), (30, {"a": 3})])
def test_no_column_carries_pins_of_two_nets(units, taps):
    plan = ladder(units, taps)
    nets = {}
    for index, _, net in plan["pins"]:
        nets.setdefault(index, set()).add(net)
    assert all(len(found) == 1 for found in nets.values())
    assert {net for found in nets.values() for net in found} >= {"top", "vss", *taps}


def test_every_string_reaches_each_tap():
    plan = ladder(10, {"mid": 4}, strings=2)
    columns = [(column["bottom"], column["top"]) for column in plan["columns"]]
    assert columns[1:11] == [("vss", "rx_1_1"), ("rx_2_1", "rx_1_1"), ("rx_2_1", "rx_3_1"), ("mid", "rx_3_1"),
                             ("mid", "rx_5_1"), ("rx_6_1", "rx_5_1"), ("rx_6_1", "rx_7_1"), ("rx_8_1", "rx_7_1"),
                             ("rx_8_1", "rx_9_1"), ("top", "rx_9_1")]
    assert columns[14] == ("mid", "rx_3_2")
    assert [index for index, _, net in plan["pins"] if net == "mid"] == [4, 14]


def test_a_tap_one_unit_up_takes_the_next_column():
    plan = ladder(3, {"f": 1})
    assert (1, "bottom", "vss") in plan["pins"] and (2, "top", "f") in plan["pins"]


# ------------------------------------------------------------------------------
# Lanes and tracks
# ------------------------------------------------------------------------------


def placed(*pins):
    part = Part("P", "mosfet", "sky130_fd_pr__nfet_g5v0d10v5", {}, pins=list(pins))
    return route.Placed(part, 0, 0)


def test_same_net_shares_a_lane():
    lanes = route._stubs([placed(Pin("a", 100, 10, "m1y"), Pin("a", 100, 500, "m1y"))])
    assert lanes[100][0] == "a" and lanes[100][1] == 10 and len(lanes[100][2]) == 2


def test_two_nets_in_one_lane_fail():
    with pytest.raises(CuttapError, match="share the lane"):
        route._stubs([placed(Pin("a", 100, 10, "m1y"), Pin("b", 100, 500, "m1y"))])


@pytest.mark.parametrize("gap, fails", [(route.STUB_PITCH - 1, True), (route.STUB_PITCH, False)])
def test_lane_pitch_limit(gap, fails):
    pins = [Pin("a", 100, 10, "m1y"), Pin("b", 100 + gap, 10, "m1y")]
    if fails:
        with pytest.raises(CuttapError, match="units apart"):
            route._stubs([placed(*pins)])
    else:
        assert len(route._stubs([placed(*pins)])) == 2


def test_disjoint_spans_share_a_track():
    tracks, count = route._assign_tracks({"a": (0, 1000), "b": (1000 + route.TRACK_GAP + 1, 3000)})
    assert count == 1 and tracks["a"] == tracks["b"] == 0


def test_spans_just_inside_the_gap_take_two_tracks():
    tracks, count = route._assign_tracks({"a": (0, 1000), "b": (1000 + route.TRACK_GAP, 3000)})
    assert count == 2 and tracks["a"] != tracks["b"]


@pytest.mark.parametrize("spans", [
    {"long": (0, 5000), "short": (100, 200), "late": (6000, 7000)},
    {"late": (6000, 7000), "short": (100, 200), "long": (0, 5000)},
])
def test_track_packing_ignores_input_order(spans):
    tracks, count = route._assign_tracks(spans)
    assert count == 2
    assert tracks["long"] != tracks["short"]
    assert tracks["late"] == tracks["long"]


# ------------------------------------------------------------------------------
# Magic cells
# ------------------------------------------------------------------------------


def test_reads_rectangles(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 20\nrect 10 0 30 5\n<< end >>\n")
    layers = magfile.read(path)
    assert len(layers["metal1"]) == 2
    box = magfile.bounds(layers)
    assert (box.x1, box.y1, box.x2, box.y2) == (0, 0, 30, 20)


def test_garbled_rectangle_fails(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10\n")
    with pytest.raises(CuttapError, match="can't read"):
        magfile.read(path)


def test_not_a_magic_cell_fails(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("GDSII\n")
    with pytest.raises(CuttapError, match="not a Magic cell"):
        magfile.read(path)


def test_touching_rectangles_are_one_island():
    shapes = parts.islands([Rect(0, 0, 10, 10), Rect(10, 0, 20, 10), Rect(50, 50, 60, 60)])
    assert sorted((island.x1, island.x2) for island in shapes) == [(0, 20), (50, 60)]


def test_rows_take_the_tallest_first_and_fill_the_first_gap():
    def part(name, generator, width, height):
        item = Part(name, "mosfet", generator, {})
        item.box = Rect(0, 0, width, height)
        return item
    short = part("B", "sky130_fd_pr__nfet_g5v0d10v5", 150, 100)
    middle = part("A", "sky130_fd_pr__pfet_g5v0d10v5", 400, 200)
    tall = part("T", "sky130_fd_pr__nfet_g5v0d10v5", 600, 300)
    for order in ([short, middle, tall], [tall, middle, short]):
        rows = route.rows_of(order, 800 + route.PART_GAP)
        assert rows == [["T", "B"], ["A"]]


def test_a_part_wider_than_the_row_stands_alone():
    def part(name, width):
        item = Part(name, "mosfet", "sky130_fd_pr__nfet_g5v0d10v5", {})
        item.box = Rect(0, 0, width, 100)
        return item
    rows = route.rows_of([part("W", 900), part("N", 300)], 800)
    assert rows == [["N"], ["W"]]


def test_smallest_layout_whatever_the_order_of_widths():
    def part(name):
        item = Part(name, "mosfet", "sky130_fd_pr__nfet_g5v0d10v5", {}, pins=[Pin("a", 100, 400, "m1y")])
        item.box = Rect(0, 0, 1000, 500)
        return item
    items = [part(f"N{index}") for index in range(4)]
    one_row, two_rows = 4 * 1000 + 3 * route.PART_GAP, 2 * 1000 + route.PART_GAP
    areas = {width: route.place_and_route(items, ["a"], width, stacked=False).box for width in (one_row, two_rows, 1000)}
    best = min(areas, key=lambda width: areas[width].x2 * areas[width].y2)
    for widths in ([one_row, two_rows, 1000], [1000, two_rows, one_row]):
        chosen = route.smallest(items, ["a"], widths).box
        assert (chosen.x2, chosen.y2) == (areas[best].x2, areas[best].y2)


# ------------------------------------------------------------------------------
# Gate pins
# ------------------------------------------------------------------------------
# A two-finger device by hand, in Magic units: stripes of metal1 up to y 469
# and gate contacts at y 501 to 547 between them, with the guard ring on the
# left, as the generator draws an nfet_g5v0d10v5 at L 0.5 um.


def two_fingers(pitch, extra=None):
    stripes = [Rect(-pitch - 17, -519, -pitch + 17, 457), Rect(-17, -519, 17, 457), Rect(pitch - 17, -519, pitch + 17, 457)]
    gates = [Rect(-pitch // 2 - 34, 507, -pitch // 2 + 34, 541), Rect(pitch // 2 - 34, 507, pitch // 2 + 34, 541)]
    metal = [Rect(stripe.x1 - 6, -531, stripe.x2 + 6, 469) for stripe in stripes]
    metal += [Rect(gate.x1 - 12, 501, gate.x2 + 12, 547) for gate in gates]
    metal.append(Rect(-pitch - 300, -657, -pitch - 254, 657))
    metal += extra or []
    layers = {"mvndiffc": stripes, "polycont": gates, "metal1": metal,
              "mvpsubdiffcont": [Rect(-pitch - 294, -600, -pitch - 260, 600)]}
    part = Part("G", "mosfet", "sky130_fd_pr__nfet_g5v0d10v5", {"nf": 2},
                nets={"s": "out", "d": "in0", "g": "on0", "b": "vss"})
    return part, layers


def test_short_gates_share_one_lane_on_a_bar():
    part, layers = two_fingers(158)
    pins, paint = parts.mosfet_pins(part, layers)
    gates = [pin for pin in pins if pin.net == "on0"]
    assert len(gates) == 1 and len(paint) == 1
    layer, bar = paint[0]
    assert layer == "metal1" and bar.y1 == 501 and bar.y2 == 547
    assert gates[0].x - 158 >= parts.LANE_PITCH
    assert bar.x1 <= -79 - 46 and bar.x2 == gates[0].x + parts.PAD_LONG // 2


def test_long_gates_keep_a_lane_each():
    part, layers = two_fingers(2 * parts.LANE_PITCH)
    pins, paint = parts.mosfet_pins(part, layers)
    assert [pin.x for pin in pins if pin.net == "on0"] == [-parts.LANE_PITCH, parts.LANE_PITCH]
    assert paint == []


def test_just_short_of_the_lane_pitch_takes_the_bar():
    part, layers = two_fingers(2 * parts.LANE_PITCH - 2)
    pins, paint = parts.mosfet_pins(part, layers)
    assert len([pin for pin in pins if pin.net == "on0"]) == 1 and len(paint) == 1


def test_metal_in_the_way_of_the_bar_fails():
    part, layers = two_fingers(158, extra=[Rect(300, 520, 340, 700)])
    with pytest.raises(CuttapError, match="no room for the gate bar"):
        parts.mosfet_pins(part, layers)


# ------------------------------------------------------------------------------
# Arrays and areas
# ------------------------------------------------------------------------------

PLAN = Plan("a_b", "centroid", "vss", "grid", {}, {}, [], None)


def test_rungs_go_where_needed_and_into_their_mirror_images():
    seen = []

    def place(gaps):
        seen.append(sorted(gaps))
        far = 3 if 2 not in gaps else None
        return "placed", far

    assert array._symmetric(place, 8, PLAN) == ["placed"]
    assert seen[-1] == [2, 4]


def test_an_item_that_no_rung_brings_near_a_tap_fails():
    with pytest.raises(CuttapError, match="too far from a tap"):
        array._symmetric(lambda gaps: ("placed", 0), 5, PLAN)


def test_area_split_by_group_adds_up_to_the_cell():
    def placed(kind, generator, width, height, plates=()):
        part = Part("X", kind, generator, {}, plan={"plates": list(plates)})
        part.box = Rect(0, 0, width, height)
        return route.Placed(part, 0, 0)

    # 200 units are 1 um
    items = [placed("array", "sky130_fd_pr__pfet_g5v0d10v5", 2000, 4000, [Rect(0, 0, 1000, 1000)]),
             placed("mosfet", "sky130_fd_pr__nfet_g5v0d10v5", 1000, 400),
             placed("resistor", "sky130_fd_pr__res_xhigh_po_0p69", 400, 1000)]
    layout = route.Layout(items, [], [], Rect(0, 0, 4000, 6000), [])
    groups = tile.area_by_group(layout, 600.0)
    assert groups == {"PMOS": 200.0, "NMOS": 10.0, "resistors": 10.0, "MIM": 0.0,
                      "routing and spacing": 380.0, "MIM over arrays": 25.0}


# ------------------------------------------------------------------------------
# Rungs of tall grids
# ------------------------------------------------------------------------------

class Tall:
    """A unit of W 10 um with its contacts, in Magic units."""
    box = Rect(0, -60, 400, 2060)
    diffusion = Rect(20, 0, 380, 2000)


def test_a_rung_below_the_first_row_has_no_mirror():
    seen = []

    def place(gaps):
        seen.append(sorted(gaps))
        return "placed", None if -1 in gaps else 0

    assert array._symmetric(place, 3, PLAN) == ["placed"]
    assert seen[-1] == [-1]


def test_tall_grid_gets_a_rung_between_its_first_row_and_the_tracks_below():
    rows = [[("A", Tall(), 0)]]
    below = [f"net{index}" for index in range(9)]
    _, _, rungs, _, far = array._grid_rows(rows, below, ["vss"], set())
    assert far == 0 and rungs == []

    tracks, placed, rungs, _ = array._symmetric(
        lambda gaps: array._grid_rows(rows, below, ["vss"], gaps), len(rows), PLAN)
    last_track = max(y for (side, _, _), y in tracks.items() if side == "below")
    assert len(rungs) == 1
    assert last_track + array.TRACK_PITCH // 2 < rungs[0] - array.RING_WIDTH // 2
    assert rungs[0] + array.RING_WIDTH // 2 + array.RING_GAP <= placed[0] + Tall.box.y1


def test_every_row_of_a_tall_grid_gets_its_own_rung():
    rows = [[("A", Tall(), 0)] for _ in range(3)]
    below = [f"net{index}" for index in range(9)]
    _, placed, rungs, _ = array._symmetric(lambda gaps: array._grid_rows(rows, below, ["vss"], gaps), 3, PLAN)
    assert len(rungs) == 3
    for rung, base in zip(rungs, placed):
        assert 0 < base + Tall.box.y1 - rung < array.RING_GAP + array.RING_WIDTH


# ------------------------------------------------------------------------------
# Turned strips
# ------------------------------------------------------------------------------

def test_a_turned_unit_keeps_its_source_at_the_far_end():
    layers = {"mvpdiff": [Rect(-100, 0, 100, 400)], "mvpdiffc": [Rect(-90, 20, -60, 380), Rect(60, 20, 90, 380)],
              "mvpmos": [Rect(-40, 0, 40, 400)], "polycont": [Rect(-20, 420, 20, 460)],
              "metal1": [Rect(-95, 15, -55, 385), Rect(55, 15, 95, 385), Rect(-25, 415, 25, 465)]}
    plain = array.Unit("u", layers, "pfet")
    turned = plain.turn()
    assert (plain.source.x1, plain.drain.x1) == (-95, 55)
    assert (turned.source.x1, turned.drain.x1) == (55, -95)
    assert turned.gates[0].y2 == -415 and plain.gates[0].y1 == 415
    assert turned.turn().source.x1 == plain.source.x1


# ------------------------------------------------------------------------------
# Groups, shields and spines
# ------------------------------------------------------------------------------

def array_part(name, devices):
    nets = {device: sizing.Device(device, "mosfet", "pfet_g5v0d10v5", nets=dict(zip("dgs", terminals)))
            for device, terminals in devices.items()}
    part = Part(name, "array", "sky130_fd_pr__pfet_g5v0d10v5", {}, plan={"plan": Plan(name, "centroid", "vdd", "grid",
                                                                                      nets, {}, [], None)})
    part.box = Rect(0, 0, 1000, 1000)
    return part


def test_a_cascode_stands_beside_the_mirror_that_feeds_it():
    mirror = array_part("m1_m2", {"M1": ("x1", "pb", "vdd"), "M2": ("x2", "pb", "vdd")})
    cascode = array_part("m1c_m2c", {"M1C": ("w1", "pbc", "x1"), "M2C": ("pb", "pbc", "x2")})
    lower = array_part("m6", {"M6": ("x8", "n6", "vss")})
    upper = array_part("m8d", {"M8D": ("pcc", "z", "x8"), "M4D": ("pbc", "z", "w1")})
    groups = route.groups_of([upper, lower, cascode, mirror])
    names = sorted([part.name for part in group] for group in groups)
    assert names == [["m1_m2", "m1c_m2c"], ["m6", "m8d"]]


def test_a_cascode_fed_by_two_arrays_goes_to_the_mirror():
    mirror = array_part("m3_m4", {"M4": ("x4", "ng", "r1t")})
    cascode = array_part("m4c", {"M4C": ("y4", "ngc", "x4")})
    upper = array_part("m4d", {"M4D": ("pbc", "z", "y4"), "M8D": ("pcc", "z", "x8")})
    other = array_part("m8", {"M8": ("x8", "n6", "r2t")})
    groups = {group[0].name: [part.name for part in group] for group in route.groups_of([upper, other, cascode, mirror])}
    assert groups == {"m3_m4": ["m3_m4", "m4c"], "m8": ["m8", "m4d"]}


SHIELDS = {"pb": "vdd", "pc": "vdd"}


def test_shielded_nets_run_between_shield_tracks_at_the_bottom():
    spans = {"pb": (0, 1000), "pc": (500, 2000), "x1": (0, 3000), "vdd": (100, 200)}
    order, count = route._channel_tracks(spans, SHIELDS, {"vdd": [2500]})
    keys = sorted(order, key=order.get)
    assert keys == ["vdd", "pb", ("vdd", 1), "pc", ("vdd", 2), "x1"] and count == 6
    for key in ("vdd", ("vdd", 1), ("vdd", 2)):
        left, right = spans[key]
        assert right >= 2500
    assert spans["vdd"][0] <= -route.STUB_PITCH and spans[("vdd", 1)][0] <= -route.STUB_PITCH
    assert spans[("vdd", 2)][0] <= 500 - route.STUB_PITCH


def test_a_channel_without_shielded_nets_is_packed_as_before():
    spans = {"a": (0, 1000), "b": (1000 + route.TRACK_GAP + 1, 3000)}
    assert route._channel_tracks(dict(spans), SHIELDS, {}) == route._assign_tracks(spans)


def test_two_shields_in_one_channel_fail():
    with pytest.raises(CuttapError, match="different shields"):
        route._channel_tracks({"pb": (0, 100), "ng": (0, 100)}, {"pb": "vdd", "ng": "vss"}, {})


def test_spines_of_shielded_nets_stand_between_spines_of_their_shield():
    assert route._blocks(["a", "pb", "vdd"], SHIELDS) == [["a"], ["vdd", "pb", "vdd"], ["vdd"]]
    assert route._flanked(["a", "pb", "pc"], SHIELDS) == ["vdd", "pb", "vdd", "pc", "vdd", "a"]


def test_a_spine_takes_the_free_slot_nearest_its_lanes():
    taken = {0: [(1000, 1400)], 1: [(2000, 2100)]}
    assert route._free_slot(taken, [0], 1, 1200, 5000) == 1000
    start = route._free_slot(taken, [0, 1], 3, 2000, 5000)
    assert start + 2 * route.SPINE_PITCH <= 2000 or start >= 2100
    assert route._free_slot({0: [(100, 2000)]}, [0], 1, 700, 1500) is None


def placed_part(name, pins, width=1000, height=1000):
    part = Part(name, "mosfet", "sky130_fd_pr__pfet_g5v0d10v5", {}, pins=list(pins))
    part.box = Rect(0, 0, width, height)
    return part


def test_a_shielded_stub_gets_guards_and_its_tracks_a_cover():
    part = placed_part("P", [Pin("pb", 500, 900, "m1y"), Pin("vdd", 200, 900, "m1y"), Pin("x", 800, 900, "m1y")])
    layout = route.place_and_route([part], ["vdd", "x"], 10000, stacked=False, shields={"pb": "vdd"})
    channel = layout.channels[0]
    assert sorted(channel.order, key=channel.order.get)[:3] == ["vdd", "pb", ("vdd", 1)]
    stubs = {rect.xc for layer, rect in layout.shapes if layer == "metal2" and rect.y2 > 1000}
    assert stubs == {200, 500 - route.STUB_PITCH, 500, 500 + route.STUB_PITCH, 800}
    covers = [rect for layer, rect in layout.shapes if layer == "metal4" and rect.x2 - rect.x1 > route.SPINE_WIDTH]
    assert covers and all(rect.y1 <= channel.tracks["pb"] <= rect.y2 for rect in covers)


def test_no_guard_where_a_lane_of_another_net_is_too_near():
    part = placed_part("P", [Pin("pb", 500, 900, "m1y"), Pin("vdd", 200, 900, "m1y"), Pin("x", 680, 900, "m1y")])
    layout = route.place_and_route([part], ["vdd", "x"], 10000, stacked=False, shields={"pb": "vdd"})
    stubs = {rect.xc for layer, rect in layout.shapes if layer == "metal2" and rect.y2 > 1000}
    assert stubs == {200, 500 - route.STUB_PITCH, 500, 680}


def test_without_shields_a_channel_has_no_cover():
    part = placed_part("P", [Pin("pb", 500, 900, "m1y"), Pin("vdd", 200, 900, "m1y")])
    layout = route.place_and_route([part], ["vdd"], 10000, stacked=False)
    assert not [rect for layer, rect in layout.shapes if layer == "metal4" and rect.x2 - rect.x1 > route.SPINE_WIDTH]


# ------------------------------------------------------------------------------
# Connectivity of the routing
# ------------------------------------------------------------------------------

JOINS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}


def touch(a, b):
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def pieces(shapes):
    """Connected pieces of the routing: index of the piece of each shape."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, (layer, rect) in enumerate(shapes):
        for second in range(first):
            other, box = shapes[second]
            joined = layer == other and layer not in JOINS
            joined |= other in JOINS.get(layer, ()) or layer in JOINS.get(other, ())
            if joined and touch(rect, box):
                parent[root(first)] = root(second)
    return [root(index) for index in range(len(shapes))]


def nets_of_pieces(layout):
    shapes = layout.shapes
    piece = pieces(shapes)
    found = {}
    for item in layout.placed:
        for pin in item.part.pins:
            x, y = item.x + pin.x, item.y + pin.y
            index = next(index for index, (layer, rect) in enumerate(shapes)
                         if layer == "metal1" and rect.x1 <= x <= rect.x2 and rect.y1 <= y <= rect.y2)
            found.setdefault(pin.net, set()).add(piece[index])
    return found


@pytest.mark.parametrize("stacked", [True, False])
def test_routing_joins_every_net_and_keeps_nets_apart(stacked):
    tall = placed_part("T", [Pin("vdd", 100, 2900, "m1y"), Pin("pb", 400, 2900, "m1y"), Pin("a", 700, 2900, "m1y")],
                       height=3000)
    low = placed_part("S1", [Pin("pb", 200, 500, "m1y"), Pin("c", 500, 500, "m1y")], width=800, height=600)
    high = placed_part("S2", [Pin("c", 300, 500, "m1y"), Pin("vdd", 600, 500, "m1y"), Pin("a", 100, 500, "m1y")],
                       width=800, height=600)
    layout = route.place_and_route([tall, low, high], ["vdd", "a"], 5000, stacked=stacked, shields={"pb": "vdd"})
    found = nets_of_pieces(layout)
    assert all(len(indices) == 1 for indices in found.values()), found
    owners = [net for net, indices in found.items() for _ in indices]
    assert len(set(index for indices in found.values() for index in indices)) == len(owners)


def test_a_stacked_column_climbs_to_its_shelf_on_risers(monkeypatch):
    tall = placed_part("T", [Pin("vdd", 100, 2900, "m1y"), Pin("pb", 400, 2900, "m1y"), Pin("a", 700, 2900, "m1y")],
                       height=3000)
    low = placed_part("S1", [Pin("pb", 200, 500, "m1y"), Pin("c", 500, 500, "m1y")], width=800, height=600)
    high = placed_part("S2", [Pin("c", 300, 500, "m1y"), Pin("vdd", 600, 500, "m1y"), Pin("a", 100, 500, "m1y")],
                       width=800, height=600)
    shelf = route.Shelf([[[[tall]]], [[[low]], [[high]]]])
    monkeypatch.setattr(route, "shelves_of", lambda *arguments: [shelf])
    layout = route.place_and_route([tall, low, high], ["vdd", "a"], 5000, shields={"pb": "vdd"})
    lower = [channel for channel in layout.channels if channel.column == 1]
    assert len(lower) == 1 and sorted(map(str, lower[0].order))[:3] == ["('vdd', 1)", "c", "pb"]

    # risers stand right of the column, the shielded one between two of vdd
    edge = max(item.x + item.part.box.x2 for item in layout.placed if item.part is not tall)
    risers = sorted(rect.xc for layer, rect in layout.shapes
                    if layer == "metal4" and rect.x2 - rect.x1 == route.SPINE_WIDTH and rect.x1 > edge)
    assert len(risers) >= 4
    found = nets_of_pieces(layout)
    assert all(len(indices) == 1 for indices in found.values()), found
    assert len({index for indices in found.values() for index in indices}) == len(found)
