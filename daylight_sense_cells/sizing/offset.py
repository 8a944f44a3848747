"""Built-in offset of the ratioed pair."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from daylight_sense_cells.blocks.amplifier import MIRROR_LOAD
from daylight_sense_cells.sizing.physics import thermal_voltage

# The pair the amplifier uses, dsc_ppair_w2u5_l2u0_a6_b13_d1
PAIR_CELL = "dsc_ppair_w2u5_l2u0_a6_b13_d1"
PAIR_UNIT = (2.5, 2.0)              # W, L in um
PAIR_UNITS = (6, 13)                # units of A and B

OFFSET_TARGET = 20e-3               # V at 27 C
OFFSET_WINDOW = (10e-3, 30e-3)      # amp_offset row
OFFSET_TEMPERATURES = (-40.0, 27.0, 100.0)

# Mirror load of the amplifier: the plan's figure and the drawn M3 and M4,
# in um2 of gate per device
PLAN_MIRROR_AREA = 30.0
MIRROR_AREA = MIRROR_LOAD[0] * MIRROR_LOAD[1]

# Sigma of the pair's offset in the pair bench's Monte Carlo, 30 samples at tt
# on the extracted netlist: row pair_offset_mc of signoff run signoff/primitives.toml
PAIR_MONTE_CARLO_SIGMA = 0.675e-3

# The offset bench's run of the drawn amplifier at tt on the schematic netlist,
# signoff sim signoff/sensor.toml offset --corner tt --schematic: the nominal
# vos_mv and the sigma of 30 samples, by temperature in C
AMPLIFIER_NOMINAL_OFFSET = {-40.0: 14.566e-3, 27.0: 18.821e-3, 100.0: 22.953e-3}
AMPLIFIER_MONTE_CARLO_SIGMA = {-40.0: 1.17e-3, 27.0: 1.13e-3, 100.0: 1.09e-3}

MISMATCH_PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
MISMATCH_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod_mismatch.lib"
MISMATCH_NAMES = {
    "pmos_threshold": "sg13g2_hv_pmos_delvto_mm",
    "pmos_mobility": "sg13g2_hv_pmos_factuo_mm",
    "nmos_threshold": "sg13g2_hv_nmos_delvto_mm",
    "nmos_mobility": "sg13g2_hv_nmos_factuo_mm",
}

PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class MismatchError(Exception):
    """Kit files that do not give the mismatch parameters this module expects."""


@dataclass(frozen=True)
class Mismatch:
    """One-device sigmas times sqrt(area in um2): volts um for thresholds, um for mobility factors."""
    pmos_threshold: float
    pmos_mobility: float
    nmos_threshold: float
    nmos_mobility: float


def offset(ratio, celsius, slope=1.0):
    """ln(m)·n·V_T in volts."""
    if ratio <= 0 or slope <= 0:
        raise ValueError(f"no offset for m = {ratio} and n = {slope}")
    return math.log(ratio) * slope * thermal_voltage(celsius)


def ratio_for(voltage, celsius, slope=1.0):
    """The m that gives an offset, exp(V / (n V_T))."""
    return math.exp(voltage / (slope * thermal_voltage(celsius)))


def slope_for(voltage, ratio, celsius):
    """The n at which a ratio gives an offset."""
    return voltage / (math.log(ratio) * thermal_voltage(celsius))


def effective_slope(shared_well, slope):
    """n_eff of a source-driven pair: 1 in one shared well, n in wells tied to each source."""
    return 1.0 if shared_well else slope


def pair_ratio(units=PAIR_UNITS):
    units_a, units_b = units
    return units_b / units_a


def pair_areas(unit=PAIR_UNIT, units=PAIR_UNITS):
    """Gate areas of A and B in um2."""
    return tuple(count * unit[0] * unit[1] for count in units)


def window_margins(voltage, window=OFFSET_WINDOW):
    """Room from the offset to the lower and upper end of the window."""
    return voltage - window[0], window[1] - voltage


def least_room(ratio=None, temperatures=OFFSET_TEMPERATURES, window=OFFSET_WINDOW):
    """(room, temperature) at the worse end of the window, the offset ln(m)·V_T at each temperature."""
    ratio = pair_ratio() if ratio is None else ratio
    return min((min(window_margins(offset(ratio, celsius), window)), celsius) for celsius in temperatures)


def read_mismatch(pdk_root=None):
    """The kit's hv MOS mismatch parameters, and a check that they scale as 1 / sqrt(m l w)."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    if not str(root):
        raise MismatchError("PDK_ROOT is not set")
    parameters_path, models_path = root / MISMATCH_PARAMETERS, root / MISMATCH_MODELS
    for path in (parameters_path, models_path):
        if not path.is_file():
            raise MismatchError(f"the kit has no {path.name} under {path.parent}")

    # Read the .param lines
    values = {}
    for line in parameters_path.read_text().splitlines():
        found = PARAMETER.match(line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError as error:
                raise MismatchError(f"{parameters_path.name}: {found[1]} is no number: {found[2]!r}") from error
    missing = [name for name in MISMATCH_NAMES.values() if name not in values]
    if missing:
        raise MismatchError(f"{parameters_path.name} gives no {', '.join(missing)}")

    # Check the area scaling of each parameter
    models = models_path.read_text().replace(" ", "")
    for name in MISMATCH_NAMES.values():
        if f"{name}/sqrt(m*l*w*1e12)" not in models:
            raise MismatchError(f"{models_path.name} does not scale {name} by 1/sqrt(m*l*w*1e12)")
    return Mismatch(**{field: values[name] for field, name in MISMATCH_NAMES.items()})


def device_sigma(coefficient, area):
    """Sigma of one device of a gate area in um2."""
    if area <= 0:
        raise ValueError(f"a gate area of {area} um2 has no mismatch")
    return coefficient / math.sqrt(area)


def pair_offset_sigma(mismatch, areas, slope, celsius=27.0):
    """Sigma in volts of a source-driven PMOS pair's offset in one well.

    Threshold terms count dV_T / n of each device, mobility terms V_T dI/I.
    The drawn W and L errors of 3 nm add below 0.03 mV on the amplifier's
    pair and are left out.
    """
    threshold = math.hypot(*(device_sigma(mismatch.pmos_threshold, area) for area in areas)) / slope
    mobility = thermal_voltage(celsius) * math.hypot(*(device_sigma(mismatch.pmos_mobility, area) for area in areas))
    return math.hypot(threshold, mobility)


def mirror_offset_sigma(mismatch, area, slope, celsius=27.0):
    """Sigma in volts at the pair's sources of an NMOS mirror load of two devices of one area.

    The mirror's current error dI/I = dV_T / (n V_T) needs V_T dI/I at the
    sources, so its threshold terms count dV_T / n as well.
    """
    threshold = math.sqrt(2) * device_sigma(mismatch.nmos_threshold, area) / slope
    mobility = thermal_voltage(celsius) * math.sqrt(2) * device_sigma(mismatch.nmos_mobility, area)
    return math.hypot(threshold, mobility)


def amplifier_offset_sigma(mismatch, areas, mirror_area, pmos_slope, nmos_slope, celsius=27.0):
    """Sigma in volts of the amplifier's offset from the pair and its NMOS mirror load."""
    return math.hypot(pair_offset_sigma(mismatch, areas, pmos_slope, celsius),
                      mirror_offset_sigma(mismatch, mirror_area, nmos_slope, celsius))


def plan_offset_sigma(mismatch, area):
    """The plan's reading: the kit's threshold figures as coefficients of a pair's difference, n left out."""
    return math.hypot(device_sigma(mismatch.pmos_threshold, area), device_sigma(mismatch.nmos_threshold, area))


def mirror_area_for(mismatch, areas, room, pmos_slope, nmos_slope, celsius=27.0, sigmas=3):
    """Least gate area in um2 per mirror device for which sigmas times the amplifier's sigma fits the room.

    The mirror's share of the variance goes as 1 / area, so the area is its
    sigma at 1 um2, squared, over what the pair leaves of (room / sigmas)^2.
    """
    if room <= 0:
        raise ValueError(f"a room of {room * 1e3:g} mV holds no offset spread")
    left = (room / sigmas) ** 2 - pair_offset_sigma(mismatch, areas, pmos_slope, celsius) ** 2
    if left <= 0:
        raise ValueError(f"the pair alone spreads more than {room * 1e3:.3f} mV at {sigmas} sigma")
    return mirror_offset_sigma(mismatch, 1.0, nmos_slope, celsius) ** 2 / left
