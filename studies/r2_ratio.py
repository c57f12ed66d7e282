# ==============================================================================
# r2_ratio.py          tempco against R2 with flat and scaled resistors
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import benchruns
import resistor_tc
from benchruns import ROOT, Case, InputError
from cuttap.errors import CuttapError

SCHEMATIC = ROOT / "netlist" / "ref3tap.spice"
BUILD     = ROOT / "build" / "studies" / "r2_ratio"
FACTORS   = (1.0, 0.95, 0.9, 0.85)
CORNERS   = ("tt", "ss_rhigh", "ff_rlow", "sf", "fs")
R2_UNIT   = re.compile(r"^(XR2_\d+\s.*?\sl=)([0-9.eE+-]+)(.*)$", re.IGNORECASE)


def with_r2_scaled(text, factor):
    """The netlist with every unit of R2 drawn factor times as long."""
    lines, count = [], 0
    for line in text.splitlines():
        match = R2_UNIT.match(line)
        if match:
            line = f"{match[1]}{float(match[2]) * factor:.6f}{match[3]}"
            count += 1
        lines.append(line)
    if count == 0:
        raise InputError("no unit of R2 (XR2_...) in the netlist")
    return "\n".join(lines) + "\n"


def plan(source, build, factors, corners):
    text = Path(source).read_text()
    runs = []
    for factor in factors:
        base = with_r2_scaled(text, factor)
        for corner in corners:
            process, passives = resistor_tc.CORNERS[corner]
            coefficient = resistor_tc.coefficients(passives)
            for kind in ("flat", "scaled"):
                for temp in resistor_tc.TEMPERATURES:
                    cells = base if kind == "flat" else resistor_tc.scale_netlist(base, coefficient, temp)[0]
                    folder = Path(build) / f"{factor:g}" / corner / kind / f"{temp:g}".replace("-", "m")
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "cells.spice").write_text(cells)
                    case = Case(corner, process, passives, temp, resistor_tc.NOMINAL)
                    deck = benchruns.bench_deck("dcop", case, folder / "cells.spice")
                    runs.append(((factor, corner, kind, temp), deck, folder, ("v1p0",)))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="box coefficient of vref_1p0 against the length of R2")
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        runs = plan(args.netlist, args.build, FACTORS, CORNERS)
        commit = benchruns.commit()
    except (InputError, CuttapError, OSError) as error:
        return benchruns.fail("r2_ratio", error)

    outcomes = benchruns.run_all([(deck, folder, wanted) for _, deck, folder, wanted in runs], args.jobs)
    curves, holes = {}, []
    for (key, *_), (found, reason) in zip(runs, outcomes):
        factor, corner, kind, temp = key
        if found is None or found["v1p0"] is None:
            holes.append(f"{factor:g} {corner} {kind} {temp:g} C: {reason or 'no checked point'}")
            continue
        curves.setdefault((factor, corner, kind), []).append(found["v1p0"])

    print(f"r2_ratio: commit {commit}, {args.netlist}, box coefficient of vref_1p0 in ppm/C at 3.3 V")
    print(f"{'R2 factor':>9s} {'corner':9s} {'flat':>7s} {'scaled':>7s}")
    for factor in FACTORS:
        for corner in CORNERS:
            cells = []
            for kind in ("flat", "scaled"):
                values = curves.get((factor, corner, kind), [])
                judged = len(values) == len(resistor_tc.TEMPERATURES)
                cells.append(f"{resistor_tc.box_ppm(values):7.1f}" if judged else f"{'–':>7s}")
            print(f"{factor:9g} {corner:9s} {cells[0]} {cells[1]}")
    for hole in holes:
        print(f"r2_ratio: {hole}")
    return 1 if holes else 0


if __name__ == "__main__":
    sys.exit(main())
