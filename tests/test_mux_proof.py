# ==============================================================================
# test_mux_proof.py          gate sizing against the mux benches
# ==============================================================================

import pytest

from conftest import LIMITS, ROOT
from cuttap import compare, mux, ngspice

RANGE = {"vin": (0.2, 2.0), "vdd": (2.5, 5.5), "tmin": -40.0, "tmax": 125.0}
TARGETS = {"ron_max": 4.5e3, "leak_max": 0.9e-9}


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux")
    return mux.run("sky130", **RANGE, **TARGETS, sizing_path=folder / "tapmux3.toml",
                   netlist_path=folder / "tapmux3.spice", build=folder / "build", progress=False)


def bench_run(name, netlist, point, folder):
    """A bench deck on the written netlist at one corner, supply and
    temperature, as sign-off runs it on the schematic."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = [f"* {name} at {point}", ngspice.model_line("sky130", point.corner), f".include {netlist}",
            f".temp {point.temp:g}", *body, f".param vdd={point.vdd:g}", ".end"]
    return ngspice.run("\n".join(deck) + "\n", folder, name)


def test_committed_sizing_is_the_command_output(sized):
    written = sized.sizing.read_text()
    assert written == (ROOT / "sizing" / "tapmux3.toml").read_text()


def test_worst_ron_matches_the_bench(sized, tmp_path):
    value, point = sized.ron[(2.5, -40.0)]
    figures = bench_run("mux_ron", sized.netlist, point, tmp_path)
    ok, _, error = compare.agree({"ron": (value / 1e3, figures["ron_kohm"][0])}, LIMITS["mux_ron"])
    assert ok, f"predicted {value / 1e3:.3f} kOhm at {point}, bench {figures['ron_kohm'][0]:.3f} ({error:+.1%})"


def test_worst_leak_matches_the_bench(sized, tmp_path):
    value, point = sized.choice.leak, sized.choice.leak_at
    figures = bench_run("mux_leak", sized.netlist, point, tmp_path)
    ok, _, error = compare.agree({"leak": (value * 1e9, figures["ileak_na"][0])}, LIMITS["mux_leak"])
    assert ok, f"predicted {value * 1e9:.4f} nA at {point}, bench {figures['ileak_na'][0]:.4f} ({error:+.1%})"
