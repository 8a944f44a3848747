"""Crossing runs of the bias benches, outside CI.

The sign-off corners hold the MOS and passive corners together at set
supplies and temperatures. This command runs the bias and startup benches
once at the crossings the sign-off leaves out: the skewed MOS corners sf and
fs, and each MOS corner against each rhigh corner, at both supplies and at
-40, 27 and 100 C. It judges each figure against the sign-off row of its
bench and writes the table that the sizing report shows.

    python3 -m daylight_sense_cells.crossings --out doc/bias_crossings.csv

Every deck runs in its own folder under build/crossings with one ngspice
thread. A run whose figure is missing or unreadable counts as a failure.
"""

import argparse
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROWS = {
    "bias": {"figure": "ib_na", "min": 0.5, "max": 2.0, "temps": (-40, 27, 100)},
    "startup": {"figure": "t_ms", "max": 20.0, "temps": (-40, 100)},
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
SUPPLIES = (2.0, 3.3)

# The crossings that the sign-off corners already cover, left out here
SIGNED = {("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs")}

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class CrossingError(Exception):
    """A run that gave no readable figure."""


def crossings():
    """(process, passives) pairs outside the sign-off corners."""
    return [pair for pair in itertools.product(PROCESSES, PASSIVES) if pair not in SIGNED]


def deck_text(bench, process, passives, temp, vdd, netlist):
    """The bench deck with the kit's corner libraries, as the sign-off runs it."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = [
        f"* {bench} at {process}, res and cap {passives}, {vdd} V, {temp} C",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {Path(netlist).resolve()}",
    ]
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


def judge(bench, value):
    """pass or fail of one figure against its bench's sign-off row."""
    row = ROWS[bench]
    if value is None:
        return "fail"
    if "min" in row and value < row["min"]:
        return "fail"
    if "max" in row and value > row["max"]:
        return "fail"
    return "pass"


def run_one(bench, process, passives, temp, vdd, netlist, work):
    """Run one deck; return its result row."""
    folder = Path(work) / f"{bench}_{process}_{passives}_{temp}_{vdd}".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    (folder / "run.sp").write_text(deck_text(bench, process, passives, temp, vdd, netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = parse_figures(done.stdout)
    name = ROWS[bench]["figure"]
    value = figures.get(name) if done.returncode == 0 else None
    return {"bench": bench, "process": process, "passives": passives, "temp": temp, "vdd": vdd,
            "figure": name, "value": "" if value is None else f"{value:.5g}",
            "inj_pct": f"{figures['inj_pct']:.3g}" if "inj_pct" in figures else "",
            "verdict": judge(bench, value)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bias benches at the crossings outside the sign-off.")
    parser.add_argument("--netlist", default="build/xschem/dsc_bias.spice")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--out", default="doc/bias_crossings.csv")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        raise SystemExit(f"missing {args.netlist}: run make schematics first")
    if shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ:
        raise SystemExit("ngspice and PDK_ROOT are needed")
    jobs = [(bench, process, passives, temp, vdd)
            for bench, row in ROWS.items()
            for process, passives in crossings()
            for temp in row["temps"] for vdd in SUPPLIES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.netlist, args.work), jobs))
    with open(args.out, "w", newline="") as handle:
        handle.write("# Generated by python3 -m daylight_sense_cells.crossings on the schematic netlist of dsc_bias\n")
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)
    failed = [row for row in results if row["verdict"] != "pass"]
    for row in failed:
        print(f"FAIL {row['bench']} {row['process']} {row['passives']} {row['temp']} C {row['vdd']} V: "
              f"{row['figure']} = {row['value'] or 'no value'}")
    print(f"crossings: {len(results) - len(failed)} of {len(results)} runs pass; table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
