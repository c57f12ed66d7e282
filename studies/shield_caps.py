# ==============================================================================
# shield_caps.py          extracted capacitance of the mirror gate nets
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NETLIST   = ROOT / "build" / "signoff" / "ref3tap" / "netlists" / "ref3tap.spice"
NETS      = ("pb", "pbc", "pbo", "pc", "pcc", "pco")
FOLLOWERS = ("x1", "x2", "x5", "x7", "x9", "x10", "x14")
GROUND    = "vss"
SUPPLY    = "vdd"
SIGNAL    = "signal"
LIMIT_FF  = 50.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text):
    """A finite SPICE value such as 2.6e-17, 12.5f or 3meg, or None."""
    text = text.lower()
    value, scale = text, 1.0
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            value, scale = text[:-len(suffix)], SUFFIXES[suffix]
            break
    try:
        result = float(value) * scale
    except ValueError:
        return None
    return result if math.isfinite(result) else None


def logical_lines(path):
    """(line number, text) of each statement, with continuation lines joined
    and inline comments, such as Magic's $ **FLOATING, dropped."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: can't be read ({error.strerror})")
    lines = []
    for index, text in enumerate(raw, 1):
        text = text.split(" $")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{index}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((index, text))
    return lines


def capacitors(path):
    """Capacitors of an extracted netlist as (node, node, farads). Every
    statement must be a known directive, a device, a resistor or a
    capacitor, because a line that is skipped could hide capacitance."""
    found = []
    for line, text in logical_lines(path):
        words = text.split()
        kind = words[0][0].lower()
        if kind == ".":
            if words[0].lower() not in (".subckt", ".ends", ".end"):
                raise InputError(f"{path}:{line}: unknown directive {words[0]}")
        elif kind in "cr":
            if len(words) != 4 or number(words[3]) is None:
                raise InputError(f"{path}:{line}: can't read '{text}'")
            if kind == "c":
                found.append((words[1].lower(), words[2].lower(), number(words[3])))
        elif kind == "x":
            if len(words) < 3:
                raise InputError(f"{path}:{line}: can't read '{text}'")
        else:
            raise InputError(f"{path}:{line}: can't read '{text}'")
    return found


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

def net_of(node):
    """A node's net: Magic names the resistive fragments of net pb pb__a_..."""
    return node.split("__")[0]


def sums(path, nets=NETS, followers=FOLLOWERS):
    """Capacitance in fF of each net to ground, to the supply and to the
    signal nets, which are every net but the supply, the gate nets and the
    followers. A signal net moves with ground rather than with the supply,
    so it counts against the limit as ground does."""
    found = capacitors(path)
    present = {net_of(node) for first, second, _ in found for node in (first, second)}
    for net in (*nets, GROUND, SUPPLY):
        if net not in present:
            raise InputError(f"{path}: no capacitor on net {net}")
    quiet = {SUPPLY, *nets, *followers}
    table = {net: {GROUND: 0.0, SUPPLY: 0.0, SIGNAL: 0.0, "by_net": {}} for net in nets}
    for first, second, farads in found:
        for near, far in ((net_of(first), net_of(second)), (net_of(second), net_of(first))):
            if near not in table or near == far:
                continue
            femtofarads = farads * 1e15
            if far in (GROUND, SUPPLY):
                table[near][far] += femtofarads
            elif far not in quiet:
                table[near][SIGNAL] += femtofarads
                by_net = table[near]["by_net"]
                by_net[far] = by_net.get(far, 0.0) + femtofarads
    return table


def grounded(values):
    """Capacitance that turns supply ripple into error: ground and signal nets."""
    return values[GROUND] + values[SIGNAL]


def report(table, limit=LIMIT_FF):
    lines = [f"{'net':6s} {'vss (fF)':>10s} {'signal (fF)':>12s} {'sum (fF)':>10s} {'vdd (fF)':>10s}  largest signal nets"]
    for net, values in table.items():
        largest = sorted(values["by_net"].items(), key=lambda item: -item[1])[:3]
        named = ", ".join(f"{other} {value:.1f}" for other, value in largest)
        lines.append(f"{net:6s} {values[GROUND]:10.1f} {values[SIGNAL]:12.1f} {grounded(values):10.1f} "
                     f"{values[SUPPLY]:10.1f}  {named}".rstrip())
    over = [net for net, values in table.items() if grounded(values) >= limit]
    verdict = f"limit {limit:g} fF to {GROUND} and signal nets: " + (f"FAIL ({', '.join(over)})" if over else "PASS")
    return lines + [verdict], not over


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the mirror gate nets to vss, signal nets and vdd")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--nets", default=",".join(NETS))
    parser.add_argument("--followers", default=",".join(FOLLOWERS))
    args = parser.parse_args(argv)
    names = lambda text: [net.strip().lower() for net in text.split(",") if net.strip()]
    try:
        table = sums(args.netlist, names(args.nets), names(args.followers))
    except InputError as error:
        print(f"shield_caps: error: {error}", file=sys.stderr)
        return 2
    lines, met = report(table)
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
