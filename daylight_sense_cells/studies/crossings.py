"""Crossing runs of the block benches."""

import argparse
import csv
import itertools
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from daylight_sense_cells import ngspice

# Each bench names the cells its deck instantiates, one row for each figure
# with that figure's limits, its temperatures, figures it reports beside the
# judged ones, the significant digits of those figures (3 unless given) and
# the files that its deck includes by a relative path.
BENCHES = {
    "bias": {"cells": ("dsc_bias",), "rows": {"ib_na": {"min": 0.5, "max": 2.0}},
             "temps": (-40, 27, 100), "extras": ("inj_pct",), "files": ("bias_held.inc", "transient.inc")},
    "startup": {"cells": ("dsc_bias",), "rows": {"t_ms": {"max": 20.0}}, "temps": (-40, 100),
                "files": ("bias_held.inc", "transient.inc")},
    "offset": {"cells": ("dsc_amplifier", "dsc_bias"), "rows": {"vos_mv": {"min": 10.0, "max": 30.0}},
               "temps": (-40, 27, 100), "files": ("bias_held.inc", "transient.inc")},
    "loop": {"cells": ("dsc_frontend",),
             "rows": {"settle_us": {"max": 200.0}, "slew_ms": {"max": 2.0}, "pm_deg": {"min": 45.0}},
             "temps": (-40, 100), "files": ("loop_landings.inc",)},
    "window": {"cells": ("dsc_reference", "dsc_bias", "dsc_sense_array"), "rows": {"ratio": {"min": 2.2}},
               "temps": (-40, 27, 100), "extras": ("vlow_v", "vhigh_v", "vmid_op_v", "idd_na"), "digits": 4,
               "files": ("bias_held.inc", "transient.inc", "stage_code.inc")},
}

DEFAULT_BENCHES = ("bias", "startup")
DEFAULT_OUT = "doc/bias_crossings.csv"
DEFAULT_NETLIST = "build/xschem/dsc_bias.spice"
COMMAND = "python3 -m daylight_sense_cells.studies.crossings"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
SUPPLIES = (2.0, 3.3)

# The crossings that the sign-off corners already cover, left out here
SIGNED = {("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs")}

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class CrossingError(Exception):
    """A row that cannot be judged as asked."""


def crossings():
    """(process, passives) pairs outside the sign-off corners."""
    return [pair for pair in itertools.product(PROCESSES, PASSIVES) if pair not in SIGNED]


def deck_text(bench, process, passives, temp, vdd, *netlists):
    """The bench deck with the kit's corner libraries and the netlists, as the sign-off runs it."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = [
        f"* {bench} at {process}, res and cap {passives}, {vdd} V, {temp} C",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    header += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    body = Path("benches", f"{bench}.sp").read_text().splitlines()
    return "\n".join(header + body[1:]) + "\n"


def parse_figures(text):
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def judge(bench, value, figure=None):
    """pass or fail of one figure against its row; figure may be left out on a bench with one row."""
    rows = BENCHES[bench]["rows"]
    if figure is None:
        if len(rows) != 1:
            raise CrossingError(f"the {bench} bench has {len(rows)} figures; name one")
        figure = next(iter(rows))
    row = rows[figure]
    if value is None:
        return "fail"
    if "min" in row and value < row["min"]:
        return "fail"
    if "max" in row and value > row["max"]:
        return "fail"
    return "pass"


def read_run(bench, log, failure=None):
    """{figure: value or None} of one run, and the reason when the run gave no figures.

    The figures are read together, so a failed run, a missing figure, a
    figure printed twice or a garbled figure line leaves every figure of
    the run without a value.
    """
    names = list(BENCHES[bench]["rows"])
    if failure is not None:
        return dict.fromkeys(names), failure
    try:
        found = ngspice.figures(log, names)
    except ngspice.FigureError as error:
        return dict.fromkeys(names), str(error)
    return {name: found[name] for name in names}, None


def failure_reason(done):
    """A short reason why an ngspice run failed, or None for a clean run.

    An operating point that true gmin stepping reached after dynamic
    stepping gave up counts as reached, as the sign-off counts it.
    """
    errors = ngspice.unresolved(done)
    if done.returncode == 0 and not errors:
        return None
    lines = list(dict.fromkeys(errors))[:3]
    if done.returncode != 0:
        lines.insert(0, f"ngspice exited with {done.returncode}")
    return "; ".join(lines)


def result_rows(bench, process, passives, temp, vdd, log, failure=None):
    """One result row for each figure of a run.

    A run without figures gives each row its reason and, under printed,
    what the run printed for that figure all the same. The verdict of such
    a row is fail whatever was printed.
    """
    values, reason = read_run(bench, log, failure)
    extras = parse_figures(log)
    digits = BENCHES[bench].get("digits", 3)
    rows = []
    for name, value in values.items():
        row = {"bench": bench, "process": process, "passives": passives, "temp": temp, "vdd": vdd,
               "figure": name, "value": "" if value is None else f"{value:.5g}"}
        for extra in BENCHES[bench].get("extras", ()):
            row[extra] = f"{extras[extra]:.{digits}g}" if extra in extras else ""
        row["verdict"] = judge(bench, value, name)
        if reason:
            row["reason"] = reason
            row["printed"] = f"{extras[name]:.5g}" if name in extras else ""
        rows.append(row)
    return rows


def run_one(bench, process, passives, temp, vdd, netlists, work):
    """Run one deck in its own folder; return its result rows."""
    folder = Path(work) / f"{bench}_{process}_{passives}_{temp}_{vdd}".replace("-", "m")

    # Copy the files that the deck includes by a relative path
    folder.mkdir(parents=True, exist_ok=True)
    for name in BENCHES[bench].get("files", ()):
        shutil.copy(Path("benches", name), folder / name)

    done = ngspice.run(deck_text(bench, process, passives, temp, vdd, *netlists), folder)
    rows = result_rows(bench, process, passives, temp, vdd, done.log, failure_reason(done))

    # Report the run
    figures = ", ".join(f"{row['figure']} = {row['value'] or 'no value'} {row['verdict']}" for row in rows)
    reason = f" ({rows[0]['reason']})" if "reason" in rows[0] else ""
    print(f"{bench} {process} {passives} {temp} C {vdd} V: {figures}{reason}", flush=True)
    return rows


def netlist_paths(bench, netlist, schematics):
    """The netlists of a bench's cells, dsc_bias from netlist and the others from the schematics folder."""
    return [Path(netlist) if cell == "dsc_bias" else Path(schematics) / f"{cell}.spice"
            for cell in BENCHES[bench]["cells"]]


def header_line(benches, out):
    """The table's first line, naming its command and the netlists it read."""
    command = [COMMAND]
    if tuple(benches) != DEFAULT_BENCHES:
        command.append("--benches " + ",".join(benches))
    if out != DEFAULT_OUT:
        command.append(f"--out {out}")
    cells = sorted({cell for bench in benches for cell in BENCHES[bench]["cells"]})
    if len(cells) == 1:
        names = f"netlist of {cells[0]}"
    else:
        names = f"netlists of {', '.join(cells[:-1])} and {cells[-1]}"
    return f"# Generated by {' '.join(command)} on the schematic {names}\n"


def columns(results):
    """The table's columns, the union of the rows' columns with verdict, reason and printed last.

    A table whose runs all gave figures has no reason and no printed column.
    """
    fields = []
    for row in results:
        fields += [field for field in row if field not in fields]
    tail = [field for field in ("verdict", "reason", "printed") if field in fields]
    return [field for field in fields if field not in tail] + tail


def bench_names(text):
    """The bench names of a --benches list, each known and each once."""
    names = tuple(name.strip() for name in text.split(","))
    unknown = [name for name in names if name not in BENCHES]
    if unknown:
        raise SystemExit(f"unknown bench {', '.join(unknown)}; the benches are {', '.join(BENCHES)}")
    if len(set(names)) != len(names):
        raise SystemExit(f"a bench is named twice in {text}")
    return names


def job_list(benches):
    """(bench, process, passives, temp, vdd) of every run, bench by bench."""
    return [(bench, process, passives, temp, vdd)
            for bench in benches
            for process, passives in crossings()
            for temp in BENCHES[bench]["temps"] for vdd in SUPPLIES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run block benches at the crossings outside the sign-off.")
    parser.add_argument("--benches", default=",".join(DEFAULT_BENCHES),
                        help=f"benches to run, out of {', '.join(BENCHES)}")
    parser.add_argument("--netlist", default=DEFAULT_NETLIST, help="schematic netlist of dsc_bias")
    parser.add_argument("--schematics", default="build/xschem", help="folder of the other cells' netlists")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--out", help=f"table to write, {DEFAULT_OUT} for the default benches")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    benches = bench_names(args.benches)

    # Name the table
    if args.out is None:
        if benches != DEFAULT_BENCHES:
            raise SystemExit(f"name the table with --out when running {args.benches}")
        args.out = DEFAULT_OUT

    # Check the netlists, decks and tools before the first run
    netlists = {bench: netlist_paths(bench, args.netlist, args.schematics) for bench in benches}
    for path in sorted({path for paths in netlists.values() for path in paths}):
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make schematics first")
    for bench in benches:
        for name in (f"{bench}.sp",) + BENCHES[bench].get("files", ()):
            if not Path("benches", name).is_file():
                raise SystemExit(f"missing benches/{name}: run from the project's root")
    try:
        ngspice.start_up_file()
    except ngspice.NgspiceError as error:
        raise SystemExit(str(error)) from error

    # Run
    jobs = job_list(benches)
    print(f"crossings: {len(jobs)} runs of {', '.join(benches)} with {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda job: run_one(*job, netlists[job[0]], args.work), jobs))
    results = [row for rows in runs for row in rows]

    # Write the table
    with open(args.out, "w", newline="") as handle:
        handle.write(header_line(benches, args.out))
        writer = csv.DictWriter(handle, fieldnames=columns(results), restval="")
        writer.writeheader()
        writer.writerows(results)

    # Summarise
    failed = [row for row in results if row["verdict"] != "pass"]
    for row in failed:
        reason = f" ({row['reason']})" if row.get("reason") else ""
        print(f"FAIL {row['bench']} {row['process']} {row['passives']} {row['temp']} C {row['vdd']} V: "
              f"{row['figure']} = {row['value'] or 'no value'}{reason}")
    print(f"crossings: {len(results) - len(failed)} of {len(results)} rows pass; table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
