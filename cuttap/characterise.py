# ==============================================================================
# characterise.py          device sweeps of the kit for the solver
# ==============================================================================

import math
import time
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path

from cuttap import kit, ngspice
from cuttap.errors import CuttapError

KELVIN      = 273.15
K_OVER_Q    = 8.617333262e-5
VTH_CURRENT = 100e-9
RES_BIAS    = 0.1
VGS_SWEEP   = (0.1, 1.3, 0.004)

# Figures of the pmos deck at each column current: the diode's VSG, the
# current of one output column over the diode's (M1, M10, M5, M14 from pb and
# M9 from pc), and the startup leg's current
COLUMN_KEYS = ("current", "vsg", "low", "top", "m5", "z", "top7", "leg")


def thermal_voltage(temp):
    return K_OVER_Q * (temp + KELVIN)


def log_points(low, high, count):
    ratio = (high / low) ** (1 / (count - 1))
    return [low * ratio ** index for index in range(count)]


def temperatures(spec):
    low, high = spec.temp
    count = spec.characterise["temps"]
    grid = [low + (high - low) * index / (count - 1) for index in range(count)]
    return grid, sorted(set(grid) | {spec.temp_nominal})


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def interpolate(xs, ys, x, what="value"):
    """Linear interpolation on rising xs. Outside the table is an error,
    because the sweeps set the range that the design may use."""
    if not xs[0] <= x <= xs[-1]:
        raise CuttapError(f"characterise: {what} {x:.4g} lies outside the swept range {xs[0]:.4g} to {xs[-1]:.4g}")
    index = min(max(bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise CuttapError("characterise: a fit needs two different points")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Tables:
    temps:    list
    grid:     list
    t0:       float
    unit_w:   float
    unit_l:   float
    nmos:     dict = field(default_factory=dict)
    resistor: dict = field(default_factory=dict)
    pmos:     dict = field(default_factory=dict)
    pair:     dict = field(default_factory=dict)
    runs:     int = 0
    seconds:  float = 0.0

    # nmos unit
    def vgs(self, temp, current):
        rows = self.nmos[temp]
        logs = [math.log(row[1]) for row in rows]
        return interpolate(logs, [row[0] for row in rows], math.log(current), f"nmos unit current at {temp:g} C, ln")

    def slope_factor(self, temp, current):
        step = 1.2
        rise = self.vgs(temp, current * step) - self.vgs(temp, current / step)
        return rise / (2 * math.log(step) * thermal_voltage(temp))

    def vth(self, temp):
        return self.vgs(temp, VTH_CURRENT * self.unit_w / self.unit_l)

    def kt(self):
        xs = [(temp + KELVIN) / (self.t0 + KELVIN) - 1 for temp in self.grid]
        return line_fit(xs, [self.vth(temp) for temp in self.grid])[0]

    # cascoded pmos mirrors and the startup leg, against the current of one
    # column of the diode
    def column(self, temp, current, key):
        index = COLUMN_KEYS.index(key)
        rows = self.pmos[temp]
        return interpolate([math.log(row[0]) for row in rows], [row[index] for row in rows],
                           math.log(current), f"pmos column current at {temp:g} C, ln")

    # M3/M4 pair against the current of M4
    def dvgs(self, temp, current):
        rows = self.pair[temp]
        return interpolate([math.log(row[0]) for row in rows], [row[1] for row in rows],
                           math.log(current), f"PTAT current at {temp:g} C, ln")

    def pair_range(self, temp):
        return self.pair[temp][0][0], self.pair[temp][-1][0]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Each deck steps through a group of temperatures itself, because loading the
# kit's models takes longer than the sweeps of one temperature.

CHUNKS = 4


def _header(spec, title, temps):
    return [f"* {title} from {temps[0]:g} to {temps[-1]:g} C", ngspice.model_line(spec.kit),
            f".temp {ngspice.number(temps[0])}", ""]


def _stack(prefix, drain, gate, source, body, model, w, l, series):
    lines = []
    for stage in range(1, series + 1):
        top = source if stage == 1 else f"{prefix}_{stage - 1}"
        bottom = drain if stage == series else f"{prefix}_{stage}"
        lines.append(f"X{prefix}{stage} {bottom} {gate} {top} {body} {kit.full_name(model)} "
                     f"w={ngspice.number(w)} l={ngspice.number(l)}")
    return lines


def _columns(prefix, drain, gate, source, body, unit, count):
    """count series columns of a unit in parallel, each its own stack."""
    lines = []
    for column in range(1, count + 1):
        lines += _stack(f"{prefix}c{column}s", drain, gate, source, body, unit["model"], unit["w"], unit["l"],
                        unit["series"])
    return lines


def _units(prefix, drain, gate, source, body, model, size, count):
    return [f"X{prefix}u{index} {drain} {gate} {source} {body} {kit.full_name(model)} "
            f"w={ngspice.number(size['w'])} l={ngspice.number(size['l'])}" for index in range(1, count + 1)]


def _chain(prefix, top, bottom, units, taps, resistor):
    """units resistor units from top to bottom; taps maps a net to the units
    between it and top."""
    names = {0: top, units: bottom} | {count: net for net, count in taps.items()}
    nodes = [names.get(index, f"{prefix}_{index}") for index in range(units + 1)]
    return [f"X{prefix}{index} {nodes[index - 1]} {nodes[index]} 0 {kit.full_name(resistor['model'])} "
            f"l={ngspice.number(resistor['l'])}" for index in range(1, units + 1)]


def nmos_deck(spec, temps):
    nmos, resistor = spec.units["nmos"], spec.units["resistor"]
    start, stop, step = VGS_SWEEP
    lines = _header(spec, "nmos unit and resistor unit", temps)
    lines += [
        "Vgate  gate  0 0",
        f"Vdrain drain 0 {ngspice.number(spec.characterise['drain_m6'])}",
        *_stack("unit", "drain", "gate", "0", "0", nmos["model"], nmos["w"], nmos["l"], nmos["series"]),
        f"Vres   rtop  0 {RES_BIAS}",
        f"Xres   rtop  0 0 {kit.full_name(resistor['model'])} l={ngspice.number(resistor['l'])}",
        ".control",
    ]
    for index, temp in enumerate(temps):
        lines += [
            f"option temp = {ngspice.number(temp)}",
            "op",
            f"let runit = {RES_BIAS} / i(Vres) * -1",
            'echo "runit = $&runit"',
            f"dc Vgate {start} {stop} {step}",
            f"wrdata nmos_{index}.dat -i(Vdrain)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pmos_deck(spec, temps, column_currents, bias):
    """The PTAT and CTAT diodes with their self-biased cascodes and bias
    resistors, and one output of two columns and its cascode for each
    mirror, drained where the circuit holds it."""
    pmos, nmos, fixed, resistor = spec.units["pmos"], spec.units["nmos"], spec.fixed, spec.units["resistor"]
    model, cascode = pmos["model"], fixed["cascode"]
    vdd = spec.vdd_nominal
    top = max(spec.taps.values())
    char = spec.characterise
    m2, m7 = fixed["m2_columns"], fixed["m7_columns"]
    lines = _header(spec, "cascoded pmos mirrors and startup leg", temps)
    lines += [
        f"Vdd   vdd  0 {ngspice.number(vdd)}",
        f"Vleg  vleg 0 {ngspice.number(vdd)}",

        # PTAT diode
        f"Idiode pbc 0 {ngspice.number(m2 * 1e-9)}",
        *_columns("m2", "x2", "pb", "vdd", "vdd", pmos, m2),
        *_units("m2c", "pb", "pbc", "x2", "vdd", model, cascode, -(-m2 // 2)),
        *_chain("rb2", "pb", "pbc", bias["rb2"], {"pbo": bias["pbo"]}, resistor),

        # CTAT diode
        f"Ictat pcc 0 {ngspice.number(m7 * 1e-9)}",
        *_columns("m7", "x7", "pc", "vdd", "vdd", pmos, m7),
        *_units("m7c", "pc", "pcc", "x7", "vdd", model, cascode, -(-m7 // 2)),
        *_chain("rb7", "pc", "pcc", bias["rb7"], {"pco": bias["pco"]}, resistor),

        # outputs
        *_columns("m1", "x1", "pb", "vdd", "vdd", pmos, fixed["m1_columns"]),
        *_units("m1c", "dlow", "pbc", "x1", "vdd", model, cascode, -(-fixed["m1_columns"] // 2)),
        f"Vlow  dlow 0 {ngspice.number(char['drain_m1'])}",
        *_columns("m10", "x10", "pb", "vdd", "vdd", pmos, 2),
        *_units("m10c", "dtop", "pbo", "x10", "vdd", model, cascode, 1),
        f"Vtop  dtop 0 {ngspice.number(top)}",
        *_columns("m5", "x5", "pb", "vdd", "vdd", pmos, 2),
        *_units("m5c", "dm5", "pbc", "x5", "vdd", model, cascode, 1),
        f"Vm5   dm5  0 {ngspice.number(char['drain_m6'])}",
        *_columns("m14", "x14", "pb", "vdd", "vdd", pmos, 2),
        *_units("m14c", "dz", "pbc", "x14", "vdd", model, cascode, 1),
        f"Vz    dz   0 {ngspice.number(char['drain_z'])}",
        *_columns("m9", "x9", "pc", "vdd", "vdd", pmos, 2),
        *_units("m9c", "dtop7", "pco", "x9", "vdd", model, cascode, 1),
        f"Vtop7 dtop7 0 {ngspice.number(top)}",

        # startup leg, with st pulled to vdd by P1
        *_stack("n1", "vleg", "vleg", "0", "0", nmos["model"], fixed["n1"]["w"], fixed["n1"]["l"],
                fixed["n1"].get("series", 1)),
        ".control",
    ]
    for temp in temps:
        lines.append(f"option temp = {ngspice.number(temp)}")
        for current in column_currents:
            value = ngspice.number(current)
            lines += [
                f"alter Idiode dc = {ngspice.number(current * m2)}",
                f"alter Ictat dc = {ngspice.number(current * m7)}",
                "op",
                f'echo "current = {value}"',
                "let vsg = v(vdd) - v(pb)",
                'echo "vsg = $&vsg"',
                f"let low = i(Vlow) / ({value} * {fixed['m1_columns']})",
                'echo "low = $&low"',
                f"let top = i(Vtop) / ({value} * 2)",
                'echo "top = $&top"',
                f"let m5 = i(Vm5) / ({value} * 2)",
                'echo "m5 = $&m5"',
                f"let z = i(Vz) / ({value} * 2)",
                'echo "z = $&z"',
                f"let top7 = i(Vtop7) / ({value} * 2)",
                'echo "top7 = $&top7"',
                "let leg = -i(Vleg)",
                'echo "leg = $&leg"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(spec, temps, points, bias):
    """M3 and M4 with their cascodes M3C and M4C and the bias resistor RB3,
    M3's branch fed at ngc and M4 drawn from its source. points: for each
    temperature, (M4 current, M3 current) of each run."""
    nmos, fixed, resistor = spec.units["nmos"], spec.fixed, spec.units["resistor"]
    model, cascode = nmos["model"], fixed["pair_cascode"]
    unit = {"model": model, "w": nmos["w"], "l": nmos["l"], "series": nmos["series"]}
    lines = _header(spec, "M3 and M4 with their cascodes at forced currents", temps)
    lines += [
        "I3   0  ngc 1n",
        *_chain("rb3", "ngc", "ng", bias["rb3"], {}, resistor),
        *_units("m3c", "ng", "ngc", "x3", "0", model, cascode, fixed["m3c_units"]),
        *_columns("m3", "x3", "ng", "0", "0", unit, fixed["m3_units"]),
        *_columns("m4", "x4", "ng", "s4", "0", unit, fixed["m4_units"]),
        *_units("m4c", "y4", "ngc", "x4", "0", model, cascode, fixed["m4c_units"]),
        f"Vy4  y4 0 {ngspice.number(spec.characterise['drain_y4'])}",
        "I4   s4 0 1n",
        ".control",
    ]
    for temp, runs in zip(temps, points):
        lines.append(f"option temp = {ngspice.number(temp)}")
        for current, current3 in runs:
            lines += [
                f"alter I3 dc = {ngspice.number(current3)}",
                f"alter I4 dc = {ngspice.number(current)}",
                "op",
                f'echo "current = {ngspice.number(current)}"',
                'echo "dvgs = $&v(s4)"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _chunks(temps):
    count = min(CHUNKS, len(temps))
    return [temps[index::count] for index in range(count)]


def _take(values, key, count, source):
    found = values.get(key, [])
    if len(found) != count:
        raise CuttapError(f"characterise: {source}: expected {count} values of {key}, got {len(found)}")
    return found


def run(spec, bias, folder, workers=None, progress=None):
    """Sweep the kit's devices at the sizes and voltages of the design, with
    the cascode bias resistors of bias."""
    start = time.monotonic()
    folder = Path(folder)
    grid, temps = temperatures(spec)
    nmos = spec.units["nmos"]
    tables = Tables(temps=temps, grid=grid, t0=spec.temp_nominal, unit_w=nmos["w"], unit_l=nmos["l"] * nmos["series"])
    columns = log_points(*spec.characterise["column_range"], spec.characterise["currents"])
    currents = log_points(*spec.characterise["current_range"], spec.characterise["currents"])
    chunks = _chunks(temps)

    # nmos, resistor and pmos
    jobs = []
    for index, chunk in enumerate(chunks):
        jobs.append((nmos_deck(spec, chunk), folder / f"nmos_{index}", "nmos"))
        jobs.append((pmos_deck(spec, chunk, columns, bias), folder / f"pmos_{index}", "pmos"))
    results = ngspice.run_all(jobs, workers, progress)
    for index, chunk in enumerate(chunks):
        nmos_values, pmos_values = results[2 * index], results[2 * index + 1]
        source = folder / f"nmos_{index}"
        resistances = _take(nmos_values, "runit", len(chunk), source)
        for position, temp in enumerate(chunk):
            tables.resistor[temp] = resistances[position]
            rows = ngspice.read_table(source / f"nmos_{position}.dat", 2)
            tables.nmos[temp] = [(vgs, current) for vgs, current in rows if current > 0]
            if len(tables.nmos[temp]) < 10:
                raise CuttapError(f"characterise: {source}: the nmos sweep at {temp:g} C has too few points with current")
        source = folder / f"pmos_{index}"
        count = len(chunk) * len(columns)
        rows = list(zip(*[_take(pmos_values, key, count, source) for key in COLUMN_KEYS]))
        for position, temp in enumerate(chunk):
            tables.pmos[temp] = rows[position * len(columns):(position + 1) * len(columns)]
    tables.runs += len(jobs)

    # M3/M4 pair, with M3 fed through M1
    fixed = spec.fixed
    jobs = []
    for index, chunk in enumerate(chunks):
        points = []
        for temp in chunk:
            runs = []
            for current in currents:
                per_column = current / fixed["m2_columns"]
                ratio = tables.column(temp, per_column, "low") * fixed["m1_columns"] / fixed["m2_columns"]
                runs.append((current, current * ratio))
            points.append(runs)
        jobs.append((pair_deck(spec, chunk, points, bias), folder / f"pair_{index}", "pair"))
    results = ngspice.run_all(jobs, workers, progress)
    for index, chunk in enumerate(chunks):
        source = folder / f"pair_{index}"
        count = len(chunk) * len(currents)
        rows = list(zip(*[_take(results[index], key, count, source) for key in ("current", "dvgs")]))
        for position, temp in enumerate(chunk):
            tables.pair[temp] = rows[position * len(currents):(position + 1) * len(currents)]
    tables.runs += len(jobs)

    tables.seconds = time.monotonic() - start
    return tables
