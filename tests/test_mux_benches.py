# ==============================================================================
# test_mux_benches.py          arithmetic of the mux benches on stand-ins
# ==============================================================================

import pytest

RON    = "benches/mux_ron.sp"
LEAK   = "benches/mux_leak.sp"
SHAPED = "standin_mux_shaped.spice"

RON_FIGURES  = ("ron_kohm", "ron_in0_kohm", "ron_in1_kohm", "ron_in2_kohm", "ron_vin")
LEAK_FIGURES = ("ileak_na", "ileak_in0_na", "ileak_in1_na", "ileak_in2_na")

# The shaped stand-in's Ron peaks at 2, 3 and 4 kOhm at 3.3 V and scales as
# 3.3 / vdd. These off conductances give 0.36, 0.30 and 0.45 nA at 3.3 V.
OFF = {"goff0": "0.2n", "goff1": "0.3n", "goff2": "0.25n"}


def approx(value):
    return pytest.approx(value, rel=1e-4)


# ------------------------------------------------------------------------------
# On-resistance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [2.5, 3.3, 5.5])
def test_ron_known_by_hand(bench, vdd):
    figures, _ = bench(RON, SHAPED, vdd=vdd)
    scale = 3.3 / vdd
    assert figures["ron_in0_kohm"] == approx(2.0 * scale)
    assert figures["ron_in1_kohm"] == approx(3.0 * scale)
    assert figures["ron_in2_kohm"] == approx(4.0 * scale)
    assert figures["ron_kohm"] == approx(4.0 * scale)
    assert figures["ron_vin"] == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("params, selected, vin", [
    ({"rpeak0": "4.5k", "vpeak0": 0.2}, "in0", 0.2),
    ({"rpeak0": "4.5k", "vpeak0": 2.0}, "in0", 2.0),
    ({"rpeak1": "4.5k", "vpeak1": 1.35}, "in1", 1.35),
    ({"rpeak2": "4.5k", "vpeak2": 0.2}, "in2", 0.2),
    ({"rpeak2": "4.5k", "vpeak2": 2.0}, "in2", 2.0),
])
def test_ron_worst_input_and_point(bench, params, selected, vin):
    figures, _ = bench(RON, SHAPED, **params)
    assert figures["ron_kohm"] == approx(4.5)
    assert figures[f"ron_{selected}_kohm"] == approx(4.5)
    assert figures["ron_vin"] == pytest.approx(vin, abs=1e-6)


def test_ron_just_past_the_limit(bench):
    figures, _ = bench(RON, SHAPED, rpeak1="5.01k", vpeak1=1.35)
    assert figures["ron_kohm"] == approx(5.01)
    assert figures["ron_kohm"] > 5
    assert figures["ron_vin"] == pytest.approx(1.35, abs=1e-6)


def test_ron_just_inside_the_drop_check(bench):
    figures, _ = bench(RON, SHAPED, rpeak0="490k")
    assert figures["ron_kohm"] == approx(490)
    assert figures["ron_vin"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("peak", ["rpeak0", "rpeak1", "rpeak2"])
def test_ron_past_the_drop_check_fails(bench, peak):
    figures, _ = bench(RON, SHAPED, **{peak: "510k"})
    assert all(figures[name] is None for name in RON_FIGURES)


# With rstray at 4k, out sits up to 0.27 V above in2 and never more than
# 0.34 V below it, so only the sign of the drop can reject it.
def test_ron_two_gates_on_fails(bench):
    figures, _ = bench(RON, "standin_mux_double.spice", rstray="4k")
    assert all(figures[name] is None for name in RON_FIGURES)


def test_ron_short_sweep_fails(bench):
    figures, log = bench(RON, "standin_mux_stalls.spice")
    assert "error" in log.lower()
    assert all(figures[name] is None for name in RON_FIGURES)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [2.5, 3.3, 5.5])
def test_leak_known_by_hand(bench, vdd):
    figures, _ = bench(LEAK, SHAPED, vdd=vdd, **OFF)
    scale = vdd / 3.3
    assert figures["ileak_in0_na"] == approx(0.36 * scale)
    assert figures["ileak_in1_na"] == approx(0.30 * scale)
    assert figures["ileak_in2_na"] == approx(0.45 * scale)
    assert figures["ileak_na"] == approx(0.45 * scale)


def test_leak_worst_tap_first(bench):
    figures, _ = bench(LEAK, SHAPED, **(OFF | {"goff0": "0.5n"}))
    assert figures["ileak_in0_na"] == approx(0.9)
    assert figures["ileak_na"] == approx(0.9)


# kcode scales the leakage of the code 11 copies alone, so the worst comes
# from the copies open by code 11 at 2 and from those open by en low at 0.5.
@pytest.mark.parametrize("kcode, scale", [(2, 2.0), (0.5, 1.0)])
def test_leak_worst_of_both_ways_open(bench, kcode, scale):
    figures, _ = bench(LEAK, SHAPED, kcode=kcode, **OFF)
    assert figures["ileak_in0_na"] == approx(0.36 * scale)
    assert figures["ileak_in1_na"] == approx(0.30 * scale)
    assert figures["ileak_na"] == approx(0.45 * scale)


def test_leak_just_past_the_limit(bench):
    figures, _ = bench(LEAK, SHAPED, goff1="1.01n")
    assert figures["ileak_in1_na"] == approx(1.01)
    assert figures["ileak_na"] == approx(1.01)
    assert figures["ileak_na"] > 1


# in2 closed at code 11 passes 1.8 V / 2 kOhm from its tap to out at 0.2 V
def test_leak_gate_on_at_code_11(bench):
    figures, _ = bench(LEAK, "standin_mux_eleven.spice")
    assert figures["ileak_in2_na"] == approx(9e5)
    assert figures["ileak_na"] == approx(9e5)


# ------------------------------------------------------------------------------
# Missing nets
# ------------------------------------------------------------------------------

BOTH = [(RON, RON_FIGURES), (LEAK, LEAK_FIGURES)]


@pytest.mark.parametrize("deck, names", BOTH)
@pytest.mark.parametrize("standin", ["standin_mux_open_out.spice", "standin_mux_grounded_out.spice"])
def test_dead_out_fails(bench, deck, names, standin):
    figures, _ = bench(deck, standin)
    assert all(figures[name] is None for name in names)


@pytest.mark.parametrize("deck, names", BOTH)
def test_missing_pin_is_an_error(bench, deck, names):
    figures, log = bench(deck, "standin_mux_short_pins.spice")
    assert "error" in log.lower()
    assert all(figures.get(name) is None for name in names)
