"""Guard-ring closure check."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from daylight_sense_cells.tech import LAYERS, RING_KIND_DATATYPE, RING_MARKER

# Phrase that every open-ring failure carries, as the fault entry expects
OPEN = "guard ring open"

# Grow of each cut before the contact row must merge into a loop. The row
# cuts sit Cnt.b = 0.18 um apart at a pitch of Cnt.a + Cnt.b = 0.34 um. At
# a corner, guard.draw_ring centres the side column on its own, which leaves
# up to 0.18 + 0.17 = 0.35 um between the last row cut and the first column
# cut. One missing cut leaves 0.18 + 0.34 = 0.52 um. A grow of 0.20 um per
# side closes every gap up to 0.40 um and keeps 0.52 um open; half of 0.35 um
# would close the worst corner only by edges touching exactly.
CONTACT_GROW = 0.20

KIND_OF_DATATYPE = {datatype: kind for kind, datatype in RING_KIND_DATATYPE.items()}


@dataclass
class Verdict:
    """Outcome for one ring, or for a whole file when ring is None."""

    path: str
    passed: bool
    reason: str = ""
    cell: str = ""
    ring: str = None
    place: tuple = None

    def subject(self):
        """What the verdict judges inside the cell, or an empty string for the whole file."""
        return f"{self.ring} ring" if self.ring else ""

    def line(self):
        status = "PASS" if self.passed else "FAIL"
        words = [status, self.path]
        if self.cell:
            words.append(self.cell)
        if self.subject():
            words.append(self.subject())
        if self.place:
            x1, y1, x2, y2 = self.place
            words.append(f"at ({x1:.3f}, {y1:.3f})..({x2:.3f}, {y2:.3f}) um")
        text = " ".join(words)
        return f"{text}: {self.reason}" if self.reason else text


class Flat:
    """The top cell of a layout, flattened, by layer."""

    def __init__(self, layout):
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"the layout has {len(tops)} top cells, not one")
        self.layout = layout
        self.top = tops[0]
        self.regions = {}

    def shapes(self, number, datatype):
        """The shapes of one layer as drawn, each a shape of its own."""
        index = self.layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        region.merged_semantics = False
        return region

    def region(self, number, datatype):
        """Merged shapes of one layer; shapes that only touch at a corner stay apart."""
        if (number, datatype) not in self.regions:
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            region.min_coherence = True
            self.regions[number, datatype] = region.merged()
        return self.regions[number, datatype]

    def microns(self, box):
        dbu = self.layout.dbu
        return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)

    def place(self, box):
        x1, y1, x2, y2 = self.microns(box)
        return f"({x1:.3f}, {y1:.3f})..({x2:.3f}, {y2:.3f}) um"


def marker_datatypes(flat):
    """Datatypes on the marker layer that hold shapes in the flattened top cell."""
    found = []
    for index in flat.layout.layer_indexes():
        info = flat.layout.get_info(index)
        if info.layer == RING_MARKER[0] and not flat.region(info.layer, info.datatype).is_empty():
            found.append(info.datatype)
    return sorted(found)


def hole_of(polygon):
    """The single hole of a polygon as a Region."""
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def hull_of(polygon):
    """A polygon with its holes filled, as a Region."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def loop_fault(flat, region, marker, what):
    """Why a layer's shapes in the marker band make no closed loop round its opening; None if they do."""
    band = db.Region(marker)
    opening = hole_of(marker)
    inside = region & band
    inside.min_coherence = True
    pieces = list(inside.merged().each())
    if not pieces:
        return f"{OPEN}, no {what} in the band"
    holes = sum(piece.holes() for piece in pieces)
    if len(pieces) == 1 and holes == 1 and (opening - hole_of(pieces[0])).is_empty():
        return None

    # Locate a gap that runs from the opening to the outside. Both sides are
    # widened by one unit so that a gap that only abuts them still overlaps.
    near_opening = opening.sized(1)
    near_outside = db.Region(marker.bbox().enlarged(2, 2)) - hull_of(marker).sized(-1)
    for gap in (band - inside).each():
        gap = db.Region(gap)
        if gap.overlapping(near_opening).count() and gap.overlapping(near_outside).count():
            return f"{OPEN}, {what} has a gap at {flat.place(gap.bbox())}"
    return f"{OPEN}, {what} in the band forms {len(pieces)} pieces and {holes} holes, not one closed loop"


def check_ring(flat, marker, gates):
    """Reasons a ring fails, in order of the checks; empty if it passes."""
    if marker.holes() != 1:
        return [f"marker has {marker.holes()} holes, not a band with one"]
    band = db.Region(marker)
    opening = hole_of(marker)
    reasons = []

    # Check diffusion and metal loops
    for name in ("Activ", "Metal1"):
        fault = loop_fault(flat, flat.region(*LAYERS[name]), marker, name)
        if fault:
            reasons.append(fault)

    # Grow the cuts and check their loop
    grow = round(CONTACT_GROW / flat.layout.dbu)
    cuts = (flat.region(*LAYERS["Cont"]) & band).sized(grow)
    fault = loop_fault(flat, cuts, marker, f"contact row grown by {CONTACT_GROW} um")
    if fault:
        reasons.append(fault)

    # Check the guarded devices
    if gates.inside(opening).is_empty():
        reasons.append("ring guards no device, no GatPoly over Activ lies in its opening")
    crossing = gates.overlapping(band)
    if not crossing.is_empty():
        reasons.append(f"a device crosses the ring at {flat.place(crossing.bbox())}")
    return reasons


def check_layout(layout, path="layout"):
    """Verdicts for every ring of a layout's top cell, plus file-level failures."""
    flat = Flat(layout)
    cell = flat.top.name
    datatypes = marker_datatypes(flat)
    if not datatypes:
        return [Verdict(path, False, f"no ring marker on layer {RING_MARKER[0]}", cell)]

    verdicts = []
    gates = flat.region(*LAYERS["GatPoly"]) & flat.region(*LAYERS["Activ"])
    openings = db.Region()
    for datatype in datatypes:
        kind = KIND_OF_DATATYPE.get(datatype)
        if kind is None:
            verdicts.append(Verdict(path, False, f"marker on {RING_MARKER[0]}/{datatype} is of no known ring kind", cell))
            continue
        for marker in flat.region(RING_MARKER[0], datatype).each():
            place = flat.microns(marker.bbox())
            reasons = check_ring(flat, marker, gates)
            verdicts.append(Verdict(path, not reasons, "; ".join(reasons), cell, kind, place))
            if marker.holes() == 1:
                openings += hole_of(marker)

    # Find devices outside every ring
    outside = gates.not_interacting(openings)
    if not outside.is_empty():
        verdicts.append(Verdict(path, False, f"{outside.count()} devices lie outside every guard ring, "
                                f"within {flat.place(outside.bbox())}", cell))
    return verdicts


def read(path):
    """A layout read from a file; raises on a missing or unreadable file."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no such file {path}")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def check_file(path, need_ring=True):
    """Verdicts of one file. A file that can't be read or checked gives one failing verdict.

    With need_ring unset, a readable file without a marker gives no verdict.
    """
    try:
        layout = read(path)
        if not need_ring and not marker_datatypes(Flat(layout)):
            return []
        return check_layout(layout, str(path))
    except Exception as error:
        return [Verdict(str(path), False, f"can't check the file, {type(error).__name__}: {error}")]


def check_paths(paths):
    """Verdicts of files and folders as the command takes them."""
    verdicts = []
    for path in map(Path, paths):
        if path.is_dir():
            found = []
            for gds in sorted(path.glob("*.gds")):
                found += check_file(gds, need_ring=False)
            if not found:
                found = [Verdict(str(path), False, "no GDS file in the folder holds a ring marker")]
            verdicts += found
        else:
            verdicts += check_file(path)
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="+", help="GDS files, or folders of GDS files")
    args = parser.parse_args(argv)

    try:
        verdicts = check_paths(args.paths)
    except Exception as error:
        print(f"FAIL ring closure check crashed, {type(error).__name__}: {error}")
        return 1
    for verdict in verdicts:
        print(verdict.line())

    # Summarise
    rings = [v for v in verdicts if v.ring]
    failed = [v for v in verdicts if not v.passed]
    status = "FAIL" if failed or not rings else "PASS"
    print(f"ring closure {status}: {len(rings)} rings, {len(rings) - sum(not v.passed for v in rings)} passed, "
          f"{len(failed)} failures")
    return 1 if status == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
