# ==============================================================================
# size.py          characterise, solve and write the reference
# ==============================================================================

import time
from dataclasses import dataclass
from pathlib import Path

from cuttap import cascode, characterise, ngspice, reference, sizing, solve
from cuttap.errors import CuttapError

# Characterisation and solution again with the chosen bias resistors, until
# the choice holds
PASSES = 3
from cuttap import netlist as netlister
from cuttap import spec as specification


@dataclass
class Result:
    spec:     object
    tables:   object
    loop:     object
    design:   object
    mismatch: dict
    bias:     object
    sizing:   Path
    netlist:  Path
    seconds:  float


def run(spec_path, sizing_path=None, netlist_path=None, build="build", workers=None, progress=True):
    start = time.monotonic()
    spec = specification.read(spec_path)
    folder = Path(build) / "size" / spec.cell
    bias = dict(spec.bias["start"])
    for attempt in range(1, PASSES + 1):
        report = ngspice.show_progress(f"device sweeps, pass {attempt}") if progress else None
        tables = characterise.run(spec, bias, folder / f"pass_{attempt}", workers, report)
        design, loop = solve.choose(spec, tables)
        report = ngspice.show_progress(f"cascode margins, pass {attempt}") if progress else None
        choice = cascode.choose(spec, design.counts, design.heights, bias, folder / f"pass_{attempt}" / "margins",
                                workers, report)
        if choice.bias == bias:
            break
        bias = choice.bias
    else:
        raise CuttapError(f"size: the bias resistors still moved after {PASSES} passes; start nearer in bias.start")
    mismatch = solve.pelgrom(spec, tables, loop, design, _middle_tap(spec))

    sizing_path = Path(sizing_path or f"sizing/{spec.cell}.toml")
    netlist_path = Path(netlist_path or f"netlist/{spec.cell}.spice")
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    text = reference.sizing_text(spec, design.counts, design.heights, bias, notes(design, choice, spec), spec_path)
    sizing_path.write_text(text)
    netlister.write(sizing.read(sizing_path), netlist_path, str(sizing_path))
    return Result(spec, tables, loop, design, mismatch, choice, sizing_path, netlist_path, time.monotonic() - start)


def _middle_tap(spec):
    names = list(spec.taps)
    return names[len(names) // 2]


def notes(design, choice, spec):
    ratio = design.ratio
    lines = [
        "",
        f"Eq. 21 ratio S9 S2 R1 / (S7 S10 R2) {ratio.ratio:.4f}, met by the counts at {design.sized:.4f}.",
        "",
        f"Least saturation margin at {spec.vdd[0]:g} V over the corners {', '.join(spec.bias['corners'])}",
        f"and {', '.join(f'{temp:g}' for temp in spec.bias['temps'])} C, in mV:",
    ]
    for group in (("M1", "M2", "M5", "M10"), ("M3", "M4", "M7", "M9"), ("M1C", "M2C", "M5C", "M10C"),
                  ("M3C", "M4C", "M7C", "M9C")):
        lines.append("  " + ", ".join(f"{name} {choice.least(name)[0] * 1e3:.0f} ({choice.least(name)[1]} "
                                       f"{choice.least(name)[2]:g})" for name in group))
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _rows(title, rows):
    width = max(len(name) for name, _ in rows)
    return [title, *[f"  {name.ljust(width)}  {value}" for name, value in rows], ""]


def report(result):
    spec, tables, design, ratio = result.spec, result.tables, result.design, result.design.ratio
    t0 = tables.t0
    top = spec.top_tap
    middle = _middle_tap(spec)
    lines = _rows(f"Extracted at {t0:g} C, tt", [
        ("slope factor n", f"{ratio.slope_factor:.3f}"),
        ("VTH of M6 unit", f"{ratio.vth_t0 * 1e3:.1f} mV (at {characterise.VTH_CURRENT * 1e9:g} nA x W/L)"),
        ("KT", f"{ratio.kt * 1e3:.1f} mV"),
        ("dVGS34", f"{ratio.dvgs_t0 * 1e3:.2f} mV (Eq. 5 gives {ratio.eq5 * 1e3:.2f} mV)"),
        ("PTAT voltage, T0 dVGS34/dT", f"{ratio.ptat_volts * 1e3:.2f} mV"),
        ("VGS6", f"{ratio.vgs6_t0 * 1e3:.1f} mV"),
        ("bias-law term", f"{ratio.bias_term * 1e3:.1f} mV"),
        ("denominator of Eq. 21", f"{ratio.denominator * 1e3:.1f} mV (T0 dVGS6/dT gives {ratio.measured * 1e3:.1f} mV)"),
        ("resistor unit", f"{tables.resistor[t0] / 1e3:.2f} kOhm"),
    ])
    lines += _rows("Ratio S9 S2 R1 / (S7 S10 R2)", [
        ("Eq. 21", f"{ratio.ratio:.4f}"),
        ("unit counts", f"{design.sized:.4f} ({(design.sized / ratio.ratio - 1) * 100:+.2f} %)"),
    ])
    counts = design.counts
    lines += _rows("Sizes", [
        ("R1", f"{spec.fixed['r1_strings']} strings of {counts['r1_units']} units"),
        ("R2", f"{counts['r2_units']} units"),
        ("R3", f"{counts['r3_units']} units, taps at " + ", ".join(f"{name} {height}" for name, height in design.heights.items())),
        ("M9", f"{counts['m9_columns']} columns against {spec.fixed['m7_columns']} of M7"),
        ("M10", f"{counts['m10_columns']} columns against {spec.fixed['m2_columns']} of M2"),
    ])
    lines += _rows(f"Predicted at tt, {spec.vdd_nominal:g} V, {t0:g} C", [
        *[(name, f"{value * 1e6:.3f} uA") for name, value in design.currents.items()],
        *[(name, f"{value:.4f} V") for name, value in design.taps.items()],
        (f"{top} box TC over the grid", f"{design.tc_ppm:.1f} ppm/C"),
    ])
    lines += _rows(f"Pelgrom estimate of sigma/mean on {middle}", [
        *[(name, f"{value * 100:.3f} %") for name, value in sorted(result.mismatch.items(), key=lambda item: -item[1])],
        ("total", f"{solve.total_sigma(result.mismatch) * 100:.3f} %"),
    ])
    choice = result.bias
    lines += _rows(f"Cascode bias at {spec.vdd[0]:g} V, least margin over {len(choice.points)} operating points", [
        ("RB2", f"{choice.bias['rb2']} units, M10C gate {choice.bias['pbo']} units below pb"),
        ("RB3", f"{choice.bias['rb3']} units"),
        ("RB7", f"{choice.bias['rb7']} units, M9C gate {choice.bias['pco']} units below pc"),
        *[(name, f"{margin * 1e3:.1f} mV ({corner}, {temp:g} C)")
          for name in [*[name for names in cascode.LOWER.values() for name in names], *cascode.CASCODES]
          for margin, corner, temp in [choice.least(name)]],
    ])
    lines.append(f"{tables.runs} ngspice runs, sweeps {tables.seconds:.1f} s, whole command {result.seconds:.1f} s")
    return "\n".join(lines)
