# ==============================================================================
# sizing.py          reader of the solved device sizes
# ==============================================================================

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cuttap import kit
from cuttap.errors import input_error

TOP_KEYS   = {"cell", "kit", "pins", "inputs", "unit", "device", "array"}
UNIT_KEYS  = {"model", "w", "l", "series"}
MOS_KEYS   = {"name", "model", "unit", "d", "g", "s", "b", "w", "l", "series", "units", "columns"}
RES_KEYS   = {"name", "model", "unit", "ends", "l", "units", "strings", "taps", "dummies"}
CAP_KEYS   = {"name", "model", "top", "bottom", "w", "l", "units"}
ARRAY_KEYS = {"devices", "pattern", "ring"}
PATTERNS   = ("centroid", "interdigitated")


@dataclass
class Device:
    name:     str
    kind:     str
    model:    str
    w:        float = 0.0
    l:        float = 0.0
    parallel: int = 1
    series:   int = 1
    nets:     dict = field(default_factory=dict)
    taps:     dict = field(default_factory=dict)
    dummies:  int = 0


@dataclass
class Array:
    devices: list
    pattern: str
    ring:    str

    @property
    def name(self):
        return "_".join(name.lower() for name in self.devices)


@dataclass
class Sizing:
    path:    Path
    cell:    str
    kit:     str
    pins:    list
    devices: list
    inputs:  list = field(default_factory=list)
    arrays:  list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self):
        names = []
        for device in self.devices:
            for net in [*device.nets.values(), *device.taps]:
                if net not in names:
                    names.append(net)
        return names


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def _get(table, key, kind, path, where, default=None):
    if key not in table:
        if default is not None:
            return default
        raise input_error(path, f"{where}.{key}", "missing")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise input_error(path, f"{where}.{key}", f"must be a number, not {value!r}")
        if value <= 0:
            raise input_error(path, f"{where}.{key}", f"must be positive, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise input_error(path, f"{where}.{key}", f"must be a whole number, not {value!r}")
        if value < 1:
            raise input_error(path, f"{where}.{key}", f"must be at least 1, not {value!r}")
        return value
    if kind is str:
        if not isinstance(value, str) or not value:
            raise input_error(path, f"{where}.{key}", f"must be a name, not {value!r}")
        return value
    return value


def no_extra(table, allowed, path, where):
    extra = sorted(set(table) - set(allowed))
    if extra:
        raise input_error(path, f"{where}.{extra[0]}", "unknown key")


def _net(table, key, path, where):
    name = _get(table, key, str, path, where)
    if name != name.lower() or not name.replace("_", "").isalnum():
        raise input_error(path, f"{where}.{key}", f"net name must be lower case letters, digits and _, not {name!r}")
    return name


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def _model_of(entry, units, path, where):
    if "unit" in entry:
        unit_name = _get(entry, "unit", str, path, where)
        if unit_name not in units:
            raise input_error(path, f"{where}.unit", f"no [unit.{unit_name}] table")
        unit = units[unit_name]
        if "model" in entry and entry["model"] != unit["model"]:
            raise input_error(path, f"{where}.model", "differs from the model of its unit")
        return unit["model"], unit
    return _get(entry, "model", str, path, where), {}


def _mosfet(entry, model, unit, path, where):
    no_extra(entry, MOS_KEYS, path, where)
    device = Device(entry["name"], "mosfet", model)
    device.w = _get(entry, "w", float, path, where, unit.get("w"))
    device.l = _get(entry, "l", float, path, where, unit.get("l"))
    device.series = _get(entry, "series", int, path, where, unit.get("series", 1))
    if "units" in entry and "columns" in entry:
        raise input_error(path, f"{where}.units", "give units or columns, not both")
    device.parallel = _get(entry, "columns" if "columns" in entry else "units", int, path, where, 1)
    device.nets = {key: _net(entry, key, path, where) for key in ("d", "g", "s", "b")}
    return device


def _resistor(entry, model, unit, path, where):
    no_extra(entry, RES_KEYS, path, where)
    device = Device(entry["name"], "resistor", model)
    device.w = 0.69
    device.l = _get(entry, "l", float, path, where, unit.get("l"))
    device.series = _get(entry, "units", int, path, where)
    device.parallel = _get(entry, "strings", int, path, where, 1)
    device.dummies = entry.get("dummies", 1)
    if isinstance(device.dummies, bool) or not isinstance(device.dummies, int) or device.dummies < 0:
        raise input_error(path, f"{where}.dummies", f"must be a whole number, not {device.dummies!r}")
    ends = _get(entry, "ends", list, path, where)
    if len(ends) != 2 or not all(isinstance(end, str) and end for end in ends):
        raise input_error(path, f"{where}.ends", "must be two net names, top then bottom")
    device.nets = {"top": _net({"top": ends[0]}, "top", path, where + ".ends"),
                   "bottom": _net({"bottom": ends[1]}, "bottom", path, where + ".ends")}
    taps = entry.get("taps", {})
    if not isinstance(taps, dict):
        raise input_error(path, f"{where}.taps", "must be a table of net = units above the bottom end")
    for net, count in taps.items():
        _net({net: net}, net, path, where + ".taps")
        if isinstance(count, bool) or not isinstance(count, int) or not 0 < count < device.series:
            raise input_error(path, f"{where}.taps.{net}", f"must lie between 1 and {device.series - 1} units, not {count!r}")
    if len(set(taps.values())) != len(taps):
        raise input_error(path, f"{where}.taps", "two taps at the same unit")
    device.taps = dict(sorted(taps.items(), key=lambda item: item[1]))
    return device


def _capacitor(entry, model, path, where):
    no_extra(entry, CAP_KEYS, path, where)
    device = Device(entry["name"], "capacitor", model)
    device.w = _get(entry, "w", float, path, where)
    device.l = _get(entry, "l", float, path, where)
    device.parallel = _get(entry, "units", int, path, where, 1)
    device.nets = {"top": _net(entry, "top", path, where), "bottom": _net(entry, "bottom", path, where)}
    return device


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise input_error(path, "file", f"can't be read ({error.strerror})")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise input_error(path, "file", f"is not valid TOML ({error})")


def read(path):
    path = Path(path)
    data = read_toml(path)
    no_extra(data, TOP_KEYS, path, "top")
    cell = _get(data, "cell", str, path, "top")
    kit_name = _get(data, "kit", str, path, "top")
    if kit_name not in kit.KITS:
        raise input_error(path, "kit", f"unknown kit '{kit_name}' (known: {', '.join(sorted(kit.KITS))})")
    pins = _get(data, "pins", list, path, "top")

    units = data.get("unit", {})
    for name, unit in units.items():
        no_extra(unit, UNIT_KEYS, path, f"unit.{name}")
        model = _get(unit, "model", str, path, f"unit.{name}")
        if model not in kit.MODELS:
            raise input_error(path, f"unit.{name}.model", f"unknown device model '{model}'")

    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise input_error(path, "device", "missing: no [[device]] entries")
    devices = []
    for index, entry in enumerate(entries):
        where = f"device[{index}]"
        name = _get(entry, "name", str, path, where)
        where = f"device.{name}"
        if any(device.name == name for device in devices):
            raise input_error(path, where, "named twice")
        model, unit = _model_of(entry, units, path, where)
        if model not in kit.MODELS:
            raise input_error(path, f"{where}.model", f"unknown device model '{model}'")
        kind = kit.MODELS[model]
        if kind == "mosfet":
            devices.append(_mosfet(entry, model, unit, path, where))
        elif kind == "resistor":
            devices.append(_resistor(entry, model, unit, path, where))
        else:
            devices.append(_capacitor(entry, model, path, where))

    sizing = Sizing(path, cell, kit_name, pins, devices)
    nets = sizing.nets()
    if not pins or not all(isinstance(pin, str) for pin in pins):
        raise input_error(path, "pins", "must be a list of net names")
    for pin in pins:
        if pin not in nets:
            raise input_error(path, "pins", f"pin {pin} is on no device")

    # input pins, the rest are outputs or supplies
    inputs = data.get("inputs", [])
    if not isinstance(inputs, list) or not all(isinstance(pin, str) for pin in inputs):
        raise input_error(path, "inputs", "must be a list of pin names")
    for pin in inputs:
        if pin not in pins:
            raise input_error(path, "inputs", f"{pin} is not a pin")
    sizing.inputs = inputs
    sizing.arrays = _arrays(data.get("array", []), sizing, path)
    return sizing


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def _arrays(entries, sizing, path):
    if not isinstance(entries, list):
        raise input_error(path, "array", "must be a list of [[array]] tables")
    arrays, taken = [], set()
    for index, entry in enumerate(entries):
        where = f"array[{index}]"
        no_extra(entry, ARRAY_KEYS, path, where)
        names = _get(entry, "devices", list, path, where)
        if len(names) < 2 or not all(isinstance(name, str) for name in names):
            raise input_error(path, f"{where}.devices", "must name two devices or more")
        devices = []
        for name in names:
            if name in taken:
                raise input_error(path, f"{where}.devices", f"{name} is in two arrays")
            try:
                device = sizing.device(name)
            except KeyError:
                raise input_error(path, f"{where}.devices", f"no device {name}")
            if device.kind != "mosfet":
                raise input_error(path, f"{where}.devices", f"{name} is not a transistor")
            taken.add(name)
            devices.append(device)
        if len({device.model for device in devices}) != 1:
            raise input_error(path, f"{where}.devices", "devices of one array must share a model")
        pattern = _get(entry, "pattern", str, path, where)
        if pattern not in PATTERNS:
            raise input_error(path, f"{where}.pattern", f"must be one of {', '.join(PATTERNS)}, not {pattern!r}")
        ring = _net(entry, "ring", path, where)
        if any(device.nets["b"] != ring for device in devices):
            raise input_error(path, f"{where}.ring", f"the body of every device must be the ring net {ring}")
        arrays.append(Array(names, pattern, ring))
    return arrays
