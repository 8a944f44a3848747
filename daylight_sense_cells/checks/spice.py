"""SPICE netlist reader of the checks."""

import re
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*$", re.IGNORECASE)

KIT_DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rhigh": ("1", "2", "b"),
    "cap_cmim": ("1", "2"),
}


class NetlistError(Exception):
    """A netlist that cannot be read."""


@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    parameters: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)   # (line number, words)


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE.get((found.group(2) or "").lower(), 1.0)
    return float(found.group(1)) * scale


def logical_lines(text):
    """Join continuation lines; drop comments and blank lines. Yields (line number, text)."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def read(text):
    """All subcircuits of a netlist text, by lower-case name."""
    subckts, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            params = [word for word in words[2:] if "=" in word]
            if params:
                raise NetlistError(f"line {number}: parameters on .subckt are not read")
            current = Subckt(words[1], words[2:])
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            current = None
        elif keyword in (".end", ".global"):
            continue
        elif current is None:
            raise NetlistError(f"line {number}: {words[0]} outside a subcircuit")
        else:
            current.lines.append((number, words))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if not subckts:
        raise NetlistError("no subcircuit in the netlist")
    return subckts


def flatten(subckts, top, prefix="", nets=None):
    """The kit devices of one subcircuit with its hierarchy flattened.

    Parasitic capacitors and resistors of an extraction (names starting
    with C or R whose model is no kit device) are skipped; every other
    element must be a kit device or a known subcircuit.
    """
    cell = subckts.get(top.lower())
    if cell is None:
        raise NetlistError(f"no subcircuit {top!r}")
    nets = nets or {port: port for port in cell.ports}
    devices = []

    def net(name):
        return nets.get(name, f"{prefix}{name}")

    for number, words in cell.lines:
        letter = words[0][0].lower()
        if letter in "cr" and not any(word.lower() in KIT_DEVICES for word in words[1:]):
            continue
        if letter != "x":
            raise NetlistError(f"line {number}: element {words[0]} is neither a kit device nor a subcircuit call")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                parameters[key.lower()] = text
        model = positional[-1].lower()
        pins = positional[:-1]
        if model in KIT_DEVICES:
            names = KIT_DEVICES[model]
            if len(pins) != len(names):
                raise NetlistError(f"line {number}: {model} takes {len(names)} pins, {words[0]} gives {len(pins)}")
            devices.append(Device(prefix + words[0], model, {key: net(pin) for key, pin in zip(names, pins)},
                                  parameters))
        elif model in subckts:
            child = subckts[model]
            if len(pins) != len(child.ports):
                raise NetlistError(f"line {number}: {model} takes {len(child.ports)} pins, {words[0]} gives {len(pins)}")
            mapping = {port: net(pin) for port, pin in zip(child.ports, pins)}
            devices += flatten(subckts, model, f"{prefix}{words[0]}/", mapping)
        else:
            raise NetlistError(f"line {number}: unknown model or subcircuit {positional[-1]!r}")
    return devices
