# ==============================================================================
# test_dcop_bench.py          arithmetic of the dcop bench on stand-ins
# ==============================================================================

import pytest

from conftest import CASES

DECK    = "benches/dcop.sp"
FIGURES = ("idd_ua", "v0p2", "v1p0", "v2p0", "tap_error_pct")


def test_taps_and_current_known_by_hand(bench):
    figures, log = bench(DECK, "standin_alive.spice")
    assert figures["v2p0"] == pytest.approx(2.0, rel=1e-4)
    assert figures["v1p0"] == pytest.approx(1.0, rel=1e-4)
    assert figures["v0p2"] == pytest.approx(0.2, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(2.0, rel=1e-4)
    assert figures["tap_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_current_follows_the_supply(bench):
    figures, _ = bench(DECK, "standin_alive.spice", vdd=5.5)
    assert figures["idd_ua"] == pytest.approx(1.0 + 5.5 / 3.3, rel=1e-4)


def test_just_above_half_volt_is_measured(bench):
    figures, _ = bench(DECK, "standin_scaled.spice", itap="0.51u")
    assert figures["v1p0"] == pytest.approx(0.51, rel=1e-4)


@pytest.mark.parametrize("current", ["0.49u", "0"])
def test_low_or_dead_tap_fails_every_figure(bench, current):
    figures, _ = bench(DECK, "standin_scaled.spice", itap=current)
    assert all(figures[name] is None for name in FIGURES)


@pytest.mark.parametrize("low, mid, top, worst", [
    (0.21, 1.02, 2.04, 5.0),
    (0.204, 1.02, 2.1, 5.0),
    (0.198, 0.97, 1.98, 3.0),
    (0.19, 0.95, 1.9, 5.0),
])
def test_tap_error_is_the_worst_tap(bench, low, mid, top, worst):
    figures, _ = bench(DECK, "standin_skewed.spice", low=low, mid=mid, top=top)
    assert figures["tap_error_pct"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("low, mid, top", [
    (1.2, 1.0, 2.0),
    (0.2, 2.2, 2.0),
    (0.2, 1.0, 3.5),
    (-0.1, 1.0, 2.0),
    (0.2, 1.06, 2.0),
    (0.211, 1.0, 2.0),
])
def test_disordered_ladder_fails(bench, low, mid, top):
    figures, _ = bench(DECK, "standin_skewed.spice", low=low, mid=mid, top=top)
    assert all(figures[name] is None for name in FIGURES)


@pytest.mark.parametrize("low, mid", [(0.2, 1.04), (0.209, 1.0)])
def test_ladder_just_inside_its_ratio(bench, low, mid):
    figures, _ = bench(DECK, "standin_skewed.spice", low=low, mid=mid, top=2.0)
    assert figures["v1p0"] == pytest.approx(mid, rel=1e-4)


@pytest.mark.parametrize("pb", [-0.2, 3.5])
def test_inner_net_outside_the_rails_fails(bench, pb):
    figures, _ = bench(DECK, "standin_skewed.spice", pb=pb)
    assert all(figures[name] is None for name in FIGURES)


def test_inner_net_inside_the_rails_passes(bench):
    figures, _ = bench(DECK, "standin_skewed.spice", pb=3.3)
    assert figures["v1p0"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("z", [-0.2, 3.5])
def test_cascode_gate_outside_the_rails_fails(bench, z):
    figures, _ = bench(DECK, "standin_skewed.spice", z=z)
    assert all(figures[name] is None for name in FIGURES)


def test_cascode_gate_inside_the_rails_passes(bench):
    figures, _ = bench(DECK, "standin_skewed.spice", z=3.3)
    assert figures["v1p0"] == pytest.approx(1.0, rel=1e-4)


def test_nodeset_on_a_missing_net_is_ignored(bench, tmp_path):
    text = (CASES / "standin_alive.spice").read_text()
    assert "Rx3    x3  vss 1Meg\n" in text
    standin = tmp_path / "standin_no_x3.spice"
    standin.write_text(text.replace("Rx3    x3  vss 1Meg\n", ""))
    figures, log = bench(DECK, str(standin))
    assert "Nodeset on non-existent node - xdut.x3, ignored" in log
    assert figures["v1p0"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("back, alive", [("2.01u", False), ("1.99u", True)])
def test_cell_that_feeds_vdd_fails(bench, back, alive):
    figures, _ = bench(DECK, "standin_backfed.spice", back=back)
    if alive:
        assert figures["idd_ua"] == pytest.approx(0.01, rel=1e-3)
    else:
        assert all(figures[name] is None for name in FIGURES)


def test_operating_points_that_fail_give_way_to_a_power_up(bench):
    figures, log = bench(DECK, "standin_late.spice")
    assert "Transient op finished successfully" in log
    assert figures["v1p0"] == pytest.approx(1.0, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(3.3, rel=1e-3)


# The taps move by creep of their value over the last 100 us of the
# power-up, against the bound of 1e-5.
@pytest.mark.parametrize("creep, settled", [(1.1e-5, False), (0.9e-5, True)])
def test_power_up_still_moving_at_its_end_fails(bench, creep, settled):
    figures, _ = bench(DECK, "standin_late.spice", creep=creep)
    if settled:
        assert figures["v1p0"] == pytest.approx(1.0, rel=1e-4)
    else:
        assert all(figures[name] is None for name in FIGURES)


def test_missing_pin_is_an_error(bench):
    figures, log = bench(DECK, "standin_short_pins.spice")
    assert "error" in log.lower()
    assert not any(figures.get(name) for name in FIGURES)


def test_missing_inner_net_fails_every_figure(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert "error" in log.lower()
    assert not any(figures.get(name) for name in FIGURES)
