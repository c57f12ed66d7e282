# ==============================================================================
# size.py          characterise, solve and write the reference
# ==============================================================================

import time
from dataclasses import dataclass
from pathlib import Path

from cuttap import cascode, characterise, ngspice, reference, sizing, solve, tempco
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
    widening: object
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
        if spec.resistor_tc:
            solve.with_resistor_tc(tables, tempco.coefficients(spec.kit))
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
    widening = solve.widen(spec, mismatch, design.counts)

    sizing_path = Path(sizing_path or f"sizing/{spec.cell}.toml")
    netlist_path = Path(netlist_path or f"netlist/{spec.cell}.spice")
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    text = reference.sizing_text(spec, design.counts, design.heights, bias,
                                 notes(design, choice, spec, mismatch, widening), spec_path, widening.widths)
    sizing_path.write_text(text)
    netlister.write(sizing.read(sizing_path), netlist_path, str(sizing_path))
    return Result(spec, tables, loop, design, mismatch, widening, choice, sizing_path, netlist_path,
                  time.monotonic() - start)


def _middle_tap(spec):
    names = list(spec.taps)
    return names[len(names) // 2]


def estimate_rows(spec, terms, widening):
    """Each term of the estimate before and after widening, largest first,
    then the totals."""
    after = solve.widened(terms, widening.widths)
    rows = [(name, f"{terms[name] * 100:.3f} % -> {after[name] * 100:.3f} %")
            for name in sorted(terms, key=lambda name: -after[name])]
    rows.append(("total", f"{solve.total_sigma(terms) * 100:.3f} % -> {widening.total * 100:.3f} %"))
    return rows


def widening_rows(spec, widening):
    """The widening chosen, each step, and what the target would still need."""
    target = spec.mismatch["target"]
    rows = [(name, f"k = {k}, {widening.units[name] * k * k} units") for name, k in widening.widths.items()]
    rows += [(f"step {index}", f"{name} to k = {k}, total {total * 100:.3f} %, body area {area:.0f} um2 more")
             for index, (name, k, total, area) in enumerate(widening.steps, 1)]
    if target is None:
        rows.append(("target", "none given, nothing widened"))
    elif widening.total <= target:
        rows.append(("target", f"{target * 100:.2f} % met"))
    else:
        rows.append(("target", f"{target * 100:.2f} % missed"))
        rows += [(f"beyond {index}", f"{name} to k = {k}, total {total * 100:.3f} %, body area {area:.0f} um2 more")
                 for index, (name, k, total, area) in enumerate(widening.needed, 1)]
        rows.append(("floor", f"{widening.floor * 100:.3f} % with every widened term at zero"))
    return rows


def notes(design, choice, spec, terms=None, widening=None):
    ratio = design.ratio
    lines = [
        "",
        f"Eq. 21 ratio S9 S2 R1 / (S7 S10 R2) {ratio.ratio:.4f}, met by the counts at {design.sized:.4f}.",
        *(["The bias law takes the kit's temperature coefficient of the resistor body,",
           "which ngspice leaves out."] if spec.resistor_tc else []),
        "",
        f"Least saturation margin at {spec.vdd[0]:g} V over the corners {', '.join(spec.bias['corners'])}",
        f"and {', '.join(f'{temp:g}' for temp in spec.bias['temps'])} C, in mV:",
    ]
    for group in (("M1", "M2", "M5", "M10"), ("M3", "M4", "M7", "M9"), ("M1C", "M2C", "M5C", "M10C"),
                  ("M3C", "M4C", "M7C", "M9C")):
        lines.append("  " + ", ".join(f"{name} {choice.least(name)[0] * 1e3:.0f} ({choice.least(name)[1]} "
                                       f"{choice.least(name)[2]:g})" for name in group))
    if terms is not None:
        lines += ["", f"Pelgrom estimate of sigma/mean on {_middle_tap(spec)} at tt, before and after widening:"]
        lines += [f"  {name}: {value}" for name, value in estimate_rows(spec, terms, widening)]
        lines += ["Widening of the resistors (k strings of k times the units):"]
        lines += [f"  {name}: {value}" for name, value in widening_rows(spec, widening)]
        lines += ["The cascodes, M8 and the start-up devices are left out: an offset of",
                  "theirs moves a drain voltage, which reaches a current only through a",
                  "drain conductance."]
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
    lines += _rows(f"Pelgrom estimate of sigma/mean on {middle}, before and after widening",
                   estimate_rows(spec, result.mismatch, result.widening))
    lines += _rows("Widening of R1, R2 and R3 for mismatch", widening_rows(spec, result.widening))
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
