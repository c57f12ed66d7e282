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


@pytest.mark.parametrize("counts, rows, columns", [
    ({"M9": 9, "M10": 11, arrays.DUMMY: 1}, 21, 1),
    ({"M10": 11, "M9": 9, arrays.DUMMY: 1}, 1, 21),
    ({"M9": 9, "M10": 11, arrays.DUMMY: 1}, 7, 3),
    ({"A": 3, "B": 5, arrays.DUMMY: 1}, 3, 3),
    ({"A": 3, "B": 3, arrays.DUMMY: 1}, 7, 1),
])
def test_two_odd_counts_share_a_centroid_about_a_centre_dummy(counts, rows, columns):
    grid = arrays.symmetric(counts, rows, columns)
    assert grid[rows // 2][columns // 2] == arrays.DUMMY
    for name in counts:
        assert centroid(grid, name) == ((rows - 1) / 2, (columns - 1) / 2)


def test_without_a_core_the_odd_slots_sit_nearest_the_centre():
    grid = arrays.symmetric({"A": 1, "B": 3, arrays.DUMMY: 1}, 5, 1)
    assert sorted(labels[0] for labels in grid[1:4]) == sorted(["A", "B", arrays.DUMMY])


def test_centroid_pair_with_two_odd_counts_gets_a_centre_dummy(tmp_path):
    path = write_case(PAIRS, tmp_path, "columns = 2", "columns = 3")
    stack = next(plan for plan in arrays.plans(sizing.read(path)) if plan.name == "pa_pb")
    inner = stack.rows[1:-1]
    assert sum(labels.count(arrays.DUMMY) for labels in inner) == 1
    assert centroid(inner, "PA") == centroid(inner, "PB")


def test_interdigitated_array_with_odd_counts_gets_no_centre_dummy(tmp_path):
    path = write_case(PAIRS, tmp_path, 'pattern = "centroid"\nring    = "vdd"', 'pattern = "interdigitated"\nring    = "vdd"')
    path = write_case(path, tmp_path, "columns = 2", "columns = 3")
    stack = next(plan for plan in arrays.plans(sizing.read(path)) if plan.name == "pa_pb")
    assert sum(labels.count(arrays.DUMMY) for labels in stack.rows[1:-1]) == 0


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def unit(w, l, series=1):
    return sizing.Device("U", "mosfet", "pfet_g5v0d10v5", w=w, l=l, series=series)


def test_long_stack_folds_into_strip_columns():
    assert arrays.stack_columns(36, unit(4.0, 20.0, 2), 8) == 2
    assert arrays.stack_columns(5, unit(2.0, 2.0, 2), 3) == 1


def test_a_stack_folds_to_the_height_of_the_tallest_grid():
    assert arrays.stack_columns(21, unit(4.0, 20.0, 2), 5, 85.0) == 3
    assert arrays.stack_columns(5, unit(2.0, 2.0, 2), 3, 40.0) == 1


def test_stacks_of_the_cases_fold_only_when_tall():
    folded = {plan.name: plan for plan in arrays.plans(sizing.read(CASES / "sizing_folded.toml"))}
    pairs = {plan.name: plan for plan in arrays.plans(sizing.read(PAIRS))}
    assert len(folded["pa_pb"].rows[0]) == 3 and len(pairs["pa_pb"].rows[0]) == 1


def test_a_prime_count_stays_one_column():
    assert arrays.stack_columns(7, unit(4.0, 20.0, 2)) in (1, 7)


def test_channel_tracks_make_grid_rows_taller():
    # Without its tracks 18 short units stand in three rows; fifteen nets
    # of tracks in every row bring that down to two.
    assert arrays.grid_rows(18, 1, unit(10.0, 4.0)) == 3
    assert arrays.grid_rows(18, 1, unit(10.0, 4.0), 15) == 2


# ------------------------------------------------------------------------------
# Plans of the reference
# ------------------------------------------------------------------------------

def test_reference_arrays():
    """Every array of the reference, whatever its counts: each device holds
    its units, a grid row or a stack column ends in dummies at both ends,
    and the devices of a centroid array share one centroid."""
    cell = sizing.read(REFERENCE)
    for plan in arrays.plans(cell):
        for name, device in plan.devices.items():
            slots = device.parallel if plan.scheme == "stack" else device.parallel // plan.fingers[name]
            assert len(plan.slots(name)) == slots, (plan.name, name)
        if plan.scheme == "grid":
            assert all(labels[0] == labels[-1] == arrays.DUMMY for labels in plan.rows), plan.name
        else:
            assert plan.rows[0] == plan.rows[-1] == [arrays.DUMMY] * len(plan.rows[0]), plan.name
        if plan.pattern == "centroid":
            inner = plan.rows[1:-1] if plan.scheme == "stack" else [labels[1:-1] for labels in plan.rows]
            centres = {centroid(inner, name) for name in plan.devices}
            assert len(centres) == 1, (plan.name, centres)


def test_mirrors_and_cascodes_are_arrays_of_their_own():
    names = {plan.name for plan in arrays.plans(sizing.read(REFERENCE))}
    assert {"m3_m4", "m9_m10"} <= names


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

    # a stack dummy is a whole column, its inner node on the ring net too
    assert [line.split()[0] for line in stack] == ["Xdummy_pa_pb_1_s1", "Xdummy_pa_pb_1_s2",
                                                   "Xdummy_pa_pb_2_s1", "Xdummy_pa_pb_2_s2"]
    assert all(line.split()[1:5] == ["vdd"] * 4 for line in stack)


def test_grid_units_take_the_junctions_of_their_slot():
    text = netlist.cell_text(sizing.read(PAIRS))
    first, second = [line for line in text.splitlines() if line.startswith(("XNA_1 ", "XNA_2 "))]
    assert "ad=0.29 as=0.58" in first and "ad=0.29 as=0.58" in second
