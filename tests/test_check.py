# ==============================================================================
# test_check.py          the check command against a stand-in signoff
# ==============================================================================

import json
import math
import os
import shutil
import sys

import pytest

from conftest import CASES
from cuttap import check, cli

GRID = ["check", "--corners", "tt,ss", "--temps", "-40,27,125", "--jobs", "2"]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the test configuration and a signoff on PATH that
    records its calls and prints what the test gives it."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "check_ref3tap.toml", tmp_path / "signoff" / "ref3tap.toml")
    shutil.copy(CASES / "check_ref3tap.limits.toml", tmp_path / "signoff" / "ref3tap.limits.toml")

    # Stand-in signoff
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "check_fake_signoff.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")

    calls = tmp_path / "calls.jsonl"
    monkeypatch.setenv("CHECK_CALLS", str(calls))
    monkeypatch.setenv("CHECK_SIM_OUTPUT", str(CASES / "check_sim_grid.txt"))
    monkeypatch.setenv("CHECK_RUN_OUTPUT", str(CASES / "check_run.txt"))
    monkeypatch.setenv("CHECK_MC_OUTPUT", str(CASES / "check_sim_mc.txt"))
    monkeypatch.setenv("CHECK_MC_STATUS", "1")
    monkeypatch.setenv("CHECK_V1P0", "0.99,1.00,1.02")
    monkeypatch.chdir(tmp_path)

    def calls_made():
        return [json.loads(line) for line in calls.read_text().splitlines()] if calls.exists() else []
    return calls_made


def run(capsys, *arguments):
    status = cli.main(list(arguments))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, names", [
    (["--corners", "tt,xx"],          "--corners: 'xx'"),
    (["--corners", "tt,nokit_slow"],  "--corners: 'nokit_slow'"),
    (["--corners", ""],               "--corners: an empty list"),
    (["--corners", "tt,,ss"],         "--corners: an empty item"),
    (["--corners", "ss,ss_rhigh"],    "--corners: ss_rhigh names corner ss_rhigh a second time"),
    (["--temps", "-40,2x7"],          "--temps: '2x7' is not a number"),
    (["--temps", ""],                 "--temps: an empty list"),
    (["--mc", "-1"],                  "--mc: must be a whole number"),
    (["--mc", "2.5"],                 "--mc: must be a whole number"),
    (["--mc", "1"],                   "--mc: takes 0, or 2 samples or more"),
    (["--mc", "3", "--jobs", "0"],    "--jobs: must be at least 1"),
])
def test_bad_argument_stops_before_any_run(project, capsys, arguments, names):
    status, out, err = run(capsys, "check", *arguments)
    assert status == 2
    assert names in err
    assert project() == []


def test_unknown_corner_lists_the_known_ones(project, capsys):
    status, _, err = run(capsys, "check", "--corners", "xx")
    assert status == 2
    assert "signoff/ref3tap.limits.toml" in err
    assert "tt, ss_rhigh, ff_rlow, sf, fs" in err


def test_process_names_stand_for_the_corners(project, capsys):
    status, out, _ = run(capsys, "check", "--corners", "tt,ss,ff,sf,fs", "--temps", "27")
    assert status == 0
    said = [line for line in out.splitlines() if "is corner" in line]
    assert said == ["cuttap: ss is corner ss_rhigh, ff is corner ff_rlow of signoff/ref3tap.limits.toml"]
    sim = project()[0]
    assert sim[sim.index("--corner") + 1] == "tt,ss_rhigh,ff_rlow,sf,fs"


def test_full_corner_names_are_taken(project, capsys):
    status, out, _ = run(capsys, "check", "--corners", "ss_rhigh,ff_rlow", "--temps", "27")
    assert status == 0
    assert "is corner" not in out
    sim = project()[0]
    assert sim[sim.index("--corner") + 1] == "ss_rhigh,ff_rlow"


def test_temperatures_that_start_with_a_minus_sign(project, capsys):
    status, _, _ = run(capsys, *GRID)
    assert status == 0
    sim = project()[0]
    assert sim[sim.index("--at") + 1] == "temp=-40,27,125"


# ------------------------------------------------------------------------------
# Calls of signoff
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1])
def test_no_options_runs_signoff_run_alone(project, capsys, monkeypatch, code):
    monkeypatch.setenv("CHECK_RUN_STATUS", str(code))
    status, out, _ = run(capsys, "check")
    assert status == code
    assert project() == [["run", "signoff/ref3tap.toml"]]
    assert "SIGNOFF PASS" in out


@pytest.mark.parametrize("code", [0, 1])
def test_grid_runs_sim_then_run(project, capsys, monkeypatch, code):
    monkeypatch.setenv("CHECK_RUN_STATUS", str(code))
    status, out, _ = run(capsys, *GRID)
    assert status == code
    sim, signoff_run = project()
    assert sim == ["sim", "signoff/ref3tap.toml", "dcop", "stability", "tempco", "--corner", "tt,ss_rhigh",
                   "--at", "temp=-40,27,125", "--samples", "0", "-j", "2", "--out", "build/check/sim"]
    assert signoff_run == ["run", "signoff/ref3tap.toml", "-j", "2"]
    assert out.index("Figures by corner") < out.index("SIGNOFF PASS")


def test_jobs_default_to_the_cores(project, capsys):
    run(capsys, "check", "--corners", "tt")
    sim, signoff_run = project()
    assert sim[sim.index("-j") + 1] == str(os.cpu_count())
    assert signoff_run == ["run", "signoff/ref3tap.toml"]


def test_mismatch_run(project, capsys):
    status, _, _ = run(capsys, "check", "--corners", "tt", "--mc", "3")
    assert status == 0
    sim, mc, _ = project()
    assert "--samples" in sim and sim[sim.index("--samples") + 1] == "0"
    assert mc[:3] == ["sim", "signoff/ref3tap.toml", "dcop"]
    assert mc[mc.index("--corner") + 1] == "tt"
    assert mc[mc.index("--samples") + 1] == "3"
    assert mc[mc.index("--out") + 1] == "build/check/mc"


def test_no_mismatch_run_at_zero(project, capsys):
    run(capsys, "check", "--corners", "tt", "--mc", "0")
    assert [call[0] for call in project()] == ["sim", "run"]


@pytest.mark.parametrize("output, code", [
    ("check_sim_grid.txt",    "1"),
    ("check_sim_grid.txt",    "2"),
    ("check_sim_fault.txt",   "1"),
    ("check_sim_garbled.txt", "0"),
])
def test_grid_that_did_not_run_is_no_pass(project, capsys, monkeypatch, output, code):
    monkeypatch.setenv("CHECK_SIM_OUTPUT", str(CASES / output))
    monkeypatch.setenv("CHECK_SIM_STATUS", code)
    status, out, _ = run(capsys, *GRID)
    assert status == 1
    assert [call[0] for call in project()] == ["sim", "run"]
    assert "did not run cleanly" in out


def test_garbled_line_is_named(project, capsys, monkeypatch):
    monkeypatch.setenv("CHECK_SIM_OUTPUT", str(CASES / "check_sim_garbled.txt"))
    _, out, _ = run(capsys, *GRID)
    assert "unreadable figure line 'dcop tt temp=27.0: idd_ua=2.7458" in out


def test_failed_run_keeps_signoff_run_failure(project, capsys, monkeypatch):
    monkeypatch.setenv("CHECK_SIM_STATUS", "1")
    monkeypatch.setenv("CHECK_SIM_OUTPUT", str(CASES / "check_sim_fault.txt"))
    monkeypatch.setenv("CHECK_RUN_STATUS", "3")
    status, _, _ = run(capsys, *GRID)
    assert status == 3


def test_rows_missed_on_the_grid_leave_the_verdict_to_signoff_run(project, capsys, monkeypatch):
    monkeypatch.setenv("CHECK_SIM_OUTPUT", str(CASES / "check_sim_missed.txt"))
    monkeypatch.setenv("CHECK_SIM_STATUS", "1")
    status, out, _ = run(capsys, "check", "--corners", "tt,sf", "--temps", "27")
    assert status == 0
    assert "tap_accuracy missed in this run" in out


def test_missing_sample_is_no_pass(project, capsys, monkeypatch):
    monkeypatch.setenv("CHECK_V1P0", "0.99,1.00")
    status, out, _ = run(capsys, "check", "--corners", "tt", "--mc", "3")
    assert status == 1
    assert "2 of 3 samples of dcop.v1p0 at tt could be read" in out


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows_of(text):
    """Cells of the first Markdown table, by corner, temperature and supply."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header) or cells[0] == "figure":
            break
        rows[tuple(cells[:3])] = dict(zip(header, cells))
    return header, rows


def test_table_of_figures(project, capsys, tmp_path):
    status, out, _ = run(capsys, *GRID)
    assert status == 0
    header, rows = rows_of((tmp_path / "build" / "check" / "grid.md").read_text())
    assert header == ["corner", "temp C", "vdd V", "dcop.idd_ua", "dcop.tap_error_pct", "stability.r2t_pp_mv",
                      "tempco.tc_ppm"]
    assert list(rows) == [("tt", "-40", "3.3"), ("tt", "-40", "5.5"), ("tt", "27", "3.3"),
                          ("ss_rhigh", "125", "3.3"), ("ss_rhigh", "125", "5.5")]
    assert rows[("tt", "-40", "5.5")]["dcop.idd_ua"] == "3.8106"
    assert rows[("tt", "-40", "3.3")]["dcop.tap_error_pct"] == "1.4972"
    assert rows[("ss_rhigh", "125", "5.5")]["stability.r2t_pp_mv"] == "0.00042"
    assert rows[("ss_rhigh", "125", "5.5")]["dcop.idd_ua"] == ""
    assert "dcop.v1p0" not in header


def test_failed_figures_show_as_failed(project, capsys, tmp_path):
    run(capsys, *GRID)
    _, rows = rows_of((tmp_path / "build" / "check" / "grid.md").read_text())
    assert rows[("tt", "-40", "5.5")]["stability.r2t_pp_mv"] == "failed"
    assert rows[("tt", "27", "3.3")]["tempco.tc_ppm"] == "failed"


def test_table_is_printed_as_well(project, capsys):
    _, out, _ = run(capsys, *GRID)
    line = next(line for line in out.splitlines() if line.startswith("tt") and " 5.5 " in line and "3.8106" in line)
    assert line.split()[:4] == ["tt", "-40", "5.5", "3.8106"]


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

# 0.99, 1.00 and 1.02: the mean is 3.01 / 3, the squares about it add up to
# 0.00046667, and the sample sigma is the root of half of that.
MEAN  = 3.01 / 3
SIGMA = math.sqrt(((0.99 - MEAN) ** 2 + (1.00 - MEAN) ** 2 + (1.02 - MEAN) ** 2) / 2)


def test_hand_statistics():
    assert MEAN == pytest.approx(1.0033333, abs=1e-7)
    assert SIGMA == pytest.approx(0.0152753, abs=1e-7)


@pytest.mark.parametrize("values", ["0.99,1.00,1.02", "1.02,1.00,0.99"])
def test_mismatch_statistics(project, capsys, monkeypatch, tmp_path, values):
    monkeypatch.setenv("CHECK_V1P0", values)
    status, out, _ = run(capsys, "check", "--corners", "tt", "--mc", "3")
    assert status == 0
    text = (tmp_path / "build" / "check" / "grid.md").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| dcop.v1p0"))
    figure, where, count, mean, sigma, ratio = [cell.strip() for cell in line.strip("|").split("|")]
    assert (figure, where, count) == ("dcop.v1p0", "tt", "3")
    assert float(mean) == pytest.approx(MEAN, rel=1e-4)
    assert float(sigma) == pytest.approx(SIGMA, rel=1e-4)
    assert float(ratio) == pytest.approx(SIGMA / MEAN, rel=1e-4)
    assert "dcop.v1p0" in out


def test_spread_does_not_depend_on_order():
    forward = check.spread("dcop.v1p0", "tt", [0.99, 1.00, 1.02])
    backward = check.spread("dcop.v1p0", "tt", [1.02, 1.00, 0.99])
    assert (forward.mean, forward.sigma) == pytest.approx((MEAN, SIGMA))
    assert (backward.mean, backward.sigma) == pytest.approx((MEAN, SIGMA))
    assert forward.ratio == pytest.approx(SIGMA / MEAN)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_setup_from_the_configuration(project):
    setup = check.read_setup()
    assert setup.benches == ["dcop", "stability", "tempco"]
    assert list(setup.corners) == ["tt", "ss_rhigh", "ff_rlow", "sf", "fs"]
    assert setup.columns == ["dcop.idd_ua", "dcop.tap_error_pct", "stability.r2t_pp_mv", "tempco.tc_ppm"]
    assert setup.sampled == ["dcop.v1p0"]


def test_missing_configuration_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status, _, err = run(capsys, "check", "--corners", "tt")
    assert status == 2
    assert "signoff/ref3tap.toml: not found" in err
