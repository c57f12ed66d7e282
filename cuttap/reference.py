# ==============================================================================
# reference.py          sizing file of the three-tap reference
# ==============================================================================

from cuttap.ngspice import number

RULE = "# " + "-" * 78


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return number(value) if value != int(value) else f"{value:.1f}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return str(value)


def toml_table(header, fields, comment=None):
    width = max(len(key) for key in fields)
    lines = [""]
    if comment:
        lines += [f"# {line}" if line else "#" for line in comment]
    lines.append(header)
    lines += [f"{key.ljust(width)} = {toml_value(value)}" for key, value in fields.items()]
    return lines


def section(title):
    return ["", RULE, f"# {title}", RULE]


def _mos(name, model, nets, size):
    drain, gate, source, body = nets
    return {"name": name, **model, "d": drain, "g": gate, "s": source, "b": body, **size}


def devices(spec, counts, heights):
    """Every device of the paper's circuit, grouped as the sizing file
    lists them: (section, [(fields, comment)])."""
    fixed = spec.fixed
    nmos, pmos, resistor = {"unit": "nmos"}, {"unit": "pmos"}, {"unit": "resistor"}
    nfet, pfet = {"model": spec.units["nmos"]["model"]}, {"model": spec.units["pmos"]["model"]}
    cap = {"model": "cap_mim_m3_1"}
    top = spec.top_tap

    def sized(key):
        size = {"w": fixed[key]["w"], "l": fixed[key]["l"]}
        if fixed[key].get("series", 1) > 1:
            size["series"] = fixed[key]["series"]
        return size

    def plates(key, upper):
        fields = {"name": key.upper(), **cap, "top": upper, "bottom": "vss", "w": fixed[key]["w"], "l": fixed[key]["l"]}
        if fixed[key].get("units", 1) > 1:
            fields["units"] = fixed[key]["units"]
        return fields

    taps = {name: height for name, height in sorted(heights.items(), key=lambda item: -item[1]) if name != top}
    loop_comment = ["The loop through M6 and M8 oscillates without a dominant pole on n6, so C2",
                    "holds about five times the capacitance that stops it at tt."]
    return [
        ("Startup", [
            (_mos("P1", pfet, ("st", "pb", "vdd", "vdd"), sized("p1")), None),
            (_mos("N1", nfet, ("st", "pb", "vss", "vss"), sized("n1")), None),
            (_mos("P2", pfet, ("ng", "st", "vdd", "vdd"), sized("p2")), None),
        ]),
        ("PTAT generator", [
            (_mos("M1", pmos, ("ng", "pb", "vdd", "vdd"), {"columns": fixed["m1_columns"]}), None),
            (_mos("M2", pmos, ("pb", "pb", "vdd", "vdd"), {"columns": fixed["m2_columns"]}), None),
            (_mos("M3", nmos, ("ng", "ng", "vss", "vss"), {"units": fixed["m3_units"]}), None),
            (_mos("M4", nmos, ("pb", "ng", "r1t", "vss"), {"units": fixed["m4_units"]}), None),
            ({"name": "R1", **resistor, "ends": ["r1t", "vss"], "strings": fixed["r1_strings"],
              "units": counts["r1_units"]}, None),
        ]),
        ("CTAT generator", [
            (_mos("M5", pfet, ("n6", "pb", "vdd", "vdd"), sized("m5")), None),
            (_mos("M6", nmos, ("n6", "r2t", "vss", "vss"), {"units": fixed["m6_units"]}), None),
            (_mos("M7", pmos, ("pc", "pc", "vdd", "vdd"), {"columns": fixed["m7_columns"]}), None),
            (_mos("M8", nmos, ("pc", "n6", "r2t", "vss"), {"units": fixed["m8_units"]}), None),
            (plates("c2", "n6"), loop_comment),
            ({"name": "R2", **resistor, "ends": ["r2t", "vss"], "units": counts["r2_units"]}, None),
        ]),
        ("Output", [
            (_mos("M9", pmos, (top, "pc", "vdd", "vdd"), {"columns": counts["m9_columns"]}), None),
            (_mos("M10", pmos, (top, "pb", "vdd", "vdd"), {"columns": counts["m10_columns"]}), None),
            ({"name": "R3", **resistor, "ends": [top, "vss"], "units": counts["r3_units"], "taps": taps}, None),
            (plates("c1", "vref_1p0"), None),
        ]),
    ]


def arrays():
    """Matched groups drawn as arrays: the two pairs of the loop in common
    centroid, the other mirrors interdigitated."""
    return [
        {"devices": ["M3", "M4"], "pattern": "centroid", "ring": "vss"},
        {"devices": ["M9", "M10"], "pattern": "centroid", "ring": "vdd"},
        {"devices": ["M1", "M2", "M7", "M5"], "pattern": "interdigitated", "ring": "vdd"},
        {"devices": ["M6", "M8"], "pattern": "interdigitated", "ring": "vss"},
    ]


def sizing_text(spec, counts, heights, notes, source):
    units = spec.units
    lines = [
        "# " + "=" * 78,
        f"# {spec.cell}.toml          device sizes of the three-tap reference",
        "# " + "=" * 78,
        f"# Generated by cuttap/reference.py (cuttap size) from {source}. Edit the",
        "# specification, not this file.",
        *[f"# {line}" if line else "#" for line in notes],
        "",
        f'cell = "{spec.cell}"',
        f'kit  = "{spec.kit}"',
        "pins = " + toml_value(["vdd", "vss", *spec.taps]),
    ]
    lines += section("Units")
    lines += toml_table("[unit.nmos]", {"model": units["nmos"]["model"], "w": units["nmos"]["w"], "l": units["nmos"]["l"]})
    lines += toml_table("[unit.pmos]", {"model": units["pmos"]["model"], "w": units["pmos"]["w"], "l": units["pmos"]["l"],
                                    "series": units["pmos"]["series"]})
    lines += toml_table("[unit.resistor]", {"model": units["resistor"]["model"], "l": units["resistor"]["l"]})
    for title, entries in devices(spec, counts, heights):
        lines += section(title)
        for fields, comment in entries:
            lines += toml_table("[[device]]", fields, comment)
    lines += section("Arrays")
    for fields in arrays():
        lines += toml_table("[[array]]", fields)
    return "\n".join(lines) + "\n"
