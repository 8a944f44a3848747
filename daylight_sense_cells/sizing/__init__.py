"""Sizing of the peak current sensor."""

from daylight_sense_cells.sizing.passives import (
    CMIM_AREA, CMIM_CORNER_AREA, CMIM_PERIMETER, RHIGH_CONTACT, RHIGH_CORNER_SHEET, RHIGH_KAPPA,
    RHIGH_MODEL_NARROWING, RHIGH_NOMINAL_TEMPERATURE, RHIGH_SHEET, RHIGH_SPACE, RHIGH_SUBCIRCUIT_NARROWING,
    RHIGH_TC1, RHIGH_TC2, bench_params, cmim_capacitance, cmim_capacitance_at, rhigh_effective_length,
    rhigh_length_for, rhigh_resistance, rhigh_resistance_at, rhigh_temperature_factor, target)


def main(argv=None):
    """The command line. It is imported here, so that the sizing functions need no jinja2."""
    from daylight_sense_cells.sizing.cli import main as run
    return run(argv)
