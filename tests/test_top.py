# ==============================================================================
# test_top.py          sizing file and netlist of the hand-over tile
# ==============================================================================

import dataclasses

import pytest

from conftest import ROOT
from cuttap import kit, ngspice, sizing, top
from cuttap.errors import CuttapError

REFERENCE = ROOT / "sizing" / "ref3tap.toml"
MUX       = ROOT / "sizing" / "tapmux3.toml"


def test_committed_sizing_is_the_command_output():
    assert (ROOT / "sizing" / "cuttap_top.toml").read_text() == top.sizing_text("sizing/ref3tap.toml",
                                                                               "sizing/tapmux3.toml")


def test_committed_netlist_is_the_command_output(monkeypatch):
    monkeypatch.chdir(ROOT)
    tile = top.read("sizing/cuttap_top.toml")
    assert (ROOT / "netlist" / "cuttap_top.spice").read_text() == top.netlist_text(tile, "sizing/cuttap_top.toml")


def test_taps_drive_the_inputs_of_the_same_rank(monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = (ROOT / "netlist" / "cuttap_top.spice").read_text().splitlines()
    assert ".subckt cuttap_top vdd vss sel0 sel1 en out vref_0p2 vref_1p0 vref_2p0" in lines
    assert "xref vdd vss vref_0p2 vref_1p0 vref_2p0 ref3tap" in lines
    assert "xmux vdd vss vref_0p2 vref_1p0 vref_2p0 sel0 sel1 en out tapmux3" in lines
    assert sum(line.startswith(".subckt ") for line in lines) == 3


def test_mux_with_fewer_inputs_than_taps_fails():
    reference, mux = sizing.read(REFERENCE), sizing.read(MUX)
    narrow = dataclasses.replace(mux, pins=[pin for pin in mux.pins if pin != "in2"])
    with pytest.raises(CuttapError, match="3 taps and tapmux3 2 inputs"):
        top.wire(reference, narrow)


def test_cell_without_a_supply_fails():
    reference, mux = sizing.read(REFERENCE), sizing.read(MUX)
    bare = dataclasses.replace(reference, pins=[pin for pin in reference.pins if pin != "vss"])
    with pytest.raises(CuttapError, match="ref3tap has no pin vss"):
        top.wire(bare, mux)


@pytest.mark.parametrize("old, new, says", [
    ('cell   = "tapmux3"', 'cell   = "ref3tap"', "holds tapmux3, not ref3tap"),
    ('in2 = "vref_2p0", ', "", "pins differ from those of tapmux3 at in2"),
    ('name   = "xmux"', 'name   = "xmux"\nplace  = 1', "unknown key"),
    ('"out", ', '"out", "spare", ', "pin spare is on no instance"),
])
def test_garbled_sizing_file_fails(monkeypatch, tmp_path, old, new, says):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "sizing" / "cuttap_top.toml").read_text()
    assert old in text
    path = tmp_path / "cuttap_top.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CuttapError, match=says):
        top.read(path)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CuttapError):
        top.read(tmp_path / "absent.toml")


# Code 01 selects in1, so out follows vref_1p0 through the closed gate.
def test_tile_routes_the_middle_tap_to_out(tmp_path):
    nodesets = {"vref_2p0": 2, "vref_1p0": 1, "vref_0p2": 0.2, "xtop.xref.pb": 2.15, "xtop.xref.pbc": 2.0,
                "xtop.xref.pc": 2.1, "xtop.xref.pcc": 1.9, "xtop.xref.ng": 0.62, "xtop.xref.ngc": 0.87,
                "xtop.xref.r1t": 0.054, "xtop.xref.r2t": 0.63, "xtop.xref.n6": 1.68, "xtop.xref.z": 2.9}
    deck = "\n".join([
        "* tile at tt, 3.3 V, code 01", *kit.corner_lines("sky130", "tt"),
        f".include {ROOT / 'netlist' / 'cuttap_top.spice'}",
        "Vsupply vdd 0 3.3", "Vsel0 sel0 0 3.3", "Vsel1 sel1 0 0", "Ven en 0 3.3",
        "Xtop vdd 0 sel0 sel1 en out vref_0p2 vref_1p0 vref_2p0 cuttap_top",
        ".nodeset " + " ".join(f"v({net})={value}" for net, value in nodesets.items()),
        ".option klu gminsteps=3 rshunt=1e15",
        ".control", "op", "let tap = v(vref_1p0)", "let pin = v(out)",
        'echo "tap = $&tap"', 'echo "pin = $&pin"', ".endc", ".end", ""])
    values = ngspice.run(deck, tmp_path)
    assert values["tap"][0] == pytest.approx(1.0, abs=0.03)
    assert values["pin"][0] == pytest.approx(values["tap"][0], abs=1e-4)
