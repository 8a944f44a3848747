"""MIM capacitor array."""

import math

from daylight_sense_cells.primitives import names
from daylight_sense_cells.primitives.draw import Canvas, grown
from daylight_sense_cells.tech import rule, snap, snap_down

PORTS = ("PLUS", "MINUS", "VSS")

# Shield past the bottom plate on every side
SHIELD_MARGIN = 1.0

# Widest shield strip, well under Slt.c
SHIELD_STRIP_MOST = 25.0

# Space between Vmim cuts, as the kit's cmim PCell draws them. No rule of
# the deck names a Vmim space, and TV1.b (0.42 um) is for TopVia1 only.
VMIM_SPACE = 0.84


def cell_name(w, l, rows, columns):
    return names.encode("cmim", w=w, l=l, rows=rows, columns=columns)


def parse(name):
    return names.parameters_of(name, "cmim")


def check_unit(w, l, rows, columns):
    """Raise ValueError for a unit or an array the rules or the model refuse."""
    if rows < 1 or columns < 1:
        raise ValueError("a capacitor array needs at least one row and one column")
    if min(w, l) < rule("MIM.a"):
        raise ValueError(f"a unit of {w} x {l} um is narrower than MIM.a ({rule('MIM.a')} um)")
    if not rule("MIM.f") <= w * l <= rule("MIM.g"):
        raise ValueError(f"a unit of {w * l:g} um2 lies outside MIM.f and MIM.g")


def cut_positions(length):
    """Lower edges of the Vmim cuts along one side of a unit, centred, MIM.d from its edges at least."""
    size, space, enclosure = rule("TV1.a"), VMIM_SPACE, rule("MIM.d")
    count = max(1, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-6))
    span = count * size + (count - 1) * space
    start = snap((length - span) / 2)
    return [snap(start + index * (size + space)) for index in range(count)]


def shield_strips(x1, x2):
    """(left, right) of each shield strip between x1 and x2, of equal width on the grid but the last."""
    gap = rule("M4.f")
    count = max(1, math.ceil((x2 - x1 + gap) / (SHIELD_STRIP_MOST + gap) - 1e-9))
    width = snap_down((x2 - x1 - (count - 1) * gap) / count)
    strips = []
    for index in range(count):
        left = snap(x1 + index * (width + gap))
        strips.append((left, x2 if index == count - 1 else snap(left + width)))
    return strips


def draw(layout, w, l, rows, columns):
    """Draw the array as a new cell of the layout; return the cell."""
    check_unit(w, l, rows, columns)
    canvas = Canvas(layout, cell_name(w, l, rows, columns))
    pitch_x, pitch_y = snap(w + rule("MIM.b")), snap(l + rule("MIM.b"))
    size = rule("TV1.a")

    # Draw the units with their cuts
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch_x, row * pitch_y
            canvas.box("MIM", x, y, x + w, y + l)
            for cut_y in cut_positions(l):
                for cut_x in cut_positions(w):
                    canvas.box("Vmim", x + cut_x, y + cut_y, x + cut_x + size, y + cut_y + size)

    # Add the plates
    mim = canvas.bbox("MIM")
    bottom = canvas.box("Metal5", *grown(mim, rule("MIM.c")))
    top = canvas.box("TopMetal1", *grown(mim, snap(rule("TV1.d") - rule("MIM.d"))))

    # Add the shield below the bottom plate, in strips joined by its rims
    shield = grown(bottom, SHIELD_MARGIN)
    for left, right in shield_strips(shield[0], shield[2]):
        canvas.box("Metal4", left, shield[1], right, shield[3])
    canvas.box("Metal4", shield[0], shield[1], shield[2], bottom[1])
    canvas.box("Metal4", shield[0], bottom[3], shield[2], shield[3])

    # Label the top plate, and each lower plate where it shows below the one above
    canvas.port("PLUS", "TopMetal1", *top)
    canvas.port("MINUS", "Metal5", bottom[0], bottom[1], bottom[2], top[1])
    canvas.port("VSS", "Metal4", shield[0], shield[1], shield[2], bottom[1])
    return canvas.cell


def netlist_devices(w, l, rows, columns):
    """One cap_cmim per unit, top plate first; the shield VSS has no device."""
    return [{"name": f"C{index + 1}", "pins": ["PLUS", "MINUS"], "model": "cap_cmim",
             "parameters": {"w": w, "l": l}} for index in range(rows * columns)]
