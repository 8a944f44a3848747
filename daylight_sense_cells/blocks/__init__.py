"""Layout blocks of the peak current sensor."""

BLOCKS = ()


def find(name):
    """The block module and parameters of a cell name; raises ValueError for an unknown name."""
    for module in BLOCKS:
        parameters = module.parse(name)
        if parameters is not None:
            return module, parameters
    raise ValueError(f"no block draws a cell named {name!r}")
