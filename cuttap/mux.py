# ==============================================================================
# mux.py          gate sizing of the tap-select mux
# ==============================================================================

import itertools
import math
import time
from dataclasses import dataclass
from pathlib import Path

from cuttap import expand, kit, netlist, ngspice
from cuttap.errors import CuttapError
from cuttap.reference import section, toml_table, toml_value

CORNERS    = ("tt", "ss", "ff", "sf", "fs")
NFET       = "nfet_g5v0d10v5"
PFET       = "pfet_g5v0d10v5"
CELL       = "tapmux3"
INPUTS     = 3
PINS       = ["vdd", "vss", "in0", "in1", "in2", "sel0", "sel1", "en", "out"]
INPUT_PINS = ["in0", "in1", "in2", "sel0", "sel1", "en"]

# Gate fingers: width in um, lengths tried in um, count of fingers
FINGER_W   = 5.0
LENGTHS    = (0.5, 0.6, 0.8, 1.0)
FINGERS    = range(1, expand.MAX_FINGERS + 1)

# Decoder devices, W and L in um
LOGIC_N    = (1.0, 0.5)
LOGIC_P    = (2.0, 0.5)

# Sweep of the input, and the voltage across a gate that measures it
VIN_STEPS  = 36
PROBE_V    = 0.001

# An open finger may read a few pS either way; more than this is a fault
NOISE_SIEMENS = 1e-9


@dataclass
class Point:
    corner: str
    vdd:    float
    temp:   float
    vin:    float = None
    tap:    float = None
    out:    float = None

    def __str__(self):
        text = f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"
        if self.vin is not None:
            text += f", input {self.vin:.2f} V"
        if self.tap is not None:
            text += f", tap {self.tap:g} V with out at {self.out:g} V"
        return text


@dataclass
class Tables:
    on:    list          # (point, {(kind, length): siemens of one finger})
    leak:  list          # (point, {(kind, length): amperes into the tap})
    runs:  int
    seconds: float


@dataclass
class Choice:
    lengths:  tuple       # (nmos, pmos) in um
    fingers:  tuple       # (nmos, pmos)
    ron:      float       # ohm, worst
    ron_at:   Point
    leak:     float       # ampere, largest magnitude
    leak_at:  Point
    area:     float       # um2 of gate, both devices
    meets:    str         # both, leakage or neither


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def parse_number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CuttapError(f"mux: {name}: not a number: {text!r}")
    if not math.isfinite(value):
        raise CuttapError(f"mux: {name}: not a finite number: {text!r}")
    return value


def parse_range(text, name):
    """'low:high' with low below high."""
    if text is None or text.count(":") != 1:
        raise CuttapError(f"mux: {name}: give a range as low:high, not {text!r}")
    low, high = (parse_number(part, name) for part in text.split(":"))
    if not low < high:
        raise CuttapError(f"mux: {name}: the low end {low:g} must lie below the high end {high:g}")
    return low, high


def check(inputs, vin, vdd, tmin, tmax, ron_max, leak_max):
    if inputs != INPUTS:
        raise CuttapError(f"mux: --inputs: only {INPUTS} inputs are built (two select bits, code 11 opens every gate), not {inputs}")
    if vin[0] < 0:
        raise CuttapError(f"mux: --vin: inputs below vss ({vin[0]:g} V) are not switched")
    if vdd[0] <= 0:
        raise CuttapError(f"mux: --vdd: the supply must be positive, not {vdd[0]:g} V")
    if vin[1] >= vdd[0]:
        raise CuttapError(f"mux: --vin, --vdd: the top input {vin[1]:g} V must lie below the lowest supply {vdd[0]:g} V")
    if not tmin < tmax:
        raise CuttapError(f"mux: --tmin: {tmin:g} C must lie below --tmax {tmax:g} C")
    if ron_max <= 0 or leak_max <= 0:
        raise CuttapError("mux: --ron and --leak must be positive")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _finger(name, drain, gate, source, body, model, length):
    geometry = expand.junctions(FINGER_W, 3, 2)
    sizes = " ".join(f"{key}={ngspice.number(value)}" for key, value in geometry.items())
    return (f"X{name} {drain} {gate} {source} {body} {kit.full_name(model)} "
            f"w={ngspice.number(FINGER_W)} l={ngspice.number(length)} {sizes}")


def leak_pairs(vin):
    """(tap, out) of every open gate: each tap with out at the far end."""
    low, high = vin
    middle = round((low + high) / 2, 6)
    return [(low, high), (middle, low), (middle, high), (high, low)]


def deck(kit_name, point, vin, leak):
    """One finger of each device and length, on at the corner, swept over the
    input; with leak, every pair of tap and out at the open gate too."""
    step = (vin[1] - vin[0]) / VIN_STEPS
    lines = [
        f"* tapmux3 gate fingers at {point}",
        ngspice.model_line(kit_name, point.corner),
        f".temp {ngspice.number(point.temp)}",
        "",
        f"Vsupply vdd 0 {ngspice.number(point.vdd)}",
        f"Vin     in  0 {ngspice.number(vin[0])}",
    ]
    vectors = []
    # Each finger twice, with its drain just above the input and at the input,
    # so that the junction current of the drain drops out of the difference.
    # The source stays on the input, as it does in the cell.
    for index, length in enumerate(LENGTHS):
        for kind, gate, body, model in (("n", "vdd", "0", NFET), ("p", "0", "vdd", PFET)):
            for side, volts in (("a", PROBE_V), ("b", 0)):
                name = f"{kind}{index}{side}"
                lines.append(f"V{name} d{name} in {volts}")
                lines.append(_finger(name, f"d{name}", gate, "in", body, model, length))
        vectors += [f"gn{index}", f"gp{index}"]

    # Open gates: the drain is the tap, as the cell draws it
    echoes = []
    if leak:
        for pair, (tap, out) in enumerate(leak_pairs(vin)):
            for index, length in enumerate(LENGTHS):
                for kind, gate, body, model in (("n", "0", "0", NFET), ("p", "vdd", "vdd", PFET)):
                    name = f"{kind}{index}_{pair}"
                    lines.append(f"Vt{name} t{name} 0 {ngspice.number(tap)}")
                    lines.append(f"Vo{name} o{name} 0 {ngspice.number(out)}")
                    lines.append(_finger(f"l{name}", f"t{name}", gate, f"o{name}", body, model, length))
                    echoes.append(f'echo "leak_{name} = $&i(Vt{name})"')

    lines += [".control"]
    if leak:
        lines += ["op", *echoes]
    lines += [
        f"dc Vin {ngspice.number(vin[0])} {ngspice.number(vin[1])} {ngspice.number(step)}",
        *[f"let g{kind}{index} = (i(V{kind}{index}b) - i(V{kind}{index}a)) / {PROBE_V}"
          for index in range(len(LENGTHS)) for kind in "np"],
        "wrdata on.dat " + " ".join(vectors),
        "let points = length(v(in))",
        'echo "points = $&points"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def points(vdd, tmin, tmax):
    return [Point(corner, supply, temp) for corner in CORNERS for supply in vdd for temp in (tmin, tmax)]


def characterise(kit_name, vin, vdd, tmin, tmax, folder, workers=None, progress=None):
    start = time.monotonic()
    folder = Path(folder)
    grid = points(vdd, tmin, tmax)
    jobs = [(deck(kit_name, point, vin, point.temp == tmax), folder / f"gate_{index}", "gate")
            for index, point in enumerate(grid)]
    results = ngspice.run_all(jobs, workers, progress)

    on, leak = [], []
    columns = 2 * 2 * len(LENGTHS)
    for index, (point, values) in enumerate(zip(grid, results)):
        path = folder / f"gate_{index}" / "on.dat"
        rows = ngspice.read_table(path, columns)
        if values.get("points") != [VIN_STEPS + 1] or len(rows) != VIN_STEPS + 1:
            raise CuttapError(f"mux: {path}: expected {VIN_STEPS + 1} points, got {len(rows)}")
        for row in rows:
            conductance = {}
            for position, length in enumerate(LENGTHS):
                conductance[("n", length)] = row[4 * position + 1]
                conductance[("p", length)] = row[4 * position + 3]
            if min(conductance.values()) < -NOISE_SIEMENS:
                raise CuttapError(f"mux: {path}: negative conductance at {point}")
            on.append((Point(point.corner, point.vdd, point.temp, vin=row[0]), conductance))
        if point.temp != tmax:
            continue
        for pair, (tap, out) in enumerate(leak_pairs(vin)):
            currents = {}
            for position, length in enumerate(LENGTHS):
                for kind in ("n", "p"):
                    key = f"leak_{kind}{position}_{pair}"
                    if len(values.get(key, [])) != 1:
                        raise CuttapError(f"mux: {folder / f'gate_{index}'}: no value of {key}")
                    currents[(kind, length)] = values[key][0]
            leak.append((Point(point.corner, point.vdd, point.temp, tap=tap, out=out), currents))
    return Tables(on, leak, len(jobs), time.monotonic() - start)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def evaluate(tables, lengths, fingers):
    """Worst on-resistance and largest leakage of one pair of gate devices."""
    (length_n, length_p), (count_n, count_p) = lengths, fingers
    worst = None
    for point, conductance in tables.on:
        total = count_n * conductance[("n", length_n)] + count_p * conductance[("p", length_p)]
        if total <= 0:
            raise CuttapError(f"mux: no conduction at {point}")
        if worst is None or 1 / total > worst[0]:
            worst = (1 / total, point)
    largest = None
    for point, currents in tables.leak:
        current = abs(count_n * currents[("n", length_n)] + count_p * currents[("p", length_p)])
        if largest is None or current > largest[0]:
            largest = (current, point)
    if worst is None or largest is None:
        raise CuttapError("mux: the characterisation holds no points")
    area = FINGER_W * (count_n * length_n + count_p * length_p)
    return worst, largest, area


def choose(tables, ron_max, leak_max):
    """Leakage first, then on-resistance, then the least gate area, which
    sets the charge that a gate puts on the taps at a select change."""
    options = []
    for length_n, length_p in itertools.product(LENGTHS, LENGTHS):
        for count_n, count_p in itertools.product(FINGERS, FINGERS):
            (ron, ron_at), (leak, leak_at), area = evaluate(tables, (length_n, length_p), (count_n, count_p))
            meets = "both" if leak <= leak_max and ron <= ron_max else "leakage" if leak <= leak_max else "neither"
            options.append(Choice((length_n, length_p), (count_n, count_p), ron, ron_at, leak, leak_at, area, meets))
    both = [option for option in options if option.meets == "both"]
    if both:
        return min(both, key=lambda option: (option.area, option.ron, option.leak))
    leaking = [option for option in options if option.meets == "leakage"]
    if leaking:
        return min(leaking, key=lambda option: (option.ron, option.area))
    return min(options, key=lambda option: (option.leak, option.ron))


def worst_by_condition(tables, choice):
    """Worst on-resistance at each supply and temperature over the corners
    and the inputs, and the largest leakage at each supply."""
    (length_n, length_p), (count_n, count_p) = choice.lengths, choice.fingers
    ron, leak = {}, {}
    for point, conductance in tables.on:
        value = 1 / (count_n * conductance[("n", length_n)] + count_p * conductance[("p", length_p)])
        key = (point.vdd, point.temp)
        if key not in ron or value > ron[key][0]:
            ron[key] = (value, point)
    for point, currents in tables.leak:
        value = abs(count_n * currents[("n", length_n)] + count_p * currents[("p", length_p)])
        key = (point.vdd, point.temp)
        if key not in leak or value > leak[key][0]:
            leak[key] = (value, point)
    return ron, leak


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def _device(name, unit, drain, gate, source, body, fingers=1):
    fields = {"name": name, "unit": unit, "d": drain, "g": gate, "s": source, "b": body}
    if fingers > 1:
        fields["units"] = fingers
    return fields


def devices(choice):
    """Gates, select inverters, NAND decoders and gate drivers."""
    count_n, count_p = choice.fingers
    gates, inverters, decoders, drivers = [], [], [], []
    for index in range(INPUTS):
        tap, on, off = f"in{index}", f"on{index}", f"on{index}_b"
        gates.append(_device(f"G{index}N", "gate_n", tap, on, "out", "vss", count_n))
        gates.append(_device(f"G{index}P", "gate_p", tap, off, "out", "vdd", count_p))
    for bit in range(2):
        inverters.append(_device(f"S{bit}N", "logic_n", f"sel{bit}_b", f"sel{bit}", "vss", "vss"))
        inverters.append(_device(f"S{bit}P", "logic_p", f"sel{bit}_b", f"sel{bit}", "vdd", "vdd"))

    # code sel1 sel0: 00 in0, 01 in1, 10 in2
    for index in range(INPUTS):
        high = "sel1_b" if index < 2 else "sel1"
        low = "sel0" if index == 1 else "sel0_b"
        off = f"on{index}_b"
        stack = [("en", "vss", f"a{index}_1"), (high, f"a{index}_1", f"a{index}_2"), (low, f"a{index}_2", off)]
        for stage, (gate, source, drain) in enumerate(stack, 1):
            decoders.append(_device(f"A{index}N{stage}", "logic_n", drain, gate, source, "vss"))
        for stage, (gate, _, _) in enumerate(stack, 1):
            decoders.append(_device(f"A{index}P{stage}", "logic_p", off, gate, "vdd", "vdd"))
        drivers.append(_device(f"D{index}N", "logic_n", f"on{index}", off, "vss", "vss"))
        drivers.append(_device(f"D{index}P", "logic_p", f"on{index}", off, "vdd", "vdd"))
    return [("Gates", gates), ("Select inverters", inverters), ("Decoder", decoders), ("Gate drivers", drivers)]


def sizing_text(choice, kit_name, notes):
    length_n, length_p = choice.lengths
    lines = [
        "# " + "=" * 78,
        f"# {CELL}.toml          device sizes of the tap-select mux",
        "# " + "=" * 78,
        "# Generated by cuttap/mux.py (cuttap mux). Run the command again rather than",
        "# editing this file.",
        "#",
        *[f"# {line}" for line in notes],
        "",
        f'cell   = "{CELL}"',
        f'kit    = "{kit_name}"',
        "pins   = " + toml_value(PINS),
        "inputs = " + toml_value(INPUT_PINS),
        *section("Units"),
    ]
    lines += toml_table("[unit.gate_n]", {"model": NFET, "w": FINGER_W, "l": length_n})
    lines += toml_table("[unit.gate_p]", {"model": PFET, "w": FINGER_W, "l": length_p})
    lines += toml_table("[unit.logic_n]", {"model": NFET, "w": LOGIC_N[0], "l": LOGIC_N[1]})
    lines += toml_table("[unit.logic_p]", {"model": PFET, "w": LOGIC_P[0], "l": LOGIC_P[1]})
    for title, entries in devices(choice):
        lines += section(title)
        for fields in entries:
            lines += toml_table("[[device]]", fields)
    return "\n".join(lines) + "\n"


def notes(choice):
    return [
        f"Gates of {choice.fingers[0]} NMOS fingers at L {choice.lengths[0]:g} um and "
        f"{choice.fingers[1]} PMOS fingers at L {choice.lengths[1]:g} um, {FINGER_W:g} um each.",
        f"Worst on-resistance {choice.ron / 1e3:.3f} kOhm at {choice.ron_at}.",
        f"Largest leakage {choice.leak * 1e9:.4f} nA at {choice.leak_at}.",
    ]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@dataclass
class Result:
    tables:  Tables
    choice:  Choice
    ron:     dict
    leak:    dict
    sizing:  Path
    netlist: Path
    seconds: float


def run(kit_name, vin, vdd, tmin, tmax, ron_max, leak_max, sizing_path=None, netlist_path=None,
        build="build", workers=None, progress=True):
    from cuttap import sizing as sizing_reader

    start = time.monotonic()
    kit.check_kit(kit_name, "mux: --kit")
    kit.model_library(kit_name)
    report = ngspice.show_progress("gate sweeps") if progress else None
    tables = characterise(kit_name, vin, vdd, tmin, tmax, Path(build) / "mux" / CELL, workers, report)
    choice = choose(tables, ron_max, leak_max)
    ron, leak = worst_by_condition(tables, choice)

    sizing_path = Path(sizing_path or f"sizing/{CELL}.toml")
    netlist_path = Path(netlist_path or f"netlist/{CELL}.spice")
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    sizing_path.write_text(sizing_text(choice, kit_name, notes(choice)))
    netlist.write(sizing_reader.read(sizing_path), netlist_path, str(sizing_path))
    return Result(tables, choice, ron, leak, sizing_path, netlist_path, time.monotonic() - start)


def report(result, ron_max, leak_max):
    choice = result.choice
    lines = [
        f"gate NMOS   {choice.fingers[0]} x W {FINGER_W:g} um, L {choice.lengths[0]:g} um",
        f"gate PMOS   {choice.fingers[1]} x W {FINGER_W:g} um, L {choice.lengths[1]:g} um",
        f"gate area   {choice.area:.1f} um2 for each input",
        f"worst Ron   {choice.ron / 1e3:.3f} kOhm at {choice.ron_at} (target {ron_max / 1e3:g} kOhm)",
        f"worst leak  {choice.leak * 1e9:.4f} nA at {choice.leak_at} (target {leak_max * 1e9:g} nA)",
        "",
        "supply   temp      worst Ron     at",
    ]
    for (supply, temp), (value, point) in sorted(result.ron.items()):
        lines.append(f"{supply:4.1f} V  {temp:5.0f} C  {value / 1e3:8.3f} kOhm  {point.corner}, input {point.vin:.2f} V")
    lines += ["", "supply   temp      largest leak  at"]
    for (supply, temp), (value, point) in sorted(result.leak.items()):
        lines.append(f"{supply:4.1f} V  {temp:5.0f} C  {value * 1e9:8.4f} nA    {point.corner}, tap {point.tap:g} V, out {point.out:g} V")
    if choice.meets != "both":
        missed = "on-resistance" if choice.meets == "leakage" else "leakage and on-resistance"
        lines += ["", f"warning: no size tried meets the {missed} target; the nearest is written"]
    lines.append("")
    lines.append(f"{result.tables.runs} ngspice runs, sweeps {result.tables.seconds:.1f} s, whole command {result.seconds:.1f} s")
    return "\n".join(lines)
