# ==============================================================================
# test_spec.py          reader of the reference specification
# ==============================================================================

import os
import subprocess
import sys

import pytest

import conftest
from conftest import ROOT
from cuttap import kit, spec

DEFAULT = ROOT / "specs" / "ref3tap.toml"


def write_case(tmp_path, old, new):
    return conftest.write_case(DEFAULT, tmp_path, old, new)


def read_error(path):
    return conftest.read_error(spec.read, path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("cell = \"ref3tap\"\n[target\ntaps = ")
    message = read_error(path)
    assert str(path) in message and "file" in message


def test_missing_file(tmp_path):
    assert "can't be read" in read_error(tmp_path / "none.toml")


def test_unknown_kit(tmp_path):
    message = read_error(write_case(tmp_path, 'kit  = "sky130"', 'kit  = "nokit"'))
    assert "kit" in message and "nokit" in message


@pytest.mark.parametrize("old, new, key", [
    ("vdd_nominal     = 3.3\n", "", "target.vdd_nominal"),
    ("vdd_nominal     = 3.3", "vdd_nominal     = 6.0", "target.vdd_nominal"),
    ("vdd_nominal     = 3.3", 'vdd_nominal     = "3.3"', "target.vdd_nominal"),
    ("temp_nominal    = 27.0", "temp_nominal    = 130.0", "target.temp_nominal"),
    ("vdd             = [2.5, 5.5]", "vdd             = [5.5, 2.5]", "target.vdd"),
    ("vdd             = [2.5, 5.5]", "vdd             = [1.5, 5.5]", "target.taps"),
    ("vref_1p0 = 1.0", "vref_1p0 = 2.0", "target.taps"),
    ("vref_1p0 = 1.0", "VREF_1p0 = 1.0", "target.taps.VREF_1p0"),
    ("tap_tolerance   = 0.01", "tap_tolerance   = 0", "target.tap_tolerance"),
    ("supply_ua       = 4.0", "supply_ua       = 4.0\ncurrent = 1", "target.current"),
    ("resistor_tc     = true", 'resistor_tc     = "yes"', "target.resistor_tc"),
    ('model = "nfet_g5v0d10v5"', 'model = "pfet_g5v0d10v5"', "unit.nmos.model"),
    ("m3_units     = 16\n", "", "fixed.m3_units"),
    ("m4_units     = 64", "m4_units     = 6.4", "fixed.m4_units"),
    ("m5_columns   = 10", "m5_columns   = 0", "fixed.m5_columns"),
    ("m4c_units    = 16\n", "", "fixed.m4c_units"),
    ("m5_columns   = 10", "m5_columns   = 10\nm5           = { w = 2.0, l = 8.0 }", "fixed.m5"),
    ("cascode      = { w = 10.0, l = 4.0 }", "cascode      = { w = 10.0 }", "fixed.cascode.l"),
    ("pair_cascode = { w = 10.0, l = 2.0 }", 'pair_cascode = { w = "10", l = 2.0 }', "fixed.pair_cascode.w"),
    ("p3           = { w = 2.0, l = 2.0 }\n", "", "fixed.p3"),
    ("r2_units    = [8, 40]", "r2_units    = [8]", "search.r2_units"),
    ("r2_units    = [8, 40]", "r2_units    = [0, 40]", "search.r2_units"),
    ("m9_columns  = [4, 16]", "m9_columns  = [4.5, 16]", "search.m9_columns"),
    ("temps          = 12", "temps          = 2", "characterise.temps"),
    ("current_range  = [0.06e-6, 1.5e-6]", "current_range  = [1.5e-6, 0.06e-6]", "characterise.current_range"),
    ("drain_z        = 2.9\n", "", "characterise.drain_z"),
    ("drain_y4       = 1.65", 'drain_y4       = "1.65"', "characterise.drain_y4"),
    ("[characterise]", "[characterize]", "characterize"),
])
def test_bad_value_names_its_key(tmp_path, old, new, key):
    assert key in read_error(write_case(tmp_path, old, new))


# ------------------------------------------------------------------------------
# Cascode bias
# ------------------------------------------------------------------------------

START = "start   = { rb2 = 8, rb3 = 11, rb7 = 8, pbo = 7, pco = 7 }"


def test_bias_section_as_written():
    bias = spec.read(DEFAULT).bias
    assert bias["margin"] == 0.05 and bias["rounds"] == 6
    assert bias["corners"] == ["tt", "ss_rhigh", "ff_rlow", "sf", "fs"]
    assert bias["temps"] == [-40.0, 27.0, 125.0]
    assert bias["start"] == {"rb2": 8, "rb3": 11, "rb7": 8, "pbo": 7, "pco": 7}


def test_corner_names_match_the_kit():
    assert spec.CORNERS == tuple(kit.CORNERS)


@pytest.mark.parametrize("old, new, key", [
    ('"ff_rlow", "sf"', '"ff_rlow", "ss", "sf"', "bias.corners"),
    ('corners = ["tt", "ss_rhigh", "ff_rlow", "sf", "fs"]', "corners = []", "bias.corners"),
    ("temps   = [-40.0, 27.0, 125.0]", "temps   = []", "bias.temps"),
    ("temps   = [-40.0, 27.0, 125.0]", 'temps   = [-40.0, "hot"]', "bias.temps"),
    ("pbo = 7", "pbo = 8", "bias.start.pbo"),
    ("pco = 7", "pco = 9", "bias.start.pco"),
    (", pco = 7 }", " }", "bias.start.pco"),
    ("rb3 = 11", "rb3 = 0", "bias.start.rb3"),
    ("rb3 = 11", "rb3 = 11, rb4 = 3", "bias.start.rb4"),
    ("margin  = 0.05", 'margin  = "50m"', "bias.margin"),
    ("margin  = 0.05", "margin  = -0.05", "bias.margin"),
    ("margin  = 0.05\n", "", "bias.margin"),
    ("rounds  = 6", "rounds  = 1.5", "bias.rounds"),
    (START, "", "bias.start"),
    ("[bias]", "[biasing]", "biasing"),
])
def test_bad_bias_names_its_key(tmp_path, old, new, key):
    assert key in read_error(write_case(tmp_path, old, new))


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

WIDEN = "widen  = { R1 = [1, 2], R2 = [1, 1], R3 = [1, 1] }"


def test_mismatch_section_as_written():
    mismatch = spec.read(DEFAULT).mismatch
    assert mismatch == {"target": 0.006, "widen": {"R1": (1, 2), "R2": (1, 1), "R3": (1, 1)}}


def test_without_mismatch_section_nothing_is_widened(tmp_path):
    text = DEFAULT.read_text()
    start = text.index("[mismatch]")
    path = tmp_path / "case.toml"
    path.write_text(text[:start] + text[text.index("\n\n", start):])
    assert spec.read(path).mismatch == {"target": None, "widen": {}}


@pytest.mark.parametrize("old, new, key", [
    ("target = 0.006", "target = 1.0", "mismatch.target"),
    ("target = 0.006", "target = 0", "mismatch.target"),
    ("target = 0.006", 'target = "0.6 %"', "mismatch.target"),
    ("target = 0.006\n", "", "mismatch.target"),
    ("R2 = [1, 1]", "R4 = [1, 1]", "mismatch.widen.R4"),
    ("R2 = [1, 1]", "R2 = [2, 1]", "mismatch.widen.R2"),
    ("R2 = [1, 1]", "R2 = [0, 2]", "mismatch.widen.R2"),
    ("R2 = [1, 1]", "R2 = [1.5, 2]", "mismatch.widen.R2"),
    (WIDEN, "", "mismatch.widen"),
    (WIDEN, WIDEN + "\nfloor = 0.005", "mismatch.floor"),
])
def test_bad_mismatch_names_its_key(tmp_path, old, new, key):
    assert key in read_error(write_case(tmp_path, old, new))


def test_unknown_corner_is_named(tmp_path):
    message = read_error(write_case(tmp_path, '"sf", "fs"]', '"sf", "nocorner"]'))
    assert "nocorner" in message and "ss_rhigh" in message


def test_size_command_stops_with_file_and_key(tmp_path):
    path = write_case(tmp_path, 'kit  = "sky130"', 'kit  = "nokit"')
    sizing = tmp_path / "out.toml"
    done = subprocess.run([sys.executable, "-m", "cuttap", "size", str(path), "--sizing", str(sizing),
                           "--out", str(tmp_path / "out.spice"), "--build", str(tmp_path / "build")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert str(path) in done.stderr and "nokit" in done.stderr
    assert not sizing.exists()


def test_size_command_stops_without_the_kit(tmp_path):
    sizing = tmp_path / "out.toml"
    done = subprocess.run([sys.executable, "-m", "cuttap", "size", str(DEFAULT), "--sizing", str(sizing),
                           "--out", str(tmp_path / "out.spice"), "--build", str(tmp_path / "build")],
                          cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PDK_ROOT": str(tmp_path / "nokit")})
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr and "Traceback" not in done.stderr
    assert not sizing.exists()


def test_resistor_coefficient_is_optional_and_off_by_default(tmp_path):
    assert spec.read(ROOT / "specs" / "ref3tap.toml").resistor_tc is True
    text = (ROOT / "specs" / "ref3tap.toml").read_text().replace("resistor_tc     = true\n", "")
    path = tmp_path / "ref3tap.toml"
    path.write_text(text)
    assert spec.read(path).resistor_tc is False
