# ==============================================================================
# cascode.py          cascode bias resistors from saturation margins
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from cuttap import expand, kit, netlist, ngspice, reference, sizing
from cuttap.errors import CuttapError

# Devices below a cascode, by the resistor count that sets their drain: the
# PMOS mirrors under pbc, M10 under pbo, M3/M4 under ngc, M7 under pcc and M9
# under pco. Adding one unit to a count adds one unit's drop to their |VDS|.
# M14 and M14C are left out, because at the lowest supply the three diodes
# of the z branch want more than the supply and pull them into triode, as
# they do M4D and M8D.
LOWER = {
    "rb2": ("M1", "M2", "M5"),
    "pbo": ("M10",),
    "rb3": ("M3", "M4"),
    "rb7": ("M7",),
    "pco": ("M9",),
}
CASCODES = ("M1C", "M2C", "M5C", "M10C", "M3C", "M4C", "M7C", "M9C")

# The resistor whose unit drop moves each count
DROP = {"rb2": "rb2", "pbo": "rb2", "rb3": "rb3", "rb7": "rb7", "pco": "rb7"}

# Nets of each bias resistor, top end first
ENDS = {"rb2": ("pb", "pbc"), "rb3": ("ngc", "ng"), "rb7": ("pc", "pcc")}

RETRY = "optran 0 0 0 1u 300u 30u"


@dataclass
class Point:
    corner:  str
    temp:    float
    margins: dict = field(default_factory=dict)
    drops:   dict = field(default_factory=dict)


@dataclass
class Choice:
    bias:    dict
    points:  list
    rounds:  int

    def least(self, name):
        """(margin, corner, temp) of a device where its margin is least."""
        point = min(self.points, key=lambda point: point.margins[name])
        return point.margins[name], point.corner, point.temp


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def drain_instance(device):
    """Instance path, below the bench's Xdut, of the piece at the drain of
    the first column or unit of a device."""
    suffix = expand.instance_suffix(device, 1, device.series)
    return f"xdut.x{device.name.lower()}{suffix}.m{kit.full_name(device.model)}"


def deck(spec, cell, netlist_path, corner, temp, vdd, bias):
    """Checked operating point at one corner, with a second try from a
    transient power-up, and the margin |VDS| - |VDsat| of every device."""
    lines = [f"* cascode margins at {corner}, {temp:g} C, {vdd:g} V", *kit.corner_lines(spec.kit, corner),
             f".include {netlist_path}", f".temp {ngspice.number(temp)}", f".param vdd={ngspice.number(vdd)}",
             "Vsupply vdd 0 {vdd}", "Xdut vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap",
             ".nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2",
             ".nodeset v(xdut.pb)={vdd - 1.2} v(xdut.pbc)={vdd - 1.45} v(xdut.pc)={vdd - 1.25} v(xdut.pcc)={vdd - 1.45}",
             ".nodeset v(xdut.ng)=0.6 v(xdut.ngc)=0.8 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.6",
             ".nodeset v(xdut.x3)=0.2 v(xdut.x4)=0.26 v(xdut.z)=1.9",
             ".option noopiter", ".control", "op"]
    # Each tap within 10 % of its target: the kit's resistor body also admits
    # a state of several times the working current with the taps in order.
    check = " & ".join([*(f"abs(v({tap}) / {ngspice.number(value)} - 1) <= 0.1" for tap, value in spec.taps.items()),
                        "v(vref_0p2) < v(vref_1p0)", "v(vref_1p0) < v(vref_2p0)", "v(vref_2p0) < v(vdd)",
                        "v(xdut.pb) < v(vdd)", "v(xdut.pc) < v(vdd)", "v(xdut.ng) > 0.1"])
    lines += ["let alive = 0", f"if {check}", "  let alive = 1", "end",
              "if alive < 1", f"  {RETRY}", "  op", f"  if {check}", "    let alive = 1", "  end", "end",
              'echo "alive = $&alive"']
    for name in _watched():
        path = drain_instance(cell.device(name))
        lines += [f"let margin = abs(@m.{path}[vds]) - abs(@m.{path}[vdsat])",
                  f'echo "margin_{name.lower()} = $&margin"']
    for key, (upper, lower) in ENDS.items():
        lines += [f"let drop = (v(xdut.{upper}) - v(xdut.{lower})) / {bias[key]}", f'echo "drop_{key} = $&drop"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(spec, counts, heights, bias, folder, workers=None, progress=None):
    """Margins and unit drops at every corner and temperature of the bias
    section, at the lowest supply, on the netlist of these sizes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{spec.cell}.toml"
    path.write_text(reference.sizing_text(spec, counts, heights, bias, [], spec.path))
    cell = sizing.read(path)
    netlist_path = netlist.write(cell, folder / f"{spec.cell}.spice").resolve()

    vdd = spec.vdd[0]
    conditions = [(corner, temp) for corner in spec.bias["corners"] for temp in spec.bias["temps"]]
    jobs = [(deck(spec, cell, netlist_path, corner, temp, vdd, bias), folder / f"{corner}_{temp:g}", "margin")
            for corner, temp in conditions]
    results = ngspice.run_all(jobs, workers, progress)

    points = []
    for (corner, temp), values in zip(conditions, results):
        where = folder / f"{corner}_{temp:g}"
        if values.get("alive") != [1.0]:
            raise CuttapError(f"cascode: no working operating point at {corner}, {temp:g} C, {vdd:g} V; see {where}")
        point = Point(corner, temp)
        for name in _watched():
            point.margins[name] = _one(values, f"margin_{name.lower()}", where)
        for key in ENDS:
            point.drops[key] = _one(values, f"drop_{key}", where)
            if point.drops[key] <= 0:
                raise CuttapError(f"cascode: {key.upper()} carries no current at {corner}, {temp:g} C; see {where}")
        points.append(point)
    return points


def _watched():
    return [*dict.fromkeys(name for names in LOWER.values() for name in names), *CASCODES]


def _one(values, key, where):
    found = values.get(key, [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise CuttapError(f"cascode: {where}: expected one value of {key}, got {found}")
    return found[0]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def steps(points, target):
    """Units to add to each count (fewer where negative) so that every lower
    device keeps target of margin at its worst point, taking each unit as
    one unit's drop at that point."""
    result = {}
    for key, names in LOWER.items():
        needed = []
        for point in points:
            drop = point.drops[DROP[key]]
            for name in names:
                needed.append(math.ceil((target - point.margins[name]) / drop - 1e-9))
        result[key] = max(needed)
    return result


def apply(bias, moves, floors):
    """New counts, none below a count known too short; a tap stays inside
    its resistor and every count keeps one unit."""
    new = {key: max(1, floors.get(key, 1), bias[key] + moves.get(key, 0)) for key in bias}
    new["rb2"] = max(new["rb2"], new["pbo"] + 1)
    new["rb7"] = max(new["rb7"], new["pco"] + 1)
    return new


def choose(spec, counts, heights, start, folder, workers=None, progress=None):
    """The fewest units that keep every lower device inside the margin,
    found from operating points over at most the rounds of the bias
    section. A count once seen short of the margin is never tried again, so
    the steps can't swing between two counts."""
    bias = dict(start)
    target = spec.bias["margin"]
    floors = {}
    for round_index in range(1, spec.bias["rounds"] + 1):
        points = measure(spec, counts, heights, bias, Path(folder) / f"round_{round_index}", workers, progress)
        moves = steps(points, target)
        for key, move in moves.items():
            if move > 0:
                floors[key] = max(floors.get(key, 1), bias[key] + 1)
        moved = apply(bias, moves, floors)
        if moved == bias:
            return Choice(bias, points, round_index)
        bias = moved
    raise CuttapError(f"cascode: the bias resistors still moved after {spec.bias['rounds']} rounds "
                      f"(last step {moves}); widen bias.rounds or start nearer")
