# ==============================================================================
# test_ratio_sweep.py          arithmetic of the swept ratio search
# ==============================================================================

import importlib.util
import math

import pytest

from conftest import ROOT
from cuttap.errors import CuttapError

LOADER = importlib.util.spec_from_file_location("ratio_sweep", ROOT / "studies" / "ratio_sweep.py")
sweep = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(sweep)


def alive_row(temperature, middle=1.0):
    return {"temperature": temperature, "vlow": 0.2 * middle, "vmid": middle, "vtop": 2.0 * middle,
            "vsup": sweep.SUPPLY, "pb": 2.0, "pc": 1.9, "ng": 0.6, "n6": 1.7, "r1t": 0.05, "r2t": 0.65}


def points(ratios, values, key):
    return [{"name": f"point_{index}", "step": index, "factor": 1.0, "ratio": ratio, key: value}
            for index, (ratio, value) in enumerate(zip(ratios, values), start=1)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_box_tc_by_hand():
    curve = {temp: 1.0 for temp in sweep.TEMPERATURES}
    curve[-40], curve[125] = 0.999, 1.001
    mean = sum(curve.values()) / len(curve)
    assert sweep.box_tc_ppm(curve) == pytest.approx(0.002 / (mean * 165) * 1e6)


def test_slope_by_hand():
    curve = {temp: 1.0 + 1e-4 * (temp - 27) + 1e-7 * (temp - 27) ** 2 for temp in sweep.TEMPERATURES}
    assert sweep.slope_ppm(curve) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_best_ratio_is_the_vertex_in_both_orders(order):
    ratios = [0.08, 0.09, 0.10, 0.11]
    tcs = [50.0 + 1e6 * (ratio - 0.0905) ** 2 for ratio in ratios]
    found, least = sweep.best_ratio(points(ratios, tcs, "tc")[::order])
    assert found == pytest.approx(0.0905, rel=1e-6)
    assert least["ratio"] == 0.09


@pytest.mark.parametrize("tcs", [[50.0, 60.0, 70.0, 80.0], [80.0, 70.0, 60.0, 50.0]])
def test_least_at_an_end_fails(tcs):
    with pytest.raises(CuttapError, match="missed the minimum"):
        sweep.best_ratio(points([0.08, 0.09, 0.10, 0.11], tcs, "tc"))


@pytest.mark.parametrize("order", [1, -1])
def test_zero_slope_by_hand_in_both_orders(order):
    found = sweep.zero_slope_ratio(points([0.08, 0.09, 0.10], [-30.0, -10.0, 30.0], "slope")[::order])
    assert found == pytest.approx(0.0925)


def test_no_zero_crossing_fails():
    with pytest.raises(CuttapError, match="never crosses"):
        sweep.zero_slope_ratio(points([0.08, 0.09, 0.10], [10.0, 20.0, 30.0], "slope"))


def test_two_zero_crossings_fail():
    with pytest.raises(CuttapError, match="2 times"):
        sweep.zero_slope_ratio(points([0.08, 0.09, 0.10], [-10.0, 20.0, -30.0], "slope"))


# ------------------------------------------------------------------------------
# Solutions
# ------------------------------------------------------------------------------

def test_alive_row_passes():
    assert sweep.solution_fault(alive_row(27)) is None


@pytest.mark.parametrize("net, value", [
    ("vmid", 0.49), ("vmid", math.nan), ("vlow", 0.2 * 1.051), ("vlow", 0.2 * 0.949),
    ("vtop", 2.0 * 1.06), ("pb", sweep.SUPPLY + 0.11), ("ng", -0.11), ("r2t", -0.11), ("r1t", math.nan),
])
def test_just_past_each_check_fails(net, value):
    row = alive_row(27)
    row[net] = value
    assert sweep.solution_fault(row) is not None


@pytest.mark.parametrize("net, value", [("vlow", 0.2 * 1.049), ("vlow", 0.2 * 0.951), ("pb", sweep.SUPPLY + 0.09)])
def test_just_inside_each_check_passes(net, value):
    row = alive_row(27)
    row[net] = value
    assert sweep.solution_fault(row) is None


def values_of(rows):
    return {name: [row[name] for row in rows] for name in sweep.SCALARS}


def test_checked_curve_reads_every_temperature():
    curve = sweep.checked_curve(values_of([alive_row(temp) for temp in sweep.TEMPERATURES]))
    assert list(curve) == sweep.TEMPERATURES


def test_missing_temperature_fails():
    with pytest.raises(CuttapError, match="values of"):
        sweep.checked_curve(values_of([alive_row(temp) for temp in sweep.TEMPERATURES[:-1]]))


def test_wrong_temperature_fails():
    rows = [alive_row(temp) for temp in sweep.TEMPERATURES]
    rows[3]["temperature"] += 1
    with pytest.raises(CuttapError, match="was due"):
        sweep.checked_curve(values_of(rows))


def test_false_solution_fails():
    rows = [alive_row(temp) for temp in sweep.TEMPERATURES]
    rows[5]["vmid"] = 0.3
    with pytest.raises(CuttapError, match="false solution"):
        sweep.checked_curve(values_of(rows))
