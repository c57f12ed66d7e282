# ==============================================================================
# test_layout_check.py          layout check on damaged copies of a small tile
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, write_case
from cuttap import netlist, sizing
from cuttap.layout import magic, parts

SIZING = CASES / "sizing_arrays.toml"
EDIT   = Path(__file__).resolve().parent / "gds_edit.py"

PITCH  = re.compile(r"^(\w+): .*pitch ([\d.]+) x ([\d.]+) um", re.M)
OFFSET = re.compile(r"are ([+-][\d.]+) x ([+-][\d.]+) pitch apart")

# array, first and second device, ring, rail, end dummy message, axis of the pitch
ARRAYS = {
    "na_nb": ("NA", "NB", "P+", "vss", "row 1 has no dummy at its left end", 0),
    "pa_pb": ("PA", "PB", "N+", "vdd", "column has no dummy at its bottom end", 1),
}


def python_exe():
    value = os.environ.get("PYTHON_EXE", "")
    assert value, "PYTHON_EXE must name a Python that has KLayout's klayout.db"
    return value


def layout_check(gds, cell="pairs", sizing_path=SIZING, environment=None):
    command = [sys.executable, "-m", "cuttap", "layout-check", cell, "--sizing", str(sizing_path), "--gds", str(gds)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)


def findings(done):
    lines = done.stdout.splitlines()
    assert done.returncode == 1, done.stdout + done.stderr
    assert lines and lines[-1].startswith("layout check: FAIL"), done.stdout
    return [line.removeprefix("finding: ") for line in lines if line.startswith("finding: ")]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    python_exe()
    folder = tmp_path_factory.mktemp("pairs")
    command = [sys.executable, "-m", "cuttap", "tile", "pairs", "--sizing", str(SIZING), "--build", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "gds" / "pairs.gds"


@pytest.fixture(scope="module")
def pitches(clean):
    done = layout_check(clean)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: (float(x), float(y)) for name, x, y in PITCH.findall(done.stdout)}


@pytest.fixture
def damage(clean, tmp_path):
    def run(*operation):
        target = tmp_path / "damaged.gds"
        done = subprocess.run([python_exe(), str(EDIT), str(clean), str(target), *operation],
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return target
    return run


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def test_clean_layout_passes(clean):
    done = layout_check(clean)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[-1] == "layout check: PASS"
    assert lines[0].startswith("na_nb: 2 rows of 5, P+ ring on vss, 4 dummies on vss,")
    assert lines[1].startswith("pa_pb: column of 7, N+ ring on vdd, 2 dummies on vdd,")
    assert lines[2] == "RA: 5 columns, end columns on vss"
    assert not [line for line in lines if line.startswith("finding: ")]


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("array", ARRAYS)
def test_removed_ring_fails(damage, array):
    first, _, ring, *_ = ARRAYS[array]
    done = layout_check(damage("unring", f"pairs_{first}"))
    assert findings(done) == [f"{array}: no closed {ring} ring (no tap around the units)"]


@pytest.mark.parametrize("array", ARRAYS)
def test_opened_ring_fails(damage, array):
    first, _, ring, *_ = ARRAYS[array]
    found = findings(layout_check(damage("notch", f"pairs_{first}")))
    assert len(found) == 1
    assert found[0].startswith(f"{array}: no closed {ring} ring (")
    assert "no tap around" not in found[0]


@pytest.mark.parametrize("array", ARRAYS)
def test_untied_ring_fails(damage, array):
    first, _, _, rail, *_ = ARRAYS[array]
    found = findings(layout_check(damage("untie", f"pairs_{first}")))
    assert found == [f"{array}: ring is not tied to {rail} (it is on no labelled net)"]


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("array", ARRAYS)
def test_missing_end_dummy_fails(damage, array):
    message = ARRAYS[array][4]
    found = findings(layout_check(damage("drop", f"pairs_dummy_{array}")))
    assert found == [f"{array}: {message}"]


@pytest.mark.parametrize("array", ARRAYS)
def test_dummy_off_its_rail_fails(damage, array):
    rail = ARRAYS[array][3]
    found = findings(layout_check(damage("strip", f"pairs_dummy_{array}")))
    first = "row 1 left" if array == "na_nb" else "bottom"
    gate = "gate" if array == "na_nb" else "gate 1"
    assert f"{array}: dummy at {first} has its {gate} off {rail} (on no labelled net)" in found
    assert f"{array}: dummy at {first} has its right stripe off {rail} (on no labelled net)" in found
    assert all(line.startswith(f"{array}: dummy at ") for line in found)


def test_missing_unit_cells_fail(clean, tmp_path):
    text = SIZING.read_text().replace('name  = "NA"', 'name  = "NC"').replace('["NA", "NB"]', '["NC", "NB"]')
    case = tmp_path / "renamed.toml"
    case.write_text(text)
    found = findings(layout_check(clean, sizing_path=case))
    assert "nc_nb: no instance of pairs_NC" in found


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def offsets(found, array):
    matches = [OFFSET.search(line) for line in found if line.startswith(f"{array}: centroids of ")]
    assert len(matches) == 1, found
    return float(matches[0][1]), float(matches[0][2])


@pytest.mark.parametrize("array", ARRAYS)
def test_device_moved_by_a_pitch_fails(damage, pitches, array):
    first, second, _, _, _, axis = ARRAYS[array]
    # In the stack a pitch takes the first device past an end dummy, so the
    # second is moved. Its units next to the rungs then land on them.
    device = first if axis == 0 else second
    step = [0.0, 0.0]
    step[axis] = pitches[array][axis]
    found = findings(layout_check(damage("move", f"pairs_{device}", *map(str, step))))
    shift = offsets(found, array)
    assert 0.9 <= abs(shift[axis]) <= 1.1
    assert abs(shift[1 - axis]) < 0.1
    others = [line for line in found if not line.startswith(f"{array}: centroids of ")]
    if axis == 0:
        assert others == []
    else:
        assert len(others) == 1 and others[0].startswith(f"{array}: no closed N+ ring (")


@pytest.mark.parametrize("array", ARRAYS)
def test_swapped_units_fail(damage, array):
    first, second, _, _, _, axis = ARRAYS[array]
    found = findings(layout_check(damage("swap", f"pairs_{first}", f"pairs_{second}")))
    shift = offsets(found, array)
    assert 0.1 < abs(shift[axis]) < 1.0
    assert found == [line for line in found if line.startswith(f"{array}: centroids of ")]


# ------------------------------------------------------------------------------
# Resistor dummies
# ------------------------------------------------------------------------------

def test_resistor_dummy_off_its_rail_fails(damage):
    cell = sizing.read(SIZING)
    substrate = netlist.substrate_net(cell)
    name = magic.cell_name(parts.resistor_part(cell.device("RA"), substrate))
    found = findings(layout_check(damage("unhook", name)))
    assert found == [f"RA: bottom head of the left dummy column is off {substrate} (on no labelled net)",
                     f"RA: top head of the left dummy column is off {substrate} (on no labelled net)"]


# ------------------------------------------------------------------------------
# Input errors
# ------------------------------------------------------------------------------

def test_missing_gds_is_an_input_error(tmp_path):
    done = layout_check(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such GDS file" in done.stderr


def test_file_that_is_not_gds_is_an_input_error(tmp_path):
    path = tmp_path / "pairs.gds"
    path.write_text("* not a layout\n")
    python_exe()
    done = layout_check(path)
    assert done.returncode == 2
    assert "not a GDS file" in done.stderr


def test_missing_top_cell_is_an_input_error(clean, tmp_path):
    case = write_case(SIZING, tmp_path, 'cell = "pairs"', 'cell = "others"')
    done = layout_check(clean, cell="others", sizing_path=case)
    assert done.returncode == 2
    assert "no cell others" in done.stderr


def test_missing_sizing_file_is_an_input_error(clean, tmp_path):
    done = layout_check(clean, sizing_path=tmp_path / "absent.toml")
    assert done.returncode == 2
    assert "absent.toml" in done.stderr


def test_unset_python_exe_is_an_input_error(clean):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
    done = layout_check(clean, environment=environment)
    assert done.returncode == 2
    assert "PYTHON_EXE: not set" in done.stderr


# ------------------------------------------------------------------------------
# Folded stack
# ------------------------------------------------------------------------------

FOLDED = CASES / "sizing_folded.toml"


@pytest.fixture(scope="module")
def folded(tmp_path_factory):
    python_exe()
    folder = tmp_path_factory.mktemp("folded")
    command = [sys.executable, "-m", "cuttap", "tile", "folded", "--sizing", str(FOLDED), "--build", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "gds" / "folded.gds"


def test_folded_stack_passes_with_its_centre_dummy(folded):
    done = layout_check(folded, cell="folded", sizing_path=FOLDED)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[0].startswith("pa_pb: 3 columns of 9, N+ ring on vdd, 7 dummies on vdd,")
    offset = re.search(r"largest offset PA-PB ([+-][\d.]+) x ([+-][\d.]+) pitch", lines[0])
    assert offset and abs(float(offset[1])) < 0.1 and abs(float(offset[2])) < 0.1
    assert lines[1].startswith("na_nb_nc_nd: 1 row of 6, P+ ring on vss, 2 dummies on vss,")


def test_folded_stack_names_the_strip_column_without_its_dummy(folded, tmp_path):
    target = tmp_path / "damaged.gds"
    done = subprocess.run([python_exe(), str(EDIT), str(folded), str(target), "drop", "folded_dummy_pa_pb"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = findings(layout_check(target, cell="folded", sizing_path=FOLDED))
    assert "pa_pb: column 1 has no dummy at its bottom end" in found
