# ==============================================================================
# route.py          row placement and channel routing
# ==============================================================================
# Every pin rises in metal2 to a metal3 track of its net in the channel above
# its row. A net that reaches more than one channel, or a pin of the cell, gets
# a metal4 spine right of the rows that joins its tracks.

from dataclasses import dataclass, field

from cuttap.errors import CuttapError
from cuttap.layout.magfile import Rect, around as _box
from cuttap.layout.parts import LANE_PITCH, PAD_LONG, PAD_SHORT, VIA1

# Magic units of 5 nm. Parts stand 2 um apart, the least spacing of two HV
# nwells.
PART_GAP     = 400
CHANNEL_GAP  = 100
TRACK_PITCH  = 140
TRACK_WIDTH  = 80
TRACK_GAP    = 200
STUB_WIDTH   = 60
STUB_PITCH   = LANE_PITCH
VIA2         = 56
VIA3         = 64
SPINE_PITCH  = 140
SPINE_WIDTH  = 80
SPINE_MARGIN = 200


@dataclass
class Placed:
    part: object
    x:    int
    y:    int


@dataclass
class Channel:
    base:   int
    stubs:  dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    spans:  dict = field(default_factory=dict)


@dataclass
class Layout:
    placed:   list
    shapes:   list
    labels:   list
    box:      Rect
    channels: list


def rows_of(parts, row_width):
    """Shelves: the parts by decreasing height, each in the first row with
    room for it. Every part keeps its own ring and well, so kinds mix."""
    rows, used = [], []
    for part in sorted(parts, key=lambda item: (-item.height, item.name)):
        for index, row in enumerate(rows):
            if used[index] + PART_GAP + part.width <= row_width:
                row.append(part)
                used[index] += PART_GAP + part.width
                break
        else:
            rows.append([part])
            used.append(part.width)
    return rows


def _stubs(row_placed):
    """Metal2 lanes of one row: x to (net, lowest pin y, all pins)."""
    lanes = {}
    for placed in row_placed:
        for pin in placed.part.pins:
            x, y = placed.x + pin.x, placed.y + pin.y
            if x in lanes:
                net, low, pins = lanes[x]
                if net != pin.net:
                    raise CuttapError(f"layout: pins of {net} and {pin.net} share the lane at x={x}")
                lanes[x] = (net, min(low, y), pins + [(y, pin.shape)])
            else:
                lanes[x] = (pin.net, y, [(y, pin.shape)])
    xs = sorted(lanes)
    for left, right in zip(xs, xs[1:]):
        if right - left < STUB_PITCH and lanes[left][0] != lanes[right][0]:
            raise CuttapError(f"layout: lanes of {lanes[left][0]} and {lanes[right][0]} are {right - left} units apart")
    return lanes


def _assign_tracks(spans):
    """Left-edge packing of net spans onto tracks."""
    tracks, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_GAP < left:
                tracks[net], ends[index] = index, right
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def smallest(parts, pins_of_cell, widths):
    """The layout of least bounding area over the row widths tried."""
    layouts = [place_and_route(parts, pins_of_cell, width) for width in widths]
    return min(layouts, key=lambda layout: (layout.box.x2 * layout.box.y2, layout.box.x2))


def place_and_route(parts, pins_of_cell, row_width):
    rows = rows_of(parts, row_width)
    placed_rows, y = [], 0
    right_edge = 0

    # rows and their lanes
    lane_rows = []
    for row in rows:
        x, row_placed = 0, []
        for part in row:
            row_placed.append(Placed(part, x - part.box.x1, y - part.box.y1))
            x += part.width + PART_GAP
        right_edge = max(right_edge, x - PART_GAP)
        top = y + max(part.height for part in row)
        lanes = _stubs(row_placed)
        placed_rows.append((row_placed, top))
        lane_rows.append(lanes)
        nets = {net for net, _, _ in lanes.values()}
        y = top + CHANNEL_GAP + (len(nets) + 1) * TRACK_PITCH + CHANNEL_GAP

    # nets that need a spine
    reach = {}
    for index, lanes in enumerate(lane_rows):
        for net, _, _ in lanes.values():
            reach.setdefault(net, set()).add(index)
    spined = sorted(net for net, found in reach.items() if len(found) > 1 or net in pins_of_cell)
    missing = [pin for pin in pins_of_cell if pin not in reach]
    if missing:
        raise CuttapError(f"layout: cell pin {missing[0]} reaches no device")
    spine_x = {net: right_edge + SPINE_MARGIN + index * SPINE_PITCH for index, net in enumerate(spined)}

    shapes, channels, y = [], [], 0
    for (row_placed, top), lanes in zip(placed_rows, lane_rows):
        channel = Channel(top + CHANNEL_GAP)
        for x, (net, low, _) in lanes.items():
            left, right = channel.spans.get(net, (x, x))
            channel.spans[net] = (min(left, x), max(right, x))
        for net in list(channel.spans):
            left, right = channel.spans[net]
            if net in spine_x:
                right = max(right, spine_x[net])
            if right - left < 2 * TRACK_PITCH:
                right = left + 2 * TRACK_PITCH
            channel.spans[net] = (left, right)
        order, count = _assign_tracks(channel.spans)
        channel.tracks = {net: channel.base + TRACK_PITCH // 2 + index * TRACK_PITCH for net, index in order.items()}
        channels.append(channel)

        # stubs and their vias
        for x, (net, low, pins) in lanes.items():
            track = channel.tracks[net]
            shapes.append(("metal2", Rect(x - STUB_WIDTH // 2, low - PAD_LONG // 2, x + STUB_WIDTH // 2, track + 40)))
            for pin_y, shape in pins:
                if shape == "m2":
                    continue
                if shape == "m3":
                    shapes.append(("via2", _box(x, pin_y, VIA2 // 2, VIA2 // 2)))
                    shapes.append(("metal2", _box(x, pin_y, 37, 37)))
                    continue
                half_x, half_y = (PAD_SHORT // 2, PAD_LONG // 2) if shape == "m1y" else (PAD_LONG // 2, PAD_SHORT // 2)
                shapes.append(("metal1", _box(x, pin_y, half_x, half_y)))
                shapes.append(("via1", _box(x, pin_y, VIA1 // 2, VIA1 // 2)))
            shapes.append(("via2", _box(x, track, VIA2 // 2, VIA2 // 2)))

        # tracks and their drops to the spines
        for net, (left, right) in channel.spans.items():
            track = channel.tracks[net]
            end = right + 60 if net in spine_x else right + 40
            shapes.append(("metal3", Rect(left - 40, track - TRACK_WIDTH // 2, end, track + TRACK_WIDTH // 2)))
            if net in spine_x:
                shapes.append(("via3", _box(spine_x[net], track, VIA3 // 2, VIA3 // 2)))

    # spines and labels
    labels = []
    for net, x in spine_x.items():
        ys = [channel.tracks[net] for channel in channels if net in channel.tracks]
        low, high = min(ys) - 60, max(ys) + 60
        if high - low < 2 * TRACK_PITCH:
            high = low + 2 * TRACK_PITCH
        spine = Rect(x - SPINE_WIDTH // 2, low, x + SPINE_WIDTH // 2, high)
        shapes.append(("metal4", spine))
        if net in pins_of_cell:
            labels.append((net, spine))

    placed = [item for row_placed, _ in placed_rows for item in row_placed]
    for item in placed:
        for layer, rect in item.part.paint:
            shapes.append((layer, Rect(rect.x1 + item.x, rect.y1 + item.y, rect.x2 + item.x, rect.y2 + item.y)))
    x2 = max(spine_x.values()) + SPINE_WIDTH if spine_x else right_edge
    y2 = max(rect.y2 for _, rect in shapes)
    return Layout(placed, shapes, labels, Rect(0, 0, x2, y2), channels)
