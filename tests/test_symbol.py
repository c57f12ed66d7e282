# ==============================================================================
# test_symbol.py          xschem symbols of the cells
# ==============================================================================

import pytest

from conftest import CASES, ROOT
from cuttap import sizing, symbol, top
from cuttap.errors import CuttapError

CELLS = ("ref3tap", "tapmux3", "cuttap_top")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_symbol_is_the_command_output(cell, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = ROOT / "sizing" / f"{cell}.toml"
    sized = top.read(path) if top.is_top(path) else sizing.read(path)
    assert (ROOT / "views" / f"{cell}.sym").read_text() == symbol.text(sized, f"sizing/{cell}.toml")


@pytest.mark.parametrize("cell", CELLS)
def test_instance_in_xschem_follows_the_subckt_line(cell, tmp_path):
    pins = symbol.instance_pins(ROOT / "views" / f"{cell}.sym", tmp_path)
    assert pins == symbol.subckt_pins(ROOT / "netlist" / f"{cell}.spice", cell)
    assert symbol.check(ROOT / "views" / f"{cell}.sym", ROOT / "netlist" / f"{cell}.spice", cell, tmp_path) == []


def test_symbol_with_two_pins_swapped_fails(tmp_path):
    messages = symbol.check(CASES / "symbol_swapped.sym", ROOT / "netlist" / "tapmux3.spice", "tapmux3", tmp_path)
    assert len(messages) == 1
    assert "vdd vss in1 in0 in2" in messages[0]


def test_sides_of_the_mux():
    placed = symbol.sides(sizing.read(ROOT / "sizing" / "tapmux3.toml"))
    assert placed == {"top": ["vdd"], "bottom": ["vss"], "left": ["in0", "in1", "in2", "sel0", "sel1", "en"],
                      "right": ["out"]}


def test_pin_ends_lie_on_the_grid():
    for cell in CELLS:
        for _, x, y in symbol.pin_spots((ROOT / "views" / f"{cell}.sym").read_text()):
            assert x % 10 == 0 and y % 10 == 0


def test_cell_without_supply_fails():
    sized = sizing.read(ROOT / "sizing" / "tapmux3.toml")
    sized.pins = [pin for pin in sized.pins if pin != "vss"]
    with pytest.raises(CuttapError, match="needs the pins vdd and vss"):
        symbol.sides(sized)


@pytest.mark.parametrize("text, says", [
    ("B 5 -2.5 x 2.5 2.5 {name=vdd dir=inout}\n", "can't read the pin box"),
    ("B 5 -2.5 -2.5 2.5 2.5 {dir=inout}\n", "pin box without a name"),
    ("L 4 0 0 10 10 {}\n", "no pin box"),
])
def test_garbled_symbol_fails(text, says):
    with pytest.raises(CuttapError, match=says):
        symbol.pin_spots(text)


def test_missing_symbol_or_netlist_fails(tmp_path):
    with pytest.raises(CuttapError, match="can't be read"):
        symbol.instance_pins(tmp_path / "absent.sym", tmp_path)
    with pytest.raises(CuttapError, match="can't be read"):
        symbol.subckt_pins(tmp_path / "absent.spice", "tapmux3")
