# ==============================================================================
# arrays.py          slot patterns of matched transistor arrays
# ==============================================================================
# A slot holds one drawn device of an array. In a grid, slots of one or two
# fingers stand in rows, and every row ends in a dummy unit at both sides. A
# stack holds one series column per slot as a strip, the strips stand one
# above the other in one or more strip columns, and every strip column ends
# in a dummy at the bottom and the top. Slots are placed with central
# symmetry, so the devices of an array share one centroid.

from dataclasses import dataclass

from cuttap.errors import CuttapError

DUMMY = "dummy"

# Aspect estimate of a grid, in um: slot pitch beyond its gates, row pitch
# beyond the width of a unit, and one channel track
SLOT_MARGIN_UM = 0.6
ROW_MARGIN_UM  = 4.0
TRACK_UM       = 0.5

# Aspect estimate of a stack, in um: strip pitch beyond the width of a
# unit, and the lanes of a channel between two strip columns
STRIP_MARGIN_UM = 1.1
LANE_UM         = 0.6
CHANNEL_UM      = 1.2
SHELF_UM        = 40.0


@dataclass
class Plan:
    name:    str
    pattern: str
    ring:    str
    scheme:  str
    devices: dict       # name to Device
    fingers: dict       # name to fingers of one slot
    rows:    list       # bottom to top, each a list of device names or DUMMY
    dummy:   object     # Device whose unit the dummies copy

    def slots(self, name):
        return [(row, column) for row, labels in enumerate(self.rows)
                for column, label in enumerate(labels) if label == name]

    def dummies(self):
        return sum(labels.count(DUMMY) for labels in self.rows)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def symmetric(counts, rows, columns):
    """Rows of labels, bottom to top, in which every slot of a device has its
    partner at the point mirrored through the centre. The pairs are dealt in
    turn to the device furthest behind its share, so the devices interleave."""
    total = rows * columns
    if sum(counts.values()) != total:
        raise CuttapError(f"arrays: {sum(counts.values())} slots do not fill {rows} x {columns}")
    cells = [None] * total
    centre = (total - 1) / 2

    # odd slots: a core of three about a centre dummy, or nearest the centre
    core = _core(counts, rows, columns)
    for index, name in core.items():
        cells[index] = name
    nearest = sorted(range(total), key=lambda index: (abs(index - centre), index))
    for name, count in counts.items():
        if count % 2 and name not in core.values():
            cells[next(index for index in nearest if cells[index] is None)] = name

    # pairs dealt in turn
    taken = {name: sum(1 for label in core.values() if label == name) for name in counts}
    pairs = {name: (count - taken[name]) // 2 for name, count in counts.items()}
    whole = max(1, sum(pairs.values()))
    dealt = {name: 0 for name in counts}
    for index in range(total // 2):
        partner = total - 1 - index
        if cells[index] is not None:
            continue
        behind = [name for name in pairs if dealt[name] < pairs[name]]
        step = sum(dealt.values()) + 1
        name = max(behind, key=lambda item: (step * pairs[item] / whole - dealt[item], pairs[item]))
        dealt[name] += 1
        cells[index] = cells[partner] = name
    if None in cells:
        raise CuttapError("arrays: slots left over after the pattern")
    return [cells[row * columns:(row + 1) * columns] for row in range(rows)]


def _core(counts, rows, columns):
    """Slots of the odd devices where two devices and one dummy have odd
    counts. The dummy takes the centre and each device three slots whose
    offsets from it add up to nothing, the second device in the mirror
    image of the first, so both keep their centroid on the centre. Empty
    where the counts or the shape allow no such core."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) != 3 or counts.get(DUMMY) != 1 or any(counts[name] < 3 for name in odd if name != DUMMY):
        return {}
    first, second = [name for name in odd if name != DUMMY]
    if columns == 1 and rows >= 7:
        offsets = [(-2, 0), (-1, 0), (3, 0)]
    elif rows == 1 and columns >= 7:
        offsets = [(0, -2), (0, -1), (0, 3)]
    elif rows >= 3 and columns >= 3:
        offsets = [(-1, 0), (0, -1), (1, 1)]
    else:
        return {}
    row, column = rows // 2, columns // 2
    core = {row * columns + column: DUMMY}
    for down, across in offsets:
        core[(row + down) * columns + column + across] = first
        core[(row - down) * columns + column - across] = second
    return core


def grid_rows(total, fingers, unit, tracks=0):
    """Row count whose grid comes nearest to a square. Every row carries
    its own channel tracks, one for each net."""
    width = fingers * (unit.l + 0.29) + SLOT_MARGIN_UM
    height = unit.w + ROW_MARGIN_UM + tracks * TRACK_UM
    choices = [rows for rows in range(1, total + 1) if total % rows == 0
               and (total % 2 == 0 or rows % 2 == 1)]
    return min(choices, key=lambda rows: (abs(width * total / rows - height * rows), rows))


def stack_columns(total, unit, lanes=0, height_um=None):
    """Strip columns, dividing the slot count, that bring the stack nearest
    to a square, or the fewest whose stack is no taller than height_um.
    Every channel between two strip columns carries lanes."""
    width = unit.series * (unit.l + 0.29) + 0.29
    pitch = unit.w + STRIP_MARGIN_UM
    channel = lanes * LANE_UM + CHANNEL_UM
    choices = [columns for columns in range(1, total + 1) if total % columns == 0]
    if height_um is not None:
        low = [columns for columns in choices if (total // columns + 2) * pitch <= height_um]
        if low:
            return min(low)
    return min(choices, key=lambda columns: (abs(columns * width + (columns - 1) * channel
                                                 - (total // columns + 2) * pitch), columns))


def grid_tracks(devices, ring):
    """Channel tracks of one grid row: a track for every stripe net below
    and for every gate net above."""
    stripes = {ring} | {device.nets[key] for device in devices.values() for key in ("s", "d")}
    gates = {ring} | {device.nets["g"] for device in devices.values()}
    return len(stripes) + len(gates)


def grid_height(plan):
    """Estimated height of a grid, in um, as grid_rows takes it."""
    unit = plan.dummy
    return len(plan.rows) * (unit.w + ROW_MARGIN_UM + grid_tracks(plan.devices, plan.ring) * TRACK_UM)


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def plan(array, sizing, height_um=None):
    devices = {name: sizing.device(name) for name in array.devices}
    first = devices[array.devices[0]]
    if any(device.series > 1 for device in devices.values()):
        scheme = "stack"
        fingers = {name: device.series for name, device in devices.items()}
        counts = {name: device.parallel for name, device in devices.items()}
    else:
        scheme = "grid"
        if any(device.w != first.w or device.l != first.l for device in devices.values()):
            raise CuttapError(f"arrays: the devices of {array.name} differ in size")
        width = 2 if all(device.parallel % 2 == 0 for device in devices.values()) else 1
        fingers = {name: width for name in devices}
        counts = {name: device.parallel // width for name, device in devices.items()}

    # Two odd counts can share a centroid only about a dummy in the centre.
    if array.pattern == "centroid" and sum(count % 2 for count in counts.values()) == 2:
        counts[DUMMY] = 1
    total = sum(counts.values())
    if scheme == "stack":
        # a channel between strip columns carries the drains and gates of both
        lanes = {array.ring} | {device.nets[key] for device in devices.values() for key in ("d", "g")}
        columns = stack_columns(total, first, len(lanes), height_um)
        body = symmetric(counts, total // columns, columns)
        rows = [[DUMMY] * columns] + body + [[DUMMY] * columns]
    else:
        count = grid_rows(total, fingers[first.name], first, grid_tracks(devices, array.ring))
        body = symmetric(counts, count, total // count)
        rows = [[DUMMY] + labels + [DUMMY] for labels in body]
    return Plan(array.name, array.pattern, array.ring, scheme, devices, fingers, rows, first)


def plans(sizing):
    """Plans of every array. The grids take the shape nearest a square, and
    a stack folds into the fewest strip columns that keep it no taller than
    the tallest grid, or than SHELF_UM, so that it shares a shelf with them."""
    first = [plan(array, sizing) for array in sizing.arrays]
    height = max([SHELF_UM] + [grid_height(item) for item in first if item.scheme == "grid"])
    return [item if item.scheme == "grid" else plan(array, sizing, height)
            for item, array in zip(first, sizing.arrays)]


def member(sizing, name):
    """The plan of the array that holds device name, or None."""
    for item in plans(sizing):
        if name in item.devices:
            return item
    return None
