"""Layout primitives of daylight-sense-cells.

Each primitive module offers parse(name), draw(layout, **parameters),
netlist_devices(**parameters) and PORTS. A cell's name carries its
parameters, so the same name always gives the same cell.
"""

from daylight_sense_cells.primitives import cmim, mirror, mos, pair, rhigh, sense_array

GENERATORS = (mos, pair, mirror, sense_array, rhigh, cmim)


def find(name):
    """The generator module and parameters of a cell name; raises ValueError for an unknown name."""
    for module in GENERATORS:
        parameters = module.parse(name)
        if parameters is not None:
            return module, parameters
    raise ValueError(f"no primitive draws a cell named {name!r}")
