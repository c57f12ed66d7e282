# ==============================================================================
# gds_edit.py          damaged copies of a GDS for the layout check
# ==============================================================================
# Runs under KLayout's Python: $PYTHON_EXE tests/gds_edit.py IN OUT OPERATION ARGS

import sys

import klayout.db as db

TAP     = (65, 44)
POLYRES = (66, 13)
MCON    = (67, 44)
NOTCH   = 1.0       # um


def instances(top, name):
    found = [instance for instance in top.each_inst() if instance.cell.name == name]
    if not found:
        sys.exit(f"gds_edit: no instance of {name}")
    return sorted(found, key=lambda instance: (instance.bbox().center().y, instance.bbox().center().x))


def ring(layout, top, name):
    """Top-cell tap shapes of the ring around the first instance of name,
    and the ring's merged polygon."""
    box = instances(top, name)[0].bbox()
    tap = db.Region(top.shapes(layout.layer(*TAP))).merged()
    around = [polygon for polygon in tap.each() if polygon.holes() and polygon.bbox().contains(box.center())]
    if not around:
        sys.exit(f"gds_edit: no ring around {name}")
    polygon = around[0]
    shapes = [shape for shape in top.shapes(layout.layer(*TAP)).each()
              if db.Region(shape.polygon).interacting(db.Region(polygon)).count()]
    return shapes, polygon, box


def unring(layout, top, name):
    shapes, _, _ = ring(layout, top, name)
    for shape in shapes:
        top.shapes(layout.layer(*TAP)).erase(shape)


def notch(layout, top, name):
    """Cuts a gap through the left side of the ring, beside the lowest instance."""
    shapes, polygon, box = ring(layout, top, name)
    half = int(round(NOTCH / layout.dbu / 2))
    y = box.center().y
    cut = db.Region(db.Box(polygon.bbox().left - half, y - half, box.left, y + half))
    kept = db.Region([shape.polygon for shape in shapes]) - cut
    for shape in shapes:
        top.shapes(layout.layer(*TAP)).erase(shape)
    top.shapes(layout.layer(*TAP)).insert(kept)


def untie(layout, top, name):
    """Removes the li to metal1 contacts on the ring."""
    _, polygon, _ = ring(layout, top, name)
    area = db.Region(polygon)
    mcon = top.shapes(layout.layer(*MCON))
    for shape in [shape for shape in mcon.each() if db.Region(shape.polygon).inside(area).count()]:
        mcon.erase(shape)


def drop(layout, top, name):
    top.erase(instances(top, name)[0])


def move(layout, top, name, dx, dy):
    for instance in instances(top, name):
        instance.dcplx_trans = db.DCplxTrans(float(dx), float(dy)) * instance.dcplx_trans


def swap(layout, top, name, other):
    """Swaps the lowest instance of name with the nearest instance of other."""
    first = instances(top, name)[0]
    centre = first.bbox().center()
    second = min(instances(top, other), key=lambda instance: instance.bbox().center().distance(centre))
    first.dcplx_trans, second.dcplx_trans = second.dcplx_trans, first.dcplx_trans


def strip(layout, top, name):
    """Removes every li to metal1 contact of cell name."""
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"gds_edit: no cell {name}")
    cell.shapes(layout.layer(*MCON)).clear()


def unhook(layout, top, name):
    """Removes the li to metal1 contacts of the leftmost resistor column."""
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"gds_edit: no cell {name}")
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    left = min((polygon.bbox() for polygon in bodies.each()), key=lambda box: box.left)
    margin = int(round(0.1 / layout.dbu))
    mcon = cell.shapes(layout.layer(*MCON))
    doomed = [shape for shape in mcon.each() if left.left - margin <= shape.bbox().center().x <= left.right + margin]
    if not doomed:
        sys.exit(f"gds_edit: no contacts over the left column of {name}")
    for shape in doomed:
        mcon.erase(shape)


OPERATIONS = {"unring": unring, "notch": notch, "untie": untie, "drop": drop, "move": move,
              "swap": swap, "strip": strip, "unhook": unhook}


def main(argv):
    if len(argv) < 4 or argv[2] not in OPERATIONS:
        sys.exit(f"usage: gds_edit.py IN OUT {{{','.join(OPERATIONS)}}} ARGS")
    source, target, operation, *arguments = argv
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    OPERATIONS[operation](layout, top, *arguments)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
