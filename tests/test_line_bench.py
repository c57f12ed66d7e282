# ==============================================================================
# test_line_bench.py          arithmetic of the line bench on stand-ins
# ==============================================================================

import math

import pytest

from conftest import CASES

DECK     = "benches/line.sp"
SLOPES   = ("reg_pct_per_v", "reg_0p2_pct_per_v", "reg_2p0_pct_per_v")
FIGURES  = (*SLOPES, "headroom_pct", "v1p0_min", "v1p0_max")
SUPPLIES = [2.5 + 0.1 * step for step in range(31)]


def regulation(scale):
    """(Vmax - Vmin) / (Vmean x 3.0 V) by hand over the bench's 31 supplies."""
    values = [scale(supply) for supply in SUPPLIES]
    return (max(values) - min(values)) / (sum(values) / len(values) * 3.0) * 100


def headroom(scale):
    return abs(scale(SUPPLIES[0]) - scale(SUPPLIES[8])) / scale(SUPPLIES[8]) * 100


def linear(gain):
    return lambda supply: 1 + gain * (supply - 4)


def wave(vwave):
    return lambda supply: 1 + vwave * math.sin(2 * math.pi * (supply - 2.5) / 3)


def by_hand(scale):
    """Every figure of a live cell whose taps are their targets times scale."""
    values = [scale(supply) for supply in SUPPLIES]
    figures = dict.fromkeys(SLOPES, regulation(scale))
    figures.update(headroom_pct=headroom(scale), v1p0_min=min(values), v1p0_max=max(values))
    return figures


def assert_figures(figures, expected, rel=1e-4):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=rel, abs=1e-6), name


# ------------------------------------------------------------------------------
# Regulation
# ------------------------------------------------------------------------------

def test_flat_taps_give_zero(bench):
    figures, _ = bench(DECK, "standin_thermal.spice")
    for name in SLOPES:
        assert figures[name] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("gain", [1e-3, -1e-3, 2e-3, -2e-3])
def test_rising_and_falling_taps(bench, gain):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=gain)
    assert figures["reg_pct_per_v"] == pytest.approx(100 * abs(gain), rel=1e-4)
    assert_figures(figures, by_hand(linear(gain)))


@pytest.mark.parametrize("gain, passes", [(0.00301, False), (0.00299, True)])
def test_just_either_side_of_the_row(bench, gain, passes):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=gain)
    assert figures["reg_pct_per_v"] == pytest.approx(gain * 100, rel=1e-4)
    assert (figures["reg_pct_per_v"] <= 0.3) is passes


# The sine peaks at 3.25 V and 4.75 V, between readings, so the hand value
# takes its extremes from the readings either side. Steps of 50 us move the
# supply by 10 mV, and the grid reads the sine linearly between them, to
# about 2e-4 of the figure.
@pytest.mark.parametrize("vwave", [0.002, -0.002])
def test_extremes_inside_the_range(bench, vwave):
    figures, _ = bench(DECK, "standin_thermal.spice", vwave=vwave)
    assert_figures(figures, by_hand(wave(vwave)), rel=5e-4)


def test_just_above_half_volt_is_measured(bench):
    figures, _ = bench(DECK, "standin_scaled.spice", itap="0.51u")
    assert figures["v1p0_min"] == pytest.approx(0.51, rel=1e-4)
    assert figures["reg_pct_per_v"] == pytest.approx(0.0, abs=1e-5)


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------
# With taps scaled by 1 + gain (vdd - 4 V), vref_2p0 moves by 1.6 gain from
# 2.5 V to 3.3 V, so headroom_pct is 80 |gain| / (1 - 0.7 gain).

def gain_for(headroom, sign):
    return sign * headroom / (80 + sign * 0.7 * headroom)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("headroom, passes", [(0.301, False), (0.299, True)])
def test_headroom_just_either_side_of_the_row(bench, headroom, passes, sign):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=f"{gain_for(headroom, sign):.9e}")
    assert figures["headroom_pct"] == pytest.approx(headroom, rel=1e-4)
    assert (figures["headroom_pct"] <= 0.3) is passes


def test_flat_top_tap_has_no_headroom_loss(bench):
    figures, _ = bench(DECK, "standin_thermal.spice")
    assert figures["headroom_pct"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Failed readings
# ------------------------------------------------------------------------------
# Each reading by its time on the ramps and the step of its supply in 0.1 V
# above 2.5 V. The readings at 2.5 V close the first and the last hold, and
# the one at 5.5 V closes the middle hold and serves both ramps.

READINGS = {
    "first-rising":   ("1m",  0),
    "first-falling":  ("33m", 0),
    "3v3-rising":     ("5m",  8),
    "3v3-falling":    ("28m", 8),
    "middle-rising":  ("8.5m", 15),
    "middle-falling": ("24.5m", 15),
    "last":           ("17m", 30),
}


@pytest.mark.parametrize("bad", [2.5, 4.0, 5.5])
def test_a_supply_that_fails_twice_fails_every_figure(bench, bad):
    figures, _ = bench(DECK, "standin_thermal.spice", gain=1e-3, vbad=bad)
    assert all(figures[name] is None for name in FIGURES)


@pytest.mark.parametrize("window", ["tfalse", "tbad"])
@pytest.mark.parametrize("reading", READINGS)
def test_false_reading_fails_every_figure(bench, reading, window):
    time, step = READINGS[reading]
    figures, log = bench(DECK, "standin_window.spice", gain=1e-3, **{window: time})
    assert f"reading at {step + 1} of 31 failed its check" in log
    assert all(figures[name] is None for name in FIGURES)


@pytest.mark.parametrize("time", ["5m", "25m"])
def test_run_outside_the_rails_is_run_four_times_and_fails(bench, time):
    figures, log = bench(DECK, "standin_window.spice", gain=1e-3, tout=time)
    assert figures["attempts"] == 4 and log.count("left the rails") == 4
    assert all(figures[name] is None for name in FIGURES)


def test_run_just_inside_the_rails_is_judged_once(bench):
    figures, _ = bench(DECK, "standin_window.spice", gain=1e-3, tout="25m", rail_dip="-0.09")
    assert figures["attempts"] == 1
    assert_figures(figures, by_hand(linear(1e-3)))


@pytest.mark.parametrize("window", ["thigh", "ttop"])
def test_net_above_the_supply_is_run_four_times_and_fails(bench, window):
    figures, log = bench(DECK, "standin_window.spice", gain=1e-3, **{window: "5m"}, rail_rise="0.11")
    assert figures["attempts"] == 4 and log.count("left the rails") == 4
    assert all(figures[name] is None for name in FIGURES)


# The rails hold from the first hold on, at 1 ms: a dip ending at 0.95 ms is
# left out, one starting at 1.05 ms is not.
@pytest.mark.parametrize("time, attempts", [("0.75m", 1), ("1.25m", 4)])
def test_rails_hold_from_the_first_hold_on(bench, time, attempts):
    figures, _ = bench(DECK, "standin_window.spice", gain=1e-3, tout=time)
    assert figures["attempts"] == attempts


def test_net_just_below_the_supply_edge_is_judged_once(bench):
    figures, _ = bench(DECK, "standin_window.spice", gain=1e-3, thigh="25m", rail_rise="0.09")
    assert figures["attempts"] == 1
    assert_figures(figures, by_hand(linear(1e-3)))


def test_power_up_start_misses_the_false_state_of_a_solve(bench):
    figures, _ = bench(DECK, "standin_latched.spice", gain=1e-3)
    assert_figures(figures, by_hand(linear(1e-3)))


def test_missing_pin_is_an_error(bench):
    figures, log = bench(DECK, "standin_short_pins.spice")
    assert "error" in log.lower()
    assert not any(figures.get(name) for name in FIGURES)


# The bench never reads x8, so a cell without it gives the same figures.
def test_missing_net_that_is_never_read_is_ignored(bench, tmp_path):
    text = (CASES / "standin_thermal.spice").read_text()
    assert "Rx8   x8  vss 1Meg\n" in text
    standin = tmp_path / "standin_no_x8.spice"
    standin.write_text(text.replace("Rx8   x8  vss 1Meg\n", ""))
    figures, log = bench(DECK, str(standin), gain=1e-3)
    assert_figures(figures, by_hand(linear(1e-3)))


# ------------------------------------------------------------------------------
# Lag of slow nets
# ------------------------------------------------------------------------------
# On a ramp of 0.2 V/ms a net behind an RC of tau settles delta = 0.2 V/ms x
# tau behind the supply, and as far ahead on the way down, so the mean of the
# two readings is s(V) + s''(V) delta^2 / 2 and the linear part cancels. The
# sine of amplitude vwave moves each value by at most
# shift = |vwave| (2 pi / 3 V)^2 delta^2 / 2, 1.8e-6 of the target at 100 us.
# In percent, the regulation figures then move by at most
# 200 shift / (3 V x mean) and the headroom by
# 100 shift (1 / V3.3 + |V2.5 - V3.3| / V3.3^2), against 1e-3 % of headroom
# from a single ramp at a gain of 1e-3 /V. The lag left at the start of each
# ramp has decayed by exp(-5) at the next reading, and 2e-6 % covers the
# printed digits.

@pytest.mark.parametrize("gain, vwave", [(1e-3, 0), (0, 0.002), (0, -0.002), (-2e-3, 0.002)])
def test_lag_of_slow_nets_cancels(bench, gain, vwave):
    def scale(supply):
        return linear(gain)(supply) + wave(vwave)(supply) - 1

    delta = 0.2e3 * 100e-6
    shift = abs(vwave) * (2 * math.pi / 3) ** 2 * delta ** 2 / 2
    mean = sum(scale(supply) for supply in SUPPLIES) / len(SUPPLIES)
    low, middle = scale(SUPPLIES[0]), scale(SUPPLIES[8])
    regulation_tolerance = 200 * shift / (3 * mean) + 2e-6
    headroom_tolerance   = 100 * shift * (1 / middle + abs(low - middle) / middle ** 2) + 2e-6

    static, _ = bench(DECK, "standin_thermal.spice", gain=gain, vwave=vwave)
    lagged, _ = bench(DECK, "standin_lagged.spice", gain=gain, vwave=vwave, tau="100u")
    for name in SLOPES:
        assert lagged[name] == pytest.approx(static[name], abs=regulation_tolerance)
    assert lagged["headroom_pct"] == pytest.approx(static["headroom_pct"], abs=headroom_tolerance)
