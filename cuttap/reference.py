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


def cascode_units(columns):
    """One cascode device for two columns of its mirror."""
    return -(-columns // 2)


def devices(spec, counts, heights, bias, widths=None):
    """Every device of the cascoded circuit, grouped as the sizing file lists
    them: (section, [(fields, comment)]). bias holds the units of RB2, RB3
    and RB7 and the taps of the output cascode gates, pbo and pco units below
    pb and pc. widths holds the widening k of R1, R2 and R3: k times their
    strings, each of k times their units, so that each keeps its value and
    its taps their ratio."""
    fixed = spec.fixed
    widths = {"R1": 1, "R2": 1, "R3": 1, **(widths or {})}
    nmos, pmos, resistor = {"unit": "nmos"}, {"unit": "pmos"}, {"unit": "resistor"}
    nfet, pfet = {"model": spec.units["nmos"]["model"]}, {"model": spec.units["pmos"]["model"]}
    cap = {"model": "cap_mim_m3_1"}
    top = spec.top_tap

    def sized(key):
        size = {"w": fixed[key]["w"], "l": fixed[key]["l"]}
        for count in ("series", "units"):
            if fixed[key].get(count, 1) > 1:
                size[count] = fixed[key][count]
        return size

    def cascode(columns):
        return {"w": fixed["cascode"]["w"], "l": fixed["cascode"]["l"], "units": cascode_units(columns)}

    def pair_cascode(units):
        return {"w": fixed["pair_cascode"]["w"], "l": fixed["pair_cascode"]["l"], "units": units}

    def plates(key, upper, lower="vss"):
        fields = {"name": key.upper(), **cap, "top": upper, "bottom": lower, "w": fixed[key]["w"], "l": fixed[key]["l"]}
        if fixed[key].get("units", 1) > 1:
            fields["units"] = fixed[key]["units"]
        return fields

    def bias_resistor(name, upper, lower, units, tap=None):
        fields = {"name": name, **resistor, "ends": [upper, lower], "units": units}
        if tap:
            fields["taps"] = {tap[0]: units - tap[1]}
        return fields

    taps = {name: height * widths["R3"] for name, height in sorted(heights.items(), key=lambda item: -item[1])
            if name != top}

    def widened(name, fields, strings=1):
        """A resistor k times as wide: k times the strings, k times the units."""
        k = widths[name]
        units = fields.pop("units") * k
        taps = fields.pop("taps", None)
        if strings * k > 1:
            fields["strings"] = strings * k
        fields["units"] = units
        if taps is not None:
            fields["taps"] = taps
        return fields

    loop_comment = ["The loop through M6 and M8 oscillates without a dominant pole on n6, so C2",
                    "holds about five times the capacitance that stops it at tt."]
    feed_comment = ["The supply drives current through the capacitance of pb and its nets to vss,",
                    "which M2 would carry and M10 multiply into the taps. C3 feeds the same",
                    "current from the supply into x4, below the diode, so that M2 does not."]
    z_comment = ["M4D and M8D take the supply's swing above the lowest supply, so that the",
                 "substrate current of M4C and M8 stays low."]
    return [
        ("Startup", [
            (_mos("P1", pfet, ("st", "pb", "vdd", "vdd"), sized("p1")), None),
            (_mos("N1", nfet, ("st", "vdd", "vss", "vss"), sized("n1")), None),
            (_mos("P2", pfet, ("ng", "st", "vdd", "vdd"), sized("p2")), None),
            (_mos("P3", pfet, ("z", "st", "vdd", "vdd"), sized("p3")), None),
        ]),
        ("PTAT generator", [
            (_mos("M1", pmos, ("x1", "pb", "vdd", "vdd"), {"columns": fixed["m1_columns"]}), None),
            (_mos("M1C", pfet, ("w1", "pbc", "x1", "vdd"), cascode(fixed["m1_columns"])), None),
            (_mos("MD1", nmos, ("w1", "w1", "ngc", "vss"), {"units": fixed["md1_units"]}), None),
            (_mos("M2", pmos, ("x2", "pb", "vdd", "vdd"), {"columns": fixed["m2_columns"]}), None),
            (_mos("M2C", pfet, ("pb", "pbc", "x2", "vdd"), cascode(fixed["m2_columns"])), None),
            (bias_resistor("RB2", "pb", "pbc", bias["rb2"], ("pbo", bias["pbo"])), None),
            (_mos("M4D", nmos, ("pbc", "z", "y4", "vss"), {"units": fixed["m4d_units"]}), z_comment),
            (_mos("M4C", nfet, ("y4", "ngc", "x4", "vss"), pair_cascode(fixed["m4c_units"])), None),
            (bias_resistor("RB3", "ngc", "ng", bias["rb3"]), None),
            (_mos("M3C", nfet, ("ng", "ngc", "x3", "vss"), pair_cascode(fixed["m3c_units"])), None),
            (_mos("M3", nmos, ("x3", "ng", "vss", "vss"), {"units": fixed["m3_units"]}), None),
            (_mos("M4", nmos, ("x4", "ng", "r1t", "vss"), {"units": fixed["m4_units"]}), None),
            (widened("R1", {"name": "R1", **resistor, "ends": ["r1t", "vss"], "units": counts["r1_units"]},
                     fixed["r1_strings"]), None),
            (plates("c3", "vdd", "x4"), feed_comment),
        ]),
        ("CTAT generator", [
            (_mos("M5", pmos, ("x5", "pb", "vdd", "vdd"), {"columns": fixed["m5_columns"]}), None),
            (_mos("M5C", pfet, ("n6", "pbc", "x5", "vdd"), cascode(fixed["m5_columns"])), None),
            (_mos("M6", nmos, ("n6", "r2t", "vss", "vss"), {"units": fixed["m6_units"]}), None),
            (_mos("M7", pmos, ("x7", "pc", "vdd", "vdd"), {"columns": fixed["m7_columns"]}), None),
            (_mos("M7C", pfet, ("pc", "pcc", "x7", "vdd"), cascode(fixed["m7_columns"])), None),
            (bias_resistor("RB7", "pc", "pcc", bias["rb7"], ("pco", bias["pco"])), None),
            (_mos("M8D", nmos, ("pcc", "z", "x8", "vss"), {"units": fixed["m8d_units"]}), None),
            (_mos("M8", nmos, ("x8", "n6", "r2t", "vss"), {"units": fixed["m8_units"]}), None),
            (plates("c2", "n6"), loop_comment),
            (widened("R2", {"name": "R2", **resistor, "ends": ["r2t", "vss"], "units": counts["r2_units"]}), None),
        ]),
        ("Upper cascode bias", [
            (_mos("M14", pmos, ("x14", "pb", "vdd", "vdd"), {"columns": fixed["m14_columns"]}), None),
            (_mos("M14C", pfet, ("z", "pbc", "x14", "vdd"), cascode(fixed["m14_columns"])), None),
            (_mos("MZ1", nmos, ("z", "z", "z1", "vss"), {"units": 1}), None),
            (_mos("MZ2", nmos, ("z1", "z1", "z2", "vss"), {"units": 1}), None),
            (_mos("MZ3", nmos, ("z2", "z2", "vss", "vss"), {"units": 1}), None),
        ]),
        ("Output", [
            (_mos("M9", pmos, ("x9", "pc", "vdd", "vdd"), {"columns": counts["m9_columns"]}), None),
            (_mos("M9C", pfet, (top, "pco", "x9", "vdd"), cascode(counts["m9_columns"])), None),
            (_mos("M10", pmos, ("x10", "pb", "vdd", "vdd"), {"columns": counts["m10_columns"]}), None),
            (_mos("M10C", pfet, (top, "pbo", "x10", "vdd"), cascode(counts["m10_columns"])), None),
            (widened("R3", {"name": "R3", **resistor, "ends": [top, "vss"], "units": counts["r3_units"], "taps": taps}),
             None),
            (plates("c1", "vref_1p0"), None),
        ]),
    ]


def arrays():
    """Matched groups drawn as arrays: the PTAT pair, its cascodes and the
    output pair in common centroid, the other mirrors and cascodes
    interdigitated."""
    return [
        {"devices": ["M3", "M4"], "pattern": "centroid", "ring": "vss"},
        {"devices": ["M3C", "M4C"], "pattern": "centroid", "ring": "vss"},
        {"devices": ["M9", "M10"], "pattern": "centroid", "ring": "vdd"},
        {"devices": ["M9C", "M10C"], "pattern": "centroid", "ring": "vdd"},
        {"devices": ["M1", "M2", "M7", "M5", "M14"], "pattern": "interdigitated", "ring": "vdd"},
        {"devices": ["M1C", "M2C", "M7C", "M5C", "M14C"], "pattern": "interdigitated", "ring": "vdd"},
        {"devices": ["M6", "M8"], "pattern": "interdigitated", "ring": "vss"},
        {"devices": ["M4D", "M8D", "MD1", "MZ1", "MZ2", "MZ3"], "pattern": "interdigitated", "ring": "vss"},
    ]


def sizing_text(spec, counts, heights, bias, notes, source, widths=None):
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
    for title, entries in devices(spec, counts, heights, bias, widths):
        lines += section(title)
        for fields, comment in entries:
            lines += toml_table("[[device]]", fields, comment)
    lines += section("Arrays")
    for fields in arrays():
        lines += toml_table("[[array]]", fields)
    return "\n".join(lines) + "\n"
