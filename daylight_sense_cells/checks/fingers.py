"""Finger-count check of extracted MOS devices.

signoff's LVS merges parallel fingers and compares only the summed width
within 1 %, so a finger lost in the drawing of a wide device passes it. This
check compares, for every group of parallel MOS devices, the finger count
of the extracted netlist with the one of the generated netlist.

A group is the devices of one model and length that share gate, bulk and
the pair of diffusion nets. Each extracted device is one finger; a device
of the generated netlist counts its ng. Extracted devices with drain, gate
and source all on the bulk are shorted dummies and are left out, as LVS
leaves them out.

    python3 -m daylight_sense_cells.checks.fingers signoff/primitives.toml
"""

import argparse
import sys
from collections import Counter
from pathlib import Path

from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.checks import spice

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

MESSAGE = "finger count differs"


def group_key(device):
    """Model, length in nm, gate, bulk and the diffusion pair; SPICE net names ignore case."""
    terminals = {name: net.lower() for name, net in device.terminals.items()}
    length = round(spice.value(device.parameters.get("l", "0")) * 1e9)
    return (device.model, length, terminals["g"], terminals["b"], tuple(sorted((terminals["d"], terminals["s"]))))


def finger_counts(devices, extracted):
    """Fingers per parallel group of a flattened device list."""
    counts = Counter()
    for device in devices:
        if device.model not in MOS_MODELS:
            continue
        terminals = device.terminals
        if extracted and terminals["d"] == terminals["g"] == terminals["s"] == terminals["b"]:
            continue
        fingers = 1 if extracted else int(round(spice.value(device.parameters.get("ng", "1"))))
        if fingers < 1:
            raise spice.NetlistError(f"{device.name} has {fingers} fingers")
        counts[group_key(device)] += fingers
    return counts


def compare(cell, schematic_text, extracted_text):
    """Differences between the two netlists' finger counts, as a list of messages."""
    drawn = finger_counts(spice.flatten(spice.read(schematic_text), cell), extracted=False)
    found = finger_counts(spice.flatten(spice.read(extracted_text), cell), extracted=True)
    if not drawn:
        raise spice.NetlistError(f"the generated netlist of {cell} has no MOS device")
    if not found:
        raise spice.NetlistError(f"the extracted netlist of {cell} has no MOS device")
    problems = []
    for key in sorted(set(drawn) | set(found)):
        if drawn[key] != found[key]:
            model, length, gate, bulk, diffusions = key
            problems.append(f"{MESSAGE}: {model} L={length / 1000:g} um gate {gate} between {'/'.join(diffusions)}: "
                            f"netlist {drawn[key]}, layout {found[key]}")
    return problems


def check_cell(cell, schematic, extracted):
    """(passed, message) for one cell's pair of netlist files."""
    for path in (schematic, extracted):
        if not Path(path).is_file():
            return False, f"missing {path}"
    try:
        problems = compare(cell, Path(schematic).read_text(), Path(extracted).read_text())
    except (spice.NetlistError, ValueError, KeyError) as problem:
        return False, f"cannot read the netlists: {problem}"
    if problems:
        return False, "; ".join(problems)
    return True, "finger counts match"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the finger counts of extracted and generated netlists.")
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--schematic", default="build/spice/{cell}.spice")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    args = parser.parse_args(argv)
    cells = listed_cells(args.config)
    failed = 0
    for cell in cells:
        passed, message = check_cell(cell, args.schematic.format(cell=cell), args.extracted.format(cell=cell))
        print(f"{'PASS' if passed else 'FAIL'} {cell}: {message}")
        failed += not passed
    print(f"finger count: {len(cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
