"""Ratioed pair."""

from daylight_sense_cells.primitives import mos, names
from daylight_sense_cells.primitives.draw import Canvas
from daylight_sense_cells.primitives.row import DUMMY, Finger, draw_row
from daylight_sense_cells.tech import MOS_LIMITS, snap

PORTS = ("DA", "DB", "G", "SA", "SB", "B")


def cell_name(kind, w, l, units_a, units_b, dummies=1):
    return names.encode("pair", kind=kind, w=w, l=l, units_a=units_a, units_b=units_b, dummies=dummies)


def parse(name):
    return names.parameters_of(name, "pair")


def centroid_order(units_a, units_b):
    """Order a units of A and b units of B in one row around a common centre.

    Each half of the row holds half of each device's units, A spread evenly
    among B, and the right half mirrors the left. An odd unit goes to the
    centre. Where both counts are odd no mirror order exists, and the
    centroids then lie half a unit pitch apart.
    """
    if units_a < 1 or units_b < 1:
        raise ValueError("a pair needs at least one unit of each device")
    half_a, half_b = units_a // 2, units_b // 2
    left = ["B"] * (half_a + half_b)
    for index in range(half_a):
        left[int((index + 0.5) * len(left) / half_a)] = "A"
    middle = ["A"] * (units_a % 2) + ["B"] * (units_b % 2)
    return left + middle + left[::-1]


def centroid_offset(order):
    """Distance between the centroids of A and B, in unit positions."""
    positions = {name: [index for index, unit in enumerate(order) if unit == name] for name in "AB"}
    return abs(sum(positions["A"]) / len(positions["A"]) - sum(positions["B"]) / len(positions["B"]))


def draw(layout, kind, w, l, units_a, units_b, dummies=1):
    """Draw the pair as a new cell of the layout; return the cell."""
    canvas = Canvas(layout, cell_name(kind, w, l, units_a, units_b, dummies))
    nets = {"A": Finger("A", "SA", "DA", "G"), "B": Finger("B", "SB", "DB", "G")}
    dummy = Finger(DUMMY, "B", "B", "B")
    fingers = [dummy] * dummies + [nets[unit] for unit in centroid_order(units_a, units_b)] + [dummy] * dummies
    row = draw_row(canvas, kind, w, l, fingers, ["SA", "SB"], ["DA", "DB"], share=False, dummy_net="B")
    for net in ("SA", "SB", "DA", "DB"):
        canvas.port(net, "Metal2", *row.tracks[net])
    canvas.port("G", "Metal1", *row.gate_straps["G"])
    mos.ring_with_dummies(canvas, kind, row)
    return canvas.cell


def netlist_devices(kind, w, l, units_a, units_b, dummies=1):
    """One instance per unit; the dummies are shorted to the bulk and left out."""
    model = MOS_LIMITS[kind]["model"]
    devices = []
    for name, count in (("A", units_a), ("B", units_b)):
        for index in range(count):
            devices.append({"name": f"{name}{index + 1}", "d": f"D{name}", "g": "G", "s": f"S{name}", "b": "B",
                            "model": model, "w": snap(w), "l": l, "ng": 1})
    return devices
