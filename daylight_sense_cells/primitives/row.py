"""Row of MOS fingers with its wiring."""

from dataclasses import dataclass, field

from daylight_sense_cells.primitives.draw import contact_row, grown, merged_box
from daylight_sense_cells.tech import MOS_LIMITS, rule, snap

DUMMY = None

# Metal2 track width and pitch. The pitch leaves M2.b between tracks with
# room for the Via1 landing.
TRACK_WIDTH = snap(max(rule("M2.a"), rule("V1.a") + 2 * 0.005))
TRACK_PITCH = snap(TRACK_WIDTH + rule("M2.b") + 0.05)

# Metal1 strip width over a diffusion: wide enough for V1.c on both sides
STRIP_WIDTH = snap(rule("V1.a") + 2 * rule("V1.c"))


@dataclass
class Finger:
    device: object
    source: str
    drain: str
    gate: str


@dataclass
class Row:
    """What a drawn row offers its caller."""

    kind: str
    w: float
    l: float
    tracks: dict = field(default_factory=dict)       # net -> (x1, y1, x2, y2) of its Metal2 track
    gate_straps: dict = field(default_factory=dict)  # gate net -> Metal1 strap box
    dummy_bars: list = field(default_factory=list)   # Metal1 bars of dummy fingers
    device_activ: tuple = None                       # box around all Activ of the row
    content: tuple = None                            # box around everything drawn
    islands: list = field(default_factory=list)      # (x1, x2) of each Activ island
    gates: list = field(default_factory=list)        # (x1, x2, device) of each finger


def check_size(kind, w, l):
    """Refuse sizes the kit's 3.3 V models do not cover."""
    if kind not in MOS_LIMITS:
        raise ValueError(f"unknown MOS type {kind!r}; use nmos or pmos")
    limits = MOS_LIMITS[kind]
    if w < limits["min_w"] - 1e-9 or w > limits["max_w"] + 1e-9:
        raise ValueError(f"finger width {w} um of {limits['model']} lies outside "
                         f"{limits['min_w']} um to {limits['max_w']} um")
    if l < limits["min_l"] - 1e-9:
        raise ValueError(f"length {l} um of {limits['model']} is under {limits['min_l']} um")
    if abs(snap(w) - w) > 1e-9 or abs(snap(l) - l) > 1e-9:
        raise ValueError(f"W {w} um and L {l} um must lie on the {0.005} um grid")


def orient(fingers, share):
    """Split fingers into islands and give each finger its left and right net.

    Returns a list of islands, each a list of (finger, left net, right net).
    A finger is turned so that its left diffusion carries the net of the
    right diffusion before it; where no turn fits, or sharing is off, a new
    island starts. At an island's start the finger is turned to suit the
    next finger where it can.
    """
    islands = []
    for index, finger in enumerate(fingers):
        options = [(finger.source, finger.drain), (finger.drain, finger.source)]
        if islands and share:
            last_right = islands[-1][-1][2]
            fitting = [option for option in options if option[0] == last_right]
            if fitting:
                islands[-1].append((finger, *fitting[0]))
                continue
        if index + 1 < len(fingers):
            following = fingers[index + 1]
            wanted = {following.source, following.drain}
            options.sort(key=lambda option: option[1] not in wanted)
        islands.append([(finger, *options[0])])
    return islands


def draw_row(canvas, kind, w, l, fingers, lower_nets, upper_nets, share=True, dummy_net=None, local_nets=(),
             wire_dummy_diffusions=False):
    """Draw a row of fingers with its tracks and gate straps; return a Row.

    lower_nets and upper_nets list, nearest the Activ first, the diffusion
    nets wired to tracks below and above the row. A diffusion of one of the
    local_nets, the inner node of a series stack, gets neither contact nor
    strip. Dummy fingers carry dummy_net on every terminal and are left to
    the caller to tie. The fingers of each gate net must be neighbours, since
    each gate net has one strap. With wire_dummy_diffusions set, a dummy
    finger keeps the diffusion nets of its Finger, and only a diffusion on
    dummy_net joins the dummy's bar.
    """
    check_size(kind, w, l)
    end = snap(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"))        # end diffusion, the models' z1
    inner = snap(2 * rule("Cnt.f") + rule("Cnt.a"))                  # shared diffusion, the models' z2
    break_space = rule("Act.b")
    row = Row(kind=kind, w=w, l=l)

    def joins_bar(finger, net):
        if wire_dummy_diffusions:
            return net == dummy_net
        return finger.device is DUMMY

    # Place islands, gates and diffusions along x
    diffusions = []   # (x centre, net, joins a dummy bar)
    x = 0.0
    for island in orient(fingers, share):
        start = x
        first, first_net = island[0][0], island[0][1]
        diffusions.append((x + end - rule("Cnt.f") - rule("Cnt.a") / 2, first_net, joins_bar(first, first_net)))
        x += end
        for position, (finger, left, right) in enumerate(island):
            row.gates.append((x, x + l, finger))
            x += l
            last = position == len(island) - 1
            step = end if last else inner
            diffusions.append((x + rule("Cnt.f") + rule("Cnt.a") / 2, right, joins_bar(finger, right)))
            x += step
        canvas.box("Activ", start, 0, x, w)
        row.islands.append((start, x))
        x += break_space
    row.device_activ = (row.islands[0][0], 0, row.islands[-1][1], w)

    # Contact every diffusion
    half = rule("Cnt.a") / 2
    contact_low, contact_high = None, None
    for centre, net, _ in diffusions:
        if net in local_nets:
            continue
        ys = contact_row(canvas, 0, w, centre - half, vertical=True)
        contact_low, contact_high = ys[0] - half, ys[-1] + half

    # Place the Metal2 tracks
    via_half = rule("V1.a") / 2
    track_x1 = row.device_activ[0]
    track_x2 = row.device_activ[2]
    lower_y = {}
    top_of_lower = snap(min(-rule("Gat.c"), contact_low - rule("M1.c1")) - rule("M1.b"))
    for index, net in enumerate(lower_nets):
        y_top = snap(top_of_lower - index * TRACK_PITCH)
        lower_y[net] = y_top - TRACK_WIDTH / 2
        row.tracks[net] = canvas.box("Metal2", track_x1, y_top - TRACK_WIDTH, track_x2, y_top)
    upper_y = {}
    bottom_of_upper = snap(max(w + rule("Gat.d"), contact_high + rule("M1.c1")) + rule("M1.b"))
    for index, net in enumerate(upper_nets):
        y_bottom = snap(bottom_of_upper + index * TRACK_PITCH)
        upper_y[net] = y_bottom + TRACK_WIDTH / 2
        row.tracks[net] = canvas.box("Metal2", track_x1, y_bottom, track_x2, y_bottom + TRACK_WIDTH)

    # Find the gate strap level above the highest strip
    upper_top = max([upper_y[net] + via_half + rule("V1.c1") for net in upper_nets] + [contact_high + rule("M1.c1")])
    strap_contact_y = snap(upper_top + rule("M1.b") + rule("M1.c1"))
    strap_m1 = (strap_contact_y - rule("M1.c1"), strap_contact_y + rule("Cnt.a") + rule("M1.c1"))
    strap_poly = (strap_contact_y - rule("Cnt.d"), strap_contact_y + rule("Cnt.a") + rule("Cnt.d"))

    # Draw the diffusion strips down or up to their tracks
    strip_half = STRIP_WIDTH / 2
    for centre, net, dummy in diffusions:
        x1, x2 = centre - strip_half, centre + strip_half
        if net in local_nets:
            continue
        if dummy:
            canvas.box("Metal1", x1, contact_low - rule("M1.c1"), x2, strap_m1[1])
        elif net in lower_y:
            y = lower_y[net]
            canvas.box("Metal1", x1, y - via_half - rule("V1.c1"), x2, contact_high + rule("M1.c1"))
            canvas.box("Via1", centre - via_half, y - via_half, centre + via_half, y + via_half)
        elif net in upper_y:
            y = upper_y[net]
            canvas.box("Metal1", x1, contact_low - rule("M1.c1"), x2, y + via_half + rule("V1.c1"))
            canvas.box("Via1", centre - via_half, y - via_half, centre + via_half, y + via_half)
        else:
            raise ValueError(f"diffusion net {net!r} has no track")

    # Draw gates, straps and their contacts
    by_gate = {}
    for x1, x2, finger in row.gates:
        key = dummy_net if finger.device is DUMMY else finger.gate
        by_gate.setdefault((key, finger.device is DUMMY), []).append((x1, x2))
    for (net, dummy), spans in by_gate.items():
        groups = [spans] if not dummy else [[span] for span in spans]
        others = [finger for x1, x2, finger in row.gates
                  if spans[0][0] < x1 < spans[-1][1] and (finger.device is DUMMY or finger.gate != net)]
        if not dummy and others:
            raise ValueError(f"the fingers of gate {net!r} are not neighbours, so one strap cannot join them")
        for group in groups:
            left, right = group[0][0], group[-1][1]
            for x1, x2 in group:
                canvas.box("GatPoly", x1, -rule("Gat.c"), x2, strap_poly[1])
                centre = (x1 + x2) / 2
                canvas.box("Cont", centre - half, strap_contact_y, centre + half, strap_contact_y + rule("Cnt.a"))
            canvas.box("GatPoly", left, strap_poly[0], right, strap_poly[1])
            m1_left = min(left, (left + right) / 2 - 0.3)
            m1_right = max(right, (left + right) / 2 + 0.3)
            strap = canvas.box("Metal1", m1_left, strap_m1[0], m1_right, strap_m1[1])
            if dummy:
                row.dummy_bars.append(strap)
            else:
                row.gate_straps[net] = strap

    # Join dummy strips and gates at the strap level
    for bar in list(row.dummy_bars):
        near = [centre for centre, net, dummy in diffusions if dummy and abs(centre - (bar[0] + bar[2]) / 2) < l + end + 0.5]
        if near:
            joined = canvas.box("Metal1", min(near + [bar[0] + strip_half]) - strip_half, strap_m1[0],
                                max(near + [bar[2] - strip_half]) + strip_half, strap_m1[1])
            row.dummy_bars[row.dummy_bars.index(bar)] = merged_box(bar, joined)

    row.content = canvas.bbox()
    return row


def implants(canvas, row):
    """ThickGateOx over the row, and pSD over a PMOS row's Activ; returns their box."""
    box = grown(row.device_activ, 0, 0)
    if row.kind == "pmos":
        psd = grown(row.device_activ, rule("pSD.c"), rule("pSD.i1"))
        canvas.box("pSD", *psd)
        box = merged_box(box, psd)
    return box


def tie_gate_to_track(canvas, row, gate_net, track_net):
    """Join a gate strap to an upper track, as a diode connection does.

    The track must be the upper track farthest from the Activ, so the Metal2
    jog from it to the strap crosses no other track. The jog lands on the
    strap's middle with a Via1.
    """
    strap = row.gate_straps[gate_net]
    track = row.tracks[track_net]
    if track[1] < 0:
        raise ValueError(f"{track_net} is a lower track; a gate can only join an upper one")
    if any(other[1] > track[1] for other in row.tracks.values()):
        raise ValueError(f"{track_net} is not the upper track nearest the gate strap")
    via_half = rule("V1.a") / 2
    centre_x = snap((strap[0] + strap[2]) / 2)
    centre_y = snap((strap[1] + strap[3]) / 2)
    canvas.box("Via1", centre_x - via_half, centre_y - via_half, centre_x + via_half, centre_y + via_half)
    jog_half = TRACK_WIDTH / 2
    canvas.box("Metal2", centre_x - jog_half, track[1], centre_x + jog_half, centre_y + via_half + rule("V1.c1"))
