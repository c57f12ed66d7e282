# ==============================================================================
# test_spec.py          reader of the reference specification
# ==============================================================================

import os
import subprocess
import sys

import pytest

import conftest
from conftest import ROOT
from cuttap import spec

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
    ('model = "nfet_g5v0d10v5"', 'model = "pfet_g5v0d10v5"', "unit.nmos.model"),
    ("m3_units       = 16\n", "", "fixed.m3_units"),
    ("m4_units       = 64", "m4_units       = 6.4", "fixed.m4_units"),
    ("m5             = { w = 2.0, l = 8.0 }", "m5             = { w = 2.0 }", "fixed.m5.l"),
    ("r2_units    = [8, 40]", "r2_units    = [8]", "search.r2_units"),
    ("r2_units    = [8, 40]", "r2_units    = [0, 40]", "search.r2_units"),
    ("m9_columns  = [2, 8]", "m9_columns  = [2.5, 8]", "search.m9_columns"),
    ("temps          = 12", "temps          = 2", "characterise.temps"),
    ("current_range  = [0.06e-6, 1.5e-6]", "current_range  = [1.5e-6, 0.06e-6]", "characterise.current_range"),
    ("[characterise]", "[characterize]", "characterize"),
])
def test_bad_value_names_its_key(tmp_path, old, new, key):
    assert key in read_error(write_case(tmp_path, old, new))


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
