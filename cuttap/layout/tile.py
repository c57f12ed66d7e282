# ==============================================================================
# tile.py          layout of a sized cell from its sizing file
# ==============================================================================

import re
import shutil
from pathlib import Path

from cuttap import arrays, kit, netlist
from cuttap.errors import CuttapError
from cuttap.layout import array, magfile, magic, parts as partlib, route

# Row widths tried, in um
ROW_WIDTHS_UM = range(200, 801, 2)


def build(sizing, build_root="build", row_widths_um=ROW_WIDTHS_UM, log=print):
    # The kit first, so that a missing PDK_ROOT stops before any run.
    kit.magic_rc(sizing.kit)
    build_root = Path(build_root)
    # Magic loads a cell of the same name from the folder before it draws,
    # so an old top cell would stay under the new one. Start empty.
    folder = (build_root / "layout" / sizing.cell).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    gds = (build_root / "gds" / f"{sizing.cell}.gds").resolve()
    lef = (build_root / "lef" / f"{sizing.cell}.lef").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)

    # device cells
    substrate = netlist.substrate_net(sizing)
    plans = arrays.plans(sizing)
    members = {name for plan in plans for name in plan.devices}
    parts = [array.array_part(plan, sizing.cell) for plan in plans] + partlib.build(sizing, substrate, members)
    script = folder / "generate.tcl"
    script.write_text(magic.generate_script(parts, folder))
    log(f"cuttap: drawing {len(parts)} parts in Magic")
    magic.run(script, folder, sizing.kit, "generate.log")

    def read_cell(cell):
        path = folder / f"{cell}.mag"
        if not path.is_file():
            raise CuttapError(f"magic: cell {cell} was not drawn, see {folder / 'generate.log'}")
        return magfile.read(path)

    for part in parts:
        if part.kind == "array":
            array.attach(part, read_cell, shields(plans))
        else:
            cell = magic.cell_name(part)
            partlib.attach(part, cell, read_cell(cell))
    parts = array.carry(parts, read_cell)

    # placement and routing
    widths = [int(round(width / magfile.UNIT_UM)) for width in row_widths_um]
    layout = route.smallest(parts, sizing.pins, widths, shields(plans))
    script = folder / f"{sizing.cell}.tcl"
    script.write_text(magic.top_script(sizing.cell, layout, folder, gds, lef, sizing.inputs))
    width = layout.box.x2 * magfile.UNIT_UM
    height = layout.box.y2 * magfile.UNIT_UM
    log(f"cuttap: {len(layout.placed)} parts in {len(layout.channels)} rows, {width:.1f} x {height:.1f} um")
    groups = area_by_group(layout, width * height)
    log("cuttap: area in um2 " + ", ".join(f"{name} {value:.0f}" for name, value in groups.items()))
    output = magic.run(script, folder, sizing.kit, f"{sizing.cell}.log")

    found = re.search(r"cuttap: drc count (\d+)", output)
    if not found:
        raise CuttapError(f"magic: no rule count in {folder / (sizing.cell + '.log')}")
    if not gds.is_file():
        raise CuttapError(f"magic: no GDS written at {gds}")
    log(f"cuttap: Magic counts {found[1]} rule errors in {sizing.cell}")
    return {"gds": gds, "lef": lef, "drc": int(found[1]), "width_um": width, "height_um": height, "groups": groups}


def shields(plans):
    """The gates of the PMOS arrays, mirrors and cascodes, sit high above
    the supply, and every femtofarad from them to ground costs supply
    rejection, so each runs between tracks of the array's ring net."""
    return {device.nets["g"]: plan.ring for plan in plans if "pfet" in plan.dummy.model
            for device in plan.devices.values() if device.nets["g"] != plan.ring}


def area_by_group(layout, total):
    """Boxes of the placed parts by group; the rest of the cell is routing
    and spacing. Capacitors that ride on arrays take no area of their own."""
    square = magfile.UNIT_UM ** 2
    groups = {"PMOS": 0.0, "NMOS": 0.0, "resistors": 0.0, "MIM": 0.0}
    riding = 0.0
    for item in layout.placed:
        part = item.part
        area = part.width * part.height * square
        if part.kind == "capacitor":
            groups["MIM"] += area
        elif part.kind == "resistor":
            groups["resistors"] += area
        else:
            groups["NMOS" if "nfet" in part.generator else "PMOS"] += area
        riding += sum((plate.x2 - plate.x1) * (plate.y2 - plate.y1) * square for plate in part.plan.get("plates", []))
    groups["routing and spacing"] = total - sum(groups.values())
    groups["MIM over arrays"] = riding
    return groups
