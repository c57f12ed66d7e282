# ==============================================================================
# test_upset_bench.py          arithmetic of the upset bench on stand-ins
# ==============================================================================

import math

import pytest

DECK   = "benches/upset.sp"
WINDOW = 200.0

# The bench's steps reach 1 us, so a settling time from a lag that turns
# between them is known to about 0.15 us.
SETTLE = 5e-3

# End of each disturbance (us), as the bench's supply gives it.
ENDS = {"upset_dropout_us": 212.0, "upset_brownout_us": 424.0, "upset_step_us": 826.0}
CASES = {"upset_dropout_us": 0.0, "upset_brownout_us": 1.0}


def wave(supply):
    """Knots (us, V) of the bench's supply."""
    return [(0, 0.0), (0.001, 0.3), (10, supply), (200, supply), (201, 0.0), (211, 0.0), (212, supply), (412, supply),
            (413, 1.0), (423, 1.0), (424, supply), (624, supply), (625, 2.5), (825, 2.5), (826, supply),
            (1026, supply)]


def lags(supply, tau, knee, step=0.01):
    """Lag of standin_upset.spice on a grid of step us, by exact integration
    of its first-order response to min(vdd, knee) / knee from 0 at 0 us."""
    knots = wave(supply)
    times, values = [0.0], [0.0]
    lag = 0.0
    for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
        count = max(1, round((t1 - t0) / step))
        for index in range(1, count + 1):
            t = t0 + (t1 - t0) * index / count
            before = min(v0 + (v1 - v0) * (index - 1) / count, knee) / knee
            after = min(v0 + (v1 - v0) * index / count, knee) / knee
            h = (t1 - t0) / count
            slope = (after - before) / h
            lag = after - slope * tau + (lag - before + slope * tau) * math.exp(-h / tau)
            times.append(t)
            values.append(lag)
    return times, values


def settle_us(case, supply=3.3, tau=20.0, off=0.0, knee=2.5):
    """Time after the end of a case from which lag x mark stays within 1 % of
    the reference, the mean lag from 150 us to 200 us with mark 1. The mark
    is 1 + off from the drop-out on."""
    times, values = lags(supply, tau, knee)
    start = ENDS[case]
    held = [value for time, value in zip(times, values) if 150 <= time <= 200]
    reference = sum(held) / len(held)
    last = None
    for (t0, l0), (t1, l1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= start or t0 > start + WINDOW:
            continue
        mark = 1 + off if t1 > 201 else 1
        if abs(l1 * mark / reference - 1) > 0.01:
            last = (t0, l0, t1, l1, mark)
    if last is None:
        return 0.0
    t0, l0, t1, l1, mark = last
    if t1 >= start + WINDOW - 1e-9:
        return WINDOW
    d0, d1 = abs(l0 * mark / reference - 1), abs(l1 * mark / reference - 1)
    return t0 + (t1 - t0) * (d0 - 0.01) / (d0 - d1) - start


def test_recovery_known_by_hand(bench):
    figures, _ = bench(DECK, "standin_upset.spice")
    assert figures["upset_dead"] == 0 and figures["attempts"] == 1
    for name in CASES:
        assert figures[name] == pytest.approx(settle_us(name), rel=SETTLE)
    assert figures["upset_step_us"] == pytest.approx(0.0, abs=1e-6)
    assert figures["upset_settle_us"] == pytest.approx(settle_us("upset_dropout_us"), rel=SETTLE)


def test_recovery_follows_the_supply(bench):
    figures, _ = bench(DECK, "standin_upset.spice", vdd=5.5)
    for name in CASES:
        assert figures[name] == pytest.approx(settle_us(name, supply=5.5), rel=SETTLE)


def test_step_known_by_hand(bench):
    figures, _ = bench(DECK, "standin_upset.spice", vdd=5.5, knee=5.5)
    expected = settle_us("upset_step_us", supply=5.5, knee=5.5)
    assert expected > 0
    assert figures["upset_step_us"] == pytest.approx(expected, rel=SETTLE)


@pytest.mark.parametrize("low, top", [("25u", "35u"), ("35u", "25u")])
def test_latest_tap_in_both_orders(bench, low, top):
    figures, _ = bench(DECK, "standin_upset.spice", tau_low=low, tau_top=top)
    assert figures["upset_settle_us"] == pytest.approx(settle_us("upset_dropout_us", tau=35.0), rel=SETTLE)


@pytest.mark.parametrize("knee, latest", [(2.5, "upset_dropout_us"), (5.5, "upset_step_us")])
def test_latest_case_in_both_orders(bench, knee, latest):
    figures, _ = bench(DECK, "standin_upset.spice", vdd=5.5, knee=knee)
    assert figures["upset_settle_us"] == pytest.approx(figures[latest])
    assert figures["upset_settle_us"] == max(figures[name] for name in ENDS)


def test_latched_after_a_drop_out_is_dead(bench):
    figures, _ = bench(DECK, "standin_upset.spice", off=-0.8)
    assert figures["upset_dead"] == 1
    assert all(figures[name] == pytest.approx(WINDOW) for name in ENDS)


@pytest.mark.parametrize("off, dead", [(0.011, 1), (-0.011, 1), (0.009, 0), (-0.009, 0)])
def test_end_just_either_side_of_one_percent(bench, off, dead):
    figures, _ = bench(DECK, "standin_upset.spice", off=off)
    assert figures["upset_dead"] == dead
    if dead:
        assert figures["upset_settle_us"] == pytest.approx(WINDOW)
    else:
        assert figures["upset_dropout_us"] == pytest.approx(settle_us("upset_dropout_us", off=off), rel=SETTLE)


@pytest.mark.parametrize("scale, dead", [(1.11, 1), (0.89, 1), (1.09, 0), (0.91, 0)])
def test_reference_far_from_target_is_dead(bench, scale, dead):
    figures, _ = bench(DECK, "standin_upset.spice", scale=scale)
    assert figures["upset_dead"] == dead


@pytest.mark.parametrize("level", ["-0.93", "-0.11"])
def test_run_outside_the_rails_is_run_four_times_and_fails(bench, level):
    figures, log = bench(DECK, "standin_upset.spice", r2t_dc=level)
    assert figures["attempts"] == 4 and log.count("left the rails") == 4
    assert figures["upset_dead"] is None and figures["upset_settle_us"] is None


def test_run_just_inside_the_rails_is_judged(bench):
    figures, _ = bench(DECK, "standin_upset.spice", r2t_dc="-0.09")
    assert figures["attempts"] == 1 and figures["upset_dead"] == 0


def test_missing_pin_is_an_error(bench):
    figures, log = bench(DECK, "standin_short_pins.spice")
    assert "error" in log.lower()
    assert figures.get("upset_dead") != 0
    assert not figures.get("upset_settle_us")


def test_missing_inner_net_fails_every_figure(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert figures.get("upset_dead") is None
    assert not figures.get("upset_settle_us")
