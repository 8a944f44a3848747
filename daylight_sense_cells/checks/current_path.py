"""Sense path current-density check."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from daylight_sense_cells.tech import DBU, LAYERS

# Current the sense path must carry: 1 mA with a 10 % peak on top
PATH_CURRENT_MA = 1.1

# Metal layers from the bottom up, each with the cut layer to the next
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
METALS = STACK[0::2]
CUTS = ("Cont",) + STACK[1::2]

# Maximum current densities of SG13G2 Process Specification, section 2.15
# (11 years at 105 C). A metal line up to the narrow width carries the fixed
# current, a wider one the density per micron of width.
LINE_LIMITS = {
    "Metal1": {"least": 0.16, "narrow": 0.36, "narrow_ma": 0.36, "ma_per_um": 1.0},
    "Metal2": {"least": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal3": {"least": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal4": {"least": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal5": {"least": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "TopMetal1": {"least": 1.64, "narrow": 0.0, "narrow_ma": 0.0, "ma_per_um": 15.0},
}
CUT_LIMITS_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# Typical sheet resistances of SG13G2 Process Specification, section 2.13, in ohm per square
SHEET_OHMS = {"Metal3": 0.088, "Metal4": 0.088, "TopMetal1": 0.018}

# Typical via resistances of SG13G2 Process Specification, section 2.14, in ohm per cut
VIA_OHMS = {"Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

# Strap layer and the vias of the stack from a strap up to its feed bar, per net
FEED = {"VIN": ("Metal3", ("Via3", "Via4", "TopVia1")), "VOUT": ("Metal4", ("Via4", "TopVia1"))}

# Widest line that the width search looks for, in microns
WIDEST = 100.0


class PathError(Exception):
    """The layout cannot be read or has no sense path to judge."""


@dataclass
class Level:
    """One layer of a net's path: its pieces or cuts and the narrowest piece."""

    layer: str
    count: int
    width: float = None

    def capacity_ma(self):
        """The current this level carries when it shares it evenly over its pieces."""
        if self.layer in CUT_LIMITS_MA:
            return self.count * CUT_LIMITS_MA[self.layer]
        return self.count * line_capacity_ma(self.layer, self.width)


def line_capacity_ma(layer, width):
    """Current one line of the given width may carry; zero below the layer's least width."""
    limits = LINE_LIMITS[layer]
    if width < limits["least"] - 1e-9:
        return 0.0
    if width <= limits["narrow"] + 1e-9:
        return limits["narrow_ma"]
    return limits["ma_per_um"] * width


def judge(levels, current_ma=PATH_CURRENT_MA):
    """The failures of a net's levels, one line each; empty when every level holds the current."""
    failures = []
    for level in levels:
        if level.count < 1:
            failures.append(f"{level.layer}: the path has no {level.layer}")
            continue
        capacity = level.capacity_ma()
        if capacity < current_ma:
            size = f", narrowest {level.width:.3f} um" if level.width is not None else ""
            failures.append(f"{level.layer}: {level.count} in parallel{size} carry {capacity:.3f} mA, "
                            f"under {current_ma} mA")
    return failures


def read_top(path):
    """The single top cell of a GDS file, and its layout."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PathError(f"{path}: unreadable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PathError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat_region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pin_seed(layout, cell, net):
    """The metal layer and polygons under the net's port label."""
    for metal in METALS:
        number, datatype = LAYERS.get(f"{metal}.text", (None, None))
        if number is None:
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == net:
                point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                seed = flat_region(layout, cell, metal).merged().interacting(db.Region(point))
                if not seed.is_empty():
                    return metal, seed
    raise PathError(f"{cell.name}: no port {net} on metal")


def trace(layout, cell, net):
    """Each metal's merged polygons and each cut layer's cuts that belong to a net, from its port down."""
    metals = {name: flat_region(layout, cell, name).merged() for name in METALS}
    cuts = {name: flat_region(layout, cell, name) for name in CUTS}
    start, seed = pin_seed(layout, cell, net)
    found = {name: db.Region() for name in METALS}
    found[start] = seed
    size = -1
    while size != sum(region.count() for region in found.values()):
        size = sum(region.count() for region in found.values())
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            joining = cuts[cut].interacting(found[lower]) + cuts[cut].interacting(found[upper])
            found[lower] = metals[lower].interacting(joining) + found[lower]
            found[upper] = metals[upper].interacting(joining) + found[upper]
            found[lower].merge()
            found[upper].merge()
    joined = {cut: cuts[cut].interacting(found[lower]).interacting(found[upper])
              for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2])}
    joined["Cont"] = cuts["Cont"].interacting(found["Metal1"])
    return found, joined


def narrowest(region):
    """Narrowest width in microns of any polygon of a region."""
    low, high = 1, int(round(WIDEST / DBU))
    if region.is_empty():
        return None

    # Search the largest width that no part of the region falls under
    while low < high:
        middle = (low + high + 1) // 2
        if region.width_check(middle).is_empty():
            low = middle
        else:
            high = middle - 1
    return round(low * DBU, 6)


def net_levels(layout, cell, net):
    """The levels of one net's path, from the contacts up to TopMetal1."""
    found, joined = trace(layout, cell, net)
    levels = [Level("Cont", joined["Cont"].count())]
    for metal, cut in zip(METALS, STACK[1::2] + ("",)):
        region = found[metal]
        levels.append(Level(metal, region.count(), narrowest(region)))
        if cut:
            levels.append(Level(cut, joined[cut].count()))
    return levels


def check_layout(path, nets=("VIN", "VOUT"), current_ma=PATH_CURRENT_MA):
    """The failures of each net of one layout; raises PathError where it cannot judge."""
    layout, cell = read_top(path)
    report = {}
    for net in nets:
        levels = net_levels(layout, cell, net)
        report[net] = (levels, judge(levels, current_ma))
    return cell.name, report


def bar_drop(pin_x, taps, tap_x, length_per_square, current_ma):
    """Drop in mV along a bar fed at pin_x that hands an equal share to each tap, up to tap_x."""
    ordered = sorted(taps, key=lambda x: abs(x - pin_x))
    drop, carried, position = 0.0, current_ma, pin_x
    for x in ordered:
        if abs(x - pin_x) > abs(tap_x - pin_x) + 1e-9:
            break
        drop += carried * abs(x - position) * length_per_square
        carried -= current_ma / len(taps)
        position = x
    return drop


def wiring_estimate(path, current_ma=1.0):
    """Hand estimate in mV of V(VIN, VOUT) - V(VIN_S, VOUT_S) from the drawn bars and straps.

    Each TopMetal1 bar is fed at its port and hands an equal share of the
    current to every strap of its net through the via stack under the bar.
    Half of a strap's share flows to the rows above the bar, evenly spread,
    so the strap from the bar to its top end drops a quarter of that half
    share times its resistance. The Metal2 tracks lie beyond the sense taps
    and are left out.
    """
    layout, cell = read_top(path)
    total = 0.0
    for net, (strap_layer, stack_layers) in FEED.items():
        found, cuts = trace(layout, cell, net)
        bar = max(found["TopMetal1"].each(), key=lambda polygon: polygon.area()).bbox()
        bar_height = bar.height() * DBU
        straps = [polygon.bbox() for polygon in found[strap_layer].each() if polygon.bbox().height() > bar.height()]
        if not straps:
            raise PathError(f"{cell.name}: no {strap_layer} strap on {net}")
        taps = [(box.left + box.right) / 2 * DBU for box in straps]
        tap = max(straps, key=lambda box: box.top)
        pin_x = text_x(layout, cell, net, "TopMetal1")
        tap_x = (tap.left + tap.right) / 2 * DBU
        total += bar_drop(pin_x, taps, tap_x, SHEET_OHMS["TopMetal1"] / bar_height, current_ma)
        stack = db.Region(db.Box(tap.left, bar.bottom, tap.right, bar.top))
        counts = {layer: cuts[layer].interacting(stack).count() for layer in stack_layers}
        if not all(counts.values()):
            raise PathError(f"{cell.name}: the {net} strap under its bar has no {min(counts, key=counts.get)}")
        total += current_ma / len(taps) * sum(VIA_OHMS[layer] / count for layer, count in counts.items())

        # Take the strap up to the highest row track of the net, past which it carries no current
        rows_top = max(polygon.bbox().top for polygon in found["Metal2"].each() if polygon.bbox().width() > tap.width())
        rise = (min(tap.top, rows_top) - bar.center().y) * DBU
        strap_ohms = SHEET_OHMS[strap_layer] * rise / (tap.width() * DBU)
        total += current_ma / len(taps) / 2 * strap_ohms / 2
    return total


def text_x(layout, cell, net, metal):
    number, datatype = LAYERS[f"{metal}.text"]
    index = layout.find_layer(number, datatype)
    for shape in cell.shapes(index).each() if index is not None else []:
        if shape.is_text() and shape.text.string == net:
            return shape.text.trans.disp.x * DBU
    raise PathError(f"{cell.name}: no port {net} on {metal}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sense path current-density check")
    parser.add_argument("layouts", nargs="*", help="GDS files of sense arrays")
    parser.add_argument("--current-ma", type=float, default=PATH_CURRENT_MA)
    parser.add_argument("--record", nargs=3, metavar=("RUN", "GDS", "CSV"),
                        help="write the wiring figures of sign-off run folder RUN with the estimates from GDS into CSV")
    args = parser.parse_args(argv)
    if args.record:
        try:
            tag, rows = record(*args.record)
        except (PathError, OSError, ValueError) as error:
            print(f"FAIL {error}")
            return 1
        print(f"recorded {len(rows)} wiring figures of run {tag} in {args.record[2]}")
        return 0
    if not args.layouts:
        parser.error("name at least one layout, or --record")
    failed = 0
    for path in args.layouts:
        try:
            name, report = check_layout(path, current_ma=args.current_ma)
        except PathError as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        for net, (levels, failures) in report.items():
            for level in levels:
                width = f" narrowest {level.width:.3f} um" if level.width is not None else ""
                print(f"  {name} {net} {level.layer}: {level.count}{width}, {level.capacity_ma():.2f} mA")
            for failure in failures:
                print(f"FAIL {name} {net} {failure}")
            failed += bool(failures)
            if not failures:
                print(f"PASS {name} {net} carries {args.current_ma} mA at every level")
    return 1 if failed else 0



def simulated_wiring(run_folder):
    """{(array key, corner): wiring_mv} from the sense_array bench's logs of one sign-off run."""
    logs = sorted(Path(run_folder).glob("spec/sense_array/*/run.log"))
    if not logs:
        raise PathError(f"{run_folder}: no run of the sense_array bench")
    found = {}
    for log in logs:
        corner = log.parent.name
        for line in log.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("wiring_") and words[0].endswith("_mv"):
                key = words[0][len("wiring_"):-len("_mv")]
                if not key:
                    continue
                try:
                    found[(key, corner)] = float(words[2])
                except ValueError as error:
                    raise PathError(f"{log}: unreadable figure in {line!r}") from error
    if not found:
        raise PathError(f"{run_folder}: the sense_array bench printed no wiring figure")
    return found


def record(run_folder, gds_folder, out):
    """Write the simulated wiring figures of a sign-off run beside the hand estimate of each array."""
    import json

    from daylight_sense_cells.primitives import sense_array
    from daylight_sense_cells.views.datasheet import run_tag

    report = json.loads((Path(run_folder) / "report.json").read_text())
    tag = run_tag(report)
    rows = []
    for (key, corner), value in sorted(simulated_wiring(run_folder).items()):
        cells = [path.stem for path in Path(gds_folder).glob("dsc_sense_*.gds")
                 if f"n{sense_array.parse(path.stem)['stages']}" == key]
        if len(cells) != 1:
            raise PathError(f"{gds_folder}: {len(cells)} layouts for the array {key}")
        estimate = wiring_estimate(Path(gds_folder) / f"{cells[0]}.gds")
        rows.append(f"{cells[0]},{corner},{value:.6g},{estimate:.6g}")
    lines = [f"# Generated by python3 -m daylight_sense_cells.checks.current_path --record from sign-off run {tag}",
             "cell,corner,wiring_mv,estimate_mv"] + rows
    Path(out).write_text("\n".join(lines) + "\n")
    return tag, rows


if __name__ == "__main__":
    sys.exit(main())
