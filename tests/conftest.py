# ==============================================================================
# conftest.py          shared helpers of the cuttap tests
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from cuttap.errors import CuttapError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_bench(deck, standin, folder, params=None):
    """Run a bench deck on a stand-in cell as sign-off does: stand-in first,
    the deck without its title and .end, then the parameters, under HSPICE
    compatibility. Returns (figures, log); a failed figure is None."""
    folder = Path(folder)
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = ["* test run", f".include {CASES / standin}", *body]
    text += [f".param {name}={value}" for name, value in (params or {}).items()]
    text.append(".end")
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            value = match[2]
            figures[match[1].lower()] = None if value == "failed" else float(value)
    return figures, log


def write_case(source, tmp_path, old, new):
    """A copy of an input file with one edit."""
    text = source.read_text()
    assert old in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def read_error(reader, path):
    with pytest.raises(CuttapError) as caught:
        reader(path)
    return str(caught.value)


@pytest.fixture
def bench(tmp_path):
    def run(deck, standin, **params):
        return run_bench(deck, standin, tmp_path, params)
    return run


# ------------------------------------------------------------------------------
# Proof limits
# ------------------------------------------------------------------------------
# The Pelgrom limit allows for the spread of a sigma from 30 samples (about
# 13 %) and still rejects an estimate half or twice the measured one.

LIMITS = {
    "paper_ladder":    0.03,
    "branch_currents": 0.10,
    "eq21_ratio":      0.15,
    "denominator":     0.05,
    "drains":          0.05,
    "pelgrom":         0.35,
    "mux_ron":         0.05,
    "mux_leak":        0.20,
}
