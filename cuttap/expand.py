# ==============================================================================
# expand.py          instances, inner nodes and junctions of sized devices
# ==============================================================================
# A sized device stands for many drawn ones: a mosfet for its columns, each
# a series stack of stages, and a resistor for its strings of units. The
# netlister and the tile compiler both take their instance names, inner
# nodes and junction areas from here, so the two views name them alike.

# ------------------------------------------------------------------------------
# Drawn pieces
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


def finger_places(count):
    """(fingers of its drawn device, finger number) of each column."""
    places = []
    for fingers in chunks(count):
        places += [(fingers, finger) for finger in range(1, fingers + 1)]
    return places


def stage_places(series, whole=False):
    """(stages of its drawn device, stage number in it) of each stage of a
    column. A column outside an array is cut into devices of MAX_STAGES."""
    places = []
    for stages in ([series] if whole else chunks(series, MAX_STAGES)):
        places += [(stages, stage) for stage in range(1, stages + 1)]
    return places


# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

def _stripe(w, fingers, stripe):
    """Area and perimeter of one stripe: an end stripe is whole, an inner
    one is shared by the two fingers beside it."""
    if stripe in (0, fingers):
        return STRIPE * w, 2 * (w + STRIPE)
    return STRIPE * w / 2, w + STRIPE


def junctions(w, fingers, finger):
    """Drain and source area and perimeter of one finger of a drawn device.
    Stripes alternate source and drain from the left end."""
    left, right = finger - 1, finger
    source, drain = (left, right) if left % 2 == 0 else (right, left)
    (drain_area, drain_perimeter), (source_area, source_perimeter) = _stripe(w, fingers, drain), _stripe(w, fingers, source)
    return {"ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter}


def series_junctions(w, fingers, finger):
    """Junctions of one stage of a series column drawn as one device, whose
    stripes run from the source at the left end to the drain at the right."""
    (source_area, source_perimeter), (drain_area, drain_perimeter) = _stripe(w, fingers, finger - 1), _stripe(w, fingers, finger)
    return {"ad": drain_area, "as": source_area, "pd": drain_perimeter, "ps": source_perimeter}


# ------------------------------------------------------------------------------
# Mosfet columns
# ------------------------------------------------------------------------------

def column_stem(device, column):
    """Stem of the inner nodes of one column: the device's name in lower
    case, with the column's number where there are several."""
    return device.name.lower() + (f"_{column}" if device.parallel > 1 else "")


def instance_suffix(device, column, stage):
    """Suffix of one stage of one column after the device's name."""
    suffix = f"_{column}" if device.parallel > 1 else ""
    if device.series > 1:
        suffix += f"_s{stage}"
    return suffix


def stage_nets(device, column, stage):
    """(source, drain) of one stage: the device's own nets at the ends of
    the column, and the column's inner nodes between stages."""
    stem = column_stem(device, column) if device.series > 1 else device.name.lower()
    source = device.nets["s"] if stage == 1 else f"{stem}_s{stage - 1}"
    drain = device.nets["d"] if stage == device.series else f"{stem}_s{stage}"
    return source, drain


# ------------------------------------------------------------------------------
# Resistor strings
# ------------------------------------------------------------------------------

def resistor_nodes(device):
    """Node names of one string, from the bottom end (height 0) to the top."""
    names = {0: device.nets["bottom"], device.series: device.nets["top"]}
    names |= {height: net for net, height in device.taps.items()}
    return [names.get(height, f"{device.name.lower()}_{height}") for height in range(device.series + 1)]


def string_nodes(device, string):
    """Nodes of one string of a resistor, bottom to top. The ends and the
    taps are shared by every string; the inner nodes of a second string and
    on take its number."""
    nodes = resistor_nodes(device)
    if device.parallel == 1:
        return nodes
    shared = {0, device.series, *device.taps.values()}
    return [node if index in shared else f"{node}_{string}" for index, node in enumerate(nodes)]


def unit_suffix(device, string, height):
    """Suffix of one unit of one string after the resistor's name."""
    return f"_{string}_{height}" if device.parallel > 1 else f"_{height}"
