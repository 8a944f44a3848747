"""Switched sense array with its bulk switch."""

import math
from dataclasses import dataclass

from daylight_sense_cells.primitives import guard, mos, names, rhigh
from daylight_sense_cells.primitives.draw import WELL_TIE_PITCH, Canvas, contact_row, cut, cut_array, grown, merged_box
from daylight_sense_cells.primitives.row import TRACK_WIDTH, Finger, Row, draw_row, implants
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


@dataclass(frozen=True)
class RowCell:
    """A row drawn once as a cell of its own."""

    canvas: Canvas
    row: Row


@dataclass(frozen=True)
class PlacedRow:
    """A row cell placed in the array with its origin at (x, y)."""

    role: str              # bulk, stage, pswitch or nswitch
    stage: int | None      # k of a stage row or a switch
    index: int | None      # row of the stage, from slot_order
    canvas: Canvas
    row: Row
    y: float
    x: float = 0.0

    def moved(self, box):
        return shift(box, self.x, self.y)

    def track(self, net):
        return self.moved(self.row.tracks[net])

    def gate_strap(self, net):
        return self.moved(self.row.gate_straps[net])

    def content(self):
        return self.moved(self.row.content)

    def implant(self):
        return self.moved(implant_box(self.row))


@dataclass
class Plan:
    """What the parts of draw() pass on, each part filling in its own fields."""

    # Set by place_rows
    stages: int
    rows: dict             # row cell name -> RowCell
    placed: list           # PlacedRow of the bulk switch, then the stage rows from the bottom up
    pmos_switches: dict    # k -> PlacedRow
    pitch: float
    high: float            # top of the tallest row content
    below_feed: int        # stage rows below the feed
    x_right: float
    vin_straps: list
    vout_straps: list
    gate_x: dict           # k -> x of the gate column

    # Set by draw_wells
    ring_inner: tuple = None
    ring_outer: tuple = None
    ring_width: float = None
    nmos_switches: dict = None
    substrate_outer: tuple = None
    x_vg: float = None

    # Set by draw_straps
    vin_bar: tuple = None  # (bottom, top) of the TopMetal1 feed bar
    vout_bar: tuple = None
    vin_s: tuple = None    # (x, y) where the sense resistor's far end leaves
    vout_s: tuple = None

    def slot_y(self, slot):
        return snap(slot * self.pitch)

    def gap_middle(self, slot):
        """Middle of the gap above a slot, where a tie stripe or the feed runs."""
        return snap(self.slot_y(slot) + self.high + ROW_GAP / 2)

    @property
    def field(self):
        """The strap field: the rows' height from x 0 to x_right."""
        return (0.0, min(entry.content()[1] for entry in self.placed), self.x_right,
                max(entry.content()[3] for entry in self.placed))

    @property
    def tie_x(self):
        """Middle of the n-well ring's right band."""
        return self.ring_inner[2] + self.ring_width / 2


@dataclass(frozen=True)
class SelectGates:
    """Gate straps of one stage's switches, driven by its select pair."""

    select_pmos: tuple     # SEL on the pull-up
    select_nmos: tuple     # SEL on the NMOS pass device
    complement: tuple      # SELN on the PMOS pass device


def draw(layout, stages, w, l):
    """Draw the sense array as a new cell of the layout; return the cell."""
    if stages < 2:
        raise ValueError("a sense array needs at least two stages")
    top = Canvas(layout, cell_name(stages, w, l))
    plan = place_rows(top, stages, w, l)
    draw_wells(top, plan)
    draw_straps(top, plan)
    route_selects(top, plan)
    return top.cell


def place_rows(top, stages, w, l):
    """Draw each kind of row once and place the bulk switch, the stage rows and the PMOS switches."""
    unit_w, unit_l = unit(w, l)
    rows = {}

    # Draw each kind of row once
    def row_cell(name, kind, length, fingers, lower, upper, local=()):
        if name not in rows:
            canvas = Canvas(top.layout, f"{top.cell.name}_{name}")
            row = draw_row(canvas, kind, unit_w, length, fingers, lower, upper, local_nets=local)
            implants(canvas, row)
            rows[name] = RowCell(canvas, row)
        return rows[name]

    count = bulk_fingers(stages, w, l)
    bulk_list = ([Finger("MB", "VOUT", "WELL", "VIN")] * count + [Finger("MA", "WELL", "VIN", "VOUT")] * count
                 + [Finger("MK", "VIN", "WELL", "VG")] * count)
    bulk = row_cell("bulk", "pmos", SWITCH_LENGTH, bulk_list, ["VIN", "VOUT"], ["WELL"])
    order, below_feed = slot_order(stages, w, l)
    stage_cells = []
    for k, index, fingers_in_row in order:
        fingers, local = stage_fingers(k, fingers_in_row, w, l)
        stage_cells.append(row_cell(f"s{k}_f{fingers_in_row}", "pmos", unit_l, fingers, ["VIN"], ["VOUT"], local))
    for k in range(1, stages):
        row_cell(f"switchp{k}", "pmos", SWITCH_LENGTH, [Finger("TGP", "VG", f"G{k}", f"SELN{k}"), Finger("PU", f"G{k}", "WELL", f"SEL{k}")],
                 ["VG", "WELL"], [f"G{k}"])
        row_cell(f"switchn{k}", "nmos", SWITCH_LENGTH, [Finger("TGN", "VG", f"G{k}", f"SEL{k}")], ["VG"], [f"G{k}"])

    # Find the common slot pitch
    low = min(cell.row.content[1] for cell in rows.values())
    high = max(cell.row.content[3] for cell in rows.values())
    pitch = snap(high - low + ROW_GAP)
    slot_y = lambda slot: snap(slot * pitch)

    # Lay the bulk switch and the stage rows
    placed = [PlacedRow("bulk", None, None, bulk.canvas, bulk.row, 0.0)]
    for slot, ((k, index, _), cell) in enumerate(zip(order, stage_cells), 1):
        placed.append(PlacedRow("stage", k, index, cell.canvas, cell.row, slot_y(slot)))
    for entry in placed:
        top.place(entry.canvas.cell, 0.0, entry.y)
    row_right = max(entry.row.device_activ[2] for entry in placed)
    x_right = snap(max(row_right, STRAP_START + STRAP_PITCH / 2 + STRAP_WIDTH))
    vin_straps, vout_straps = strap_positions(x_right)

    # Fix the x positions of the gate columns and the switches
    gate_x = {k: snap(x_right + 1.0 + BUS_WIDTH / 2 + (k - 1) * GATE_PITCH) for k in range(1, stages)}
    x_switch = snap(gate_x[stages - 1] + 1.2)

    # Place the PMOS switches beside the first row of their stage
    first_slot = {}
    for slot, (k, _, _) in enumerate(order, 1):
        first_slot.setdefault(k, slot)
    pmos_switches = {}
    for k in range(1, stages):
        cell = rows[f"switchp{k}"]
        top.place(cell.canvas.cell, x_switch, slot_y(first_slot[k]))
        pmos_switches[k] = PlacedRow("pswitch", k, None, cell.canvas, cell.row, slot_y(first_slot[k]), x_switch)

    return Plan(stages=stages, rows=rows, placed=placed, pmos_switches=pmos_switches, pitch=pitch, high=high,
                below_feed=below_feed, x_right=x_right, vin_straps=vin_straps, vout_straps=vout_straps, gate_x=gate_x)


def draw_wells(top, plan):
    """Close the n-well ring with its tie stripes, place the NMOS switches and close the substrate ring."""

    # Close the n-well ring around every PMOS row
    pmos_rows = plan.placed + list(plan.pmos_switches.values())
    pmos_box = merged_box(plan.field, *[entry.content() for entry in pmos_rows])
    pmos_box = merged_box(pmos_box, *[entry.implant() for entry in pmos_rows])
    plan.ring_inner = grown(pmos_box, mos.RING_MARGIN)
    plan.ring_outer = guard.draw_ring(top, "nwell", plan.ring_inner)
    plan.ring_width = guard.default_width()

    # Run tie stripes between the slots
    stripe_half = plan.ring_width / 2
    for slot in range(len(plan.placed) - 1):
        middle = plan.gap_middle(slot)
        stripe = (plan.ring_inner[0], middle - stripe_half, plan.ring_inner[2], middle + stripe_half)
        top.box("Activ", *stripe)
        top.box("Metal1", *stripe)
        contact_row(top, stripe[0], stripe[2], stripe[1] + rule("Cnt.c"), enclosure=0.2, pitch=WELL_TIE_PITCH)

    # Place the NMOS switches beside the well
    well = grown(plan.ring_outer, rule("NW.e1"))
    x_nmos = snap(well[2] + rule("NW.f1") + plan.ring_width + 0.05 + mos.RING_MARGIN + 0.05)
    plan.nmos_switches = {}
    for k, pswitch in plan.pmos_switches.items():
        cell = plan.rows[f"switchn{k}"]
        top.place(cell.canvas.cell, x_nmos, pswitch.y)
        plan.nmos_switches[k] = PlacedRow("nswitch", k, None, cell.canvas, cell.row, pswitch.y, x_nmos)

    # Close one substrate ring around the well and the NMOS switches
    nmos_box = merged_box(*[entry.content() for entry in plan.nmos_switches.values()])
    substrate_inner = merged_box(grown(well, rule("NW.f1")), grown(nmos_box, mos.RING_MARGIN))
    outer = guard.draw_ring(top, "substrate", substrate_inner)
    plan.substrate_outer = outer
    top.port("VSS", "Metal1", outer[0], outer[1], outer[2], outer[1] + plan.ring_width)
    plan.x_vg = snap(outer[2] + 1.0 + BUS_WIDTH / 2)

    # Cover every device with ThickGateOx
    top.box("ThickGateOx", *grown(outer, max(rule("TGO.a"), rule("TGO.c"))))


def draw_straps(top, plan):
    """Draw the VIN and VOUT straps, join the rows to them, feed them from TopMetal1 and hang the sense resistors off them."""
    _, strap_low, _, strap_high = plan.field

    # Run every row's VIN and VOUT tracks across the whole strap field
    for entry in plan.placed:
        for net in ("VIN", "VOUT"):
            track = entry.track(net)
            top.box("Metal2", track[0], track[1], plan.x_right, track[3])

    # Draw the straps over the rows
    for x in plan.vin_straps:
        top.box("Metal3", x, strap_low, x + STRAP_WIDTH, strap_high)
    for x in plan.vout_straps:
        top.box("Metal4", x, strap_low, x + STRAP_WIDTH, strap_high)

    # Join each row track to the straps of its net
    for entry in plan.placed:
        for x in plan.vin_straps:
            join_track(top, entry.track("VIN"), x, up_to="Metal3")
        for x in plan.vout_straps:
            join_track(top, entry.track("VOUT"), x, up_to="Metal4")

    # Feed both straps from TopMetal1 bars at the current centroid
    feed_y = plan.gap_middle(plan.below_feed)
    plan.vin_bar = (snap(feed_y - FEED_SPACE / 2 - FEED_HEIGHT), snap(feed_y - FEED_SPACE / 2))
    plan.vout_bar = (snap(feed_y + FEED_SPACE / 2), snap(feed_y + FEED_SPACE / 2 + FEED_HEIGHT))
    for x in plan.vin_straps:
        feed_stack(top, (x, max(plan.vin_bar[0], strap_low), x + STRAP_WIDTH, min(plan.vin_bar[1], strap_high)), "Metal3")
    for x in plan.vout_straps:
        feed_stack(top, (x, max(plan.vout_bar[0], strap_low), x + STRAP_WIDTH, min(plan.vout_bar[1], strap_high)), "Metal4")

    # Place the sense resistors above the substrate ring
    middle = len(plan.vin_straps) // 2
    sense = sense_resistor_cell(top.layout, top.cell.name)
    y_resistor = snap(plan.substrate_outer[3] + 1.0 + SENSE_TIE_DEPTH)
    plan.vin_s = place_sense(top, sense, plan.vin_straps[middle] + STRAP_WIDTH / 2, y_resistor, "Metal3", strap_high,
                             plan.substrate_outer, plan.ring_width)
    plan.vout_s = place_sense(top, sense, plan.vout_straps[middle] + STRAP_WIDTH / 2, y_resistor, "Metal4", strap_high,
                              plan.substrate_outer, plan.ring_width)


def route_selects(top, plan):
    """Wire the gates and the switches, route the select pairs and run the pins out to the cell's edges."""
    gate_spans, vg_low = wire_gates(top, plan)
    selects = wire_switches(top, plan, gate_spans)

    # Draw the gate column segments
    for k, (low_y, high_y) in gate_spans.items():
        x = plan.gate_x[k]
        top.box("Metal3", x - BUS_WIDTH / 2, low_y - BUS_WIDTH / 2, x + BUS_WIDTH / 2, high_y + BUS_WIDTH / 2)

    line_x, line_tops = run_select_lines(top, plan, selects)
    draw_pins(top, plan, line_x, line_tops, vg_low)


def widen_span(spans, k, y):
    """Stretch the span of gate column k to reach y."""
    low_y, high_y = spans.get(k, (y, y))
    spans[k] = (min(low_y, y), max(high_y, y))


def wire_gates(top, plan):
    """Wire the rows' gates; return the gate columns' spans and the height of the keeper's VG strap."""
    gate_spans = {}
    vg_low = None
    for entry in plan.placed:
        if entry.role == "bulk":
            tie_to_ring(top, entry.track("WELL"), plan.tie_x)
            gate_to_strap(top, entry.gate_strap("VIN"), plan.vin_straps, "Metal3")
            gate_to_strap(top, entry.gate_strap("VOUT"), plan.vout_straps, "Metal4")
            keeper = entry.gate_strap("VG")
            strap_to(top, keeper, plan.x_vg, "right")
            vg_low = (keeper[1] + keeper[3]) / 2
            continue
        k = entry.stage
        strap = entry.gate_strap(gate_net(k))
        if k == 0:
            strap_to(top, strap, plan.x_vg, "right")
            continue
        strap_to(top, strap, plan.gate_x[k], "right")
        widen_span(gate_spans, k, (strap[1] + strap[3]) / 2)
    return gate_spans, vg_low


def wire_switches(top, plan, gate_spans):
    """Wire each stage's switches to its gate column, VG and the well; return their select gates."""
    selects = {}
    for k in range(1, plan.stages):
        pswitch = plan.pmos_switches[k]
        nswitch = plan.nmos_switches[k]
        gate_track = nswitch.track(f"G{k}")
        top.box("Metal2", plan.gate_x[k] - 0.145, gate_track[1], gate_track[2], gate_track[3])
        cut(top, "Via2", plan.gate_x[k], (gate_track[1] + gate_track[3]) / 2)
        widen_span(gate_spans, k, (gate_track[1] + gate_track[3]) / 2)
        wire_to(top, pswitch.track("VG"), plan.x_vg, "right")
        tie_to_ring(top, pswitch.track("WELL"), plan.tie_x)
        selects[k] = SelectGates(pswitch.gate_strap(f"SEL{k}"), nswitch.gate_strap(f"SEL{k}"),
                                 pswitch.gate_strap(f"SELN{k}"))
    return selects


def run_select_lines(top, plan, selects):
    """Route each select pair to its Metal3 channel; return the channels' x and the tops of their lines."""
    x_channel = snap(plan.x_vg + BUS_WIDTH / 2 + 1.0 + CHANNEL_WIDTH / 2)
    line_x = {}
    for k in range(1, plan.stages):
        line_x[f"SEL{k}"] = snap(x_channel + (2 * k - 2) * CHANNEL_PITCH)
        line_x[f"SELN{k}"] = snap(x_channel + (2 * k - 1) * CHANNEL_PITCH)
    line_tops = {}
    for k, gates in selects.items():
        select_p, select_n, select_bar = gates.select_pmos, gates.select_nmos, gates.complement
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
    return line_x, line_tops


def draw_pins(top, plan, line_x, line_tops, vg_low):
    """Fix the cell's extent, then run the select lines, VG, the sense pins, the feed bars and WELL out to its edges."""
    extent = top.bbox()
    y_top = snap(max(plan.vin_s[1], plan.vout_s[1]) + 1.0)
    y_bottom = extent[1]
    x_left = extent[0]
    x_end = snap(line_x[f"SELN{plan.stages - 1}"] + CHANNEL_WIDTH / 2 + 1.0)
    half = CHANNEL_WIDTH / 2
    x_vg = plan.x_vg

    # Run the select lines down to the bottom edge
    for name, x in line_x.items():
        top.box("Metal3", x - half, y_bottom, x + half, line_tops[name])
        top.port(name, "Metal3", x - half, y_bottom, x + half, y_bottom + PIN_DEPTH)

    # Run VG and the sense pins up to the top edge
    top.box("Metal3", x_vg - BUS_WIDTH / 2, vg_low - BUS_WIDTH / 2, x_vg + BUS_WIDTH / 2, y_top)
    top.port("VG", "Metal3", x_vg - BUS_WIDTH / 2, y_top - PIN_DEPTH, x_vg + BUS_WIDTH / 2, y_top)
    for name, (x, y) in (("VIN_S", plan.vin_s), ("VOUT_S", plan.vout_s)):
        top.box("Metal3", x - half, y, x + half, y_top)
        top.port(name, "Metal3", x - half, y_top - PIN_DEPTH, x + half, y_top)

    # Draw the feed bars, VIN out to the left edge and VOUT to the right
    vin_bar, vout_bar = plan.vin_bar, plan.vout_bar
    top.box("TopMetal1", x_left, vin_bar[0], plan.x_right, vin_bar[1])
    top.port("VIN", "TopMetal1", x_left, vin_bar[0], x_left + PIN_DEPTH * 4, vin_bar[1])
    top.box("TopMetal1", 0.0, vout_bar[0], x_end, vout_bar[1])
    top.port("VOUT", "TopMetal1", x_end - PIN_DEPTH * 4, vout_bar[0], x_end, vout_bar[1])

    # Run the bulk switch's WELL track out to the left edge through the ring
    well_track = plan.placed[0].track("WELL")
    well_tie = top.box("Metal2", x_left, well_track[1], well_track[0] + 0.1, well_track[3])
    cut(top, "Via1", snap(plan.ring_outer[0] + plan.ring_width / 2), snap((well_track[1] + well_track[3]) / 2))
    top.port("WELL", "Metal2", x_left, well_tie[1], x_left + PIN_DEPTH, well_tie[3])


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
