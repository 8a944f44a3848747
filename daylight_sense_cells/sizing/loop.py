"""Start-up, hold, integrator, sense loop and supply budget."""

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

# Sense loop
COMPENSATION = (3.1, 3.1)           # W, L in um of CC, one cap_cmim
SETTLE_BAND = 0.1                   # loop_settle row, within 10 % of the final move

# I_CG over I_B. M3 (8/8 um) has the W/L of the bias block's NMOS unit
# (48/48 um). In weak inversion the two sizes need not carry equal currents
# at one V_GS, but no table here holds them, so the loop bench shows the rest.
COMMON_GATE_RATIO = 1.0

# The loop bench's runs on the schematic netlist, signoff sim
# signoff/sensor.toml loop --corner NAME --schematic: crossover at c_lo in Hz
# and settle_us, the larger of c_lo and c_hi, in s
LOOP_BENCH_CROSSOVER = {"tt": 2524.0}
LOOP_BENCH_SETTLE = {"tt": 163.24e-6, "ss_cold": 92.07e-6}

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


def common_gate_transconductance(current, celsius):
    """g_m = I / V_T of a source-driven device in a well shared with its partner, n_eff = 1."""
    return current / thermal_voltage(celsius)


def sense_gain(vds, transconductance_ratio):
    """dV_DS / dV_G of the sense element at a fixed current, V_DS·g_m/I.

    This holds where the current goes in proportion to V_DS, as in strong
    inversion at a V_DS of some 20 mV.
    """
    return vds * transconductance_ratio


def unity_gain_frequency(transconductance, gain, capacitance):
    """f_u = g_m·A_sense / (2 pi C_C) of the loop through the Miller capacitor."""
    if capacitance <= 0:
        raise ValueError(f"a Miller capacitor of {capacitance} F sets no unity-gain frequency")
    return transconductance * gain / (2 * math.pi * capacitance)


def settling_time(frequency, band=SETTLE_BAND):
    """Time until a single-pole closed loop of unity-gain frequency f_u is within the band of its final move."""
    if frequency <= 0 or not 0 < band < 1:
        raise ValueError(f"no settling time for f_u = {frequency} Hz and a band of {band}")
    return math.log(1 / band) / (2 * math.pi * frequency)


def supply_budget(scale=1.0, budget=None):
    """Sum of the block currents, each scaled with I_B."""
    return scale * sum((budget or BLOCK_BUDGET).values())
