"""MOS device with fingers."""

from daylight_sense_cells.primitives import guard, names
from daylight_sense_cells.primitives.draw import WELL_TIE_PITCH, Canvas, contact_row, grown, merged_box
from daylight_sense_cells.primitives.row import Finger, draw_row, implants
from daylight_sense_cells.tech import MOS_LIMITS, rule, snap, snap_up

PORTS = ("D", "G", "S", "B")

# Space from a row's content to the inner edge of its guard ring. It keeps
# M1.e between the ring's Metal1 and the row's, and covers the pSD rules of
# guard.clearance.
RING_MARGIN = 0.25


def cell_name(kind, w, l, fingers, ring=False):
    return names.encode("mos", kind=kind, w=w, l=l, fingers=fingers, ring=ring)


def parse(name):
    return names.parameters_of(name, "mos")


def bulk_kind(kind):
    """Guard ring that ties the bulk of a device type."""
    return "substrate" if kind == "nmos" else "nwell"


def tie_reach(kind):
    """Farthest a device's Activ may lie from a tie of its bulk, LU.b for NMOS and LU.a for PMOS."""
    return rule("LU.b") if kind == "nmos" else rule("LU.a")


def draw_tap(canvas, kind, row, side="left"):
    """A contacted tap beside the row, P+ for NMOS and N+ for PMOS; returns its box.

    The tap lies left of the row, or right of it with side set to "right".
    The N+ tap lies inside the n-well, so its cuts keep the well ties' pitch.
    """
    width = guard.default_width()
    implant = width + 2 * rule("pSD.c1")
    height = snap_up(max(row.w, rule("Act.d") / width, rule("pSD.k") / implant - 2 * rule("pSD.c1")))
    if side == "left":
        right = row.device_activ[0] - rule("Act.b")
    elif side == "right":
        right = row.device_activ[2] + rule("Act.b") + width
    else:
        raise ValueError(f"unknown tap side {side!r}; use left or right")
    tap = canvas.box("Activ", right - width, 0, right, height)
    canvas.box("Metal1", *tap)
    pitch = WELL_TIE_PITCH if kind == "pmos" else None
    contact_row(canvas, 0, height, right - width + rule("Cnt.c"), vertical=True, pitch=pitch)
    if kind == "nmos":
        canvas.box("pSD", *grown(tap, rule("pSD.c1")))
    return tap


def draw_taps(canvas, kind, row):
    """Tie the row's bulk with a tap on the left, and one on the right where the row is too long for one.

    Every part of the row's Activ must lie within the latch-up reach of a
    tie. Returns the left tap, which carries the bulk port, and the box
    around all taps. A row too long for two taps needs a guard ring.
    """
    reach = tie_reach(kind)
    span = row.device_activ[2] - row.device_activ[0] + rule("Act.b")
    left = draw_tap(canvas, kind, row, "left")
    if span <= reach + 1e-9:
        return left, left
    if span + rule("Act.b") > 2 * reach + 1e-9:
        raise ValueError(f"the row's Activ is {snap(span - rule('Act.b'))} um long, too long for a tap at "
                         f"each end to keep every part within {reach} um; draw it with a guard ring")
    right = draw_tap(canvas, kind, row, "right")
    return left, merged_box(left, right)


def enclose(canvas, kind, row, ring, label_bulk=True):
    """Tie the bulk of a drawn row and add ThickGateOx and the well; returns the bulk Metal1 box."""
    implant_box = implants(canvas, row)
    content = merged_box(row.content, implant_box)
    if ring:
        inner = grown(content, RING_MARGIN)
        outer = guard.draw_ring(canvas, bulk_kind(kind), inner)
        width = guard.default_width()
        bulk = (outer[0], outer[1], outer[2], outer[1] + width)
        activ = outer
    else:
        bulk, taps = draw_taps(canvas, kind, row)
        activ = merged_box(row.device_activ, taps)
        if kind == "pmos":
            well = grown(activ, rule("NW.c1"))
            canvas.box("NWell", *well)
    canvas.box("ThickGateOx", *grown(activ, max(rule("TGO.a"), rule("TGO.c"))))
    if label_bulk:
        canvas.port("B", "Metal1", *bulk)
    return bulk


def ring_with_dummies(canvas, kind, row):
    """Add the guard ring and run each dummy's bar out to the ring's Metal1; return the bulk Metal1 box."""
    bulk = enclose(canvas, kind, row, ring=True)
    width = bulk[3] - bulk[1]
    middle = (row.device_activ[0] + row.device_activ[2]) / 2
    for bar in row.dummy_bars:
        if (bar[0] + bar[2]) / 2 < middle:
            canvas.box("Metal1", bulk[0] + width, bar[1], bar[0], bar[3])
        else:
            canvas.box("Metal1", bar[2], bar[1], bulk[2] - width, bar[3])
    return bulk


def draw(layout, kind, w, l, fingers, ring=False):
    """Draw the device as a new cell of the layout; return the cell."""
    if fingers < 1:
        raise ValueError("a MOS device needs at least one finger")
    canvas = Canvas(layout, cell_name(kind, w, l, fingers, ring))
    row = draw_row(canvas, kind, w, l, [Finger("M", "S", "D", "G")] * fingers, ["S"], ["D"])
    canvas.port("S", "Metal2", *row.tracks["S"])
    canvas.port("D", "Metal2", *row.tracks["D"])
    canvas.port("G", "Metal1", *row.gate_straps["G"])
    enclose(canvas, kind, row, ring)
    return canvas.cell


def netlist_devices(kind, w, l, fingers, ring=False):
    """The devices of the cell for its SPICE netlist: one instance with all fingers."""
    return [{"name": "M1", "d": "D", "g": "G", "s": "S", "b": "B",
             "model": MOS_LIMITS[kind]["model"], "w": snap(w * fingers), "l": l, "ng": fingers}]
