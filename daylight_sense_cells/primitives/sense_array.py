"""Switched sense array with its bulk switch.

Binary-weighted sg13_hv_pmos stages between VIN and VOUT. Stage k has 2^k
times the W/L of stage 0 at the same unit length. Every stage is built of
one unit finger, so the weights do not depend on the narrow-width effect:
the unit is W0 wide and L0/S long, where S is the largest power of two not
above L0/W0, stage 0 is S units in series, and a stage of weight 2^k below
S is S/2^k units in series, above it 2^k/S units in parallel.

Stage 0 is always on, its gate on VG. Stage k from 1 up has a transmission
gate from VG to its gate (NMOS on SELk, PMOS on SELNk) and a PMOS pull-up
from its gate to the well on SELk low, which turns the stage off. The Ma/Mb
bulk switch ties the n-well to the higher of VIN and VOUT: Ma from VIN with
its gate on VOUT, Mb from VOUT with its gate on VIN.

Within a threshold of VIN = VOUT neither Ma nor Mb conducts, and in the
regulated state VIN - VOUT is only the amplifier's offset of about 20 mV.
The well then floats hundreds of millivolts below VIN, where the deselected
stages, whose gates sit on the well, conduct, and every shift of the well
moves all stages through the body effect. The keeper Mk, from VIN to the
well with its gate on VG, therefore holds the well at VIN whenever the
sense element is on, which is whenever VG lies a threshold below VIN.

Floorplan, left to right: the VIN bus (Metal3), the stage rows, the VOUT
bus (Metal3), the gate column (Metal3, one segment per stage), the PMOS
switches, the n-well ring, the NMOS switches in their substrate ring, and
the VG column (Metal3). The bulk switch row lies below the stage rows. An
n-well tie stripe runs between every two rows, which keeps every P+ Activ
within LU.a of a tie.

| Port | Layer | Net |
|---|---|---|
| VIN, VOUT | Metal3 | the sense path |
| VG | Metal3 | gate of the always-on stage and input of every switch |
| SEL1 ... | Metal2 | select of stage k, high to switch it on |
| SELN1 ... | Metal1 | complement of SELk |
| VSS | Metal1 | substrate ring of the NMOS switches |
| WELL | Metal1 | n-well ring, for monitoring |
"""

import math
import re

from daylight_sense_cells.primitives import guard, mos
from daylight_sense_cells.primitives.draw import Canvas, contact_row, cut, grown, merged_box
from daylight_sense_cells.primitives.row import TRACK_WIDTH, Finger, draw_row, implants
from daylight_sense_cells.tech import MOS_LIMITS, rule, snap

ROW_FINGERS = 64

# Switch and bulk-switch devices share the unit's finger width so that all
# rows keep the same track heights. Their length is this one.
SWITCH_LENGTH = 1.0

# Widths of the Metal3 buses and columns
BUS_WIDTH = 0.6

# Space between the slot of one row and the next, which holds a tie stripe
ROW_GAP = 1.0

NAME = re.compile(r"^dsc_sense_n(?P<stages>\d+)_w(?P<w>\d+u\d+)_l(?P<l>\d+u\d+)$")


def cell_name(stages, w, l):
    return f"dsc_sense_n{stages}_w{mos.size_text(w)}_l{mos.size_text(l)}"


def parse(name):
    found = NAME.match(name)
    if not found:
        return None
    return {"stages": int(found["stages"]), "w": mos.size_value(found["w"]), "l": mos.size_value(found["l"])}


def ports(stages, w=None, l=None):
    selects = [f"SEL{k}" for k in range(1, stages)]
    return ["VIN", "VOUT", "VG"] + selects + [f"SELN{k}" for k in range(1, stages)] + ["VSS", "WELL"]


def series_count(w, l):
    """S, the units in series of stage 0."""
    return 2 ** max(0, int(math.floor(math.log2(l / w + 1e-9))))


def unit(w, l):
    """Finger width and length of the unit device."""
    length = snap(l / series_count(w, l))
    if abs(length * series_count(w, l) - l) > 1e-6:
        raise ValueError(f"stage 0 length {l} um does not split into {series_count(w, l)} units on the grid")
    return w, length


def stage_shape(k, w, l):
    """(units in series, units in parallel) of stage k."""
    series = series_count(w, l)
    weight = 2 ** k
    if weight < series:
        return series // weight, 1
    return 1, weight // series


def stage_rows(k, w, l):
    """Finger counts of the rows of stage k."""
    series, parallel = stage_shape(k, w, l)
    if series > 1:
        return [series]
    if parallel <= ROW_FINGERS:
        return [parallel]
    return [ROW_FINGERS] * (parallel // ROW_FINGERS)


def gate_net(k):
    return "VG" if k == 0 else f"G{k}"


def stage_fingers(k, count, w, l):
    """The fingers of one row of stage k, and the inner nets of a series stack."""
    series, _ = stage_shape(k, w, l)
    if series > 1:
        nets = ["VIN"] + [f"S{k}N{index}" for index in range(1, series)] + ["VOUT"]
        return [Finger(f"S{k}", nets[i], nets[i + 1], gate_net(k)) for i in range(series)], nets[1:-1]
    return [Finger(f"S{k}", "VIN", "VOUT", gate_net(k))] * count, []


def draw(layout, stages, w, l):
    """Draw the sense array as a new cell of the layout; return the cell."""
    if stages < 2:
        raise ValueError("a sense array needs at least two stages")
    unit_w, unit_l = unit(w, l)
    top = Canvas(layout, cell_name(stages, w, l))
    rows = {}

    # Draw each kind of row once
    def row_cell(name, kind, length, fingers, lower, upper, local=()):
        if name not in rows:
            canvas = Canvas(layout, f"{top.cell.name}_{name}")
            row = draw_row(canvas, kind, unit_w, length, fingers, lower, upper, local_nets=local)
            implants(canvas, row)
            rows[name] = (canvas, row)
        return rows[name]

    bulk = row_cell("bulk", "pmos", SWITCH_LENGTH, [Finger("MB", "VOUT", "WELL", "VIN"), Finger("MA", "WELL", "VIN", "VOUT")],
                    ["VIN", "VOUT"], ["WELL"])
    stage_slots = []
    for k in range(stages):
        for index, count in enumerate(stage_rows(k, w, l)):
            fingers, local = stage_fingers(k, count, w, l)
            stage_slots.append((k, index, row_cell(f"s{k}_f{count}", "pmos", unit_l, fingers, ["VIN"], ["VOUT"], local)))
    keeper = row_cell("keeper", "pmos", SWITCH_LENGTH, [Finger("MK", "VIN", "WELL", "VG")], ["VIN"], ["WELL"])
    for k in range(1, stages):
        row_cell(f"switchp{k}", "pmos", SWITCH_LENGTH, [Finger("TGP", "VG", f"G{k}", f"SELN{k}"), Finger("PU", f"G{k}", "WELL", f"SEL{k}")],
                 ["VG", "WELL"], [f"G{k}"])
        row_cell(f"switchn{k}", "nmos", SWITCH_LENGTH, [Finger("TGN", "VG", f"G{k}", f"SEL{k}")], ["VG"], [f"G{k}"])

    # Find the common slot pitch
    low = min(row.content[1] for _, row in rows.values())
    high = max(row.content[3] for _, row in rows.values())
    pitch = snap(high - low + ROW_GAP)
    base = lambda slot: snap(slot * pitch)

    # Lay the bulk switch and the stage rows
    placed = [("bulk", None, bulk, 0.0)]
    for slot, (k, index, entry) in enumerate(stage_slots, 1):
        placed.append(("stage", (k, index), entry, base(slot)))
    for _, _, (canvas, _), y in placed:
        top.place(canvas.cell, 0.0, y)
    row_right = max(entry[1].device_activ[2] for _, _, entry, _ in placed)

    # Fix the x positions of buses and columns
    bus_half = BUS_WIDTH / 2
    x_vin = snap(-1.0 - bus_half)
    x_vout = snap(row_right + 1.0 + bus_half)
    x_gate = snap(x_vout + 1.5)
    x_switch = snap(x_gate + 1.2)

    # Place the PMOS switches beside the first row of their stage
    first_slot = {}
    for slot, (k, index, _) in enumerate(stage_slots, 1):
        first_slot.setdefault(k, slot)
    for k in range(1, stages):
        canvas, row = rows[f"switchp{k}"]
        top.place(canvas.cell, x_switch, base(first_slot[k]))

    # Place the well keeper beside stage 0, which has no switches
    top.place(keeper[0].cell, x_switch, base(first_slot[0]))
    switch_rows = [(rows[f"switchp{k}"][1], base(first_slot[k])) for k in range(1, stages)]
    switch_rows.append((keeper[1], base(first_slot[0])))

    # Close the n-well ring around every PMOS row
    pmos_box = merged_box(*[shift(row.content, 0.0, y) for _, _, (_, row), y in placed],
                          *[shift(row.content, x_switch, y) for row, y in switch_rows])
    pmos_box = merged_box(pmos_box, *[shift(implant_box(row), 0.0, y) for _, _, (_, row), y in placed],
                          *[shift(implant_box(row), x_switch, y) for row, y in switch_rows])
    ring_inner = grown(pmos_box, mos.RING_MARGIN)
    ring_outer = guard.draw_ring(top, "nwell", ring_inner)
    ring_width = guard.default_width()
    top.port("WELL", "Metal1", ring_outer[0], ring_outer[1], ring_outer[2], ring_outer[1] + ring_width)

    # Run tie stripes between the slots
    stripe_half = ring_width / 2
    for slot in range(len(placed) - 1):
        middle = snap(base(slot) + high + ROW_GAP / 2)
        stripe = (ring_inner[0], middle - stripe_half, ring_inner[2], middle + stripe_half)
        top.box("Activ", *stripe)
        top.box("Metal1", *stripe)
        contact_row(top, stripe[0], stripe[2], stripe[1] + rule("Cnt.c"), enclosure=0.2)

    # Place the NMOS switches in their substrate ring
    well_edge = ring_outer[2] + rule("NW.e1")
    substrate_inner_left = snap(well_edge + rule("NW.f1") + ring_width + 0.05)
    x_nmos = snap(substrate_inner_left + mos.RING_MARGIN + 0.05)
    nmos_boxes = []
    for k in range(1, stages):
        canvas, row = rows[f"switchn{k}"]
        top.place(canvas.cell, x_nmos, base(first_slot[k]))
        nmos_boxes.append(shift(row.content, x_nmos, base(first_slot[k])))
    nmos_box = merged_box(*nmos_boxes)
    substrate_inner = grown(nmos_box, mos.RING_MARGIN)
    substrate_inner = (substrate_inner_left, substrate_inner[1], substrate_inner[2], substrate_inner[3])
    substrate_outer = guard.draw_ring(top, "substrate", substrate_inner)
    top.port("VSS", "Metal1", substrate_outer[0], substrate_outer[1], substrate_outer[2], substrate_outer[1] + ring_width)
    x_vg = snap(substrate_outer[2] + 1.0 + bus_half)

    # Cover every device with ThickGateOx
    activ = merged_box(ring_outer, substrate_outer)
    top.box("ThickGateOx", *grown(activ, max(rule("TGO.a"), rule("TGO.c"))))

    # Draw the Metal3 buses
    span_low = min(ring_outer[1], substrate_outer[1])
    span_high = max(ring_outer[3], substrate_outer[3])
    for net, x in (("VIN", x_vin), ("VOUT", x_vout), ("VG", x_vg)):
        bus = top.box("Metal3", x - bus_half, span_low, x + bus_half, span_high)
        top.port(net, "Metal3", *bus)

    # Wire the stage rows to the buses and gate column
    gate_spans = {}
    for role, key, (canvas, row), y in placed:
        track = shift(row.tracks["VIN"], 0.0, y)
        wire_to(top, track, x_vin, "left")
        if role == "bulk":
            wire_to(top, shift(row.tracks["VOUT"], 0.0, y), x_vout, "right")
            tie_to_ring(top, shift(row.tracks["WELL"], 0.0, y), ring_inner[2] + stripe_half)
            strap_to(top, shift(row.gate_straps["VIN"], 0.0, y), x_vin, "left")
            strap_to(top, shift(row.gate_straps["VOUT"], 0.0, y), x_vout, "right")
            continue
        wire_to(top, shift(row.tracks["VOUT"], 0.0, y), x_vout, "right")
        k = key[0]
        strap = shift(row.gate_straps[gate_net(k)], 0.0, y)
        if k == 0:
            strap_to(top, strap, x_vg, "right")
            tie_keeper(top, row, y, keeper[1], x_switch, ring_inner[2] + stripe_half)
            continue
        strap_to(top, strap, x_gate, "right")
        centre = (strap[1] + strap[3]) / 2
        low_y, high_y = gate_spans.get(k, (centre, centre))
        gate_spans[k] = (min(low_y, centre), max(high_y, centre))

    # Wire the switches
    for k in range(1, stages):
        y = base(first_slot[k])
        _, prow = rows[f"switchp{k}"]
        _, nrow = rows[f"switchn{k}"]
        gate_track = shift(nrow.tracks[f"G{k}"], x_nmos, y)
        top.box("Metal2", x_gate - 0.145, gate_track[1], gate_track[2], gate_track[3])
        cut(top, "Via2", x_gate, (gate_track[1] + gate_track[3]) / 2)
        centre = (gate_track[1] + gate_track[3]) / 2
        low_y, high_y = gate_spans[k]
        gate_spans[k] = (min(low_y, centre), max(high_y, centre))
        vg_track = shift(prow.tracks["VG"], x_switch, y)
        wire_to(top, vg_track, x_vg, "right")
        tie_to_ring(top, shift(prow.tracks["WELL"], x_switch, y), ring_inner[2] + stripe_half)
        select_p = shift(prow.gate_straps[f"SEL{k}"], x_switch, y)
        select_n = shift(nrow.gate_straps[f"SEL{k}"], x_nmos, y)
        via_x1 = snap(select_p[2] - 0.2)
        via_x2 = snap(select_n[0] + 0.2)
        centre_y = snap((select_p[1] + select_p[3]) / 2)
        cut(top, "Via1", via_x1, centre_y)
        cut(top, "Via1", via_x2, centre_y)
        wire = top.box("Metal2", via_x1 - 0.145, centre_y - TRACK_WIDTH / 2, via_x2 + 0.145, centre_y + TRACK_WIDTH / 2)
        top.port(f"SEL{k}", "Metal2", *wire)
        top.port(f"SELN{k}", "Metal1", *shift(prow.gate_straps[f"SELN{k}"], x_switch, y))

    # Draw the gate column segments
    for k, (low_y, high_y) in gate_spans.items():
        top.box("Metal3", x_gate - bus_half, low_y - bus_half, x_gate + bus_half, high_y + bus_half)
    return top.cell


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def implant_box(row):
    return grown(row.device_activ, rule("pSD.c"), rule("pSD.i1"))


def wire_to(canvas, track, x, side):
    """Extend a Metal2 track to a Metal3 bus at x and drop a Via2 there."""
    y = snap((track[1] + track[3]) / 2)
    if side == "left":
        canvas.box("Metal2", x - 0.145, track[1], track[0] + 0.1, track[3])
    else:
        canvas.box("Metal2", track[2] - 0.1, track[1], x + 0.145, track[3])
    cut(canvas, "Via2", x, y)


def strap_to(canvas, strap, x, side):
    """Take a Metal1 gate strap up to Metal2 at its end and on to a Metal3 bus at x."""
    y = snap((strap[1] + strap[3]) / 2)
    start = snap(strap[0] + 0.2) if side == "left" else snap(strap[2] - 0.2)
    cut(canvas, "Via1", start, y)
    half = TRACK_WIDTH / 2
    if side == "left":
        canvas.box("Metal2", x - 0.145, y - half, start + 0.145, y + half)
    else:
        canvas.box("Metal2", start - 0.145, y - half, x + 0.145, y + half)
    cut(canvas, "Via2", x, y)


def tie_keeper(canvas, stage_row, y, keeper, x_keeper, ring_x):
    """Wire the keeper beside stage 0: VIN to stage 0's track, the well to the ring, the gate to VG.

    The keeper shares its slot with stage 0, so its VIN track lies on the
    line of stage 0's VIN track and its gate strap under the Metal2 stub that
    takes stage 0's gate to the VG column.
    """
    vin = shift(keeper.tracks["VIN"], x_keeper, y)
    stage_vin = shift(stage_row.tracks["VIN"], 0.0, y)
    canvas.box("Metal2", stage_vin[2] - 0.1, vin[1], vin[0] + 0.1, vin[3])
    tie_to_ring(canvas, shift(keeper.tracks["WELL"], x_keeper, y), ring_x)
    strap = shift(keeper.gate_straps["VG"], x_keeper, y)
    cut(canvas, "Via1", snap((strap[0] + strap[2]) / 2), snap((strap[1] + strap[3]) / 2))


def tie_to_ring(canvas, track, x):
    """Extend a Metal2 track right to the ring's Metal1 band at x and drop a Via1 there."""
    y = snap((track[1] + track[3]) / 2)
    canvas.box("Metal2", track[2] - 0.1, track[1], x + 0.145, track[3])
    cut(canvas, "Via1", x, y)


def netlist_devices(stages, w, l):
    """Every device of the array, one instance per row, switch and bulk device."""
    unit_w, unit_l = unit(w, l)
    pmos, nmos = MOS_LIMITS["pmos"]["model"], MOS_LIMITS["nmos"]["model"]
    devices = []
    for k in range(stages):
        series, _ = stage_shape(k, w, l)
        if series > 1:
            nets = ["VIN"] + [f"S{k}N{index}" for index in range(1, series)] + ["VOUT"]
            for index in range(series):
                devices.append({"name": f"S{k}_{index + 1}", "d": nets[index + 1], "g": gate_net(k), "s": nets[index],
                                "b": "WELL", "model": pmos, "w": unit_w, "l": unit_l, "ng": 1})
            continue
        for index, count in enumerate(stage_rows(k, w, l)):
            devices.append({"name": f"S{k}_{index + 1}", "d": "VOUT", "g": gate_net(k), "s": "VIN", "b": "WELL",
                            "model": pmos, "w": snap(count * unit_w), "l": unit_l, "ng": count})
    for k in range(1, stages):
        devices.append({"name": f"TGP{k}", "d": f"G{k}", "g": f"SELN{k}", "s": "VG", "b": "WELL",
                        "model": pmos, "w": unit_w, "l": SWITCH_LENGTH, "ng": 1})
        devices.append({"name": f"PU{k}", "d": f"G{k}", "g": f"SEL{k}", "s": "WELL", "b": "WELL",
                        "model": pmos, "w": unit_w, "l": SWITCH_LENGTH, "ng": 1})
        devices.append({"name": f"TGN{k}", "d": f"G{k}", "g": f"SEL{k}", "s": "VG", "b": "VSS",
                        "model": nmos, "w": unit_w, "l": SWITCH_LENGTH, "ng": 1})
    devices.append({"name": "MA", "d": "WELL", "g": "VOUT", "s": "VIN", "b": "WELL",
                    "model": pmos, "w": unit_w, "l": SWITCH_LENGTH, "ng": 1})
    devices.append({"name": "MB", "d": "WELL", "g": "VIN", "s": "VOUT", "b": "WELL",
                    "model": pmos, "w": unit_w, "l": SWITCH_LENGTH, "ng": 1})
    devices.append({"name": "MK", "d": "WELL", "g": "VG", "s": "VIN", "b": "WELL",
                    "model": pmos, "w": unit_w, "l": SWITCH_LENGTH, "ng": 1})
    return devices
