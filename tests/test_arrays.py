# ==============================================================================
# test_arrays.py          slot patterns, array plans and their dummies
# ==============================================================================

import pytest

from conftest import CASES, ROOT, read_error, write_case
from cuttap import arrays, netlist, sizing
from cuttap.errors import CuttapError

REFERENCE = ROOT / "sizing" / "ref3tap.toml"
PAIRS     = CASES / "sizing_arrays.toml"


def centroid(rows, name):
    places = [(row, column) for row, labels in enumerate(rows) for column, label in enumerate(labels) if label == name]
    return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, rows, columns", [
    ({"M3": 8, "M4": 32}, 5, 8),
    ({"M4": 32, "M3": 8}, 5, 8),
    ({"M9": 4, "M10": 7}, 11, 1),
    ({"M10": 7, "M9": 4}, 11, 1),
    ({"M1": 4, "M2": 4, "M7": 4, "M5": 1}, 13, 1),
    ({"M6": 16, "M8": 1}, 1, 17),
    ({"A": 6, "B": 18}, 4, 6),
])
def test_every_device_has_its_centroid_at_the_centre(counts, rows, columns):
    grid = arrays.symmetric(counts, rows, columns)
    assert sorted(label for labels in grid for label in labels) == sorted(
        name for name, count in counts.items() for _ in range(count))
    for name in counts:
        assert centroid(grid, name) == ((rows - 1) / 2, (columns - 1) / 2)


def test_devices_interleave():
    labels = arrays.symmetric({"A": 4, "B": 4}, 1, 8)[0]
    assert all(left != right for left, right in zip(labels[:4], labels[1:4]))


def test_two_odd_counts_sit_beside_the_centre():
    labels = arrays.symmetric({"A": 3, "B": 5}, 1, 8)[0]
    assert {labels[3], labels[4]} == {"A", "B"}
    for name in ("A", "B"):
        assert abs(centroid([labels], name)[1] - 3.5) < 0.5


def test_slots_that_do_not_fill_the_grid_fail():
    with pytest.raises(CuttapError, match="do not fill"):
        arrays.symmetric({"A": 3, "B": 4}, 2, 4)


# ------------------------------------------------------------------------------
# Plans of the reference
# ------------------------------------------------------------------------------

def test_reference_arrays():
    plans = {plan.name: plan for plan in arrays.plans(sizing.read(REFERENCE))}
    assert sorted(plans) == ["m1_m2_m7_m5", "m3_m4", "m6_m8", "m9_m10"]

    pair = plans["m3_m4"]
    assert pair.scheme == "grid" and pair.fingers == {"M3": 2, "M4": 2}
    assert all(labels[0] == labels[-1] == arrays.DUMMY for labels in pair.rows)
    assert len(pair.slots("M3")) == 8 and len(pair.slots("M4")) == 32

    output = plans["m9_m10"]
    assert output.scheme == "stack" and output.rows[0] == output.rows[-1] == [arrays.DUMMY]
    assert len(output.slots("M9")) == 4 and len(output.slots("M10")) == 7

    mirrors = plans["m1_m2_m7_m5"]
    assert mirrors.slots("M5") == [(len(mirrors.rows) // 2, 0)]

    loop = plans["m6_m8"]
    assert len(loop.rows) == 1 and loop.slots("M8") == [(0, len(loop.rows[0]) // 2)]


def test_pattern_follows_the_unit_counts(tmp_path):
    path = write_case(REFERENCE, tmp_path, 'units = 16\n\n[[device]]\nname  = "M4"', 'units = 12\n\n[[device]]\nname  = "M4"')
    path = write_case(path, tmp_path, "units = 64", "units = 48")
    pair = next(plan for plan in arrays.plans(sizing.read(path)) if plan.name == "m3_m4")
    inner = [labels[1:-1] for labels in pair.rows]
    assert sum(labels.count("M3") for labels in inner) == 6 and sum(labels.count("M4") for labels in inner) == 24
    assert centroid(inner, "M3") == centroid(inner, "M4")


def test_odd_units_give_single_finger_slots(tmp_path):
    path = write_case(REFERENCE, tmp_path, "units = 64", "units = 63")
    pair = next(plan for plan in arrays.plans(sizing.read(path)) if plan.name == "m3_m4")
    assert pair.fingers == {"M3": 1, "M4": 1}
    assert len(pair.slots("M4")) == 63


def test_grid_of_unequal_units_fails(tmp_path):
    path = write_case(PAIRS, tmp_path, 'name  = "NB"\nunit  = "nmos"', 'name  = "NB"\nunit  = "nmos"\nl     = 2.0')
    with pytest.raises(CuttapError, match="differ in size"):
        arrays.plans(sizing.read(path))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, reason", [
    ('devices = ["NA", "NB"]', 'devices = ["NA", "NX"]', "no device NX"),
    ('devices = ["NA", "NB"]', 'devices = ["NA"]', "two devices or more"),
    ('devices = ["PA", "PB"]', 'devices = ["PA", "NB"]', "NB is in two arrays"),
    ('devices = ["PA", "PB"]', 'devices = ["PA", "RA"]', "RA is not a transistor"),
    ('pattern = "centroid"\nring    = "vss"', 'pattern = "mirror"\nring    = "vss"', "must be one of"),
    ('ring    = "vss"', 'ring    = "vdd"', "body of every device"),
    ('ring    = "vss"', 'ring    = "vss"\nrows    = 2', "unknown key"),
])
def test_bad_array_names_its_reason(tmp_path, old, new, reason):
    assert reason in read_error(sizing.read, write_case(PAIRS, tmp_path, old, new))


def test_array_of_two_models_fails(tmp_path):
    path = write_case(PAIRS, tmp_path, 'devices = ["NA", "NB"]', 'devices = ["NA", "PA"]')
    assert "share a model" in read_error(sizing.read, path)


# ------------------------------------------------------------------------------
# Dummies in the netlist
# ------------------------------------------------------------------------------

def test_dummies_sit_on_the_ring_net():
    cell = sizing.read(PAIRS)
    text = netlist.cell_text(cell)
    grid = [line for line in text.splitlines() if line.startswith("Xdummy_na_nb_")]
    stack = [line for line in text.splitlines() if line.startswith("Xdummy_pa_pb_")]
    rows = len(next(plan for plan in arrays.plans(cell) if plan.name == "na_nb").rows)
    assert len(grid) == 2 * rows
    assert all(line.split()[1:5] == ["vss"] * 4 and "w=2 l=1 " in line for line in grid)

    # a stack dummy is a whole column, its inner node left floating
    assert [line.split()[0] for line in stack] == ["Xdummy_pa_pb_1_s1", "Xdummy_pa_pb_1_s2",
                                                   "Xdummy_pa_pb_2_s1", "Xdummy_pa_pb_2_s2"]
    assert stack[0].split()[1:5] == ["dummy_pa_pb_1_s1", "vdd", "vdd", "vdd"]
    assert stack[1].split()[1:5] == ["vdd", "vdd", "dummy_pa_pb_1_s1", "vdd"]


def test_grid_units_take_the_junctions_of_their_slot():
    text = netlist.cell_text(sizing.read(PAIRS))
    first, second = [line for line in text.splitlines() if line.startswith(("XNA_1 ", "XNA_2 "))]
    assert "ad=0.29 as=0.58" in first and "ad=0.29 as=0.58" in second
