# ==============================================================================
# test_startup_bench.py          arithmetic of the startup bench on stand-ins
# ==============================================================================

import math
import re

import pytest

DECK   = "benches/startup.sp"
LENGTH = 500.0


def entry_us(tau_us):
    """Time after the ramp at which 1 - exp(-t / tau) enters its 1 % band."""
    return tau_us * math.log(100)


def test_settling_known_by_hand(bench):
    figures, _ = bench(DECK, "standin_rising.spice")
    assert figures["settle_us"] == pytest.approx(entry_us(20), rel=1e-3)
    assert figures["dead"] == 0


@pytest.mark.parametrize("slow", ["tau_low", "tau_mid", "tau_top"])
def test_latest_tap_is_taken(bench, slow):
    figures, _ = bench(DECK, "standin_rising.spice", **{slow: "30u"})
    assert figures["settle_us"] == pytest.approx(entry_us(30), rel=1e-3)


@pytest.mark.parametrize("low, top", [("25u", "35u"), ("35u", "25u")])
def test_latest_in_both_orders(bench, low, top):
    figures, _ = bench(DECK, "standin_rising.spice", tau_low=low, tau_top=top)
    assert figures["settle_us"] == pytest.approx(entry_us(35), rel=1e-3)
    assert figures["settle_0p2_us"] == pytest.approx(entry_us(float(low[:-1])), rel=1e-3)
    assert figures["settle_2p0_us"] == pytest.approx(entry_us(float(top[:-1])), rel=1e-3)


@pytest.mark.parametrize("settle, passes", [(200.5, False), (199.5, True)])
def test_just_either_side_of_the_row(bench, settle, passes):
    tau = settle / math.log(100)
    figures, _ = bench(DECK, "standin_rising.spice", tau_mid=f"{tau:.6f}u")
    assert figures["settle_us"] == pytest.approx(settle, rel=1e-3)
    assert (figures["settle_us"] <= 200) is passes


@pytest.mark.parametrize("end, length", [(0.89, True), (1.11, True), (0.91, False), (1.09, False)])
def test_final_value_far_from_target_gives_run_length(bench, end, length):
    figures, _ = bench(DECK, "standin_rising.spice", end_mid=end)
    if length:
        assert figures["settle_us"] == pytest.approx(LENGTH)
    else:
        assert figures["settle_us"] == pytest.approx(entry_us(20), rel=1e-3)


def test_tap_that_never_stays_in_band_gives_run_length(bench):
    figures, _ = bench(DECK, "standin_rising.spice", ring=0.02)
    assert figures["settle_us"] == pytest.approx(LENGTH)


@pytest.mark.parametrize("tap", ["end_low", "end_mid", "end_top"])
def test_tap_below_half_its_target_is_dead(bench, tap):
    figures, _ = bench(DECK, "standin_rising.spice", **{tap: 0.49})
    assert figures["dead"] == 1
    assert figures["settle_us"] == pytest.approx(LENGTH)


@pytest.mark.parametrize("tap", ["end_low", "end_top"])
def test_tap_just_above_half_is_live(bench, tap):
    figures, _ = bench(DECK, "standin_rising.spice", **{tap: 0.51})
    assert figures["dead"] == 0


def test_missing_pin_is_an_error(bench):
    figures, log = bench(DECK, "standin_short_pins.spice")
    assert "error" in log.lower()
    assert figures.get("dead") != 0
    assert not figures.get("settle_us")


def test_one_attempt_each_where_every_net_lies_inside_the_rails(bench):
    figures, _ = bench(DECK, "standin_rising.spice")
    assert figures["attempts"] == 1 and figures["slow_attempts"] == 1


@pytest.mark.parametrize("level", ["-0.93", "-0.11"])
def test_fast_run_outside_the_rails_runs_four_times_and_fails(bench, level):
    figures, log = bench(DECK, "standin_rising.spice", fast_r2t=level)
    assert figures["attempts"] == 4
    assert log.count("fast attempt") == 4
    assert figures["settle_us"] == LENGTH
    assert figures["slow_attempts"] == 1 and figures["dead"] == 0


def test_slow_run_outside_the_rails_runs_four_times_and_is_dead(bench):
    figures, log = bench(DECK, "standin_rising.spice", slow_r2t="2.62", vdd="2.5")
    assert figures["slow_attempts"] == 4 and log.count("slow attempt") == 4
    assert figures["dead"] == 1
    assert figures["attempts"] == 1 and figures["settle_us"] < LENGTH


@pytest.mark.parametrize("level, stops", [("12.51", 4), ("12.49", 0), ("-10.01", 4), ("-9.99", 0)])
def test_slow_run_10_v_outside_the_rails_stops(bench, level, stops):
    figures, log = bench(DECK, "standin_rising.spice", slow_r2t=level, vdd="2.5")
    assert figures["slow_attempts"] == 4 and log.count("ended outside the rails") == 4
    assert log.count("stopped 10 V outside the rails") == stops
    assert figures["dead"] == 1 and figures["attempts"] == 1


@pytest.mark.parametrize("level, stops", [("13.31", 4), ("13.29", 0), ("-10.01", 4), ("-9.99", 0)])
def test_fast_run_10_v_outside_the_rails_stops(bench, level, stops):
    figures, log = bench(DECK, "standin_rising.spice", fast_r2t=level)
    assert figures["attempts"] == 4 and len(re.findall(r"fast attempt \S+ ended outside", log)) == 4
    assert len(re.findall(r"fast attempt \S+ stopped 10 V outside", log)) == stops
    assert figures["settle_us"] == LENGTH


def test_net_just_inside_the_rails_is_judged(bench):
    figures, _ = bench(DECK, "standin_rising.spice", fast_r2t="-0.09", slow_r2t="2.59", vdd="2.5")
    assert figures["attempts"] == 1 and figures["slow_attempts"] == 1 and figures["dead"] == 0


def test_missing_inner_net_is_an_error(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert "error" in log.lower() or "no such vector" in log.lower()
    assert figures.get("dead") != 0
