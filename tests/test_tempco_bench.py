# ==============================================================================
# test_tempco_bench.py          arithmetic of the tempco bench on stand-ins
# ==============================================================================

import math

import pytest

DECK    = "benches/tempco.sp"
FIGURES = ("tc_ppm", "tc_0p2_ppm", "tc_2p0_ppm")
TEMPS   = [-40 + 5 * step for step in range(34)]


def box_ppm(scale):
    """Box method by hand over the bench's 34 temperatures."""
    values = [scale(temp) for temp in TEMPS]
    return (max(values) - min(values)) / (sum(values) / len(values) * 165) * 1e6


def linear(slope):
    return lambda temp: 1 + slope * (temp - 27)


def slope_for(tc_ppm):
    """Slope whose box figure is tc_ppm: tc = s / (1 + 15.5 s) for a line."""
    tc = tc_ppm * 1e-6
    return tc / (1 - 15.5 * tc)


def test_flat_taps_give_zero(bench):
    figures, _ = bench(DECK, "standin_thermal.spice")
    assert figures["tc_ppm"] == pytest.approx(0.0, abs=1e-3)
    assert figures["points_solved_again"] == 0


@pytest.mark.parametrize("slope", [1e-4, -1e-4, 3e-4, -3e-4])
def test_rising_and_falling_taps(bench, slope):
    figures, _ = bench(DECK, "standin_thermal.spice", slope=slope)
    for name in FIGURES:
        assert figures[name] == pytest.approx(box_ppm(linear(slope)), rel=1e-4)


@pytest.mark.parametrize("tc, passes", [(150.5, False), (149.5, True)])
def test_just_either_side_of_the_row(bench, tc, passes):
    figures, _ = bench(DECK, "standin_thermal.spice", slope=f"{slope_for(tc):.9e}")
    assert figures["tc_ppm"] == pytest.approx(tc, rel=1e-4)
    assert (figures["tc_ppm"] <= 150) is passes


@pytest.mark.parametrize("twave", [0.01, -0.01])
def test_extremes_inside_the_range(bench, twave):
    def scale(temp):
        return 1 + twave * math.sin(2 * math.pi * (temp + 40) / 165)

    figures, _ = bench(DECK, "standin_thermal.spice", twave=twave)
    assert figures["tc_ppm"] == pytest.approx(box_ppm(scale), rel=1e-4)
    assert figures["v1p0_max"] == pytest.approx(max(scale(temp) for temp in TEMPS), rel=1e-4)
    assert figures["v1p0_min"] == pytest.approx(min(scale(temp) for temp in TEMPS), rel=1e-4)


@pytest.mark.parametrize("bad", [-40, 50, 125])
def test_a_point_that_fails_twice_fails_every_figure(bench, bad):
    figures, _ = bench(DECK, "standin_thermal.spice", slope=1e-4, tbad=bad)
    assert all(figures[name] is None for name in FIGURES)


def test_sweep_with_no_good_point_starts_from_power_up(bench):
    figures, _ = bench(DECK, "standin_latched.spice", slope=1e-4)
    assert figures["tc_ppm"] == pytest.approx(box_ppm(linear(1e-4)), rel=1e-4)
    assert figures["points_solved_again"] == 34



# The stand-in draws 2 uA at 3.3 V less the current it pushes back into vdd.
@pytest.mark.parametrize("back, alive", [("2.01u", False), ("1.99u", True)])
def test_cell_that_feeds_vdd_fails(bench, back, alive):
    figures, _ = bench(DECK, "standin_backfed.spice", back=back)
    if alive:
        assert figures["tc_ppm"] == pytest.approx(0.0, abs=1e-3)
    else:
        assert figures["tc_ppm"] is None
