# ==============================================================================
# cli.py          command line of cuttap
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from cuttap import ladder, netlist, sizing
from cuttap.errors import CuttapError


def _sizing_path(arguments):
    return Path(arguments.sizing or f"sizing/{arguments.cell}.toml")


def _read(arguments):
    """A sized cell, or a tile whose sizing file places cells."""
    from cuttap import top

    path = _sizing_path(arguments)
    cell = top.read(path) if top.is_top(path) else sizing.read(path)
    if cell.cell != arguments.cell:
        raise CuttapError(f"{path}: cell: holds {cell.cell}, not {arguments.cell}")
    return cell


def command_netlist(arguments):
    cell = _read(arguments)
    out = Path(arguments.out or f"netlist/{cell.cell}.spice")
    if hasattr(cell, "instances"):
        from cuttap import top

        top.write_netlist(cell, out, str(_sizing_path(arguments)))
    else:
        netlist.write(cell, out, str(_sizing_path(arguments)))
    print(f"cuttap: wrote {out}")


def command_top(arguments):
    from cuttap import top

    out = top.write_sizing(arguments.out or f"sizing/{top.CELL}.toml")
    print(f"cuttap: wrote {out}")


def command_symbol(arguments):
    from cuttap import symbol

    cell = _read(arguments)
    out = symbol.write(cell, arguments.out or f"views/{cell.cell}.sym", str(_sizing_path(arguments)))
    print(f"cuttap: wrote {out}")


def command_tile(arguments):
    from cuttap.layout import tile

    cell = _read(arguments)
    result = tile.build(cell, arguments.build)
    print(f"cuttap: wrote {result['gds']} and {result['lef']}")
    if result["drc"]:
        print(f"cuttap: warning: Magic counts {result['drc']} rule errors, so sign-off will fail its drc check", file=sys.stderr)


def command_layout_check(arguments):
    from cuttap.layout import check

    cell = _read(arguments)
    gds = Path(arguments.gds or f"build/gds/{cell.cell}.gds")
    status, output, errors = check.run(_sizing_path(arguments), gds)
    print(output, end="")
    print(errors, end="", file=sys.stderr)
    return status


def command_size(arguments):
    if arguments.ladder is not None or arguments.rtotal is not None:
        if arguments.spec or arguments.ladder is None or arguments.rtotal is None:
            raise CuttapError("size: --ladder and --rtotal go together, without a specification file")
        targets = ladder.parse_taps(arguments.ladder)
        sections = ladder.split(targets, ladder.parse_resistance(arguments.rtotal))
        below = 0.0
        for index, (target, value) in enumerate(zip(targets, sections), start=1):
            print(f"r{index} = {value / 1e3:.1f} kOhm   ({below:g} V to {target:g} V)")
            below = target
        return

    from cuttap import size

    if not arguments.spec:
        raise CuttapError("size: give a specification file, or --ladder and --rtotal")
    if arguments.jobs is not None and arguments.jobs < 1:
        raise CuttapError(f"size: --jobs must be at least 1, not {arguments.jobs}")
    result = size.run(arguments.spec, arguments.sizing, arguments.out, arguments.build, arguments.jobs)
    print(size.report(result))
    print(f"cuttap: wrote {result.sizing} and {result.netlist}")


def command_mux(arguments):
    from cuttap import mux

    if arguments.inputs is None:
        raise CuttapError("mux: --inputs: missing")
    vin = mux.parse_range(arguments.vin, "--vin")
    vdd = mux.parse_range(arguments.vdd, "--vdd")
    tmin = mux.parse_number(arguments.tmin, "--tmin")
    tmax = mux.parse_number(arguments.tmax, "--tmax")
    try:
        ron = ladder.parse_resistance(arguments.ron)
    except CuttapError:
        raise CuttapError(f"mux: --ron: {arguments.ron!r} must be a positive resistance, such as 5k")
    leak = mux.parse_number(arguments.leak, "--leak") * 1e-9
    inputs = mux.parse_number(arguments.inputs, "--inputs")
    if inputs != int(inputs):
        raise CuttapError(f"mux: --inputs: must be a whole number, not {arguments.inputs!r}")
    mux.check(int(inputs), vin, vdd, tmin, tmax, ron, leak)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise CuttapError(f"mux: --jobs must be at least 1, not {arguments.jobs}")
    result = mux.run(arguments.kit, vin, vdd, tmin, tmax, ron, leak, arguments.sizing, arguments.out,
                     arguments.build, arguments.jobs)
    print(mux.report(result, ron, leak))
    print(f"cuttap: wrote {result.sizing} and {result.netlist}")


def command_check(arguments):
    from cuttap import check

    return check.run(arguments.corners, arguments.temps, arguments.mc, arguments.jobs)


def parser():
    top = argparse.ArgumentParser(prog="cuttap", description="Sizing tool and tile compiler for the three-tap reference.")
    commands = top.add_subparsers(dest="command", required=True)

    netlist_command = commands.add_parser("netlist", help="write the schematic netlist of a sized cell")
    netlist_command.add_argument("cell")
    netlist_command.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    netlist_command.add_argument("--out", help="netlist to write (default netlist/CELL.spice)")
    netlist_command.set_defaults(run=command_netlist)

    size_command = commands.add_parser("size", help="characterise the kit, solve Eq. 21 and write the sizing file and netlist")
    size_command.add_argument("spec", nargs="?", help="specification file, such as specs/ref3tap.toml")
    size_command.add_argument("--sizing", help="sizing file to write (default sizing/CELL.toml)")
    size_command.add_argument("--out", help="netlist to write (default netlist/CELL.spice)")
    size_command.add_argument("--build", default="build", help="build folder for the sweeps (default build)")
    size_command.add_argument("--jobs", type=int, help="ngspice runs at once (default one for each core)")
    size_command.add_argument("--ladder", help="tap voltages of a ladder alone, such as 0.2,1.0,2.0")
    size_command.add_argument("--rtotal", help="total resistance of that ladder, such as 655k")
    size_command.set_defaults(run=command_size)

    mux_command = commands.add_parser("mux", help="size the gates of the tap-select mux and write its sizing file and netlist")
    mux_command.add_argument("--inputs", help="number of inputs (3)")
    mux_command.add_argument("--vin", default="0.2:2.0", help="input range in V, low:high (default 0.2:2.0)")
    mux_command.add_argument("--vdd", default="2.5:5.5", help="supply range in V, low:high (default 2.5:5.5)")
    mux_command.add_argument("--tmin", default="-40", help="lowest temperature in C (default -40)")
    mux_command.add_argument("--tmax", default="125", help="highest temperature in C, where leakage is judged (default 125)")
    mux_command.add_argument("--ron", default="4.5k",
                             help="target for the worst on-resistance in ohm (default 4.5k, inside the 5 kOhm row)")
    mux_command.add_argument("--leak", default="0.9",
                             help="target for the largest leakage into a tap in nA (default 0.9, inside the 1 nA row)")
    mux_command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    mux_command.add_argument("--sizing", help="sizing file to write (default sizing/tapmux3.toml)")
    mux_command.add_argument("--out", help="netlist to write (default netlist/tapmux3.spice)")
    mux_command.add_argument("--build", default="build", help="build folder for the sweeps (default build)")
    mux_command.add_argument("--jobs", type=int, help="ngspice runs at once (default one for each core)")
    mux_command.set_defaults(run=command_mux)

    top_command = commands.add_parser("top", help="write the sizing file of the tile that wires ref3tap into tapmux3")
    top_command.add_argument("--out", help="sizing file to write (default sizing/cuttap_top.toml)")
    top_command.set_defaults(run=command_top)

    symbol_command = commands.add_parser("symbol", help="write the xschem symbol of a sized cell")
    symbol_command.add_argument("cell")
    symbol_command.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    symbol_command.add_argument("--out", help="symbol to write (default views/CELL.sym)")
    symbol_command.set_defaults(run=command_symbol)

    tile_command = commands.add_parser("tile", help="draw the layout of a sized cell in Magic")
    tile_command.add_argument("cell")
    tile_command.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    tile_command.add_argument("--build", default="build", help="build folder (default build)")
    tile_command.set_defaults(run=command_tile)

    check_command = commands.add_parser("layout-check", help="check rings, dummies and centroids in the GDS of a cell")
    check_command.add_argument("cell")
    check_command.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    check_command.add_argument("--gds", help="layout to check (default build/gds/CELL.gds)")
    check_command.set_defaults(run=command_layout_check)

    grid_command = commands.add_parser("check", help="run the benches over corners, temperatures and mismatch, then sign off")
    grid_command.add_argument("--corners", help="corners, such as tt,ss,ff,sf,fs (default every corner of the limits)")
    grid_command.add_argument("--temps", help="temperatures in C, such as -40,27,125 (default each row's own)")
    grid_command.add_argument("--mc", help="mismatch samples at tt, 0 for none (default 0)")
    grid_command.add_argument("--jobs", help="simulations at once (default one for each core)")
    grid_command.set_defaults(run=command_check)
    return top


def _joined(argv):
    """argparse takes -40,27,125 for an option and not a value, so a list that
    starts with a minus sign is joined to its option."""
    argv = list(sys.argv[1:] if argv is None else argv)
    for index in range(len(argv) - 1, 0, -1):
        if argv[index - 1] == "--temps" and re.match(r"-[\d.]", argv[index]):
            argv[index - 1:index + 1] = [f"--temps={argv[index]}"]
    return argv


def main(argv=None):
    arguments = parser().parse_args(_joined(argv))
    try:
        return arguments.run(arguments) or 0
    except CuttapError as error:
        print(f"cuttap: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
