# ==============================================================================
# test_line_bench.py          arithmetic of the line bench on stand-ins
# ==============================================================================

import math

import pytest

DECK     = "benches/line.sp"
FIGURES  = ("reg_pct_per_v", "reg_0p2_pct_per_v", "reg_2p0_pct_per_v")
SUPPLIES = [2.5 + 0.1 * step for step in range(31)]


def regulation(scale):
    """(Vmax - Vmin) / (Vmean x 3.0 V) by hand over the bench's 31 supplies."""
    values = [scale(supply) for supply in SUPPLIES]
    return (max(values) - min(values)) / (sum(values) / len(values) * 3.0) * 100


def test_flat_taps_give_zero(bench):
    figures, _ = bench(DECK, "standin_thermal.spice")
    assert figures["reg_pct_per_v"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("gain", [1e-3, -1e-3, 2e-3, -2e-3])
def test_rising_and_falling_taps(bench, gain):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=gain)
    for name in FIGURES:
        assert figures[name] == pytest.approx(regulation(lambda supply: 1 + gain * (supply - 4)), rel=1e-4)


@pytest.mark.parametrize("gain, passes", [(0.00301, False), (0.00299, True)])
def test_just_either_side_of_the_row(bench, gain, passes):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=gain)
    assert figures["reg_pct_per_v"] == pytest.approx(gain * 100, rel=1e-4)
    assert (figures["reg_pct_per_v"] <= 0.3) is passes


@pytest.mark.parametrize("vwave", [0.002, -0.002])
def test_extremes_inside_the_range(bench, vwave):
    def scale(supply):
        return 1 + vwave * math.sin(2 * math.pi * (supply - 2.5) / 3)

    figures, _ = bench(DECK, "standin_thermal.spice", vwave=vwave)
    assert figures["reg_pct_per_v"] == pytest.approx(regulation(scale), rel=1e-4)


@pytest.mark.parametrize("bad", [2.5, 4.0, 5.5])
def test_a_point_that_fails_twice_fails_every_figure(bench, bad):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=1e-3, vbad=bad)
    assert all(figures[name] is None for name in FIGURES)


def test_false_state_is_solved_again_from_power_up(bench):
    figures, _ = bench(DECK, "standin_latched.spice", gain=1e-3)
    assert figures["reg_pct_per_v"] == pytest.approx(0.1, rel=1e-4)
    assert figures["points_solved_again"] == 31

