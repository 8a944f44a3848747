"""Solver study of KLU against ngspice's default solver.

The study runs every bench of each sign-off configuration once with
ngspice's default solver and once with KLU, at the chosen corners, and
compares every figure that the two runs print. It writes two copies of each
configuration under build/solver/, NAME_default.toml and NAME_klu.toml,
which differ from the original in their [spice] options alone. Each copy
carries its file's name, and each run gets a run folder of its own under
build/solver/runs/.

A run is one call of

    signoff sim COPY BENCH --corner C --samples 0 -j 1 --out FOLDER [--at NAME=VALUE ...]

for one combination of the conditions that the configuration's rows on
that bench name with at. The study gives every condition that any row of
the bench names, taking the corner's own value where a row leaves one out,
so that each call runs one deck. Monte Carlo rows count with their corner
runs only, as --samples 0 leaves their samples out.

signoff sim extracts only the cells that the bench's deck instantiates, not
every cell of the configuration. A run of the pair bench leaves only the
two pair cells under its folder's cells/. The primitive benches therefore
run on the configuration as it stands.

A later call appends to the table. Its lines replace those of the same
configuration, bench and corner, and every other line stays.
"""

import argparse
import csv
import itertools
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from daylight_sense_cells import ngspice

COMMAND = "python3 -m daylight_sense_cells.studies.solver"
DEFAULT_CONFIGS = ("signoff/primitives.toml", "signoff/sensor.toml")
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot")
DEFAULT_OUT = "doc/solver_comparison.csv"
DEFAULT_JOBS = 3
WORK = Path("build/solver")
TIMEOUT = 4 * 3600

SOLVERS = ("default", "klu")
SOLVER_TITLES = {"default": "default", "klu": "KLU"}

# A figure agrees within a thousandth of its row's span, or of its own size
SHARE = 1e-3

# ngspice names its matrix solver once for each analysis. A KLU run that
# fell back to Sparse would compare the default solver with itself.
SOLVER_LINE = re.compile(r"^Using (\S+).* as Direct Linear Solver", re.MULTILINE)
SOLVER_NAMES = {"default": "SPARSE", "klu": "KLU"}

# signoff sim prints a clean run as name=value words, and a failed one as its fault
SUMMARY = re.compile(r"(\w+=\S+)(, \w+=\S+)*( and \d+ more)?|no line 'name = number' was printed")
SUMMARY_WORD = re.compile(r"(\w+)=(\S+?),?(?=\s|$)")

# The [spice] table in the one form that the copy writer rewrites
SPICE_HEADER = re.compile(r"^\s*\[\s*spice\s*\]\s*(#.*)?$")
TABLE_HEADER = re.compile(r"^\s*\[")
OPTIONS_LINE = re.compile(r'^(\s*options\s*=\s*)"([^"\\]*)"(\s*(#.*)?)$')
ANY_OPTIONS = re.compile(r"^\s*options\s*=")
KLU_WORD = re.compile(r"(?i)^klu(=\S*)?$")

COLUMNS = ["config", "bench", "corner", "at", "figure", "default", "klu", "difference", "resolution", "agrees",
           "reason", "default_s", "klu_s", "default_ngspice_s", "klu_ngspice_s"]
CALL_PREFIX = "# Call: "


class StudyError(Exception):
    """A configuration, copy or table that the study cannot use."""


# Configurations

def config_files(path, parents=()):
    """(path, table) of a configuration and of every file it includes, the configuration first."""
    path = Path(path)
    if path in parents:
        raise StudyError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is not valid TOML: {error}") from error

    # Read the included files
    included = table.get("include", [])
    found = [(path, table)]
    for name in [included] if isinstance(included, str) else included:
        found += config_files(name, parents + (path,))
    return found


def merged(files, key):
    """The entries of one array of tables over a configuration and its included files."""
    return [entry for _, table in files for entry in table.get(key, [])]


def corner_table(files, name):
    """The [[corner]] entry of that name."""
    for corner in merged(files, "corner"):
        if corner.get("name") == name:
            return corner
    known = ", ".join(corner.get("name", "?") for corner in merged(files, "corner"))
    raise StudyError(f"{files[0][0]} has no corner {name}; it has {known}")


def bench_rows(rows, bench):
    """The [[spec]] rows whose figure comes from the bench."""
    return [row for row in rows if row.get("figure", "").rpartition(".")[0] == bench]


def figure_limits(rows, bench, name):
    """(min, max) of every row that judges BENCH.NAME with at least one bound."""
    wanted = f"{bench}.{name}".lower()
    return [(row.get("min"), row.get("max")) for row in rows
            if row.get("figure", "").lower() == wanted and ("min" in row or "max" in row)]


def corner_value(corner, name):
    """The corner's own value of a condition, or None where the corner sets none."""
    if name in ("vdd", "temp"):
        return corner.get(name)
    params = {key.lower(): value for key, value in corner.get("params", {}).items()}
    return params.get(name)


def same_value(value):
    """A condition's value in a form where 2 and 2.0 are one."""
    return float(value) if isinstance(value, (int, float)) else str(value)


def bench_points(rows, bench, corner):
    """The --at settings of every run of a bench at a corner, each combination once.

    Each row contributes every combination of its own at. A condition that
    another row of the bench names takes the corner's value, so that one
    call runs one deck. A bench without rows runs once, plainly.
    """
    chosen = bench_rows(rows, bench)
    names = sorted({name.lower() for row in chosen for name in row.get("at", {})})
    found = {}
    for row in chosen or [{}]:
        at = {name.lower(): value if isinstance(value, list) else [value] for name, value in row.get("at", {}).items()}
        for values in itertools.product(*at.values()):
            point = dict(zip(at, values))

            # Fill the bench's other conditions from the corner
            for name in names:
                if name not in point and corner_value(corner, name) is not None:
                    point[name] = corner_value(corner, name)

            key = tuple(sorted((name, same_value(value)) for name, value in point.items()))
            found.setdefault(key, dict(sorted(point.items())))
    return list(found.values())


def value_text(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


# Copies

def solver_options(options, klu):
    """The options without any klu word, and with klu appended for the KLU copy."""
    words = [word for word in options.split() if not KLU_WORD.match(word)]
    return " ".join(words + ["klu"] * klu)


def copy_text(text, klu, source="the configuration"):
    """The configuration's text with its [spice] options set for one solver.

    The writer reads [spice] only as one table header with options on one
    line as a plain double-quoted string, and checks the result by parsing
    it. Any other form fails rather than leaving a copy that runs the wrong
    solver.
    """
    try:
        original = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{source} is not valid TOML: {error}") from error
    if "name" in original:
        raise StudyError(f"{source} sets its own name, so its two copies would share it; remove name to run the study")
    refuse = (f"cannot rewrite the [spice] options of {source}; write them as one [spice] table "
              f'with options = "..." on one line')

    # Find the [spice] table
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if SPICE_HEADER.match(line)]
    if len(headers) > 1 or "spice" in original and not headers:
        raise StudyError(refuse)

    # Rewrite or add the options line
    if not headers:
        if klu:
            lines += ["", "# Solver of this copy", "[spice]", 'options = "klu"']
    else:
        start = headers[0] + 1
        end = next((index for index in range(start, len(lines)) if TABLE_HEADER.match(lines[index])), len(lines))
        found = [index for index in range(start, end) if ANY_OPTIONS.match(lines[index])]
        if len(found) > 1 or found and not OPTIONS_LINE.match(lines[found[0]]):
            raise StudyError(refuse)
        if found:
            parts = OPTIONS_LINE.match(lines[found[0]])
            options = solver_options(parts[2], klu)
            if options:
                lines[found[0]] = f'{parts[1]}"{options}"{parts[3]}'
            else:
                del lines[found[0]]
        elif klu:
            lines.insert(start, 'options = "klu"')
    written = "\n".join(lines) + "\n"

    # Check the copy against the original
    expected = dict(original)
    spice = dict(original.get("spice", {}))
    options = solver_options(str(spice.get("options", "")), klu)
    if options:
        spice["options"] = options
    else:
        spice.pop("options", None)
    if "spice" in original or klu:
        expected["spice"] = spice
    try:
        parsed = tomllib.loads(written)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(refuse) from error
    if parsed != expected:
        raise StudyError(refuse)
    return written


def write_copies(config, work=WORK):
    """{solver: path} of the configuration's two copies, written under work."""
    files = config_files(config)
    for path, table in files[1:]:
        if "spice" in table:
            raise StudyError(f"cannot rewrite the [spice] options of {config}: they come from its included file {path}")
    text = Path(config).read_text()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    copies = {}
    for solver in SOLVERS:
        path = work / f"{Path(config).stem}_{solver}.toml"
        first = f"# Copy of {config} for the {SOLVER_TITLES[solver]} solver, written by {COMMAND}; do not edit\n"
        path.write_text(first + copy_text(text, solver == "klu", str(config)))
        copies[solver] = path
    return copies


# Runs

@dataclass
class Point:
    """What one deck of a signoff sim call printed and left."""

    figures: dict = field(default_factory=dict)   # name: [values, in print order]
    garbled: dict = field(default_factory=dict)   # name: the first line that held no number
    failure: str = None
    netlist: str = ""
    ngspice_seconds: float = None


@dataclass
class Run:
    """One signoff sim call: its points by signoff's label, and its own failure."""

    solver: str
    seconds: float
    points: dict = field(default_factory=dict)
    failure: str = None


def circuit_signature(text):
    """The netlist's elements with their node names left out, sorted.

    Magic's resistance extraction names the pieces of a net and orders the
    elements differently from one run to the next, so two extractions of one
    layout differ as text. The kinds, models and values of the elements
    still tell a rebuilt layout from the same one.
    """
    elements = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        if kind in "RC":
            elements.append(f"{kind} {' '.join(words[3:])}")
        else:
            model = [word for word in words[1:] if "=" not in word][-1:]
            elements.append(f"{kind} {' '.join(model + [word for word in words if '=' in word])}")
    return "\n".join(sorted(elements))


def read_figures(text):
    """({name: [values]}, {name: line}) of every 'name = number' line, through the project's figure parser."""
    figures, garbled = {}, {}
    for line in text.splitlines():
        try:
            found = ngspice.figure_lines(line, None)
        except ngspice.FigureError:
            garbled.setdefault(ngspice.LINE.match(line)[1].lower(), line.strip())
            continue
        for name, value in found:
            figures.setdefault(name.lower(), []).append(value)
    return figures, garbled


def file_seconds(start, end):
    """Seconds between two files' last changes, or None where one is missing."""
    if not (start.is_file() and end.is_file()):
        return None
    return end.stat().st_mtime - start.stat().st_mtime


def read_point(folder, summary, solver):
    """One deck's figures from its log, with the fault that signoff printed for it."""
    point = Point()
    if not SUMMARY.fullmatch(summary):
        point.failure = summary

    # Read the log
    log = Path(folder) / "run.log"
    if not log.is_file():
        point.failure = point.failure or f"signoff left no log at {log}"
        return point
    text = log.read_text(errors="replace")
    point.figures, point.garbled = read_figures(text)

    # Take a figure that signoff read without a value as garbled
    for name, value in SUMMARY_WORD.findall(summary if point.failure is None else ""):
        if value == "none" and name.lower() not in point.garbled:
            point.garbled[name.lower()] = f"{name} has no value in signoff's summary"

    # Check the solver
    used = sorted(set(SOLVER_LINE.findall(text)))
    if used != [SOLVER_NAMES[solver]]:
        point.failure = point.failure or (f"the log names the solver {', '.join(used) or 'nowhere'}, "
                                          f"not {SOLVER_NAMES[solver]} alone")

    cells = Path(folder) / "cells.spice"
    point.netlist = circuit_signature(cells.read_text()) if cells.is_file() else ""
    point.ngspice_seconds = file_seconds(log.with_name("run.log.cmd"), log)
    return point


def read_sim(output, returncode, bench, out, solver, seconds):
    """A Run from what signoff sim printed and left in its folder."""
    run = Run(solver, seconds)
    label = re.compile(rf"^{re.escape(bench)} (\S.*?): (.*)$")
    for line in output.splitlines():
        found = label.match(line)
        if found:
            folder = Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", found[1])
            run.points[found[1]] = read_point(folder, found[2].strip(), solver)
    if returncode not in (0, 1):
        lines = [line for line in output.splitlines() if line.strip()]
        run.failure = f"signoff sim exited with {returncode}: {lines[-1] if lines else 'no output'}"
    elif not run.points:
        run.failure = "signoff sim printed no run"
    return run


def run_sim(copy, bench, corner, at, out, solver, timeout=TIMEOUT):
    """Call signoff sim for one bench, corner and set of conditions, timed."""
    argv = ["signoff", "sim", str(copy), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for name, value in at.items():
        argv += ["--at", f"{name}={value_text(value)}"]
    Path(out).parent.mkdir(parents=True, exist_ok=True)

    # Run, and stop signoff by its own id on a time-out, so that it stops its ngspice
    start = time.monotonic()
    process = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.send_signal(signal.SIGTERM)
        output, _ = process.communicate()
        Path(f"{out}.txt").write_text(output)
        return Run(solver, time.monotonic() - start, failure=f"signoff sim had not finished after {timeout} s")
    seconds = time.monotonic() - start

    # Keep what signoff printed beside its folder, which it empties on each call
    Path(f"{out}.txt").write_text(output)
    return read_sim(output, process.returncode, bench, out, solver, seconds)


# Comparison

def resolution(limits, default, klu):
    """The largest difference that still agrees, from the rows' limits or the values' size.

    A row with both bounds gives its span, a row with one bound that
    bound's magnitude, and a bound of 0 the larger magnitude of the two
    values. Where several rows judge the figure, the finest one holds.
    """
    size = max(abs(default), abs(klu))
    if not limits:
        return SHARE * size
    steps = []
    for low, high in limits:
        if low is not None and high is not None and high != low:
            span = high - low
        else:
            bound = high if low is None else low
            span = abs(bound) or size
        steps.append(SHARE * span)
    return min(steps)


def figure_names(default, klu):
    """Every figure name of two points, in the order they print them."""
    names = {}
    for point in (default, klu):
        names.update(dict.fromkeys(point.figures))
        names.update(dict.fromkeys(point.garbled))
    return list(names)


def compare_points(default, klu, limits=lambda name: []):
    """One line for each figure of a pair of runs, with its verdict and reasons.

    A figure printed several times is compared occurrence by occurrence as
    NAME#1, NAME#2 and so on. Printed a different number of times in the
    two runs, missing from one, garbled, or from a run that failed, it
    disagrees whatever its values.
    """
    runs = {"default": default, "klu": klu}
    common = []
    for solver, point in runs.items():
        if point.failure:
            common.append(f"the {SOLVER_TITLES[solver]} run failed: {point.failure}")
    if default.netlist and klu.netlist and default.netlist != klu.netlist:
        common.append("the two runs simulated different netlists")

    names = figure_names(default, klu)
    if not names:
        return [{"figure": "", "default": "", "klu": "", "difference": "", "resolution": "", "agrees": "no",
                 "reason": "; ".join(common or ["neither run printed a figure"])}]

    lines = []
    for name in names:
        values = {solver: point.figures.get(name, []) for solver, point in runs.items()}
        count = max(len(values["default"]), len(values["klu"]), 1)
        for index in range(count):
            reasons = list(common)
            numbers = {solver: found[index] if index < len(found) else None for solver, found in values.items()}

            # Name what keeps the figure from being compared
            for solver, point in runs.items():
                if name in point.garbled:
                    reasons.append(f"garbled in the {SOLVER_TITLES[solver]} run: {point.garbled[name]}")
            if len(values["default"]) != len(values["klu"]) and values["default"] and values["klu"]:
                reasons.append(f"printed {len(values['default'])} times by the default run "
                               f"and {len(values['klu'])} times by the KLU run")
            for solver in SOLVERS:
                if numbers[solver] is None and name not in runs[solver].garbled:
                    reasons.append(f"missing from the {SOLVER_TITLES[solver]} run")

            line = {"figure": name if count == 1 else f"{name}#{index + 1}",
                    "default": number_text(numbers["default"]), "klu": number_text(numbers["klu"]),
                    "difference": "", "resolution": ""}

            # Compare the values
            if None not in numbers.values():
                difference = numbers["klu"] - numbers["default"]
                step = resolution(limits(name), numbers["default"], numbers["klu"])
                line["difference"] = f"{difference:.4g}"
                line["resolution"] = f"{step:.4g}"
                if abs(difference) > step:
                    reasons.append("differs by more than the resolution")

            line["agrees"] = "no" if reasons else "yes"
            line["reason"] = "; ".join(reasons)
            lines.append(line)
    return lines


def number_text(value):
    return "" if value is None else f"{value:.10g}"


def seconds_text(value):
    return "" if value is None else f"{value:.1f}"


def compare_runs(default, klu, limits, label=""):
    """Lines of (at, figure, values, verdict, times) for one default and one KLU call.

    label, CORNER NAME=VALUE ..., stands for the run where neither call
    printed one.
    """
    lines = []
    labels = list(dict.fromkeys(list(default.points) + list(klu.points))) or [label]
    for label in labels:
        points = {}
        for solver, run in zip(SOLVERS, (default, klu)):
            point = run.points.get(label)
            if point is None:
                point = Point(failure=run.failure or f"signoff sim printed no run {label}")
            points[solver] = point
        for line in compare_points(points["default"], points["klu"], limits):
            line["at"] = label.partition(" ")[2]
            line["default_s"] = seconds_text(default.seconds)
            line["klu_s"] = seconds_text(klu.seconds)
            line["default_ngspice_s"] = seconds_text(points["default"].ngspice_seconds)
            line["klu_ngspice_s"] = seconds_text(points["klu"].ngspice_seconds)
            lines.append(line)
    return lines


# Table

def read_table(path):
    """(call lines, rows) of an earlier table, or nothing where there is none."""
    path = Path(path)
    if not path.is_file():
        return [], []
    text = path.read_text().splitlines()
    calls = [line[len(CALL_PREFIX):] for line in text if line.startswith(CALL_PREFIX)]
    body = [line for line in text if not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != COLUMNS:
        raise StudyError(f"{path} has other columns than this study writes; move it aside or name another --out")
    return calls, list(reader)


def merge_rows(old, new, replaced, corners):
    """The earlier rows less the replaced (config, bench, corner), then the new ones, in a steady order."""
    kept = [row for row in old if (row["config"], row["bench"], row["corner"]) not in replaced]
    order = {name: index for index, name in enumerate(corners)}
    return sorted(kept + new, key=lambda row: (row["config"], row["bench"], order.get(row["corner"], len(order)),
                                               row["corner"], row["at"]))


def write_table(path, calls, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}; one line per configuration, bench, corner, at and figure.\n")
        handle.write("# Each call below replaced the lines of its configurations, benches and corners.\n")
        for call in calls:
            handle.write(f"{CALL_PREFIX}{call}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def verdicts(rows):
    """{(config, bench): (agreeing lines, differing lines, default s, KLU s, default ngspice s, KLU ngspice s)}."""
    found = {}
    counted = set()
    for row in rows:
        key = (row["config"], row["bench"])
        entry = found.setdefault(key, {"agree": [], "differ": [], "times": [0.0, 0.0, 0.0, 0.0]})
        entry["agree" if row["agrees"] == "yes" else "differ"].append(row)

        # Count each run's time once
        run = (row["config"], row["bench"], row["corner"], row["at"])
        if run not in counted:
            counted.add(run)
            for index, column in enumerate(("default_s", "klu_s", "default_ngspice_s", "klu_ngspice_s")):
                entry["times"][index] += float(row[column] or 0)
    return found


def ratio_text(default, klu):
    return f"{default / klu:.2f}" if klu > 0 else "none"


def report(rows, configs):
    """Print the verdict and the wall times of each bench in the table."""
    found = verdicts(rows)
    for (config, bench), entry in found.items():
        default, klu, default_sim, klu_sim = entry["times"]
        total = len(entry["agree"]) + len(entry["differ"])
        if entry["differ"]:
            print(f"verdict {config} {bench}: {len(entry['differ'])} of {total} figures differ", flush=True)
            for row in entry["differ"]:
                print(f"  {row['corner']} {row['at'] or '(corner)'} {row['figure'] or '(run)'}: default {row['default'] or '-'}, "
                      f"KLU {row['klu'] or '-'}, resolution {row['resolution'] or '-'}; {row['reason']}", flush=True)
        else:
            print(f"verdict {config} {bench}: all {total} figures agree", flush=True)
        print(f"  wall time default {default:.1f} s, KLU {klu:.1f} s, default over KLU {ratio_text(default, klu)}; "
              f"ngspice default {default_sim:.1f} s, KLU {klu_sim:.1f} s, default over KLU {ratio_text(default_sim, klu_sim)}",
              flush=True)

    # Name each configuration's benches that the table lacks
    for config in configs:
        benches = [entry.get("name") for entry in merged(config_files(config), "bench")]
        absent = [bench for bench in benches if (config, bench) not in found]
        done = [found[(config, bench)] for bench in benches if bench not in absent]
        if absent:
            print(f"{config}: not in the table yet: {', '.join(absent)}", flush=True)
        elif all(not entry["differ"] for entry in done):
            print(f"{config}: every bench agrees at every corner in the table, so KLU may be set in its [spice] options",
                  flush=True)
        else:
            print(f"{config}: some benches differ, so they keep the default solver", flush=True)


# Command

def call_text(args):
    """The command of this call, as the table's header names it."""
    words = [COMMAND]
    if args.configs != ",".join(DEFAULT_CONFIGS):
        words.append(f"--configs {args.configs}")
    if args.benches:
        words.append(f"--benches {args.benches}")
    if args.corners != ",".join(DEFAULT_CORNERS):
        words.append(f"--corners {args.corners}")
    words += [f"--jobs {args.jobs}", f"--out {args.out}"]
    return " ".join(words)


def plan(configs, benches, corners):
    """(config, bench, corner, at) of every pair of runs, bench by bench."""
    jobs = []
    for config in configs:
        files = config_files(config)
        rows = merged(files, "spec")
        names = [entry.get("name") for entry in merged(files, "bench")]
        for bench in names if benches is None else [name for name in names if name in benches]:
            for corner in corners:
                table = corner_table(files, corner)
                for at in bench_points(rows, bench, table):
                    jobs.append((config, bench, corner, at))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare ngspice's KLU solver with its default solver on every bench.")
    parser.add_argument("--configs", default=",".join(DEFAULT_CONFIGS), help="configurations, with commas between them")
    parser.add_argument("--benches", help="benches to run, with commas between them; default every bench")
    parser.add_argument("--corners", default=",".join(DEFAULT_CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="signoff sim calls at a time, one core each")
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="seconds that one call may take")
    parser.add_argument("--out", default=DEFAULT_OUT, help="table to write or merge into")
    args = parser.parse_args(argv)
    configs = [name.strip() for name in args.configs.split(",") if name.strip()]
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    benches = None if args.benches is None else [name.strip() for name in args.benches.split(",") if name.strip()]

    # Check the tool, the configurations and the benches before the first run
    if shutil.which("signoff") is None:
        raise SystemExit("signoff is not on the PATH")
    try:
        copies = {config: write_copies(config) for config in configs}
        jobs = plan(configs, benches, corners)
        calls, old = read_table(args.out)
    except StudyError as error:
        raise SystemExit(str(error)) from error
    if benches is not None:
        known = {entry.get("name") for config in configs for entry in merged(config_files(config), "bench")}
        if unknown := [name for name in benches if name not in known]:
            raise SystemExit(f"no configuration of {', '.join(configs)} has the bench {', '.join(unknown)}")

    # Run each pair of calls side by side, default first
    def one(job, solver):
        config, bench, corner, at = job
        copy = copies[config][solver]
        slug = "_".join(f"{name}_{value_text(value)}" for name, value in at.items()) or "corner"
        out = WORK / "runs" / copy.stem / bench / corner / re.sub(r"[^\w.+-]", "_", slug)
        run = run_sim(copy, bench, corner, at, out, solver, args.timeout)
        state = run.failure or ", ".join(f"{len(point.figures)} figures" + f" ({point.failure})" * bool(point.failure)
                                         for point in run.points.values())
        print(f"{config} {bench} {corner} {slug} {SOLVER_TITLES[solver]}: {run.seconds:.1f} s, {state}", flush=True)
        return run

    print(f"solver: {len(jobs)} pairs of runs, {args.jobs} calls at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda pair: one(*pair), [(job, solver) for job in jobs for solver in SOLVERS]))

    # Compare
    new = []
    rows_of = {config: merged(config_files(config), "spec") for config in configs}
    for index, (config, bench, corner, at) in enumerate(jobs):
        default, klu = runs[2 * index], runs[2 * index + 1]
        label = " ".join([corner] + [f"{name}={value_text(value)}" for name, value in at.items()])
        for line in compare_runs(default, klu, lambda name: figure_limits(rows_of[config], bench, name), label):
            new.append({"config": config, "bench": bench, "corner": corner} | line)

    # Merge and write the table
    replaced = {(config, bench, corner) for config, bench, corner, _ in jobs}
    rows = merge_rows(old, new, replaced, corners)
    calls = list(dict.fromkeys(calls + [call_text(args)]))
    write_table(args.out, calls, rows)

    # Summarise
    report(rows, configs)
    differ = [row for row in new if row["agrees"] != "yes"]
    print(f"solver: {len(new) - len(differ)} of {len(new)} figures of this call agree; table in {args.out}", flush=True)
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
