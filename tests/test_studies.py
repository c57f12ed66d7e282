# ==============================================================================
# test_studies.py          arithmetic of the crossing and resistor studies
# ==============================================================================

import sys

import pytest

from conftest import CASES, ROOT
from cuttap.errors import CuttapError

# The studies import each other as scripts run from studies/.
sys.path.insert(0, str(ROOT / "studies"))

import benchruns
import crossings
import resistor_tc

NOMINAL = {"tc1": -2.47e-3, "tc2": 2.7e-6, "tnom": 25.0, "offset": 0.0592}


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def test_cases_read_in_order():
    cases = benchruns.read_cases(CASES / "study_cases.toml")
    assert [case.name for case in cases] == ["ss_rlow_m40_2v5", "ff_rhigh_125_5v5"]
    assert (cases[0].process, cases[0].passives, cases[0].temp, cases[0].vdd) == ("ss", "low", -40.0, 2.5)


@pytest.mark.parametrize("name, says", [
    ("study_cases_garbled.toml", "not TOML"),
    ("study_cases_hot.toml", "outside -40 to 125"),
    ("study_cases_kit.toml", "process must be one of"),
    ("study_cases_absent.toml", "can't be read"),
])
def test_bad_case_file_fails(name, says):
    with pytest.raises(benchruns.InputError, match=says):
        benchruns.read_cases(CASES / name)


def test_study_case_files_of_the_project_read():
    assert len(benchruns.read_cases(crossings.CASES)) == 23


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_figures_read_failed_as_none():
    log = "Circuit: x\nidd_ua = 2.5\nv1p0 = failed\nfinal = 1e-3 from= 4e-4 to= 5e-4\n"
    assert benchruns.figures(log) == {"idd_ua": 2.5, "v1p0": None}


def test_garbled_figure_fails():
    with pytest.raises(benchruns.InputError, match="unreadable figure"):
        benchruns.figures("idd_ua = 2.5x\n")


def test_log_with_an_error_or_no_figure_gives_none():
    assert benchruns.judge_log("idd_ua = 2.5\n", ("idd_ua", "v1p0")) == (None, "no figure v1p0")
    found, reason = benchruns.judge_log("doAnalyses: TRAN:  Timestep too small\nidd_ua = 2.5\n", ("idd_ua",))
    assert found is None and "Timestep too small" in reason
    found, reason = benchruns.judge_log("Error: no such device\nidd_ua = 2.5\n", ("idd_ua",))
    assert found is None and reason.startswith("ngspice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(benchruns.InputError, match="no extracted netlist"):
        benchruns.netlist_path(tmp_path, "ref3tap")


def test_deck_sets_the_supply_after_the_bench():
    case = benchruns.read_cases(CASES / "study_cases.toml")[0]
    deck = benchruns.bench_deck("dcop", case, CASES / "study_resistors.spice", 3.3).splitlines()
    supplies = [index for index, line in enumerate(deck) if line == ".param vdd=3.3"]
    assert supplies and supplies[-1] > deck.index("Vsupply vdd 0 {vdd}")
    assert ".temp -40" in deck
    assert any("parameters_res_low.spice" in line for line in deck)
    assert any("parameters_fet_ss.spice" in line for line in deck)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def outcomes(idd=3.0, taps=(0.2, 1.0, 2.0), nominal=2.0, ron=1.0, leak=0.1):
    dcop = {"idd_ua": idd, "v0p2": taps[0], "v1p0": taps[1], "v2p0": taps[2], "tap_error_pct": 0.0}
    return {"dcop": (dcop, ""), "dcop_3v3": ({**dcop, "v2p0": nominal}, ""),
            "mux_ron": ({"ron_kohm": ron}, ""), "mux_leak": ({"ileak_na": leak}, "")}


@pytest.fixture
def case():
    return benchruns.read_cases(CASES / "study_cases.toml")[0]


@pytest.fixture
def limits():
    return crossings.read_limits()


def test_limits_are_the_specification(limits):
    assert limits["supply_current"] == (10.0, False)
    assert limits["low_supply_headroom"] == (0.3, False)
    assert limits["mux_on_resistance"] == (5.0, True)
    assert limits["mux_off_leakage"] == (1.0, True)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "supply_current"\nmax = 10\n')
    with pytest.raises(benchruns.InputError, match="no row low_supply_headroom"):
        crossings.read_limits((path,))


def test_clean_case_misses_nothing(case, limits):
    result = crossings.judge(case, outcomes(), limits)
    assert result.missed == [] and result.problems == []
    assert result.figures["headroom_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("idd, missed", [(10.01, True), (9.99, False)])
def test_supply_current_either_side_of_the_row(case, limits, idd, missed):
    result = crossings.judge(case, outcomes(idd=idd), limits)
    assert ("supply_current" in result.missed) == missed


@pytest.mark.parametrize("low, missed", [(1.9939, True), (1.9941, False)])
def test_headroom_either_side_of_the_row(case, limits, low, missed):
    result = crossings.judge(case, outcomes(taps=(0.2, 1.0, low)), limits)
    assert result.figures["headroom_pct"] == pytest.approx(abs(low - 2.0) / 2.0 * 100)
    assert ("low_supply_headroom" in result.missed) == missed


def test_stretch_rows_are_marked(case, limits):
    result = crossings.judge(case, outcomes(ron=5.01, leak=1.01), limits)
    assert result.missed == ["mux_on_resistance (stretch)", "mux_off_leakage (stretch)"]


@pytest.mark.parametrize("taps, worst", [((0.206, 1.0, 1.98), 3.0), ((0.198, 1.0, 2.06), 3.0)])
def test_worst_tap_in_both_orders(case, limits, taps, worst):
    result = crossings.judge(case, outcomes(taps=taps, nominal=taps[2]), limits)
    assert result.figures["tap_error_pct"] == pytest.approx(worst)
    assert result.problems == [f"a tap {worst:.2f} % off its target"]


@pytest.mark.parametrize("tap, flagged", [(1.0201, True), (1.0199, False)])
def test_tap_either_side_of_two_per_cent(case, limits, tap, flagged):
    result = crossings.judge(case, outcomes(taps=(0.2, tap, 2.0)), limits)
    assert bool(result.problems) == flagged


def test_bench_without_figure_or_checked_point_is_a_problem(case, limits):
    runs = outcomes()
    runs["mux_ron"] = (None, "no figure ron_kohm")
    runs["dcop_3v3"] = ({"idd_ua": None, "v0p2": None, "v1p0": None, "v2p0": None}, "")
    result = crossings.judge(case, runs, limits)
    assert "mux_ron: no figure ron_kohm" in result.problems
    assert "dcop_3v3: no checked point (idd_ua failed)" in result.problems
    assert "headroom_pct" not in result.figures and "ron_kohm" not in result.figures


# ------------------------------------------------------------------------------
# Resistor temperature coefficient
# ------------------------------------------------------------------------------

def test_factor_and_length_by_hand():
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3; at 125 C, 1 - 0.247 + 2.7e-6 x 100^2 = 0.78
    assert resistor_tc.factor(NOMINAL, 125) == pytest.approx(0.78)
    assert resistor_tc.factor(NOMINAL, -40) == pytest.approx(1 + 0.16055 + 0.0114075)
    assert resistor_tc.scaled_length(20.0, NOMINAL, 125) == pytest.approx(0.0592 + 19.9408 * 0.78)


def test_coefficients_of_the_kit():
    found = resistor_tc.coefficients("nom")
    assert (found["sheet"], found["tnom"], found["offset"]) == (2000.0, 25.0, 0.0592)
    assert found["tc1"] == pytest.approx(-2.47e-3) and found["tc2"] == pytest.approx(2.7e-6)
    assert resistor_tc.coefficients("high")["tc1"] == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    assert resistor_tc.coefficients("low")["tc1"] == pytest.approx(-1.47e-3 - 5e-7 * 1700)


def test_garbled_models_fail():
    with pytest.raises(CuttapError, match="no resbody model"):
        resistor_tc.body_coefficients(CASES / "study_models_garbled.spice", 2000.0)
    with pytest.raises(CuttapError, match="can't be read"):
        resistor_tc.body_coefficients(CASES / "study_models_absent.spice", 2000.0)


def test_expressions_take_numbers_and_names_only():
    assert resistor_tc.evaluate("{-1.47e-3-5e-7*rs}", {"rs": 2000.0}) == pytest.approx(-2.47e-3)
    for text in ("{-1.47e-3-5e-7*other}", "__import__('os')", "{2000.0+"):
        with pytest.raises(CuttapError):
            resistor_tc.evaluate(text, {"rs": 2000.0})


def test_netlist_units_are_scaled_and_nothing_else():
    text = (CASES / "study_resistors.spice").read_text()
    scaled, count = resistor_tc.scale_netlist(text, NOMINAL, 125)
    assert count == 2
    assert f"l={0.0592 + 19.9408 * 0.78:.6f}" in scaled
    assert f"l={0.0592 + 9.9408 * 0.78:.6f}" in scaled
    assert "C1 m vss 1f" in scaled


@pytest.mark.parametrize("text, says", [
    ("X2 m b vss sky130_fd_pr__res_generic_po w=1 l=10\n", "is not a sky130_fd_pr__res_xhigh_po unit"),
    ("X1 a m vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69\n", "without l="),
    ("C1 m vss 1f\n", "no sky130_fd_pr__res_xhigh_po unit"),
])
def test_netlist_that_cant_be_scaled_fails(text, says):
    with pytest.raises(benchruns.InputError, match=says):
        resistor_tc.scale_netlist(text, NOMINAL, 125)


def test_other_resistor_in_a_case_file_fails():
    with pytest.raises(benchruns.InputError, match="res_generic_po"):
        resistor_tc.scale_netlist((CASES / "study_resistors_other.spice").read_text(), NOMINAL, 125)


def test_box_coefficient_by_hand():
    values = [1.0, 1.0165, 1.0]
    assert resistor_tc.box_ppm(values) == pytest.approx(0.0165 / (sum(values) / 3 * 165) * 1e6)
    assert resistor_tc.box_ppm(list(reversed(values))) == resistor_tc.box_ppm(values)


def test_expected_unit_by_hand():
    # heads 400 ohm, 3150 ohm per micrometre of body
    short = 400 + 3150 * (10 - 0.0592)
    long = 400 + 3150 * (20 - 0.0592)
    assert resistor_tc.expected_unit(short, long, [10.0, 20.0], 0.0592, 0.78) == pytest.approx(
        400 + 3150 * 19.9408 * 0.78)


def test_missing_tempco_point_is_a_problem():
    point = {"idd_ua": 2.5, "v0p2": 0.2, "v1p0": 1.0, "v2p0": 2.0}
    results = {("tt", "scaled", "tempco", temp): (point, "") for temp in resistor_tc.TEMPERATURES[1:]}
    results[("tt", "scaled", "tempco", -40)] = ({**point, "v1p0": None}, "")
    table = resistor_tc.summarise(results)
    assert "tc_v1p0" not in table[("tt", "scaled")]
    assert table[("tt", "scaled")]["problems"][0] == "tempco at -40 C: no checked point"
    assert table[("tt", "scaled")]["problems"][-1] == "tempco not judged: no checked point at -40 C"


def test_headroom_against_the_point_at_three_volts_three():
    point = {"idd_ua": 2.5, "v0p2": 0.2, "v1p0": 1.0, "v2p0": 2.0}
    results = {("fs", "flat", "tempco", temp): (point, "") for temp in resistor_tc.TEMPERATURES}
    results[("fs", "flat", "headroom", 125)] = ({**point, "v2p0": 1.99}, "")
    results[("fs", "flat", "startup", -40)] = (None, "no figure settle_us")
    entry = resistor_tc.summarise(results)[("fs", "flat")]
    assert entry["headroom_125"] == pytest.approx(0.5)
    assert "headroom_m40" not in entry
    assert entry["problems"] == ["startup at -40 C: no figure settle_us"]


def test_scaled_unit_in_ngspice_against_the_formula(tmp_path):
    check = resistor_tc.check_unit(tmp_path)
    assert abs(check["error"]) < resistor_tc.CHECK_LIMIT
    assert check["scaled_ohm"] / check["flat_ohm"] == pytest.approx(0.78, abs=0.005)


@pytest.mark.parametrize("name, figure, bound", [
    ("tempco_1v0", "tc_v1p0", 150.0),
    ("supply_current", "idd_hot_ua", 10.0),
    ("settling", "settle_m40_5v5", 200.0),
    ("low_supply_headroom", "headroom_m40", 0.3),
    ("ctat_stability", "ripple_m40", 1.0),
    ("ctat_ringing", "ring_m40", 2.0),
])
def test_rows_either_side_of_their_bound(name, figure, bound):
    limits = benchruns.read_limits(list(resistor_tc.ROWS))
    assert limits[name][0] == bound
    assert resistor_tc.missed({figure: bound * 1.01}, limits, "fs") == [name]
    assert resistor_tc.missed({figure: bound * 0.99}, limits, "fs") == []


@pytest.mark.parametrize("name, figure", [("psrr_1k", "psrr_m40"), ("psrr_1k_0p2", "psrr_0p2_m40"),
                                          ("psrr_1k_2p0", "psrr_2p0_m40")])
def test_psrr_either_side_of_its_bound(name, figure):
    limits = benchruns.read_limits(list(resistor_tc.ROWS))
    assert resistor_tc.missed({figure: -39.9}, limits, "tt") == [name]
    assert resistor_tc.missed({figure: -40.1}, limits, "tt") == []


def test_psrr_of_each_tap_read_from_its_figure():
    found = {"psrr_1k_db": -45.0, "psrr_1k_0p2_db": -59.0, "psrr_1k_2p0_db": -39.0}
    entry = resistor_tc.summarise({("fs", "flat", "psrr", -40): (found, "")})[("fs", "flat")]
    assert (entry["psrr_m40"], entry["psrr_0p2_m40"], entry["psrr_2p0_m40"]) == (-45.0, -59.0, -39.0)
    limits = benchruns.read_limits(list(resistor_tc.ROWS))
    assert resistor_tc.missed(entry, limits, "fs") == ["psrr_1k_2p0"]


def test_psrr_run_without_a_checked_point_is_a_problem():
    found = {"psrr_1k_db": None, "psrr_1k_0p2_db": None, "psrr_1k_2p0_db": None}
    entry = resistor_tc.summarise({("fs", "flat", "psrr", -40): (found, "")})[("fs", "flat")]
    assert "psrr_2p0_m40" not in entry
    assert entry["problems"][0] == "psrr at -40 C: no checked point"


def test_stretch_row_of_typical_only_at_typical():
    limits = benchruns.read_limits(list(resistor_tc.ROWS))
    assert resistor_tc.missed({"tc_v1p0": 61.0}, limits, "tt") == ["tempco_1v0_tt (stretch)"]
    assert resistor_tc.missed({"tc_v1p0": 61.0}, limits, "fs") == []


def test_dead_state_is_a_miss():
    limits = benchruns.read_limits(list(resistor_tc.ROWS))
    assert resistor_tc.missed({"dead_m40": 1.0, "dead_125": 0.0}, limits, "tt") == ["no_dead_state"]
    assert resistor_tc.missed({"dead_m40": 0.0, "dead_m40_5v5": 1.0}, limits, "tt") == ["no_dead_state"]


def test_r2_units_scaled_and_nothing_else():
    import r2_ratio
    text = ("XR2_1 r2t r2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20\n"
            "XR3_1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=20\n")
    scaled = r2_ratio.with_r2_scaled(text, 0.9).splitlines()
    assert scaled[0] == "XR2_1 r2t r2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=18.000000"
    assert scaled[1].endswith("l=20")
    with pytest.raises(benchruns.InputError, match="no unit of R2"):
        r2_ratio.with_r2_scaled(scaled[1] + "\n", 0.9)
