"""Start-up, hold, integrator and supply budget."""

import math

from daylight_sense_cells.sizing.physics import thermal_voltage

# Start-up
NODE_CAPACITANCE = 2e-15            # F, start-up node after extraction
TRIGGER_SWING = 0.3                 # V
START_TIME = 20e-3                  # s, bias_startup row
ARMING_COLD_TARGET = 50e-15         # A, the plan's target at ss, -40 C
RECHARGE_RATIO = 4                  # k of the recharge mirror

# Track and hold
HOLD_LEAKAGE = 0.13e-12             # A, minimum transmission gate at ff, 100 C
HALF_PERIOD = 1e-3                  # s, half a ctrl period at 500 Hz
DROOP_LIMIT = 0.1e-3                # V per half period
HOLD_CELL = "dsc_cmim_w18u2_l18u2_r2_c2"

# Integrator
RISE_TIME = 0.5e-3                  # s, peak edges
STEP_TARGET = 75e-3                 # V at the high landing
PLAN_HIGH_SHIFT = 2.9e-3            # V, the plan's VG shift at the high landing, ss_cold
INTEGRATOR_CELL = "dsc_cmim_w18u2_l18u2_r1_c2"
TAIL_NOMINAL = 4e-9                 # A, each input half at nominal I_B

# Supply budget of the Blocks table at 27 C, in A
BLOCK_BUDGET = {
    "Bias core": 2e-9,
    "References": 3e-9,
    "Amplifier": 12e-9,
    "Sense array": 0.0,
    "Comparators (two)": 2e-9,
    "Counter": 1e-9,
    "Level shifters (two)": 1e-9,
    "Clock generator": 1e-9,
    "Track and hold": 15e-9,
    "Integrator": 8e-9,
}
SUPPLY_LIMIT = 100e-9


def least_arming_current(capacitance=NODE_CAPACITANCE, swing=TRIGGER_SWING, time=START_TIME):
    """C·dV/t, the current that moves the start-up node by the swing in the time."""
    return capacitance * swing / time


def greatest_arming_current(bias_current, ratio=RECHARGE_RATIO):
    """Half of the recharge current k·I_B."""
    return ratio * bias_current / 2


def hold_capacitance(leakage=HOLD_LEAKAGE, time=HALF_PERIOD, droop=DROOP_LIMIT):
    """C >= I·t/dV."""
    return leakage * time / droop


def droop(capacitance, leakage=HOLD_LEAKAGE, time=HALF_PERIOD):
    return leakage * time / capacitance


def effective_time(period=HALF_PERIOD, rise=RISE_TIME):
    """T_eff = T - t_r/2."""
    return period - rise / 2


def step(transconductance, shift, capacitance, time=None):
    """g_m·dVG·T_eff/C_int."""
    return transconductance * shift * (effective_time() if time is None else time) / capacitance


def transconductance_for(target, shift, capacitance, time=None):
    """The g_m that turns a VG shift into a step."""
    return target * capacitance / (shift * (effective_time() if time is None else time))


def tail_for(transconductance, slope, celsius):
    """Tail of a pair in weak inversion, each device at half of it: I = 2·n·V_T·g_m."""
    return 2 * slope * thermal_voltage(celsius) * transconductance


def transconductance_of(tail, slope, celsius):
    return tail / (2 * slope * thermal_voltage(celsius))


def large_signal_step(tail, shift, slope, celsius, capacitance, time=None):
    """Step of a weak-inversion pair, I_tail·tanh(dVG / (2 n V_T))·T_eff/C_int."""
    current = tail * math.tanh(shift / (2 * slope * thermal_voltage(celsius)))
    return current * (effective_time() if time is None else time) / capacitance


def supply_budget(scale=1.0, budget=None):
    """Sum of the block currents, each scaled with I_B."""
    return scale * sum((budget or BLOCK_BUDGET).values())
