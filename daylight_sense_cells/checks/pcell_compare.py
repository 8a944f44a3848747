"""PCell comparison of the MOS primitives.

For every MOS device of every cell that a sign-off configuration lists, the
kit's SG13_dev PCell (nmosHV or pmosHV) is drawn with the same w, l and ng
in KLayout, and both layouts are extracted with Magic and the kit's Magic
technology. The check sums the extracted fingers of each device and
compares W, L, finger count, AS, AD, PS and PD.

| Quantity | Sum over fingers | Limit |
|---|---|---|
| W | sum of finger widths | within 1 % of the PCell's, else the check fails |
| L | mean of finger lengths | within 1 % of the PCell's, else the check fails |
| fingers | count | equal, else the check fails |
| AS, AD, PS, PD | sum | listed with a reason, never failing |

A device of the netlist with ng fingers is compared with a PCell of the
same total w and ng. The pair's netlist has one device per unit finger, so
each unit is compared with a one-finger PCell of the unit size.

    python3 -m daylight_sense_cells.checks.pcell_compare signoff/primitives.toml --report doc/pcell_comparison.rst
"""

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
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from daylight_sense_cells import primitives
from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.checks import spice
from daylight_sense_cells.netlist import microns
from daylight_sense_cells.primitives.mos import size_text

# Kit PCell that draws each MOS model
MOS_PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# Models of the project's other primitives, which have no MOS PCell
SKIPPED_MODELS = {"rhigh": "resistor", "cap_cmim": "MIM capacitor"}

TOLERANCE = 0.01

# Name, unit and decimals of each compared quantity
QUANTITIES = (
    ("W", "µm", 3),
    ("L", "µm", 3),
    ("fingers", "", 0),
    ("AS", "µm²", 4),
    ("AD", "µm²", 4),
    ("PS", "µm", 3),
    ("PD", "µm", 3),
)
UNITS = {name: unit for name, unit, _ in QUANTITIES}
DECIMALS = {name: decimals for name, _, decimals in QUANTITIES}

# Relative difference below which two extracted values count as equal
EQUAL = 1e-6

KLAYOUT_TIMEOUT = 300
MAGIC_TIMEOUT = 120

DRAW_SCRIPT = Path(__file__).with_name("pcell_draw.py")

# The S and D labels that pcell_draw.py puts on the PCell's pins
PCELL_LABELS = {"S": "source", "D": "drain"}

MAGIC_SCRIPT = """\
gds readonly true
gds read {{{gds}}}
load {top}
extract all
ext2spice lvs
ext2spice merge none
ext2spice
quit -noprompt
"""


class CompareError(Exception):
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

    def area(self, role):
        return self.source_area if role == "source" else self.drain_area

    def perimeter(self, role):
        return self.source_perimeter if role == "source" else self.drain_perimeter

    def net(self, role):
        return self.source_net if role == "source" else self.drain_net


@dataclass
class Record:
    """The extracted fingers of one device."""

    name: str
    model: str
    fingers: list = field(default_factory=list)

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
    pairs = Counter(zip(unmatched_mine, unmatched_theirs))
    parts = []
    for (here, there), count in sorted(pairs.items()):
        if there in ends.get(role, set()) and here in shared.get("source", set()) | shared.get("drain", set()):
            parts.append(f"{count} x {role} diffusion shared with a neighbour here, {here:.3f} µm per finger as half "
                         f"of a {2 * here:.3f} µm inner diffusion, against a {there:.3f} µm end diffusion in the PCell")
        elif there in shared.get(role, set()):
            parts.append(f"{count} x {role} diffusion {here:.3f} µm per finger here against {there:.3f} µm in the PCell, "
                         f"where it is half of a {2 * there:.3f} µm inner diffusion shared by two fingers")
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
    shared, ends = defaultdict(set), defaultdict(set)
    for finger in pcell.fingers:
        for role in ("source", "drain"):
            if finger.w <= 0:
                continue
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


def compare(ours, pcell):
    """Compare the records of one device; returns one Row per quantity."""
    rows = []
    for quantity, _, _ in QUANTITIES:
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
            reason = f"within {TOLERANCE * 100:g} %: {reason_for(quantity, ours, pcell)}"
        else:
            reason = reason_for(quantity, ours, pcell)
        rows.append(Row(quantity, mine, theirs, passed, reason))
    return rows


def failed(rows):
    return any(not row.passed for row in rows)


# Extraction

def check_layout(gds, top):
    """Refuse a missing or unreadable GDS, or one without the named cell."""
    path = Path(gds)
    if not path.is_file():
        raise CompareError(f"missing layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise CompareError(f"cannot read layout {gds}: {problem}") from problem
    if not layout.has_cell(top):
        raise CompareError(f"layout {gds} has no cell {top}")


def magic_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    rcfile = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise CompareError("no Magic start-up file for the kit at $PDK_ROOT/ihp-sg13g2/libs.tech/magic")
    return rcfile


def run_magic(gds, top, folder):
    """Extract one layout with Magic in its own folder; return the SPICE and .ext texts."""
    check_layout(gds, top)
    if shutil.which("magic") is None:
        raise CompareError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), top=top))
    log = folder / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), script.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired as problem:
        raise CompareError(f"magic did not finish {gds} within {MAGIC_TIMEOUT} s") from problem
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompareError(f"magic failed on {gds} with exit code {result.returncode}; see {log}")
    extraction = folder / f"{top}.ext"
    if not netlist.is_file() or not extraction.is_file():
        raise CompareError(f"magic wrote no netlist for {gds}; see {log}")
    return netlist.read_text(), extraction.read_text()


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
    terminals = device.terminals
    return terminals["d"] == terminals["g"] == terminals["s"] == terminals["b"]


def finger(device, source_net, x=0.0):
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
                  source_net=nets[0], drain_net=nets[1], x=x)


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


def ext_fingers(text):
    """Position and signature of each MOS finger in a Magic .ext file, in microns."""
    unit = None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = shlex.split(line) if line.startswith(("scale", "device")) else []
        if words[:1] == ["scale"]:
            unit = float(words[3]) * 0.01
        if words[:1] != ["device"] or len(words) < 3 or words[2] not in MOS_PCELLS:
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
            key, values = signature(words[2], gate, terminals, float(parameters["w"]) * unit,
                                    float(parameters["l"]) * unit)
            found.append((float(words[3]) * unit, key, values))
        except (IndexError, KeyError, ValueError) as problem:
            raise CompareError(f".ext line {number}: cannot read the device: {line.strip()}") from problem
    return found


def locate(devices, ext_text, top):
    """The x position of each extracted finger, from the .ext finger of the same signature.

    ext2spice numbers fingers in an order of its own, so each finger is
    looked up in the .ext by its nets and sizes. Fingers that agree in both
    have the same values, so which of their positions each one takes
    changes no sum.
    """
    free = defaultdict(list)
    for x, key, values in sorted(ext_fingers(ext_text)):
        free[key].append((x, values))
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


def our_records(cell, devices, text, ext_text):
    """Records of the netlist's MOS devices from the extraction of our cell.

    Each extracted finger goes to the netlist device with the same model,
    gate, bulk and diffusion nets; the netlist names the source. Where
    several devices share all nets, as the units of a pair or a mirror do,
    the fingers are handed out from left to right, ng at a time, in the
    netlist's order of the devices. Returns the records and the number of
    shorted dummy fingers left out.
    """
    mos = extracted_devices(text, cell)
    dummies = [device for device in mos if is_dummy(device)]

    # Match each finger to its netlist device by nets
    wanted = defaultdict(list)
    for device in devices:
        wanted[finger_key(device["model"], device["g"], device["b"], (device["d"], device["s"]))].append(device)
    matched = []
    for device in mos:
        if is_dummy(device):
            continue
        terminals = device.terminals
        key = finger_key(device.model, terminals["g"], terminals["b"], (terminals["d"], terminals["s"]))
        if key not in wanted or terminals["d"] == terminals["s"]:
            raise CompareError(f"{cell}: extracted {device.model} {device.name} on d={terminals['d']} g={terminals['g']} "
                               f"s={terminals['s']} b={terminals['b']} matches no device of the netlist")
        matched.append((key, device))
    if not matched:
        raise CompareError(f"{cell}: the extraction has no MOS device besides shorted dummies")

    # Find each finger's position along the row
    positions = locate([device for _, device in matched], ext_text, cell)
    fingers_by_key = defaultdict(list)
    for key, device in matched:
        fingers_by_key[key].append(finger(device, wanted[key][0]["s"], positions[device.name]))

    # Hand out the fingers of each group of devices
    records = {}
    for key, group in wanted.items():
        found = sorted(fingers_by_key[key], key=lambda item: item.x)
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


# Reference drawings

def pcell_name(model, w, l, ng):
    """Cell and folder name of one reference drawing."""
    return f"ref_{MOS_PCELLS[model]}_w{size_text(w)}_l{size_text(l)}_ng{ng}"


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
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=KLAYOUT_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired as problem:
        raise CompareError(f"klayout did not draw the PCells within {KLAYOUT_TIMEOUT} s") from problem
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
    skipped: list = field(default_factory=list)   # (device name, model)


def mos_devices(cell):
    """The MOS devices of a cell's netlist and the skipped ones; fails on an unknown model."""
    module, parameters = primitives.find(cell)
    devices, skipped = [], []
    for device in module.netlist_devices(**parameters):
        if device["model"] in MOS_PCELLS:
            devices.append(device)
        elif device["model"] in SKIPPED_MODELS:
            skipped.append((device["name"], device["model"]))
        else:
            raise CompareError(f"{cell}: device {device['name']} has model {device['model']!r}, "
                               f"which is neither a MOS model nor one of {', '.join(sorted(SKIPPED_MODELS))}")
    return devices, skipped


def layout_pattern(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    pattern = data.get("library", {}).get("layout")
    if not pattern:
        raise CompareError(f"{config} gives no layout under [library]")
    return pattern


def run(config, work):
    """Compare every MOS device of the configuration's cells; returns (device results, cell notes)."""
    try:
        cells = listed_cells(config)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        raise CompareError(f"cannot read {config}: {problem}") from problem
    pattern = layout_pattern(config)
    work = Path(work)

    # Collect the devices and refuse a missing layout early
    plan = []
    for cell in cells:
        try:
            devices, skipped = mos_devices(cell)
        except ValueError as problem:
            raise CompareError(str(problem)) from problem
        gds = pattern.format(cell=cell)
        if devices:
            check_layout(gds, cell)
        plan.append((cell, gds, devices, skipped))
    if not any(devices for _, _, devices, _ in plan):
        raise CompareError(f"the cells of {config} have no MOS device to compare")

    # Draw each distinct PCell once
    requests = {}
    for _, _, devices, _ in plan:
        for device in devices:
            name = pcell_name(device["model"], device["w"], device["l"], device["ng"])
            requests[name] = {"gds": str((work / "pcell" / name / f"{name}.gds").resolve()), "top": name,
                              "pcell": MOS_PCELLS[device["model"]], "w": microns(device["w"]),
                              "l": microns(device["l"]), "ng": str(device["ng"]), "model": device["model"]}
    if requests:
        print(f"drawing {len(requests)} PCells in klayout")
        draw_pcells(list(requests.values()), work / "pcell")
    references = {}
    for name, request in requests.items():
        print(f"extracting {name}")
        text, _ = run_magic(request["gds"], name, work / "pcell" / name)
        references[name] = pcell_record(name, request["model"], text)

    # Extract our cells and compare device by device
    results, notes = [], []
    for cell, gds, devices, skipped in plan:
        note = CellNotes(cell, skipped=skipped)
        notes.append(note)
        if not devices:
            print(f"{cell}: no MOS device, skipped")
            continue
        print(f"extracting {cell}")
        text, ext_text = run_magic(gds, cell, work / "ours" / cell)
        records, note.dummies = our_records(cell, devices, text, ext_text)
        for device, record in zip(devices, records):
            reference = pcell_name(device["model"], device["w"], device["l"], device["ng"])
            rows = compare(record, references[reference])
            results.append(DeviceResult(cell, device, reference, rows))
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


def report_text(config, results, notes):
    """The comparison as a reStructuredText page."""
    devices = len(results)
    failing = sum(failed(result.rows) for result in results)
    listed = sum(1 for result in results for row in result.rows if not row.passed or row.reason != "equal")
    dummies = sum(note.dummies for note in notes)
    skipped = [(note.cell, name, model) for note in notes for name, model in note.skipped]
    lines = [
        f".. Generated by ``python3 -m daylight_sense_cells.checks.pcell_compare {config}`` from {config}; "
        "rerun the command instead of editing this page.",
        "",
        "PCell comparison of the MOS primitives",
        "======================================",
        "",
        "This page compares each MOS device of the cells that",
        f"``{config}`` lists under ``[library]`` with the kit's SG13_dev PCell of",
        "the same size. It tells you where the project's drawing of a device",
        "differs from the kit's own, and why.",
        "",
        "How the comparison works",
        "------------------------",
        "",
        "For each MOS device of a cell's netlist the command draws the kit's nmosHV",
        "or pmosHV PCell with the same total w, l and ng in KLayout. Both layouts",
        "are extracted with Magic and the kit's Magic technology, which gives one",
        "device per finger. The fingers of each device are summed: W, AS, AD, PS",
        "and PD as sums, L as the mean. The pair primitives list one device per",
        "unit finger, so each unit is compared with a one-finger PCell of the unit",
        "size, and the shorted dummy fingers are left out.",
        "",
        "The project's cells label their source and drain nets, and the extracted",
        "fingers are matched to the netlist by these nets. The PCell draws pins",
        "without text, so the command labels its first source and drain pin and",
        "follows the row finger by finger for the other diffusions.",
        "",
        "The command fails where W or L differ by more than 1 % or the finger",
        "count differs. Differences in AS, AD, PS and PD are listed with a reason",
        "derived from the extracted diffusions and do not fail. An extent in a",
        "reason is a diffusion's area over its finger width.",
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
        f"The comparison covers {devices} MOS devices in {len(notes)} cells. "
        f"{devices - failing} devices agree within the limits and {failing} fail. "
        f"{listed} quantities show a difference. "
        f"{dummies} shorted dummy fingers and {len(skipped)} devices of other kinds are left out.",
        "",
    ]
    lines += table(["Cell", "Device", "Model", "PCell", "w", "l", "ng", "Result"],
                   [[f"``{result.cell}``", result.device["name"], result.device["model"],
                     MOS_PCELLS[result.device["model"]], microns(result.device["w"]), microns(result.device["l"]),
                     str(result.device["ng"]), "fails" if failed(result.rows) else "agrees"] for result in results],
                   [30, 8, 14, 9, 7, 7, 5, 8])
    lines += ["", "Differences", "-----------", "",
              "The table gives every compared quantity of every device. The difference",
              "is the project's value minus the PCell's, and in brackets the same in",
              "percent of the PCell's value.",
              ""]
    rows = []
    for result in results:
        for row in result.rows:
            unit = f" ({UNITS[row.quantity]})" if UNITS[row.quantity] else ""
            reason = row.reason if row.passed else f"fails: {row.reason}"
            rows.append([f"``{result.cell}``", result.device["name"], f"{row.quantity}{unit}",
                         number(row.ours, row.quantity), number(row.pcell, row.quantity), difference_text(row), reason])
    lines += table(["Cell", "Device", "Quantity", "Ours", "PCell", "Difference", "Reason"], rows,
                   [24, 7, 10, 9, 9, 14, 27])
    if skipped:
        lines += ["", "Devices of other kinds", "----------------------", "",
                  "These devices have no MOS PCell and are left out of the comparison.", ""]
        lines += table(["Cell", "Device", "Model"], [[f"``{cell}``", name, model] for cell, name, model in skipped],
                       [50, 20, 30])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the MOS primitives with the kit's PCells.")
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--report", help="write the reStructuredText report here")
    parser.add_argument("--work", default="build/pcell_compare", help="run folder (default build/pcell_compare)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        results, notes = run(args.config, args.work)
    except CompareError as problem:
        print(f"pcell comparison cannot run: {problem}")
        return 2
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report_text(args.config, results, notes))
        print(f"report written to {args.report}")
    failing = sum(failed(result.rows) for result in results)
    print(f"pcell comparison: {len(results)} devices, {len(results) - failing} agree, {failing} fail "
          f"({time.monotonic() - start:.1f} s)")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
