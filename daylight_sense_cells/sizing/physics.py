"""Physical constants and the thermal voltage."""

import math

BOLTZMANN = 1.380649e-23       # J/K
CHARGE = 1.602176634e-19       # C
ZERO_CELSIUS = 273.15          # K
ROOM = 27.0                    # C, the kit's nominal temperature


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def thermal_voltage(celsius):
    """kT/q in volts."""
    if kelvin(celsius) <= 0:
        raise ValueError(f"{celsius} C is below absolute zero")
    return BOLTZMANN * kelvin(celsius) / CHARGE


def octaves(ratio):
    """ld of a ratio, the thesis's stage count."""
    if ratio <= 0:
        raise ValueError(f"a current ratio of {ratio} has no logarithm")
    return math.log2(ratio)
