# ==============================================================================
# solve.py          Eq. 21 zero-TC ratio and unit counts
# ==============================================================================

import itertools
import math
from dataclasses import dataclass, field

from cuttap import kit, ladder, tempco
from cuttap.characterise import KELVIN, line_fit, thermal_voltage
from cuttap.errors import CuttapError

NOT_POSITIVE = "solve: the zero-TC ratio of Eq. 21 is not positive, so no PTAT and CTAT sum is flat in temperature"

BISECTION_STEPS = 60


# ------------------------------------------------------------------------------
# Resistor temperature coefficient
# ------------------------------------------------------------------------------

def with_resistor_tc(tables, coefficient):
    """The unit resistance of the tables times the body's own temperature
    factor, which ngspice leaves out, taken against the nominal temperature
    so that the taps stay where they are solved there. The heads, a few
    tenths of a per cent of the unit, are scaled too."""
    nominal = tempco.factor(coefficient, tables.t0)
    for temp in list(tables.resistor):
        tables.resistor[temp] *= tempco.factor(coefficient, temp) / nominal
    return tables


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

def ptat_current(tables, temp, r1_ohms):
    """Current of M4 where dVGS34 at that current equals the drop on R1."""
    low, high = tables.pair_range(temp)

    def excess(current):
        return tables.dvgs(temp, current) - current * r1_ohms

    if excess(low) < 0 or excess(high) > 0:
        raise CuttapError(f"solve: the PTAT loop with R1 = {r1_ohms / 1e3:.1f} kOhm settles outside the swept "
                          f"currents {low * 1e6:.3f} to {high * 1e6:.3f} uA at {temp:g} C")
    for _ in range(BISECTION_STEPS):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass
class Bias:
    """The PTAT loop and the bias of M6 at each temperature, for one R1."""
    i2:   dict = field(default_factory=dict)
    dvgs: dict = field(default_factory=dict)
    i5:   dict = field(default_factory=dict)
    vgs6: dict = field(default_factory=dict)


def bias(spec, tables, r1_units):
    fixed = spec.fixed
    result = Bias()
    for temp in tables.temps:
        r1 = tables.resistor[temp] * r1_units / fixed["r1_strings"]
        current = ptat_current(tables, temp, r1)
        per_column = current / fixed["m2_columns"]
        result.i2[temp] = current
        result.dvgs[temp] = tables.dvgs(temp, current)
        result.i5[temp] = tables.column(temp, per_column, "m5") * per_column * fixed["m5_columns"]
        result.vgs6[temp] = tables.vgs(temp, result.i5[temp] / fixed["m6_units"])
    return result


# ------------------------------------------------------------------------------
# Eq. 21
# ------------------------------------------------------------------------------

@dataclass
class Ratio:
    dvgs_t0:      float
    ptat_volts:   float
    eq5:          float
    vgs6_t0:      float
    vth_t0:       float
    kt:           float
    slope_factor: float
    bias_term:    float
    denominator:  float
    measured:     float
    ratio:        float


def eq21(spec, tables, loop):
    """The paper's Eq. 21 with the bias-law term of M6. The PTAT voltage is
    T0 times the slope of dVGS34 along the loop's own current, which Eq. 4
    makes equal to dVGS34(T0) only for an ideal weak-inversion pair."""
    t0 = tables.t0
    kelvin0 = t0 + KELVIN
    grid = tables.grid
    fixed = spec.fixed

    ptat_slope = line_fit(grid, [loop.dvgs[temp] for temp in grid])[0]
    log_slope = line_fit(grid, [math.log(loop.i5[temp]) for temp in grid])[0]
    vgs6_slope = line_fit(grid, [loop.vgs6[temp] for temp in grid])[0]

    unit_current = loop.i5[t0] / fixed["m6_units"]
    slope_factor = tables.slope_factor(t0, unit_current)
    kt = tables.kt()
    bias_term = slope_factor * thermal_voltage(t0) * kelvin0 * log_slope
    denominator = loop.vgs6[t0] - tables.vth(t0) + kt + bias_term
    numerator = kelvin0 * ptat_slope
    size_ratio = (fixed["m1_columns"] * fixed["m4_units"]) / (fixed["m2_columns"] * fixed["m3_units"])
    eq5 = slope_factor * thermal_voltage(t0) * math.log(size_ratio)

    if denominator >= 0 or numerator <= 0:
        raise CuttapError(NOT_POSITIVE)
    return Ratio(dvgs_t0=loop.dvgs[t0], ptat_volts=numerator, eq5=eq5, vgs6_t0=loop.vgs6[t0],
                 vth_t0=tables.vth(t0), kt=kt, slope_factor=slope_factor, bias_term=bias_term,
                 denominator=denominator, measured=kelvin0 * vgs6_slope, ratio=-numerator / denominator)


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

@dataclass
class Design:
    counts:   dict
    ratio:    Ratio
    sized:    float
    currents: dict
    taps:     dict
    tc_ppm:   float
    cost:     float
    heights:  dict


def branch_currents(spec, tables, loop, counts, temp):
    """Currents of every branch at one temperature, from the characterised
    devices: M1, M2 (I2), M5, M7 (I7), M9 (IC), M10 (IP), the z branch
    (M14) and the N1 leg."""
    fixed = spec.fixed
    resistance = tables.resistor[temp]
    i2 = loop.i2[temp]
    per_column2 = i2 / fixed["m2_columns"]
    i7 = loop.vgs6[temp] / (resistance * counts["r2_units"])
    per_column7 = i7 / fixed["m7_columns"]
    currents = {
        "M1":  tables.column(temp, per_column2, "low") * per_column2 * fixed["m1_columns"],
        "M2":  i2,
        "M5":  loop.i5[temp],
        "M7":  i7,
        "M9":  tables.column(temp, per_column7, "top7") * per_column7 * counts["m9_columns"],
        "M10": tables.column(temp, per_column2, "top") * per_column2 * counts["m10_columns"],
        "M14": tables.column(temp, per_column2, "z") * per_column2 * fixed["m14_columns"],
        "N1":  tables.column(temp, per_column2, "leg"),
    }
    currents["vdd"] = sum(currents.values())
    return currents


def sized_ratio(cell):
    """S9 S2 R1 / (S7 S10 R2) of a sizing file, from W/L and unit counts."""
    def strength(device):
        return device.parallel * device.w / (device.series * device.l)

    def resistance(device):
        return device.series * device.l / device.parallel

    device = cell.device
    return (strength(device("M9")) * strength(device("M2")) * resistance(device("R1"))
            / (strength(device("M7")) * strength(device("M10")) * resistance(device("R2"))))


def top_volts(tables, currents, counts, temp):
    """The sum of IC and IP on the whole of R3."""
    return (currents["M9"] + currents["M10"]) * tables.resistor[temp] * counts["r3_units"]


def counted_ratio(spec, currents, counts):
    """S9 S2 R1 / (S7 S10 R2) of the counts, with each mirror taken at the
    ratio of its currents, so that output conductance is counted."""
    r1 = counts["r1_units"] / spec.fixed["r1_strings"]
    return (currents["M9"] / currents["M7"]) / (currents["M10"] / currents["M2"]) * r1 / counts["r2_units"]


def evaluate(spec, tables, loop, ratio, counts, heights):
    t0 = tables.t0
    currents = branch_currents(spec, tables, loop, counts, t0)

    tops = []
    for temp in tables.grid:
        branch = branch_currents(spec, tables, loop, counts, temp)
        tops.append(top_volts(tables, branch, counts, temp))
    span = spec.temp[1] - spec.temp[0]
    tc_ppm = (max(tops) - min(tops)) / (sum(tops) / len(tops) * span) * 1e6

    unit_volts = top_volts(tables, currents, counts, t0) / counts["r3_units"]
    taps = {name: unit_volts * heights[name] for name in heights}
    return Design(counts=counts, ratio=ratio, sized=counted_ratio(spec, currents, counts), currents=currents,
                  taps=taps, tc_ppm=tc_ppm, cost=cost(spec, tables, loop, ratio, counts), heights=heights)


def ladder_heights(spec, r3_units):
    base, base_heights = ladder.least_units(list(spec.taps.values()))
    scale = r3_units // base
    return {name: height * scale for name, height in zip(spec.taps, base_heights)}


def drawn_area(spec, counts):
    """Gate and body area of the solved devices, in um2, to rank choices
    that all meet their tolerances."""
    pmos, resistor = spec.units["pmos"], spec.units["resistor"]
    column = pmos["w"] * pmos["l"] * pmos["series"]
    unit = resistor["l"] * kit.RESISTOR_WIDTH[resistor["model"]]
    units = counts["r1_units"] * spec.fixed["r1_strings"] + counts["r2_units"] + counts["r3_units"]
    return column * (counts["m9_columns"] + counts["m10_columns"]) + unit * units


def choose(spec, tables):
    """Search every allowed count. Among the choices that meet both the
    Eq. 21 ratio and the top tap within their tolerances, the least area
    wins; where none does, the least cost."""
    search = spec.search
    base, _ = ladder.least_units(list(spec.taps.values()))
    r3_choices = [units for units in range(search["r3_units"][0], search["r3_units"][1] + 1) if units % base == 0]
    if not r3_choices:
        raise CuttapError(f"solve: search.r3_units {search['r3_units']} holds no multiple of the ladder's {base} units")

    choices = []
    for r1_units in range(search["r1_units"][0], search["r1_units"][1] + 1):
        loop = bias(spec, tables, r1_units)
        ratio = eq21(spec, tables, loop)
        for r3_units, m9, m10, r2_units in itertools.product(
                r3_choices,
                range(search["m9_columns"][0], search["m9_columns"][1] + 1),
                range(search["m10_columns"][0], search["m10_columns"][1] + 1),
                range(search["r2_units"][0], search["r2_units"][1] + 1)):
            if not foldable(m9 + m10):
                continue
            counts = {"r1_units": r1_units, "r2_units": r2_units, "m9_columns": m9, "m10_columns": m10,
                      "r3_units": r3_units}
            score = cost(spec, tables, loop, ratio, counts)
            if score is not None:
                choices.append((score, drawn_area(spec, counts), counts, loop, ratio))
    if not choices:
        raise CuttapError(f"solve: no count in the search ranges keeps the supply current within {spec.supply_ua} uA")
    _, _, counts, loop, ratio = pick(choices)
    return evaluate(spec, tables, loop, ratio, counts, ladder_heights(spec, counts["r3_units"])), loop


def foldable(columns):
    """True where a stack of this many columns folds into two or more strip
    columns of equal length. A prime count stands in one row of single
    columns: 9 and 14 columns of M9 and M10 drew a cell 1076 um wide."""
    return columns < 4 or any(columns % part == 0 for part in range(2, columns))


def pick(choices):
    """From (cost, area, ...) tuples: the least area of those with a cost of
    at most 1, else the least cost. Ties keep the first."""
    inside = [choice for choice in choices if choice[0] <= 1]
    if inside:
        return min(inside, key=lambda choice: (choice[1], choice[0]))
    return min(choices, key=lambda choice: choice[0])


def cost(spec, tables, loop, ratio, counts):
    """Cost of one choice at T0, or None over the supply budget."""
    currents = branch_currents(spec, tables, loop, counts, tables.t0)
    if currents["vdd"] > spec.supply_ua * 1e-6:
        return None
    sized = counted_ratio(spec, currents, counts)
    tap_error = top_volts(tables, currents, counts, tables.t0) / max(spec.taps.values()) - 1
    ratio_error = sized / ratio.ratio - 1
    return max(abs(tap_error) / spec.tap_tolerance, abs(ratio_error) / spec.ratio_tolerance)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def pelgrom(spec, tables, loop, design, tap):
    """Sigma over mean of one tap from the kit's Pelgrom coefficients, as
    the sum of squares of each pair's share. Returns {contributor: sigma}."""
    t0 = tables.t0
    fixed, units = spec.fixed, spec.units
    currents = design.currents
    counts = design.counts
    share_p = currents["M10"] / (currents["M9"] + currents["M10"])
    share_c = 1 - share_p
    vt = thermal_voltage(t0)
    slope_factor = design.ratio.slope_factor
    vgs6 = loop.vgs6[t0]
    dvgs = loop.dvgs[t0]
    follow = share_p + share_c * slope_factor * vt / vgs6

    nmos, pmos, resistor = units["nmos"], units["pmos"], units["resistor"]
    nmos_area = nmos["w"] * nmos["l"] * nmos["series"]
    column_area = pmos["w"] * pmos["l"] * pmos["series"]
    coefficients = kit.pelgrom(spec.kit)
    unit_sigma = coefficients[resistor["model"]] / math.sqrt(resistor["l"] * kit.RESISTOR_WIDTH[resistor["model"]])

    def vth_sigma(model, area):
        return coefficients[model] / math.sqrt(area)

    def mirror_sigma(columns_a, columns_b, per_column):
        gm_over_i = _pmos_gm_over_i(tables, t0, per_column)
        sigma = math.hypot(vth_sigma(pmos["model"], column_area * columns_a),
                           vth_sigma(pmos["model"], column_area * columns_b))
        return gm_over_i * sigma

    per_column2 = currents["M2"] / fixed["m2_columns"]
    per_column7 = currents["M7"] / fixed["m7_columns"]
    pair = math.hypot(vth_sigma(nmos["model"], nmos_area * fixed["m3_units"]),
                      vth_sigma(nmos["model"], nmos_area * fixed["m4_units"]))
    m5_pair = _pmos_gm_over_i(tables, t0, per_column2) * math.hypot(
        vth_sigma(pmos["model"], column_area * fixed["m5_columns"]),
        vth_sigma(pmos["model"], column_area * fixed["m2_columns"]))
    r1_count = counts["r1_units"] * fixed["r1_strings"]
    height = design.heights[tap]

    return {
        "M3/M4 threshold": follow * pair / dvgs,
        "R1":              follow * unit_sigma / math.sqrt(r1_count),
        "R3 below tap":    unit_sigma / math.sqrt(height),
        "R2":              share_c * unit_sigma / math.sqrt(counts["r2_units"]),
        "M1/M2 mirror":    follow * slope_factor * vt / dvgs * mirror_sigma(fixed["m1_columns"], fixed["m2_columns"], per_column2),
        "M10/M2 mirror":   share_p * mirror_sigma(counts["m10_columns"], fixed["m2_columns"], per_column2),
        "M9/M7 mirror":    share_c * mirror_sigma(counts["m9_columns"], fixed["m7_columns"], per_column7),
        "M6 threshold":    share_c * vth_sigma(nmos["model"], nmos_area * fixed["m6_units"]) / vgs6,
        "M5/M2 mirror":    share_c * slope_factor * vt / vgs6 * m5_pair,
    }


# ------------------------------------------------------------------------------
# Widening for mismatch
# ------------------------------------------------------------------------------
# A resistor drawn k times as wide, as k times its strings of k times its
# units, keeps its value and takes k squared times the body area, and its
# term of the estimate falls by k. Each step raises one k by 1, the one
# that takes the most off the squared total per square micrometre added,
# until the total meets the target or every k is at the top of its range.

WIDENED_TERMS = {"R1": "R1", "R2": "R2", "R3": "R3 below tap"}

# Steps beyond the ranges, to report what the target would need
BEYOND_STEPS = 3


@dataclass
class Widening:
    widths: dict
    steps:  list
    total:  float
    needed: list
    units:  dict
    floor:  float


def resistor_units(spec, counts):
    """Units of R1, R2 and R3 in the solved design, before any widening."""
    return {"R1": counts["r1_units"] * spec.fixed["r1_strings"], "R2": counts["r2_units"], "R3": counts["r3_units"]}


def widened(terms, widths):
    """The terms with each widened resistor's share divided by its k."""
    named = {WIDENED_TERMS[name]: k for name, k in widths.items()}
    return {name: value / named.get(name, 1) for name, value in terms.items()}


def widen(spec, terms, counts):
    """Choose the widening k of R1, R2 and R3 against the mismatch target.
    Returns a Widening: the chosen k, each step as (name, k, total after,
    body area added in um2), the total, and the steps beyond the ranges
    that the target would still need."""
    unit_area = spec.units["resistor"]["l"] * kit.RESISTOR_WIDTH[spec.units["resistor"]["model"]]
    units = resistor_units(spec, counts)
    ranges = spec.mismatch["widen"]
    target = spec.mismatch["target"]
    widths = {name: ranges[name][0] if name in ranges else 1 for name in units}

    def total(chosen):
        return total_sigma(widened(terms, chosen))

    def climb(chosen, tops, steps, limit):
        while target is not None and total(chosen) > target and len(steps) < limit:
            best = None
            for name in units:
                k = chosen[name]
                if k + 1 > tops[name]:
                    continue
                gain = terms[WIDENED_TERMS[name]] ** 2 * (1 / k ** 2 - 1 / (k + 1) ** 2)
                area = unit_area * units[name] * ((k + 1) ** 2 - k ** 2)
                if best is None or gain / area > best[0]:
                    best = (gain / area, name, area)
            if best is None:
                break
            chosen[best[1]] += 1
            steps.append((best[1], chosen[best[1]], total(chosen), best[2]))
        return steps

    steps = climb(widths, {name: ranges[name][1] if name in ranges else 1 for name in units}, [], math.inf)
    beyond = climb(dict(widths), {name: math.inf for name in units}, [], BEYOND_STEPS)
    floor = total_sigma({name: value for name, value in terms.items() if name not in WIDENED_TERMS.values()})
    return Widening(widths=widths, steps=steps, total=total(widths), needed=beyond, units=units, floor=floor)


def _pmos_gm_over_i(tables, temp, per_column):
    step = 1.1
    rise = tables.column(temp, per_column * step, "vsg") - tables.column(temp, per_column / step, "vsg")
    return 2 * math.log(step) / rise


def total_sigma(contributions):
    return math.sqrt(sum(value ** 2 for value in contributions.values()))
