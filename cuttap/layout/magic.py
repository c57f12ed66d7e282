# ==============================================================================
# magic.py          Magic Tcl writers and batch runs
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

from cuttap import kit
from cuttap.errors import CuttapError

RUN_LIMIT_SECONDS = 900


def _value(value):
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def cell_name(part):
    short = part.generator.replace("sky130_fd_pr__", "")
    values = "_".join(f"{key}{_value(value)}" for key, value in sorted(part.params.items()))
    return f"cuttap_{short}_{values}".replace(".", "p")


def generate_items(parts):
    """(cell, generator, params) of every distinct cell that the parts use."""
    items, done = [], set()
    for part in parts:
        if part.kind == "array":
            cells = part.plan["cells"].values()
        else:
            cells = [(cell_name(part), part.generator, part.params)]
        for cell, generator, params in cells:
            if cell not in done:
                done.add(cell)
                items.append((cell, generator, params))
    return items


def generate_script(parts, folder):
    """Tcl that draws every distinct cell once, under its own name."""
    lines = [
        "# " + "=" * 78,
        "# generate.tcl          device cells from the kit's generators",
        "# " + "=" * 78,
        "# Written by cuttap/layout/magic.py.",
        "",
        "proc draw_part {cell generator settings} {",
        "    set params [dict merge [sky130::${generator}_defaults] $settings]",
        "    set params [sky130::${generator}_check $params]",
        "    load $cell -force",
        "    snap internal",
        "    sky130::${generator}_draw $params",
        "    property library sky130",
        "    property gencell $generator",
        "    property parameters $params",
        "    save $cell",
        "}",
    ]
    for cell, generator, params in generate_items(parts):
        settings = " ".join(f"{key} {_value(value)}" for key, value in params.items())
        lines.append(f"draw_part {cell} {generator} {{{settings}}}")
    lines += ["quit -noprompt", ""]
    return "\n".join(lines)


def port_class(net, inputs):
    if net in ("vdd", "vss"):
        return "power" if net == "vdd" else "ground", "inout"
    return "signal", "input" if net in inputs else "output"


def top_script(cell, layout, folder, gds, lef, inputs=()):
    lines = [
        "# " + "=" * 78,
        f"# {cell}.tcl          placement, routing and views of {cell}",
        "# " + "=" * 78,
        "# Written by cuttap/layout/magic.py.",
        "",
        f"load {cell} -force",
        "snap internal",
        "",
        "# parts",
    ]
    for item in layout.placed:
        if item.part.kind == "array":
            turned = item.part.plan.get("turned", ())
            for child, x, y, name in item.part.children:
                orientation = "180 " if name in turned else ""
                lines.append(f"getcell {child} {orientation}child 0 0 parent {item.x + x} {item.y + y}")
                lines.append(f"identify {name}")
            continue
        lines.append(f"getcell {item.part.cell} child 0 0 parent {item.x} {item.y}")
        lines.append(f"identify {item.part.name}")

    lines += ["", "# routing"]
    for layer, rect in layout.shapes:
        lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        lines.append(f"paint {layer}")

    lines += ["", "# pins"]
    for index, (net, rect) in enumerate(layout.labels, 1):
        lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        lines.append(f"label {net} FreeSans 0 0 0 0 c metal4")
        lines.append(f"port {net} make {index}")
        use, direction = port_class(net, inputs)
        lines.append(f"port {net} use {use}")
        lines.append(f"port {net} class {direction}")

    lines += [
        "",
        "# views",
        "select top cell",
        f"save {cell}",
        f"gds write {gds}",
        f"lef write {lef}",
        "",
        "# quick rule count",
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        "set count [drc list count total]",
        "puts \"cuttap: drc count $count\"",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def run(script, folder, kit_name, log_name):
    magic = shutil.which("magic")
    if magic is None:
        raise CuttapError("magic: not found on PATH")
    rc = kit.magic_rc(kit_name)
    log = folder / log_name
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                              cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS,
                              env=kit.environment(kit_name) | {"HOME": str(folder)})
    except subprocess.TimeoutExpired:
        raise CuttapError(f"magic: {script.name} ran past {RUN_LIMIT_SECONDS} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CuttapError(f"magic: {script.name} exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr
