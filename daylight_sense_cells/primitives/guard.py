"""Substrate and n-well guard rings."""

import klayout.db as db

from daylight_sense_cells.primitives.draw import contact_row, grown, units
from daylight_sense_cells.tech import RING_KIND_DATATYPE, RING_MARKER, rule, snap

KINDS = ("substrate", "nwell")


def default_width():
    """Narrowest band that holds a contact: Cnt.a plus Cnt.c on both sides."""
    return snap(rule("Cnt.a") + 2 * rule("Cnt.c"))


def band(inner, width):
    """The ring band between an inner box and the same box grown by width, as a Region."""
    outer = grown(inner, width)
    region = db.Region(db.Box(*[units(v) for v in outer]))
    region -= db.Region(db.Box(*[units(v) for v in inner]))
    return region


def clearance(kind):
    """Least space from a guarded device's Activ to the ring's inner edge.

    A substrate ring's pSD must keep pSD.j1 from any NFET gate and pSD.d from
    N+ Activ, and an n-well ring's N+ Activ must keep Act.b and pSD.d1 from
    the P+ devices' pSD, which itself reaches pSD.c past their Activ.
    """
    if kind == "substrate":
        return snap(rule("pSD.c1") + max(rule("pSD.d"), rule("Act.b")))
    return snap(rule("pSD.c") + rule("pSD.d1") + rule("Act.b"))


def draw_ring(canvas, kind, inner, width=None, label=None):
    """Draw a closed guard ring whose Activ starts at the inner box; return the outer box.

    The contacts of the top and bottom rows run the whole length, and the side
    columns start Cnt.b past them, so no two cuts come closer than Cnt.b.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown guard ring kind {kind!r}; use one of {', '.join(KINDS)}")
    width = default_width() if width is None else snap(width)
    if width < default_width():
        raise ValueError(f"a guard ring of {width} um holds no contact; the least is {default_width()} um")
    inner = tuple(snap(v) for v in inner)
    outer = grown(inner, width)
    ring = band(inner, width)

    # Draw diffusion and metal
    canvas.region("Activ", ring)
    canvas.region("Metal1", ring)
    canvas.region((RING_MARKER[0], RING_KIND_DATATYPE[kind]), ring)

    # Place contacts along each side
    size, enclosure, space = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.b")
    offset = snap((width - size) / 2)
    for y in (outer[1] + offset, inner[3] + offset):
        contact_row(canvas, outer[0], outer[2], y, enclosure=offset)
    column_gap = snap(offset + size + space - width)
    for x in (outer[0] + offset, inner[2] + offset):
        contact_row(canvas, inner[1], inner[3], x, enclosure=column_gap, vertical=True)

    # Add implant or well
    if kind == "substrate":
        canvas.region("pSD", band(grown(inner, -rule("pSD.c1")), width + 2 * rule("pSD.c1")))
    else:
        canvas.box("NWell", *grown(outer, rule("NW.e1")))

    if label:
        canvas.port(label, "Metal1", outer[0], outer[1], outer[2], outer[1] + width)
    return outer
