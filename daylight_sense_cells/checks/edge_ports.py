"""Port reach check."""

import argparse
import sys

import klayout.db as db

from daylight_sense_cells.checks.current_path import PathError, flat_region, read_top
from daylight_sense_cells.tech import LAYERS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
DIRECTIONS = ("left", "right", "bottom", "top")


def port_labels(layout, cell):
    """Every port label of the top cell as (name, metal, point)."""
    labels = []
    for metal in METALS:
        key = f"{metal}.text"
        if key not in LAYERS:
            continue
        index = layout.find_layer(*LAYERS[key])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, metal, shape.text.trans.disp))
    return labels


def corridor(box, edge, direction):
    """The box swept from a pin shape straight out to one edge of the cell."""
    if direction == "left":
        return db.Box(edge.left, box.bottom, box.left, box.top)
    if direction == "right":
        return db.Box(box.right, box.bottom, edge.right, box.top)
    if direction == "bottom":
        return db.Box(box.left, edge.bottom, box.right, box.bottom)
    return db.Box(box.left, box.top, box.right, edge.top)


def reach(layout, cell, name, metal, point):
    """The directions in which a port's pin shape sees the cell's edge on its own metal."""
    pins = flat_region(layout, cell, f"{metal}.pin")
    probe = db.Region(db.Box(point, point).enlarged(1, 1))
    pin = pins.interacting(probe)
    if pin.is_empty():
        raise PathError(f"{cell.name}: port {name} has no pin shape on {metal}")
    metal_region = flat_region(layout, cell, metal).merged()
    own = metal_region.interacting(probe)
    if own.is_empty():
        raise PathError(f"{cell.name}: port {name} lies on no {metal}")
    others = metal_region - own
    box = pin.bbox()
    edge = cell.bbox()
    open_sides = []
    for direction in DIRECTIONS:
        lane = db.Region(corridor(box, edge, direction))
        if (others & lane).is_empty():
            open_sides.append(direction)
    return open_sides


def check_layout(path):
    """(cell name, {port: open directions}); raises PathError where it cannot judge."""
    layout, cell = read_top(path)
    labels = port_labels(layout, cell)
    if not labels:
        raise PathError(f"{path}: no port label on metal")
    return cell.name, {name: reach(layout, cell, name, metal, point) for name, metal, point in labels}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Port reach check")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.layouts:
        try:
            name, sides = check_layout(path)
        except PathError as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        for port, open_sides in sides.items():
            if open_sides:
                print(f"PASS {name} {port} reaches the {', '.join(open_sides)} edge")
            else:
                print(f"FAIL {name} {port} is walled in on its own metal")
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
