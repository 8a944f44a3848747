"""Sense element, stage window and stage codes."""

import math
from dataclasses import dataclass

from daylight_sense_cells.primitives import sense_array
from daylight_sense_cells.sizing.devices import UNIT_SIZE
from daylight_sense_cells.sizing.physics import octaves

SENSE_CELL = "dsc_sense_n13_w1u0_l4u0"

CURRENT_RANGE = (100e-9, 1e-3)      # sensed current, binding to 100 uA, stretch to 1 mA
LANDING_CURRENT = 1e-6
PEAK = 0.10

# The plan's sense table at tt, 2.0 V, 27 C and 1 uA, codes 2 to 7
PLAN_CODES = {2: (0.63, 74e-3), 3: (1.00, 32e-3), 4: (1.17, 17e-3), 5: (1.26, 10e-3), 6: (1.32, 6.8e-3),
              7: (1.37, 5.3e-3)}
PLAN_STAGE0_SQUARES = 0.25


@dataclass(frozen=True)
class Stage:
    index: int
    series: int
    parallel: int

    @property
    def squares(self):
        return self.parallel / self.series


@dataclass(frozen=True)
class CodeRow:
    """VG of one code at a current, and its shift for a peak."""
    code: int
    squares: float
    vg: float | None        # None where even VG = 0 V carries too little
    shift: float | None     # VG(I) - VG(I (1 + peak))
    valid: bool


def stage_count(maximum=CURRENT_RANGE[1], minimum=CURRENT_RANGE[0]):
    """ld(I_max / I_min), equation 5.12 of the thesis."""
    return octaves(maximum / minimum)


def stages(cell=SENSE_CELL):
    """The stages of a drawn sense array, from its cell name."""
    parameters = sense_array.parse(cell)
    if parameters is None:
        raise ValueError(f"{cell} is no sense array")
    unit = sense_array.unit(parameters["w"], parameters["l"])
    if unit != UNIT_SIZE:
        raise ValueError(f"{cell} has a {unit[0]} x {unit[1]} um unit; the unit table holds {UNIT_SIZE[0]} x {UNIT_SIZE[1]} um")
    return [Stage(k, *sense_array.stage_shape(k, parameters["w"], parameters["l"])) for k in range(parameters["stages"])]


def code_squares(code, array=None):
    """Squares of the unit that code n turns on: stages 0 to n."""
    array = array or stages()
    if not 0 <= code < len(array):
        raise ValueError(f"code {code} lies outside 0 to {len(array) - 1}")
    return sum(stage.squares for stage in array[:code + 1])


def plan_squares(k):
    """The plan's stage k, 2^k times stage 0 at W/L 0.25."""
    return PLAN_STAGE0_SQUARES * 2 ** k


def thresholds(diodes, vdd, bias_current):
    """(low, high) thresholds of VG: the NMOS diode's V_GS and VDD minus the PMOS diode's V_SG."""
    return diodes.nmos_at(bias_current), vdd - diodes.pmos_at(bias_current)


def gate_voltage(unit, squares, current, vdd):
    """VG at which a code of so many squares carries a current, or None below VG = 0 V."""
    vsg = unit.vsg_for(current / squares)
    if vsg is None or vsg > vdd:
        return None
    return vdd - vsg


def code_table(unit, window, vdd, current=LANDING_CURRENT, peak=PEAK, array=None):
    """A CodeRow for every code at a current, valid where VG lies inside the window."""
    array = array or stages()
    rows = []
    for code in range(len(array)):
        squares = code_squares(code, array)
        vg = gate_voltage(unit, squares, current, vdd)
        peak_vg = gate_voltage(unit, squares, current * (1 + peak), vdd)
        shift = vg - peak_vg if vg is not None and peak_vg is not None else None
        valid = vg is not None and window[0] <= vg <= window[1]
        rows.append(CodeRow(code, squares, vg, shift, valid))
    return rows


def landings(rows):
    """(c_lo, c_hi), the lowest and highest valid codes, or (None, None) where none is valid."""
    valid = [row.code for row in rows if row.valid]
    if not valid:
        return None, None
    return min(valid), max(valid)


def code_span(unit, window, vdd, squares):
    """(least, greatest) current a code of so many squares carries with VG inside the window."""
    low, high = window
    if high <= low:
        return None
    vsg_least, vsg_greatest = vdd - high, vdd - low
    if vsg_least < unit.vsg[0] or vsg_greatest > unit.vsg[-1]:
        raise ValueError(f"the window {low:.3f} V to {high:.3f} V at VDD = {vdd} V leaves the unit table")
    return squares * unit.current_at(vsg_least), squares * unit.current_at(vsg_greatest)


def coverage(unit, window, vdd, array=None):
    """Currents that some code keeps inside the window.

    Returns (bottom, top, gaps): the least current of code 0, the greatest
    of the last code, and each (from, to) between neighbouring codes that no
    code covers.
    """
    array = array or stages()
    spans = [code_span(unit, window, vdd, code_squares(code, array)) for code in range(len(array))]
    if any(span is None for span in spans):
        return None, None, [(0.0, math.inf)]
    gaps = [(spans[code][1], spans[code + 1][0]) for code in range(len(spans) - 1) if spans[code + 1][0] > spans[code][1]]
    return spans[0][0], spans[-1][1], gaps


def window_ratio(unit, window, vdd):
    """Current ratio of one code across the window, which must exceed the factor between codes."""
    least, greatest = code_span(unit, window, vdd, 1.0)
    return greatest / least
