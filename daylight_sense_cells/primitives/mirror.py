"""Current mirror with dummies."""

from daylight_sense_cells.primitives import mos, names, pair
from daylight_sense_cells.primitives.draw import Canvas
from daylight_sense_cells.primitives.row import DUMMY, Finger, draw_row, tie_gate_to_track
from daylight_sense_cells.tech import MOS_LIMITS, snap

PORTS = ("IN", "OUT", "S", "B")

FINGERS_PER_UNIT = 2


def cell_name(kind, w, l, units_ref, units_out, dummies=1):
    return names.encode("mirror", kind=kind, w=w, l=l, units_ref=units_ref, units_out=units_out, dummies=dummies)


def parse(name):
    return names.parameters_of(name, "mirror")


def draw(layout, kind, w, l, units_ref, units_out, dummies=1):
    """Draw the mirror as a new cell of the layout; return the cell."""
    canvas = Canvas(layout, cell_name(kind, w, l, units_ref, units_out, dummies))
    nets = {"A": Finger("REF", "S", "IN", "G"), "B": Finger("OUT", "S", "OUT", "G")}
    dummy = Finger(DUMMY, "S", "S", "B")
    fingers = [dummy] * dummies
    for unit in pair.centroid_order(units_ref, units_out):
        fingers += [nets[unit]] * FINGERS_PER_UNIT
    fingers += [dummy] * dummies
    row = draw_row(canvas, kind, w, l, fingers, ["S"], ["OUT", "IN"], share=True, dummy_net="B",
                   wire_dummy_diffusions=True)
    tie_gate_to_track(canvas, row, "G", "IN")
    for net in ("IN", "OUT", "S"):
        canvas.port(net, "Metal2", *row.tracks[net])
    mos.ring_with_dummies(canvas, kind, row)
    return canvas.cell


def netlist_devices(kind, w, l, units_ref, units_out, dummies=1):
    """One two-finger instance per unit, then one instance per dummy finger.

    A dummy has drain and source on S and its gate on the bulk. LVS keeps
    such a device, so the netlist lists the dummies of both ends.
    """
    model = MOS_LIMITS[kind]["model"]
    devices = []
    for name, drain, count in (("R", "IN", units_ref), ("O", "OUT", units_out)):
        for index in range(count):
            devices.append({"name": f"{name}{index + 1}", "d": drain, "g": "IN", "s": "S", "b": "B",
                            "model": model, "w": snap(FINGERS_PER_UNIT * w), "l": l, "ng": FINGERS_PER_UNIT})
    for index in range(2 * dummies):
        devices.append({"name": f"D{index + 1}", "d": "S", "g": "B", "s": "S", "b": "B",
                        "model": model, "w": snap(w), "l": l, "ng": 1})
    return devices
