# ==============================================================================
# test_select_bench.py          arithmetic of the select bench on stand-ins
# ==============================================================================

import math

import pytest

DECK    = "benches/select.sp"
STANDIN = "standin_select.spice"
CHANGES = ["10_to_01", "01_to_00", "00_to_10", "10_to_00", "00_to_01", "01_to_10"]

# The recovery is the last sample off the band, and steps reach 2 us, so the
# bench reads up to one step short of the crossing.
STEP = 2.0


def recovery_us(tau_us, dip=0.05):
    """Time after a change for which a tap of standin_select.spice stays more
    than 1 % off its value."""
    return tau_us * math.log(100 * dip)


def near(figure, expected):
    return expected - STEP - 1e-6 <= figure <= expected + 1e-6


def test_recovery_known_by_hand(bench):
    figures, _ = bench(DECK, STANDIN)
    assert near(figures["select_recovery_us"], recovery_us(20))
    for change in CHANGES:
        assert near(figures[f"recovery_{change}_us"], recovery_us(20))


@pytest.mark.parametrize("slow", ["tau0", "tau2"])
def test_latest_tap_in_both_orders(bench, slow):
    figures, _ = bench(DECK, STANDIN, **{slow: "30u"})
    assert near(figures["select_recovery_us"], recovery_us(30))


def test_dip_inside_the_band_recovers_at_once(bench):
    figures, _ = bench(DECK, STANDIN, dip0="0.009", dip1="0.009", dip2="0.009")
    assert figures["select_recovery_us"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("recovery, passes", [(103.0, False), (99.5, True)])
def test_either_side_of_the_row(bench, recovery, passes):
    tau = recovery / math.log(5)
    figures, _ = bench(DECK, STANDIN, tau1=f"{tau:.6f}u")
    assert (figures["select_recovery_us"] <= 100) is passes


def test_tap_off_until_the_next_change_gives_the_whole_interval(bench):
    figures, _ = bench(DECK, STANDIN, tau2="200u")
    assert near(figures["select_recovery_us"], 250.0)


@pytest.mark.parametrize("itap", ["0", "0.4"])
def test_dead_or_low_taps_fail(bench, itap):
    figures, _ = bench(DECK, STANDIN, itap=itap)
    assert figures["select_recovery_us"] is None


def test_missing_mux_is_an_error(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert "error" in log.lower()
    assert not figures.get("select_recovery_us")
