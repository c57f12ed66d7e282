# ==============================================================================
# test_decks.py          control lines of every deck the project writes
# ==============================================================================
# In an ngspice control block a > or < on a command line is an output
# redirect, so 'let x = (a > 0.01)' writes an empty file named '0.01)' and
# leaves x unset. Only if, elseif, while and dowhile read them as comparisons.

import re

import pytest

from conftest import ROOT
from cuttap import characterise, mux, spec as specification

CONDITIONS = ("if", "elseif", "while", "dowhile")


def redirects(text):
    """Control lines that would redirect: (line number, line)."""
    found, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip().split(" ", 1)[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
            continue
        if word == ".endc":
            inside = False
            continue
        if not inside or line.lstrip().startswith(("*", "#")):
            continue
        command = re.sub(r'"[^"]*"', '""', line)
        if word not in CONDITIONS and re.search(r"[<>]", command):
            found.append((number, line.strip()))
    return found


def written_decks():
    spec = specification.read(ROOT / "specs" / "ref3tap.toml")
    grid, temps = characterise.temperatures(spec)
    yield "nmos", characterise.nmos_deck(spec, temps[:2])
    point = mux.Point("tt", 2.5, 125)
    yield "mux", mux.deck(spec.kit, point, (0.2, 2.0), True)


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "studies").glob("*.sp")),
                         ids=lambda path: path.name)
def test_no_redirect_in_a_bench_or_study(path):
    assert redirects(path.read_text()) == []


def test_no_redirect_in_a_written_deck():
    for name, text in written_decks():
        assert redirects(text) == [], name


@pytest.mark.parametrize("line", ["let off = (x > 0.01)", "let off = x<1", "meas tran y find v(a) > 2"])
def test_redirect_is_found(line):
    assert redirects(f"* deck\n.control\n{line}\n.endc\n.end\n") == [(3, line)]


@pytest.mark.parametrize("line", ["if x > 0.01", "while index > 0", "let off = x gt 0.01", 'echo "a = $&a"'])
def test_comparison_is_not_a_redirect(line):
    assert redirects(f"* deck\n.control\n{line}\n.endc\n.end\n") == []


def test_redirect_outside_control_is_not_read():
    assert redirects("* deck\nB1 a 0 v = v(b) > 1 ? 1 : 0\n.end\n") == []
