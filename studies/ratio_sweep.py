# ==============================================================================
# ratio_sweep.py          swept search of the zero-TC ratio
# ==============================================================================

import argparse
import copy
import os
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Run as a script, Python puts studies/ on the path and not the root.
sys.path.insert(0, str(ROOT))

from cuttap import netlist, ngspice, sizing as sizing_file
from cuttap.solve import sized_ratio
from cuttap.errors import CuttapError

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

STEPS        = 25
FIRST        = 0.70
LAST         = 1.30
FACTORS      = [FIRST * (LAST / FIRST) ** (i / (STEPS - 1)) for i in range(STEPS)]
CORNER       = "tt"
SUPPLY       = 3.3
TEMPERATURES = list(range(-40, 126, 5))
SLOPE_AT     = 27
SLOPE_SPAN   = (20, 35)
BUILD        = ROOT / "build" / "studies" / "ratio_sweep"
SCALARS      = ("temperature", "vlow", "vmid", "vtop", "vsup", "pb", "pc", "ng", "n6", "r1t", "r2t")


# ------------------------------------------------------------------------------
# Ratio of Eq. 21
# ------------------------------------------------------------------------------

def with_r2_scaled(sizing, factor):
    scaled = copy.deepcopy(sizing)
    r2 = scaled.device("R2")

    # Rounded as the netlister prints it, so the ratio is the one simulated.
    r2.l = float(f"{r2.l * factor:g}")
    return scaled


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(title, models):
    names = " ".join(SCALARS)
    temperatures = " ".join(str(temp) for temp in TEMPERATURES)
    return f"""* {title}

* Supply and cell
{models}
.include ref3tap.spice
Vsupply vdd 0 {SUPPLY:g}
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Nodesets of the dcop bench. Newton from zero can settle on a false
* solution of the kit's resistor body.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)={SUPPLY - 1.2:g} v(xdut.pbc)={SUPPLY - 1.45:g} v(xdut.pc)={SUPPLY - 1.25:g} v(xdut.pcc)={SUPPLY - 1.45:g}
.nodeset v(xdut.ng)=0.6 v(xdut.ngc)=0.8 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.6
.nodeset v(xdut.x3)=0.2 v(xdut.x4)=0.26 v(xdut.z)=1.9
.option noopiter klu

* One operating point a temperature, solved again from a transient
* power-up where it lands outside the rails. A DC sweep of the cascoded
* circuit carried a false solution on from point to point.
.control
set numdgt=12
set num_threads=1
foreach celsius {temperatures}
  option temp = $celsius
  op
  if v(xdut.r2t) < -0.1 | v(xdut.n6) > v(vdd) - 0.05 | v(vref_1p0) < 0.5
    optran 0 0 0 1u 300u 30u
    op
  end
  let temperature = $celsius
  let vlow = v(vref_0p2)
  let vmid = v(vref_1p0)
  let vtop = v(vref_2p0)
  let vsup = v(vdd)
  let pb   = v(xdut.pb)
  let pc   = v(xdut.pc)
  let ng   = v(xdut.ng)
  let n6   = v(xdut.n6)
  let r1t  = v(xdut.r1t)
  let r2t  = v(xdut.r2t)
  print {names}
end
.endc

.end
"""


def write_cell(folder, sizing, title):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ref3tap.spice").write_text(netlist.cell_text(sizing, f"{sizing.path}, {title}"))


# ------------------------------------------------------------------------------
# Solutions
# ------------------------------------------------------------------------------

def solution_fault(row):
    """Positive logic, as in the dcop bench: a row passes only when every test
    holds, so a missing or NaN value fails."""
    inside = SUPPLY + 0.1
    low, middle, top = row["vlow"], row["vmid"], row["vtop"]
    if not 0.5 <= middle <= 1.5:
        return f"vref_1p0 is {middle:.4g} V, outside 0.5 V to 1.5 V"
    if not 0 <= low <= middle <= top <= row["vsup"]:
        return f"taps {low:.4g}, {middle:.4g}, {top:.4g} V are not ordered between the rails"
    if not abs(middle / (0.5 * top) - 1) <= 0.05:
        return f"vref_1p0 is not 0.5 of vref_2p0 within 5 % ({middle:.4g} V against {top:.4g} V)"
    if not abs(low / (0.1 * top) - 1) <= 0.05:
        return f"vref_0p2 is not 0.1 of vref_2p0 within 5 % ({low:.4g} V against {top:.4g} V)"
    for net in ("pb", "pc", "ng", "n6"):
        if not -0.1 <= row[net] <= inside:
            return f"{net} is {row[net]:.4g} V, outside the rails"
    for net in ("r1t", "r2t"):
        if not row[net] >= -0.1:
            return f"{net} is {row[net]:.4g} V, below vss"
    return None


def checked_curve(values):
    for name in SCALARS:
        count = len(values.get(name, []))
        if count != len(TEMPERATURES):
            raise CuttapError(f"{count} values of {name} in the output, not {len(TEMPERATURES)}")
    curve = {}
    for index, expected in enumerate(TEMPERATURES):
        row = {name: values[name][index] for name in SCALARS}
        if not abs(row["temperature"] - expected) <= 1e-6:
            raise CuttapError(f"row at {row['temperature']:g} C where {expected} C was due")
        fault = solution_fault(row)
        if fault:
            raise CuttapError(f"false solution at {expected} C: {fault}")
        curve[expected] = row["vmid"]
    return curve


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fit_parabola(xs, ys):
    sums = [sum(x ** n for x in xs) for n in range(5)]
    moments = [sum(y * x ** n for x, y in zip(xs, ys)) for n in range(3)]
    matrix = [[sums[i + j] for j in range(3)] + [moments[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda r: abs(matrix[r][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for r in range(3):
            if r != column:
                scale = matrix[r][column] / matrix[column][column]
                matrix[r] = [a - scale * b for a, b in zip(matrix[r], matrix[column])]
    return tuple(matrix[i][3] / matrix[i][i] for i in range(3))


def box_tc_ppm(curve):
    values = list(curve.values())
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    return (max(values) - min(values)) / (sum(values) / len(values) * span) * 1e6


def slope_ppm(curve):
    low, high = SLOPE_SPAN
    near = [t for t in TEMPERATURES if low <= t <= high]
    a, b, _ = fit_parabola([t - SLOPE_AT for t in near], [curve[t] for t in near])
    return b / a * 1e6


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def best_ratio(points):
    tcs = [point["tc"] for point in points]
    least = tcs.index(min(tcs))
    if least in (0, len(points) - 1):
        raise CuttapError(f"least box TC at the end of the range ({points[least]['name']}, factor "
                       f"{points[least]['factor']:.3f}): the range missed the minimum")
    near = points[least - 1:least + 2]
    a, b, c = fit_parabola([point["ratio"] for point in near], [point["tc"] for point in near])
    return -b / (2 * c), points[least]


def zero_slope_ratio(points):
    crossings = []
    for one, two in zip(points, points[1:]):
        if one["slope"] == 0:
            crossings.append(one["ratio"])
        elif one["slope"] * two["slope"] < 0:
            share = one["slope"] / (one["slope"] - two["slope"])
            crossings.append(one["ratio"] + share * (two["ratio"] - one["ratio"]))
    if points[-1]["slope"] == 0:
        crossings.append(points[-1]["ratio"])
    if not crossings:
        raise CuttapError(f"the slope at {SLOPE_AT} C never crosses zero over the range")
    if len(crossings) > 1:
        raise CuttapError(f"the slope at {SLOPE_AT} C crosses zero {len(crossings)} times over the range")
    return crossings[0]


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--", "sizing", "netlist", "cuttap")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-dirty" if dirty else "")


def toml_number(value):
    return repr(float(f"{value:.6g}"))


def write_toml(path, result):
    lines = [
        "# " + "=" * 78,
        "# ratio_sweep.toml          zero-TC ratio of ref3tap from the swept search",
        "# " + "=" * 78,
        f"# Generated by studies/ratio_sweep.py from {result['sizing']} at commit {result['commit']}.",
        "# Run the script again rather than edit this file.",
        "",
        f"best_ratio       = {toml_number(result['best_ratio'])}",
        f"zero_slope_ratio = {toml_number(result['zero_slope_ratio'])}",
        f"best_tc_ppm      = {toml_number(result['best_tc_ppm'])}",
        f"present_ratio    = {toml_number(result['present']['ratio'])}",
        f"present_tc_ppm   = {toml_number(result['present']['tc'])}",
        f"steps            = {STEPS}",
        f"sizing           = \"{result['sizing']}\"",
        f"commit           = \"{result['commit']}\"",
        "",
    ]
    path.write_text("\n".join(lines))


def minus(text):
    return str(text).replace("-", "\u2212")


def tenths(value):
    return minus(f"{value:+.1f}")


def write_report(path, result):
    points, present = result["points"], result["present"]
    rows = [f"| {point['step']} | {point['factor']:.3f} | {point['ratio']:.5f} | {point['tc']:.1f} | {tenths(point['slope'])} |"
            for point in points]
    text = f"""# Zero-TC ratio of ref3tap

This sheet is generated by `{result['command']}` at commit {result['commit']}, from {result['sizing']}. Run the command again rather than edit it.

## 1 Method

The ratio S9·S2·R1 / (S7·S10·R2) of Eq. 21 in "A CMOS Voltage Reference Based on VGS and ΔVGS in the Weak Inversion Region", section 2.4, was moved by scaling the unit length of R2 alone over {STEPS} steps, geometric from {FIRST:.2f} to {LAST:.2f} of its present value. Each step is one ngspice operating point of the schematic netlist at each temperature from {minus(TEMPERATURES[0])} °C to {TEMPERATURES[-1]} °C in {TEMPERATURES[1] - TEMPERATURES[0]} °C steps, at {CORNER} and {SUPPLY:g} V, started from the nodesets of the dcop bench and solved again from a transient power-up where it landed outside the rails, and every temperature had to pass the dcop bench's check of the taps and inner nets. The box TC of vref_1p0 is (Vmax − Vmin) / (Vmean × {TEMPERATURES[-1] - TEMPERATURES[0]} °C), and the slope is the derivative at {SLOPE_AT} °C of a parabola fitted from {SLOPE_SPAN[0]} °C to {SLOPE_SPAN[1]} °C, in ppm/°C of the value at {SLOPE_AT} °C.

## 2 Result

Table 1 gives every step of the sweep, with the factor on the length of R2, the ratio, the box TC and the slope of vref_1p0 at {SLOPE_AT} °C.

| Step | R2 factor | Ratio | Box TC (ppm/°C) | Slope at {SLOPE_AT} °C (ppm/°C) |
|---:|---:|---:|---:|---:|
{chr(10).join(rows)}

Table 2 gives the results. The best ratio is the vertex of a parabola through the step of least box TC and its two neighbours, and the zero-slope ratio is the linear interpolation where the slope at {SLOPE_AT} °C changes sign. The box TC at best is that of the step of least box TC, step {result['best_point']['step']}. The present design was run the same way at a factor of 1.

| Figure | Value |
|---|---:|
| Best ratio | {result['best_ratio']:.5f} |
| Box TC at best | {result['best_tc_ppm']:.1f} ppm/°C |
| Zero-slope ratio | {result['zero_slope_ratio']:.5f} |
| Present ratio | {present['ratio']:.5f} |
| Present box TC | {present['tc']:.1f} ppm/°C |
| Present slope at {SLOPE_AT} °C | {tenths(present['slope'])} ppm/°C |
"""
    path.write_text(text)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def shown_path(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Swept ngspice search of the zero-TC ratio of Eq. 21.")
    parser.add_argument("--sizing", default="sizing/ref3tap.toml", help="sizing file (default sizing/ref3tap.toml)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time (default all cores)")
    parser.add_argument("--out", default="doc", help="folder of the report (default doc)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    # Sizing and kit
    try:
        sized = sizing_file.read(arguments.sizing)
        models = ngspice.model_line(sized.kit, CORNER)
    except CuttapError as error:
        sys.exit(f"ratio_sweep: error: {error}")

    # Run folders
    points = [{"name": f"point_{i:02d}", "step": i, "factor": factor} for i, factor in enumerate(FACTORS, 1)]
    present = {"name": "present", "step": 0, "factor": 1.0}
    jobs = []
    for point in [*points, present]:
        scaled = with_r2_scaled(sized, point["factor"])
        point["ratio"] = sized_ratio(scaled)
        title = f"ratio_sweep {point['name']}, R2 length x{point['factor']:.4f}"
        folder = BUILD / point["name"]
        write_cell(folder, scaled, title)
        jobs.append((deck_text(title, models), folder, "run"))

    # Runs
    try:
        results = ngspice.run_all(jobs, max(1, arguments.jobs))
    except CuttapError as error:
        sys.exit(f"ratio_sweep: error: {error}")

    # Curves
    failures = []
    for point, values in zip([*points, present], results):
        try:
            curve = checked_curve(values)
        except CuttapError as error:
            failures.append(f"{point['name']} (R2 length x{point['factor']:.4f}): {error}")
            continue
        point["tc"] = box_tc_ppm(curve)
        point["slope"] = slope_ppm(curve)
    if failures:
        sys.exit("ratio_sweep: error: " + "\nratio_sweep: error: ".join(failures))

    # Table
    print(f"{'step':<10} {'factor':>7} {'ratio':>9} {'box TC':>8} {'slope':>8}")
    for point in [*points, present]:
        print(f"{point['name']:<10} {point['factor']:7.3f} {point['ratio']:9.5f} {point['tc']:8.1f} {point['slope']:+8.1f}")

    # Best and zero-slope ratios
    try:
        best, best_point = best_ratio(points)
        zero = zero_slope_ratio(points)
    except CuttapError as error:
        sys.exit(f"ratio_sweep: error: {error}")
    result = {
        "best_ratio":       best,
        "best_point":       best_point,
        "best_tc_ppm":      best_point["tc"],
        "zero_slope_ratio": zero,
        "points":           points,
        "present":          present,
        "sizing":           shown_path(arguments.sizing),
        "commit":           commit(),
        "command":          shlex.join(["python3", "studies/ratio_sweep.py", *(argv if argv is not None else sys.argv[1:])]),
    }

    # Report
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    write_toml(out / "ratio_sweep.toml", result)
    write_report(out / "ratio_sweep.md", result)
    runs = len(points) + 1
    print(f"best ratio {best:.5f} (box TC {best_point['tc']:.1f} ppm/C at step {best_point['step']}), "
          f"zero-slope ratio {zero:.5f}")
    print(f"present ratio {present['ratio']:.5f}, box TC {present['tc']:.1f} ppm/C, "
          f"slope {present['slope']:+.1f} ppm/C at {SLOPE_AT} C")
    print(f"{runs} ngspice runs in {time.monotonic() - start:.0f} s; wrote {out / 'ratio_sweep.toml'} and {out / 'ratio_sweep.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
