# ==============================================================================
# test_cascode.py          cascode bias from saturation margins
# ==============================================================================

import math
from pathlib import Path

import pytest

from conftest import ROOT
from cuttap import cascode, ngspice, sizing, solve, spec as specification
from cuttap.errors import CuttapError
from cuttap.sizing import Device
from test_decks import redirects

TARGET  = 0.05
DROPS   = {"rb2": 0.02, "rb3": 0.03, "rb7": 0.04}
LOWER   = [name for names in cascode.LOWER.values() for name in names]
DEVICES = [*LOWER, *cascode.CASCODES]
COUNTS  = {"r1_units": 6, "r2_units": 28, "m9_columns": 9, "m10_columns": 11, "r3_units": 40}


@pytest.fixture
def reference():
    return specification.read(ROOT / "specs" / "ref3tap.toml")


def point(margins=None, drops=None):
    """Every lower device exactly on the target unless named."""
    return cascode.Point("tt", 27.0, {name: TARGET for name in DEVICES} | (margins or {}), DROPS | (drops or {}))


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
# One unit of RB2 adds 20 mV to the |VDS| of M1, M2 and M5, so a shortfall of
# 1 mV takes one unit and 21 mV takes two, while 21 mV to spare gives one back.

@pytest.mark.parametrize("margin, step", [
    (TARGET - 0.021, 2),
    (TARGET - 0.001, 1),
    (TARGET,         0),
    (TARGET + 0.001, 0),
    (TARGET + 0.021, -1),
])
def test_step_either_side_of_the_target(margin, step):
    moves = cascode.steps([point({"M1": margin, "M2": margin, "M5": margin})], TARGET)
    assert moves == {"rb2": step, "pbo": 0, "rb3": 0, "rb7": 0, "pco": 0}


# The first point is 30 mV short on 30 mV units (one unit), the second only
# 10 mV short on 5 mV units (two units), so the larger margin sets the step.
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_sets_the_step(reverse):
    points = [point({"M3": TARGET - 0.03}), point({"M4": TARGET - 0.01}, {"rb3": 0.005})]
    if reverse:
        points.reverse()
    assert cascode.steps(points, TARGET)["rb3"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_of_a_group_sets_the_step(reverse):
    margins = {"M2": TARGET - 0.01, "M5": TARGET - 0.05}
    if reverse:
        margins = {"M2": TARGET - 0.05, "M5": TARGET - 0.01}
    assert cascode.steps([point(margins)], TARGET)["rb2"] == 3


def test_output_taps_step_on_their_own_resistor():
    drops = {"rb2": 0.01, "rb3": 0.1, "rb7": 0.04}
    moves = cascode.steps([point({"M10": TARGET - 0.04, "M9": TARGET - 0.04}, drops)], TARGET)
    assert moves["pbo"] == 4 and moves["pco"] == 1
    assert moves["rb2"] == moves["rb7"] == 0


# ------------------------------------------------------------------------------
# New counts
# ------------------------------------------------------------------------------

START = {"rb2": 8, "rb3": 11, "rb7": 8, "pbo": 7, "pco": 7}


def test_floor_holds_a_count():
    assert cascode.apply(START, {"rb3": -5}, {})["rb3"] == 6
    assert cascode.apply(START, {"rb3": -5}, {"rb3": 9})["rb3"] == 9


def test_tap_stays_inside_its_resistor():
    moved = cascode.apply(START, {"pbo": 3, "rb7": -3}, {})
    assert moved == {"rb2": 11, "rb3": 11, "rb7": 8, "pbo": 10, "pco": 7}
    assert START["pbo"] == 7


def test_count_keeps_one_unit():
    assert cascode.apply(START, {"rb3": -20}, {})["rb3"] == 1


# ------------------------------------------------------------------------------
# Drain pieces
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, path", [
    (Device("M1", "mosfet", "pfet_g5v0d10v5", parallel=8, series=2), "xdut.xm1_1_s2.msky130_fd_pr__pfet_g5v0d10v5"),
    (Device("N1", "mosfet", "nfet_g5v0d10v5", series=15),            "xdut.xn1_s15.msky130_fd_pr__nfet_g5v0d10v5"),
    (Device("M3C", "mosfet", "nfet_g5v0d10v5", parallel=4),          "xdut.xm3c_1.msky130_fd_pr__nfet_g5v0d10v5"),
    (Device("P2", "mosfet", "pfet_g5v0d10v5"),                       "xdut.xp2.msky130_fd_pr__pfet_g5v0d10v5"),
])
def test_drain_instance(device, path):
    assert cascode.drain_instance(device) == path


def test_drain_instance_is_on_the_drain_net_of_the_netlist():
    cell = sizing.read(ROOT / "sizing" / "ref3tap.toml")
    lines = {line.split()[0].lower(): line.split() for line in (ROOT / "netlist" / "ref3tap.spice").read_text().splitlines()
             if line.startswith("X")}
    for name in DEVICES:
        device = cell.device(name)
        instance = cascode.drain_instance(device).split(".")[1]
        assert lines[instance][1] == device.nets["d"], name


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def figures():
    values = {"alive": [1.0]} | {f"drop_{key}": [value] for key, value in DROPS.items()}
    return values | {f"margin_{name.lower()}": [0.1] for name in DEVICES}


def stand_in(monkeypatch, changes):
    """ngspice.run_all answering every job with figures(), changed in the
    folders named in changes; a value of None leaves the figure out."""
    jobs = []

    def run_all(given, workers=None, progress=None):
        jobs.extend(given)
        results = []
        for _, folder, _ in given:
            values = figures()
            for key, value in changes.get(Path(folder).name, {}).items():
                if value is None:
                    del values[key]
                else:
                    values[key] = value
            results.append(values)
        return results

    monkeypatch.setattr(ngspice, "run_all", run_all)
    return jobs


def measure(reference, tmp_path):
    reference.bias["corners"] = ["tt", "ss_rhigh"]
    reference.bias["temps"] = [27.0]
    heights = solve.ladder_heights(reference, COUNTS["r3_units"])
    return cascode.measure(reference, COUNTS, heights, START, tmp_path)


def test_run_is_read_point_by_point(reference, tmp_path, monkeypatch):
    jobs = stand_in(monkeypatch, {"ss_rhigh_27": {"margin_m10": [0.03], "drop_rb7": [0.05]}})
    points = measure(reference, tmp_path)
    assert [deck.splitlines()[0] for deck, _, _ in jobs] == ["* cascode margins at tt, 27 C, 2.5 V",
                                                             "* cascode margins at ss_rhigh, 27 C, 2.5 V"]
    assert [(item.corner, item.temp) for item in points] == [("tt", 27.0), ("ss_rhigh", 27.0)]
    assert points[0].margins["M10"] == 0.1 and points[1].margins["M10"] == 0.03
    assert points[0].drops == DROPS and points[1].drops["rb7"] == 0.05


@pytest.mark.parametrize("folder, key, value, message", [
    ("ss_rhigh_27", "alive",      [0.0],           "no working operating point at ss_rhigh, 27 C"),
    ("ss_rhigh_27", "alive",      None,            "no working operating point at ss_rhigh"),
    ("tt_27",       "margin_m9",  None,            "expected one value of margin_m9"),
    ("tt_27",       "margin_m4c", [math.nan],      "expected one value of margin_m4c"),
    ("tt_27",       "margin_m1",  [0.1, 0.1],      "expected one value of margin_m1"),
    ("tt_27",       "drop_rb3",   [0.0],           "RB3 carries no current at tt, 27 C"),
])
def test_bad_run_fails(reference, tmp_path, monkeypatch, folder, key, value, message):
    stand_in(monkeypatch, {folder: {key: value}})
    with pytest.raises(CuttapError, match=message):
        measure(reference, tmp_path)


# ------------------------------------------------------------------------------
# Real run
# ------------------------------------------------------------------------------

def test_deck_has_no_redirect(reference):
    cell = sizing.read(ROOT / "sizing" / "ref3tap.toml")
    text = cascode.deck(reference, cell, ROOT / "netlist" / "ref3tap.spice", "ss_rhigh", -40.0, 2.5, START)
    assert redirects(text) == []


def test_deck_agrees_with_its_node_voltages(reference, tmp_path):
    cell = sizing.read(ROOT / "sizing" / "ref3tap.toml")
    bias = {key: cell.device(key.upper()).series for key in cascode.ENDS}
    text = cascode.deck(reference, cell, (ROOT / "netlist" / "ref3tap.spice").resolve(), "tt", 27.0, 2.5, bias)

    # node voltages and M10's own VDsat
    probes = {"pbo": "v(xdut.pbo)", "pbc": "v(xdut.pbc)", "m10_1_s1": "v(xdut.m10_1_s1)", "x10": "v(xdut.x10)",
              "vdsat": f"@m.{cascode.drain_instance(cell.device('M10'))}[vdsat]"}
    lines = []
    for key, vector in probes.items():
        lines += [f"let probe_{key} = {vector}", f'echo "probe_{key} = $&probe_{key}"']
    values = ngspice.run(text.replace(".endc", "\n".join(lines) + "\n.endc"), tmp_path)
    node = {key: values[f"probe_{key}"][0] for key in probes}
    assert values["alive"] == [1.0]

    # the pbo tap sits a known number of units above pbc
    units = cell.device("RB2").taps["pbo"]
    assert values["drop_rb2"][0] == pytest.approx((node["pbo"] - node["pbc"]) / units, rel=0.03)

    # the drain piece of M10 runs from m10_1_s1 down to x10
    margin = node["m10_1_s1"] - node["x10"] - abs(node["vdsat"])
    assert values["margin_m10"][0] == pytest.approx(margin, abs=1e-3)
    assert margin > 0.01
