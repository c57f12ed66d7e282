# ==============================================================================
# array.py          matched arrays with dummies and a guard ring
# ==============================================================================
# Units are drawn by the kit's generator without a ring of their own, and each
# array is closed by one ring tied to its rail. Inside the ring only metal1
# and metal2 are used, so capacitors can lie above in metal3 and metal4.
#
# A grid joins its stripes and gates over metal2 tracks in the channels
# between rows, and the tracks end on metal1 verticals right of the ring. A
# stack leaves each strip at both ends in metal1, on metal2 verticals left and
# right of the ring.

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

def _contact(paint, names, strip, along):
    """Tap contacts with local interconnect past both ends."""
    paint.append((names["tap_contact"], strip))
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
            paint.append(("viali", strip))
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


# ------------------------------------------------------------------------------
# Rungs
# ------------------------------------------------------------------------------

def _symmetric(place, count, plan):
    """Placement with a rung in the gaps that need one, working up from the
    bottom, and in their mirror images, so the rows or strips keep the
    central symmetry of the pattern. place(gaps) returns its result and the
    first item too far from a tap, or None."""
    gaps = set()
    while True:
        *result, far = place(gaps)
        if far is None:
            break
        if far - 1 in gaps or far == 0:
            raise CuttapError(f"layout: array {plan.name}: item {far} lies too far from a tap")
        gaps.add(far - 1)
    gaps |= {count - 2 - gap for gap in gaps}
    *result, far = place(gaps)
    if far is not None:
        raise CuttapError(f"layout: array {plan.name}: item {far} lies too far from a tap")
    return result


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def _grid_rows(rows, below, above, gaps):
    """Tracks by (side, row, net), row origins, rungs and height, bottom up.
    Every channel holds the same tracks, so the rows keep one pitch."""
    y, tracks, placed, rungs, tap, far = 0, {}, [], [], -RING_GAP, None
    for index, row in enumerate(rows):
        if index - 1 in gaps:
            y += RUNG_MARGIN
            rungs.append(y + RING_WIDTH // 2)
            y += RING_WIDTH + RUNG_MARGIN
            tap = y
        for net in below:
            tracks[("below", index, net)] = y + TRACK_PITCH // 2
            y += TRACK_PITCH
        bottom = min(unit.box.y1 for _, unit, _ in row)
        base = y + CHANNEL_GAP - bottom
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


def grid(plan, units, kind):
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
    order = lambda net: (net != plan.ring, net)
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

    pins = [Pin(net, x, top - PAD_LONG // 2, "m1y") for net, x in verticals.items()]
    return children, paint, pins, outer


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

def _stack_strips(plan, units, gaps):
    """Strips with their origins, rungs and height, bottom up."""
    strips, rungs, y, tap, far = [], [], 0, -RING_GAP, None
    for index, labels in enumerate(plan.rows):
        unit = units[labels[0]]
        if index - 1 in gaps:
            rungs.append(y + RING_GAP - STRIP_GAP + RING_WIDTH // 2)
            tap = y + RING_GAP - STRIP_GAP + RING_WIDTH
            y = tap + RING_GAP
        base = y - unit.box.y1
        if far is None and base + unit.diffusion.y2 - tap > LATCH_LIMIT:
            far = index
        strips.append((labels[0], unit, base))
        y = base + unit.box.y2 + STRIP_GAP
    return strips, rungs, y - STRIP_GAP, far


def stack(plan, units, kind):
    children, paint = [], []
    strips, rungs, height = _symmetric(lambda gaps: _stack_strips(plan, units, gaps), len(plan.rows), plan)
    for index, (label, unit, base) in enumerate(strips):
        children.append((unit.name, 0, base, f"{plan.name}_{index}"))
    half = max(max(-unit.box.x1, unit.box.x2) for _, unit, _ in strips)

    # nets left and right
    left_nets, right_nets = {plan.ring}, {plan.ring}
    for label, _, _ in strips:
        if label != arrays.DUMMY:
            device = plan.devices[label]
            left_nets.add(device.nets["s"])
            right_nets |= {device.nets["d"], device.nets["g"]}
    order = lambda net: (net != plan.ring, net)
    inner = Rect(-half - RING_GAP, -RING_GAP, half + RING_GAP, height + RING_GAP)
    outer, ring_strips = ring(paint, inner, kind, ("top", "bottom"), rungs)
    left = {net: outer.x1 - SIDE_GAP - index * LANE_PITCH for index, net in enumerate(sorted(left_nets, key=order))}
    right = {net: outer.x2 + SIDE_GAP + index * LANE_PITCH for index, net in enumerate(sorted(right_nets, key=order))}

    # strips: source left, drain right, gates on a bar to the right
    for label, unit, base in strips:
        if label == arrays.DUMMY:
            source = drain = gate_net = plan.ring
        else:
            device = plan.devices[label]
            source, drain, gate_net = device.nets["s"], device.nets["d"], device.nets["g"]
        first, last = _shift(unit.stripes[0], 0, base), _shift(unit.stripes[-1], 0, base)
        middle = _shift(unit.diffusion, 0, base).yc
        paint.append(("metal1", Rect(left[source], middle - STUB_WIDTH // 2, first.x2, middle + STUB_WIDTH // 2)))
        _via1(paint, left[source], middle, "x")
        paint.append(("metal1", Rect(last.x1, middle - STUB_WIDTH // 2, right[drain], middle + STUB_WIDTH // 2)))
        _via1(paint, right[drain], middle, "x")
        gates = [_shift(gate, 0, base) for gate in unit.gates]
        bar = Rect(min(gate.x1 for gate in gates), min(gate.y1 for gate in gates),
                   right[gate_net] + PAD_LONG // 2, max(gate.y2 for gate in gates))
        paint.append(("metal1", bar))
        _via1(paint, right[gate_net], bar.yc, "x")

    # ring ties at the bottom and top
    for side in ("bottom", "top"):
        strip = ring_strips[side]
        paint.append(("metal1", Rect(left[plan.ring] - PAD_LONG // 2, strip.y1 - 6, right[plan.ring] + PAD_LONG // 2, strip.y2 + 6)))
        _via1(paint, left[plan.ring], strip.yc, "x")
        _via1(paint, right[plan.ring], strip.yc, "x")

    top = outer.y2 + TOP_MARGIN
    low = outer.y1 - TOP_MARGIN
    for x in [*left.values(), *right.values()]:
        paint.append(("metal2", Rect(x - STUB_WIDTH // 2, low, x + STUB_WIDTH // 2, top)))
    pins = [Pin(net, x, top - PAD_LONG // 2, "m2") for net, x in [*left.items(), *right.items()]]
    return children, paint, pins, outer


# ------------------------------------------------------------------------------
# Attach
# ------------------------------------------------------------------------------

def attach(part, read_cell):
    """Draw the array from its generated units; read_cell gives the layers of
    a unit cell by name."""
    plan = part.plan["plan"]
    kind = "nfet" if "nfet" in part.generator else "pfet"
    units = {label: Unit(cell, read_cell(cell), kind) for label, (cell, _, _) in part.plan["cells"].items()}
    draw = stack if plan.scheme == "stack" else grid
    children, paint, pins, outer = draw(plan, units, kind)
    part.children, part.paint, part.pins = children, paint, pins
    part.plan["ring"] = outer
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
        x = outer.xc - span // 2
        for capacitor, plate in zip(riders, drawn):
            dx, dy = x - plate.x1, outer.y2 - plate.y2
            part.children.append((capacitor.cell, dx, dy, capacitor.name))
            part.paint += [(layer, _shift(rect, dx, dy)) for layer, rect in capacitor.paint]
            part.pins += [Pin(pin.net, pin.x + dx, pin.y + dy, pin.shape) for pin in capacitor.pins]
            x += plate.x2 - plate.x1 + CAP_GAP
        part.box = _union([part.box] + [rect for _, rect in part.paint])
        part.plan["riders"] = [item.name for item in riders]
        part.plan["plates"] = drawn
    riding = {item.name for items in room.values() for item in items}
    return [part for part in parts if part.kind != "capacitor" or part.name not in riding]


def _plate(capacitor, read_cell):
    plates = read_cell(capacitor.cell).get("metal3", [])
    if not plates:
        raise CuttapError(f"layout: capacitor {capacitor.name} has no plate")
    return _union(plates)
