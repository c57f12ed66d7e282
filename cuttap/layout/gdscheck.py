# ==============================================================================
# gdscheck.py          rings, dummies and centroids read from the GDS
# ==============================================================================
# Runs under KLayout's Python ($PYTHON_EXE), which the rest of cuttap never needs.

import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db

from cuttap import arrays, netlist, sizing
from cuttap.errors import CuttapError
from cuttap.layout import magic, parts
from cuttap.layout.array import dummy_cell, unit_cell

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
}
LABELS = ((71, 5), (71, 16))

GDS_HEADER     = b"\x00\x06\x00\x02"
CENTROID_LIMIT = 0.1        # pitches
ROW_TOLERANCE  = 0.25       # of the smallest instance height or width


@dataclass
class Placed:
    cell:  str
    box:   db.Box
    trans: db.ICplxTrans

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


@dataclass
class Report:
    lines:    list = field(default_factory=list)
    findings: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CuttapError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CuttapError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CuttapError(f"{path}: can't be read ({error})")
    if not layout.has_cell(cell):
        raise CuttapError(f"{path}: no cell {cell}")
    return layout, layout.cell(cell)


def placements(top):
    found = []
    for instance in top.each_inst():
        local = instance.cell.bbox()
        transforms = [instance.cplx_trans]
        if instance.is_regular_array():
            transforms = [db.ICplxTrans(db.Trans(instance.a * i + instance.b * j)) * instance.cplx_trans
                          for i in range(instance.na) for j in range(instance.nb)]
        found += [Placed(instance.cell.name, local.transformed(trans), trans) for trans in transforms]
    return found


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def spans(boxes):
    """Boxes grouped by overlap of their x ranges, left to right."""
    groups = []
    for box in sorted(boxes, key=lambda box: box.left):
        if groups and box.left <= max(item.right for item in groups[-1]):
            groups[-1].append(box)
        else:
            groups.append([box])
    return groups


def contacts(layout, cell):
    """Probe points, in the cell's own frame, of each gate and of each
    source/drain stripe from left to right."""
    licon = region(layout, cell, "licon")
    diff = region(layout, cell, "diff")
    poly = region(layout, cell, "poly")
    on_diff = [polygon.bbox() for polygon in licon.interacting(diff).each()]
    on_poly = licon.interacting(poly).not_interacting(diff)
    gates = [next(on_poly.interacting(db.Region(island)).each()).bbox().center()
             for island in poly.merged().interacting(on_poly).each()]
    stripes = [group[0].center() for group in spans(on_diff)]
    return gates, stripes


def columns(layout, cell):
    """Probe points of the bottom and top head of each resistor column,
    left to right."""
    bodies = sorted((polygon.bbox() for polygon in region(layout, cell, "polyres").merged().each()),
                    key=lambda box: box.left)
    heads = region(layout, cell, "poly") - region(layout, cell, "polyres")
    licon = region(layout, cell, "licon").interacting(heads)
    found = []
    for body in bodies:
        ends = {}
        for polygon in licon.each():
            box = polygon.bbox()
            if body.left <= box.center().x <= body.right:
                side = "bottom" if box.center().y < body.center().y else "top"
                ends.setdefault(side, box.center())
        found.append(ends)
    return found


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

class Nets:
    """Nets of the flattened cell, named by the labels on metal4."""

    def __init__(self, layout, top):
        # child cells are kept for their own geometry
        top.flatten(False)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        layer = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
        derived = {
            "ptap": (layer["tap"] & layer["psdm"]) - layer["nwell"],
            "ntap": layer["tap"] & layer["nsdm"] & layer["nwell"],
            "sd":   layer["diff"] - layer["poly"],
            "wire": layer["poly"] - layer["polyres"],
            # via3 on capm lands on the top plate, not on the bottom plate
            "via3cap": layer["via3"] & layer["capm"],
            "via3met": layer["via3"] - layer["capm"],
        }
        for name, item in derived.items():
            self.l2n.register(item, name)
        layer.update(derived)
        self.licon = layer["licon"]
        self.met4 = layer["met4"]

        chain = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3met", "met4"]
        for name in ["ptap", "ntap", "sd", "wire", "licon", "capm", "via3cap", *chain]:
            self.l2n.connect(layer[name])
        for name in ("ptap", "ntap", "sd", "wire", "li"):
            self.l2n.connect(layer["licon"], layer[name])
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(layer[lower], layer[upper])
        self.l2n.connect(layer["capm"], layer["via3cap"])
        self.l2n.connect(layer["via3cap"], layer["met4"])
        self.l2n.extract_netlist()

        self.rails = {}
        for spec in LABELS:
            for shape in top.shapes(layout.layer(*spec)).each(db.Shapes.STexts):
                net = self.l2n.probe_net(self.met4, shape.text_pos)
                if net is not None:
                    self.rails.setdefault(shape.text_string, set()).add(net.cluster_id)

    def at(self, point):
        net = self.l2n.probe_net(self.licon, point)
        return None if net is None else net.cluster_id

    def on(self, point, rail):
        net = self.at(point)
        return net is not None and net in self.rails.get(rail, ())

    def name(self, point):
        net = self.at(point)
        names = sorted(name for name, ids in self.rails.items() if net in ids)
        return ", ".join(names) if names else "no labelled net"


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def um(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def lines_of(placed, scheme):
    """Rows of a grid bottom to top, each left to right, or the strip
    columns of a stack left to right, each bottom to top."""
    if scheme == "stack":
        width = min(item.box.width() for item in placed) * ROW_TOLERANCE
        columns = []
        for item in sorted(placed, key=lambda item: (item.x, item.y, item.cell)):
            if columns and item.x - columns[-1][0].x <= width:
                columns[-1].append(item)
            else:
                columns.append([item])
        return [sorted(column, key=lambda item: (item.y, item.cell)) for column in columns]
    height = min(item.box.height() for item in placed) * ROW_TOLERANCE
    rows = []
    for item in sorted(placed, key=lambda item: (item.y, item.x, item.cell)):
        if rows and item.y - rows[-1][0].y <= height:
            rows[-1].append(item)
        else:
            rows.append([item])
    return [sorted(row, key=lambda item: (item.x, item.cell)) for row in rows]


def ring_of(polygons, boxes):
    """The tap polygon with the most boxes in its holes, and the count left out."""
    best, left_out = None, len(boxes)
    for polygon in polygons:
        if not polygon.holes():
            continue
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
        outside = sum(1 for box in boxes if not any((db.Region(box) - hole).is_empty() for hole in holes))
        if outside < left_out:
            best, left_out = polygon, outside
    return best, left_out


def check_ring(plan, placed, taps, licon, nets, report):
    kind = "P+" if "nfet" in plan.dummy.model else "N+"
    polygon, left_out = ring_of(taps[kind], [item.box for item in placed])
    if left_out:
        span = db.Box()
        for item in placed:
            span += item.box
        if polygon is not None:
            where = f"{left_out} of {len(placed)} instances outside its holes"
        elif any(span.inside(other.bbox()) for other in taps[kind]):
            where = "the tap around the units is open"
        else:
            where = "no tap around the units"
        report.findings.append(f"{plan.name}: no closed {kind} ring ({where})")
        return f"no closed {kind} ring"
    ties = licon.inside(db.Region(polygon))
    if ties.is_empty():
        report.findings.append(f"{plan.name}: ring is not tied to {plan.ring} (no contact on the ring)")
        return f"{kind} ring untied"
    point = next(ties.each()).bbox().center()
    if not nets.on(point, plan.ring):
        report.findings.append(f"{plan.name}: ring is not tied to {plan.ring} (it is on {nets.name(point)})")
        return f"{kind} ring untied"
    return f"{kind} ring on {plan.ring}"


def line_name(index, lines, column):
    if not column:
        return f"row {index}"
    return "column" if len(lines) == 1 else f"column {index}"


def check_ends(plan, lines, column, dummy, report):
    ends = ("bottom", "top") if column else ("left", "right")
    for index, line in enumerate(lines, 1):
        for end, item in zip(ends, (line[0], line[-1])):
            if item.cell != dummy:
                report.findings.append(f"{plan.name}: {line_name(index, lines, column)} has no dummy at its {end} end")


def place_name(index, position, lines, column):
    line = lines[index - 1]
    if column:
        where = "bottom" if position == 0 else "top" if position == len(line) - 1 else f"strip {position + 1}"
        return where if len(lines) == 1 else f"column {index} {where}"
    end = "left" if position == 0 else "right" if position == len(line) - 1 else f"column {position + 1}"
    return f"row {index} {end}"


def check_dummies(plan, rows, column, dummy, layout, nets, report):
    gates, stripes = contacts(layout, layout.cell(dummy)) if layout.has_cell(dummy) else ([], [])
    probes = [(f"gate {index}" if len(gates) > 1 else "gate", gate) for index, gate in enumerate(gates, 1)]
    probes += [("left stripe", stripes[0]), ("right stripe", stripes[-1])] if len(stripes) > 1 else []
    found = [(index, position, item) for index, row in enumerate(rows, 1)
             for position, item in enumerate(row) if item.cell == dummy]
    if found and (not gates or len(stripes) < 2):
        report.findings.append(f"{plan.name}: dummy cell {dummy} has no gate or stripe contacts")
        return f"{len(found)} dummies unread"

    off = 0
    for index, position, item in found:
        where = place_name(index, position, rows, column)
        wrong = [(what, item.trans * point) for what, point in probes if not nets.on(item.trans * point, plan.ring)]
        for what, point in wrong:
            report.findings.append(f"{plan.name}: dummy at {where} has its {what} off {plan.ring} (on {nets.name(point)})")
        off += bool(wrong)
    return f"{len(found)} dummies on {plan.ring}" if not off else f"{len(found)} dummies, {off} off {plan.ring}"


def mean(values):
    return sum(values) / len(values)


def spacing(values):
    values = sorted(values)
    return (values[-1] - values[0]) / (len(values) - 1)


def check_centroids(plan, rows, column, cells, layout, report):
    units = [[item for item in row if item.cell in cells.values()] for row in rows]
    every = [item for row in units for item in row]
    width = mean([item.box.width() for item in every])
    height = mean([item.box.height() for item in every])
    if column:
        tall = [spacing([item.y for item in line]) for line in units if len(line) > 1]
        lefts = [mean([item.x for item in line]) for line in units if line]
        pitch_x = spacing(lefts) if len(lefts) > 1 else width
        pitch_y = mean(tall) if tall else height
    else:
        wide = [spacing([item.x for item in row]) for row in units if len(row) > 1]
        heights = [mean([item.y for item in row]) for row in units if row]
        pitch_x = mean(wide) if wide else width
        pitch_y = spacing(heights) if len(heights) > 1 else height
    # units stacked on one spot give no spacing
    pitch_x, pitch_y = pitch_x or width, pitch_y or height

    centres = {}
    for name, cell in cells.items():
        mine = [item for item in every if item.cell == cell]
        centres[name] = db.DPoint(mean([item.x for item in mine]), mean([item.y for item in mine]))

    judged = plan.pattern == "centroid"
    worst = None
    for first, second in combinations(centres, 2):
        dx = (centres[second].x - centres[first].x) / pitch_x
        dy = (centres[second].y - centres[first].y) / pitch_y
        if worst is None or max(abs(dx), abs(dy)) > max(abs(worst[2]), abs(worst[3])):
            worst = (first, second, dx, dy)
        if judged and max(abs(dx), abs(dy)) > CENTROID_LIMIT:
            report.findings.append(f"{plan.name}: centroids of {first} {um(layout, centres[first])} um and {second} "
                                   f"{um(layout, centres[second])} um are {dx:+.2f} x {dy:+.2f} pitch apart")
    first, second, dx, dy = worst
    listed = " ".join(f"{name} {um(layout, centre)}" for name, centre in centres.items())
    note = "" if judged else " (not judged)"
    return (f"pitch {pitch_x * layout.dbu:.3f} x {pitch_y * layout.dbu:.3f} um, centroids {listed} um, "
            f"largest offset {first}-{second} {dx:+.2f} x {dy:+.2f} pitch{note}")


def check_array(plan, cell, placed, taps, licon, layout, nets, report):
    cells = {name: unit_cell(cell, name) for name in plan.devices}
    dummy = dummy_cell(cell, plan)
    missing = [name for name, unit in cells.items() if not any(item.cell == unit for item in placed)]
    if missing:
        report.findings.append(f"{plan.name}: no instance of {', '.join(cells[name] for name in missing)}")
        report.lines.append(f"{plan.name}: units missing")
        return
    mine = [item for item in placed if item.cell in cells.values() or item.cell == dummy]
    column = plan.scheme == "stack"
    rows = lines_of(mine, plan.scheme)
    if column:
        shape = f"column of {len(rows[0])}" if len(rows) == 1 else f"{len(rows)} columns of {max(len(line) for line in rows)}"
    else:
        shape = f"{len(rows)} row{'s' if len(rows) > 1 else ''} of {max(len(row) for row in rows)}"
    ring = check_ring(plan, mine, taps, licon, nets, report)
    check_ends(plan, rows, column, dummy, report)
    dummies = check_dummies(plan, rows, column, dummy, layout, nets, report)
    centroids = check_centroids(plan, rows, column, cells, layout, report)
    report.lines.append(f"{plan.name}: {shape}, {ring}, {dummies}, {centroids}")


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

def check_resistor(device, substrate, placed, layout, nets, report):
    cell = magic.cell_name(parts.resistor_part(device, substrate))
    mine = [item for item in placed if item.cell == cell]
    if not mine:
        report.findings.append(f"{device.name}: no instance of {cell}")
        report.lines.append(f"{device.name}: cell missing")
        return
    heads = columns(layout, layout.cell(cell))
    if len(heads) < 2 or any(set(ends) != {"bottom", "top"} for ends in (heads[0], heads[-1])):
        report.findings.append(f"{device.name}: {cell} has no contacted end columns")
        report.lines.append(f"{device.name}: end columns unread")
        return
    off = 0
    for item in mine:
        for side, ends in (("left", heads[0]), ("right", heads[-1])):
            for end, point in sorted(ends.items()):
                if not nets.on(item.trans * point, substrate):
                    off += 1
                    report.findings.append(f"{device.name}: {end} head of the {side} dummy column is off {substrate} "
                                           f"(on {nets.name(item.trans * point)})")
    state = f"end columns on {substrate}" if not off else f"{off} end heads off {substrate}"
    report.lines.append(f"{device.name}: {len(heads)} columns, {state}")


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(sizing_path, gds_path):
    cell = sizing.read(sizing_path)
    plans = arrays.plans(cell)
    substrate = netlist.substrate_net(cell)
    resistors = [device for device in cell.devices if device.kind == "resistor" and device.dummies >= 1]
    if not plans and not resistors:
        raise CuttapError(f"{sizing_path}: no arrays and no resistor dummies to check")
    layout, top = load(gds_path, cell.cell)

    # geometry before flattening
    placed = placements(top)
    tap, psdm, nsdm, nwell = (region(layout, top, name) for name in ("tap", "psdm", "nsdm", "nwell"))
    taps = {"P+": ((tap & psdm) - nwell).merged(), "N+": (tap & nsdm & nwell).merged()}
    taps = {kind: list(item.each()) for kind, item in taps.items()}
    licon = region(layout, top, "licon")

    nets = Nets(layout, top)
    report = Report()
    for plan in plans:
        check_array(plan, cell.cell, placed, taps, licon, layout, nets, report)
    for device in resistors:
        check_resistor(device, substrate, placed, layout, nets, report)
    return report


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m cuttap.layout.gdscheck SIZING GDS", file=sys.stderr)
        return 2
    try:
        report = check(*argv)
    except CuttapError as error:
        print(f"layout check: error: {error}", file=sys.stderr)
        return 2
    for line in report.lines:
        print(line)
    for finding in report.findings:
        print(f"finding: {finding}")
    if report.findings:
        count = len(report.findings)
        print(f"layout check: FAIL ({count} finding{'s' if count > 1 else ''})")
        return 1
    print("layout check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
