# ==============================================================================
# arrays.py          slot patterns of matched transistor arrays
# ==============================================================================
# A slot holds one drawn device of an array. In a grid, slots of one or two
# fingers stand in rows, and every row ends in a dummy unit at both sides. A
# stack holds one series column per slot, one above the other, and ends in a
# dummy column at the bottom and the top. Slots are placed with central
# symmetry, so the devices of an array share one centroid.

from dataclasses import dataclass

from cuttap.errors import CuttapError

DUMMY = "dummy"

# Aspect estimate of a grid, in um: slot pitch beyond its gates, row pitch
# beyond the width of a unit
SLOT_MARGIN_UM = 0.6
ROW_MARGIN_UM  = 4.0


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

    # odd slots nearest the centre
    nearest = sorted(range(total), key=lambda index: (abs(index - centre), index))
    for name, count in counts.items():
        if count % 2:
            cells[next(index for index in nearest if cells[index] is None)] = name

    # pairs dealt in turn
    pairs = {name: count // 2 for name, count in counts.items()}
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


def grid_rows(total, fingers, unit):
    """Row count whose grid comes nearest to a square."""
    width = fingers * (unit.l + 0.29) + SLOT_MARGIN_UM
    height = unit.w + ROW_MARGIN_UM
    choices = [rows for rows in range(1, total + 1) if total % rows == 0
               and (total % 2 == 0 or rows % 2 == 1)]
    return min(choices, key=lambda rows: (abs(width * total / rows - height * rows), rows))


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def plan(array, sizing):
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

    total = sum(counts.values())
    if scheme == "stack":
        body = symmetric(counts, total, 1)
        rows = [[DUMMY]] + body + [[DUMMY]]
    else:
        count = grid_rows(total, fingers[first.name], first)
        body = symmetric(counts, count, total // count)
        rows = [[DUMMY] + labels + [DUMMY] for labels in body]
    return Plan(array.name, array.pattern, array.ring, scheme, devices, fingers, rows, first)


def plans(sizing):
    return [plan(array, sizing) for array in sizing.arrays]


def member(sizing, name):
    """The plan of the array that holds device name, or None."""
    for item in plans(sizing):
        if name in item.devices:
            return item
    return None
