# ==============================================================================
# test_solve.py          Eq. 21 solver on hand-made device tables
# ==============================================================================

import dataclasses
import math

import pytest

from conftest import ROOT
from cuttap import characterise, solve, spec
from cuttap.characterise import KELVIN, K_OVER_Q, Tables
from cuttap.errors import CuttapError

T0        = 27.0
GRID      = [T0 - 10, T0 + 10]
RESISTOR  = 60e3
PTAT_T0   = 0.05
SLOPE     = 2.0
VTH_T0    = 0.75
KT        = -0.4
LEG       = 0.1e-6
GM_OVER_I = 10.0

# Current of one output column over one diode column, a little off 1 and
# different for each mirror so that a mirror read from the wrong figure shows
COPY = {"low": 1.02, "top": 0.98, "m5": 0.96, "z": 1.04, "top7": 0.97}


def kelvin(temp):
    return temp + KELVIN


def vth(temp, kt=KT):
    return VTH_T0 + kt * (kelvin(temp) / kelvin(T0) - 1)


def hand_tables(kt=KT):
    """An ideal weak-inversion nmos unit of W/L 2.5, a PTAT pair that does
    not depend on current, and pmos columns of fixed gm/I and copy ratios."""
    tables = Tables(temps=sorted(GRID + [T0]), grid=GRID, t0=T0, unit_w=10.0, unit_l=4.0)
    on_current = characterise.VTH_CURRENT * 2.5
    for temp in tables.temps:
        thermal = K_OVER_Q * kelvin(temp)
        tables.resistor[temp] = RESISTOR
        tables.nmos[temp] = [(vgs, on_current * math.exp((vgs - vth(temp, kt)) / (SLOPE * thermal)))
                             for vgs in [vth(temp, kt) - 0.4 + 0.005 * step for step in range(161)]]
        columns = [1e-9 * 1.5 ** step for step in range(20)]
        rows = [{"current": current, "vsg": 1.0 + math.log(current / 1e-7) / GM_OVER_I, **COPY, "leg": LEG}
                for current in columns]
        tables.pmos[temp] = [tuple(row[key] for key in characterise.COLUMN_KEYS) for row in rows]
        tables.pair[temp] = [(1e-9 * 1.5 ** step, PTAT_T0 * kelvin(temp) / kelvin(T0)) for step in range(20)]
    return tables


@pytest.fixture
def reference():
    return spec.read(ROOT / "specs" / "ref3tap.toml")


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def test_ptat_current_by_hand():
    tables = hand_tables()
    assert solve.ptat_current(tables, T0, 180e3) == pytest.approx(PTAT_T0 / 180e3, rel=1e-9)


def test_extracted_quantities_by_hand():
    tables = hand_tables()
    assert tables.vth(T0) == pytest.approx(VTH_T0, abs=1e-9)
    assert tables.kt() == pytest.approx(KT, rel=1e-9)
    assert tables.slope_factor(T0, 20e-9) == pytest.approx(SLOPE, rel=1e-6)


def test_eq21_by_hand(reference):
    tables = hand_tables()
    loop = solve.bias(reference, tables, 6)

    # R1 is two strings of six units, and M5 has ten columns to eight of M2
    i2 = PTAT_T0 / (RESISTOR * 3)
    i6_unit = COPY["m5"] * i2 * 10 / 8 / 16
    thermal = K_OVER_Q * kelvin(T0)
    vgs6 = VTH_T0 + SLOPE * thermal * math.log(i6_unit / 250e-9)
    log_slope = (math.log(kelvin(GRID[1])) - math.log(kelvin(GRID[0]))) / (GRID[1] - GRID[0])
    denominator = vgs6 - VTH_T0 + KT + SLOPE * thermal * kelvin(T0) * log_slope

    ratio = solve.eq21(reference, tables, loop)
    assert ratio.vgs6_t0 == pytest.approx(vgs6, abs=1e-9)
    assert ratio.ptat_volts == pytest.approx(PTAT_T0, rel=1e-9)
    assert ratio.denominator == pytest.approx(denominator, rel=1e-6)
    assert ratio.ratio == pytest.approx(-PTAT_T0 / denominator, rel=1e-6)
    assert ratio.eq5 == pytest.approx(SLOPE * thermal * math.log(4), rel=1e-6)


def test_rising_threshold_stops_with_fixed_message(reference):
    tables = hand_tables(kt=-KT)
    loop = solve.bias(reference, tables, 6)
    with pytest.raises(CuttapError) as caught:
        solve.eq21(reference, tables, loop)
    assert str(caught.value) == solve.NOT_POSITIVE


def test_branch_currents_by_hand(reference):
    tables = hand_tables()
    loop = solve.bias(reference, tables, 6)
    counts = {"r1_units": 6, "r2_units": 19, "m9_columns": 8, "m10_columns": 14, "r3_units": 30}
    currents = solve.branch_currents(reference, tables, loop, counts, T0)
    i2 = PTAT_T0 / (RESISTOR * 3)
    i7 = loop.vgs6[T0] / (RESISTOR * 19)
    expected = {"M1": 1.02 * i2, "M2": i2, "M5": 0.96 * 1.25 * i2, "M7": i7, "M9": 0.97 * i7,
                "M10": 0.98 * 1.75 * i2, "M14": 1.04 * 0.25 * i2, "N1": LEG}
    for name, value in expected.items():
        assert currents[name] == pytest.approx(value, rel=1e-9), name
    assert currents["vdd"] == pytest.approx(sum(expected.values()), rel=1e-9)


def test_taps_follow_the_ladder(reference):
    tables = hand_tables()
    loop = solve.bias(reference, tables, 6)
    ratio = solve.eq21(reference, tables, loop)
    counts = {"r1_units": 6, "r2_units": 19, "m9_columns": 8, "m10_columns": 14, "r3_units": 30}
    design = solve.evaluate(reference, tables, loop, ratio, counts, solve.ladder_heights(reference, 30))
    top = (design.currents["M9"] + design.currents["M10"]) * RESISTOR * 30
    assert design.heights == {"vref_0p2": 3, "vref_1p0": 15, "vref_2p0": 30}
    assert design.taps["vref_2p0"] == pytest.approx(top, rel=1e-9)
    assert design.taps["vref_1p0"] == pytest.approx(top / 2, rel=1e-9)


# ------------------------------------------------------------------------------
# Choice of counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("choices, chosen", [
    ([(0.9, 500.0, "a"), (0.3, 900.0, "b")], "a"),
    ([(0.3, 900.0, "b"), (0.9, 500.0, "a")], "a"),
    ([(1.5, 100.0, "a"), (1.2, 900.0, "b")], "b"),
    ([(1.2, 900.0, "b"), (1.5, 100.0, "a")], "b"),
    ([(1.01, 100.0, "a"), (0.99, 900.0, "b")], "b"),
    ([(0.99, 900.0, "b"), (1.01, 100.0, "a")], "b"),
    ([(0.5, 500.0, "a"), (0.4, 500.0, "b")], "b"),
    ([(0.4, 500.0, "b"), (0.5, 500.0, "a")], "b"),
])
def test_pick_in_both_orders(choices, chosen):
    assert solve.pick(choices)[2] == chosen


def test_choice_meets_both_tolerances(reference):
    tables = hand_tables()
    reference.tap_tolerance = reference.ratio_tolerance = 0.05
    design, _ = solve.choose(reference, tables)
    assert design.cost <= 1
    assert abs(design.sized / design.ratio.ratio - 1) <= reference.ratio_tolerance
    assert abs(design.taps["vref_2p0"] / 2.0 - 1) <= reference.tap_tolerance


def test_budget_too_small_fails(reference):
    reference.supply_ua = 0.1
    with pytest.raises(CuttapError, match="supply current"):
        solve.choose(reference, hand_tables())


def test_loop_outside_the_sweeps_fails():
    with pytest.raises(CuttapError, match="outside the swept"):
        solve.ptat_current(hand_tables(), T0, 1e15)


def test_interpolation_outside_the_table_fails():
    with pytest.raises(CuttapError, match="outside the swept range"):
        characterise.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


def test_fit_of_one_temperature_fails():
    with pytest.raises(CuttapError):
        characterise.line_fit([1.0, 1.0], [2.0, 3.0])


@pytest.mark.parametrize("scale, kept", [(1.001, True), (0.999, False)])
def test_supply_budget_just_either_side(reference, scale, kept):
    tables = hand_tables()
    loop = solve.bias(reference, tables, 6)
    ratio = solve.eq21(reference, tables, loop)
    counts = {"r1_units": 6, "r2_units": 19, "m9_columns": 8, "m10_columns": 14, "r3_units": 30}
    supply = solve.branch_currents(reference, tables, loop, counts, T0)["vdd"]
    reference.supply_ua = supply * 1e6 * scale
    assert (solve.cost(reference, tables, loop, ratio, counts) is not None) == kept


# ------------------------------------------------------------------------------
# Widening for mismatch
# ------------------------------------------------------------------------------
# A resistor unit has a body of 20 um by 0.69 um, 13.8 um2. R1 is 2 strings of
# 6 units, so 12 units, and R2 12 units here too, so that the larger term
# alone decides the first step.

UNIT_AREA = 20.0 * 0.69
COUNTS    = {"r1_units": 6, "r2_units": 12, "r3_units": 40}


def terms_of(r1=0.0, r2=0.0, r3=0.0, rest=0.0):
    return {"R1": r1, "R2": r2, "R3 below tap": r3, "M3/M4 threshold": rest}


def widening_spec(reference, target, ranges):
    return dataclasses.replace(reference, mismatch={"target": target, "widen": ranges})


def test_larger_term_widens_first_in_both_orders(reference):
    ranges = {"R1": (1, 2), "R2": (1, 2)}
    first = solve.widen(widening_spec(reference, 1e-4, ranges), terms_of(r1=0.003, r2=0.002), COUNTS)
    second = solve.widen(widening_spec(reference, 1e-4, ranges), terms_of(r1=0.002, r2=0.003), COUNTS)
    assert [step[0] for step in first.steps] == ["R1", "R2"]
    assert [step[0] for step in second.steps] == ["R2", "R1"]


def test_step_by_hand(reference):
    # R1 from k = 1 to 2: 12 units become 48, 36 units of 13.8 um2 more, and
    # its 0.4 % falls to 0.2 % beside the 0.3 % of M3/M4.
    chosen = solve.widen(widening_spec(reference, 0.0045, {"R1": (1, 3)}), terms_of(r1=0.004, rest=0.003), COUNTS)
    assert chosen.widths == {"R1": 2, "R2": 1, "R3": 1}
    name, k, total, area = chosen.steps[0]
    assert (name, k) == ("R1", 2)
    assert area == pytest.approx(36 * UNIT_AREA)
    assert total == pytest.approx(math.hypot(0.002, 0.003)) and chosen.total == total
    assert chosen.needed == []


@pytest.mark.parametrize("target, steps", [(0.0050001, 0), (0.0049999, 1)])
def test_target_just_either_side(reference, target, steps):
    chosen = solve.widen(widening_spec(reference, target, {"R1": (1, 3)}), terms_of(r1=0.004, rest=0.003), COUNTS)
    assert len(chosen.steps) == steps


def test_ranges_hold_and_the_rest_is_reported(reference):
    ranges = {"R1": (1, 2), "R2": (1, 1), "R3": (2, 2)}
    chosen = solve.widen(widening_spec(reference, 0.001, ranges), terms_of(0.003, 0.003, 0.003, 0.002), COUNTS)
    assert chosen.widths == {"R1": 2, "R2": 1, "R3": 2}
    assert chosen.total > 0.001
    assert len(chosen.needed) == solve.BEYOND_STEPS
    assert chosen.floor == pytest.approx(0.002)


def test_no_target_widens_nothing(reference):
    chosen = solve.widen(widening_spec(reference, None, {}), terms_of(0.003, 0.003, 0.003), COUNTS)
    assert chosen.widths == {"R1": 1, "R2": 1, "R3": 1} and chosen.steps == [] and chosen.needed == []


def test_widened_terms_fall_by_k():
    after = solve.widened(terms_of(0.004, 0.003, 0.002, 0.001), {"R1": 2, "R2": 1, "R3": 4})
    assert after == pytest.approx(terms_of(0.002, 0.003, 0.0005, 0.001))



# ------------------------------------------------------------------------------
# Resistor temperature coefficient and folding
# ------------------------------------------------------------------------------

def test_resistors_take_the_coefficient_against_the_nominal_temperature():
    tables = hand_tables()
    coefficient = {"tc1": -2.47e-3, "tc2": 2.7e-6, "tnom": 25.0, "offset": 0.0592}
    solve.with_resistor_tc(tables, coefficient)
    # 1 - 0.247 + 0.027 = 0.78 at 125 C, and 1 - 0.00494 + 0.0000108 at 27 C
    nominal = 1 - 2.47e-3 * 2 + 2.7e-6 * 4
    assert tables.resistor[T0] == pytest.approx(RESISTOR)
    assert tables.resistor[max(GRID)] == pytest.approx(
        RESISTOR * (1 - 2.47e-3 * (max(GRID) - 25) + 2.7e-6 * (max(GRID) - 25) ** 2) / nominal)
    assert tables.resistor[max(GRID)] < RESISTOR < tables.resistor[min(GRID)]


@pytest.mark.parametrize("columns, folds", [(23, False), (24, True), (27, True), (5, False), (4, True), (3, True)])
def test_prime_stacks_do_not_fold(columns, folds):
    assert solve.foldable(columns) is folds


def test_choice_never_takes_a_prime_output_stack(reference):
    design, _ = solve.choose(reference, hand_tables())
    assert solve.foldable(design.counts["m9_columns"] + design.counts["m10_columns"])
