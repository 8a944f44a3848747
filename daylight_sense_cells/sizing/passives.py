"""Sizes of the passive devices."""

from daylight_sense_cells.primitives import cmim, find, rhigh

# rhigh model constants at the typical corner
# The sheet resistance is 1020 ohm at res_bcs and 1700 ohm at res_wcs.
RHIGH_SHEET = 1360.0                # rsh_rhigh of res_typ, ohm per square
RHIGH_SUBCIRCUIT_NARROWING = 0.04   # weff = w - 0.04u in the rhigh subcircuit
RHIGH_MODEL_NARROWING = 0.04        # xw = -0.04 of rmod_rhigh
RHIGH_KAPPA = 1.85                  # a U-turn adds 2 / kappa weff of length
RHIGH_CONTACT = 80.0                # rzspec (80e-6 ohm m) as ohm um, for each head
RHIGH_SPACE = 0.18                  # ps, the model's default space between segments

# rhigh corners and temperature
RHIGH_CORNER_SHEET = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
RHIGH_TC1 = -2300e-6                # per K
RHIGH_TC2 = 2.1e-6                  # per K2
RHIGH_NOMINAL_TEMPERATURE = 27.0    # C

# cap_cmim model constants at the typical corner
CMIM_AREA = 1.5e-15                 # cap_carea, F per um2
CMIM_PERIMETER = 40e-18             # CJSW of cmim_core, F per um of perimeter

# cap_carea of each corner; CJSW is the same at every corner
CMIM_CORNER_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}


def rhigh_effective_length(w, l, bends, space=RHIGH_SPACE):
    """The subcircuit's leff in um: (b + 1) l + (2 / kappa (w - 0.04) + ps) b."""
    if bends < 0 or l <= 0:
        raise ValueError(f"an rhigh needs l > 0 and bends >= 0, not l = {l} and bends = {bends}")
    width = w - RHIGH_SUBCIRCUIT_NARROWING
    return (bends + 1) * l + (2 / RHIGH_KAPPA * width + space) * bends


def rhigh_resistance(w, l, bends, sheet=RHIGH_SHEET, space=RHIGH_SPACE):
    """Resistance in ohms of an rhigh of drawn width w and segment length l, at 27 C and low bias.

    It is the body on w - 0.08 um plus the two heads' contact resistance.
    """
    width = w - RHIGH_SUBCIRCUIT_NARROWING - RHIGH_MODEL_NARROWING
    if width <= 0:
        raise ValueError(f"an rhigh of w = {w} um has no effective width")
    return sheet * rhigh_effective_length(w, l, bends, space) / width + 2 * RHIGH_CONTACT / w


def rhigh_length_for(resistance, w, segment, sheet=RHIGH_SHEET, space=RHIGH_SPACE, grid=0.005):
    """Segment length l and bend count of a serpentine of the given resistance.

    The segment count is the one that brings l nearest to the wished
    segment length; l is then rounded to the grid. Returns (l, bends).
    """
    width = w - RHIGH_SUBCIRCUIT_NARROWING - RHIGH_MODEL_NARROWING
    body = resistance - 2 * RHIGH_CONTACT / w
    if width <= 0 or body <= 0 or segment <= 0:
        raise ValueError(f"no rhigh of w = {w} um and segments near {segment} um gives {resistance} ohm")
    length = body * width / sheet
    bend = 2 / RHIGH_KAPPA * (w - RHIGH_SUBCIRCUIT_NARROWING) + space
    segments = max(1, round((length + bend) / (segment + bend)))
    l = (length - bend * (segments - 1)) / segments
    return round(round(l / grid) * grid, 6), segments - 1


def rhigh_temperature_factor(celsius):
    """R(T) / R(27 C) of rmod_rhigh: 1 + tc1 dT + tc2 dT^2."""
    delta = celsius - RHIGH_NOMINAL_TEMPERATURE
    return 1 + RHIGH_TC1 * delta + RHIGH_TC2 * delta ** 2


def rhigh_resistance_at(w, l, bends, corner="typ", celsius=RHIGH_NOMINAL_TEMPERATURE):
    """Resistance in ohms of an rhigh at a corner of cornerRES.lib (typ, bcs, wcs) and a temperature."""
    if corner not in RHIGH_CORNER_SHEET:
        raise ValueError(f"rhigh has no corner {corner!r}; the kit's are {', '.join(RHIGH_CORNER_SHEET)}")
    return rhigh_resistance(w, l, bends, sheet=RHIGH_CORNER_SHEET[corner]) * rhigh_temperature_factor(celsius)


def cmim_capacitance(w, l, rows, columns, area=CMIM_AREA, perimeter=CMIM_PERIMETER):
    """Capacitance in farads of rows by columns unit cap_cmim of w by l um.

    Each unit counts its area and its whole perimeter, as cmim_core does.
    """
    if rows < 1 or columns < 1 or w <= 0 or l <= 0:
        raise ValueError(f"no array of {rows} x {columns} units of {w} x {l} um")
    return rows * columns * (area * w * l + perimeter * 2 * (w + l))


def cmim_capacitance_at(w, l, rows, columns, corner="typ"):
    """Capacitance in farads of a cap_cmim array at a corner of cornerCAP.lib, at 27 C.

    cmim_core's TC1 of 3.6 ppm/K moves it by 0.03 % at 100 C, which this leaves out.
    """
    if corner not in CMIM_CORNER_AREA:
        raise ValueError(f"cap_cmim has no corner {corner!r}; the kit's are {', '.join(CMIM_CORNER_AREA)}")
    return cmim_capacitance(w, l, rows, columns, area=CMIM_CORNER_AREA[corner])


def target(name):
    """The sizing target of a signed-off cell, by its name: ohms for rhigh, farads for cap_cmim."""
    module, parameters = find(name)
    if module is rhigh:
        return rhigh_resistance(parameters["w"], parameters["length"], parameters["bends"])
    if module is cmim:
        return cmim_capacitance(**parameters)
    raise ValueError(f"{name} is no resistor or capacitor, so it has no sizing target")


def bench_params(names):
    """Lines of an include file that give each cell's target as .param target_CELL."""
    command = "python3 -m daylight_sense_cells.sizing --bench-params " + " ".join(names)
    lines = [f"* Generated by {command}; do not edit"]
    lines += [f".param target_{name} = {target(name):.9e}" for name in names]
    return "\n".join(lines) + "\n"
