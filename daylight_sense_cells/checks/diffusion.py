"""Mirror finger diffusion check."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.primitives import mirror
from daylight_sense_cells.tech import LAYERS

# Phrase that every unequal finger carries
UNEQUAL = "diffusion differs"


class DiffusionError(Exception):
    """A layout that cannot be measured."""


@dataclass(frozen=True)
class Side:
    """One finger's gate span and its diffusion on each side, in microns."""

    x1: float
    x2: float
    left: float
    right: float

    @property
    def equal(self):
        return round(self.left, 4) == round(self.right, 4)


def read_layout(gds, cell):
    """The layout of a GDS file and its top cell of the given name."""
    path = Path(gds)
    if not path.is_file():
        raise DiffusionError(f"missing layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise DiffusionError(f"cannot read {gds}: {problem}") from problem
    top = layout.cell(cell)
    if top is None:
        raise DiffusionError(f"{gds} holds no cell {cell}")
    return layout, top


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return region.merged()


def measure(layout, top):
    """Side of every finger of a cell, from left to right along the row."""
    dbu = layout.dbu
    activ = flat_region(layout, top, "Activ")
    gates = flat_region(layout, top, "GatPoly") & activ
    if gates.is_empty():
        raise DiffusionError(f"{top.name} has no GatPoly over Activ")

    # Pair each gate with its island
    spans = []
    for gate in gates.each():
        islands = list(activ.interacting(db.Region(gate)).each())
        if len(islands) != 1 or not islands[0].is_box():
            raise DiffusionError(f"the finger at x = {gate.bbox().left * dbu:.3f} um is not on one rectangular island")
        island, box = islands[0].bbox(), gate.bbox()
        if not gate.is_box() or box.bottom != island.bottom or box.top != island.top:
            raise DiffusionError(f"the finger at x = {box.left * dbu:.3f} um does not cross its island")
        spans.append((box.left, box.right, island))

    # Measure each side up to the next gate or the island's edge
    sides = []
    for x1, x2, island in sorted(spans, key=lambda span: span[:2]):
        neighbours = [(left, right) for left, right, other in spans if other == island]
        left_limit = max([right for _, right in neighbours if right <= x1] + [island.left])
        right_limit = min([left for left, _ in neighbours if left >= x2] + [island.right])
        sides.append(Side(x1 * dbu, x2 * dbu, (x1 - left_limit) * dbu, (right_limit - x2) * dbu))
    return sides


def active_sides(cell, sides):
    """The sides of a mirror's active fingers, without the dummies at both ends."""
    parameters = mirror.parse(cell)
    if parameters is None:
        raise DiffusionError(f"{cell} is not a mirror")
    dummies = parameters["dummies"]
    active = mirror.FINGERS_PER_UNIT * (parameters["units_ref"] + parameters["units_out"])
    if len(sides) != active + 2 * dummies:
        raise DiffusionError(f"{cell} has {len(sides)} fingers, its name {active} active and {2 * dummies} dummies")
    return sides[dummies:len(sides) - dummies]


def check_cell(cell, gds):
    """(passed, message) for one mirror's layout."""
    try:
        layout, top = read_layout(gds, cell)
        sides = active_sides(cell, measure(layout, top))
    except DiffusionError as problem:
        return False, str(problem)
    unequal = [side for side in sides if not side.equal]
    if unequal:
        first = unequal[0]
        return False, (f"{UNEQUAL} on {len(unequal)} of {len(sides)} active fingers, first at x = {first.x1:.3f} um: "
                       f"{first.left:.3f} um left, {first.right:.3f} um right")
    widths = sorted({round(value, 3) for side in sides for value in (side.left, side.right)})
    return True, f"{len(sides)} active fingers, diffusion {', '.join(f'{width:.3f}' for width in widths)} um on both sides"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the diffusion on both sides of every active mirror finger.")
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    args = parser.parse_args(argv)
    cells = [cell for cell in listed_cells(args.config) if mirror.parse(cell)]
    if not cells:
        print(f"FAIL {args.config} lists no mirror")
        return 1
    failed = 0
    for cell in cells:
        passed, message = check_cell(cell, args.gds.format(cell=cell))
        print(f"{'PASS' if passed else 'FAIL'} {cell}: {message}")
        failed += not passed
    print(f"{len(cells) - failed} of {len(cells)} mirrors have equal diffusion on both sides of every active finger")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
