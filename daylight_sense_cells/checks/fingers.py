"""Finger-count check of extracted MOS devices."""

import argparse
import sys
from collections import Counter, defaultdict
from pathlib import Path

from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.checks import spice
from daylight_sense_cells.checks.extract import ExtractError, run_magic

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

MESSAGE = "finger count differs"

INTERNAL = "*"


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
        if extracted and terminals["d"].lower() == terminals["g"].lower() == terminals["s"].lower() == terminals["b"].lower():
            continue
        fingers = 1 if extracted else int(round(spice.value(device.parameters.get("ng", "1"))))
        if fingers < 1:
            raise spice.NetlistError(f"{device.name} has {fingers} fingers")
        counts[group_key(device)] += fingers
    return counts


def by_ports(counts, ports):
    """Sorted finger counts of the groups under each key with internal nets written as *."""
    known = {port.lower() for port in ports}

    def name(net):
        return net if net in known else INTERNAL

    grouped = defaultdict(list)
    for (model, length, gate, bulk, diffusions), fingers in counts.items():
        key = (model, length, name(gate), name(bulk), tuple(sorted(name(net) for net in diffusions)))
        grouped[key].append(fingers)
    return {key: sorted(values) for key, values in grouped.items()}


def netlist_groups(cell, text, extracted):
    subckts = spice.read(text)
    if cell.lower() not in subckts:
        raise spice.NetlistError(f"no subcircuit {cell!r}")
    counts = finger_counts(spice.flatten(subckts, cell), extracted)
    return by_ports(counts, subckts[cell.lower()].ports)


def compare(cell, schematic_text, extracted_text):
    """Differences between the two netlists' finger counts, as a list of messages."""
    drawn = netlist_groups(cell, schematic_text, extracted=False)
    found = netlist_groups(cell, extracted_text, extracted=True)
    problems = []
    for key in sorted(set(drawn) | set(found)):
        wanted, got = drawn.get(key, []), found.get(key, [])
        if wanted != got:
            model, length, gate, bulk, diffusions = key
            missing = sorted((Counter(wanted) - Counter(got)).elements())
            extra = sorted((Counter(got) - Counter(wanted)).elements())
            problems.append(f"{MESSAGE}: {model} L={length / 1000:g} um gate {gate} between {'/'.join(diffusions)}: "
                            f"netlist groups of {format_counts(missing)}, layout groups of {format_counts(extra)} fingers")
    return problems


def format_counts(values):
    return ", ".join(str(value) for value in values) if values else "none"


def check_cell(cell, schematic, extracted):
    """(passed, message) for one cell's pair of netlist files."""
    for path in (schematic, extracted):
        if not Path(path).is_file():
            return False, f"missing {path}"
    try:
        drawn = netlist_groups(cell, Path(schematic).read_text(), extracted=False)
        found = netlist_groups(cell, Path(extracted).read_text(), extracted=True)
        problems = compare(cell, Path(schematic).read_text(), Path(extracted).read_text())
    except (spice.NetlistError, ValueError, KeyError) as problem:
        return False, f"cannot read the netlists: {problem}"
    if problems:
        return False, "; ".join(problems)
    if not drawn and not found:
        return True, "no MOS device in either netlist, so no finger to count"
    return True, f"finger counts match in {sum(len(counts) for counts in drawn.values())} groups"


def extract_cell(cell, gds, folder):
    """Extract a layout with Magic into its own folder; return the netlist's path, or None and the reason."""
    try:
        text, _ = run_magic(gds, cell, folder)
    except ExtractError as problem:
        return None, str(problem)
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        path.write_text(text)
    return path, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the finger counts of extracted and generated netlists.")
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--schematic", default="build/spice/{cell}.spice")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--work", default="build/fingers", help="folder for the extractions")
    parser.add_argument("--extracted", help="read this netlist ({cell} is replaced) instead of extracting")
    args = parser.parse_args(argv)
    cells = listed_cells(args.config)
    failed = 0
    for cell in cells:
        if args.extracted:
            extracted, reason = args.extracted.format(cell=cell), ""
        else:
            extracted, reason = extract_cell(cell, args.gds.format(cell=cell), Path(args.work) / cell)
        if extracted is None:
            passed, message = False, f"cannot extract: {reason}"
        else:
            passed, message = check_cell(cell, args.schematic.format(cell=cell), extracted)
        print(f"{'PASS' if passed else 'FAIL'} {cell}: {message}", flush=True)
        failed += not passed
    print(f"finger count: {len(cells) - failed} of {len(cells)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
