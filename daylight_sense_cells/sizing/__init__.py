"""Sizing of the peak current sensor.

Each figure of the section Sizing of "Peak current sensor and layout
primitives on SG13G2" is a function here, with a test in
tests/test_sizing.py against a hand calculation or a simulation.

| Module | Contents |
|---|---|
| passives | rhigh and cap_cmim sizes, corners and temperature |
| offset | built-in offset of the ratioed pair and its mismatch |
| devices | ngspice tables of the sense unit and the reference diodes |
| sense | stage count, stage window, VG per code, c_lo and c_hi |
| bias | bias resistor and bias current over corners and temperature |
| loop | start-up window, hold capacitor, integrator gain, supply budget |
| report | the generated sizing report |

    python3 -m daylight_sense_cells.sizing --bench-params CELL ... > benches/NAME_targets.inc
    python3 -m daylight_sense_cells.sizing --characterise daylight_sense_cells/data
    python3 -m daylight_sense_cells.sizing --report doc/sizing.rst
"""

from daylight_sense_cells.sizing.passives import (
    CMIM_AREA, CMIM_CORNER_AREA, CMIM_PERIMETER, RHIGH_CONTACT, RHIGH_CORNER_SHEET, RHIGH_KAPPA,
    RHIGH_MODEL_NARROWING, RHIGH_NOMINAL_TEMPERATURE, RHIGH_SHEET, RHIGH_SPACE, RHIGH_SUBCIRCUIT_NARROWING,
    RHIGH_TC1, RHIGH_TC2, bench_params, cmim_capacitance, cmim_capacitance_at, rhigh_effective_length,
    rhigh_length_for, rhigh_resistance, rhigh_resistance_at, rhigh_temperature_factor, target)


def main(argv=None):
    """The command line. It is imported here, so that the sizing functions need no jinja2."""
    from daylight_sense_cells.sizing.cli import main as run
    return run(argv)
