"""N-well tie contact count check."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from daylight_sense_cells.checks import ring_closure
from daylight_sense_cells.tech import LAYERS

# Most single contact cuts on the ties of one n-well. Magic's resistance
# extraction holds a well, its ties and every PMOS bulk in it as one node,
# and the time it takes to simplify the contact resistors on that node grows
# with about the 2.6th power of the cut count.
LIMIT = 4000


@dataclass
class Verdict(ring_closure.Verdict):
    """Outcome for one n-well, or for a whole file when count is None."""

    count: int = None

    def subject(self):
        return "n-well" if self.place else ""


def count_wells(layout):
    """The top cell's name, and the place in microns and tie cut count of each of its n-wells, sorted by place.

    A cut counts once when it shares any area with the N+ Activ of the well,
    however much of it lies there. A cut that only touches a tie's edge does
    not count.
    """
    flat = ring_closure.Flat(layout)
    wells = flat.region(*LAYERS["NWell"])
    ties = flat.region(*LAYERS["Activ"]) - flat.region(*LAYERS["pSD"])

    # Keep the cuts as drawn. A region's merged semantics would join abutting
    # cuts into one shape before the selection and count them once.
    cuts = flat.shapes(*LAYERS["Cont"])
    counts = []
    for well in wells.each():
        on_ties = cuts.overlapping(ties & db.Region(well))
        counts.append((flat.microns(well.bbox()), on_ties.count()))
    return flat.top.name, sorted(counts)


def check_layout(layout, path="layout"):
    """Verdicts for every n-well of a layout's top cell."""
    cell, counts = count_wells(layout)
    if not counts:
        return [Verdict(path, True, "has no n-well", cell)]
    verdicts = []
    for place, count in counts:
        passed = count <= LIMIT
        if passed:
            reason = f"{count} of at most {LIMIT} single cuts on its ties"
        else:
            reason = f"{count} single cuts on its ties, above the limit of {LIMIT}"
        verdicts.append(Verdict(path, passed, reason, cell, place=place, count=count))
    return verdicts


def check_file(path):
    """Verdicts of one file. A file that can't be read or checked gives one failing verdict."""
    try:
        return check_layout(ring_closure.read(path), str(path))
    except Exception as error:
        return [Verdict(str(path), False, f"can't check the file, {type(error).__name__}: {error}")]


def files_of(paths):
    """The GDS files that the command judges, with a failing verdict for each folder that holds none."""
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                yield path, Verdict(str(path), False, "the folder holds no GDS file")
            for gds in found:
                yield gds, None
        else:
            yield path, None


def check_paths(paths, progress=None):
    """Verdicts of files and folders as the command takes them; progress gets each verdict as it is made."""
    verdicts = []
    for path, failure in files_of(paths):
        found = [failure] if failure else check_file(path)
        for verdict in found:
            if progress:
                progress(verdict)
        verdicts += found
    return verdicts


def summary(verdicts):
    """The last line of a run and whether the run passed."""
    wells = [v for v in verdicts if v.count is not None]
    failed = [v for v in verdicts if not v.passed]
    passed = bool(verdicts) and not failed
    status = "PASS" if passed else "FAIL"
    text = f"well ties {status}: {len(wells)} n-wells, {len(failed)} failures"
    if wells:
        largest = max(wells, key=lambda v: v.count)
        text += f", largest count {largest.count} in {largest.cell}, limit {LIMIT}"
    return text, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="+", help="GDS files, or folders of GDS files")
    args = parser.parse_args(argv)

    try:
        verdicts = check_paths(args.paths, progress=lambda verdict: print(verdict.line(), flush=True))
    except Exception as error:
        print(f"FAIL well tie check crashed, {type(error).__name__}: {error}")
        return 1

    # Summarise
    text, passed = summary(verdicts)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
