# ==============================================================================
# resistor_tc.py          ref3tap with the resistor body's temperature coefficient
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import benchruns
from benchruns import ROOT, Case, InputError
from cuttap import kit, tempco
from cuttap.errors import CuttapError
from cuttap.tempco import body_coefficients, evaluate, factor, read_text, sheet_resistance

BUILD    = ROOT / "build" / "studies" / "resistor_tc"
DOCUMENT = ROOT / "doc" / "resistor_tc.md"

CORNERS      = {"tt": ("tt", "nom"), "ss_rhigh": ("ss", "high"), "ff_rlow": ("ff", "low"),
                "sf": ("sf", "nom"), "fs": ("fs", "nom"), "ss_rlow": ("ss", "low"),
                "ff_rhigh": ("ff", "high"), "fs_rlow": ("fs", "low"), "fs_rhigh": ("fs", "high")}
TEMPERATURES = [-40 + 15 * step for step in range(12)]
NOMINAL      = 3.3
LOWEST       = 2.5
HIGHEST      = 5.5
HOT          = 125
COLD         = -40
SPAN         = 165
TAPS         = ("v0p2", "v1p0", "v2p0")
DCOP         = ("idd_ua", "v0p2", "v1p0", "v2p0")
STARTUP      = ("settle_us", "dead")
PSRR         = ("psrr_1k_db", "psrr_1k_0p2_db", "psrr_1k_2p0_db")
STABILITY    = ("r2t_pp_mv", "r2t_ring")
WANTED       = {"dcop": DCOP, "startup": STARTUP, "psrr": PSRR, "stability": STABILITY}
CHECK_TEMP   = 125
CHECK_LIMIT  = 0.005

UNIT   = tempco.UNIT
LENGTH = re.compile(r"(?<=\s)l\s*=\s*([0-9.eE+-]+)(?=\s|$)")

# Each row holds the figures named, at every corner or at those given. The
# study holds the three PSRR rows, ctat_stability, ctat_ringing, settling and
# the dead state at points of its own too (-40 C, and 5.5 V for the
# start-up), where the resistors move most.
ROWS = {
    "supply_current":      (("idd_hot_ua",), None),
    "tempco_1v0":          (("tc_v1p0",), None),
    "tempco_1v0_tt":       (("tc_v1p0",), ("tt",)),
    "settling":            (("settle_m40", "settle_125", "settle_m40_5v5"), None),
    "no_dead_state":       (("dead_m40", "dead_125", "dead_m40_5v5"), None),
    "low_supply_headroom": (("headroom_m40", "headroom_125"), None),
    "psrr_1k":             (("psrr_m40",), None),
    "psrr_1k_0p2":         (("psrr_0p2_m40",), None),
    "psrr_1k_2p0":         (("psrr_2p0_m40",), None),
    "ctat_stability":      (("ripple_m40",), None),
    "ctat_ringing":        (("ring_m40",), None),
}

# ------------------------------------------------------------------------------
# Kit coefficients
# ------------------------------------------------------------------------------

def coefficients(passives):
    return tempco.coefficients(benchruns.KIT, passives)


def scaled_length(length, coefficient, temp):
    """Drawn length whose body, l less the offset, is scaled by the factor."""
    offset = coefficient["offset"]
    return offset + (length - offset) * factor(coefficient, temp)


def scale_netlist(text, coefficient, temp):
    """The netlist with every res_xhigh_po unit's length scaled; any other
    resistor of the kit, or a unit without its length, is an error."""
    lines, count = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        models = [word for word in words if word.lower().startswith("sky130_fd_pr__res")]
        if models:
            if not models[0].lower().startswith(UNIT):
                raise InputError(f"line {number}: resistor {models[0]} is not a {UNIT} unit")
            match = LENGTH.search(line)
            if not match:
                raise InputError(f"line {number}: {models[0]} without l=")
            length = scaled_length(float(match[1]), coefficient, temp)
            line = line[:match.start()] + f"l={length:.6f}" + line[match.end():]
            count += 1
        lines.append(line)
    if count == 0:
        raise InputError(f"no {UNIT} unit in the netlist")
    return "\n".join(lines) + "\n", count


# ------------------------------------------------------------------------------
# Check of one unit
# ------------------------------------------------------------------------------

def unit_deck(case, lengths):
    """One unit of each length with 0.1 V across it, so that the voltage
    coefficient of the body stays out."""
    header = kit.process_lines(benchruns.KIT, case.process, case.passives)
    lines = [f"* one resistor unit at {case.label()}", *header, f".temp {case.temp:g}"]
    for index, length in enumerate(lengths):
        lines += [f"V{index} a{index} 0 0.1", f"X{index} a{index} 0 0 {UNIT}_0p69 l={length:.6f}"]
    lines += [".control", "op"]
    lines += [f"let r{index} = -0.1 / i(V{index})\necho \"r{index} = $&r{index}\"" for index in range(len(lengths))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_unit(short, long, lengths, offset, scale):
    """Resistance of the longer unit with its body scaled, from two flat
    units: heads plus a body proportional to l less the offset."""
    per_micron = (long - short) / (lengths[1] - lengths[0])
    heads = short - per_micron * (lengths[0] - offset)
    return heads + per_micron * (lengths[1] - offset) * scale


def check_unit(build, workers=1):
    """The scaled unit at 125 C and tt from ngspice against the formula."""
    case = Case("unit", "tt", "nom", CHECK_TEMP, NOMINAL)
    coefficient = coefficients("nom")
    lengths = [10.0, 20.0]
    scaled = scaled_length(20.0, coefficient, CHECK_TEMP)
    found, reason = benchruns.run_one((unit_deck(case, [*lengths, scaled]), Path(build) / "unit", ("r0", "r1", "r2")))
    if found is None:
        raise InputError(f"unit check: {reason}")
    expected = expected_unit(found["r0"], found["r1"], lengths, coefficient["offset"],
                             factor(coefficient, CHECK_TEMP))
    return {"flat_ohm": found["r1"], "scaled_ohm": found["r2"], "expected_ohm": expected,
            "error": found["r2"] / expected - 1, "factor": factor(coefficient, CHECK_TEMP), "length": scaled}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def netlist_for(source, build, passives, temp, scaled, cache):
    """Path of the ref3tap netlist at one passive corner and temperature."""
    if not scaled:
        return source
    key = (passives, temp)
    if key not in cache:
        text, _ = scale_netlist(read_text(source), coefficients(passives), temp)
        path = Path(build) / "netlists" / f"ref3tap_{passives}_{temp:g}.spice".replace("-", "m")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        cache[key] = path
    return cache[key]


def plan(source, build):
    """(key, deck, folder, wanted) of every run, flat and scaled."""
    cache, runs = {}, []
    for corner, (process, passives) in CORNERS.items():
        for scaled in (False, True):
            kind = "scaled" if scaled else "flat"
            points = [("tempco", temp, NOMINAL, "dcop") for temp in TEMPERATURES]
            points += [("supply", HOT, HIGHEST, "dcop")]
            points += [("headroom", temp, LOWEST, "dcop") for temp in (COLD, HOT)]
            points += [("startup", temp, LOWEST, "startup") for temp in (COLD, HOT)]
            points += [("startup_high", COLD, HIGHEST, "startup")]
            points += [("psrr", COLD, NOMINAL, "psrr"), ("stability", COLD, HIGHEST, "stability")]
            for purpose, temp, vdd, bench in points:
                case = Case(f"{corner}_{kind}", process, passives, temp, vdd)
                cells = netlist_for(source, build, passives, temp, scaled, cache)
                folder = Path(build) / corner / kind / f"{purpose}_{temp:g}_{vdd:g}".replace("-", "m")
                runs.append(((corner, kind, purpose, temp), benchruns.bench_deck(bench, case, cells, vdd),
                             folder, WANTED[bench]))
    return runs


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def box_ppm(values, span=SPAN):
    """Box temperature coefficient of a tap over the sweep, in ppm/C."""
    return (max(values) - min(values)) / (sum(values) / len(values) * span) * 1e6


def tag(temp):
    return f"{temp:g}".replace("-", "m")


def summarise(results):
    """Figures of each corner and kind from {key: (figures, reason)}."""
    table = {}
    for (corner, kind, purpose, temp), (found, reason) in results.items():
        entry = table.setdefault((corner, kind), {"tempco": {}, "headroom": {}, "problems": []})
        where = f"{purpose} at {temp:g} C"
        if found is None:
            entry["problems"].append(f"{where}: {reason}")
            continue
        failed = [name for name, value in found.items() if value is None]
        if purpose == "startup":
            entry[f"settle_{tag(temp)}"] = found["settle_us"]
            entry[f"dead_{tag(temp)}"] = found["dead"]
        elif purpose == "startup_high":
            entry[f"settle_{tag(temp)}_5v5"] = found["settle_us"]
            entry[f"dead_{tag(temp)}_5v5"] = found["dead"]
        elif failed:
            entry["problems"].append(f"{where}: no checked point")
        elif purpose == "tempco":
            entry["tempco"][temp] = found
        elif purpose == "supply":
            entry["idd_hot_ua"] = found["idd_ua"]
        elif purpose == "headroom":
            entry["headroom"][temp] = found["v2p0"]
        elif purpose == "psrr":
            entry[f"psrr_{tag(temp)}"] = found["psrr_1k_db"]
            entry[f"psrr_0p2_{tag(temp)}"] = found["psrr_1k_0p2_db"]
            entry[f"psrr_2p0_{tag(temp)}"] = found["psrr_1k_2p0_db"]
        elif purpose == "stability":
            entry[f"ripple_{tag(temp)}"] = found["r2t_pp_mv"]
            entry[f"ring_{tag(temp)}"] = found["r2t_ring"]

    for (corner, kind), entry in table.items():
        points = entry["tempco"]
        if len(points) == len(TEMPERATURES):
            for tap in TAPS:
                entry[f"tc_{tap}"] = box_ppm([points[temp][tap] for temp in TEMPERATURES])
        else:
            missing = [f"{temp:g}" for temp in TEMPERATURES if temp not in points]
            entry["problems"].append(f"tempco not judged: no checked point at {', '.join(missing)} C")
        for temp, low in entry["headroom"].items():
            if temp in points:
                nominal = points[temp]["v2p0"]
                entry[f"v2p0_nominal_{tag(temp)}"] = nominal
                entry[f"v2p0_low_{tag(temp)}"] = low
                entry[f"headroom_{tag(temp)}"] = abs(low - nominal) / nominal * 100
    return table


def missed(entry, limits, corner=None):
    """Rows whose figure lies above its bound in one corner's entry."""
    found = []
    for row, (names, corners) in ROWS.items():
        if corners is not None and corner not in corners:
            continue
        bound, stretch = limits[row]
        if any(entry.get(name) is not None and entry[name] > bound for name in names):
            found.append(row + (" (stretch)" if stretch else ""))
    return found


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def value(entry, name, digits):
    return f"{entry[name]:.{digits}f}" if entry.get(name) is not None else "–"


def document(table, limits, check, coefficient_rows, commit, command, netlist):
    lines = [
        "# Resistor temperature coefficient in ref3tap",
        "",
        "Generated by studies/resistor_tc.py; do not edit by hand.",
        "",
        "## 1 Method",
        "",
        "ngspice ignores the temperature coefficient of the res_xhigh_po body, whose resistance the kit "
        "gives as an expression of its own voltage, so every sign-off row on temperature is simulated with "
        "flat resistors. This study scales the drawn length of every res_xhigh_po unit of the extracted "
        "ref3tap, less the length the kit takes off for the heads, by 1 + tc1 (T − tnom) + tc2 (T − tnom)² "
        "at each bench temperature, and runs the dcop, startup, psrr and stability benches on the scaled "
        f"netlist beside the flat one ({netlist}). The temperature coefficient of each tap is the box method "
        f"over dcop runs at {len(TEMPERATURES)} temperatures from −40 °C to 125 °C in 15 °C steps at 3.3 V, "
        "each point checked as the dcop bench checks it, so it differs a little from the 34-point tempco bench "
        "of sign-off: the 15 °C steps can only read a smaller box. The study holds psrr_1k, ctat_stability, "
        "ctat_ringing, settling and the dead state at points of its own too, −40 °C and, for the start-up, "
        "5.5 V, where the resistors move most.",
        "",
        "Shortening a unit raises the field term of the body's voltage coefficient, "
        "sqrt(1 + (1.304 |V| Efac)²) with Efac near 1/leff. With 0.1 V across a unit the term moves the body "
        "by less than 0.001 % at 15.6 µm as at 20 µm, and a unit of R3 carries about 0.05 V.",
        "",
        "The coefficients below are read from the kit's models_resistors.spice (the resbody model of "
        "sky130_fd_pr__res_xhigh_po) with the sheet resistance of parameters_res_nom, _high and _low.spice.",
        "",
        "| Passives | Sheet (Ω/sq) | tc1 (1/°C) | tc2 (1/°C²) | tnom (°C) | Length off l (µm) | Factor at −40 °C | Factor at 125 °C |",
        "|---|---|---|---|---|---|---|---|",
        *coefficient_rows,
        "",
        f"One unit of l = 20 µm at tt and {CHECK_TEMP} °C, drawn {check['length']:.4f} µm long, reads "
        f"{check['scaled_ohm'] / 1e3:.3f} kΩ in ngspice against {check['expected_ohm'] / 1e3:.3f} kΩ from the "
        f"formula (heads and body per micrometre from units of 10 and 20 µm, the body times "
        f"{check['factor']:.4f}), an error of {check['error'] * 100:+.3f} % (limit ±0.5 %); flat, it reads "
        f"{check['flat_ohm'] / 1e3:.3f} kΩ.",
        "",
        f"The figures come from commit {commit}, by `{command}`.",
        "",
        "## 2 Results",
        "",
        "The sign-off corners come first, then ss with low passives, ff with high ones and fs with either. "
        "The first table gives, for flat and scaled resistors, the supply current at 5.5 V and 125 °C, the "
        "box coefficient of each tap, and the settling time and dead state of the startup bench at 2.5 V "
        "and at 5.5 V and −40 °C.",
        "",
        "| Corner | Resistors | Idd 5.5 V, 125 °C (µA) | tc vref_0p2 (ppm/°C) | tc vref_1p0 (ppm/°C) | "
        "tc vref_2p0 (ppm/°C) | Settling 2.5 V, −40 / 125 °C (µs) | Settling 5.5 V, −40 °C (µs) | "
        "Dead 2.5 V −40 / 125 °C, 5.5 V −40 °C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for kind in ("flat", "scaled"):
            entry = table.get((corner, kind), {"problems": ["no runs"]})
            dead = " / ".join(value(entry, name, 0) for name in ("dead_m40", "dead_125", "dead_m40_5v5"))
            lines.append(f"| {corner} | {kind} | {value(entry, 'idd_hot_ua', 3)} | {value(entry, 'tc_v0p2', 1)} | "
                         f"{value(entry, 'tc_v1p0', 1)} | {value(entry, 'tc_v2p0', 1)} | "
                         f"{value(entry, 'settle_m40', 1)} / {value(entry, 'settle_125', 1)} | "
                         f"{value(entry, 'settle_m40_5v5', 1)} | {dead} |")
    lines += [
        "",
        "The second table gives vref_2p0 at 2.5 V against its value at 3.3 V at −40 °C and 125 °C, PSRR of "
        "vref_1p0 and vref_2p0 at 1 kHz, 3.3 V and −40 °C, the peak-to-peak of r2t and its crossings after a supply step "
        "from the stability bench at 5.5 V and −40 °C, the rows that a figure misses and the runs that gave "
        "no checked point or no figure.",
        "",
        "| Corner | Resistors | Headroom −40 °C (%) | Headroom 125 °C (%) | vref_2p0 3.3 V, 125 °C (V) | "
        "PSRR vref_1p0 −40 °C (dB) | PSRR vref_2p0 −40 °C (dB) | r2t p-p (mV) | r2t crossings | Missed | Problems |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for kind in ("flat", "scaled"):
            entry = table.get((corner, kind), {"problems": ["no runs"]})
            lines.append(f"| {corner} | {kind} | {value(entry, 'headroom_m40', 3)} | {value(entry, 'headroom_125', 3)} | "
                         f"{value(entry, 'v2p0_nominal_125', 4)} | {value(entry, 'psrr_m40', 1)} | "
                         f"{value(entry, 'psrr_2p0_m40', 1)} | "
                         f"{value(entry, 'ripple_m40', 4)} | {value(entry, 'ring_m40', 0)} | "
                         f"{', '.join(missed(entry, limits, corner)) or 'none'} | "
                         f"{'; '.join(entry['problems']) or 'none'} |")
    return "\n".join(lines) + "\n"


def coefficient_table():
    rows = []
    for passives in ("nom", "high", "low"):
        found = coefficients(passives)
        rows.append(f"| {passives} | {found['sheet']:.0f} | {found['tc1']:.4e} | {found['tc2']:.2e} | "
                    f"{found['tnom']:g} | {found['offset']:g} | {factor(found, COLD):.4f} | "
                    f"{factor(found, HOT):.4f} |")
    return rows


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ref3tap with the temperature coefficient of its resistors")
    parser.add_argument("--netlists", default=str(benchruns.NETLISTS))
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        limits = benchruns.read_limits(list(ROWS))
        source = benchruns.netlist_path(args.netlists, "ref3tap")
        rows = coefficient_table()
        check = check_unit(args.build)
        runs = plan(source, args.build)
        commit = benchruns.commit()
    except (InputError, CuttapError) as error:
        return benchruns.fail("resistor_tc", error)
    if abs(check["error"]) > CHECK_LIMIT:
        return benchruns.fail("resistor_tc", f"the scaled unit lies {check['error'] * 100:+.3f} % off the formula")

    outcomes = benchruns.run_all([(deck, folder, wanted) for _, deck, folder, wanted in runs], args.jobs)
    table = summarise({key: outcome for (key, *_), outcome in zip(runs, outcomes)})

    command = "python3 studies/resistor_tc.py " + " ".join(argv if argv is not None else sys.argv[1:])
    Path(args.document).write_text(document(table, limits, check, rows, commit, command.strip(), args.netlists))
    for (corner, kind), entry in sorted(table.items()):
        print(f"{corner:9s} {kind:7s} idd {value(entry, 'idd_hot_ua', 3)} uA  tc {value(entry, 'tc_v1p0', 1)} ppm/C  "
              f"{'; '.join(missed(entry, limits, corner) + entry['problems']) or 'met'}")
    print(f"resistor_tc: wrote {args.document}")
    return 1 if any(entry["problems"] or missed(entry, limits, corner) for (corner, _), entry in table.items()) else 0


if __name__ == "__main__":
    sys.exit(main())
