# ==============================================================================
# benchruns.py          sign-off benches at any kit corner, by hand
# ==============================================================================

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Run as a script, Python puts studies/ on the path and not the root.
sys.path.insert(0, str(ROOT))

from cuttap import kit, ngspice

KIT          = "sky130"
NETLISTS     = ROOT / "build" / "signoff" / "ref3tap" / "netlists"
LIMITS       = (ROOT / "signoff" / "ref3tap.limits.toml", ROOT / "signoff" / "ref3tap.toml")
TEMP_RANGE   = (-40.0, 125.0)
SUPPLY_RANGE = (2.5, 5.5)

VALUE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted|no such vector", re.IGNORECASE)


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name:     str
    process:  str
    passives: str
    temp:     float
    vdd:      float

    def label(self):
        return f"{self.process}, {self.passives} passives, {self.temp:g} C, {self.vdd:g} V"


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise InputError(f"{path}: can't be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})")


def number(table, key, where, low, high):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: {key} must be a number")
    if not low <= value <= high:
        raise InputError(f"{where}: {key} = {value:g} lies outside {low:g} to {high:g}")
    return float(value)


def read_cases(path):
    """Cases of a study: [[case]] tables with name, process, passives, temp
    and vdd, inside the ranges of the statement of work."""
    data = read_toml(path)
    tables = data.get("case")
    if not isinstance(tables, list) or not tables:
        raise InputError(f"{path}: no [[case]] table")
    cases, names = [], set()
    for index, table in enumerate(tables, 1):
        where = f"{path}: case {index}"
        unknown = set(table) - {"name", "process", "passives", "temp", "vdd"}
        if unknown:
            raise InputError(f"{where}: unknown key {sorted(unknown)[0]}")
        name = table.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
            raise InputError(f"{where}: name must be lower-case letters, digits and _")
        if name in names:
            raise InputError(f"{where}: name {name} is given twice")
        names.add(name)
        process = table.get("process")
        if process not in kit.PROCESSES:
            raise InputError(f"{where}: process must be one of {', '.join(kit.PROCESSES)}")
        passives = table.get("passives", "nom")
        if passives not in kit.PASSIVES:
            raise InputError(f"{where}: passives must be one of {', '.join(kit.PASSIVES)}")
        temp = number(table, "temp", where, *TEMP_RANGE)
        vdd = number(table, "vdd", where, *SUPPLY_RANGE)
        cases.append(Case(name, process, passives, temp, vdd))
    return cases


def read_limits(names, paths=LIMITS):
    """Bound of each named row, from the specification and the project's
    rows, and whether it is a stretch row."""
    limits = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            if row.get("name") in names:
                if isinstance(row.get("max"), bool) or not isinstance(row.get("max"), (int, float)):
                    raise InputError(f"{path}: row {row['name']} has no max")
                limits[row["name"]] = (float(row["max"]), bool(row.get("stretch", False)))
    missing = [name for name in names if name not in limits]
    if missing:
        raise InputError(f"no row {missing[0]} in {', '.join(str(path) for path in paths)}")
    return limits


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def netlist_path(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise InputError(f"{path}: no extracted netlist; run signoff on the tree first")
    text = path.read_text()
    if not re.search(rf"^\.subckt {cell}\b", text, re.MULTILINE | re.IGNORECASE):
        raise InputError(f"{path}: no .subckt {cell}")
    return path


def bench_deck(bench, case, cells, vdd=None):
    """A bench deck as sign-off composes it: the corner's models, the cells,
    the deck without its title and .end, and the supply again, because the
    deck's own default must not win."""
    vdd = case.vdd if vdd is None else vdd
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: can't be read ({error.strerror})")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header = kit.process_lines(KIT, case.process, case.passives)
    text = [f"* {bench} at {case.label()} (supply {vdd:g} V)", *header, ".option seed=1",
            f".temp {case.temp:g}", f".param vdd={vdd:g}", f".include {Path(cells).resolve()}",
            *body, f".param vdd={vdd:g}", ".end"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(log):
    """Every 'name = value' of a log; a value the bench prints as failed is
    None, and any other word is an error."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        if value == "failed":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise InputError(f"unreadable figure in '{line.strip()}'")
    return found


def judge_log(log, wanted):
    """(figures, reason): the figures of a finished log, or None and why."""
    bad = ngspice.errors(log) + [line.strip() for line in log.splitlines() if ABORTED.search(line)]
    if bad:
        return None, f"ngspice: {bad[0]}"
    try:
        found = figures(log)
    except InputError as error:
        return None, str(error)
    missing = [name for name in wanted if name not in found]
    if missing:
        return None, f"no figure {missing[0]}"
    return found, ""


def run_one(job):
    """Run one deck in its own folder, with one thread, as sign-off does."""
    deck, folder, wanted = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(ngspice.INIT_LINES) + "\n")
    (folder / "run.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError:
        return None, "ngspice is not installed"
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        return None, f"ngspice exit status {done.returncode}"
    return judge_log(log, wanted)


def run_all(jobs, workers):
    """(figures, reason) of each (deck, folder, wanted) job, in order."""
    if workers <= 1:
        return [run_one(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_one, jobs))


def commit():
    """Commit of the tree, with + where it differs from it in more than the
    documents that the studies write."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc/crossings.md", ":!doc/resistor_tc.md"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise InputError("git: the commit of the tree can't be read")
    return head + ("+" if dirty else "")


def fail(tool, error):
    print(f"{tool}: error: {error}", file=sys.stderr)
    return 2

