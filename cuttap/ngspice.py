# ==============================================================================
# ngspice.py          deck runs in own folders and their output
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from cuttap import kit
from cuttap.errors import CuttapError

# The kit's resistor body admits false solutions unless ngspice runs under
# HSPICE compatibility, as sign-off runs it.
INIT_LINES = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set ngbehavior=hsa",
]

RUN_SECONDS = 300

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation interrupted|doanalyses: iteration limit", re.IGNORECASE)

# A power or an abs() of the kit's resistor body that overflows during
# dynamic gmin stepping is reported as an error, and ngspice then goes on
# with true gmin stepping. Such a line counts only where no gmin step
# follows it.
OVERFLOW = re.compile(r"^\s*error: (\S+, \S+ out of range for \^|\S+ out of range for abs)\s*$", re.IGNORECASE)
CARRIED  = re.compile(r"gmin stepping (failed|completed)", re.IGNORECASE)


def model_line(kit_name, corner="tt"):
    return f'.lib "{kit.model_library(kit_name)}" {corner}'


def number(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run(deck, folder, name="run"):
    """Run one deck in its own folder and return {name: [values]} of every
    'name = value' line it prints, in order."""
    if shutil.which("ngspice") is None:
        raise CuttapError("ngspice: not installed on this machine")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1",
                                "PDK_ROOT": str(kit.pdk_root())}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise CuttapError(f"ngspice: {path}: no result within {RUN_SECONDS} s")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = errors(log)
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit status {done.returncode}"
        raise CuttapError(f"ngspice: {path}: run failed ({reason}); see {folder / (name + '.log')}")
    return read_values(log, path)


def errors(log):
    """Lines of a log that mark a failed run."""
    lines = log.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not ERROR.search(line):
            continue
        if OVERFLOW.search(line) and any(CARRIED.search(later) for later in lines[index + 1:index + 6]):
            continue
        found.append(line.strip())
    return found


def read_values(log, source="output"):
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CuttapError(f"ngspice: {source}: unreadable value in '{line.strip()}'")
        values.setdefault(match[1].lower(), []).append(value)
    if not values:
        raise CuttapError(f"ngspice: {source}: the run printed no figures")
    return values


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

def _run_job(job):
    deck, folder, name = job
    return run(deck, folder, name)


def run_all(jobs, workers=None, progress=None):
    """Run (deck, folder, name) jobs, one worker per core, and return their
    values in the order given."""
    workers = workers or os.cpu_count() or 1
    results = [None] * len(jobs)
    if workers == 1 or len(jobs) == 1:
        for index, job in enumerate(jobs):
            results[index] = _run_job(job)
            if progress:
                progress(index + 1, len(jobs))
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_job, job): index for index, job in enumerate(jobs)}
        done = 0
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            if progress:
                progress(done, len(jobs))
    return results


def show_progress(label):
    def report(done, total):
        end = "\n" if done == total else ""
        print(f"\rcuttap: {label} {done}/{total}", end=end, file=sys.stderr, flush=True)
    return report


def read_table(path, columns):
    """Read a wrdata file of one vector against the sweep: (x, y) rows."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CuttapError(f"ngspice: {path}: can't be read ({error.strerror})")
    rows = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise CuttapError(f"ngspice: {path}: expected {columns} columns in '{line.strip()}'")
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise CuttapError(f"ngspice: {path}: unreadable row '{line.strip()}'")
    if not rows:
        raise CuttapError(f"ngspice: {path}: no rows")
    return rows
