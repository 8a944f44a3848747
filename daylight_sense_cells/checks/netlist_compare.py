"""Comparison of two netlists of one cell."""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from daylight_sense_cells.checks import spice

MESSAGE = "circuits differ"


@dataclass
class Circuit:
    ports: list     # lower-case port names in order
    devices: list   # (kind, ((terminal, net), ...)) with lower-case nets
    names: list     # device names, in the order of devices
    nets: list      # every net, ports first


def device_kind(device):
    """Model and parameters of a device; numbers compare by value, so 0.5u equals 0.5e-6."""
    parameters = []
    for key, text in sorted(device.parameters.items()):
        try:
            parameters.append((key, f"{spice.value(text):.6g}"))
        except spice.NetlistError:
            parameters.append((key, text.lower()))
    return device.model, tuple(parameters)


def read_circuit(cell, text):
    """The kit devices and nets of one cell of a netlist text."""
    subckts = spice.read(text)
    if cell.lower() not in subckts:
        raise spice.NetlistError(f"no subcircuit {cell!r}")

    # Refuse plain elements, which the flattening would leave out as parasitics
    for subckt in subckts.values():
        for number, words in subckt.lines:
            if not words[0].lower().startswith("x"):
                raise spice.NetlistError(f"line {number}: element {words[0]} is no kit device")

    ports = [port.lower() for port in subckts[cell.lower()].ports]
    devices, names = [], []
    for device in spice.flatten(subckts, cell):
        terminals = tuple(sorted((name, net.lower()) for name, net in device.terminals.items()))
        devices.append((device_kind(device), terminals))
        names.append(device.name)
    if not devices:
        raise spice.NetlistError(f"no kit device in {cell}")
    internal = sorted({net for _, terminals in devices for _, net in terminals} - set(ports))
    return Circuit(ports, devices, names, ports + internal)


def renumber(signatures):
    """Shared integer colours for lists of signatures, the same signature giving the same colour."""
    return {signature: index for index, signature in enumerate(sorted(set().union(*signatures), key=repr))}


def refine(circuits, net_colours):
    """Refine the net and device colours of all circuits together; colours are shared integers."""
    while True:
        before = len(set().union(*(colours.values() for colours in net_colours)))

        # Colour each device by its kind and its terminals' nets
        signatures = [[(kind, tuple((name, nets[net]) for name, net in terminals)) for kind, terminals in circuit.devices]
                      for circuit, nets in zip(circuits, net_colours)]
        table = renumber(signatures)
        device_colours = [[table[signature] for signature in listed] for listed in signatures]

        # Colour each net by its own colour and the devices on it
        signatures = []
        for circuit, nets, colours in zip(circuits, net_colours, device_colours):
            touching = {net: [] for net in circuit.nets}
            for (_, terminals), colour in zip(circuit.devices, colours):
                for name, net in terminals:
                    touching[net].append((colour, name))
            signatures.append({net: (nets[net], tuple(sorted(touching[net]))) for net in circuit.nets})
        table = renumber([listed.values() for listed in signatures])
        net_colours = [{net: table[signature] for net, signature in listed.items()} for listed in signatures]

        if len(set(table.values())) == before:
            return net_colours, device_colours


def matches(reference, netlist, mapping):
    """True when the net mapping carries every reference device onto the netlist's devices."""
    carried = Counter((kind, tuple((name, mapping[net]) for name, net in terminals))
                      for kind, terminals in reference.devices)
    return carried == Counter(netlist.devices)


def search(reference, netlist, net_colours):
    """A net mapping from reference to netlist under the given start colours, or None."""
    colours, device_colours = refine([reference, netlist], net_colours)
    if Counter(colours[0].values()) != Counter(colours[1].values()):
        return None
    if Counter(device_colours[0]) != Counter(device_colours[1]):
        return None

    # Stop when every net has a colour of its own
    classes = Counter(colours[0].values())
    tied = [net for net in reference.nets if classes[colours[0][net]] > 1]
    if not tied:
        by_colour = {colour: net for net, colour in colours[1].items()}
        mapping = {net: by_colour[colour] for net, colour in colours[0].items()}
        return mapping if matches(reference, netlist, mapping) else None

    # Pair one tied net with each candidate in turn
    net = tied[0]
    fresh = max(max(listed.values()) for listed in colours) + 1
    for candidate in [other for other, colour in colours[1].items() if colour == colours[0][net]]:
        trial = [dict(colours[0]), dict(colours[1])]
        trial[0][net] = trial[1][candidate] = fresh
        found = search(reference, netlist, trial)
        if found is not None:
            return found
    return None


def kind_text(kind):
    """A model and its parameters as text, lengths in microns."""
    model, parameters = kind
    words = [model]
    for key, value in parameters:
        try:
            words.append(f"{key}={float(value) * 1e6:g}u" if key in ("w", "l") else f"{key}={value}")
        except ValueError:
            words.append(f"{key}={value}")
    return " ".join(words)


def compare(cell, reference_text, netlist_text):
    """Differences between the two netlists of a cell, as a list of messages; empty when they match."""
    reference = read_circuit(cell, reference_text)
    netlist = read_circuit(cell, netlist_text)
    if reference.ports != netlist.ports:
        return [f"{MESSAGE}: ports {' '.join(reference.ports)} in the reference, {' '.join(netlist.ports)} in the netlist"]

    # Compare the device counts of each model and size
    wanted = Counter(kind for kind, _ in reference.devices)
    found = Counter(kind for kind, _ in netlist.devices)
    problems = []
    for kind in sorted(set(wanted) | set(found), key=repr):
        if wanted[kind] != found[kind]:
            problems.append(f"{MESSAGE}: {wanted[kind]} of {kind_text(kind)} in the reference, {found[kind]} in the netlist")
    if problems:
        return problems

    # Search a renaming of the internal nets
    names = [{net: (f"port {net}" if net in circuit.ports else "internal") for net in circuit.nets}
             for circuit in (reference, netlist)]
    table = renumber([listed.values() for listed in names])
    start = [{net: table[name] for net, name in listed.items()} for listed in names]
    if search(reference, netlist, start) is not None:
        return []

    # Name the reference devices whose own terminals find no match, internal nets written as *
    def local(circuit):
        return [(kind, tuple((name, net if net in circuit.ports else "*") for name, net in terminals))
                for kind, terminals in circuit.devices]

    surplus = Counter(local(reference)) - Counter(local(netlist))
    unmatched = [name for name, signature in zip(reference.names, local(reference)) if signature in surplus]
    where = f" ({', '.join(unmatched)} of the reference have no counterpart)" if unmatched else ""
    return [f"{MESSAGE}: no renaming of the internal nets carries the reference's devices onto the netlist's{where}"]


def check(cell, reference, netlist):
    """(passed, message) for a reference netlist file and a netlist file of one cell."""
    for path in (reference, netlist):
        if not Path(path).is_file():
            return False, f"missing {path}"
    try:
        problems = compare(cell, Path(reference).read_text(), Path(netlist).read_text())
    except (spice.NetlistError, ValueError, KeyError) as problem:
        return False, f"cannot read the netlists: {problem}"
    if problems:
        return False, "; ".join(problems)
    count = len(read_circuit(cell, Path(reference).read_text()).devices)
    return True, f"same circuit: {count} devices on the same nets, internal net names aside"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two netlists of one cell up to the names of internal nets.")
    parser.add_argument("cell")
    parser.add_argument("reference")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    passed, message = check(args.cell, args.reference, args.netlist)
    print(f"{'PASS' if passed else 'FAIL'} {args.cell}: {message}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
