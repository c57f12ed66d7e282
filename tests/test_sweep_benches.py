# ==============================================================================
# test_sweep_benches.py          dead and bare stand-ins in the sweep benches
# ==============================================================================

import pytest

SWEEPS = {
    "benches/tempco.sp": ("tc_ppm", "tc_0p2_ppm", "tc_2p0_ppm"),
    "benches/line.sp":   ("reg_pct_per_v", "reg_0p2_pct_per_v", "reg_2p0_pct_per_v"),
}


@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("current", ["0.49u", "0"])
def test_low_or_dead_tap_fails_every_figure(bench, deck, current):
    figures, _ = bench(deck, "standin_scaled.spice", itap=current)
    assert all(figures[name] is None for name in SWEEPS[deck])


@pytest.mark.parametrize("deck", SWEEPS)
def test_missing_inner_net_fails_every_figure(bench, deck):
    figures, log = bench(deck, "standin_bare.spice")
    assert "error" in log.lower()
    assert not any(figures.get(name) for name in SWEEPS[deck])
