# ==============================================================================
# test_compare.py          proof comparisons at and past their limits
# ==============================================================================

import math

import pytest

from conftest import LIMITS
from cuttap import compare
from cuttap.errors import CuttapError


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_just_inside_passes(name):
    limit = LIMITS[name]
    assert compare.agree({"a": (1 + limit * 0.99, 1.0)}, limit)[0]
    assert compare.agree({"a": (1 - limit * 0.99, 1.0)}, limit)[0]


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_just_past_fails(name):
    limit = LIMITS[name]
    assert not compare.agree({"a": (1 + limit * 1.01, 1.0)}, limit)[0]
    assert not compare.agree({"a": (1 - limit * 1.01, 1.0)}, limit)[0]


def test_worst_in_both_orders():
    near, far = ("near", (1.02, 1.0)), ("far", (0.9, 1.0))
    for pairs in (dict([near, far]), dict([far, near])):
        name, error = compare.worst(pairs)
        assert name == "far" and error == pytest.approx(-0.1)


def test_one_bad_pair_fails_the_lot():
    ok, name, _ = compare.agree({"a": (1.0, 1.0), "b": (1.2, 1.0), "c": (0.99, 1.0)}, 0.1)
    assert not ok and name == "b"


@pytest.mark.parametrize("value, reference", [
    (None, 1.0), (1.0, None), ("1.0", 1.0), (math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), (True, 1.0),
])
def test_garbled_figure_fails(value, reference):
    with pytest.raises(CuttapError):
        compare.agree({"a": (value, reference)}, 0.1)


def test_nothing_to_compare_fails():
    with pytest.raises(CuttapError):
        compare.worst({})
