# ==============================================================================
# tile.py          layout of a sized cell from its sizing file
# ==============================================================================

import re
import shutil
from pathlib import Path

from cuttap import kit, netlist
from cuttap.errors import CuttapError
from cuttap.layout import magfile, magic, parts as partlib, route

# Row widths tried, in um
ROW_WIDTHS_UM = range(200, 801, 20)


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
    parts = partlib.build(sizing, substrate)
    script = folder / "generate.tcl"
    script.write_text(magic.generate_script(parts, folder))
    log(f"cuttap: drawing {len(parts)} parts in Magic")
    magic.run(script, folder, sizing.kit, "generate.log")

    for part in parts:
        cell = magic.cell_name(part)
        path = folder / f"{cell}.mag"
        if not path.is_file():
            raise CuttapError(f"magic: part {part.name} was not drawn, see {folder / 'generate.log'}")
        partlib.attach(part, cell, magfile.read(path))

    # placement and routing
    widths = [int(round(width / magfile.UNIT_UM)) for width in row_widths_um]
    layout = route.smallest(parts, sizing.pins, widths)
    script = folder / f"{sizing.cell}.tcl"
    script.write_text(magic.top_script(sizing.cell, layout, folder, gds, lef, sizing.inputs))
    width = layout.box.x2 * magfile.UNIT_UM
    height = layout.box.y2 * magfile.UNIT_UM
    log(f"cuttap: {len(layout.placed)} parts in {len(layout.channels)} rows, {width:.1f} x {height:.1f} um")
    output = magic.run(script, folder, sizing.kit, f"{sizing.cell}.log")

    found = re.search(r"cuttap: drc count (\d+)", output)
    if not found:
        raise CuttapError(f"magic: no rule count in {folder / (sizing.cell + '.log')}")
    if not gds.is_file():
        raise CuttapError(f"magic: no GDS written at {gds}")
    log(f"cuttap: Magic counts {found[1]} rule errors in {sizing.cell}")
    return {"gds": gds, "lef": lef, "drc": int(found[1]), "width_um": width, "height_um": height}
