"""Switched sense array with its bulk switch."""

import math

from daylight_sense_cells.primitives import guard, mos, names, rhigh
from daylight_sense_cells.primitives.draw import Canvas, contact_row, cut, cut_array, grown, merged_box
from daylight_sense_cells.primitives.row import TRACK_WIDTH, Finger, draw_row, implants
from daylight_sense_cells.tech import LAYERS, MOS_LIMITS, rule, snap

ROW_FINGERS = 64

# Switch and bulk-switch devices share the unit's finger width so that all
# rows keep the same track heights. Their length is this one.
SWITCH_LENGTH = 1.0

# Fingers of each bulk-switch device (Ma, Mb and the keeper Mk), per row of the array
BULK_FINGERS_PER_ROW = 0.5
BULK_FINGERS_MOST = 16

# Widths of the Metal3 gate and VG columns, and the pitch of the gate columns
BUS_WIDTH = 0.6
GATE_PITCH = 1.0

# Space between the slot of one row and the next, which holds a tie stripe
ROW_GAP = 1.0

# Vertical VIN straps on Metal3 and VOUT straps on Metal4, alternating along
# the rows. Every row track meets a strap of its net every STRAP_PITCH.
STRAP_WIDTH = 3.0
STRAP_PITCH = 8.0
STRAP_START = 1.0

# Height of each TopMetal1 feed bar and the space between the two
FEED_HEIGHT = 10.0
FEED_SPACE = rule("TM1.b")

# Sense resistors from the mesh to VIN_S and VOUT_S: w, length and bends of an rhigh
SENSE_RESISTOR = (0.5, 1.0, 0)

# Metal3 lines of the select pins along the bottom edge
CHANNEL_PITCH = 0.8
CHANNEL_WIDTH = 0.28

# Height of a pin shape at the cell's edge
PIN_DEPTH = 0.5


def cell_name(stages, w, l):
    return names.encode("sense_array", stages=stages, w=w, l=l)


def parse(name):
    return names.parameters_of(name, "sense_array")


def ports(stages, w=None, l=None):
    selects = [f"SEL{k}" for k in range(1, stages)]
    return (["VIN", "VOUT", "VG"] + selects + [f"SELN{k}" for k in range(1, stages)]
            + ["VSS", "WELL", "VIN_S", "VOUT_S"])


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


def slot_order(stages, w, l):
    """The stage rows from the bottom up, and how many of them lie below the feed.

    The largest stages sit next to the feed, half of their rows on each side.
    A stage of one row goes to the side that carries fewer fingers so far, so
    the current's centroid stays at the feed.
    """
    below, above = [], []
    weight = {"below": 0.0, "above": 0.0}
    for k in reversed(range(stages)):
        rows = [(k, index, count) for index, count in enumerate(stage_rows(k, w, l))]
        series, _ = stage_shape(k, w, l)
        fingers = sum(count for _, _, count in rows) / series**2
        if len(rows) > 1:
            half = len(rows) // 2
            below += rows[:len(rows) - half]
            above += rows[len(rows) - half:]
            weight["below"] += fingers * (len(rows) - half) / len(rows)
            weight["above"] += fingers * half / len(rows)
            continue
        side = "below" if weight["below"] <= weight["above"] else "above"
        (below if side == "below" else above).extend(rows)
        weight[side] += fingers
    return list(reversed(below)) + above, len(below)


def bulk_fingers(stages, w, l):
    """Fingers of each of Ma, Mb and Mk: more for a larger well."""
    rows = sum(len(stage_rows(k, w, l)) for k in range(stages))
    return max(2, min(BULK_FINGERS_MOST, int(rows * BULK_FINGERS_PER_ROW)))


def strap_positions(x_right):
    """Left edges of the VIN straps and of the VOUT straps over rows that end at x_right."""
    vin, vout = [], []
    x = STRAP_START
    while x + STRAP_PITCH / 2 + STRAP_WIDTH <= x_right + 1e-9:
        vin.append(snap(x))
        vout.append(snap(x + STRAP_PITCH / 2))
        x += STRAP_PITCH
    return vin, vout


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

    count = bulk_fingers(stages, w, l)
    bulk_list = ([Finger("MB", "VOUT", "WELL", "VIN")] * count + [Finger("MA", "WELL", "VIN", "VOUT")] * count
                 + [Finger("MK", "VIN", "WELL", "VG")] * count)
    bulk = row_cell("bulk", "pmos", SWITCH_LENGTH, bulk_list, ["VIN", "VOUT"], ["WELL"])
    order, below_feed = slot_order(stages, w, l)
    stage_slots = []
    for k, index, fingers_in_row in order:
        fingers, local = stage_fingers(k, fingers_in_row, w, l)
        stage_slots.append((k, index, row_cell(f"s{k}_f{fingers_in_row}", "pmos", unit_l, fingers,
                                               ["VIN"], ["VOUT"], local)))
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
    x_right = snap(max(row_right, STRAP_START + STRAP_PITCH / 2 + STRAP_WIDTH))
    vin_straps, vout_straps = strap_positions(x_right)

    # Run every row's VIN and VOUT tracks across the whole strap field
    for _, _, (_, row), y in placed:
        for net in ("VIN", "VOUT"):
            track = shift(row.tracks[net], 0.0, y)
            top.box("Metal2", track[0], track[1], x_right, track[3])

    # Fix the x positions of the gate columns and the switches
    gate_x = {k: snap(x_right + 1.0 + BUS_WIDTH / 2 + (k - 1) * GATE_PITCH) for k in range(1, stages)}
    x_switch = snap(gate_x[stages - 1] + 1.2)

    # Place the PMOS switches beside the first row of their stage
    first_slot = {}
    for slot, (k, index, _) in enumerate(stage_slots, 1):
        first_slot.setdefault(k, slot)
    for k in range(1, stages):
        canvas, row = rows[f"switchp{k}"]
        top.place(canvas.cell, x_switch, base(first_slot[k]))
    switch_rows = [(rows[f"switchp{k}"][1], base(first_slot[k])) for k in range(1, stages)]

    # Close the n-well ring around every PMOS row
    field = (0.0, min(y + row.content[1] for _, _, (_, row), y in placed), x_right,
             max(y + row.content[3] for _, _, (_, row), y in placed))
    pmos_box = merged_box(field, *[shift(row.content, 0.0, y) for _, _, (_, row), y in placed],
                          *[shift(row.content, x_switch, y) for row, y in switch_rows])
    pmos_box = merged_box(pmos_box, *[shift(implant_box(row), 0.0, y) for _, _, (_, row), y in placed],
                          *[shift(implant_box(row), x_switch, y) for row, y in switch_rows])
    ring_inner = grown(pmos_box, mos.RING_MARGIN)
    ring_outer = guard.draw_ring(top, "nwell", ring_inner)
    ring_width = guard.default_width()

    # Run tie stripes between the slots
    stripe_half = ring_width / 2
    for slot in range(len(placed) - 1):
        middle = snap(base(slot) + high + ROW_GAP / 2)
        stripe = (ring_inner[0], middle - stripe_half, ring_inner[2], middle + stripe_half)
        top.box("Activ", *stripe)
        top.box("Metal1", *stripe)
        contact_row(top, stripe[0], stripe[2], stripe[1] + rule("Cnt.c"), enclosure=0.2)

    # Place the NMOS switches beside the well
    well = grown(ring_outer, rule("NW.e1"))
    x_nmos = snap(well[2] + rule("NW.f1") + ring_width + 0.05 + mos.RING_MARGIN + 0.05)
    nmos_boxes = []
    for k in range(1, stages):
        canvas, row = rows[f"switchn{k}"]
        top.place(canvas.cell, x_nmos, base(first_slot[k]))
        nmos_boxes.append(shift(row.content, x_nmos, base(first_slot[k])))

    # Close one substrate ring around the well and the NMOS switches
    substrate_inner = merged_box(grown(well, rule("NW.f1")), grown(merged_box(*nmos_boxes), mos.RING_MARGIN))
    substrate_outer = guard.draw_ring(top, "substrate", substrate_inner)
    top.port("VSS", "Metal1", substrate_outer[0], substrate_outer[1], substrate_outer[2], substrate_outer[1] + ring_width)
    x_vg = snap(substrate_outer[2] + 1.0 + BUS_WIDTH / 2)

    # Cover every device with ThickGateOx
    top.box("ThickGateOx", *grown(substrate_outer, max(rule("TGO.a"), rule("TGO.c"))))

    # Draw the straps over the rows
    strap_low = field[1]
    strap_high = field[3]
    for x in vin_straps:
        top.box("Metal3", x, strap_low, x + STRAP_WIDTH, strap_high)
    for x in vout_straps:
        top.box("Metal4", x, strap_low, x + STRAP_WIDTH, strap_high)

    # Join each row track to the straps of its net
    for _, _, (_, row), y in placed:
        for x in vin_straps:
            join_track(top, shift(row.tracks["VIN"], 0.0, y), x, up_to="Metal3")
        for x in vout_straps:
            join_track(top, shift(row.tracks["VOUT"], 0.0, y), x, up_to="Metal4")

    # Feed both straps from TopMetal1 bars at the current centroid
    feed_y = snap(base(below_feed) + high + ROW_GAP / 2)
    vin_bar = (snap(feed_y - FEED_SPACE / 2 - FEED_HEIGHT), snap(feed_y - FEED_SPACE / 2))
    vout_bar = (snap(feed_y + FEED_SPACE / 2), snap(feed_y + FEED_SPACE / 2 + FEED_HEIGHT))
    for x in vin_straps:
        feed_stack(top, (x, max(vin_bar[0], strap_low), x + STRAP_WIDTH, min(vin_bar[1], strap_high)), "Metal3")
    for x in vout_straps:
        feed_stack(top, (x, max(vout_bar[0], strap_low), x + STRAP_WIDTH, min(vout_bar[1], strap_high)), "Metal4")

    # Wire the rows' gates
    gate_spans = {}
    vg_low = None
    for role, key, (canvas, row), y in placed:
        if role == "bulk":
            tie_to_ring(top, shift(row.tracks["WELL"], 0.0, y), ring_inner[2] + stripe_half)
            gate_to_strap(top, shift(row.gate_straps["VIN"], 0.0, y), vin_straps, "Metal3")
            gate_to_strap(top, shift(row.gate_straps["VOUT"], 0.0, y), vout_straps, "Metal4")
            keeper = shift(row.gate_straps["VG"], 0.0, y)
            strap_to(top, keeper, x_vg, "right")
            vg_low = (keeper[1] + keeper[3]) / 2
            continue
        k = key[0]
        strap = shift(row.gate_straps[gate_net(k)], 0.0, y)
        if k == 0:
            strap_to(top, strap, x_vg, "right")
            continue
        strap_to(top, strap, gate_x[k], "right")
        centre = (strap[1] + strap[3]) / 2
        low_y, high_y = gate_spans.get(k, (centre, centre))
        gate_spans[k] = (min(low_y, centre), max(high_y, centre))

    # Wire the switches
    select_lines = {}
    for k in range(1, stages):
        y = base(first_slot[k])
        _, prow = rows[f"switchp{k}"]
        _, nrow = rows[f"switchn{k}"]
        gate_track = shift(nrow.tracks[f"G{k}"], x_nmos, y)
        top.box("Metal2", gate_x[k] - 0.145, gate_track[1], gate_track[2], gate_track[3])
        cut(top, "Via2", gate_x[k], (gate_track[1] + gate_track[3]) / 2)
        centre = (gate_track[1] + gate_track[3]) / 2
        low_y, high_y = gate_spans[k]
        gate_spans[k] = (min(low_y, centre), max(high_y, centre))
        vg_track = shift(prow.tracks["VG"], x_switch, y)
        wire_to(top, vg_track, x_vg, "right")
        tie_to_ring(top, shift(prow.tracks["WELL"], x_switch, y), ring_inner[2] + stripe_half)
        select_lines[k] = (shift(prow.gate_straps[f"SEL{k}"], x_switch, y),
                           shift(nrow.gate_straps[f"SEL{k}"], x_nmos, y),
                           shift(prow.gate_straps[f"SELN{k}"], x_switch, y))

    # Draw the gate column segments
    for k, (low_y, high_y) in gate_spans.items():
        x = gate_x[k]
        top.box("Metal3", x - BUS_WIDTH / 2, low_y - BUS_WIDTH / 2, x + BUS_WIDTH / 2, high_y + BUS_WIDTH / 2)

    # Place the sense resistors above the substrate ring
    middle = len(vin_straps) // 2
    sense = sense_resistor_cell(layout, top.cell.name)
    y_resistor = snap(substrate_outer[3] + 1.0 + SENSE_TIE_DEPTH)
    vin_s = place_sense(top, sense, vin_straps[middle] + STRAP_WIDTH / 2, y_resistor, "Metal3", strap_high, substrate_outer, ring_width)
    vout_s = place_sense(top, sense, vout_straps[middle] + STRAP_WIDTH / 2, y_resistor, "Metal4", strap_high, substrate_outer, ring_width)

    # Route the select pairs down to the bottom edge
    x_channel = snap(x_vg + BUS_WIDTH / 2 + 1.0 + CHANNEL_WIDTH / 2)
    line_x = {}
    for k in range(1, stages):
        line_x[f"SEL{k}"] = snap(x_channel + (2 * k - 2) * CHANNEL_PITCH)
        line_x[f"SELN{k}"] = snap(x_channel + (2 * k - 1) * CHANNEL_PITCH)
    line_tops = {}
    for k, (select_p, select_n, select_bar) in select_lines.items():
        centre_y = snap((select_p[1] + select_p[3]) / 2)
        cut(top, "Via1", snap(select_p[2] - 0.2), centre_y)
        cut(top, "Via1", snap(select_n[0] + 0.2), centre_y)
        top.box("Metal2", snap(select_p[2] - 0.2) - 0.145, centre_y - TRACK_WIDTH / 2,
                line_x[f"SEL{k}"] + 0.145, centre_y + TRACK_WIDTH / 2)
        cut(top, "Via2", line_x[f"SEL{k}"], centre_y)
        line_tops[f"SEL{k}"] = centre_y + 0.145

        # Lift the complement above the strap level, clear of the select wire
        bar_x = snap((select_bar[0] + select_bar[2]) / 2)
        lifted = snap(select_bar[3] + 0.4)
        cut(top, "Via1", bar_x, centre_y)
        top.box("Metal2", bar_x - 0.145, centre_y - 0.145, bar_x + 0.145, lifted + TRACK_WIDTH / 2)
        top.box("Metal2", bar_x - 0.145, lifted - TRACK_WIDTH / 2, line_x[f"SELN{k}"] + 0.145, lifted + TRACK_WIDTH / 2)
        cut(top, "Via2", line_x[f"SELN{k}"], lifted)
        line_tops[f"SELN{k}"] = lifted + 0.145

    # Fix the cell's extent, then run the pins out to its edges
    extent = top.bbox()
    y_top = snap(max(vin_s[1], vout_s[1]) + 1.0)
    y_bottom = extent[1]
    x_left = extent[0]
    x_end = snap(line_x[f"SELN{stages - 1}"] + CHANNEL_WIDTH / 2 + 1.0)
    half = CHANNEL_WIDTH / 2
    for name, x in line_x.items():
        top.box("Metal3", x - half, y_bottom, x + half, line_tops[name])
        top.port(name, "Metal3", x - half, y_bottom, x + half, y_bottom + PIN_DEPTH)
    top.box("Metal3", x_vg - BUS_WIDTH / 2, vg_low - BUS_WIDTH / 2, x_vg + BUS_WIDTH / 2, y_top)
    top.port("VG", "Metal3", x_vg - BUS_WIDTH / 2, y_top - PIN_DEPTH, x_vg + BUS_WIDTH / 2, y_top)
    for name, (x, y) in (("VIN_S", vin_s), ("VOUT_S", vout_s)):
        top.box("Metal3", x - half, y, x + half, y_top)
        top.port(name, "Metal3", x - half, y_top - PIN_DEPTH, x + half, y_top)
    top.box("TopMetal1", x_left, vin_bar[0], x_right, vin_bar[1])
    top.port("VIN", "TopMetal1", x_left, vin_bar[0], x_left + PIN_DEPTH * 4, vin_bar[1])
    top.box("TopMetal1", 0.0, vout_bar[0], x_end, vout_bar[1])
    top.port("VOUT", "TopMetal1", x_end - PIN_DEPTH * 4, vout_bar[0], x_end, vout_bar[1])
    well_track = shift(bulk[1].tracks["WELL"], 0.0, 0.0)
    well_tie = top.box("Metal2", x_left, well_track[1], well_track[0] + 0.1, well_track[3])
    cut(top, "Via1", snap(ring_outer[0] + ring_width / 2), snap((well_track[1] + well_track[3]) / 2))
    top.port("WELL", "Metal2", x_left, well_tie[1], x_left + PIN_DEPTH, well_tie[3])
    return top.cell


# Depth of the sense resistor's substrate tie below its body, from the rhigh primitive
SENSE_TIE_DEPTH = snap(rhigh.TIE_SPACE + guard.default_width() + max(rule("Rhi.c"), rule("Rhi.e"), rule("Sal.c"))
                       + rhigh.head_length())


def sense_resistor_cell(layout, owner):
    """The rhigh primitive of the sense resistors, without its own port labels."""
    name = f"{owner}_sense"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = rhigh.draw(layout, *SENSE_RESISTOR)
    cell.name = name
    for layer in ("Metal1.pin", "Metal1.text"):
        cell.shapes(layout.layer(*LAYERS[layer])).clear()
    return cell


def place_sense(canvas, cell, x, y, strap_layer, strap_top, substrate_outer, ring_width):
    """Place one sense resistor over a strap's end; return where its far end leaves (x, y).

    The resistor's near head joins the strap, its tie joins the substrate
    ring, and its far head is the sense pin's net.
    """
    layout = canvas.layout
    width = SENSE_RESISTOR[0]
    canvas.place(cell, x - width / 2, y)
    metal = layout.layer(*LAYERS["Metal1"])
    heads = sorted((shape.box for shape in cell.shapes(metal).each()), key=lambda box: box.bottom)
    tie, near, far = heads[0], heads[1], heads[2]
    dbu = layout.dbu
    near_y = snap(y + (near.bottom + near.top) * dbu / 2)
    far_y = snap(y + (far.bottom + far.top) * dbu / 2)
    tie_top = snap(y + tie.top * dbu)

    # Tie the resistor's substrate strip to the ring
    canvas.box("Metal1", x - 0.45, substrate_outer[3] - ring_width, x + 0.45, tie_top)

    # Join the near head to the strap
    via = snap(near_y - 0.5)
    cut(canvas, "Via1", x, near_y)
    canvas.box("Metal2", x - 0.195, via - 0.195, x + 0.195, near_y + 0.195)
    via_to_strap(canvas, x, via, strap_layer)
    canvas.box(strap_layer, x - STRAP_WIDTH / 2, strap_top, x + STRAP_WIDTH / 2, via + 0.195)

    # Lift the far head to Metal3
    lifted = snap(far_y + 0.5)
    cut(canvas, "Via1", x, far_y)
    canvas.box("Metal2", x - 0.195, far_y - 0.195, x + 0.195, lifted + 0.195)
    cut(canvas, "Via2", x, lifted)
    return x, lifted - 0.145


def join_track(canvas, track, x, up_to):
    """Via a Metal2 row track up to the strap whose left edge is at x."""
    y = snap((track[1] + track[3]) / 2)
    half = rule("V2.a") / 2
    box = (x + 0.05, y - half, x + STRAP_WIDTH - 0.05, y + half)
    cut_array(canvas, "Via2", box, rule("V2.a"), rule("V2.b"), 0.0)
    if up_to == "Metal4":
        canvas.box("Metal3", x, y - 0.195, x + STRAP_WIDTH, y + 0.195)
        cut_array(canvas, "Via3", box, rule("V3.a"), rule("V3.b"), 0.0)


def feed_stack(canvas, box, strap_layer):
    """Stack vias from a strap up to the TopMetal1 bar over the box."""
    inner = grown(box, -0.05)
    if strap_layer == "Metal3":
        canvas.box("Metal4", *box)
        cut_array(canvas, "Via3", inner, rule("V3.a"), rule("V3.b1"), 0.0)
    canvas.box("Metal5", *box)
    cut_array(canvas, "Via4", inner, rule("V4.a"), rule("V4.b1"), 0.0)
    top_inner = (box[0] + rule("TV1.c"), box[1] + rule("TV1.d"), box[2] - rule("TV1.c"), box[3] - rule("TV1.d"))
    cut_array(canvas, "TopVia1", top_inner, rule("TV1.a"), rule("TV1.b"), 0.0)


def gate_to_strap(canvas, strap, straps, strap_layer):
    """Join a bulk-switch gate strap to the first strap of its net that it crosses.

    A Via1 lands on the gate strap and a Via2 0.4 um to its right on the
    strap, so the two need an overlap of the gate strap with the strap
    shifted left by that step.
    """
    for x in straps:
        low = max(strap[0] + 0.145, x + 0.15 - 0.4)
        high = min(strap[2] - 0.145, x + STRAP_WIDTH - 0.15 - 0.4)
        if low <= high:
            break
    else:
        raise ValueError(f"no strap on {strap_layer} crosses the gate strap at x {strap[0]} to {strap[2]} um")
    y = snap((strap[1] + strap[3]) / 2)
    left = snap((low + high) / 2)
    right = snap(left + 0.4)
    cut(canvas, "Via1", left, y)
    canvas.box("Metal2", left - 0.145, y - 0.145, right + 0.145, y + 0.145)
    via_to_strap(canvas, right, y, strap_layer)


def via_to_strap(canvas, x, y, strap_layer):
    """Drop a Via2 from Metal2 at (x, y), and on to Metal4 through a Metal3 pad where the strap is there."""
    cut(canvas, "Via2", x, y)
    if strap_layer == "Metal4":
        canvas.box("Metal3", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        canvas.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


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
    count = bulk_fingers(stages, w, l)
    for name, gate, source in (("MA", "VOUT", "VIN"), ("MB", "VIN", "VOUT"), ("MK", "VG", "VIN")):
        devices.append({"name": name, "d": "WELL", "g": gate, "s": source, "b": "WELL",
                        "model": pmos, "w": snap(count * unit_w), "l": SWITCH_LENGTH, "ng": count})
    width, length, bends = SENSE_RESISTOR
    for name, plus, minus in (("RSI", "VIN", "VIN_S"), ("RSO", "VOUT", "VOUT_S")):
        devices.append({"name": name, "pins": [plus, minus, "VSS"], "model": "rhigh",
                        "parameters": {"w": width, "l": length, "b": bends}})
    return devices
