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
        assert [[item.name for item in row] for row in rows] == [["T", "B"], ["A"]]


def test_a_part_wider_than_the_row_stands_alone():
    def part(name, width):
        item = Part(name, "mosfet", "sky130_fd_pr__nfet_g5v0d10v5", {})
        item.box = Rect(0, 0, width, 100)
        return item
    rows = route.rows_of([part("W", 900), part("N", 300)], 800)
    assert [[item.name for item in row] for row in rows] == [["N"], ["W"]]


def test_smallest_layout_whatever_the_order_of_widths():
    def part(name):
        item = Part(name, "mosfet", "sky130_fd_pr__nfet_g5v0d10v5", {}, pins=[Pin("a", 100, 400, "m1y")])
        item.box = Rect(0, 0, 1000, 500)
        return item
    items = [part(f"N{index}") for index in range(4)]
    one_row, two_rows = 4 * 1000 + 3 * route.PART_GAP, 2 * 1000 + route.PART_GAP
    areas = {width: route.place_and_route(items, ["a"], width).box for width in (one_row, two_rows, 1000)}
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
