"""Drawing helpers of the primitives."""

import math

import klayout.db as db

from daylight_sense_cells.tech import DBU, LAYERS, rule, snap


# Tie stripes inside an n-well take single cuts at this pitch, centre to
# centre. Magic's resistance extraction treats a well and its ties as one node
# and takes a time that grows with about the 2.6th power of the cuts on it.
# Guard rings keep their rows at the least space.
WELL_TIE_PITCH = 2.0


def units(value):
    """Microns as database units."""
    return int(round(snap(value) / DBU))


class Canvas:
    """A cell being drawn, with shapes placed by layer name."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        number, datatype = LAYERS[name] if isinstance(name, str) else name
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        """Draw a rectangle and return it as (x1, y1, x2, y2)."""
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(units(left), units(bottom), units(right), units(top)))
        return (left, bottom, right, top)

    def region(self, layer, region):
        self.cell.shapes(self.layer(layer)).insert(region)

    def port(self, name, layer, x1, y1, x2, y2):
        """Mark a port: a pin shape and a text label on the metal's pin and text layers."""
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(units((x1 + x2) / 2), units((y1 + y2) / 2)))
        self.cell.shapes(self.layer(f"{layer}.text")).insert(text)

    def place(self, child, x=0.0, y=0.0, mirror_x=False):
        """Place another cell with its origin at (x, y)."""
        transform = db.Trans(0, mirror_x, units(x), units(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), transform))

    def bbox(self, layer=None):
        """Bounding box in microns of one layer, or of the whole cell."""
        if layer is None:
            box = self.cell.bbox()
        else:
            box = self.cell.bbox_per_layer(self.layer(layer))
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def contact_count(length, enclosure, size=None, space=None):
    """How many contacts of the given size and space fit along a length."""
    size = rule("Cnt.a") if size is None else size
    space = rule("Cnt.b") if space is None else space
    return max(1, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-6))


def contact_row(canvas, x1, x2, y, enclosure=None, layer="Cont", size=None, space=None, vertical=False, pitch=None):
    """A centred row of square cuts between x1 and x2 with their lower edge at y.

    With vertical set, x and y swap roles: the row runs up a column whose
    left edge is at y. A pitch, centre to centre, overrides the space.
    Returns the centre coordinates of the cuts.
    """
    size = rule("Cnt.a") if size is None else size
    space = rule("Cnt.b") if space is None else space
    if pitch is not None:
        space = snap(pitch - size)
    enclosure = rule("Cnt.c") if enclosure is None else enclosure
    count = contact_count(x2 - x1, enclosure, size, space)
    span = count * size + (count - 1) * space
    start = snap(x1 + (x2 - x1 - span) / 2)
    centres = []
    for index in range(count):
        low = start + index * (size + space)
        if vertical:
            canvas.box(layer, y, low, y + size, low + size)
        else:
            canvas.box(layer, low, y, low + size, y + size)
        centres.append(low + size / 2)
    return centres


def merged_box(*boxes):
    """The smallest box holding all the given (x1, y1, x2, y2) boxes."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def grown(box, dx, dy=None):
    """A box grown by dx at the sides and dy at top and bottom."""
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cut(canvas, layer, x, y):
    """A square via cut centred at (x, y); the metals around it are the caller's."""
    half = (rule("V1.a") if layer == "Via1" else rule("V2.a")) / 2
    return canvas.box(layer, x - half, y - half, x + half, y + half)


def cut_array(canvas, layer, box, size, space, enclosure):
    """Fill a box with a centred grid of square cuts, each enclosure inside the box; returns the count."""
    columns = contact_count(box[2] - box[0], enclosure, size, space)
    rows = contact_count(box[3] - box[1], enclosure, size, space)
    pitch = size + space
    left = snap((box[0] + box[2] - columns * pitch + space) / 2)
    bottom = snap((box[1] + box[3] - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            canvas.box(layer, x, y, x + size, y + size)
    return columns * rows
