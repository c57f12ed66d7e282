# ==============================================================================
# test_stability_bench.py          arithmetic of the stability bench on stand-ins
# ==============================================================================

import pytest

DECK = "benches/stability.sp"


@pytest.mark.parametrize("amp, expected", [("5m", 10.0), ("0.5m", 1.0), ("0", 0.0)])
def test_r2t_peak_to_peak(bench, amp, expected):
    figures, _ = bench(DECK, "standin_ripple.spice", amp=amp)
    assert figures["r2t_pp_mv"] == pytest.approx(expected, rel=0.01, abs=1e-4)


def test_tap_ripple_follows_the_tap_current(bench):
    figures, _ = bench(DECK, "standin_ripple.spice", itap_amp="10n")
    assert figures["v1p0_pp_mv"] == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("current", ["0.49u", "0"])
def test_low_or_dead_tap_fails(bench, current):
    figures, _ = bench(DECK, "standin_ripple.spice", itap=current)
    assert figures["r2t_pp_mv"] is None and figures["v1p0_pp_mv"] is None


def test_one_attempt_where_every_net_lies_inside_the_rails(bench):
    figures, _ = bench(DECK, "standin_ripple.spice")
    assert figures["attempts"] == 1


@pytest.mark.parametrize("level", ["-0.93", "-0.11"])
def test_net_outside_the_rails_is_run_four_times_and_fails(bench, level):
    figures, log = bench(DECK, "standin_ripple.spice", r2t_dc=level)
    assert figures["attempts"] == 4
    assert log.count("ended outside the rails on 1 nets") == 4
    assert figures["r2t_pp_mv"] is None and figures["v1p0_pp_mv"] is None


def test_net_just_inside_the_rails_passes(bench):
    figures, _ = bench(DECK, "standin_ripple.spice", r2t_dc="-0.09", amp="0")
    assert figures["attempts"] == 1 and figures["r2t_pp_mv"] == pytest.approx(0.0, abs=1e-4)


# A ring of period 5 us decays by exp(-2.5 us / tau) from one excursion to
# the next. With tau = 2 us the excursions after the first fall to 0.29,
# 0.08 and 0.02 of it, so two lie above 5 % and two crossings count; with
# tau = 3 us they fall to 0.43, 0.19, 0.08 and 0.04, and three count.
@pytest.mark.parametrize("tau, crossings", [("2u", 2), ("3u", 3)])
def test_ring_crossings_counted_by_hand(bench, tau, crossings):
    figures, _ = bench(DECK, "standin_ripple.spice", amp="0", ring_amp="10m", ring_tau=tau)
    assert figures["r2t_ring"] == crossings
    assert figures["r2t_step_mv"] == pytest.approx(10.0, rel=0.02)


def test_no_ring_counts_nothing(bench):
    figures, _ = bench(DECK, "standin_ripple.spice", amp="0")
    assert figures["r2t_ring"] == 0


def test_missing_inner_node_is_an_error(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert "error" in log.lower() or "no such vector" in log.lower()
    assert figures.get("r2t_pp_mv") is None
