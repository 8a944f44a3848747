"""Input amplifier's primitives."""

from daylight_sense_cells.primitives import names

# NMOS mirror load M3 and M4 on VBN, W and L in um of each device
MIRROR_LOAD = (8.0, 8.0)

# The common-gate pair, 6:13 units of W 2.5 um by L 2.0 um in one well.
# The block's layout places this cell, and the schematic draws MA and MB
# from its units.
PAIR_CELL = "dsc_ppair_w2u5_l2u0_a6_b13_d1"


def pair_devices(cell=PAIR_CELL):
    """(W, L, fingers) of MA and MB as the schematic draws them from the pair's units."""
    decoded = names.decode(cell)
    if decoded is None or decoded.primitive != "pair":
        raise ValueError(f"{cell} is no ratioed pair")
    parameters = decoded.parameters
    unit_width, length = parameters["w"], parameters["l"]
    return tuple((round(count * unit_width, 6), length, count) for count in (parameters["units_a"], parameters["units_b"]))
