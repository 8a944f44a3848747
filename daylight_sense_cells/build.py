"""Build the layouts and netlists of a configuration."""

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from daylight_sense_cells import blocks, netlist, primitives
from daylight_sense_cells.tech import DBU


def listed_cells(config):
    """The cell names of a configuration's [library], in order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("library", {}).get("cells", [])
    if not cells:
        raise ValueError(f"{config} lists no cells under [library]")
    return cells


def find(name, registries=(primitives, blocks)):
    """The generator module and parameters of a cell name, from the first registry that knows it."""
    for registry in registries:
        try:
            return registry.find(name)
        except ValueError:
            continue
    raise ValueError(f"no primitive or block draws a cell named {name!r}")


def build_cell(name, out):
    """Draw one cell and write its GDS and netlist; return the two paths."""
    module, parameters = find(name)
    layout = db.Layout()
    layout.dbu = DBU
    cell = module.draw(layout, **parameters)
    if cell.name != name:
        raise ValueError(f"the generator named the cell {cell.name!r}, not {name!r}")
    gds = out / "gds" / f"{name}.gds"
    spice = out / "spice" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    ports = module.ports(**parameters) if hasattr(module, "ports") else module.PORTS
    spice.write_text(netlist.subckt(name, ports, module.netlist_devices(**parameters)))
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--cell", action="append", help="build only this cell (may repeat)")
    parser.add_argument("--clean", action="store_true", help="remove the old layouts and netlists first")
    args = parser.parse_args(argv)
    names = args.cell or listed_cells(args.config)

    # Remove old views so no cell that is no longer listed stays behind
    if args.clean:
        for folder in ("gds", "spice"):
            shutil.rmtree(Path(args.out) / folder, ignore_errors=True)

    for name in names:
        gds, _ = build_cell(name, Path(args.out))
        print(f"built {name} -> {gds}")
    print(f"{len(names)} cells built")
    return 0


if __name__ == "__main__":
    sys.exit(main())
