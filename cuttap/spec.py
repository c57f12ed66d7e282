# ==============================================================================
# spec.py          reader of the user's reference specification
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from cuttap import kit
from cuttap.errors import input_error
from cuttap.sizing import no_extra, read_toml

TOP_KEYS          = {"cell", "kit", "target", "unit", "fixed", "search", "characterise", "bias", "mismatch"}
TARGET_KEYS       = {"taps", "vdd", "vdd_nominal", "temp", "temp_nominal", "tap_tolerance", "ratio_tolerance", "supply_ua",
                     "resistor_tc"}
UNIT_NAMES        = {"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5", "resistor": "res_xhigh_po_0p69"}
UNIT_KEYS         = {"model", "w", "l", "series"}
FIXED_COUNTS      = ("m1_columns", "m2_columns", "m5_columns", "m7_columns", "m14_columns", "m3_units", "m4_units",
                     "m6_units", "m8_units", "m3c_units", "m4c_units", "md1_units", "m4d_units", "m8d_units",
                     "r1_strings")
FIXED_SIZES       = ("p1", "n1", "p2", "p3", "cascode", "pair_cascode", "c1", "c2", "c3")
SIZE_KEYS         = {"w", "l", "series", "units"}
SEARCH_KEYS       = ("r1_units", "r2_units", "m9_columns", "m10_columns", "r3_units")
CHARACTERISE_KEYS = {"temps", "currents", "current_range", "column_range", "drain_m6", "drain_m1", "drain_z",
                     "drain_y4"}
BIAS_KEYS         = {"margin", "corners", "temps", "rounds", "start"}
BIAS_START        = ("rb2", "rb3", "rb7", "pbo", "pco")
CORNERS           = ("tt", "ss_rhigh", "ff_rlow", "sf", "fs")
MISMATCH_KEYS     = {"target", "widen"}
WIDENED           = ("R1", "R2", "R3")


@dataclass
class Spec:
    path:            Path
    cell:            str
    kit:             str
    taps:            dict
    vdd:             tuple
    vdd_nominal:     float
    temp:            tuple
    temp_nominal:    float
    tap_tolerance:   float
    ratio_tolerance: float
    supply_ua:       float
    units:           dict
    fixed:           dict
    search:          dict
    characterise:    dict
    bias:            dict
    mismatch:        dict
    resistor_tc:     bool = False

    @property
    def top_tap(self):
        return max(self.taps, key=self.taps.get)


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def _table(data, key, path, where):
    if key not in data:
        raise input_error(path, f"{where}{key}", "missing")
    value = data[key]
    if not isinstance(value, dict):
        raise input_error(path, f"{where}{key}", "must be a table")
    return value


def _number(table, key, path, where, positive=True):
    if key not in table:
        raise input_error(path, f"{where}.{key}", "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise input_error(path, f"{where}.{key}", f"must be a number, not {value!r}")
    if positive and value <= 0:
        raise input_error(path, f"{where}.{key}", f"must be positive, not {value!r}")
    return float(value)


def _count(table, key, path, where):
    if key not in table:
        raise input_error(path, f"{where}.{key}", "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise input_error(path, f"{where}.{key}", f"must be a whole number of at least 1, not {value!r}")
    return value


def _pair(table, key, path, where, kind=float):
    if key not in table:
        raise input_error(path, f"{where}.{key}", "missing")
    value = table[key]
    if not isinstance(value, list) or len(value) != 2:
        raise input_error(path, f"{where}.{key}", f"must be [low, high], not {value!r}")
    checked = []
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or (kind is int and not isinstance(item, int)):
            raise input_error(path, f"{where}.{key}", f"must hold two {'whole numbers' if kind is int else 'numbers'}, not {value!r}")
        checked.append(kind(item))
    if checked[0] > checked[1]:
        raise input_error(path, f"{where}.{key}", f"low end {checked[0]} lies above high end {checked[1]}")
    if kind is int and checked[0] < 1:
        raise input_error(path, f"{where}.{key}", f"must be at least 1, not {checked[0]}")
    return tuple(checked)


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def _target(data, path):
    table = _table(data, "target", path, "")
    no_extra(table, TARGET_KEYS, path, "target")
    taps = _table(table, "taps", path, "target.")
    if len(taps) < 1:
        raise input_error(path, "target.taps", "needs at least one tap")
    checked = {}
    for name, value in taps.items():
        if name != name.lower() or not name.replace("_", "").isalnum():
            raise input_error(path, f"target.taps.{name}", "net name must be lower case letters, digits and _")
        checked[name] = _number(taps, name, path, "target.taps")
    if len(set(checked.values())) != len(checked):
        raise input_error(path, "target.taps", "two taps with the same voltage")
    values = {
        "taps":          dict(sorted(checked.items(), key=lambda item: item[1])),
        "vdd":           _pair(table, "vdd", path, "target"),
        "vdd_nominal":   _number(table, "vdd_nominal", path, "target"),
        "temp":          _pair(table, "temp", path, "target"),
        "temp_nominal":  _number(table, "temp_nominal", path, "target", positive=False),
        "tap_tolerance": _number(table, "tap_tolerance", path, "target"),
        "ratio_tolerance": _number(table, "ratio_tolerance", path, "target"),
        "supply_ua":     _number(table, "supply_ua", path, "target"),
        "resistor_tc":   table.get("resistor_tc", False),
    }
    if not isinstance(values["resistor_tc"], bool):
        raise input_error(path, "target.resistor_tc", f"must be true or false, not {values['resistor_tc']!r}")
    low, high = values["vdd"]
    if not low <= values["vdd_nominal"] <= high:
        raise input_error(path, "target.vdd_nominal", f"{values['vdd_nominal']} lies outside vdd {low} to {high}")
    low, high = values["temp"]
    if not low < values["temp_nominal"] < high:
        raise input_error(path, "target.temp_nominal", f"{values['temp_nominal']} lies outside temp {low} to {high}")
    top = max(values["taps"].values())
    if top >= values["vdd"][0]:
        raise input_error(path, "target.taps", f"top tap {top} V leaves no headroom at vdd {values['vdd'][0]} V")
    return values


def _units(data, path):
    table = _table(data, "unit", path, "")
    units = {}
    for name, model in UNIT_NAMES.items():
        unit = _table(table, name, path, "unit.")
        where = f"unit.{name}"
        no_extra(unit, UNIT_KEYS, path, where)
        if unit.get("model") != model:
            raise input_error(path, f"{where}.model", f"must be {model}, not {unit.get('model')!r}")
        units[name] = {"model": model, "l": _number(unit, "l", path, where)}
        if name != "resistor":
            units[name]["w"] = _number(unit, "w", path, where)
            units[name]["series"] = _count(unit, "series", path, where) if "series" in unit else 1
    return units


def _fixed(data, path):
    table = _table(data, "fixed", path, "")
    no_extra(table, set(FIXED_COUNTS) | set(FIXED_SIZES), path, "fixed")
    fixed = {key: _count(table, key, path, "fixed") for key in FIXED_COUNTS}
    for key in FIXED_SIZES:
        size = _table(table, key, path, "fixed.")
        where = f"fixed.{key}"
        no_extra(size, SIZE_KEYS, path, where)
        fixed[key] = {"w": _number(size, "w", path, where), "l": _number(size, "l", path, where)}
        for count in ("series", "units"):
            if count in size:
                fixed[key][count] = _count(size, count, path, where)
    return fixed


def _search(data, path):
    table = _table(data, "search", path, "")
    no_extra(table, SEARCH_KEYS, path, "search")
    return {key: _pair(table, key, path, "search", int) for key in SEARCH_KEYS}


def _characterise(data, path):
    table = _table(data, "characterise", path, "")
    no_extra(table, CHARACTERISE_KEYS, path, "characterise")
    values = {
        "temps":         _count(table, "temps", path, "characterise"),
        "currents":      _count(table, "currents", path, "characterise"),
        "current_range": _pair(table, "current_range", path, "characterise"),
        "column_range":  _pair(table, "column_range", path, "characterise"),
        "drain_m6":      _number(table, "drain_m6", path, "characterise"),
        "drain_m1":      _number(table, "drain_m1", path, "characterise"),
        "drain_z":       _number(table, "drain_z", path, "characterise"),
        "drain_y4":      _number(table, "drain_y4", path, "characterise"),
    }
    for key in ("temps", "currents"):
        if values[key] < 3:
            raise input_error(path, f"characterise.{key}", f"needs at least 3 points, not {values[key]}")
    for key in ("current_range", "column_range"):
        if values[key][0] <= 0 or values[key][0] >= values[key][1]:
            raise input_error(path, f"characterise.{key}", "must be two positive currents, low then high")
    return values


def _bias(data, path):
    table = _table(data, "bias", path, "")
    no_extra(table, BIAS_KEYS, path, "bias")
    values = {"margin": _number(table, "margin", path, "bias"), "rounds": _count(table, "rounds", path, "bias")}
    corners = table.get("corners")
    if not isinstance(corners, list) or not corners:
        raise input_error(path, "bias.corners", "must be a list of corner names")
    for corner in corners:
        if corner not in CORNERS:
            raise input_error(path, "bias.corners", f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    temps = table.get("temps")
    if not isinstance(temps, list) or not temps or any(
            isinstance(temp, bool) or not isinstance(temp, (int, float)) for temp in temps):
        raise input_error(path, "bias.temps", "must be a list of temperatures")
    start = _table(table, "start", path, "bias.")
    no_extra(start, BIAS_START, path, "bias.start")
    values["corners"] = list(corners)
    values["temps"] = [float(temp) for temp in temps]
    values["start"] = {key: _count(start, key, path, "bias.start") for key in BIAS_START}
    if values["start"]["pbo"] >= values["start"]["rb2"]:
        raise input_error(path, "bias.start.pbo", "must lie inside RB2, below its count")
    if values["start"]["pco"] >= values["start"]["rb7"]:
        raise input_error(path, "bias.start.pco", "must lie inside RB7, below its count")
    return values


def _mismatch(data, path):
    """The Pelgrom target on the middle tap and, for each resistor named,
    the range of its widening k: k times its strings, each of k times its
    units. Without the section nothing is widened."""
    if "mismatch" not in data:
        return {"target": None, "widen": {}}
    table = _table(data, "mismatch", path, "")
    no_extra(table, MISMATCH_KEYS, path, "mismatch")
    target = _number(table, "target", path, "mismatch")
    if target >= 1:
        raise input_error(path, "mismatch.target", f"must be a fraction below 1, such as 0.006, not {target!r}")
    widen = _table(table, "widen", path, "mismatch.")
    no_extra(widen, set(WIDENED), path, "mismatch.widen")
    return {"target": target, "widen": {name: _pair(widen, name, path, "mismatch.widen", int) for name in WIDENED
                                        if name in widen}}


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    data = read_toml(path)
    no_extra(data, TOP_KEYS, path, "top")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise input_error(path, "cell", f"must be a cell name, not {cell!r}")
    kit_name = data.get("kit")
    if kit_name not in kit.KITS:
        raise input_error(path, "kit", f"unknown kit {kit_name!r} (known: {', '.join(sorted(kit.KITS))})")

    target = _target(data, path)
    return Spec(path=path, cell=cell, kit=kit_name, units=_units(data, path), fixed=_fixed(data, path),
                search=_search(data, path), characterise=_characterise(data, path), bias=_bias(data, path),
                mismatch=_mismatch(data, path), **target)
