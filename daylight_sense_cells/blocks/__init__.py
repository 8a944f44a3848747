"""Layout blocks of the peak current sensor.

Each block module assembles one block of the sensor from the primitives and
offers the same parse(name), draw(layout, **parameters),
netlist_devices(**parameters) and PORTS as a primitive module, so build
draws a block cell as it draws a primitive. No block is drawn yet.
"""

BLOCKS = ()


def find(name):
    """The block module and parameters of a cell name; raises ValueError for an unknown name."""
    for module in BLOCKS:
        parameters = module.parse(name)
        if parameters is not None:
            return module, parameters
    raise ValueError(f"no block draws a cell named {name!r}")
