# ==============================================================================
# parts.py          layout parts drawn by the kit's generators
# ==============================================================================

from dataclasses import dataclass, field

from cuttap import kit
from cuttap.errors import CuttapError
from cuttap.layout.magfile import Rect, bounds
from cuttap.expand import MAX_STAGES, chunks, stage_nets, string_nodes

# Pads in Magic units of 5 nm
VIA1      = 52
PAD_LONG  = 68
PAD_SHORT = 52

# Least distance between metal2 lanes of two nets, and metal1 spacing
LANE_PITCH = 120
METAL1_GAP = 28


@dataclass
class Pin:
    net:   str
    x:     int
    y:     int
    shape: str          # m1x, m1y (via1 pad on metal1) or m3 (via2 on metal3)


@dataclass
class Part:
    name:      str
    kind:      str
    generator: str
    params:    dict
    nets:      dict = field(default_factory=dict)
    plan:      dict = field(default_factory=dict)
    cell:      str = ""
    box:       Rect = None
    pins:      list = field(default_factory=list)
    paint:     list = field(default_factory=list)
    children:  list = field(default_factory=list)

    @property
    def width(self):
        return self.box.x2 - self.box.x1

    @property
    def height(self):
        return self.box.y2 - self.box.y1


# ------------------------------------------------------------------------------
# Parts from the sizing file
# ------------------------------------------------------------------------------

def series_parts(device):
    """A series column drawn as devices whose fingers are its stages, at
    most MAX_STAGES to a device."""
    parts = []
    for column in range(1, device.parallel + 1):
        first = 1
        for index, stages in enumerate(chunks(device.series, MAX_STAGES), 1):
            last = first + stages - 1
            name = device.name + (f"_{column}" if device.parallel > 1 else "") + f"_{index}"
            nets = dict(device.nets)
            nets["s"] = stage_nets(device, column, first)[0]
            nets["d"] = stage_nets(device, column, last)[1]
            params = {"w": device.w, "l": device.l, "nf": stages, "topc": 1, "botc": 0,
                      "viasrc": 100, "viadrn": 100, "viagate": 100, "viagl": 100}
            parts.append(Part(name, "mosfet", kit.full_name(device.model), params, nets, {"series": True}))
            first = last + 1
    return parts


def mosfet_parts(device):
    if device.series > 1:
        return series_parts(device)
    parts = []
    for stage in range(1, device.series + 1):
        source = device.nets["s"] if stage == 1 else f"{device.name.lower()}_s{stage - 1}"
        drain = device.nets["d"] if stage == device.series else f"{device.name.lower()}_s{stage}"
        for index, fingers in enumerate(chunks(device.parallel), 1):
            name = device.name
            if device.series > 1:
                name += f"_s{stage}"
            if fingers != device.parallel:
                name += f"_{index}"
            params = {"w": device.w, "l": device.l, "nf": fingers, "topc": 1, "botc": 0,
                      "viasrc": 100, "viadrn": 100, "viagate": 100, "viagl": 100}
            nets = {"s": source, "d": drain, "g": device.nets["g"], "b": device.nets["b"]}
            parts.append(Part(name, "mosfet", kit.full_name(device.model), params, nets))
    return parts


def resistor_plan(device, substrate):
    """Columns left to right with the net of each head, the head pairs that
    are joined, and the heads that carry a pin."""
    columns, joins, pins = [], [], []
    for _ in range(device.dummies):
        columns.append({"bottom": substrate, "top": substrate, "dummy": True})
    for string in range(1, device.parallel + 1):
        nodes = string_nodes(device, string)
        first = len(columns)
        for unit in range(1, device.series + 1):
            low, high = nodes[unit - 1], nodes[unit]
            bottom, top = (low, high) if unit % 2 else (high, low)
            columns.append({"bottom": bottom, "top": top, "dummy": False})
        for height in range(1, device.series):
            side = "top" if height % 2 else "bottom"
            joins.append((first + height - 1, first + height, side))
        pins.append((first, "bottom", nodes[0]))
        last = first + device.series - 1
        pins.append((last, "bottom" if device.series % 2 == 0 else "top", nodes[-1]))

        # A tap joins the heads of two columns. Its pin takes the left one
        # unless an end of the string already holds that column, because
        # every pin of a column rises in one lane.
        for net, height in device.taps.items():
            side = "top" if height % 2 else "bottom"
            taken = {index for index, _, other in pins if other != net}
            column = first + height - 1 if first + height - 1 not in taken else first + height
            pins.append((column, side, net))
    for _ in range(device.dummies):
        columns.append({"bottom": substrate, "top": substrate, "dummy": True})
    for index, column in enumerate(columns):
        if column["dummy"]:
            pins += [(index, "bottom", substrate), (index, "top", substrate)]
    return {"columns": columns, "joins": joins, "pins": pins}


def resistor_part(device, substrate):
    plan = resistor_plan(device, substrate)
    params = {"l": device.l, "nx": len(plan["columns"]), "snake": 0, "viagl": 100}
    return Part(device.name, "resistor", kit.full_name(device.model), params, {"b": substrate}, plan)


def capacitor_parts(device):
    parts = []
    for unit in range(1, device.parallel + 1):
        name = device.name + (f"_{unit}" if device.parallel > 1 else "")
        params = {"w": device.w, "l": device.l}
        parts.append(Part(name, "capacitor", kit.full_name(device.model), params, dict(device.nets)))
    return parts


def build(sizing, substrate, members=()):
    """Parts of every device outside the arrays named in members."""
    parts = []
    for device in sizing.devices:
        if device.name in members:
            continue
        if device.kind == "mosfet":
            parts += mosfet_parts(device)
        elif device.kind == "resistor":
            parts.append(resistor_part(device, substrate))
        else:
            parts += capacitor_parts(device)
    return parts


# ------------------------------------------------------------------------------
# Pins from the drawn geometry
# ------------------------------------------------------------------------------

def _touch(a, b):
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def islands(rects):
    """Bounding boxes of groups of touching rectangles."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(_touch(rect, other) for other in group)]
        merged = [rect]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(merged)
    return [Rect(min(r.x1 for r in group), min(r.y1 for r in group),
                 max(r.x2 for r in group), max(r.y2 for r in group)) for group in groups]


def _over(islands_list, rect, what, part):
    found = [island for island in islands_list if _touch(island, rect)]
    if len(found) != 1:
        raise CuttapError(f"layout: part {part.name}: {len(found)} metal1 shapes on one {what}")
    return found[0]


def _layer(layers, names, part):
    for name in names:
        if name in layers:
            return layers[name]
    raise CuttapError(f"layout: part {part.name}: generated cell has no {' or '.join(names)}")


def mosfet_pins(part, layers):
    metal = islands(layers.get("metal1", []))
    stripes = sorted(_layer(layers, ("mvndiffc", "mvpdiffc"), part), key=lambda rect: rect.x1)
    gates = sorted(_layer(layers, ("polycont",), part), key=lambda rect: rect.x1)
    rings = _layer(layers, ("mvpsubdiffcont", "mvnsubdiffcont"), part)
    if len(stripes) != part.params["nf"] + 1 or len(gates) != part.params["nf"]:
        raise CuttapError(f"layout: part {part.name}: expected {part.params['nf']} fingers")

    pins, paint = [], []
    series = part.plan.get("series", False)
    for index, stripe in enumerate(stripes):
        island = _over(metal, stripe, "diffusion contact", part)
        if series and 0 < index < len(stripes) - 1:
            continue
        source = index == 0 if series else index % 2 == 0
        net = part.nets["s"] if source else part.nets["d"]
        pins.append(Pin(net, stripe.xc, island.y2 - PAD_LONG // 2, "m1y"))
    contacts = [_over(metal, gate, "gate contact", part) for gate in gates]
    if not series and min(abs(gate.xc - stripe.xc) for gate in gates for stripe in stripes) >= LANE_PITCH:
        pins += [Pin(part.nets["g"], gate.xc, island.yc, "m1x") for gate, island in zip(gates, contacts)]
    else:
        bar = _gate_bar(part, metal, contacts, stripes)
        paint.append(("metal1", bar))
        pins.append(Pin(part.nets["g"], bar.x2 - PAD_LONG // 2, bar.yc, "m1x"))
    left = min(rings, key=lambda rect: rect.x1)
    island = _over(metal, left, "guard ring side", part)
    pins.append(Pin(part.nets["b"], island.xc, island.y2 - PAD_LONG // 2, "m1y"))
    return pins, paint


def _gate_bar(part, metal, contacts, stripes):
    """Short gates leave no room for a lane between the stripe lanes, so a
    metal1 bar joins the gate contacts and ends right of the last stripe,
    where the gate gets one lane."""
    lane = max(stripe.xc for stripe in stripes) + LANE_PITCH + 20
    bar = Rect(min(island.x1 for island in contacts), min(island.y1 for island in contacts),
               lane + PAD_LONG // 2, max(island.y2 for island in contacts))
    near = Rect(bar.x1 - METAL1_GAP, bar.y1 - METAL1_GAP, bar.x2 + METAL1_GAP, bar.y2 + METAL1_GAP)
    for island in metal:
        if island not in contacts and _touch(island, near):
            raise CuttapError(f"layout: part {part.name}: no room for the gate bar beside {island}")
    return bar


def resistor_pins(part, layers):
    metal = islands(layers.get("metal1", []))
    heads = _layer(layers, ("xpolycontact",), part)
    columns = part.plan["columns"]
    tops = sorted((head for head in heads if head.yc > 0), key=lambda rect: rect.x1)
    bottoms = sorted((head for head in heads if head.yc < 0), key=lambda rect: rect.x1)
    if len(tops) != len(columns) or len(bottoms) != len(columns):
        raise CuttapError(f"layout: part {part.name}: expected {len(columns)} resistor columns")
    pads = {"top": [_over(metal, head, "resistor head", part) for head in tops],
            "bottom": [_over(metal, head, "resistor head", part) for head in bottoms]}

    paint = []
    for left, right, side in part.plan["joins"]:
        a, b = pads[side][left], pads[side][right]
        paint.append(("metal1", Rect(a.xc, a.y1, b.xc, a.y2)))
    pins = [Pin(net, pads[side][index].xc, pads[side][index].yc, "m1y") for index, side, net in part.plan["pins"]]
    rings = _layer(layers, ("psubdiffcont",), part)
    left = min(rings, key=lambda rect: rect.x1)
    island = _over(metal, left, "guard ring side", part)
    pins.append(Pin(part.nets["b"], island.xc, island.y2 - PAD_LONG // 2, "m1y"))
    return pins, paint


def capacitor_pins(part, layers):
    """The top plate leaves through a metal4 tongue above the bottom plate
    and drops to a metal3 pad; the bottom plate gets a metal3 tongue."""
    plates = layers.get("metal3", [])
    tops = layers.get("mimcapcontact", [])
    if not plates or not tops:
        raise CuttapError(f"layout: part {part.name}: generated cell has no plates")
    bottom = Rect(min(r.x1 for r in plates), min(r.y1 for r in plates), max(r.x2 for r in plates), max(r.y2 for r in plates))
    top = tops[0]

    pad_y = bottom.y2 + 400
    top_x = top.xc - 400
    bottom_x = top.xc + 400
    paint = [
        ("metal4", Rect(top_x - 40, top.y2 - 100, top_x + 40, pad_y + 40)),
        ("via3",   Rect(top_x - 32, pad_y - 32, top_x + 32, pad_y + 32)),
        ("metal3", Rect(top_x - 55, pad_y - 55, top_x + 55, pad_y + 55)),
        ("metal3", Rect(bottom_x - 40, bottom.y2 - 100, bottom_x + 40, pad_y + 40)),
    ]
    pins = [Pin(part.nets["top"], top_x, pad_y, "m3"), Pin(part.nets["bottom"], bottom_x, pad_y, "m3")]
    return pins, paint


def attach(part, cell, layers):
    part.cell = cell
    if part.kind == "mosfet":
        part.pins, part.paint = mosfet_pins(part, layers)
    elif part.kind == "resistor":
        part.pins, part.paint = resistor_pins(part, layers)
    else:
        part.pins, part.paint = capacitor_pins(part, layers)
    part.box = bounds(layers)
    for layer, rect in part.paint:
        part.box = Rect(min(part.box.x1, rect.x1), min(part.box.y1, rect.y1),
                        max(part.box.x2, rect.x2), max(part.box.y2, rect.y2))
