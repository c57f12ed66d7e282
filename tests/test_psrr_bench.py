# ==============================================================================
# test_psrr_bench.py          arithmetic of the psrr bench on stand-ins
# ==============================================================================

import math

import pytest

DECK = "benches/psrr.sp"


def coupling_db(capacitance, frequency, resistance=1e6):
    """Gain from vdd to a tap of 1 Meg to vss through a capacitor, by hand."""
    product = 2 * math.pi * frequency * resistance * capacitance
    return 20 * math.log10(product / math.sqrt(1 + product ** 2))


def capacitance_for(decibels):
    gain = 10 ** (decibels / 20)
    return gain / math.sqrt(1 - gain ** 2) / (2 * math.pi * 1e3 * 1e6)


@pytest.mark.parametrize("decibels, passes", [(-39.9, False), (-40.1, True)])
def test_just_either_side_of_the_row(bench, decibels, passes):
    figures, _ = bench(DECK, "standin_coupled.spice", cc=f"{capacitance_for(decibels):.9e}")
    assert figures["psrr_1k_db"] == pytest.approx(decibels, abs=0.01)
    assert (figures["psrr_1k_db"] <= -40) is passes


@pytest.mark.parametrize("capacitance", [0.5e-12, 5e-12])
def test_figures_at_each_frequency(bench, capacitance):
    figures, _ = bench(DECK, "standin_coupled.spice", cc=capacitance)
    assert figures["psrr_1k_db"] == pytest.approx(coupling_db(capacitance, 1e3), abs=0.01)
    assert figures["psrr_100_db"] == pytest.approx(coupling_db(capacitance, 100), abs=0.01)
    assert figures["psrr_10k_db"] == pytest.approx(coupling_db(capacitance, 1e4), abs=0.01)


def test_lower_tap_is_divided(bench):
    figures, _ = bench(DECK, "standin_coupled.spice", cc=1e-12)
    assert figures["psrr_1k_0p2_db"] == pytest.approx(coupling_db(1e-12, 1e3) + 20 * math.log10(0.2), abs=0.01)


# With the capacitor on the top tap instead, the 1.0 V tap is half of it and
# the 0.2 V tap a tenth, so a figure read from the wrong tap is 6 or 20 dB off.
def test_top_tap_and_its_division(bench):
    figures, _ = bench(DECK, "standin_coupled.spice", cc=0, ct=1e-12)
    top = coupling_db(1e-12, 1e3, 2e6)
    assert figures["psrr_1k_2p0_db"] == pytest.approx(top, abs=0.01)
    assert figures["psrr_1k_db"] == pytest.approx(top + 20 * math.log10(0.5), abs=0.01)
    assert figures["psrr_1k_0p2_db"] == pytest.approx(top + 20 * math.log10(0.1), abs=0.01)


@pytest.mark.parametrize("decibels, passes", [(-39.9, False), (-40.1, True)])
def test_top_tap_either_side_of_the_row(bench, decibels, passes):
    gain = 10 ** (decibels / 20)
    capacitance = gain / math.sqrt(1 - gain ** 2) / (2 * math.pi * 1e3 * 2e6)
    figures, _ = bench(DECK, "standin_coupled.spice", cc=0, ct=f"{capacitance:.9e}")
    assert figures["psrr_1k_2p0_db"] == pytest.approx(decibels, abs=0.01)
    assert (figures["psrr_1k_2p0_db"] <= -40) is passes


@pytest.mark.parametrize("current", ["0.49u", "0"])
def test_low_or_dead_tap_fails(bench, current):
    figures, _ = bench(DECK, "standin_coupled.spice", itap=current)
    for name in ("psrr_1k_db", "psrr_100_db", "psrr_10k_db", "psrr_1k_0p2_db", "psrr_1k_2p0_db"):
        assert figures[name] is None, name


def test_missing_inner_net_fails(bench):
    figures, log = bench(DECK, "standin_bare.spice")
    assert "error" in log.lower()
    assert not figures.get("psrr_1k_db")


@pytest.mark.parametrize("back, alive", [("2.01u", False), ("1.99u", True)])
def test_cell_that_feeds_vdd_fails(bench, back, alive):
    figures, _ = bench(DECK, "standin_coupled.spice", back=back)
    assert (figures["psrr_1k_db"] is not None) == alive
