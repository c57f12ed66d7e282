# ==============================================================================
# netlist.py          SPICE writer for sized cells
# ==============================================================================

from pathlib import Path

from cuttap import arrays, kit


def _number(value):
    return f"{value:g}"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Width of a source or drain stripe that the kit's generator draws, in um
STRIPE = 0.29

# Fingers in one drawn device at most, and stages of a series column drawn
# as one device outside an array
MAX_FINGERS = 16
MAX_STAGES  = 4


def chunks(count, most=MAX_FINGERS):
    """Finger counts of the drawn devices that share one array."""
    pieces = -(-count // most)
    base, extra = divmod(count, pieces)
    return [base + (1 if index < extra else 0) for index in range(pieces)]


def junctions(w, fingers, finger):
    """Drain and source area and perimeter of one finger of a drawn device.
    Stripes alternate source and drain from the left end, and an inner stripe
    is shared by the two fingers beside it."""
    def share(stripe):
        if stripe in (0, fingers):
            return STRIPE * w, 2 * (w + STRIPE)
        return STRIPE * w / 2, w + STRIPE

    left, right = finger - 1, finger
    source, drain = (left, right) if left % 2 == 0 else (right, left)
    (drain_area, drain_perimeter), (source_area, source_perimeter) = share(drain), share(source)
    return {"ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter}


def stage_places(series, whole=False):
    """(stages of its drawn device, stage number in it) of each stage of a
    column. A column outside an array is cut into devices of MAX_STAGES."""
    places = []
    for stages in ([series] if whole else chunks(series, MAX_STAGES)):
        places += [(stages, stage) for stage in range(1, stages + 1)]
    return places


def series_junctions(w, fingers, finger):
    """Junctions of one stage of a series column drawn as one device, whose
    stripes run from the source at the left end to the drain at the right."""
    def share(stripe):
        if stripe in (0, fingers):
            return STRIPE * w, 2 * (w + STRIPE)
        return STRIPE * w / 2, w + STRIPE

    (source_area, source_perimeter), (drain_area, drain_perimeter) = share(finger - 1), share(finger)
    return {"ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter}


def finger_places(count):
    """(fingers of its drawn device, finger number) of each column."""
    places = []
    for fingers in chunks(count):
        places += [(fingers, finger) for finger in range(1, fingers + 1)]
    return places


def _size(w, l, geometry):
    return f"w={_number(w)} l={_number(l)} " + " ".join(
        f"{key}={_number(round(value, 6))}" for key, value in geometry.items())


def mosfet_lines(device, plan=None):
    """Each column is a series stack, drawn as one device whose fingers are
    its stages, so each column has inner nodes of its own. Single devices
    share multi-finger parts of at most MAX_FINGERS, and array units share
    the fingers of their slot. Each finger carries the junctions that the
    layout draws for it."""
    lines, model = [], kit.full_name(device.model)
    nets = device.nets
    if plan is not None and plan.scheme == "grid":
        fingers = plan.fingers[device.name]
        places = [(fingers, index % fingers + 1) for index in range(device.parallel)]
    else:
        places = finger_places(device.parallel)
    stem = device.name.lower()
    stages = stage_places(device.series, whole=plan is not None)
    for column in range(1, device.parallel + 1):
        for stage in range(1, device.series + 1):
            if device.series > 1:
                geometry = series_junctions(device.w, *stages[stage - 1])
                inner = f"{stem}_{column}" if device.parallel > 1 else stem
            else:
                geometry = junctions(device.w, *places[column - 1])
                inner = stem
            source = nets["s"] if stage == 1 else f"{inner}_s{stage - 1}"
            drain = nets["d"] if stage == device.series else f"{inner}_s{stage}"
            suffix = ""
            if device.parallel > 1:
                suffix += f"_{column}"
            if device.series > 1:
                suffix += f"_s{stage}"
            lines.append(f"X{device.name}{suffix} {drain} {nets['g']} {source} {nets['b']} {model} "
                         + _size(device.w, device.l, geometry))
    return lines


def dummy_lines(plan):
    """Dummies of an array, every terminal on the ring net. A grid dummy is
    one finger; a stack dummy is a whole column, whose inner nodes are tied
    to the ring net too."""
    unit, rail = plan.dummy, plan.ring
    model = kit.full_name(unit.model)
    lines = []
    for index in range(1, plan.dummies() + 1):
        name = f"Xdummy_{plan.name}_{index}"
        if plan.scheme == "grid":
            size = _size(unit.w, unit.l, junctions(unit.w, 1, 1))
            lines.append(f"{name} {rail} {rail} {rail} {rail} {model} {size}")
            continue
        for stage in range(1, unit.series + 1):
            size = _size(unit.w, unit.l, series_junctions(unit.w, unit.series, stage))
            lines.append(f"{name}_s{stage} {rail} {rail} {rail} {rail} {model} {size}")
    return lines


def resistor_nodes(device):
    """Node names of one string, from the bottom end (height 0) to the top."""
    names = {0: device.nets["bottom"], device.series: device.nets["top"]}
    names |= {height: net for net, height in device.taps.items()}
    return [names.get(height, f"{device.name.lower()}_{height}") for height in range(device.series + 1)]


def resistor_lines(device, substrate):
    lines, model = [], kit.full_name(device.model)
    size = f"l={_number(device.l)}"
    for string in range(1, device.parallel + 1):
        nodes = resistor_nodes(device)
        if device.parallel > 1:
            nodes = [node if index in (0, device.series) else f"{node}_{string}" for index, node in enumerate(nodes)]
        for height in range(device.series, 0, -1):
            suffix = f"_{string}_{height}" if device.parallel > 1 else f"_{height}"
            lines.append(f"X{device.name}{suffix} {nodes[height]} {nodes[height - 1]} {substrate} {model} {size}")
    for dummy in range(1, 2 * device.dummies + 1):
        lines.append(f"X{device.name}_dummy{dummy} {substrate} {substrate} {substrate} {model} {size}")
    return lines


def capacitor_lines(device):
    model = kit.full_name(device.model)
    size = f"w={_number(device.w)} l={_number(device.l)}"
    lines = []
    for unit in range(1, device.parallel + 1):
        suffix = f"_{unit}" if device.parallel > 1 else ""
        lines.append(f"X{device.name}{suffix} {device.nets['top']} {device.nets['bottom']} {model} {size}")
    return lines


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def substrate_net(sizing):
    for device in sizing.devices:
        if device.kind == "mosfet" and device.model.startswith("nfet"):
            return device.nets["b"]
    return "vss"


def cell_text(sizing, source="sizing file"):
    substrate = substrate_net(sizing)
    lines = [
        "* " + "=" * 78,
        f"* {sizing.cell}.spice          schematic netlist of {sizing.cell}",
        "* " + "=" * 78,
        f"* Generated by cuttap/netlist.py (cuttap netlist) from {source}. Edit the sizing file, not this one.",
        "",
        f".subckt {sizing.cell} {' '.join(sizing.pins)}",
    ]
    plans = arrays.plans(sizing)
    for device in sizing.devices:
        lines.append(f"* {device.name}")
        if device.kind == "mosfet":
            lines += mosfet_lines(device, next((plan for plan in plans if device.name in plan.devices), None))
        elif device.kind == "resistor":
            lines += resistor_lines(device, substrate)
        else:
            lines += capacitor_lines(device)
    for plan in plans:
        lines.append(f"* dummies of {plan.name}")
        lines += dummy_lines(plan)
    lines += [f".ends {sizing.cell}", ""]
    return "\n".join(lines)


def write(sizing, path, source=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_text(sizing, source or str(sizing.path)))
    return path
