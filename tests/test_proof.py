# ==============================================================================
# test_proof.py          solver against ngspice on the written netlist
# ==============================================================================

import math
import statistics
import tomllib

import pytest

from conftest import LIMITS, ROOT
from cuttap import compare, kit, ngspice, size, sizing, solve

SPEC    = ROOT / "specs" / "ref3tap.toml"
SWEEP   = ROOT / "doc" / "ratio_sweep.toml"
SAMPLES = 30

# Same start as the dcop bench, because the kit's resistor body admits false
# operating points from zero.
START = """Vsupply vdd 0 3.3
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)=2.1 v(xdut.pbc)=1.85 v(xdut.pc)=2.05 v(xdut.pcc)=1.85
.nodeset v(xdut.ng)=0.6 v(xdut.ngc)=0.8 v(xdut.r1t)=0.06 v(xdut.r2t)=0.6 v(xdut.n6)=1.6
.nodeset v(xdut.x3)=0.2 v(xdut.x4)=0.26 v(xdut.z)=1.9
.option noopiter
.temp 27
"""

# A sample that lands outside the working state is solved again from a
# transient power-up, as the dcop bench does.
RETRY = """if abs(v(vref_1p0) - 1) > 0.1 | abs(v(vref_2p0) - 2) > 0.2
  optran 0 0 0 1u 300u 30u
  op
end
"""

# The taps near their targets, because the kit's resistor body also admits a
# state of several times the working current with the taps in order.
ALIVE = """if abs(v(vref_1p0) - 1) <= 0.1 & abs(v(vref_2p0) - 2) <= 0.2 & v(vref_0p2) < v(vref_1p0) & v(vref_1p0) < v(vref_2p0)
  echo "alive = 1"
else
  echo "alive = 0"
end
"""


# echo gives six digits, so two samples 1 uV apart print alike; the offset
# from 1 V in uV keeps a hundredth of a microvolt.
OFFSET = """let offset_uv = (v(vref_1p0) - 1) * 1e6
echo "offset_uv = $&offset_uv"
"""


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    return size.run(SPEC, folder / "ref3tap.toml", folder / "ref3tap.spice", folder / "build", progress=False)


def drain_stages(device):
    """Instance paths of the drain end of every column of a device."""
    model = kit.full_name(device.model)
    names = []
    for column in range(1, device.parallel + 1):
        suffix = f"_{column}" if device.parallel > 1 else ""
        if device.series > 1:
            suffix += f"_s{device.series}"
        names.append(f"@m.xdut.x{device.name.lower()}{suffix}.m{model}[id]")
    return names


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def test_committed_sizing_is_the_solver_output(sized):
    written = sized.sizing.read_text().replace(f"{ROOT}/", "")
    assert written == (ROOT / "sizing" / "ref3tap.toml").read_text()


# ------------------------------------------------------------------------------
# Branch currents
# ------------------------------------------------------------------------------

def test_branch_currents_match_ngspice(sized, tmp_path):
    cell = sizing.read(sized.sizing)
    lines = ["* branch currents of the written netlist", ngspice.model_line(cell.kit),
             f".include {sized.netlist}", START, ".control", "op", ALIVE]
    for name in ("M1", "M2", "M5", "M7", "M9", "M10", "M14", "N1"):
        stages = drain_stages(cell.device(name))
        lines += [f"let current = abs({' + '.join(stages)})", f'echo "{name.lower()} = $&current"']
    lines += ["let current = -i(Vsupply)", 'echo "vdd = $&current"',
              'echo "drain_m6 = $&v(xdut.n6)"', 'echo "drain_m1 = $&v(xdut.w1)"', 'echo "drain_z = $&v(xdut.z)"',
              'echo "drain_y4 = $&v(xdut.y4)"', ".endc", ".end"]
    values = ngspice.run("\n".join(lines) + "\n", tmp_path)
    assert values["alive"] == [1.0]

    pairs = {name: (predicted, values[name.lower()][0]) for name, predicted in sized.design.currents.items()}
    ok, name, error = compare.agree(pairs, LIMITS["branch_currents"])
    assert ok, f"{name} predicted {error * 100:+.1f} % from ngspice"

    # the sweeps held these drains where the circuit sets them
    pairs = {name: (sized.spec.characterise[name], values[name][0]) for name in ("drain_m6", "drain_m1", "drain_z", "drain_y4")}
    ok, name, error = compare.agree(pairs, LIMITS["drains"])
    assert ok, f"characterise.{name} lies {error * 100:+.1f} % from the written circuit"


# ------------------------------------------------------------------------------
# Eq. 21
# ------------------------------------------------------------------------------

def test_eq21_ratio_near_swept_search(sized):
    sweep = tomllib.loads(SWEEP.read_text())
    cell = sizing.read(ROOT / "sizing" / "ref3tap.toml")
    assert sweep["present_ratio"] == pytest.approx(solve.sized_ratio(cell), rel=1e-4), \
        "the swept search was run on other sizes; run studies/ratio_sweep.py again"

    ratio = sized.design.ratio
    ok, _, error = compare.agree({"eq21": (ratio.ratio, sweep["best_ratio"])}, LIMITS["eq21_ratio"])
    assert ok, f"Eq. 21 gives {ratio.ratio:.4f}, {error * 100:+.1f} % from the swept best {sweep['best_ratio']:.4f}"
    ok, _, error = compare.agree({"denominator": (ratio.denominator, ratio.measured)}, LIMITS["denominator"])
    assert ok, f"the denominator of Eq. 21 is {error * 100:+.1f} % from T0 dVGS6/dT"


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_r3_term_by_hand(sized):
    """R3 below the 1.0 V tap: 15 units of 20 um by 0.69 um in one string.
    The kit gives the body a sigma of its coefficient over the root of its
    area in um2. R1, widened to k = 2, keeps half its term."""
    coefficient = kit.pelgrom("sky130")["res_xhigh_po_0p69"]
    assert coefficient == pytest.approx(0.0464)
    unit = coefficient / math.sqrt(20.0 * 0.69)
    assert unit / math.sqrt(15) == pytest.approx(0.00323, rel=0.01)
    assert sized.design.heights["vref_1p0"] == 15 and sized.widening.widths == {"R1": 2, "R2": 1, "R3": 1}
    assert sized.mismatch["R3 below tap"] == pytest.approx(unit / math.sqrt(15), rel=1e-9)
    after = solve.widened(sized.mismatch, sized.widening.widths)
    assert after["R3 below tap"] == sized.mismatch["R3 below tap"]
    assert after["R1"] == pytest.approx(sized.mismatch["R1"] / 2, rel=1e-9)


def test_pelgrom_estimate_against_mismatch_run(sized, tmp_path):
    lines = ["* mismatch samples of the written netlist", ngspice.model_line("sky130", "tt_mm"),
             f".include {sized.netlist}", START, ".control"]
    for seed in range(1, SAMPLES + 1):
        lines += [f"setseed {seed}", "mc_source", "op", RETRY, ALIVE, OFFSET]
    lines += [".endc", ".end"]
    values = ngspice.run("\n".join(lines) + "\n", tmp_path)
    assert values["alive"] == [1.0] * SAMPLES
    samples = [1 + offset * 1e-6 for offset in values["offset_uv"]]
    assert len(samples) == SAMPLES and len(set(samples)) == SAMPLES

    measured = statistics.stdev(samples) / statistics.mean(samples)
    estimate = sized.widening.total
    assert math.isfinite(estimate)
    ok, _, error = compare.agree({"sigma": (estimate, measured)}, LIMITS["pelgrom"])
    assert ok, f"Pelgrom gives {estimate * 100:.3f} %, {error * 100:+.0f} % from {measured * 100:.3f} % over {SAMPLES} samples"
