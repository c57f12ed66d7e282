# ==============================================================================
# test_ladder.py          tap split of the output ladder
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import LIMITS, ROOT
from cuttap import compare, ladder
from cuttap.errors import CuttapError

PUBLISHED = {"r1": 65e3, "r2": 255e3, "r3": 335e3}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "cuttap", *arguments], cwd=ROOT, capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, _, rest = line.partition(" = ")
        values[name.strip()] = float(rest.split()[0]) * 1e3
    return values


def test_paper_ladder_within_three_percent():
    done = run("size", "--ladder", "0.2,1.0,2.0", "--rtotal", "655k")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert set(values) == set(PUBLISHED)
    ok, name, error = compare.agree({key: (values[key], PUBLISHED[key]) for key in PUBLISHED}, LIMITS["paper_ladder"])
    assert ok, f"{name} is {error * 100:+.2f} % from the paper"


def test_split_by_hand():
    assert ladder.split([1.0, 3.0], 300e3) == pytest.approx([100e3, 200e3])


def test_split_takes_taps_in_any_order():
    assert ladder.split([2.0, 0.2, 1.0], 655e3) == ladder.split([0.2, 1.0, 2.0], 655e3)


def test_least_units():
    assert ladder.least_units([0.2, 1.0, 2.0]) == (10, [1, 5, 10])
    assert ladder.least_units([1.0, 1.5]) == (3, [2, 3])


def test_no_ladder_of_equal_units():
    with pytest.raises(CuttapError, match="no ladder"):
        ladder.least_units([1.0, 3.14159])


@pytest.mark.parametrize("text, value", [("655k", 655e3), ("1.2meg", 1.2e6), ("4700", 4700.0), ("10K", 10e3)])
def test_resistance_with_suffix(text, value):
    assert ladder.parse_resistance(text) == pytest.approx(value)


# SPICE reads m and M as milli: 1M would give a ladder of milliohms.
@pytest.mark.parametrize("text", ["1M", "1m", "655m", "1Mohm", "0.001M"])
def test_milli_suffix_is_refused_naming_meg(text):
    with pytest.raises(CuttapError, match="meg"):
        ladder.parse_resistance(text)


@pytest.mark.parametrize("text, value", [("1meg", 1e6), ("1MEG", 1e6), ("1e6", 1e6), ("1000k", 1e6)])
def test_megaohm_written_as_meg(text, value):
    assert ladder.parse_resistance(text) == pytest.approx(value)


def test_command_refuses_1M():
    done = run("size", "--ladder", "0.2,1.0,2.0", "--rtotal", "1M")
    assert done.returncode == 2
    assert "meg" in done.stderr and "0.0 kOhm" not in done.stdout


@pytest.mark.parametrize("text", ["", "k", "abc", "-5k", "0", "nan", "1..2k"])
def test_garbled_resistance_fails(text):
    with pytest.raises(CuttapError):
        ladder.parse_resistance(text)


@pytest.mark.parametrize("text", ["", "a,b", "0.2,,x", "0.2,0.2", "-1,2"])
def test_garbled_taps_fail(text):
    with pytest.raises(CuttapError):
        ladder.parse_taps(text)


@pytest.mark.parametrize("arguments", [
    ("size", "--ladder", "0.2,1.0,2.0"),
    ("size", "--rtotal", "655k"),
    ("size", "--ladder", "0.2,x", "--rtotal", "655k"),
    ("size", "specs/ref3tap.toml", "--ladder", "0.2,1.0", "--rtotal", "1k"),
    ("size",),
    ("size", "specs/ref3tap.toml", "--jobs", "0"),
])
def test_size_command_refuses_bad_arguments(arguments):
    done = run(*arguments)
    assert done.returncode == 2
    assert "error" in done.stderr
