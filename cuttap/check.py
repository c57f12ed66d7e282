# ==============================================================================
# check.py          benches over corners and temperatures, then sign-off
# ==============================================================================

import math
import os
import pty
import re
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from cuttap.errors import CuttapError
from cuttap.sizing import read_toml

CELL   = "ref3tap"
CONFIG = Path("signoff/ref3tap.toml")
SIM    = Path("build/check/sim")
MC     = Path("build/check/mc")
TABLE  = Path("build/check/grid.md")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A line of signoff sim: BENCH CORNER [NAME=VALUE ...] [mismatch]: FIGURES
FIGURE_LINE = re.compile(r"(\w+) (\S+)((?: [\w.+-]+=\S+)*)( mismatch)?: (.*)")
FIGURE      = re.compile(rf"(\w+)=((?:{NUMBER})|failed|none|(?:{NUMBER})\.\.(?:{NUMBER})(?:\(sigma \S+\))?)")
ROW_LINE    = re.compile(r"row (\S+), (missed|not measured)")
SAMPLE      = re.compile(r"(.+)_sample_(\d+)")


@dataclass
class Setup:
    benches: list          # ref3tap benches, in the order of the configuration
    corners: dict          # name: [[corner]] table
    columns: list          # BENCH.FIGURE of the rows judged at corners
    sampled: list          # BENCH.FIGURE of the mismatch rows
    sources: list          # files that name the corners


@dataclass
class Spread:
    figure: str
    where:  str
    count:  int
    mean:   float
    sigma:  float

    @property
    def ratio(self):
        return self.sigma / self.mean if self.mean else math.nan


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def _load(path):
    path = Path(path)
    if not path.is_file():
        raise CuttapError(f"{path}: not found; run cuttap check from the project's root")
    return read_toml(path)


def read_setup(config=CONFIG):
    top = _load(config)
    included = top.get("include", [])
    files = [(Path(path), _load(path)) for path in ([included] if isinstance(included, str) else included)]
    files.append((Path(config), top))

    corners, benches, rows, sources = {}, [], [], []
    for path, table in files:
        for entry in table.get("corner", []):
            corners.setdefault(str(entry.get("name")), entry)
            if str(path) not in sources:
                sources.append(str(path))
        benches += [entry["name"] for entry in table.get("bench", []) if entry.get("cell") == CELL]
        rows += [entry for entry in table.get("spec", []) if entry.get("cell") == CELL]
    if not corners:
        raise CuttapError(f"{config}: corner: no [[corner]] table in it or in what it includes")
    if not benches:
        raise CuttapError(f"{config}: bench: no [[bench]] of cell {CELL}")

    rows    = [row for row in rows if str(row.get("figure", "")).split(".")[0] in benches]
    sampled = [row["figure"] for row in rows if row.get("samples")]
    plain   = [row["figure"] for row in rows if not row.get("samples")]
    columns = [figure for bench in benches for figure in dict.fromkeys(plain) if figure.split(".")[0] == bench]
    return Setup(benches, corners, columns, list(dict.fromkeys(sampled)), sources)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def _items(text, option):
    items = [item.strip() for item in (text or "").split(",")]
    if not any(items):
        raise CuttapError(f"check: {option}: an empty list")
    if not all(items):
        raise CuttapError(f"check: {option}: an empty item in {text!r}")
    return items


def parse_corners(text, setup):
    """Corner names of the configuration, and (word, name) for each process
    name that stood for a longer corner name."""
    by_process = {}
    for name, entry in setup.corners.items():
        by_process.setdefault(str(entry.get("process", name)), []).append(name)

    names, renamed = [], []
    for word in _items(text, "--corners"):
        if word in setup.corners:
            name = word
        elif len(by_process.get(word, [])) == 1:
            name = by_process[word][0]
            renamed.append((word, name))
        elif word in by_process:
            raise CuttapError(f"check: --corners: {word} stands for several corners, {', '.join(by_process[word])}; name one")
        else:
            known = ", ".join(setup.corners)
            raise CuttapError(f"check: --corners: {word!r} is not a corner of {' or '.join(setup.sources)}, "
                              f"which names {known}")
        if name in names:
            raise CuttapError(f"check: --corners: {word} names corner {name} a second time")
        names.append(name)
    return names, renamed


def parse_temps(text):
    temps = []
    for word in _items(text, "--temps"):
        try:
            value = float(word)
        except ValueError:
            raise CuttapError(f"check: --temps: {word!r} is not a number")
        if not math.isfinite(value):
            raise CuttapError(f"check: --temps: {word!r} is not a finite number")
        if value in temps:
            raise CuttapError(f"check: --temps: {word} is given twice")
        temps.append(value)
    return temps


def parse_count(text, option, least):
    if text is None or not re.fullmatch(r"\s*\+?\d+\s*", text):
        raise CuttapError(f"check: {option}: must be a whole number of at least {least}, not {text!r}")
    value = int(text)
    if value < least:
        raise CuttapError(f"check: {option}: must be at least {least}, not {value}")
    return value


def parse_samples(text):
    value = parse_count(text, "--mc", 0)
    # signoff sim refuses a single sample, and a sigma needs two
    if value == 1:
        raise CuttapError("check: --mc: takes 0, or 2 samples or more, not 1")
    return value


# ------------------------------------------------------------------------------
# Runs of signoff
# ------------------------------------------------------------------------------

def stream(command):
    """Run a command, print each line of its output as it comes and return
    (exit status, lines)."""
    print(f"cuttap: {' '.join(command)}", flush=True)

    # signoff's Python runs isolated (-I), so PYTHONUNBUFFERED does not reach it,
    # and it holds a pipe's output until it exits. A pseudo-terminal keeps its
    # lines coming as they are printed.
    leader, follower = pty.openpty()
    try:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=follower, stderr=follower)
    except FileNotFoundError:
        os.close(leader)
        raise CuttapError(f"check: {command[0]}: not found on PATH")
    finally:
        os.close(follower)

    lines, pending = [], b""
    while True:
        try:
            chunk = os.read(leader, 65536)
        except OSError:
            break
        if not chunk:
            break
        *whole, pending = (pending + chunk).split(b"\n")
        for raw in whole:
            line = raw.decode(errors="replace").rstrip("\r")
            print(line, flush=True)
            lines.append(line)
    os.close(leader)
    if pending:
        line = pending.decode(errors="replace").rstrip("\r")
        print(line, flush=True)
        lines.append(line)
    return process.wait(), lines


def _sim_command(benches, corners, temps, samples, jobs, out):
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", ",".join(corners)]
    if temps:
        command += ["--at", "temp=" + ",".join(f"{temp:g}" for temp in temps)]
    return command + ["--samples", str(samples), "-j", str(jobs), "--out", str(out)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _point(corner, changes, setup):
    entry = setup.corners[corner]
    conditions = {"temp": entry.get("temp", math.nan), "vdd": entry.get("vdd", math.nan)}
    others = []
    for change in changes.split():
        name, _, value = change.partition("=")
        if name in conditions:
            conditions[name] = float(value)
        else:
            others.append(change)
    return corner, conditions["temp"], conditions["vdd"], tuple(others)


def read_figures(lines, setup, benches, points, keep=True):
    """Figure lines of one signoff sim run, added to points. Returns the count
    of lines read and the problems met. Mismatch lines are read but not kept,
    as the samples' logs give their statistics."""
    read, problems = 0, []
    for line in lines:
        if line.split(" ", 1)[0] not in benches or " " not in line:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match[2] not in setup.corners:
            problems.append(f"unreadable figure line {line!r}")
            continue
        bench, corner, changes, mismatch, body = match.groups()
        parts = re.sub(r" and \d+ more$", "", body).split(", ")
        if not FIGURE.match(parts[0]):
            problems.append(f"no figures from {bench} {corner}{changes}: {body}")
            continue
        try:
            point = _point(corner, changes, setup)
        except ValueError:
            point = None
        if point is None or not all(FIGURE.fullmatch(part) for part in parts):
            problems.append(f"unreadable figure line {line!r}")
            continue

        read += 1
        if mismatch or not keep:
            continue
        figures = points.setdefault(point, {})
        for part in parts:
            name, value = FIGURE.fullmatch(part).group(1, 2)
            figures[f"{bench}.{name}"] = "failed" if value in ("failed", "none") else value
    return read, problems


def sim_problems(status, lines, read, problems):
    """Problems of one signoff sim run, its figure problems first. signoff sim
    exits 1 also where a row misses on the grid, whose corners replace the
    rows' own. A run that is clean but for missed rows is left to signoff run
    to judge."""
    found = list(problems)
    if not read:
        found.append(f"signoff sim exited with status {status} and printed no figures")
        return found
    states = row_states(lines)
    found += [f"signoff sim measured no value of row {name}" for name in states["not measured"]]
    if status == 1 and states["missed"] and not found:
        print(f"cuttap: signoff sim exits 1 as {', '.join(states['missed'])} missed in this run; "
              "signoff run below judges the specification", flush=True)
    elif status != 0:
        found.append(f"signoff sim exited with status {status}")
    return found


def row_states(lines):
    """Rows that signoff sim reports as missed, and as not measured."""
    states = {"missed": [], "not measured": []}
    for line in lines:
        match = ROW_LINE.match(line)
        if match:
            states[match[2]].append(match[1])
    return states


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def spread(figure, where, values):
    return Spread(figure, where, len(values), statistics.mean(values), statistics.stdev(values))


def read_samples(folder, figure, count):
    """Statistics of one figure over the sample runs, one entry for each
    corner and condition, and the problems met in reading them."""
    bench, name = figure.split(".", 1)
    value_line = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.I | re.M)
    groups, problems = {}, []
    for log in sorted(Path(folder, "spec", bench).glob("*/run.log")):
        match = SAMPLE.fullmatch(log.parent.name)
        if not match:
            continue
        found = value_line.findall(log.read_text(errors="replace"))
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            problems.append(f"no value of {name} in {log}")
            continue
        groups.setdefault(match[1], []).append(value)

    spreads = []
    for where, values in groups.items():
        if len(values) < count:
            problems.append(f"{len(values)} of {count} samples of {figure} at {where} could be read")
        if len(values) >= 2:
            spreads.append(spread(figure, where, values))
    if not groups:
        problems.append(f"no sample run of {figure} under {folder}")
    return spreads, problems


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def figure_rows(points, columns):
    shown = [column for column in columns if any(column in figures for figures in points.values())]
    header = ["corner", "temp C", "vdd V", *shown]
    extra = any(point[3] for point in points)
    if extra:
        header.insert(3, "other")
    order = {corner: index for index, corner in enumerate(dict.fromkeys(point[0] for point in points))}
    body = []
    for point in sorted(points, key=lambda point: (order[point[0]], point[1], point[2], point[3])):
        corner, temp, vdd, others = point
        cells = [corner, f"{temp:g}", f"{vdd:g}", *[points[point].get(column, "") for column in shown]]
        if extra:
            cells.insert(3, " ".join(others))
        body.append(cells)
    return header, body


def spread_rows(spreads):
    header = ["figure", "where", "samples", "mean", "sigma", "sigma/mean"]
    body = [[one.figure, one.where, str(one.count), f"{one.mean:.5g}", f"{one.sigma:.5g}", f"{one.ratio:.5g}"]
            for one in spreads]
    return header, body


def aligned(header, body):
    widths = [max(len(cells[index]) for cells in [header, *body]) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
                     for cells in [header, *body])


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in body])


def report(points, columns, spreads, markdown_table=False):
    write = markdown if markdown_table else aligned
    parts = ["Figures by corner and temperature, as signoff sim printed them:", "",
             write(*figure_rows(points, columns)) if points else "(no figures)"]
    if spreads:
        parts += ["", "Mismatch over the samples, with a sigma of n - 1:", "", write(*spread_rows(spreads))]
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def signoff_run(jobs=None):
    command = ["signoff", "run", str(CONFIG)] + (["-j", str(jobs)] if jobs else [])
    status, _ = stream(command)
    return status


def run(corners_text, temps_text, samples_text, jobs_text):
    jobs = parse_count(jobs_text, "--jobs", 1) if jobs_text is not None else None
    if corners_text is None and temps_text is None and samples_text is None:
        _load(CONFIG)
        return signoff_run(jobs)

    # Every argument, before any run
    setup = read_setup()
    if corners_text is not None:
        corners, renamed = parse_corners(corners_text, setup)
    else:
        corners, renamed = list(setup.corners), []
    temps = parse_temps(temps_text) if temps_text is not None else []
    samples = parse_samples(samples_text) if samples_text is not None else 0
    if samples and not setup.sampled:
        raise CuttapError(f"check: --mc: no [[spec]] row of {CELL} in {CONFIG} or its limits has samples")
    typical = next((name for name, entry in setup.corners.items() if entry.get("process", name) == "tt"), None)
    if samples and not typical:
        raise CuttapError(f"check: --mc: no corner of process tt in {' or '.join(setup.sources)}")
    jobs = jobs or os.cpu_count() or 1
    if renamed:
        print("cuttap: " + ", ".join(f"{word} is corner {name}" for word, name in renamed)
              + f" of {' or '.join(setup.sources)}", flush=True)

    # Grid
    points = {}
    status, lines = stream(_sim_command(setup.benches, corners, temps, 0, jobs, SIM))
    problems = sim_problems(status, lines, *read_figures(lines, setup, setup.benches, points))

    # Mismatch
    spreads = []
    if samples:
        benches = list(dict.fromkeys(figure.split(".")[0] for figure in setup.sampled))
        status, lines = stream(_sim_command(benches, [typical], [], samples, jobs, MC))
        problems += sim_problems(status, lines, *read_figures(lines, setup, benches, {}, keep=False))
        for figure in setup.sampled:
            found, unread = read_samples(MC, figure, samples)
            spreads += found
            problems += unread

    # Table
    print()
    print(report(points, setup.columns, spreads), flush=True)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(report(points, setup.columns, spreads, markdown_table=True))
    print(f"cuttap: wrote {TABLE}", flush=True)

    # Sign-off
    status = signoff_run(jobs if jobs_text is not None else None)
    if problems:
        print("cuttap: check: the grid did not run cleanly:", flush=True)
        for problem in problems:
            print(f"  {problem}", flush=True)
        if status == 0:
            print("cuttap: check: so signoff run's pass does not stand, and the check exits with status 1", flush=True)
            return 1
    return status
