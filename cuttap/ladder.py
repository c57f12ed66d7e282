# ==============================================================================
# ladder.py          tap split of the output resistor
# ==============================================================================

import math

from cuttap.errors import CuttapError

MAX_UNITS = 200


def _checked(targets):
    if len(targets) < 1:
        raise CuttapError("ladder: needs at least one tap voltage")
    for value in targets:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CuttapError(f"ladder: tap voltage {value!r} must be a positive number")
    ordered = sorted(targets)
    if len(set(ordered)) != len(ordered):
        raise CuttapError("ladder: two taps with the same voltage")
    return ordered


def split(targets, total):
    """Section resistances from the bottom of the ladder up. The top tap sits
    on the whole ladder, so section k spans target k-1 to target k."""
    ordered = _checked(targets)
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise CuttapError(f"ladder: total resistance {total!r} must be a positive number")
    top = ordered[-1]
    sections, below = [], 0.0
    for value in ordered:
        sections.append(total * (value - below) / top)
        below = value
    return sections


def least_units(targets, tolerance=1e-6):
    """Least count of equal units that puts every tap on a unit boundary, and
    each tap's height in units above the bottom end."""
    ordered = _checked(targets)
    top = ordered[-1]
    for count in range(1, MAX_UNITS + 1):
        heights = [round(value / top * count) for value in ordered]
        if all(height > 0 and abs(height / count - value / top) <= tolerance for height, value in zip(heights, ordered)):
            return count, heights
    raise CuttapError(f"ladder: no ladder of up to {MAX_UNITS} equal units puts every tap on a unit boundary")


def parse_resistance(text):
    """A resistance such as 655k, 1.2meg or 4700. SPICE reads m and M as
    milli, and a resistance of milliohms is never meant here, so either is
    refused with a message that names meg."""
    scales = {"meg": 1e6, "k": 1e3, "": 1.0}
    value = text.strip().lower().removesuffix("ohm")

    # Milli
    if value.endswith("m") and not value.endswith("meg"):
        raise CuttapError(f"ladder: resistance {text!r} ends in m or M, which SPICE reads as milli; write meg for megaohms, such as 1meg")

    for suffix in ("meg", "k", ""):
        if value.endswith(suffix) and value[:len(value) - len(suffix)]:
            try:
                number = float(value[:len(value) - len(suffix)])
            except ValueError:
                continue
            if not math.isfinite(number) or number <= 0:
                break
            return number * scales[suffix]
    raise CuttapError(f"ladder: resistance {text!r} must be a positive number with an optional k or meg")


def parse_taps(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise CuttapError(f"ladder: taps {text!r} must be voltages separated by commas")
    if not values:
        raise CuttapError(f"ladder: taps {text!r} must be voltages separated by commas")
    return _checked(values)

