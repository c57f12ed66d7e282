# ==============================================================================
# array.py          matched arrays with dummies and a guard ring
# ==============================================================================
# Units are drawn by the kit's generator without a ring of their own, and each
# array is closed by one ring tied to its rail. Inside the ring only metal1
# and metal2 are used, so capacitors can lie above in metal3 and metal4.
#
# A grid joins its stripes and gates over metal2 tracks in the channels
# between rows, and the tracks end on metal1 verticals right of the ring. A
# stack leaves each strip at both ends in metal1, on metal2 verticals in the
# channels between its strip columns and left and right of the ring.

import copy

from cuttap import arrays, kit
from cuttap.errors import CuttapError
from cuttap.layout.magfile import Rect, around as _box
from cuttap.layout.parts import LANE_PITCH, PAD_LONG, PAD_SHORT, VIA1, Part, Pin, islands

# Magic units of 5 nm
DIFF_GAP      = 62      # diffusion to diffusion
RING_GAP      = 76      # diffusion, poly or metal to the ring's diffusion
RING_WIDTH    = 58
RING_CONTACT  = 34
RING_INSET    = 12
WELL_MARGIN   = 66      # nwell beyond the N+ ring
TRACK_PITCH   = 100
TRACK_WIDTH   = 64
STUB_WIDTH    = 60
STRIP_GAP     = 60      # between strips of a stack
CHANNEL_GAP   = 50      # between a row and its tracks
SIDE_GAP      = 120     # ring to the first vertical
CAP_GAP       = 400     # between capacitor plates
TOP_MARGIN    = 120     # last shape to the array's top edge
RUNG_MARGIN   = 20      # tracks to a tap rung
RUNG_CONTACT  = 1000    # contact pitch along a rung
LATCH_LIMIT   = 2800    # diffusion to the nearest tap, inside the 15 um rule

LAYERS = {
    "nfet": {"diff": "mvndiff", "contact": "mvndiffc", "gate": "mvnmos",
             "tap": "mvpsubdiff", "tap_contact": "mvpsubdiffcont", "well": None},
    "pfet": {"diff": "mvpdiff", "contact": "mvpdiffc", "gate": "mvpmos",
             "tap": "mvnsubdiff", "tap_contact": "mvnsubdiffcont", "well": "nwell"},
}


def unit_cell(cell, device):
    return f"{cell}_{device}"


def dummy_cell(cell, plan):
    return f"{cell}_dummy_{plan.name}"


def _params(w, l, fingers):
    return {"w": w, "l": l, "nf": fingers, "guard": 0, "topc": 1, "botc": 0,
            "viasrc": 100, "viadrn": 100, "viagate": 100}


# ------------------------------------------------------------------------------
# Parts from the plan
# ------------------------------------------------------------------------------

def array_part(plan, cell):
    """An array part, with the generator cells of its units in plan['cells']."""
    cells = {}
    for name, device in plan.devices.items():
        cells[name] = (unit_cell(cell, name), kit.full_name(device.model),
                       _params(device.w, device.l, plan.fingers[name]))
    dummy = plan.dummy
    fingers = dummy.series if plan.scheme == "stack" else 1
    cells[arrays.DUMMY] = (dummy_cell(cell, plan), kit.full_name(dummy.model), _params(dummy.w, dummy.l, fingers))
    generator = kit.full_name(dummy.model)
    return Part(plan.name, "array", generator, {}, {"b": plan.ring}, {"plan": plan, "cells": cells})


class Unit:
    """Geometry of one generated unit cell."""

    def __init__(self, name, layers, kind):
        self.name = name
        names = LAYERS[kind]
        diffusion = [rect for key in (names["diff"], names["contact"], names["gate"]) for rect in layers.get(key, [])]
        if not diffusion or not layers.get("polycont") or not layers.get(names["contact"]):
            raise CuttapError(f"layout: unit {name} has no device")
        self.diffusion = _union(diffusion)
        self.box = _union([rect for key, rects in layers.items()
                           if key not in ("nwell", "pwell", "checkpaint") for rect in rects])
        metal = islands(layers.get("metal1", []))
        self.stripes = [_over(metal, rect, name) for rect in sorted(layers[names["contact"]], key=lambda rect: rect.x1)]
        self.gates = [_over(metal, rect, name) for rect in sorted(layers["polycont"], key=lambda rect: rect.x1)]
        self.turned = False

    def turn(self):
        """The unit as placed with orientation 180, so its source stripe is
        the last from the left and its gates lie below the diffusion."""
        other = copy.copy(self)
        other.diffusion, other.box = _turn(self.diffusion), _turn(self.box)
        other.stripes = [_turn(rect) for rect in reversed(self.stripes)]
        other.gates = [_turn(rect) for rect in reversed(self.gates)]
        other.turned = not self.turned
        return other

    @property
    def source(self):
        return self.stripes[-1] if self.turned else self.stripes[0]

    @property
    def drain(self):
        return self.stripes[0] if self.turned else self.stripes[-1]


def _turn(rect):
    return Rect(-rect.x2, -rect.y2, -rect.x1, -rect.y1)


def _union(rects):
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects), max(r.x2 for r in rects), max(r.y2 for r in rects))


def _over(metal, rect, name):
    found = [island for island in metal if island.x1 <= rect.x2 and rect.x1 <= island.x2
             and island.y1 <= rect.y2 and rect.y1 <= island.y2]
    if len(found) != 1:
        raise CuttapError(f"layout: unit {name}: {len(found)} metal1 shapes on one contact")
    return found[0]


def _shift(rect, x, y):
    return Rect(rect.x1 + x, rect.y1 + y, rect.x2 + x, rect.y2 + y)


def _via1(paint, x, y, along):
    """A via1 with its metal1 pad; along is 'x' or 'y', the long side."""
    half_x, half_y = (PAD_LONG // 2, PAD_SHORT // 2) if along == "x" else (PAD_SHORT // 2, PAD_LONG // 2)
    paint.append(("metal1", _box(x, y, half_x, half_y)))
    paint.append(("via1", _box(x, y, VIA1 // 2, VIA1 // 2)))


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def _spots(strip, along):
    """Contact squares along a strip, one every RUNG_CONTACT from its start
    and one at its end."""
    length = strip.x2 - strip.x1 if along == "x" else strip.y2 - strip.y1
    offsets = list(range(0, max(length - RING_CONTACT, 0) + 1, RUNG_CONTACT))
    if offsets[-1] != length - RING_CONTACT and length >= RING_CONTACT:
        offsets.append(length - RING_CONTACT)
    if along == "x":
        return [Rect(strip.x1 + offset, strip.y1, strip.x1 + offset + RING_CONTACT, strip.y2) for offset in offsets]
    return [Rect(strip.x1, strip.y1 + offset, strip.x2, strip.y1 + offset + RING_CONTACT) for offset in offsets]


def _contact(paint, names, strip, along):
    """Tap contacts with local interconnect past both ends. A full row of
    contacts along every ring side put about 19 000 resistors on vss in the
    R+C extraction of the cascoded cell, so a side has one every 5 um."""
    for spot in _spots(strip, along):
        paint.append((names["tap_contact"], spot))
    if along == "x":
        paint.append(("locali", Rect(strip.x1 - 16, strip.y1, strip.x2 + 16, strip.y2)))
    else:
        paint.append(("locali", Rect(strip.x1, strip.y1 - 16, strip.x2, strip.y2 + 16)))


def ring(paint, inner, kind, metal_sides, rungs=()):
    """A closed tap ring around inner, with contacts on every side and
    metal1 on the sides named, and tap rungs across it at the heights given,
    so that no diffusion lies more than 15 um from a tap. Returns the outer
    box and the contact strips."""
    names = LAYERS[kind]
    outer = Rect(inner.x1 - RING_WIDTH, inner.y1 - RING_WIDTH, inner.x2 + RING_WIDTH, inner.y2 + RING_WIDTH)
    sides = {
        "left":   Rect(outer.x1, outer.y1, inner.x1, outer.y2),
        "right":  Rect(inner.x2, outer.y1, outer.x2, outer.y2),
        "bottom": Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        "top":    Rect(outer.x1, inner.y2, outer.x2, outer.y2),
    }
    for side in sides.values():
        paint.append((names["tap"], side))

    # contacts stop short of the corners, as the kit's rings do
    corner = RING_WIDTH + 2 * RING_INSET + RING_CONTACT
    strips = {
        "left":   Rect(outer.x1 + RING_INSET, outer.y1 + corner, outer.x1 + RING_INSET + RING_CONTACT, outer.y2 - corner),
        "right":  Rect(outer.x2 - RING_INSET - RING_CONTACT, outer.y1 + corner, outer.x2 - RING_INSET, outer.y2 - corner),
        "bottom": Rect(outer.x1 + corner, outer.y1 + RING_INSET, outer.x2 - corner, outer.y1 + RING_INSET + RING_CONTACT),
        "top":    Rect(outer.x1 + corner, outer.y2 - RING_INSET - RING_CONTACT, outer.x2 - corner, outer.y2 - RING_INSET),
    }
    for name, strip in strips.items():
        along = "x" if name in ("bottom", "top") else "y"
        _contact(paint, names, strip, along)
        if name in metal_sides:
            for spot in _spots(strip, along):
                paint.append(("viali", spot))
            if along == "x":
                paint.append(("metal1", Rect(strip.x1 - 12, strip.y1 - 6, strip.x2 + 12, strip.y2 + 6)))
            else:
                paint.append(("metal1", Rect(strip.x1 - 6, strip.y1 - 12, strip.x2 + 6, strip.y2 + 12)))
    for y in rungs:
        paint.append((names["tap"], Rect(inner.x1, y - RING_WIDTH // 2, inner.x2, y + RING_WIDTH // 2)))

        # A contact row along every rung grew the R+C extraction about
        # sixfold, so a rung has one contact every 5 um under its li strip.
        paint.append(("locali", Rect(inner.x1 + 24, y - RING_CONTACT // 2, inner.x2 - 24, y + RING_CONTACT // 2)))
        x = inner.x1 + 40
        while x + RING_CONTACT <= inner.x2 - 40:
            paint.append((names["tap_contact"], Rect(x, y - RING_CONTACT // 2, x + RING_CONTACT, y + RING_CONTACT // 2)))
            x += RUNG_CONTACT
    if names["well"]:
        paint.append((names["well"], Rect(outer.x1 - WELL_MARGIN, outer.y1 - WELL_MARGIN,
                                          outer.x2 + WELL_MARGIN, outer.y2 + WELL_MARGIN)))
    return outer, strips


def _well_under(paint, kind, outer, xs):
    """The nwell of a PMOS array widened under its lanes, so that the gate
    nets there see the supply below rather than the substrate."""
    well = LAYERS[kind]["well"]
    if well and xs:
        paint.append((well, Rect(min(outer.x1, min(xs) - PAD_LONG // 2) - WELL_MARGIN, outer.y1 - WELL_MARGIN,
                                 max(outer.x2, max(xs) + PAD_LONG // 2) + WELL_MARGIN, outer.y2 + WELL_MARGIN)))


# ------------------------------------------------------------------------------
# Rungs
# ------------------------------------------------------------------------------

def _symmetric(place, count, plan):
    """Placement with a rung in the gaps that need one, working up from the
    bottom, and in their mirror images, so the rows or strips keep the
    central symmetry of the pattern. Gap g lies below item g + 1, so gap -1
    is a rung below the first item, which changes no pitch and has no
    mirror. place(gaps) returns its result and the first item too far from
    a tap, or None."""
    gaps = set()
    while True:
        *result, far = place(gaps)
        if far is None:
            break
        if far - 1 in gaps:
            raise CuttapError(f"layout: array {plan.name}: item {far} lies too far from a tap")
        gaps.add(far - 1)
    gaps |= {count - 2 - gap for gap in gaps if gap >= 0}
    *result, far = place(gaps)
    if far is not None:
        raise CuttapError(f"layout: array {plan.name}: item {far} lies too far from a tap")
    return result


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def _grid_rows(rows, below, above, gaps):
    """Tracks by (side, row, net), row origins, rungs and height, bottom up.
    Every channel holds the same tracks, so the rows keep one pitch. A rung
    lies between a row and the tracks below it, where the stubs cross it in
    metal1, because tall units with many nets leave no room for the tracks
    between the row and the last tap."""
    y, tracks, placed, rungs, tap, far = 0, {}, [], [], -RING_GAP, None
    for index, row in enumerate(rows):
        for net in below:
            tracks[("below", index, net)] = y + TRACK_PITCH // 2
            y += TRACK_PITCH
        gap = CHANNEL_GAP
        if index - 1 in gaps:
            y += RUNG_MARGIN
            rungs.append(y + RING_WIDTH // 2)
            y += RING_WIDTH
            tap, gap = y, RING_GAP
        bottom = min(unit.box.y1 for _, unit, _ in row)
        base = y + gap - bottom
        if far is None and base + max(unit.diffusion.y2 for _, unit, _ in row) - tap > LATCH_LIMIT:
            far = index
        placed.append(base)
        y = base + max(unit.box.y2 for _, unit, _ in row) + CHANNEL_GAP
        for net in above:
            tracks[("above", index, net)] = y + TRACK_PITCH // 2
            y += TRACK_PITCH
    return tracks, placed, rungs, y, far


def _slot_nets(plan, label):
    """Net of each stripe, left to right, and of the gate."""
    if label == arrays.DUMMY:
        return None, plan.ring
    device = plan.devices[label]
    fingers = plan.fingers[label]
    return [device.nets["s"] if index % 2 == 0 else device.nets["d"] for index in range(fingers + 1)], device.nets["g"]


def _net_order(plan, kind, quiet):
    """Sort key of the tracks and verticals of an array: the ring net, then
    the quiet nets and the sources of a PMOS array, then the rest. The gate
    nets of the PMOS mirrors sit far above the supply, so they must lie
    beside nets that follow it and never beside a net tied to ground."""
    sources = set()
    if kind == "pfet":
        sources = {device.nets["s"] for device in plan.devices.values()}
    return lambda net: (net != plan.ring, net not in quiet, net not in sources, net)


def grid(plan, units, kind, quiet=()):
    children, paint = [], []

    # slots of each row, left to right
    rows = []
    for labels in plan.rows:
        x, row = 0, []
        for label in labels:
            unit = units[label]
            left = x - unit.diffusion.x1
            row.append((label, unit, left))
            x = left + unit.diffusion.x2 + DIFF_GAP
        rows.append(row)
    width = max(left + unit.diffusion.x2 for row in rows for _, unit, left in row[-1:])

    # rows and their tracks, with rungs placed alike from both ends
    order = _net_order(plan, kind, set(quiet))
    below = sorted({net for labels in plan.rows for label in labels
                    for net in (_slot_nets(plan, label)[0] or [plan.ring])}, key=order)
    above = sorted({_slot_nets(plan, label)[1] for labels in plan.rows for label in labels}, key=order)
    tracks, placed, rungs, height = _symmetric(lambda gaps: _grid_rows(rows, below, above, gaps), len(rows), plan)

    # units, stripes and gates
    for index, (row, base) in enumerate(zip(rows, placed)):
        for column, (label, unit, left) in enumerate(row):
            name = unit.name
            children.append((name, left, base, f"{plan.name}_{index}_{column}"))
            nets, gate_net = _slot_nets(plan, label)
            nets = nets or [plan.ring] * len(unit.stripes)
            for net, stripe in zip(nets, unit.stripes):
                stripe = _shift(stripe, left, base)
                track = tracks[("below", index, net)]
                paint.append(("metal1", Rect(stripe.xc - STUB_WIDTH // 2, track, stripe.xc + STUB_WIDTH // 2, stripe.y1 + 10)))
                _via1(paint, stripe.xc, track, "y")
            for gate in unit.gates:
                gate = _shift(gate, left, base)
                track = tracks[("above", index, gate_net)]
                paint.append(("metal1", Rect(gate.xc - STUB_WIDTH // 2, gate.y2 - 10, gate.xc + STUB_WIDTH // 2, track)))
                _via1(paint, gate.xc, track, "y")

    # ring, verticals and tracks
    inner = Rect(-RING_GAP, -RING_GAP, width + RING_GAP, height + RING_GAP)
    outer, strips = ring(paint, inner, kind, ("right",), rungs)
    nets = sorted(set(below) | set(above), key=order)
    verticals = {net: outer.x2 + SIDE_GAP + index * LANE_PITCH for index, net in enumerate(nets)}
    top = outer.y2 + TOP_MARGIN
    for (_, _, net), y in tracks.items():
        x = verticals[net]
        paint.append(("metal2", Rect(-RING_GAP, y - TRACK_WIDTH // 2, x + PAD_LONG // 2, y + TRACK_WIDTH // 2)))
        _via1(paint, x, y, "x")
    for net, x in verticals.items():
        low = min(y for (_, _, name), y in tracks.items() if name == net)
        paint.append(("metal1", Rect(x - PAD_SHORT // 2, low - PAD_LONG // 2, x + PAD_SHORT // 2, top)))
    tie = strips["right"]
    paint.append(("metal1", Rect(tie.x1 - 6, tie.y1 - 6, verticals[plan.ring] + PAD_SHORT // 2, tie.y2 + 6)))
    _well_under(paint, kind, outer, list(verticals.values()))

    pins = [Pin(net, x, top - PAD_LONG // 2, "m1y") for net, x in verticals.items()]
    return children, paint, pins, outer


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

def _stack_rows(plan, units, gaps):
    """Strips of each row with their origins, rungs and height, bottom up.
    Every second strip column is turned, so that two columns face each
    other across a channel with their drains and gates."""
    rows, rungs, y, tap, far = [], [], 0, -RING_GAP, None
    for index, labels in enumerate(plan.rows):
        strips = [units[label].turn() if column % 2 else units[label] for column, label in enumerate(labels)]
        if index > 0 and index - 1 in gaps:
            rungs.append(y + RING_GAP - STRIP_GAP + RING_WIDTH // 2)
            tap = y + RING_GAP - STRIP_GAP + RING_WIDTH
            y = tap + RING_GAP
        base = y - min(unit.box.y1 for unit in strips)
        if far is None and base + max(unit.diffusion.y2 for unit in strips) - tap > LATCH_LIMIT:
            far = index
        rows.append((list(zip(labels, strips)), base))
        y = base + max(unit.box.y2 for unit in strips) + STRIP_GAP
    return rows, rungs, y - STRIP_GAP, far


def _strip_nets(plan, label):
    if label == arrays.DUMMY:
        return plan.ring, plan.ring, plan.ring
    nets = plan.devices[label].nets
    return nets["s"], nets["d"], nets["g"]


def stack(plan, units, kind):
    children, paint, turned = [], [], set()
    rows, rungs, height = _symmetric(lambda gaps: _stack_rows(plan, units, gaps), len(plan.rows), plan)
    count = len(plan.rows[0])

    # Channel c lies left of strip column c. A plain column leaves at its
    # source on the left and at its drain and gate bar on the right, and a
    # turned one the other way round.
    channels = [{plan.ring} for _ in range(count + 1)]
    for labels in plan.rows:
        for column, label in enumerate(labels):
            source, drain, gate_net = _strip_nets(plan, label)
            outward, inward = (column + 1, column) if column % 2 else (column, column + 1)
            channels[outward].add(source)
            channels[inward] |= {drain, gate_net}
    order = lambda net: (net != plan.ring, net)
    channels = [sorted(nets, key=order) for nets in channels]

    # strip columns and the lanes between them
    halves = [max(max(-strips[column][1].box.x1, strips[column][1].box.x2) for strips, _ in rows)
              for column in range(count)]
    centres, lanes, x = [], {}, 0
    for column, half in enumerate(halves):
        if column:
            x += SIDE_GAP
            for index, net in enumerate(channels[column]):
                lanes[(column, net)] = x + index * LANE_PITCH
            x += (len(channels[column]) - 1) * LANE_PITCH + SIDE_GAP
        centres.append(x + half)
        x += 2 * half
    inner = Rect(-RING_GAP, -RING_GAP, x + RING_GAP, height + RING_GAP)
    outer, ring_strips = ring(paint, inner, kind, ("top", "bottom"), rungs)
    for index, net in enumerate(channels[0]):
        lanes[(0, net)] = outer.x1 - SIDE_GAP - index * LANE_PITCH
    for index, net in enumerate(channels[count]):
        lanes[(count, net)] = outer.x2 + SIDE_GAP + index * LANE_PITCH

    # Strips of a plain column leave above their middle, and those of a
    # turned one below it, so the stubs from both sides of a channel never
    # meet whatever the order of its lanes.
    for index, (strips, base) in enumerate(rows):
        for column, (label, unit) in enumerate(strips):
            name = f"{plan.name}_{index}" + (f"_{column}" if count > 1 else "")
            children.append((unit.name, centres[column], base, name))
            if unit.turned:
                turned.add(name)
            source_net, drain_net, gate_net = _strip_nets(plan, label)
            left, right = (column, column + 1) if not unit.turned else (column + 1, column)
            source = _shift(unit.source, centres[column], base)
            drain = _shift(unit.drain, centres[column], base)
            diffusion = _shift(unit.diffusion, centres[column], base)
            y = diffusion.yc + (diffusion.y2 - diffusion.y1) // 4 * (-1 if unit.turned else 1)
            for net, stripe, channel in ((source_net, source, left), (drain_net, drain, right)):
                x = lanes[(channel, net)]
                paint.append(("metal1", Rect(min(x, stripe.x1), y - STUB_WIDTH // 2, max(x, stripe.x2), y + STUB_WIDTH // 2)))
                _via1(paint, x, y, "x")

            # a dummy's inner stripes join its end stripes on the ring net
            if label == arrays.DUMMY and len(unit.stripes) > 2:
                paint.append(("metal1", Rect(min(source.x1, drain.x1), y - STUB_WIDTH // 2,
                                             max(source.x2, drain.x2), y + STUB_WIDTH // 2)))
            gates = [_shift(gate, centres[column], base) for gate in unit.gates]
            x = lanes[(right, gate_net)]
            bar = Rect(min(x - PAD_LONG // 2, *(gate.x1 for gate in gates)), min(gate.y1 for gate in gates),
                       max(x + PAD_LONG // 2, *(gate.x2 for gate in gates)), max(gate.y2 for gate in gates))
            paint.append(("metal1", bar))
            _via1(paint, x, bar.yc, "x")

    # ring ties at the bottom and top
    ties = [x for (_, net), x in lanes.items() if net == plan.ring]
    for side in ("bottom", "top"):
        strip = ring_strips[side]
        paint.append(("metal1", Rect(min(ties) - PAD_LONG // 2, strip.y1 - 6, max(ties) + PAD_LONG // 2, strip.y2 + 6)))
        for x in ties:
            _via1(paint, x, strip.yc, "x")

    _well_under(paint, kind, outer, list(lanes.values()))
    top = outer.y2 + TOP_MARGIN
    low = outer.y1 - TOP_MARGIN
    for x in lanes.values():
        paint.append(("metal2", Rect(x - STUB_WIDTH // 2, low, x + STUB_WIDTH // 2, top)))
    pins = [Pin(net, x, top - PAD_LONG // 2, "m2") for (_, net), x in lanes.items()]
    return children, paint, pins, outer, turned


# ------------------------------------------------------------------------------
# Attach
# ------------------------------------------------------------------------------

def attach(part, read_cell, quiet=()):
    """Draw the array from its generated units; read_cell gives the layers of
    a unit cell by name, and quiet names the nets that must lie beside the
    ring net or beside each other in a grid."""
    plan = part.plan["plan"]
    kind = "nfet" if "nfet" in part.generator else "pfet"
    units = {label: Unit(cell, read_cell(cell), kind) for label, (cell, _, _) in part.plan["cells"].items()}
    if plan.scheme == "stack":
        children, paint, pins, outer, turned = stack(plan, units, kind)
    else:
        (children, paint, pins, outer), turned = grid(plan, units, kind, quiet), set()
    part.children, part.paint, part.pins = children, paint, pins
    part.plan["ring"] = outer
    part.plan["turned"] = turned
    part.box = _union([rect for _, rect in paint])


def carry(parts, read_cell):
    """Capacitors ride on the stacks: each, largest first, goes along the top
    of the stack with the most room left, its plate just inside the ring.
    Returns the parts that are left on their own."""
    stacks = [part for part in parts if part.kind == "array" and part.plan["plan"].scheme == "stack"]
    capacitors = sorted((part for part in parts if part.kind == "capacitor"), key=lambda part: -part.width * part.height)
    plates = {capacitor.name: _plate(capacitor, read_cell) for capacitor in capacitors}
    room = {part.name: [] for part in stacks}
    for capacitor in capacitors:
        plate = plates[capacitor.name]
        best, space = None, -1
        for part in stacks:
            outer = part.plan["ring"]
            used = sum(plates[item.name].x2 - plates[item.name].x1 + CAP_GAP for item in room[part.name])
            free = outer.x2 - outer.x1 - used - (plate.x2 - plate.x1)
            if free >= 0 and plate.y2 - plate.y1 <= outer.y2 - outer.y1 and free > space:
                best, space = part, free
        if best is not None:
            room[best.name].append(capacitor)

    for part in stacks:
        riders = room[part.name]
        if not riders:
            continue
        outer = part.plan["ring"]
        drawn = [plates[item.name] for item in riders]
        span = sum(plate.x2 - plate.x1 for plate in drawn) + CAP_GAP * (len(drawn) - 1)
        x = _rider_start(part, riders, drawn, outer, span)
        placed = []
        for capacitor, plate in zip(riders, drawn):
            dx, dy = x - plate.x1, outer.y2 - plate.y2
            placed.append(_shift(plate, dx, dy))
            part.children.append((capacitor.cell, dx, dy, capacitor.name))
            part.paint += [(layer, _shift(rect, dx, dy)) for layer, rect in capacitor.paint]
            part.pins += [Pin(pin.net, pin.x + dx, pin.y + dy, pin.shape) for pin in capacitor.pins]
            x += plate.x2 - plate.x1 + CAP_GAP
        part.box = _union([part.box] + [rect for _, rect in part.paint])
        part.plan["riders"] = [item.name for item in riders]
        part.plan["plates"] = placed
    riding = {item.name for items in room.values() for item in items}
    return [part for part in parts if part.kind != "capacitor" or part.name not in riding]


def _rider_start(part, riders, drawn, outer, span):
    """Left end of the row of plates nearest the middle of the ring whose
    pins keep a lane pitch from the lanes of the array, which rise past
    them to the same channel."""
    offsets, x = [], 0
    for capacitor, plate in zip(riders, drawn):
        offsets += [x - plate.x1 + pin.x for pin in capacitor.pins]
        x += plate.x2 - plate.x1 + CAP_GAP
    lanes = [pin.x for pin in part.pins]
    middle = outer.xc - span // 2
    for start in sorted(range(outer.x1, outer.x2 - span + 1, 10), key=lambda start: (abs(start - middle), start)):
        if all(abs(start + offset - lane) >= LANE_PITCH for offset in offsets for lane in lanes):
            return start
    raise CuttapError(f"layout: array {part.name}: no room for the pins of {', '.join(item.name for item in riders)}")


def _plate(capacitor, read_cell):
    plates = read_cell(capacitor.cell).get("metal3", [])
    if not plates:
        raise CuttapError(f"layout: capacitor {capacitor.name} has no plate")
    return _union(plates)
