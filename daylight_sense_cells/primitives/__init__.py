"""Layout primitives of daylight-sense-cells."""

from daylight_sense_cells.primitives import cmim, mirror, mos, names, pair, rhigh, sense_array

GENERATORS = (mos, pair, mirror, sense_array, rhigh, cmim)

# Generator module of each primitive, by the key of its name pattern
BY_PRIMITIVE = {module.__name__.rsplit(".", 1)[1]: module for module in GENERATORS}


def find(name):
    """The generator module and parameters of a cell name; raises ValueError for an unknown name."""
    decoded = names.decode(name)
    if decoded is None:
        raise ValueError(f"no primitive draws a cell named {name!r}")
    return BY_PRIMITIVE[decoded.primitive], decoded.parameters
