"""High-resistance poly serpentine."""

import klayout.db as db

from daylight_sense_cells.primitives import guard, names
from daylight_sense_cells.primitives.draw import Canvas, contact_row, grown, merged_box, units
from daylight_sense_cells.tech import GRID, rule, snap

PORTS = ("PLUS", "MINUS", "B")

# Resistor body layer of the kit's PCells is PolyRes. The DRC deck joins it
# to GatPoly, and the extractor finds rhigh only where the body is on it.
POLY_RES = "PolyRes"

# Space between segments. It is Gat.b and the model's default ps, so the
# netlist needs no ps.
SPACE = rule("Gat.b")

# Space from the resistor's implants to the substrate tie's Activ. The tie's
# pSD reaches pSD.c1 past its Activ and must keep EXTB.c from the EXTBlock.
TIE_SPACE = snap(rule("EXTB.c") + rule("pSD.c1"))


def cell_name(w, length, bends):
    return names.encode("rhigh", w=w, length=length, bends=bends)


def parse(name):
    return names.parameters_of(name, "rhigh")


def head_length():
    """GatPoly from the body's end to the far side of the head: Rhi.d, Cnt.a and Cnt.d."""
    return snap(rule("Rhi.d") + rule("Cnt.a") + rule("Cnt.d"))


def run_on(w, bends):
    """How far the end segments run past the U-turns: w plus Sal.c from two bends on, else nothing."""
    return snap(w + rule("Sal.c")) if bends >= 2 else 0.0


def segment_lengths(w, length, bends):
    """Drawn lengths of the inner segments and of the first and last segment.

    The end segments take the run-on, and any grid remainder, so that all
    segments add up to (bends + 1) length exactly.
    """
    extra = run_on(w, bends)
    steps = round(length / GRID)
    inner_steps = (steps * (bends + 1) - round(2 * extra / GRID)) // (bends + 1) if bends >= 2 else steps
    inner = round(inner_steps * GRID, 6)
    rest_steps = (steps - inner_steps) * (bends + 1)
    first = round(inner + (rest_steps // 2) * GRID, 6)
    last = round(inner + (rest_steps - rest_steps // 2) * GRID, 6)
    if inner <= 0:
        raise ValueError(f"segments of {length} um are too short for {bends} bends at w = {w} um")
    return inner, first, last


def draw_head(canvas, x, end, downward, w):
    """A GatPoly head with contacts and Metal1 at a body end; returns the Metal1 box."""
    sign = -1 if downward else 1
    far = end + sign * head_length()
    canvas.box("GatPoly", x, end, x + w, far)
    near_cut = end + sign * rule("Rhi.d")
    low = min(near_cut, near_cut + sign * rule("Cnt.a"))
    contact_row(canvas, x, x + w, low, enclosure=rule("Cnt.d"))
    return canvas.box("Metal1", x, low - rule("M1.c1"), x + w, low + rule("Cnt.a") + rule("M1.c1"))


def draw_tie(canvas, implant):
    """A contacted P+ strip below the resistor's implants, as wide as they are; returns its box."""
    top = implant[1] - TIE_SPACE
    tie = canvas.box("Activ", implant[0], top - guard.default_width(), implant[2], top)
    canvas.box("Metal1", *tie)
    canvas.box("pSD", *grown(tie, rule("pSD.c1")))
    contact_row(canvas, tie[0], tie[2], tie[1] + rule("Cnt.c"))
    return tie


def draw(layout, w, length, bends):
    """Draw the serpentine as a new cell of the layout; return the cell."""
    if w < rule("Rhi.a"):
        raise ValueError(f"an rhigh body of {w} um is narrower than Rhi.a ({rule('Rhi.a')} um)")
    if bends < 0:
        raise ValueError("a serpentine cannot have a negative number of bends")
    canvas = Canvas(layout, cell_name(w, length, bends))
    inner, first, last = segment_lengths(w, length, bends)
    pitch = snap(w + SPACE)
    segments = bends + 1

    # Find the two body ends that carry heads
    # The last segment ends at the bottom after an odd number of bends.
    last_x = bends * pitch
    first_end = -(first - inner)
    last_down = bends % 2 == 1
    last_end = -(last - inner) if last_down else last
    heads = ((0.0, first_end, True), (last_x, last_end, last_down))

    # Draw the straight segments
    body = db.Region()
    for index in range(segments):
        x = index * pitch
        low = first_end if index == 0 else 0.0
        high = inner
        if index == segments - 1:
            low = min(low, last_end)
            high = max(high, last_end)
        body.insert(db.Box(units(x), units(low), units(x + w), units(high)))

    # Join neighbours with U-turns, alternately at the top and the bottom
    for index in range(bends):
        x = index * pitch
        if index % 2 == 0:
            turn = (x, inner, x + 2 * w + SPACE, inner + w)
        else:
            turn = (x, -w, x + 2 * w + SPACE, 0.0)
        body.insert(db.Box(*[units(v) for v in turn]))
    body.merge()
    canvas.region(POLY_RES, body)

    # Place the heads
    plus = draw_head(canvas, *heads[0], w)
    minus = draw_head(canvas, *heads[1], w)

    # Block silicide over the body only; each head starts at the block's edge
    sal = rule("Sal.c")
    block = body.sized(units(sal))
    for x, end, down in heads:
        reach = end - 2 * sal if down else end + 2 * sal
        block -= db.Region(db.Box(units(x - sal), units(end), units(x + w + sal), units(reach)))
    canvas.region("SalBlock", block)

    # Cover the resistor with pSD, nSD and EXTBlock
    poly = merged_box(canvas.bbox(POLY_RES), canvas.bbox("GatPoly"))
    implant = grown(poly, max(rule("Rhi.c"), rule("Rhi.e"), sal))
    for layer in ("pSD", "nSD", "EXTBlock"):
        canvas.box(layer, *implant)

    # Tie the substrate and label the ports
    canvas.port("B", "Metal1", *draw_tie(canvas, implant))
    canvas.port("PLUS", "Metal1", *plus)
    canvas.port("MINUS", "Metal1", *minus)
    return canvas.cell


def netlist_devices(w, length, bends):
    """One rhigh with the model's segment length and bend count."""
    return [{"name": "R1", "pins": ["PLUS", "MINUS", "B"], "model": "rhigh",
             "parameters": {"w": w, "l": length, "b": bends}}]

