"""Bias current of the constant-gm core."""

import math
from dataclasses import dataclass

from daylight_sense_cells.primitives import rhigh
from daylight_sense_cells.sizing.passives import (RHIGH_CONTACT, RHIGH_CORNER_SHEET, RHIGH_MODEL_NARROWING,
                                                  RHIGH_SUBCIRCUIT_NARROWING, rhigh_resistance_at)
from daylight_sense_cells.sizing.physics import thermal_voltage

BIAS_RATIO = 4                      # M of the core
BIAS_TARGET = 0.976e-9              # A at 27 C and typical rhigh
BIAS_WINDOW = (0.5e-9, 2.0e-9)      # bias_current row
BIAS_CELL = "dsc_rhigh_w0u5_l99u73_b112"
TEMPERATURES = (-40.0, 27.0, 100.0)


@dataclass(frozen=True)
class BiasPoint:
    corner: str
    celsius: float
    resistance: float
    current: float
    relative: float


def resistance_for(current, ratio=BIAS_RATIO, celsius=27.0):
    """R = ln(M)·V_T/I_B."""
    if current <= 0 or ratio <= 1:
        raise ValueError(f"no resistor sets I_B = {current} A at M = {ratio}")
    return math.log(ratio) * thermal_voltage(celsius) / current


def current_for(resistance, ratio=BIAS_RATIO, celsius=27.0):
    """I_B = ln(M)·V_T/R."""
    if resistance <= 0:
        raise ValueError(f"a resistance of {resistance} ohm sets no current")
    return math.log(ratio) * thermal_voltage(celsius) / resistance


def bias_resistor():
    """(w, l, bends) of the drawn bias resistor."""
    parameters = rhigh.parse(BIAS_CELL)
    return parameters["w"], parameters["length"], parameters["bends"]


def drawn_width_resistance(target):
    """What a body sized on its drawn width for a target simulates to, at typ and 27 C.

    The model conducts on w - 0.08 um, so the body comes out w / (w - 0.08)
    times too high. The heads count the same either way.
    """
    w = bias_resistor()[0]
    heads = 2 * RHIGH_CONTACT / w
    return (target - heads) * w / (w - RHIGH_SUBCIRCUIT_NARROWING - RHIGH_MODEL_NARROWING) + heads


def nominal_current():
    """I_B of the drawn resistor at typ and 27 C."""
    return current_for(rhigh_resistance_at(*bias_resistor()))


def bias_point(corner, celsius):
    resistance = rhigh_resistance_at(*bias_resistor(), corner=corner, celsius=celsius)
    current = current_for(resistance, celsius=celsius)
    return BiasPoint(corner, celsius, resistance, current, current / nominal_current())


def bias_table(corners=tuple(RHIGH_CORNER_SHEET), temperatures=TEMPERATURES):
    return [bias_point(corner, celsius) for corner in corners for celsius in temperatures]


def extremes(points):
    """(least, greatest) BiasPoint by current."""
    if not points:
        raise ValueError("no bias points to compare")
    return min(points, key=lambda point: point.current), max(points, key=lambda point: point.current)


def window_margins(points, window=BIAS_WINDOW):
    """Room from the least current to the window's floor and from the greatest to its ceiling, as fractions."""
    least, greatest = extremes(points)
    return least.current / window[0] - 1, 1 - greatest.current / window[1]
