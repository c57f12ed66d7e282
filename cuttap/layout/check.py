# ==============================================================================
# check.py          layout check run under KLayout's Python
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

from cuttap.errors import CuttapError

ROOT              = Path(__file__).resolve().parents[2]
RUN_LIMIT_SECONDS = 600
VERDICTS          = {0: "layout check: PASS", 1: "layout check: FAIL"}


def python_exe():
    value = os.environ.get("PYTHON_EXE", "")
    if not value:
        raise CuttapError("PYTHON_EXE: not set; set it to a Python that has KLayout's klayout.db")
    found = shutil.which(value)
    if found is None:
        raise CuttapError(f"PYTHON_EXE: {value} is not an executable")
    return found


def run(sizing_path, gds_path):
    """Exit status, output and error output of the check."""
    python = python_exe()
    gds = Path(gds_path)
    if not gds.is_file():
        raise CuttapError(f"{gds}: no such GDS file")
    paths = [str(ROOT), os.environ.get("PYTHONPATH", "")]
    environment = os.environ | {"PYTHONPATH": os.pathsep.join(path for path in paths if path)}
    try:
        done = subprocess.run([python, "-m", "cuttap.layout.gdscheck", str(sizing_path), str(gds)],
                              capture_output=True, text=True, env=environment, timeout=RUN_LIMIT_SECONDS)
    except subprocess.TimeoutExpired:
        raise CuttapError(f"layout check: ran past {RUN_LIMIT_SECONDS} s")

    # A crash also exits with 1, so only the verdict line makes a result.
    lines = done.stdout.splitlines()
    status, errors = done.returncode, done.stderr
    if status not in (0, 1, 2) or status in VERDICTS and not (lines and lines[-1].startswith(VERDICTS[status])):
        errors += f"cuttap: error: layout check stopped without a verdict (exit status {status})\n"
        status = 2
    return status, done.stdout, errors
