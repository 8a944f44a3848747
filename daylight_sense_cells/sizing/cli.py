"""Command line of the sizing package."""

import argparse
import sys
import time
from pathlib import Path

from daylight_sense_cells.sizing import corners, devices, landings, passives, report

USAGE = """Sizing of the peak current sensor.

    python3 -m daylight_sense_cells.sizing --bench-params CELL ... > benches/NAME_targets.inc
    python3 -m daylight_sense_cells.sizing --characterise daylight_sense_cells/data
    python3 -m daylight_sense_cells.sizing --report doc/sizing.rst
    python3 -m daylight_sense_cells.sizing --loop-landings benches/loop_landings.inc
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--bench-params", nargs="+", metavar="CELL",
                      help="write .param lines with the sizing target of each cell")
    mode.add_argument("--characterise", metavar="FOLDER",
                      help="run ngspice on the sense unit and the reference diodes and write their tables")
    mode.add_argument("--report", metavar="FILE", help="write the sizing report")
    mode.add_argument("--loop-landings", metavar="FILE", help="write the loop bench's landing codes")
    args = parser.parse_args(argv)

    # Write bench targets
    if args.bench_params:
        sys.stdout.write(passives.bench_params(args.bench_params))
        return 0

    # Characterise the devices
    if args.characterise:
        start = time.monotonic()
        written = devices.characterise(corners.read_corners(), Path(args.characterise))
        print(f"wrote {', '.join(str(path) for path in written)} in {time.monotonic() - start:.1f} s")
        return 0

    # Write the loop bench's landings
    if args.loop_landings:
        path = Path(args.loop_landings)
        path.write_text(landings.control_block(landings.landings(supplies=corners.SUPPLIES)))
        print(f"wrote {path}")
        return 0

    # Write the report
    start = time.monotonic()
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report.render(report.gather()))
    print(f"wrote {path} in {time.monotonic() - start:.1f} s")
    return 0
