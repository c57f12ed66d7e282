# ==============================================================================
# compare.py          predicted figures against a second source
# ==============================================================================

import math

from cuttap.errors import CuttapError


def relative_error(value, reference, name="figure"):
    for number in (value, reference):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise CuttapError(f"compare: {name}: {number!r} is not a finite number")
    if reference == 0:
        raise CuttapError(f"compare: {name}: the reference is zero")
    return value / reference - 1


def worst(pairs):
    """The name and relative error of the pair furthest apart, from
    {name: (value, reference)}."""
    if not pairs:
        raise CuttapError("compare: nothing to compare")
    errors = {name: relative_error(value, reference, name) for name, (value, reference) in pairs.items()}
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def agree(pairs, tolerance):
    """True where every value lies within tolerance of its reference, with
    the worst pair for the message."""
    name, error = worst(pairs)
    return abs(error) <= tolerance, name, error
