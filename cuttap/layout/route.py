# ==============================================================================
# route.py          row placement and channel routing
# ==============================================================================
# Parts stand in shelves of columns. Every pin rises in metal2 to a metal3
# track of its net in the channel above its row. The top row of a column uses
# the channel above the shelf, and a row under it a channel of its own, whose
# tracks reach a metal4 riser right of the column that climbs to the shelf's
# channel. A net that reaches more than one shelf, or a pin of the cell, gets
# a metal4 spine that joins its tracks. Nets named in shields run between
# tracks, risers and spines of their shield net, under metal4 of it.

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
SPINE_STEP   = 20

# Metal4 over shielded tracks: gap to other metal4 (0.4 um beside wide metal4,
# met4.5b), least piece, and the step of its vias to the tracks below
COVER_GAP   = 100
COVER_LEAST = 2 * TRACK_PITCH
COVER_STEP  = 4000


@dataclass
class Placed:
    part: object
    x:    int
    y:    int


@dataclass
class Channel:
    base:   int
    order:  dict = field(default_factory=dict)  # key to track number
    tracks: dict = field(default_factory=dict)  # key to y
    spans:  dict = field(default_factory=dict)
    count:  int = 0
    shelf:  int = 0
    column: int = -1                            # -1 for the channel above a shelf


@dataclass
class Shelf:
    columns: list = field(default_factory=list) # left to right; each holds rows bottom up, a row holds groups


@dataclass
class Layout:
    placed:   list
    shapes:   list
    labels:   list
    box:      Rect
    channels: list


def groups_of(parts):
    """Groups of parts that stand side by side: each array is followed by
    the cascode arrays whose sources its drains feed, and the resistors
    stand together. A cascode that two arrays feed goes to the one that is
    no cascode itself."""
    arrays = [part for part in parts if part.kind == "array"]

    def nets(part, key):
        return {device.nets[key] for device in part.plan["plan"].devices.values()}

    feeds = {}
    for part in arrays:
        found = [(len(nets(other, "d") & nets(part, "s")), other) for other in arrays if other is not part]
        found = [(count, other) for count, other in found if count]
        if found:
            feeds[part.name] = found
    partner = {}
    for name, found in feeds.items():
        partner[name] = max(found, key=lambda item: (item[1].name not in feeds, item[0], item[1].name))[1]

    def anchor(part):
        seen = set()
        while part.name in partner and part.name not in seen:
            seen.add(part.name)
            part = partner[part.name]
        return part

    groups = {}
    for part in sorted(parts, key=lambda item: item.name):
        key = "resistors" if part.kind == "resistor" else anchor(part).name
        groups.setdefault(key, []).append(part)
    for members in groups.values():
        members.sort(key=lambda part: (part.name in partner, part.name))
    return list(groups.values())


def group_width(group):
    return sum(part.width for part in group) + PART_GAP * (len(group) - 1)


def group_height(group):
    return max(part.height for part in group)


def row_parts(row):
    return [part for group in row for part in group]


def row_width(row):
    return sum(group_width(group) for group in row) + PART_GAP * (len(row) - 1)


def channel_height(parts, shields=()):
    """Height of the channel above a row, with one track for each net of
    its pins and one spare, and a shield track beside each shielded net."""
    nets = set()
    for part in parts:
        nets |= part_nets(part)
    shielded = len(nets & set(shields))
    return 2 * CHANNEL_GAP + (len(nets) + 1 + shielded + bool(shielded)) * TRACK_PITCH


def part_nets(part):
    return {pin.net for pin in part.pins}


def column_height(column, shields=()):
    heights = [max(group_height(group) for group in row) for row in column]
    return sum(heights) + sum(channel_height(row_parts(row), shields) for row in column[:-1])


def riser_room(column, shields=()):
    """Width right of a column for the risers of its lower rows, one for
    each of their nets at most and one more of the shield beside each
    shielded net."""
    nets = set()
    for row in column[:-1]:
        for part in row_parts(row):
            nets |= part_nets(part)
    shielded = nets & set(shields)
    count = len(nets) + len(shielded) + bool(shielded)
    return SPINE_MARGIN + count * SPINE_PITCH if nets else 0


def column_width(column, shields=()):
    return max(row_width(row) for row in column) + riser_room(column, shields)


def shelf_width(shelf, shields=()):
    return sum(column_width(column, shields) for column in shelf.columns) + PART_GAP * (len(shelf.columns) - 1)


def shelf_height(shelf, shields=()):
    """Height of the shelf and of the channel above it."""
    top = [part for column in shelf.columns for part in row_parts(column[-1])]
    return max(column_height(column, shields) for column in shelf.columns) + channel_height(top, shields)


def shelves_of(parts, row_width_limit, stacked=True, shields=()):
    """Shelves of columns. The groups, by decreasing height, each take the
    place that least grows the estimated area of the cell: beside the top
    row of a column, in a new row on top of a column, in new columns at the
    right end of a shelf, one for each part of the group, or on a new shelf.
    A row under the top of a column gets a channel of its own, so short
    parts stack beside tall ones. Unstacked, every group goes to the first
    shelf with room at its right end. No shelf grows past the row width,
    and every part keeps its own ring and well, so kinds mix."""
    groups = sorted(groups_of(parts), key=lambda group: (-group_height(group), group[0].name))
    shelves = []
    for group in groups:
        opened = [[[[part]]] for part in group]
        if not stacked:
            for shelf in shelves:
                if shelf_width(Shelf(shelf.columns + opened), shields) <= row_width_limit:
                    shelf.columns += opened
                    break
            else:
                shelves.append(Shelf(opened))
            continue
        choices = [shelves + [Shelf(opened)]]
        for index, shelf in enumerate(shelves):
            trials = [shelf.columns + opened]
            for number, column in enumerate(shelf.columns):
                for trial in ([*column[:-1], column[-1] + [group]], column + [[group]]):
                    trials.append(shelf.columns[:number] + [trial] + shelf.columns[number + 1:])
            for columns in trials:
                changed = Shelf(columns)
                if shelf_width(changed, shields) <= row_width_limit:
                    choices.append(shelves[:index] + [changed] + shelves[index + 1:])
        shelves = min(choices, key=lambda choice: _estimate(choice, shields))
    return shelves


def _estimate(shelves, shields):
    return max(shelf_width(shelf, shields) for shelf in shelves) * sum(shelf_height(shelf, shields) for shelf in shelves)


def rows_of(parts, row_width_limit, stacked=False):
    """Names of the parts of each shelf, bottom up, column by column and
    in each column row by row."""
    return [[part.name for column in shelf.columns for row in column for part in row_parts(row)]
            for shelf in shelves_of(parts, row_width_limit, stacked)]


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


def _channel_tracks(spans, shields, landings):
    """Track of each key of a channel and their count. A net in shields
    runs between two tracks of its shield net, whose spans are added to
    spans: the shield net itself and (shield, number), each reaching one
    lane past its neighbours and to every riser or spine of the shield
    that lands in the channel. They lie below the other nets, which are
    packed from the left edge. The lanes of the shield net land on its
    first track."""
    shielded = sorted(net for net in spans if net in shields)
    if not shielded:
        return _assign_tracks(spans)
    if len({shields[net] for net in shielded}) > 1:
        raise CuttapError(f"layout: nets {', '.join(shielded)} in one channel have different shields")
    shield = shields[shielded[0]]
    keys = [shield] + [key for number, net in enumerate(shielded, 1) for key in (net, (shield, number))]
    reach = [*landings.get(shield, ()), *spans.get(shield, ())]
    for position, key in enumerate(keys):
        if key in shielded:
            continue
        near = [spans[net] for net in keys[max(0, position - 1):position + 2] if net in shielded]
        ends = [end + side * STUB_PITCH for span in near for end, side in zip(span, (-1, 1))] + reach
        spans[key] = (min(ends), max(ends))
    rest = {net: span for net, span in spans.items() if net not in keys}
    order, count = _assign_tracks(rest)
    order = {net: index + len(keys) for net, index in order.items()}
    order.update({key: index for index, key in enumerate(keys)})
    return order, count + len(keys)


def _under(channel, net):
    """Key of the shield track just below a shielded net."""
    number = channel.order[net] - 1
    return next(key for key, track in channel.order.items() if track == number)


def _covers(channel, shield, spines, shapes):
    """Metal4 of the shield net over its tracks and the tracks between them,
    in pieces between the risers and spines, tied down to every shield track
    under it. A piece keeps clear of the risers of its own net too, because
    joined to one it would make that riser wide metal, which needs more room
    from its neighbours."""
    keys = [key for key in channel.tracks if key == shield or isinstance(key, tuple)]
    if len(keys) < 2:
        return
    low = min(channel.tracks[key] for key in keys) - TRACK_WIDTH // 2
    high = max(channel.tracks[key] for key in keys) + TRACK_WIDTH // 2
    left = min(channel.spans[key][0] for key in keys)
    right = max(channel.spans[key][1] for key in keys)
    blocked = sorted((x - SPINE_WIDTH // 2 - COVER_GAP, x + SPINE_WIDTH // 2 + COVER_GAP)
                     for _, x, y1, y2 in spines if y1 <= high + COVER_GAP and low - COVER_GAP <= y2)
    pieces, start = [], left
    for x1, x2 in blocked:
        if x1 > start:
            pieces.append((start, min(x1, right)))
        start = max(start, x2)
    if start < right:
        pieces.append((start, right))
    for x1, x2 in pieces:
        if x2 - x1 < COVER_LEAST:
            continue
        shapes.append(("metal4", Rect(x1, low, x2, high)))
        for key in keys:
            span, track = channel.spans[key], channel.tracks[key]
            first, last = max(x1, span[0]) + VIA3, min(x2, span[1]) - VIA3
            if last <= first:
                continue
            steps = max(1, (last - first) // COVER_STEP)
            for step in range(steps + 1):
                shapes.append(("via3", _box(first + (last - first) * step // steps, track, VIA3 // 2, VIA3 // 2)))


def smallest(parts, pins_of_cell, widths, shields=None):
    """The layout of least bounding area over the row widths tried, with
    the shelves stacked and plain. Stacking stands short parts beside tall
    arrays, so a cell without arrays keeps plain shelves."""
    modes = (True, False) if any(part.kind == "array" for part in parts) else (False,)
    layouts = [place_and_route(parts, pins_of_cell, width, stacked, shields)
               for stacked in modes for width in widths]
    return min(layouts, key=lambda layout: (layout.box.x2 * layout.box.y2, layout.box.x2))


def place_and_route(parts, pins_of_cell, row_width_limit, stacked=True, shields=None):
    """Shelves, columns and rows in x first, then the risers and spines that
    join the channels, then the tracks of each channel, whose count sets the
    height of the channel, and last the rows in y. shields maps a net to the
    net that runs beside and above it."""
    shields = shields or {}

    # rows in x: parts, shelf, column (-1 for the top rows of a shelf)
    rows, riser_base, right_edge, home = [], {}, 0, {}
    for number, shelf in enumerate(shelves_of(parts, row_width_limit, stacked, shields)):
        x, main = 0, []
        for index, column in enumerate(shelf.columns):
            for row in column[:-1]:
                rows.append((_in_x(row, x), number, index))
            for item in _in_x(column[-1], x):
                main.append(item)
                home[id(item)] = index
            riser_base[(number, index)] = x + max(row_width(row) for row in column) + SPINE_MARGIN
            right_edge = max(right_edge, x + column_width(column, shields))
            x += column_width(column, shields) + PART_GAP
        rows.append((main, number, -1))
    channels = [Channel(0, shelf=number, column=index) for _, number, index in rows]
    nets = [{pin.net for item in placed for pin in item.part.pins} for placed, _, _ in rows]

    # where each net is reached; a shielded net brings its shield along
    reach = {}
    for index, found in enumerate(nets):
        for net in found | {shields[net] for net in found if net in shields}:
            reach.setdefault(net, set()).add(index)
    missing = [pin for pin in pins_of_cell if pin not in reach]
    if missing:
        raise CuttapError(f"layout: cell pin {missing[0]} reaches no device")
    main_of = {channel.shelf: index for index, channel in enumerate(channels) if channel.column == -1}

    # risers join the lower channels of a column to the channel of its
    # shelf; a shielded riser stands between risers of its shield
    spines = []
    for key in sorted(riser_base):
        lower = [index for index, channel in enumerate(channels) if (channel.shelf, channel.column) == key]
        climbing = sorted({net for index in lower for net in reach if index in reach[net]
                           and (len(reach[net]) > 1 or net in pins_of_cell)})
        for slot, net in enumerate(_flanked(climbing, shields)):
            joined = {index for index in lower if index in reach[net]} | {main_of[key[0]]}
            spines.append((net, riser_base[key] + slot * SPINE_PITCH, joined))
        for net in climbing:
            reach[net].add(main_of[key[0]])

    # Spines join the channels of the shelves. With stacked shelves each
    # stands over the parts near the middle of its lanes, clear of the
    # risers, of other spines and of capacitor plates in the shelves that it
    # crosses, and else right of the shelves. A shielded spine stands
    # between two spines of its shield.
    taken = {number: [] for number in main_of}
    for net, x, joined in spines:
        taken[channels[min(joined)].shelf].append((x - SPINE_PITCH, x + SPINE_PITCH))
    for placed, number, _ in rows:
        for item in placed:
            for plate in _plates(item):
                taken[number].append((plate.x1 - COVER_GAP - SPINE_WIDTH // 2, plate.x2 + COVER_GAP + SPINE_WIDTH // 2))
    shelves_reached = {net: {channels[index].shelf for index in found if channels[index].column == -1}
                       for net, found in reach.items()}
    spined = sorted(net for net, found in shelves_reached.items() if len(found) > 1 or net in pins_of_cell)
    lanes_x = {}
    for placed, _, _ in rows:
        for item in placed:
            for pin in item.part.pins:
                lanes_x.setdefault(pin.net, []).append(item.x + pin.x)
    spine_x, outside = {}, right_edge + SPINE_MARGIN
    for block in _blocks(spined, shields):
        net = block[len(block) // 2]
        found = shelves_reached[net]
        span = range(min(found), max(found) + 1)
        xs = lanes_x.get(net, [right_edge])
        start = _free_slot(taken, span, len(block), (min(xs) + max(xs)) // 2, right_edge) if stacked else None
        if start is None:
            start, outside = outside, outside + len(block) * SPINE_PITCH
        joined = {index for index in reach[net] if channels[index].column == -1}
        for slot, name in enumerate(block):
            x = start + slot * SPINE_PITCH
            spine_x.setdefault(name, x)
            spines.append((name, x, joined))
            for number in span:
                taken[number].append((x - SPINE_PITCH, x + SPINE_PITCH))

    # tracks of each channel
    for index, (placed, _, _) in enumerate(rows):
        channel = channels[index]
        for item in placed:
            for pin in item.part.pins:
                x = item.x + pin.x
                left, right = channel.spans.get(pin.net, (x, x))
                channel.spans[pin.net] = (min(left, x), max(right, x))
        landings = {}
        for net, x, joined in spines:
            if index in joined:
                landings.setdefault(net, []).append(x)
                left, right = channel.spans.get(net, (x, x))
                channel.spans[net] = (min(left, x), max(right, x))
        for net in list(channel.spans):
            left, right = channel.spans[net]
            if right - left < 2 * TRACK_PITCH:
                right = left + 2 * TRACK_PITCH
            channel.spans[net] = (left, right)
        channel.order, channel.count = _channel_tracks(channel.spans, shields, landings)

    # rows in y, each channel as high as its tracks
    level, base = {}, 0
    for index, (placed, number, column) in enumerate(rows):
        channel = channels[index]
        for item in placed:
            start = level.get((number, home.get(id(item), column)), base)
            item.y = start - item.part.box.y1
        top = max(item.y + item.part.box.y2 for item in placed)
        channel.base = top + CHANNEL_GAP
        channel.tracks = {key: channel.base + TRACK_PITCH // 2 + track * TRACK_PITCH
                          for key, track in channel.order.items()}
        end = top + 2 * CHANNEL_GAP + max(len(nets[index]), channel.count) * TRACK_PITCH + TRACK_PITCH
        if column == -1:
            base = end
        else:
            level[(number, column)] = end

    # stubs, tracks and the covers of shielded tracks
    shapes, extent = [], []
    for net, x, joined in spines:
        ys = [channels[index].tracks[key] for index in joined for key in channels[index].tracks
              if key == net or isinstance(key, tuple) and key[0] == net]
        extent.append((net, x, min(ys) - 60, max(max(ys) + 60, min(ys) - 60 + 2 * TRACK_PITCH)))
    for index, (placed, _, _) in enumerate(rows):
        channel = channels[index]
        lanes, guards = _stubs(placed), {}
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

            # Guards of the shield net beside the stub of a shielded net,
            # where the lanes leave room, take its fringe off the substrate.
            if net in shields:
                below = _under(channel, net)
                for guard in (x - STUB_PITCH, x + STUB_PITCH):
                    left, right = channel.spans[below]
                    if left <= guard <= right and all(abs(other - guard) >= STUB_PITCH for other in lanes):
                        guards.setdefault(guard, [below, low])
                        guards[guard][1] = min(guards[guard][1], low)
        for guard, (below, low) in guards.items():
            track = channel.tracks[below]
            shapes.append(("metal2", Rect(guard - STUB_WIDTH // 2, low - PAD_LONG // 2, guard + STUB_WIDTH // 2, track + 40)))
            shapes.append(("via2", _box(guard, track, VIA2 // 2, VIA2 // 2)))

        # tracks, a little longer where a riser or spine lands on their end
        landed = {net for net, _, joined in spines if index in joined}
        for key, (left, right) in channel.spans.items():
            net = key[0] if isinstance(key, tuple) else key
            track = channel.tracks[key]
            end = right + 60 if net in landed else right + 40
            shapes.append(("metal3", Rect(left - 40, track - TRACK_WIDTH // 2, end, track + TRACK_WIDTH // 2)))
        for shield in sorted({shields[net] for net in channel.spans if net in shields}):
            _covers(channel, shield, extent, shapes)

    # risers, spines and labels
    labels = []
    for (net, x, joined), (_, _, low, high) in zip(spines, extent):
        for index in joined:
            for key, track in channels[index].tracks.items():
                if key == net or isinstance(key, tuple) and key[0] == net:
                    shapes.append(("via3", _box(x, track, VIA3 // 2, VIA3 // 2)))
        spine = Rect(x - SPINE_WIDTH // 2, low, x + SPINE_WIDTH // 2, high)
        shapes.append(("metal4", spine))
        if net in pins_of_cell and spine_x.get(net) == x:
            labels.append((net, spine))

    placed = [item for row_placed, _, _ in rows for item in row_placed]
    for item in placed:
        for layer, rect in item.part.paint:
            shapes.append((layer, Rect(rect.x1 + item.x, rect.y1 + item.y, rect.x2 + item.x, rect.y2 + item.y)))
    x2 = max([right_edge] + [x + SPINE_WIDTH for _, x, _ in spines])
    y2 = max(rect.y2 for _, rect in shapes)
    return Layout(placed, shapes, labels, Rect(0, 0, x2, y2), channels)


def _plates(item):
    """Metal4 of capacitors on or in a placed part, in the cell's frame."""
    if item.part.kind == "capacitor":
        box = item.part.box
        return [Rect(item.x + box.x1, item.y + box.y1, item.x + box.x2, item.y + box.y2)]
    return [Rect(item.x + plate.x1, item.y + plate.y1, item.x + plate.x2, item.y + plate.y2)
            for plate in item.part.plan.get("plates", [])]


def _blocks(nets, shields):
    """Spines that stand together: each shielded net between two of its
    shield, and every other net alone."""
    return [[shields[net], net, shields[net]] if net in shields else [net] for net in nets]


def _free_slot(taken, shelves, count, centre, limit):
    """Left x of count spines at the spine pitch, nearest centre inside
    0 to limit, outside every open interval taken in the shelves crossed,
    or None."""
    width = (count - 1) * SPINE_PITCH
    low, high = SPINE_MARGIN, limit - SPINE_MARGIN - width
    for start in sorted(range(low, high + 1, SPINE_STEP), key=lambda x: (abs(x + width // 2 - centre), x)):
        if all(not (x1 < start + width and start < x2) for number in shelves for x1, x2 in taken[number]):
            return start
    return None


def _in_x(row, x):
    placed = []
    for part in row_parts(row):
        placed.append(Placed(part, x - part.box.x1, 0))
        x += part.width + PART_GAP
    return placed


def _flanked(nets, shields):
    """Nets in order, with every shielded net between two of its shield."""
    shielded = [net for net in nets if net in shields]
    if not shielded:
        return list(nets)
    order = []
    for net in shielded:
        order += [shields[net], net]
    order.append(shields[shielded[-1]])
    return order + [net for net in nets if net not in shielded and net not in order]
