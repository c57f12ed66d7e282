# ==============================================================================
# test_ngspice.py          deck runs and their output
# ==============================================================================

import pytest

from cuttap import ngspice
from cuttap.errors import CuttapError

DIVIDER = """* divider
V1 top 0 2
R1 top mid 1k
R2 mid 0 3k
.control
op
echo "mid = $&v(mid)"
echo "mid = 0.25"
.endc
.end
"""


def test_values_in_order(tmp_path):
    values = ngspice.run(DIVIDER, tmp_path)
    assert values["mid"] == pytest.approx([1.5, 0.25])


def test_each_run_has_one_thread(tmp_path):
    ngspice.run(DIVIDER, tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_failed_run_stops_with_the_deck(tmp_path):
    deck = DIVIDER.replace("R2 mid 0 3k", "X2 mid 0 no_such_subcircuit")
    with pytest.raises(CuttapError) as caught:
        ngspice.run(deck, tmp_path)
    assert "run failed" in str(caught.value) and str(tmp_path) in str(caught.value)


def test_run_that_prints_nothing_fails(tmp_path):
    deck = DIVIDER.replace('echo "mid = $&v(mid)"\necho "mid = 0.25"\n', "")
    with pytest.raises(CuttapError, match="no figures"):
        ngspice.run(deck, tmp_path)


def test_unparsed_value_fails(tmp_path):
    deck = DIVIDER.replace('echo "mid = 0.25"', 'echo "mid = half"')
    with pytest.raises(CuttapError, match="unreadable"):
        ngspice.run(deck, tmp_path)


def test_pool_keeps_job_order(tmp_path):
    jobs = [(DIVIDER.replace("V1 top 0 2", f"V1 top 0 {volts}"), tmp_path / f"run_{volts}", "run")
            for volts in (4, 2, 8)]
    results = ngspice.run_all(jobs, workers=2)
    assert [result["mid"][0] for result in results] == pytest.approx([3.0, 1.5, 6.0])


def test_missing_table_fails(tmp_path):
    with pytest.raises(CuttapError, match="can't be read"):
        ngspice.read_table(tmp_path / "none.dat", 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" 1.0 2.0\n 1.5 x\n")
    with pytest.raises(CuttapError, match="unreadable"):
        ngspice.read_table(path, 2)


# ------------------------------------------------------------------------------
# Errors carried past
# ------------------------------------------------------------------------------

OVERFLOW = "Error: 4.23048e+207, 2 out of range for ^\n    in line b.xdut.xr3_1.x0.brbody\n\n"


def test_overflow_before_a_gmin_step_is_carried():
    assert ngspice.errors(OVERFLOW + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n") == []


def test_overflow_with_no_gmin_step_after_it_fails():
    assert ngspice.errors(OVERFLOW + "x = 1\n") == ["Error: 4.23048e+207, 2 out of range for ^"]


def test_gmin_step_far_below_the_overflow_does_not_carry_it():
    log = OVERFLOW + "a = 1\nb = 2\nc = 3\nNote: Dynamic gmin stepping completed\n"
    assert len(ngspice.errors(log)) == 1


ABS_OVERFLOW = "Error: -inf out of range for abs\n    in line b.xdut.xr3_30.x0.brbody\n\n"


def test_overflow_of_abs_before_a_gmin_step_is_carried():
    assert ngspice.errors(ABS_OVERFLOW + "Note: True gmin stepping completed\n") == []
    assert ngspice.errors(ABS_OVERFLOW + "x = 1\n") == ["Error: -inf out of range for abs"]


def test_other_errors_before_a_gmin_step_still_fail():
    assert ngspice.errors("Error: no such vector v(x)\nNote: Dynamic gmin stepping completed\n") != []
