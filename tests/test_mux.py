# ==============================================================================
# test_mux.py          gate sizing of the tap-select mux
# ==============================================================================

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from cuttap import mux
from cuttap.errors import CuttapError

GOOD = ["--inputs", "3", "--vin", "0.2:2.0", "--vdd", "2.5:5.5", "--tmax", "125"]


def run_command(arguments, tmp_path, environment=None):
    outputs = ["--sizing", str(tmp_path / "tapmux3.toml"), "--out", str(tmp_path / "tapmux3.spice"),
               "--build", str(tmp_path / "build")]
    done = subprocess.run([sys.executable, "-m", "cuttap", "mux", *arguments, *outputs], cwd=ROOT,
                          capture_output=True, text=True, env=environment or os.environ.copy())
    return done


def nothing_written(tmp_path):
    return not (tmp_path / "tapmux3.toml").exists() and not (tmp_path / "tapmux3.spice").exists()


def replaced(arguments, option, value):
    result = list(arguments)
    if value is None:
        index = result.index(option)
        del result[index:index + 2]
    else:
        result[result.index(option) + 1] = value
    return result


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("option, value", [
    ("--vin", "2.0:0.2"),
    ("--vin", "0.2:0.2"),
    ("--vin", "0.2:2.O"),
    ("--vin", "0.2"),
    ("--inputs", "0"),
    ("--inputs", "2"),
    ("--inputs", "three"),
    ("--inputs", "3.5"),
    ("--inputs", None),
    ("--vdd", "5.5"),
    ("--vdd", "2.5:5.5:6"),
    ("--vdd", "1.5:5.5"),
    ("--tmax", "hot"),
    ("--tmax", "-50"),
    ("--tmax", "nan"),
])
def test_bad_argument_stops_before_any_run(tmp_path, option, value):
    done = run_command(replaced(GOOD, option, value), tmp_path)
    assert done.returncode == 2
    assert option in done.stderr and "Traceback" not in done.stderr
    assert nothing_written(tmp_path) and not (tmp_path / "build").exists()


@pytest.mark.parametrize("option, value", [("--ron", "5 kilo"), ("--ron", "-5k"), ("--leak", "one")])
def test_bad_limit_names_its_option(tmp_path, option, value):
    done = run_command([*GOOD, option, value], tmp_path)
    assert done.returncode == 2 and option in done.stderr
    assert nothing_written(tmp_path)


def test_unknown_kit_is_refused(tmp_path):
    done = run_command([*GOOD, "--kit", "nokit"], tmp_path)
    assert done.returncode == 2
    assert "--kit" in done.stderr and "nokit" in done.stderr
    assert nothing_written(tmp_path)


@pytest.mark.parametrize("root", ["", "missing", "empty"])
def test_kit_folder_must_be_named_by_pdk_root(tmp_path, root):
    environment = os.environ.copy()
    if root == "":
        environment.pop("PDK_ROOT", None)
    elif root == "missing":
        environment["PDK_ROOT"] = str(tmp_path / "nowhere")
    else:
        (tmp_path / "empty").mkdir()
        environment["PDK_ROOT"] = str(tmp_path / "empty")
    done = run_command(GOOD, tmp_path, environment)
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr and "Traceback" not in done.stderr
    assert nothing_written(tmp_path) and not (tmp_path / "build").exists()


def test_failed_ngspice_run_writes_nothing(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: deliberate failure of a stand-in ngspice'\nexit 1\n")
    fake.chmod(0o755)
    environment = os.environ | {"PATH": f"{tools}:{os.environ['PATH']}"}
    done = run_command([*GOOD, "--jobs", "2"], tmp_path, environment)
    assert done.returncode == 2
    assert "ngspice" in done.stderr and "run failed" in done.stderr
    assert nothing_written(tmp_path)


def test_ranges_are_read_as_numbers():
    assert mux.parse_range("0.2:2.0", "--vin") == (0.2, 2.0)
    assert mux.parse_range("-1:1e0", "--vin") == (-1.0, 1.0)
    with pytest.raises(CuttapError, match="--vdd"):
        mux.parse_range("5.5:2.5", "--vdd")


# ------------------------------------------------------------------------------
# Choice on hand-made tables
# ------------------------------------------------------------------------------
# One finger of L 0.5 um conducts 0.1 mS, and longer fingers conduct in
# proportion to 0.5 um / L. Each finger leaks 0.02 nA at L 0.5 um and a fifth
# of that when longer.

SIEMENS = 1e-4
LEAK    = 0.02e-9


def on_table(points):
    """points: [(vin, nmos scale, pmos scale)]"""
    rows = []
    for vin, scale_n, scale_p in points:
        conductance = {}
        for length in mux.LENGTHS:
            conductance[("n", length)] = SIEMENS * scale_n * 0.5 / length
            conductance[("p", length)] = SIEMENS * scale_p * 0.5 / length
        rows.append((mux.Point("tt", 2.5, -40, vin=vin), conductance))
    return rows


def leak_table(scales):
    rows = []
    for tap, scale in scales:
        currents = {}
        for length in mux.LENGTHS:
            factor = 1.0 if length == 0.5 else 0.2
            currents[("n", length)] = LEAK * scale * factor
            currents[("p", length)] = -LEAK * scale * factor / 2
        rows.append((mux.Point("sf", 5.5, 125, tap=tap, out=2.0 if tap < 1 else 0.2), currents))
    return rows


def test_worst_point_found_by_hand():
    tables = mux.Tables(on_table([(0.2, 1.0, 0.2), (1.2, 0.3, 0.3), (2.0, 0.2, 1.0)]),
                        leak_table([(0.2, 1.0), (2.0, 3.0)]), 0, 0.0)
    (ron, at), (leak, leak_at), area = mux.evaluate(tables, (0.5, 0.5), (4, 2))
    assert ron == pytest.approx(1 / (SIEMENS * (4 * 0.3 + 2 * 0.3)))
    assert at.vin == 1.2
    assert leak == pytest.approx(3.0 * LEAK * (4 - 2 / 2))
    assert leak_at.tap == 2.0
    assert area == pytest.approx(5.0 * (4 * 0.5 + 2 * 0.5))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_taken_in_either_order(order):
    points = [(0.2, 1.0, 0.1), (1.0, 0.5, 0.5), (2.0, 0.1, 1.0)][::order]
    scales = [(0.2, 1.0), (2.0, 2.5)][::order]
    tables = mux.Tables(on_table(points), leak_table(scales), 0, 0.0)
    (ron, at), (leak, leak_at), _ = mux.evaluate(tables, (0.5, 0.5), (3, 1))
    conductances = [SIEMENS * (3 * scale_n + scale_p) for _, scale_n, scale_p in points]
    assert ron == pytest.approx(1 / min(conductances))
    assert at.vin == 2.0
    assert leak == pytest.approx(2.5 * LEAK * (3 - 0.5))
    assert leak_at.tap == 2.0


def test_choice_keeps_both_limits_and_least_area():
    tables = mux.Tables(on_table([(1.2, 1.01, 1.01)]), leak_table([(0.2, 1.0)]), 0, 0.0)
    choice = mux.choose(tables, ron_max=5e3, leak_max=1e-9)
    assert choice.meets == "both"
    assert choice.ron <= 5e3 and choice.leak <= 1e-9
    # one finger of each at L 0.5 um gives 4.95 kOhm, the least area that meets it
    assert choice.lengths == (0.5, 0.5) and choice.fingers == (1, 1)


def test_ron_just_past_the_limit_is_not_taken():
    # 0.0998 mS a finger: two fingers give 5.01 kOhm, so three are needed
    tables = mux.Tables(on_table([(1.2, 0.998, 0.998)]), leak_table([(0.2, 1.0)]), 0, 0.0)
    choice = mux.choose(tables, ron_max=5e3, leak_max=1e-9)
    assert sum(choice.fingers) == 3 and choice.lengths == (0.5, 0.5)


@pytest.mark.parametrize("scale, taken", [(99, True), (101, False)])
def test_leak_just_past_the_limit_is_not_taken(scale, taken):
    # one finger of each at L 0.5 um leaks 0.01 nA times the scale, so 0.99 nA
    # is taken and 1.01 nA sends the choice to longer or more fingers
    tables = mux.Tables(on_table([(1.2, 1.01, 1.01)]), leak_table([(0.2, scale)]), 0, 0.0)
    choice = mux.choose(tables, ron_max=5e3, leak_max=1e-9)
    assert choice.meets == "both" and choice.leak <= 1e-9
    assert ((choice.lengths, choice.fingers) == ((0.5, 0.5), (1, 1))) is taken


def test_no_size_meets_the_ron_limit():
    tables = mux.Tables(on_table([(1.2, 0.001, 0.001)]), leak_table([(0.2, 0.1)]), 0, 0.0)
    choice = mux.choose(tables, ron_max=5e3, leak_max=1e-9)
    assert choice.meets == "leakage"
    assert choice.fingers == (mux.FINGERS[-1], mux.FINGERS[-1]) and choice.lengths == (0.5, 0.5)


def test_no_conduction_stops():
    tables = mux.Tables(on_table([(1.2, 0.0, 0.0)]), leak_table([(0.2, 1.0)]), 0, 0.0)
    with pytest.raises(CuttapError, match="no conduction"):
        mux.evaluate(tables, (0.5, 0.5), (1, 1))


def test_empty_tables_stop():
    with pytest.raises(CuttapError, match="no points"):
        mux.evaluate(mux.Tables([], [], 0, 0.0), (0.5, 0.5), (1, 1))


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

def decode(code_high, code_low, enable):
    """Logic of the written devices, evaluated by hand for one code."""
    levels = {"sel0": code_low, "sel1": code_high, "en": enable}
    levels["sel0_b"], levels["sel1_b"] = 1 - code_low, 1 - code_high
    choice = mux.Choice((0.5, 0.5), (1, 1), 0, None, 0, None, 0, "both")
    sections = dict(mux.devices(choice))
    on = []
    for index in range(mux.INPUTS):
        pull_ups = [device["g"] for device in sections["Decoder"] if device["name"].startswith(f"A{index}P")]
        stack = [device["g"] for device in sections["Decoder"] if device["name"].startswith(f"A{index}N")]
        assert sorted(pull_ups) == sorted(stack)
        off = 0 if all(levels[gate] for gate in stack) else 1
        on.append(1 - off)
    return on


@pytest.mark.parametrize("code_high, code_low, enable, selected", [
    (0, 0, 1, [1, 0, 0]),
    (0, 1, 1, [0, 1, 0]),
    (1, 0, 1, [0, 0, 1]),
    (1, 1, 1, [0, 0, 0]),
    (0, 0, 0, [0, 0, 0]),
    (0, 1, 0, [0, 0, 0]),
    (1, 0, 0, [0, 0, 0]),
])
def test_codes_select_as_written(code_high, code_low, enable, selected):
    assert decode(code_high, code_low, enable) == selected


# ------------------------------------------------------------------------------
# Reading the sweeps
# ------------------------------------------------------------------------------

def fake_runs(tmp_path, monkeypatch, rows, values):
    """Stand-in for the pool: every run wrote rows of on.dat and printed values."""
    def run_all(jobs, workers=None, progress=None):
        for _, folder, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            line = " ".join(f"0.2 {1e-4:g}" for _ in range(2 * len(mux.LENGTHS)))
            (folder / "on.dat").write_text("\n".join([line] * rows) + "\n")
        return [dict(values) for _ in jobs]

    monkeypatch.setattr(mux.ngspice, "run_all", run_all)
    return mux.characterise("sky130", (0.2, 2.0), (2.5, 5.5), -40, 125, tmp_path)


def leak_values(skip=None):
    values = {"points": [mux.VIN_STEPS + 1]}
    for pair in range(len(mux.leak_pairs((0.2, 2.0)))):
        for position in range(len(mux.LENGTHS)):
            for kind in "np":
                key = f"leak_{kind}{position}_{pair}"
                if key != skip:
                    values[key] = [1e-12]
    return values


def test_whole_sweeps_are_read(tmp_path, monkeypatch):
    tables = fake_runs(tmp_path, monkeypatch, mux.VIN_STEPS + 1, leak_values())
    assert len(tables.on) == len(mux.points((2.5, 5.5), -40, 125)) * (mux.VIN_STEPS + 1)
    assert len(tables.leak) == len(mux.CORNERS) * 2 * len(mux.leak_pairs((0.2, 2.0)))


def test_short_sweep_fails(tmp_path, monkeypatch):
    with pytest.raises(CuttapError, match="expected 37 points"):
        fake_runs(tmp_path, monkeypatch, mux.VIN_STEPS, leak_values())


def test_missing_leak_value_fails(tmp_path, monkeypatch):
    with pytest.raises(CuttapError, match="no value of leak_p2_3"):
        fake_runs(tmp_path, monkeypatch, mux.VIN_STEPS + 1, leak_values(skip="leak_p2_3"))


def test_garbled_sweep_fails(tmp_path, monkeypatch):
    def run_all(jobs, workers=None, progress=None):
        for _, folder, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "on.dat").write_text("0.2 oops\n")
        return [leak_values() for _ in jobs]

    monkeypatch.setattr(mux.ngspice, "run_all", run_all)
    with pytest.raises(CuttapError, match="on.dat"):
        mux.characterise("sky130", (0.2, 2.0), (2.5, 5.5), -40, 125, tmp_path)


def test_negative_conductance_fails(tmp_path, monkeypatch):
    def run_all(jobs, workers=None, progress=None):
        for _, folder, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            line = " ".join(f"0.2 {-1e-6:g}" for _ in range(2 * len(mux.LENGTHS)))
            (folder / "on.dat").write_text("\n".join([line] * (mux.VIN_STEPS + 1)) + "\n")
        return [leak_values() for _ in jobs]

    monkeypatch.setattr(mux.ngspice, "run_all", run_all)
    with pytest.raises(CuttapError, match="negative conductance"):
        mux.characterise("sky130", (0.2, 2.0), (2.5, 5.5), -40, 125, tmp_path)
