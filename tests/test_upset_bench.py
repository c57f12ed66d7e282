# ==============================================================================
# test_upset_bench.py          arithmetic of the upset bench on stand-ins
# ==============================================================================

import math

import pytest

DECK   = "benches/upset.sp"
LENGTH = 1000.0
CASES  = {"upset_dropout_us": 0.0, "upset_brownout_us": 1.0}

# The bench's steps reach 0.5 us, so a settling time from a lag that turns
# between them is known to about 0.3 us.
SETTLE = 5e-3


def lag_after(supply, low, tau, end):
    """Lag of standin_upset.spice at time end (us), by exact integration of
    its first-order response to min(vdd, 2.5) / 2.5 over the bench's wave."""
    wave = [(0, supply), (10, supply), (11, low), (21, low), (22, supply), (end + 23, supply)]
    knots = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        knots.append((t0, v0))
        if (v0 - 2.5) * (v1 - 2.5) < 0:
            knots.append((t0 + (2.5 - v0) / (v1 - v0) * (t1 - t0), 2.5))
    knots.append(wave[-1])

    def drive(volts):
        return min(volts, 2.5) / 2.5

    lag = 1.0
    for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
        if t0 >= end or t1 <= t0:
            continue
        slope = (drive(v1) - drive(v0)) / (t1 - t0)
        stop = min(t1, end)
        level = drive(v0) + slope * (stop - t0)
        lag = level - slope * tau + (lag - drive(v0) + slope * tau) * math.exp(-(stop - t0) / tau)
    return lag


def settle_us(low, tau=20.0, mark=1.0, supply=3.3):
    """Time after 22 us from which lag x mark stays within 1 % of 1."""
    back = 21 + (2.5 - low) / (supply - low)
    lag = lag_after(supply, low, tau, back)
    return back + tau * math.log((1 - lag) / (1 - 0.99 / mark)) - 22


def test_recovery_known_by_hand(bench):
    figures, _ = bench(DECK, "standin_upset.spice")
    assert figures["upset_dead"] == 0
    for name, low in CASES.items():
        assert figures[name] == pytest.approx(settle_us(low), rel=SETTLE)
    assert figures["upset_step_us"] == pytest.approx(0.0, abs=1e-6)
    assert figures["upset_settle_us"] == pytest.approx(settle_us(0.0), rel=SETTLE)


def test_recovery_follows_the_supply(bench):
    figures, _ = bench(DECK, "standin_upset.spice", vdd=5.5)
    assert figures["upset_dropout_us"] == pytest.approx(settle_us(0.0, supply=5.5), rel=SETTLE)
    assert figures["upset_brownout_us"] == pytest.approx(settle_us(1.0, supply=5.5), rel=SETTLE)


@pytest.mark.parametrize("low, top", [("25u", "35u"), ("35u", "25u")])
def test_latest_tap_in_both_orders(bench, low, top):
    figures, _ = bench(DECK, "standin_upset.spice", tau_low=low, tau_top=top)
    assert figures["upset_settle_us"] == pytest.approx(settle_us(0.0, tau=35.0), rel=SETTLE)


@pytest.mark.parametrize("off, latest", [(0, "upset_dropout_us"), (0.009, "upset_brownout_us")])
def test_latest_case_in_both_orders(bench, off, latest):
    figures, _ = bench(DECK, "standin_upset.spice", off=off)
    assert figures["upset_dropout_us"] == pytest.approx(settle_us(0.0, mark=1 + off), rel=SETTLE)
    assert figures["upset_settle_us"] == pytest.approx(figures[latest])
    assert figures["upset_settle_us"] == max(figures[name] for name in CASES)


def test_latched_after_a_drop_out_is_dead(bench):
    figures, _ = bench(DECK, "standin_upset.spice", off=-0.8)
    assert figures["upset_dead"] == 1
    assert figures["upset_dropout_us"] == pytest.approx(LENGTH)
    assert figures["upset_brownout_us"] == pytest.approx(settle_us(1.0), rel=SETTLE)


@pytest.mark.parametrize("off, dead", [(0.011, 1), (-0.011, 1), (0.009, 0), (-0.009, 0)])
def test_end_just_either_side_of_one_percent(bench, off, dead):
    figures, _ = bench(DECK, "standin_upset.spice", off=off)
    assert figures["upset_dead"] == dead
    if dead:
        assert figures["upset_settle_us"] == pytest.approx(LENGTH)
    else:
        assert figures["upset_settle_us"] < LENGTH


@pytest.mark.parametrize("scale, dead", [(1.11, 1), (0.89, 1), (1.09, 0), (0.91, 0)])
def test_operating_point_far_from_target_is_dead(bench, scale, dead):
    figures, _ = bench(DECK, "standin_upset.spice", scale=scale)
    assert figures["upset_dead"] == dead


def test_operating_point_found_by_power_up(bench):
    figures, log = bench(DECK, "standin_latched.spice")
    assert "Transient op finished successfully" in log
    assert figures["upset_dead"] == 0


@pytest.mark.parametrize("drift, passes", [(1.05e-4, False), (0.95e-4, True)])
def test_start_that_leaves_its_operating_point(bench, drift, passes):
    figures, log = bench(DECK, "standin_false.spice", drift=drift)
    assert (figures["upset_dead"] is not None) is passes
    assert ("does not start at its operating point" in log) is not passes


@pytest.mark.parametrize("current", ["0.49u", "0"])
def test_dead_operating_point_fails_every_figure(bench, current):
    figures, _ = bench(DECK, "standin_scaled.spice", itap=current)
    assert figures["upset_dead"] is None
    assert figures["upset_settle_us"] is None


def test_missing_pin_is_an_error(bench):
    figures, log = bench(DECK, "standin_short_pins.spice")
    assert "error" in log.lower()
    assert figures.get("upset_dead") != 0
    assert not figures.get("upset_settle_us")


def test_missing_inner_net_fails_every_figure(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert "error" in log.lower()
    assert figures.get("upset_dead") != 0
    assert not figures.get("upset_settle_us")
