# ==============================================================================
# test_sweep_benches.py          failed points and second solves in the sweeps
# ==============================================================================

import pytest

from conftest import CASES

SWEEPS = {
    "benches/tempco.sp": ("tc_ppm", "tc_0p2_ppm", "tc_2p0_ppm"),
    "benches/line.sp":   ("reg_pct_per_v", "reg_0p2_pct_per_v", "reg_2p0_pct_per_v", "headroom_pct",
                          "v1p0_min", "v1p0_max"),
}

# The sweeps that solve a failed point again, with their stand-in parameters:
# the slope of the taps, the parameter that names a false point, and that of
# a point that is bad in every analysis. The line bench runs its supply as a
# transient and is tested for failed readings in test_line_bench.py.
SETTINGS = {
    "benches/tempco.sp": {"slope": 1e-4, "false": "tfalse", "bad": "tbad", "ends": (-40, 50, 125)},
}


def plain(deck):
    return {name: value for name, value in SETTINGS[deck].items() if name == "slope"}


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


@pytest.mark.parametrize("deck", SETTINGS)
def test_missing_held_net_fails_every_figure(bench, deck, tmp_path):
    text = (CASES / "standin_thermal.spice").read_text()
    assert "Rx8   x8  vss 1Meg\n" in text
    standin = tmp_path / "standin_unheld.spice"
    standin.write_text(text.replace("Rx8   x8  vss 1Meg\n", ""))
    figures, log = bench(deck, str(standin), **plain(deck))
    assert "error" in log.lower()
    assert not any(figures.get(name) for name in SWEEPS[deck])


# ------------------------------------------------------------------------------
# Second solve from a good neighbour
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", SETTINGS)
@pytest.mark.parametrize("end", [0, 1, 2], ids=["first", "middle", "last"])
def test_false_point_is_found_from_its_neighbour(bench, deck, end):
    settings = SETTINGS[deck]
    clean, _ = bench(deck, "standin_false.spice", **plain(deck))
    figures, _ = bench(deck, "standin_false.spice", **plain(deck), **{settings["false"]: settings["ends"][end]})
    assert clean["points_solved_again"] == 0
    assert figures["points_solved_again"] == 1
    for name in SWEEPS[deck]:
        assert figures[name] == pytest.approx(clean[name], rel=1e-6)


@pytest.mark.parametrize("deck", SETTINGS)
@pytest.mark.parametrize("end", [0, 1, 2], ids=["first", "middle", "last"])
def test_point_that_is_not_found_fails_every_figure(bench, deck, end):
    settings = SETTINGS[deck]
    figures, log = bench(deck, "standin_false.spice", **plain(deck), **{settings["bad"]: settings["ends"][end]})
    assert all(figures[name] is None for name in SWEEPS[deck])
    assert "not found from" in log


@pytest.mark.parametrize("x8slope, passes", [(4.2e-5, False), (3.8e-5, True)])
def test_tempco_start_that_is_not_the_stored_point(bench, x8slope, passes):
    figures, log = bench("benches/tempco.sp", "standin_false.spice", slope=1e-4, tfalse=50, x8slope=x8slope)
    assert (figures["tc_ppm"] is not None) is passes
    assert ("the start is not the point stored at 45 C" in log) is not passes
