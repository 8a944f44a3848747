"""PCell comparison of the primitives."""

import argparse
import json
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

from daylight_sense_cells import primitives
from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.checks import spice
from daylight_sense_cells.checks.extract import ExtractError, check_layout, run_magic
from daylight_sense_cells.netlist import microns
from daylight_sense_cells.primitives import rhigh
from daylight_sense_cells.primitives.names import size_text
from daylight_sense_cells.tech import rule, snap

# Kit PCell that draws each MOS model
MOS_PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# Kit PCell that draws each resistor and capacitor model
PASSIVE_PCELLS = {"rhigh": "rhigh", "cap_cmim": "cmim"}

TOLERANCE = 0.01

# Inner diffusion between two gates in the PCell and in the project's rows,
# the models' z2. Magic gives each of the two fingers half of it.
INNER_DIFFUSION = snap(2 * rule("Cnt.f") + rule("Cnt.a"))

# Compared quantities of each kind of device
MOS_QUANTITIES = ("W", "L", "fingers", "AS", "AD", "PS", "PD")
PASSIVE_QUANTITIES = {
    "rhigh": ("W", "L", "head area", "head perimeter"),
    "cap_cmim": ("W", "L", "plate area", "plate perimeter"),
}

# Unit and decimals of each quantity
FORMATS = {
    "W": ("µm", 3),
    "L": ("µm", 3),
    "fingers": ("", 0),
    "AS": ("µm²", 4),
    "AD": ("µm²", 4),
    "PS": ("µm", 3),
    "PD": ("µm", 3),
    "head area": ("µm²", 4),
    "head perimeter": ("µm", 3),
    "plate area": ("µm²", 2),
    "plate perimeter": ("µm", 3),
}
UNITS = {name: unit for name, (unit, _) in FORMATS.items()}
DECIMALS = {name: decimals for name, (_, decimals) in FORMATS.items()}

# ext2spice prints a resistor's or capacitor's w and l with as few as three
# significant digits (l=0.0114 for 11401.65 um). The comparison takes both
# from the .ext file, and the netlist's value only has to lie within 0.5 %
# of it, the most that rounding to three digits can change a value.
PRINTED = 0.005

# The rhigh PCell pushes its contacts out past the U-turns only where ps is
# below Sal.c + Sal.d. From 0.4 um on, an even bend count of two or more
# gives a body broken into pieces, so such a resistor cannot be compared.
BROKEN_PS = 0.4

# Relative difference below which two extracted values count as equal
EQUAL = 1e-6


DRAW_SCRIPT = Path(__file__).with_name("pcell_draw.py")

# The S and D labels that pcell_draw.py puts on the MOS PCell's pins
PCELL_LABELS = {"S": "source", "D": "drain"}

# Labels for each PCell drawing as pcell_draw.py takes them. The MOS and
# rhigh PCells draw Metal1 pin shapes. The cmim PCell draws none, so its
# labels go into the lower left corner of its plates, where the Metal5
# plate reaches past the MIM.
METAL1_PIN, METAL5, TOPMETAL1 = [8, 2], [67, 0], [126, 0]
DRAWING_LABELS = {
    "mos": [["S", METAL1_PIN, "centre"], ["D", METAL1_PIN, "centre"]],
    "rhigh": [["PLUS", METAL1_PIN, "centre"], ["MINUS", METAL1_PIN, "centre"]],
    "cap_cmim": [["PLUS", TOPMETAL1, "corner"], ["MINUS", METAL5, "corner"]],
}



class CompareError(ExtractError):
    """The comparison cannot run: a missing or unreadable input, or a failing tool."""


@dataclass(frozen=True)
class Finger:
    """One extracted finger with its diffusions sorted into source and drain."""

    w: float
    l: float
    source_area: float
    drain_area: float
    source_perimeter: float
    drain_perimeter: float
    source_net: str = ""
    drain_net: str = ""
    x: float = 0.0
    y: float = 0.0

    def area(self, role):
        return self.source_area if role == "source" else self.drain_area

    def perimeter(self, role):
        return self.source_perimeter if role == "source" else self.drain_perimeter

    def net(self, role):
        return self.source_net if role == "source" else self.drain_net


@dataclass
class Record:
    """The extracted fingers of one MOS device."""

    name: str
    model: str
    fingers: list = field(default_factory=list)

    quantities = MOS_QUANTITIES

    def value(self, quantity):
        fingers = self.fingers
        if quantity == "W":
            return sum(finger.w for finger in fingers)
        if quantity == "L":
            return sum(finger.l for finger in fingers) / len(fingers) if fingers else 0.0
        if quantity == "fingers":
            return len(fingers)
        role = "source" if quantity in ("AS", "PS") else "drain"
        if quantity in ("AS", "AD"):
            return sum(finger.area(role) for finger in fingers)
        return sum(finger.perimeter(role) for finger in fingers)


@dataclass(frozen=True)
class Part:
    """One extracted resistor or capacitor, with its sizes from the .ext file.

    The terminal area and perimeter are the contact heads of a resistor and
    the bottom plate of a capacitor. Shared counts the capacitors of the
    cell on the same bottom plate.
    """

    name: str
    model: str
    w: float
    l: float
    terminal_area: float
    terminal_perimeter: float
    nets: tuple = ()
    shared: int = 1
    x: float = 0.0
    y: float = 0.0

    @property
    def quantities(self):
        return PASSIVE_QUANTITIES[self.model]

    def value(self, quantity):
        if quantity == "W":
            return self.w
        if quantity == "L":
            return self.l
        if quantity.endswith("area"):
            return self.terminal_area
        return self.terminal_perimeter


@dataclass
class Row:
    quantity: str
    ours: float
    pcell: float
    passed: bool
    reason: str

    @property
    def difference(self):
        return self.ours - self.pcell


def equal(ours, pcell):
    return abs(ours - pcell) <= EQUAL * max(abs(ours), abs(pcell), 1.0)


def relative(ours, pcell):
    """Difference as a fraction of the PCell's value; infinite where the PCell has none."""
    if pcell == 0:
        return 0.0 if ours == 0 else float("inf")
    return (ours - pcell) / pcell


# Reasons

def extents(record, role):
    """Diffusion extent of each finger's source or drain, area over width, in microns."""
    return sorted(round(finger.area(role) / finger.w, 4) for finger in record.fingers if finger.w > 0)


def net_degrees(record):
    """How many finger terminals touch each diffusion net."""
    return Counter(finger.net(role) for finger in record.fingers for role in ("source", "drain"))


def row_ends(record):
    """Roles of the PCell's end diffusions, which touch one finger only."""
    degrees = net_degrees(record)
    return Counter(role for finger in record.fingers for role in ("source", "drain") if degrees[finger.net(role)] == 1)


def describe_ends(ends):
    if ends.get("source", 0) >= 2 and not ends.get("drain"):
        return "sources at both row ends"
    if ends.get("drain", 0) >= 2 and not ends.get("source"):
        return "drains at both row ends"
    return "a source at one row end and a drain at the other"


def other(role):
    return "drain" if role == "source" else "source"


def diffusion_reason(role, ours, pcell):
    """Why the source or drain areas of the two layouts differ."""
    mine, theirs = extents(ours, role), extents(pcell, role)
    swapped = (Counter(mine) == Counter(extents(pcell, other(role)))
               and Counter(extents(ours, other(role))) == Counter(theirs))
    if swapped:
        reason = f"sources and drains swapped against the PCell, which has {describe_ends(row_ends(pcell))}"
        if len(pcell.fingers) % 2 == 0:
            reason += f"; the even finger count ({len(pcell.fingers)}) makes the swap show in the sums"
        return reason
    if len(mine) != len(theirs):
        return f"{len(mine)} {role} terminals here against {len(theirs)} in the PCell"

    # Pair the unequal extents in sorted order and name the diffusion kinds
    unmatched_mine = sorted((Counter(mine) - Counter(theirs)).elements())
    unmatched_theirs = sorted((Counter(theirs) - Counter(mine)).elements())
    shared, ends = pcell_kinds(pcell)
    halves = shared["source"] | shared["drain"] | {round(INNER_DIFFUSION / 2, 4)}
    pcell_ends = ends["source"] | ends["drain"]
    parts = []
    for (here, there), count in sorted(Counter(zip(unmatched_mine, unmatched_theirs)).items()):
        if there in shared[role]:
            if here in pcell_ends:
                parts.append(f"{count} x {role} diffusion at an island end here, {here:.3f} µm, against {there:.3f} µm "
                             f"in the PCell as half of a {2 * there:.3f} µm inner diffusion shared by two fingers")
            else:
                parts.append(f"{count} x {role} diffusion {here:.3f} µm per finger here against {there:.3f} µm in the "
                             f"PCell, where it is half of a {2 * there:.3f} µm inner diffusion shared by two fingers")
        elif here in halves:
            parts.append(f"{count} x {role} diffusion shared with a neighbour here, {here:.3f} µm per finger as half "
                         f"of a {2 * here:.3f} µm inner diffusion, against a {there:.3f} µm end diffusion in the PCell")
        else:
            parts.append(f"{count} x end {role} diffusion {here:.3f} µm here against {there:.3f} µm in the PCell")
    return "; ".join(parts) if parts else f"{role} diffusion extents agree, the widths differ"


def pcell_kinds(pcell):
    """Extents of the PCell's shared and end diffusions, by role.

    The PCell joins no diffusions in metal, so a diffusion net that touches
    two fingers is an inner diffusion and one that touches a single finger
    is an end.
    """
    degrees = net_degrees(pcell)
    shared, ends = {"source": set(), "drain": set()}, {"source": set(), "drain": set()}
    for finger in [finger for finger in pcell.fingers if finger.w > 0]:
        for role in ("source", "drain"):
            extent = round(finger.area(role) / finger.w, 4)
            (shared if degrees[finger.net(role)] == 2 else ends)[role].add(extent)
    return shared, ends


def reason_for(quantity, ours, pcell):
    """A reason for a difference in one quantity, derived from the two records."""
    count_ours, count_pcell = len(ours.fingers), len(pcell.fingers)
    if quantity == "fingers":
        return f"{count_ours} fingers here, {count_pcell} in the PCell"
    if count_ours != count_pcell:
        return f"follows from the finger count ({count_ours} here, {count_pcell} in the PCell)"
    widths = (sorted(round(finger.w, 4) for finger in ours.fingers), sorted(round(finger.w, 4) for finger in pcell.fingers))
    if quantity == "W":
        return f"finger widths {format_list(widths[0])} µm here, {format_list(widths[1])} µm in the PCell"
    if quantity == "L":
        lengths = (sorted({round(finger.l, 4) for finger in ours.fingers}), sorted({round(finger.l, 4) for finger in pcell.fingers}))
        return f"gate length {format_list(lengths[0])} µm here, {format_list(lengths[1])} µm in the PCell"
    role = "source" if quantity in ("AS", "PS") else "drain"
    if widths[0] != widths[1]:
        return "follows from the finger widths"
    if quantity in ("PS", "PD"):
        area = "AS" if role == "source" else "AD"
        if equal(ours.value(area), pcell.value(area)):
            return f"same {role} area with another outline"
    return diffusion_reason(role, ours, pcell)


def format_list(values):
    return ", ".join(f"{value:g}" for value in values) if values else "none"


def passive_reason(quantity, ours, pcell):
    """A reason for a difference in one quantity of a resistor or a capacitor."""
    resistor = ours.model == "rhigh"
    if quantity == "W":
        return f"{'body' if resistor else 'MIM'} width {ours.w:g} µm here, {pcell.w:g} µm in the PCell"
    if quantity == "L":
        if resistor:
            return f"centre-line length {ours.l:.3f} µm here, {pcell.l:.3f} µm in the PCell"
        return f"MIM length {ours.l:g} µm here, {pcell.l:g} µm in the PCell"
    if not resistor and ours.shared > 1:
        return (f"one Metal5 bottom plate shared by {ours.shared} units, "
                "which Magic gives every unit whole")
    what = "contact heads" if resistor else "bottom plate"
    if quantity.endswith("perimeter") and equal(ours.terminal_area, pcell.terminal_area):
        return f"same {what} area with another outline"
    return (f"{what} {ours.terminal_area:.4f} µm² and {ours.terminal_perimeter:.3f} µm here, "
            f"{pcell.terminal_area:.4f} µm² and {pcell.terminal_perimeter:.3f} µm in the PCell")


def compare(ours, pcell):
    """Compare the records of one device; returns one Row per quantity."""
    explain = passive_reason if isinstance(ours, Part) else reason_for
    rows = []
    for quantity in ours.quantities:
        mine, theirs = ours.value(quantity), pcell.value(quantity)
        if quantity in ("W", "L"):
            passed = abs(relative(mine, theirs)) <= TOLERANCE
        elif quantity == "fingers":
            passed = mine == theirs
        else:
            passed = True
        if equal(mine, theirs):
            reason = "equal"
        elif quantity in ("W", "L") and passed:
            reason = f"within {TOLERANCE * 100:g} %: {explain(quantity, ours, pcell)}"
        else:
            reason = explain(quantity, ours, pcell)
        rows.append(Row(quantity, mine, theirs, passed, reason))
    return rows


def failed(rows):
    return any(not row.passed for row in rows)


def differs(row):
    return not row.passed or row.reason != "equal"


# Extraction

def extracted_devices(text, top):
    """The MOS fingers of an extracted netlist; other kit devices are left out."""
    try:
        devices = spice.flatten(spice.read(text), top)
    except spice.NetlistError as problem:
        raise CompareError(f"cannot read the extraction of {top}: {problem}") from problem
    mos = [device for device in devices if device.model in MOS_PCELLS]
    if not mos:
        raise CompareError(f"the extraction of {top} has no MOS device")
    return mos


def is_dummy(device):
    """A shorted dummy finger: drain and source on one net, the gate on the bulk."""
    terminals = device.terminals
    return terminals["d"] == terminals["s"] and terminals["g"] == terminals["b"]


def is_netlist_dummy(device):
    """A dummy of a generated netlist, written as is_dummy finds it in the extraction."""
    return device["model"] in MOS_PCELLS and device["d"] == device["s"] and device["g"] == device["b"]


def finger(device, source_net, position=(0.0, 0.0)):
    """A Finger from an extracted device, with the terminal on source_net as its source."""
    try:
        values = {key: spice.value(device.parameters[key]) for key in ("w", "l", "as", "ad", "ps", "pd")}
        multiplier = spice.value(device.parameters.get("m", "1"))
    except KeyError as missing:
        raise CompareError(f"extracted device {device.name} has no {missing.args[0]}") from missing
    except spice.NetlistError as problem:
        raise CompareError(f"extracted device {device.name}: {problem}") from problem
    if multiplier != 1:
        raise CompareError(f"extracted device {device.name} has m={device.parameters['m']}; expected one device per finger")

    # Sort the diffusions into source and drain
    terminals = device.terminals
    if terminals["s"] == source_net:
        areas, perimeters, nets = (values["as"], values["ad"]), (values["ps"], values["pd"]), (terminals["s"], terminals["d"])
    elif terminals["d"] == source_net:
        areas, perimeters, nets = (values["ad"], values["as"]), (values["pd"], values["ps"]), (terminals["d"], terminals["s"])
    else:
        raise CompareError(f"extracted device {device.name} has no terminal on {source_net}")
    return Finger(w=values["w"] * 1e6, l=values["l"] * 1e6,
                  source_area=areas[0] * 1e12, drain_area=areas[1] * 1e12,
                  source_perimeter=perimeters[0] * 1e6, drain_perimeter=perimeters[1] * 1e6,
                  source_net=nets[0], drain_net=nets[1], x=position[0], y=position[1])


def net_name(name):
    """A node name as ext2spice writes it, without the global mark."""
    return name.rstrip("!")


def signature(model, gate, terminals, w, l):
    """What identifies a finger in both Magic outputs: its nets, and its sizes as numbers.

    Returns a key of the model and nets, and the values that must agree.
    """
    terminals = sorted((net_name(net), area, perimeter) for net, area, perimeter in terminals)
    key = (model, net_name(gate), tuple(net for net, _, _ in terminals))
    values = [w, l] + [number for _, area, perimeter in terminals for number in (area, perimeter)]
    return key, values


def same_values(first, second):
    """Sizes that agree to the digits ext2spice prints."""
    return all(abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-6 for a, b in zip(first, second))


@dataclass(frozen=True)
class ExtDevice:
    """One device line of a Magic .ext file, lengths in microns.

    The terminals follow the gate, each as (net, area, perimeter): the
    diffusions of a MOS, the heads of a resistor, the bottom plate of a
    capacitor, whose top plate Magic gives as its gate.
    """

    model: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    terminals: tuple

    @property
    def nets(self):
        return {net_name(self.gate)} | {net_name(net) for net, _, _ in self.terminals}


def ext_devices(text, models):
    """The devices of the given models in a Magic .ext file, in the file's order."""
    unit = None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = shlex.split(line) if line.startswith(("scale", "device")) else []
        if words[:1] == ["scale"]:
            unit = float(words[3]) * 0.01
        if words[:1] != ["device"] or len(words) < 3 or words[2] not in models:
            continue
        if unit is None:
            raise CompareError(f".ext line {number}: device before the scale line")
        try:
            parameters = dict(word.split("=", 1) for word in words[7:] if "=" in word)
            rest = [word for word in words[7:] if "=" not in word]
            gate, terminals = rest[1], []
            for index in range(4, len(rest), 3):
                net, attributes = rest[index], rest[index + 2].split(",")
                area, perimeter = (float(attributes[0]), float(attributes[1])) if len(attributes) >= 2 else (0.0, 0.0)
                terminals.append((net, area * unit * unit, perimeter * unit))
            found.append(ExtDevice(words[2], float(words[3]) * unit, float(words[4]) * unit,
                                   float(parameters["w"]) * unit, float(parameters["l"]) * unit,
                                   gate, tuple(terminals)))
        except (IndexError, KeyError, ValueError) as problem:
            raise CompareError(f".ext line {number}: cannot read the device: {line.strip()}") from problem
    return found


def ext_fingers(text):
    """Position (y, x) and signature of each MOS finger in a Magic .ext file, in microns."""
    found = []
    for device in ext_devices(text, MOS_PCELLS):
        key, values = signature(device.model, device.gate, device.terminals, device.w, device.l)
        found.append(((device.y, device.x), key, values))
    return found


def locate(devices, ext_text, top):
    """The position (y, x) of each extracted finger, from the .ext finger of the same signature.

    ext2spice numbers fingers in an order of its own, so each finger is
    looked up in the .ext by its nets and sizes. Fingers that agree in both
    have the same values, so which of their positions each one takes
    changes no sum.
    """
    free = defaultdict(list)
    for position, key, values in sorted(ext_fingers(ext_text)):
        free[key].append((position, values))
    located = {}
    for device in devices:
        try:
            values = {name: spice.value(device.parameters[name]) for name in ("w", "l", "as", "ad", "ps", "pd")}
        except (KeyError, spice.NetlistError) as problem:
            raise CompareError(f"{top}: extracted device {device.name} has no readable size: {problem}") from problem
        terminals = [(device.terminals["d"], values["ad"] * 1e12, values["pd"] * 1e6),
                     (device.terminals["s"], values["as"] * 1e12, values["ps"] * 1e6)]
        key, wanted = signature(device.model, device.terminals["g"], terminals, values["w"] * 1e6, values["l"] * 1e6)
        match = next((index for index, (_, found) in enumerate(free[key]) if same_values(found, wanted)), None)
        if match is None:
            raise CompareError(f"{top}: extracted device {device.name} has no finger of the same nets and sizes in the .ext")
        located[device.name] = free[key].pop(match)[0]
    return located


def finger_key(model, gate, bulk, diffusions):
    return (model, gate, bulk, frozenset(diffusions))


def bind_nets(devices, fingers):
    """The netlist's name of each extracted net, where one can be found.

    A net with a port label carries the netlist's name already. An internal
    net has a name of Magic's own; it takes a netlist name where exactly one
    way of matching a finger to a netlist device fits the names known so
    far, and the search repeats until no name is added.
    """
    netlist_nets = {device[terminal] for device in devices for terminal in "dgsb"}
    bound = {net: net for finger in fingers for net in finger.terminals.values() if net in netlist_nets}
    changed = True
    while changed:
        changed = False
        for finger in fingers:
            options = set()
            for device in devices:
                if device["model"] != finger.model:
                    continue
                for drain, source in ((device["d"], device["s"]), (device["s"], device["d"])):
                    wanted = {"g": device["g"], "b": device["b"], "d": drain, "s": source}
                    added = fit(finger.terminals, wanted, bound)
                    if added is not None:
                        options.add(tuple(sorted(added.items())))
            if len(options) == 1 and next(iter(options)):
                bound.update(dict(next(iter(options))))
                changed = True
    return bound


def fit(terminals, wanted, bound):
    """The new names that matching these terminals to wanted nets needs, or None where they clash."""
    taken = set(bound.values())
    added = {}
    for terminal, net in wanted.items():
        name = terminals[terminal]
        known = bound.get(name, added.get(name))
        if known is not None:
            if known != net:
                return None
        elif net in taken or net in added.values():
            return None
        else:
            added[name] = net
    return added


def our_records(cell, devices, text, ext_text):
    """Records of the netlist's MOS devices from the extraction of our cell.

    Each extracted finger goes to the netlist device with the same model,
    gate, bulk and diffusion nets; the netlist names the source. Where
    several devices share all nets, as the units of a pair or a mirror do,
    the fingers are handed out row by row from the bottom and from left to
    right in a row, ng at a time, in the netlist's order of the devices. Returns the records and the number of
    shorted dummy fingers left out.
    """
    mos = extracted_devices(text, cell)
    dummies = [device for device in mos if is_dummy(device)]
    active = [device for device in mos if not is_dummy(device)]
    if not active:
        raise CompareError(f"{cell}: the extraction has no MOS device besides shorted dummies")

    # Find each finger's position along the row
    positions = locate(active, ext_text, cell)

    # Name the internal nets and match each finger to its netlist device
    bound = bind_nets(devices, active)
    wanted = defaultdict(list)
    for device in devices:
        wanted[finger_key(device["model"], device["g"], device["b"], (device["d"], device["s"]))].append(device)
    fingers_by_key = defaultdict(list)
    for device in active:
        terminals = {terminal: bound.get(net, net) for terminal, net in device.terminals.items()}
        key = finger_key(device.model, terminals["g"], terminals["b"], (terminals["d"], terminals["s"]))
        if key not in wanted or terminals["d"] == terminals["s"]:
            raise CompareError(f"{cell}: extracted {device.model} {device.name} on d={terminals['d']} g={terminals['g']} "
                               f"s={terminals['s']} b={terminals['b']} matches no device of the netlist")
        named = spice.Device(device.name, device.model, terminals, device.parameters)
        y, x = positions[device.name]
        fingers_by_key[key].append(finger(named, wanted[key][0]["s"], (x, y)))

    # Hand out the fingers of each group of devices
    records = {}
    for key, group in wanted.items():
        found = sorted(fingers_by_key[key], key=lambda item: (item.y, item.x))
        if len(group) == 1:
            records[group[0]["name"]] = Record(group[0]["name"], group[0]["model"], found)
            continue
        expected = sum(device["ng"] for device in group)
        if len(found) != expected:
            names = ", ".join(device["name"] for device in group)
            raise CompareError(f"{cell}: devices {names} share their nets and have {expected} fingers in the netlist, "
                               f"the extraction {len(found)}")
        start = 0
        for device in group:
            records[device["name"]] = Record(device["name"], device["model"], found[start:start + device["ng"]])
            start += device["ng"]
    return [records[device["name"]] for device in devices], len(dummies)


def pcell_record(top, model, text):
    """The record of a PCell drawing, its sources and drains found from the S and D labels.

    Only the first finger's diffusions carry labels. Along the row every
    finger joins a source to a drain, so the roles of the other diffusions
    follow finger by finger from the labelled ones.
    """
    mos = extracted_devices(text, top)

    # Seed the roles from the labels
    roles = {}
    for device in mos:
        for terminal in ("d", "s"):
            net = device.terminals[terminal]
            if net in PCELL_LABELS:
                roles[net] = PCELL_LABELS[net]
    if set(roles.values()) != {"source", "drain"}:
        raise CompareError(f"{top}: the S and D labels on the PCell's pins did not reach the extraction")

    # Walk the row until no role changes
    changed = True
    while changed:
        changed = False
        for device in mos:
            drain, source = device.terminals["d"], device.terminals["s"]
            for this, that in ((drain, source), (source, drain)):
                if this not in roles:
                    continue
                if that not in roles:
                    roles[that] = other(roles[this])
                    changed = True
                elif roles[that] == roles[this]:
                    raise CompareError(f"{top}: finger {device.name} joins two {roles[this]} diffusions")

    fingers = []
    for device in mos:
        if device.model != model:
            raise CompareError(f"{top}: the PCell extracted as {device.model}, expected {model}")
        terminals = device.terminals
        if terminals["d"] not in roles:
            raise CompareError(f"{top}: finger {device.name} is not in the row of the labelled finger")
        source = terminals["d"] if roles[terminals["d"]] == "source" else terminals["s"]
        fingers.append(finger(device, source))
    return Record(top, model, fingers)


# Resistors and capacitors

def printed_as(exact, printed):
    """A netlist value that ext2spice may have printed for the exact .ext value."""
    return abs(exact - printed) <= PRINTED * abs(exact) + 1e-6


def extracted_parts(text, ext_text, top, models):
    """The extracted devices of the given passive models, lowest first, then leftmost.

    Each netlist device is looked up in the .ext by its model, its two end
    nets and its sizes, and takes the exact w and l from there.
    """
    try:
        devices = spice.flatten(spice.read(text), top)
    except spice.NetlistError as problem:
        raise CompareError(f"cannot read the extraction of {top}: {problem}") from problem
    wanted = [device for device in devices if device.model in models]
    missing = sorted(set(models) - {device.model for device in wanted})
    if missing:
        raise CompareError(f"the extraction of {top} has no {' or '.join(missing)} device")

    # Match each netlist device to a free .ext device
    free = sorted(ext_devices(ext_text, models), key=lambda device: (device.y, device.x))
    parts = []
    for device in wanted:
        ends = {net_name(device.terminals[pin]) for pin in ("1", "2")}
        try:
            w, l = (spice.value(device.parameters[key]) * 1e6 for key in ("w", "l"))
        except KeyError as absent:
            raise CompareError(f"{top}: extracted device {device.name} has no {absent.args[0]}") from absent
        except spice.NetlistError as problem:
            raise CompareError(f"{top}: extracted device {device.name}: {problem}") from problem
        match = next((found for found in free if found.model == device.model and ends <= found.nets
                      and printed_as(found.w, w) and printed_as(found.l, l)), None)
        if match is None:
            raise CompareError(f"{top}: extracted {device.model} {device.name} has no device of the same nets "
                               "and sizes in the .ext")
        free.remove(match)
        nets = tuple(net_name(device.terminals[pin]) for pin in spice.KIT_DEVICES[device.model])
        parts.append(Part(device.name, device.model, match.w, match.l,
                          sum(area for _, area, _ in match.terminals),
                          sum(perimeter for _, _, perimeter in match.terminals),
                          nets, x=match.x, y=match.y))

    # Count the capacitors on each bottom plate
    plates = Counter(part.nets[1] for part in parts if part.model == "cap_cmim")
    parts = [replace(part, shared=plates[part.nets[1]]) if part.model == "cap_cmim" else part for part in parts]
    return sorted(parts, key=lambda part: (part.y, part.x))


def part_key(model, nets):
    """What identifies a resistor or capacitor: its model and nets, a resistor's ends in either order."""
    if model == "rhigh":
        return model, frozenset(nets[:2]), tuple(nets[2:])
    return model, tuple(nets)


def our_parts(cell, devices, text, ext_text):
    """Records of the netlist's resistors and capacitors from the extraction of our cell.

    Each extracted device goes to the netlist device of the same model and
    nets. Where several share them, as the units of a capacitor array do,
    they are handed out row by row from the bottom and from left to right
    in a row, in the netlist's order of the devices.
    """
    parts = extracted_parts(text, ext_text, cell, {device["model"] for device in devices})
    wanted = defaultdict(list)
    for device in devices:
        wanted[part_key(device["model"], device["pins"])].append(device)
    found = defaultdict(list)
    for part in parts:
        key = part_key(part.model, part.nets)
        if key not in wanted:
            raise CompareError(f"{cell}: extracted {part.model} {part.name} on {' '.join(part.nets)} "
                               "matches no device of the netlist")
        found[key].append(part)

    # Hand out the extracted devices of each group
    records = {}
    for key, group in wanted.items():
        if len(found[key]) != len(group):
            names = ", ".join(device["name"] for device in group)
            raise CompareError(f"{cell}: the netlist has {len(group)} {key[0]} on the nets of {names}, "
                               f"the extraction {len(found[key])}")
        for device, part in zip(group, found[key]):
            records[device["name"]] = replace(part, name=device["name"])
    return [records[device["name"]] for device in devices]


def pcell_part(top, model, text, ext_text):
    """The record of a resistor or capacitor PCell, which must extract as one device."""
    parts = extracted_parts(text, ext_text, top, {model})
    if len(parts) != 1:
        raise CompareError(f"{top}: the PCell extracted as {len(parts)} {model} devices, expected one")
    return parts[0]


# Reference drawings

def pcell_parameters(device):
    """The kit PCell of a netlist device and its parameters as the PCell's strings."""
    model = device["model"]
    if model in MOS_PCELLS:
        return MOS_PCELLS[model], {"w": microns(device["w"]), "l": microns(device["l"]), "ng": str(device["ng"])}
    values = device["parameters"]
    if model == "rhigh":
        # Give the PCell the space that the project's serpentine is drawn with
        ps = values.get("ps", rhigh.SPACE)
        bends = int(values["b"])
        if bends >= 2 and bends % 2 == 0 and ps >= BROKEN_PS - 1e-9:
            raise CompareError(f"device {device['name']}: the kit's rhigh PCell draws a broken body for an even "
                               f"b ({bends}) with ps of {BROKEN_PS:g} µm or more ({ps:g} µm)")
        return "rhigh", {"w": microns(values["w"]), "l": microns(values["l"]), "b": str(bends), "ps": microns(ps)}
    return PASSIVE_PCELLS[model], {"w": microns(values["w"]), "l": microns(values["l"])}


def pcell_name(device):
    """Cell and folder name of the reference drawing of a netlist device."""
    pcell, parameters = pcell_parameters(device)
    words = [f"{key}{size_text(float(value[:-1])) if value.endswith('u') else value}"
             for key, value in parameters.items()]
    return "_".join(["ref", pcell] + words)


def draw_pcells(requests, folder):
    """Draw every requested PCell in one KLayout run."""
    if shutil.which("klayout") is None:
        raise CompareError("klayout is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for request in requests:
        Path(request["gds"]).parent.mkdir(parents=True, exist_ok=True)
        Path(request["gds"]).unlink(missing_ok=True)
    request_file = folder / "requests.json"
    request_file.write_text(json.dumps(requests, indent=1))

    # Keep the kit's Python caches out of the kit
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"),
                       PYTHONPYCACHEPREFIX=str((folder / "pycache").resolve()))
    command = ["klayout", "-zz", "-r", str(DRAW_SCRIPT), "-rd", f"request_file={request_file.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    log = folder / "klayout.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompareError(f"klayout failed with exit code {result.returncode}: {result.stderr.strip()[-500:]}")
    for request in requests:
        if not Path(request["gds"]).is_file():
            raise CompareError(f"klayout drew no {request['top']}; see {log}")


# Flow

@dataclass
class DeviceResult:
    cell: str
    device: dict
    reference: str
    rows: list


@dataclass
class CellNotes:
    cell: str
    dummies: int = 0
    error: str = ""                               # why the cell could not be compared


def netlist_devices(cell):
    """The devices of a cell's netlist without its dummies; fails on a model that no kit PCell draws here."""
    module, parameters = primitives.find(cell)
    devices = [device for device in module.netlist_devices(**parameters) if not is_netlist_dummy(device)]
    for device in devices:
        if device["model"] not in MOS_PCELLS and device["model"] not in PASSIVE_PCELLS:
            known = ", ".join(sorted(MOS_PCELLS) + sorted(PASSIVE_PCELLS))
            raise CompareError(f"{cell}: device {device['name']} has model {device['model']!r}, "
                               f"which is none of {known}")
    return devices


def layout_pattern(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    pattern = data.get("library", {}).get("layout")
    if not pattern:
        raise CompareError(f"{config} gives no layout under [library]")
    return pattern


def run(config, work):
    """Compare every device of the configuration's cells; returns (device results, cell notes).

    A cell that cannot be compared gets its reason in its notes and the
    other cells go on; a failing KLayout run or PCell extraction stops all.
    """
    try:
        cells = listed_cells(config)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        raise CompareError(f"cannot read {config}: {problem}") from problem
    pattern = layout_pattern(config)
    work = Path(work)

    # Collect the devices and their PCells, and refuse a missing layout early
    plan, notes = [], []
    for cell in cells:
        note = CellNotes(cell)
        notes.append(note)
        gds = pattern.format(cell=cell)
        try:
            devices = netlist_devices(cell)
            names = [pcell_name(device) for device in devices]
            if devices:
                check_layout(gds, cell)
        except (ExtractError, ValueError) as problem:
            note.error = str(problem)
            print(f"FAIL {cell}: {problem}")
            continue
        plan.append((note, gds, devices, names))
    if not any(devices for _, _, devices, _ in plan) and not any(note.error for note in notes):
        raise CompareError(f"the cells of {config} have no device to compare")

    # Draw each distinct PCell once
    requests = {}
    for _, _, devices, names in plan:
        for device, name in zip(devices, names):
            pcell, parameters = pcell_parameters(device)
            requests[name] = {"gds": str((work / "pcell" / name / f"{name}.gds").resolve()), "top": name,
                              "pcell": pcell, "parameters": parameters,
                              "labels": DRAWING_LABELS["mos" if device["model"] in MOS_PCELLS else device["model"]],
                              "model": device["model"]}
    if requests:
        print(f"drawing {len(requests)} PCells in klayout")
        draw_pcells(list(requests.values()), work / "pcell")
    references = {}
    for name, request in requests.items():
        print(f"extracting {name}")
        text, ext_text = run_magic(request["gds"], name, work / "pcell" / name)
        if request["model"] in MOS_PCELLS:
            references[name] = pcell_record(name, request["model"], text)
        else:
            references[name] = pcell_part(name, request["model"], text, ext_text)

    # Extract our cells and compare device by device
    results = []
    for note, gds, devices, names in plan:
        cell = note.cell
        if not devices:
            print(f"{cell}: no device, skipped")
            continue
        print(f"extracting {cell}")
        mos = [device for device in devices if device["model"] in MOS_PCELLS]
        passive = [device for device in devices if device["model"] in PASSIVE_PCELLS]
        try:
            text, ext_text = run_magic(gds, cell, work / "ours" / cell)
            records = []
            if mos:
                found, note.dummies = our_records(cell, mos, text, ext_text)
                records += found
            if passive:
                records += our_parts(cell, passive, text, ext_text)
        except ExtractError as problem:
            note.error = str(problem)
            print(f"FAIL {cell}: {problem}")
            continue
        by_name = {record.name: record for record in records}
        for device, name in zip(devices, names):
            rows = compare(by_name[device["name"]], references[name])
            results.append(DeviceResult(cell, device, name, rows))
            print(f"{'FAIL' if failed(rows) else 'PASS'} {cell} {device['name']}")
    return results, notes


# Report

def number(value, quantity):
    return f"{value:.{DECIMALS[quantity]}f}"


def difference_text(row):
    text = f"{row.difference:+.{DECIMALS[row.quantity]}f}"
    if row.quantity != "fingers" and row.pcell:
        text += f" ({relative(row.ours, row.pcell):+.2%})"
    return text


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        for index, text in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return lines


def one_bend_more(result):
    """How much one bend more or less changes a resistor's length, as a fraction of the PCell's.

    A bend adds a segment of l and a U-turn, which Magic counts as 2 w + ps
    along the centre line.
    """
    _, parameters = pcell_parameters(result.device)
    w, l, ps = (spice.value(parameters[key]) * 1e6 for key in ("w", "l", "ps"))
    length = next(row.pcell for row in result.rows if row.quantity == "L")
    return (l + 2 * w + ps) / length


def result_text(result):
    differences = str(sum(differs(row) for row in result.rows))
    return [differences, "fails" if failed(result.rows) else "agrees"]


def report_text(config, results, notes):
    """The comparison as a reStructuredText page."""
    mos = [result for result in results if result.device["model"] in MOS_PCELLS]
    resistors = [result for result in results if result.device["model"] == "rhigh"]
    capacitors = [result for result in results if result.device["model"] == "cap_cmim"]
    failing = sum(failed(result.rows) for result in results)
    listed = sum(differs(row) for result in results for row in result.rows)
    dummies = sum(note.dummies for note in notes)
    broken = [note for note in notes if note.error]
    uncaught = [result for result in resistors if one_bend_more(result) <= TOLERANCE]
    lines = [
        f".. Generated by ``python3 -m daylight_sense_cells.checks.pcell_compare {config}`` from {config}; "
        "rerun the command instead of editing this page.",
        "",
        "PCell comparison of the primitives",
        "==================================",
        "",
        "This page compares each device of the cells that ``" + config + "``",
        "lists under ``[library]`` with the kit's SG13_dev PCell of the same",
        "parameters. It tells you where the project's drawing of a device differs",
        "from the kit's own, and why.",
        "",
        "How the comparison works",
        "------------------------",
        "",
        "For each device of a cell's netlist the command draws the kit's PCell",
        "with the same parameters in KLayout. Both layouts are flattened and",
        "extracted with Magic and the kit's Magic technology, and the extracted",
        "sizes are compared. The command fails where W or L differ by more than",
        "1 % from the PCell's, or where a MOS device's finger count differs.",
        "Other quantities that differ are listed with a reason derived from the",
        "extraction and do not fail.",
        "",
        "MOS devices",
        "~~~~~~~~~~~",
        "",
        "A MOS device is compared with the nmosHV or pmosHV PCell of the same",
        "total w, l and ng. Magic gives one device per finger. The fingers of",
        "each device are summed: W, AS, AD, PS and PD as sums, L as the mean.",
        "Primitives built of units, such as the pair and the mirror, list one",
        "device per unit, so each unit is compared with a PCell of the unit's",
        "size and finger count. Shorted dummy fingers are left out.",
        "",
        "The project's cells label their ports, and the extracted fingers are",
        "matched to the netlist by their nets. An internal net without a label",
        "takes the netlist's name where only one device of the netlist fits the",
        "finger. Where several devices share all their nets, the fingers go to",
        "them row by row from the bottom and from left to right in a row. The",
        "PCell draws pins without text, so the command labels its first source",
        "and drain pin and follows the row finger by finger for the other",
        "diffusions. An extent in a reason is a diffusion's area over its finger",
        "width.",
        "",
        "Resistors and capacitors",
        "~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "An rhigh is compared with the rhigh PCell of the same w, segment length",
        "l and bend count b. The netlist gives no ps, so the PCell gets the space",
        f"between segments that the project's serpentine is drawn with, {rhigh.SPACE:g} µm.",
        "Each cap_cmim unit of an array is compared with the cmim PCell of the",
        "unit's w and l, and the units go to the netlist's devices row by row",
        "from the bottom.",
        "",
        "Magic's netlist gives a resistor's w and l but no bend count. The command",
        "therefore compares the length of the body's centre line through all",
        "segments and U-turns, which Magic gives as L, and compares no b. Magic",
        "counts each U-turn as 2 w + ps of length, so one bend more or less",
        "changes L by l + 2 w + ps. The resistor table gives that change as a",
        "share of the PCell's L. Where it is 1 % or less, the limit on L cannot",
        "tell a wrong bend count from a right one.",
        "",
        "The command reads w and l of resistors and capacitors from Magic's",
        ".ext file. The netlist that ext2spice writes rounds them to as few as",
        "three significant digits, such as l=0.0114 for 11401.65 µm, which would",
        "take up to half of the 1 % limit. The netlist's value must still agree",
        "with the .ext value within 0.5 %, the most that rounding to three",
        "digits can change it.",
        "",
        "The head area and perimeter of a resistor are those of the GatPoly of",
        "its two contact heads, summed. The plate area and perimeter of a",
        "capacitor are those of its Metal5 bottom plate.",
        "",
        "The kit's rhigh PCell draws a broken body for an even b of 2 or more",
        f"with ps of {BROKEN_PS:g} µm or more. The command refuses such a resistor, and the",
        "cell then fails as one that could not be compared.",
        "",
        "Running the comparison",
        "----------------------",
        "",
        "Build the layouts first, then run the command from the top of the",
        "repository. It needs klayout and magic on the path and PDK_ROOT set.",
        "",
        ".. code-block:: sh",
        "",
        f"   python3 -m daylight_sense_cells.build {config}",
        f"   python3 -m daylight_sense_cells.checks.pcell_compare {config} --report doc/pcell_comparison.rst",
        "",
        "The drawings and extractions go to ``build/pcell_compare``. The command",
        "exits with 1 when a device fails and with 2 when it cannot run, for",
        "instance on a missing or unreadable layout or when a tool fails.",
        "",
        "Summary",
        "-------",
        "",
        f"The comparison covers {len(results)} devices in {len(notes)} cells: {len(mos)} MOS devices, "
        f"{len(resistors)} resistors and {len(capacitors)} capacitors. "
        f"{len(results) - failing} devices agree within the limits and {failing} fail. "
        f"{listed} quantities show a difference. {dummies} shorted dummy fingers are left out.",
        "",
    ]
    if uncaught:
        names = [f"``{result.cell}`` {result.device['name']}" for result in uncaught]
        listing = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        lines += [f"One bend more or less would change L by 1 % or less for {len(uncaught)} of the "
                  f"{len(resistors)} resistors, so the comparison cannot check the bend count of {listing}.", ""]
    if broken:
        lines += [f"{len(broken)} cells could not be compared, and the command fails for them. "
                  "The section Cells not compared gives the reasons.", ""]

    # Tables of the compared devices
    lines += ["The tables give every compared device with its PCell and the number of",
              "quantities that differ from the PCell's.", ""]
    if mos:
        lines += ["MOS devices", "~~~~~~~~~~~", ""]
        lines += table(["Cell", "Device", "Model", "PCell", "w", "l", "ng", "Differences", "Result"],
                       [[f"``{result.cell}``", result.device["name"], result.device["model"],
                         MOS_PCELLS[result.device["model"]], microns(result.device["w"]), microns(result.device["l"]),
                         str(result.device["ng"])] + result_text(result) for result in mos],
                       [26, 8, 13, 8, 6, 6, 5, 11, 8])
        lines += [""]
    if resistors:
        lines += ["Resistors", "~~~~~~~~~", ""]
        rows = []
        for result in resistors:
            _, parameters = pcell_parameters(result.device)
            rows.append([f"``{result.cell}``", result.device["name"], parameters["w"], parameters["l"],
                         parameters["b"], parameters["ps"], f"{one_bend_more(result):.2%}"] + result_text(result))
        lines += table(["Cell", "Device", "w", "l", "b", "ps", "One bend more", "Differences", "Result"], rows,
                       [28, 8, 7, 8, 5, 7, 12, 11, 8])
        lines += [""]
    if capacitors:
        lines += ["Capacitors", "~~~~~~~~~~", ""]
        lines += table(["Cell", "Device", "w", "l", "Differences", "Result"],
                       [[f"``{result.cell}``", result.device["name"], microns(result.device["parameters"]["w"]),
                         microns(result.device["parameters"]["l"])] + result_text(result) for result in capacitors],
                       [34, 10, 10, 10, 14, 10])
        lines += [""]

    # Differences
    lines += ["Differences", "-----------", ""]
    rows = []
    for result in results:
        for row in result.rows:
            if not differs(row):
                continue
            unit = f" ({UNITS[row.quantity]})" if UNITS[row.quantity] else ""
            reason = row.reason if row.passed else f"fails: {row.reason}"
            rows.append([f"``{result.cell}``", result.device["name"], f"{row.quantity}{unit}",
                         number(row.ours, row.quantity), number(row.pcell, row.quantity), difference_text(row), reason])
    if rows:
        lines += ["The table lists every quantity that differs from the PCell's. The",
                  "difference is the project's value minus the PCell's, and in brackets the",
                  "same in percent of the PCell's value. Quantities that the table leaves out",
                  "are equal.", ""]
        lines += table(["Cell", "Device", "Quantity", "Ours", "PCell", "Difference", "Reason"], rows,
                       [24, 7, 10, 9, 9, 14, 27])
    else:
        lines += ["Every compared quantity of every device equals the PCell's."]
    if broken:
        lines += ["", "Cells not compared", "------------------", "",
                  "The command could not compare these cells. Their devices are missing from",
                  "the tables above.", ""]
        lines += table(["Cell", "Reason"], [[f"``{note.cell}``", note.error] for note in broken], [35, 65])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the primitives' devices with the kit's PCells.")
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--report", help="write the reStructuredText report here")
    parser.add_argument("--work", default="build/pcell_compare", help="run folder (default build/pcell_compare)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        results, notes = run(args.config, args.work)
    except ExtractError as problem:
        print(f"pcell comparison cannot run: {problem}")
        return 2
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report_text(args.config, results, notes))
        print(f"report written to {args.report}")
    failing = sum(failed(result.rows) for result in results)
    broken = [note for note in notes if note.error]
    print(f"pcell comparison: {len(results)} devices, {len(results) - failing} agree, {failing} fail, "
          f"{len(broken)} cells not compared ({time.monotonic() - start:.1f} s)")
    if broken:
        return 2
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
