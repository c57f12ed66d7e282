# ==============================================================================
# cli.py          command line of cuttap
# ==============================================================================

import argparse
import sys
from pathlib import Path

from cuttap import netlist, sizing
from cuttap.errors import CuttapError


def _sizing_path(arguments):
    return Path(arguments.sizing or f"sizing/{arguments.cell}.toml")


def _read(arguments):
    path = _sizing_path(arguments)
    cell = sizing.read(path)
    if cell.cell != arguments.cell:
        raise CuttapError(f"{path}: cell: holds {cell.cell}, not {arguments.cell}")
    return cell


def command_netlist(arguments):
    cell = _read(arguments)
    out = Path(arguments.out or f"netlist/{cell.cell}.spice")
    netlist.write(cell, out, str(_sizing_path(arguments)))
    print(f"cuttap: wrote {out}")


def command_tile(arguments):
    from cuttap.layout import tile

    cell = _read(arguments)
    result = tile.build(cell, arguments.build)
    print(f"cuttap: wrote {result['gds']} and {result['lef']}")
    if result["drc"]:
        print(f"cuttap: warning: Magic counts {result['drc']} rule errors, so sign-off will fail its drc check", file=sys.stderr)


def parser():
    top = argparse.ArgumentParser(prog="cuttap", description="Sizing tool and tile compiler for the three-tap reference.")
    commands = top.add_subparsers(dest="command", required=True)

    netlist_command = commands.add_parser("netlist", help="write the schematic netlist of a sized cell")
    netlist_command.add_argument("cell")
    netlist_command.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    netlist_command.add_argument("--out", help="netlist to write (default netlist/CELL.spice)")
    netlist_command.set_defaults(run=command_netlist)

    tile_command = commands.add_parser("tile", help="draw the layout of a sized cell in Magic")
    tile_command.add_argument("cell")
    tile_command.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    tile_command.add_argument("--build", default="build", help="build folder (default build)")
    tile_command.set_defaults(run=command_tile)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except CuttapError as error:
        print(f"cuttap: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
