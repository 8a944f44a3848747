"""Tests of the sensor's sizing"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from daylight_sense_cells import ngspice, sizing
from daylight_sense_cells.blocks import amplifier
from daylight_sense_cells.build import build_cell
from daylight_sense_cells.sizing import bias, cli, corners, devices, loop, offset, passives, report, sense
from daylight_sense_cells.sizing.physics import thermal_voltage
from test_bias_schematic import export

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Simulated against sized within 0.1 %
MODEL_TOLERANCE = 0.001

# Bias resistor of the sensor: I_B = ln(4) V_T / R with I_B = 0.976 nA at 27 C
BIAS_CURRENT = 0.976e-9

TARGET_FILES = {"rhigh": ROOT / "benches" / "rhigh_targets.inc", "cmim": ROOT / "benches" / "cmim_targets.inc"}


def bias_resistance():
    thermal = BOLTZMANN * 300.15 / CHARGE
    return math.log(4) * thermal / BIAS_CURRENT


# Hand calculations

def test_straight_rhigh_by_hand():
    # 1360 ohm x 10 um / 0.42 um = 32380.95 ohm, plus 2 x 80 ohm um / 0.5 um = 320 ohm
    assert sizing.rhigh_resistance(0.5, 10.0, 0) == pytest.approx(32700.95, abs=0.01)


def test_bent_rhigh_by_hand():
    # leff = 5 x 100 + (2 / 1.85 x 0.46 + 0.18) x 4 = 500 + 0.677297 x 4 = 502.709189 um
    assert sizing.rhigh_effective_length(0.5, 100.0, 4) == pytest.approx(502.709189, abs=1e-6)
    # 1360 x 502.709189 / 0.42 + 320 = 1627819.8 + 320 = 1628139.8 ohm
    assert sizing.rhigh_resistance(0.5, 100.0, 4) == pytest.approx(1628140.2, abs=0.1)


def test_bias_resistor_by_hand():
    # V_T = 25.8649 mV at 300.15 K; ln 4 x V_T = 35.8564 mV; / 0.976 nA = 36.738 MOhm
    target = bias_resistance()
    assert target == pytest.approx(36.738e6, rel=1e-4)

    # (36738116 - 320) x 0.42 / 1360 = 11345.49 um of leff. With bends of
    # 0.677297 um, 113 segments come nearest to 100 um: l = (11345.49 -
    # 112 x 0.677297) / 113 = 99.7315 um, on the grid 99.73 um.
    l, bends = sizing.rhigh_length_for(target, 0.5, 100.0)
    print(f"bias resistor: l = {l} um, {bends} bends, {sizing.rhigh_resistance(0.5, l, bends) / 1e6:.4f} MOhm")
    assert (l, bends) == (99.73, 112)
    assert sizing.rhigh_resistance(0.5, l, bends) == pytest.approx(target, rel=1e-4)


def test_drawn_width_counts_too_few_ohms():
    # The same 11345 um counted on the drawn 0.5 um instead of 0.42 um gives
    # 30.9 MOhm. A length sized that way simulates 0.5 / 0.42 times too high.
    l, bends = sizing.rhigh_length_for(bias_resistance(), 0.5, 100.0)
    drawn = sizing.RHIGH_SHEET * sizing.rhigh_effective_length(0.5, l, bends) / 0.5
    assert drawn == pytest.approx(30.86e6, rel=1e-3)

    # A body sized on 0.5 um for 36738116 ohm: (36738116 - 320) x 0.5 / 0.42 +
    # 320 = 43735791 ohm. At wcs and -40 C it is 43735791 x 1.25 x 1.1635269 =
    # 63.6098 MOhm, and I_B = ln 4 x 20.09131 mV / 63.6098 MOhm = 0.43786 nA.
    simulated = bias.drawn_width_resistance(bias_resistance())
    assert simulated == pytest.approx(43735791, rel=1e-6)
    cold = bias.current_for(simulated * 1.25 * 1.1635269, celsius=-40.0)
    print(f"sized on the drawn width: {simulated / 1e6:.3f} MOhm, I_B at wcs and -40 C {cold * 1e9:.4f} nA")
    assert cold == pytest.approx(0.43786e-9, rel=1e-4)
    assert cold < bias.BIAS_WINDOW[0]


def test_capacitor_by_hand():
    # One 5 x 5 um unit: 1.5 fF x 25 + 0.04 fF x 2 x 10 = 37.5 + 0.8 = 38.3 fF
    assert sizing.cmim_capacitance(5.0, 5.0, 1, 1) == pytest.approx(38.3e-15, rel=1e-9)
    # 2 x 2 units of 18.2 um: 4 x (1.5 x 331.24 + 0.04 x 72.8) = 4 x 499.772 = 1999.088 fF
    assert sizing.cmim_capacitance(18.2, 18.2, 2, 2) == pytest.approx(1999.088e-15, rel=1e-9)


# Refused inputs

@pytest.mark.parametrize("w, l, bends", [(0.08, 10.0, 0), (0.5, 10.0, -1), (0.5, 0.0, 0)])
def test_rhigh_without_size_fails(w, l, bends):
    with pytest.raises(ValueError):
        sizing.rhigh_resistance(w, l, bends)


@pytest.mark.parametrize("resistance, w, segment", [(300.0, 0.5, 100.0), (1e6, 0.08, 100.0), (1e6, 0.5, 0.0)])
def test_unreachable_resistance_fails(resistance, w, segment):
    with pytest.raises(ValueError):
        sizing.rhigh_length_for(resistance, w, segment)


@pytest.mark.parametrize("w, l, rows, columns", [(5.0, 5.0, 0, 2), (5.0, 5.0, 2, 0), (0.0, 5.0, 1, 1)])
def test_empty_capacitor_fails(w, l, rows, columns):
    with pytest.raises(ValueError):
        sizing.cmim_capacitance(w, l, rows, columns)


# Tolerance of the model comparison

@pytest.mark.parametrize("factor, caught", [(2.0, True), (0.5, True), (0.5 / 0.42, True), (1.0011, True),
                                            (0.9989, True), (1.0009, False), (0.9991, False)])
def test_tolerance_catches_wrong_factors(factor, caught):
    assert (abs(factor - 1) >= MODEL_TOLERANCE) == caught


# One-point simulation of the kit's models

RESISTORS = {
    "straight": (0.5, 10.0, 0),
    "bent": (0.5, 100.0, 4),
    "bias": (0.5, 99.73, 112),
    "wide": (1.0, 20.0, 5),
}
CAPACITORS = {
    "unit": (5.0, 5.0, 1, 1),
    "hold": (18.2, 18.2, 2, 2),
}


def model_deck():
    """Each resistor on its own 1 V source, each capacitor driven at 1 kHz into a 0 V source."""
    lines = ["* Kit models against the sizing", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
    for name, (w, l, bends) in RESISTORS.items():
        lines += [f"V{name} drive_{name} 0 1", f"X{name} drive_{name} 0 0 rhigh w={w}u l={l}u b={bends}"]
    for name, (w, l, rows, columns) in CAPACITORS.items():
        lines += [f"V{name} top_{name} 0 dc 0 ac 1", f"Vsense_{name} bottom_{name} 0 0"]
        lines += [f"X{name}_{n} top_{name} bottom_{name} cap_cmim w={w}u l={l}u" for n in range(rows * columns)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r_{name} = 1 / -i(v{name})\nprint r_{name}" for name in RESISTORS]
    lines += ["ac lin 1 1k 1k"]
    lines += [f"let c_{name} = mag(i(vsense_{name})) / (2 * pi * real(frequency))\nprint c_{name}" for name in CAPACITORS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Run the kit's models once and return {figure: value}."""
    folder = tmp_path_factory.mktemp("sizing")
    print(f"running ngspice on {folder / 'models.sp'}")
    result = ngspice.run(model_deck(), folder, "models.sp")
    assert not result.failure, result.failure
    return ngspice.figures(result.log, [f"r_{name}" for name in RESISTORS] + [f"c_{name}" for name in CAPACITORS])


@pytest.mark.parametrize("name", RESISTORS)
def test_rhigh_model_matches_sizing(simulated, name):
    sized = sizing.rhigh_resistance(*RESISTORS[name])
    print(f"{name}: simulated {simulated['r_' + name]:.6g} ohm, sized {sized:.6g} ohm")
    assert abs(simulated["r_" + name] / sized - 1) < MODEL_TOLERANCE


@pytest.mark.parametrize("name", CAPACITORS)
def test_cmim_model_matches_sizing(simulated, name):
    sized = sizing.cmim_capacitance(*CAPACITORS[name])
    print(f"{name}: simulated {simulated['c_' + name] * 1e15:.6g} fF, sized {sized * 1e15:.6g} fF")
    assert abs(simulated["c_" + name] / sized - 1) < MODEL_TOLERANCE


# Built-in offset

def test_thermal_voltage_by_hand():
    # k/q = 1.380649e-23 / 1.602176634e-19 = 86.17333 uV/K
    # x 300.15 K = 25.86493 mV, x 233.15 K = 20.09131 mV, x 373.15 K = 32.15558 mV
    assert thermal_voltage(27.0) == pytest.approx(25.86493e-3, rel=1e-6)
    assert thermal_voltage(-40.0) == pytest.approx(20.09131e-3, rel=1e-6)
    assert thermal_voltage(100.0) == pytest.approx(32.15558e-3, rel=1e-6)


def test_ratio_for_20_mv_by_hand():
    # m = exp(20 / 25.86493) = exp(0.773249) = 2.166792, which the thesis rounds to 2
    assert offset.ratio_for(20e-3, 27.0) == pytest.approx(2.166792, rel=1e-6)
    assert offset.ratio_for(20e-3, 27.0, slope=1.5) == pytest.approx(math.exp(0.773249 / 1.5), rel=1e-5)


def test_thesis_offsets_by_hand():
    # ln 2 = 0.693147. At 27 C: 0.693147 x 25.86493 = 17.9282 mV.
    # At -40 C: 0.693147 x 20.09131 = 13.9262 mV, the thesis's 13.9 mV.
    assert offset.offset(2, 27.0) == pytest.approx(17.9282e-3, rel=1e-5)
    assert offset.offset(2, -40.0) == pytest.approx(13.9262e-3, rel=1e-5)

    # 13.9 mV needs n = 13.9 / 13.9262 = 0.998, so the thesis took n = 1.
    # With n = 1.5 the same pair would give 20.889 mV at -40 C.
    thesis_slope = offset.slope_for(13.9e-3, 2, -40.0)
    print(f"the thesis's 13.9 mV at -40 C needs n = {thesis_slope:.4f}")
    assert thesis_slope == pytest.approx(1.0, abs=0.005)
    assert offset.offset(2, -40.0, slope=1.5) == pytest.approx(20.8894e-3, rel=1e-5)


def test_effective_slope():
    # One shared well drops n; wells tied to each source keep it
    assert offset.effective_slope(True, 1.57) == 1.0
    assert offset.effective_slope(False, 1.57) == 1.57


def test_drawn_ratio_offsets_by_hand():
    # m = 13 / 6 = 2.166667, ln m = 0.773190
    # -40 C: 0.773190 x 20.09131 = 15.5344 mV, room 5.5344 mV to 10 mV
    # 27 C: x 25.86493 = 19.9985 mV
    # 100 C: x 32.15558 = 24.8624 mV, room 5.1376 mV to 30 mV
    ratio = offset.pair_ratio()
    assert ratio == pytest.approx(2.166667, rel=1e-6)
    assert offset.offset(ratio, -40.0) == pytest.approx(15.5344e-3, rel=1e-5)
    assert offset.offset(ratio, 27.0) == pytest.approx(19.9985e-3, rel=1e-5)
    assert offset.offset(ratio, 100.0) == pytest.approx(24.8624e-3, rel=1e-5)
    assert offset.window_margins(offset.offset(ratio, -40.0))[0] == pytest.approx(5.5344e-3, rel=1e-4)
    assert offset.window_margins(offset.offset(ratio, 100.0))[1] == pytest.approx(5.1376e-3, rel=1e-4)


@pytest.mark.parametrize("voltage, inside", [(9.99e-3, False), (10.01e-3, True), (29.99e-3, True), (30.01e-3, False)])
def test_offset_window_edges(voltage, inside):
    assert (min(offset.window_margins(voltage)) >= 0) == inside


@pytest.mark.parametrize("ratio, slope", [(0.0, 1.0), (-2.0, 1.0), (2.0, 0.0)])
def test_offset_without_ratio_fails(ratio, slope):
    with pytest.raises(ValueError):
        offset.offset(ratio, 27.0, slope)


# Mismatch

HAND_MISMATCH = offset.Mismatch(pmos_threshold=4.5e-3, pmos_mobility=0.004, nmos_threshold=7e-3, nmos_mobility=0.005)


def test_kit_mismatch_parameters():
    # sg13g2_moshv_mismatch.lib: hv_pmos delvto 0.0045, factuo 0.004; hv_nmos delvto 0.007, factuo 0.005
    assert offset.read_mismatch() == HAND_MISMATCH


def fake_kit(folder, parameters, models):
    path = folder / offset.MISMATCH_PARAMETERS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(parameters)
    (folder / offset.MISMATCH_MODELS).write_text(models)
    return folder


GOOD_PARAMETERS = "".join(f".param {name} = 0.001\n" for name in offset.MISMATCH_NAMES.values())
GOOD_MODELS = "".join(f"+ x='agauss(0, {name}/sqrt(m*l*w*1e12), 1)'\n" for name in offset.MISMATCH_NAMES.values())


def test_fake_kit_reads(tmp_path):
    # Check the fixture itself, so that the refusals below refuse for their own reason
    assert offset.read_mismatch(fake_kit(tmp_path / "nokit", GOOD_PARAMETERS, GOOD_MODELS)).pmos_threshold == 0.001


@pytest.mark.parametrize("parameters, models", [
    (GOOD_PARAMETERS.replace(".param sg13g2_hv_pmos_delvto_mm = 0.001\n", ""), GOOD_MODELS),
    (GOOD_PARAMETERS.replace("0.001\n", "4.5m!\n", 1), GOOD_MODELS),
    (GOOD_PARAMETERS, GOOD_MODELS.replace("/sqrt(m*l*w*1e12)", "/sqrt(m*l*w)", 1)),
], ids=["missing", "garbled", "other_scaling"])
def test_unusable_kit_mismatch_fails(tmp_path, parameters, models):
    with pytest.raises(offset.MismatchError):
        offset.read_mismatch(fake_kit(tmp_path / "nokit", parameters, models))


def test_missing_kit_mismatch_fails(tmp_path):
    with pytest.raises(offset.MismatchError):
        offset.read_mismatch(tmp_path / "nokit")


def test_pair_sigma_by_hand():
    # A: 6 x 2.5 x 2.0 = 30 um2, B: 13 x 5 = 65 um2
    # sigma_A = 4.5 / sqrt(30) = 0.821584 mV, sigma_B = 4.5 / sqrt(65) = 0.558156 mV
    # threshold part: hypot = 0.993246 mV, / n = 1.5 gives 0.662164 mV
    # mobility part: 25.86493 mV x hypot(0.004 / sqrt(30), 0.004 / sqrt(65)) = 0.022836 mV
    # sigma = hypot(0.662164, 0.022836) = 0.662558 mV
    assert offset.pair_areas() == (30.0, 65.0)
    assert offset.pair_offset_sigma(HAND_MISMATCH, (30.0, 65.0), 1.5) == pytest.approx(0.662558e-3, rel=1e-5)


def test_pair_sigma_against_monte_carlo():
    # The pair bench's Monte Carlo of 30 samples on the extracted netlist gave
    # 0.675 mV (row pair_offset_mc). The hand figure takes n of the unit
    # table at tt and 27 C, about 1.57, which gives about 0.63 mV.
    slope = devices.read_unit_curves()[("tt", 27.0)].slope_factor(report.WEAK_DENSITY, 27.0)
    hand = offset.pair_offset_sigma(offset.read_mismatch(), offset.pair_areas(), slope)
    ratio = hand / offset.PAIR_MONTE_CARLO_SIGMA
    print(f"pair sigma: hand {hand * 1e3:.3f} mV at n = {slope:.3f}, Monte Carlo 0.675 mV, ratio {ratio:.3f}")
    assert within_factor(ratio, 1.5)


def within_factor(ratio, factor):
    return 1 / factor < ratio < factor


@pytest.mark.parametrize("ratio, caught", [(2.0, True), (0.5, True), (math.sqrt(2), False), (1.45, False),
                                           (1.55, True), (1 / 1.55, True)])
def test_monte_carlo_tolerance(ratio, caught):
    assert (not within_factor(ratio, 1.5)) == caught


def test_mirror_sigma_by_hand():
    # Two NMOS of 30 um2: sqrt(2) x 7 / sqrt(30) = 1.807392 mV, / n = 1.3 gives 1.390302 mV
    # mobility: 25.86493 mV x sqrt(2) x 0.005 / sqrt(30) = 0.033391 mV
    # sigma = hypot(1.390302, 0.033391) = 1.390703 mV
    assert offset.mirror_offset_sigma(HAND_MISMATCH, 30.0, 1.3) == pytest.approx(1.390703e-3, rel=1e-5)

    # The drawn 64 um2: sqrt(2) x 7 / 8 / 1.3 = 0.951875 mV, mobility
    # 25.86493 mV x sqrt(2) x 0.005 / 8 = 0.022862 mV, sigma 0.952149 mV
    assert offset.mirror_offset_sigma(HAND_MISMATCH, 64.0, 1.3) == pytest.approx(0.952149e-3, rel=1e-5)


def test_amplifier_sigma_by_hand():
    # 3 x hypot(0.662558, 1.390703) = 3 x 1.540466 = 4.6214 mV
    # The plan's way: 3 x hypot(4.5 / sqrt(30), 7 / sqrt(30)) = 3 x hypot(0.821584, 1.278019) = 4.5580 mV
    sigma = offset.amplifier_offset_sigma(HAND_MISMATCH, (30.0, 65.0), 30.0, 1.5, 1.3)
    assert 3 * sigma == pytest.approx(4.6214e-3, rel=1e-4)
    assert 3 * offset.plan_offset_sigma(HAND_MISMATCH, 30.0) == pytest.approx(4.5580e-3, rel=1e-4)


def test_least_room_by_hand():
    # 5.1376 mV to 30 mV at 100 C is less than 5.5344 mV to 10 mV at -40 C
    room, celsius = offset.least_room()
    assert (room, celsius) == (pytest.approx(5.1376e-3, rel=1e-4), 100.0)

    # With the floor at 11 mV the cold end has 4.5344 mV and is the worse one
    room, celsius = offset.least_room(window=(11e-3, 30e-3))
    assert (room, celsius) == (pytest.approx(4.5344e-3, rel=1e-4), -40.0)


def test_mirror_area_by_hand():
    # Pair at n = 1.5: 0.662558 mV, squared 0.438983 mV2. Room 5.1376 mV / 3
    # = 1.712533 mV, squared 2.932770 mV2, leaves 2.493787 mV2 for the mirror.
    # Mirror at 1 um2, n = 1.3: 2 x 49 / 1.69 = 57.988166 mV2 plus
    # 2 x (25.86493 mV x 0.005)^2 = 0.033450 mV2, together 58.021615 mV2 um2.
    # Area = 58.021615 / 2.493787 = 23.2665 um2.
    area = offset.mirror_area_for(HAND_MISMATCH, (30.0, 65.0), 5.1376e-3, 1.5, 1.3)
    print(f"least mirror area: {area:.4f} um2")
    assert area == pytest.approx(23.2665, rel=1e-5)
    assert 3 * offset.amplifier_offset_sigma(HAND_MISMATCH, (30.0, 65.0), area, 1.5, 1.3) == pytest.approx(5.1376e-3, rel=1e-9)

    # The drawn 64 um2 per device: 3 x hypot(0.662558, 0.952149) = 3 x 1.159987 = 3.4800 mV
    assert offset.MIRROR_AREA == 64.0
    drawn = 3 * offset.amplifier_offset_sigma(HAND_MISMATCH, (30.0, 65.0), offset.MIRROR_AREA, 1.5, 1.3)
    assert drawn == pytest.approx(3.4800e-3, rel=1e-4)


@pytest.mark.parametrize("factor, fits", [(0.99, False), (1.01, True)])
def test_mirror_area_edges(factor, fits):
    # Just below the least area 3 sigma leaves the room, just above it stays inside
    area = offset.mirror_area_for(HAND_MISMATCH, (30.0, 65.0), 5.1376e-3, 1.5, 1.3)
    spread = 3 * offset.amplifier_offset_sigma(HAND_MISMATCH, (30.0, 65.0), area * factor, 1.5, 1.3)
    print(f"area x {factor}: 3 sigma {spread * 1e3:.4f} mV in 5.1376 mV")
    assert (spread <= 5.1376e-3) == fits


@pytest.mark.parametrize("room", [0.0, -1e-3, 1.98e-3], ids=["zero", "negative", "below_the_pair"])
def test_mirror_area_without_room_fails(room):
    # 3 sigma of the pair alone is 1.9877 mV, so 1.98 mV leaves the mirror nothing
    with pytest.raises(ValueError):
        offset.mirror_area_for(HAND_MISMATCH, (30.0, 65.0), room, 1.5, 1.3)


def test_mirror_area_just_above_the_pair():
    # 2.0 mV leaves 0.444444 - 0.438983 = 0.005461 mV2: 58.021615 / 0.005461 = 10624 um2
    assert offset.mirror_area_for(HAND_MISMATCH, (30.0, 65.0), 2.0e-3, 1.5, 1.3) == pytest.approx(10624, rel=1e-3)


def test_drawn_mirror_load(tmp_path):
    # M3 and M4 of the schematic are the constant's W and L, one finger each
    netlist = export(ROOT / "xschem" / "dsc_amplifier.sch", tmp_path).read_text()
    found = re.findall(r"^XM([34]) \S+ VBN VSS VSS sg13_hv_nmos w=(\S+)u l=(\S+)u ng=1 m=1$", netlist, re.MULTILINE)
    print(found)
    assert sorted(name for name, _, _ in found) == ["3", "4"]
    assert all((float(w), float(l)) == amplifier.MIRROR_LOAD for _, w, l in found)
    assert amplifier.MIRROR_LOAD[0] * amplifier.MIRROR_LOAD[1] == offset.MIRROR_AREA


def test_amplifier_sigma_against_monte_carlo():
    # The offset bench's Monte Carlo, 30 samples at tt on the schematic netlist,
    # gave 1.17, 1.13 and 1.09 mV at -40, 27 and 100 C. The hand figure takes
    # n at tt and 27 C for both device kinds, about 1.57 and 1.32.
    units, diodes = devices.read_unit_curves(), devices.read_diode_curves()
    slope = units[("tt", 27.0)].slope_factor(report.WEAK_DENSITY, 27.0)
    nmos_slope = diodes[("tt", 27.0)].nmos_slope_factor(bias.nominal_current(), 27.0)
    mismatch = offset.read_mismatch()
    for celsius in offset.OFFSET_TEMPERATURES:
        hand = offset.amplifier_offset_sigma(mismatch, offset.pair_areas(), offset.MIRROR_AREA, slope, nmos_slope, celsius)
        ratio = hand / offset.AMPLIFIER_MONTE_CARLO_SIGMA[celsius]
        print(f"amplifier sigma at {celsius:g} C: hand {hand * 1e3:.3f} mV, "
              f"Monte Carlo {offset.AMPLIFIER_MONTE_CARLO_SIGMA[celsius] * 1e3:.2f} mV, ratio {ratio:.3f}")
        assert max(ratio, 1 / ratio) - 1 <= report.AGREEMENT


def test_mismatch_of_no_area_fails():
    with pytest.raises(ValueError):
        offset.device_sigma(4.5e-3, 0.0)


# Corners of the sensor

SENSOR_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_fast_passives", "ff_hot_slow_passives"]


def test_corners_of_the_sensor():
    found = corners.read_corners()
    print("corners: " + ", ".join(f"{c.name} ({c.process}, {c.vdd} V, {c.temperature} C, {c.res})" for c in found))
    assert [corner.name for corner in found] == SENSOR_CORNERS
    assert corners.corner_named(found, "ss_cold") == corners.Corner("ss_cold", "ss", 2.0, -40.0, "wcs", "wcs")
    assert corners.corner_named(found, "tt") == corners.Corner("tt", "tt", 3.3, 27.0, "typ", "typ")


@pytest.mark.parametrize("text", [
    "kind = 'analog'\n",
    "[[corner]\nname = 'tt'\n",
    "[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n",
    "[[corner]]\nname = 'tt'\nprocess = 'xx'\nvdd = 3.3\ntemp = 27\n",
    "[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\nres = 'slow'\n",
], ids=["no_corner", "not_toml", "no_vdd", "unknown_process", "unknown_rhigh_corner"])
def test_unusable_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError):
        corners.read_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.read_corners(tmp_path / "limits.toml")


def test_unknown_corner_name_fails():
    with pytest.raises(corners.CornerError):
        corners.corner_named(corners.read_corners(), "nokit_corner")


# Device tables

def exponential_unit(slope_voltage=0.05, centre=1.0, current=1e-6):
    """A unit of I = 1 uA exp((V_SG - 1 V) / 50 mV) on a 10 mV grid from 0 V to 3.3 V."""
    vsg = numpy.round(numpy.arange(0, 331) * 0.01, 6)
    return devices.UnitCurve(0.02, vsg, current * numpy.exp((vsg - centre) / slope_voltage))


def hand_diodes():
    return devices.DiodeCurve(numpy.array([0.5e-9, 1e-9, 2e-9]), numpy.array([0.40, 0.42, 0.44]),
                              numpy.array([0.56, 0.58, 0.60]))


def test_unit_curve_by_hand():
    # 1 uA exp((V_SG - 1) / 0.05): at 1.1 V e^2 = 7.389056 uA; 2 uA needs 1 + 0.05 ln 2 = 1.034657 V
    unit = exponential_unit()
    assert unit.current_at(1.1) == pytest.approx(7.389056e-6, rel=1e-6)
    assert unit.vsg_for(2e-6) == pytest.approx(1.034657, abs=1e-6)
    # The table ends at 3.3 V, e^46 uA = 9.5e13 A
    assert unit.vsg_for(1e15) is None
    with pytest.raises(ValueError):
        unit.current_at(3.4)


def test_slope_factor_from_table():
    # n V_T = 50 mV at 27 C is n = 0.05 / 0.02586493 = 1.933104
    assert exponential_unit().slope_factor(1e-6, 27.0) == pytest.approx(1.933104, rel=1e-5)

    # The committed unit at tt and 27 C carries 0.1150 nA at V_SG = 0.40 V and
    # 1.382 nA at 0.50 V: n = 0.1 / (0.02586493 x ln 12.02) = 1.555. The
    # function reads the decade about 1 nA, a little higher.
    unit = devices.read_unit_curves()[("tt", 27.0)]
    by_hand = 0.1 / (thermal_voltage(27.0) * math.log(unit.current_at(0.5) / unit.current_at(0.4)))
    slope = unit.slope_factor(report.WEAK_DENSITY, 27.0)
    print(f"n of sg13_hv_pmos at tt, 27 C: {slope:.4f}, from 0.4 V to 0.5 V {by_hand:.4f}")
    assert by_hand == pytest.approx(1.555, abs=0.005)
    assert slope == pytest.approx(by_hand, rel=0.03)


def test_unit_curve_skips_a_wobble_in_leakage():
    # At ss and -40 C the leakage near V_SG = 0 falls once by 4e-18 A
    vsg = numpy.array([0.0, 0.01, 0.02, 0.03, 0.04])
    unit = devices.UnitCurve(0.02, vsg, numpy.array([1.82e-17, 1.78e-17, 1.9e-17, 1e-15, 1e-13]))
    assert unit.vsg[0] == 0.01


@pytest.mark.parametrize("current", [[1e-9, 2e-9, 1.5e-9, 3e-9], [1e-9, 0.0, 2e-9, 3e-9], [-1e-12, 1e-9, 2e-9, 3e-9]],
                         ids=["falls_above_floor", "zero", "negative_start"])
def test_unit_curve_that_does_not_rise_fails(current):
    with pytest.raises(devices.TableError):
        devices.UnitCurve(0.02, numpy.array([0.5, 0.6, 0.7, 0.8]), numpy.array(current))


def test_diode_curve_by_hand():
    # At 1 nA: 0.42 V and 0.58 V. At sqrt(2) nA, halfway in log current: 0.43 V.
    # n = (0.43 - 0.41) / (0.02586493 x ln 2) = 0.02 / 0.0179284 = 1.115561
    diodes = hand_diodes()
    assert diodes.nmos_at(1e-9) == pytest.approx(0.42)
    assert diodes.nmos_at(math.sqrt(2) * 1e-9) == pytest.approx(0.43)
    assert diodes.pmos_at(1e-9) == pytest.approx(0.58)
    assert diodes.nmos_slope_factor(1e-9, 27.0) == pytest.approx(1.115561, rel=1e-5)
    with pytest.raises(ValueError):
        diodes.nmos_at(3e-9)


def test_thresholds_by_hand():
    # Low 0.42 V; high 2.0 - 0.58 = 1.42 V and 3.3 - 0.58 = 2.72 V
    assert sense.thresholds(hand_diodes(), 2.0, 1e-9) == pytest.approx((0.42, 1.42))
    assert sense.thresholds(hand_diodes(), 3.3, 1e-9) == pytest.approx((0.42, 2.72))


def committed_text(name):
    return (devices.DATA / name).read_text()


def write_case(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# Generated by", "# Written by", 1),
    lambda text: text.replace("process,temp_c,vds_v,vsg_v,id_a", "process,temp_c,vsg_v,id_a", 1),
    lambda text: text.replace("tt,27,0.0199985,1.000,", "tt,27,0.0199985,1.000;", 1),
    lambda text: text.replace("tt,27,0.0199985,1.000,", "tt,27,0.0199985,nan,", 1),
    lambda text: "\n".join(text.splitlines()[:3]) + "\n",
], ids=["no_generator", "columns", "garbled_row", "not_finite", "no_rows"])
def test_garbled_unit_table_fails(tmp_path, edit):
    text = edit(committed_text(devices.UNIT_TABLE))
    with pytest.raises(devices.TableError):
        devices.read_unit_curves(write_case(tmp_path, devices.UNIT_TABLE, text))


def test_missing_unit_table_fails(tmp_path):
    with pytest.raises(devices.TableError):
        devices.read_unit_curves(tmp_path)


def test_table_without_a_corner_fails(tmp_path):
    # Drop ff at 100 C, which ff_hot needs
    text = "".join(line + "\n" for line in committed_text(devices.UNIT_TABLE).splitlines() if not line.startswith("ff,"))
    curves = devices.read_unit_curves(write_case(tmp_path, devices.UNIT_TABLE, text))
    with pytest.raises(devices.TableError):
        devices.curve_for(curves, corners.corner_named(corners.read_corners(), "ff_hot"))


def test_device_tables_are_current(tmp_path):
    # Characterise again and compare every value with the committed tables
    devices.characterise(corners.read_corners(), tmp_path / "data", tmp_path / "runs")
    for name, columns in ((devices.UNIT_TABLE, devices.UNIT_COLUMNS), (devices.DIODE_TABLE, devices.DIODE_COLUMNS)):
        fresh = devices.read_table(tmp_path / "data" / name, columns)
        committed = devices.read_table(devices.DATA / name, columns)
        print(f"{name}: {sum(len(rows) for rows in committed.values())} rows in {len(committed)} conditions")
        assert fresh.keys() == committed.keys()
        for key in committed:
            assert numpy.allclose(fresh[key], committed[key], rtol=1e-4, atol=0), f"{name} differs at {key}"


# Stage count and sense element

def test_stage_count_by_hand():
    # ld(1 mA / 100 nA) = ld(10000) = 13.2877
    assert sense.stage_count() == pytest.approx(13.2877, abs=1e-4)


def test_stage_sizes_by_hand():
    # Stage 0 four units in series, stage 1 two, stage k >= 2 2^(k-2) in parallel
    # Whole array 0.25 x (2^13 - 1) = 2047.75 squares
    array = sense.stages()
    assert [(stage.series, stage.parallel) for stage in array] == [(4, 1), (2, 1)] + [(1, 2 ** (k - 2)) for k in range(2, 13)]
    assert [stage.squares for stage in array] == [sense.plan_squares(k) for k in range(13)]
    assert sense.code_squares(12) == 2047.75
    assert sense.code_squares(2) == 1.75


@pytest.mark.parametrize("code", [-1, 13])
def test_code_outside_the_array_fails(code):
    with pytest.raises(ValueError):
        sense.code_squares(code)


def test_stages_of_no_array_fail():
    with pytest.raises(ValueError):
        sense.stages("dsc_pmos_w1u0_l0u4_f3")


def test_gate_voltage_by_hand():
    # Code 2 is 1.75 squares, so each square carries 1 uA / 1.75 = 0.571429 uA:
    # V_SG = 1 + 0.05 ln 0.571429 = 0.972019 V and VG = 2.0 - 0.972019 = 1.027981 V.
    # A 10 % peak moves VG by 0.05 ln 1.1 = 4.7655 mV.
    rows = sense.code_table(exponential_unit(), (0.95, 1.2), 2.0)
    assert rows[2].vg == pytest.approx(1.027981, abs=1e-6)
    assert rows[2].shift == pytest.approx(4.7655e-3, rel=1e-4)

    # 1 kA needs V_SG = 1 + 0.05 ln(1e9 / 0.25) = 1 + 0.05 x 22.11 = 2.106 V,
    # more than VDD, so VG would lie below 0 V
    assert sense.gate_voltage(exponential_unit(), 0.25, 1e3, 2.0) is None


def test_landings_by_hand():
    # VG = 1 + 0.05 ln(squares) at 2.0 V: code 0 0.930685, 1 0.985616, 2 1.027981,
    # 3 1.066088, 4 1.102385, 5 1.137842, 6 1.172895, 7 1.207748 V
    unit = exponential_unit()
    assert sense.landings(sense.code_table(unit, (0.95, 1.2), 2.0)) == (1, 6)

    # Just past each limit
    assert sense.landings(sense.code_table(unit, (0.985616 + 1e-5, 1.2), 2.0)) == (2, 6)
    assert sense.landings(sense.code_table(unit, (0.95, 1.172895 - 1e-5), 2.0)) == (1, 5)
    assert sense.landings(sense.code_table(unit, (0.985616 - 1e-5, 1.172895 + 1e-5), 2.0)) == (1, 6)

    # The same rows in both orders, and a window no code meets
    rows = sense.code_table(unit, (0.95, 1.2), 2.0)
    assert sense.landings(rows[::-1]) == (1, 6)
    assert sense.landings(sense.code_table(unit, (0.94, 0.95), 2.0)) == (None, None)


def test_coverage_by_hand():
    # Window 0.9 V to 1.2 V at 2.0 V is V_SG 0.8 V to 1.1 V: e^-4 uA = 18.3156 nA
    # to e^2 uA = 7.389056 uA, a ratio of e^6 = 403.43. Code 0 starts at
    # 0.25 x 18.3156 = 4.5789 nA and code 12 ends at 2047.75 x 7.389056 uA = 15.1309 mA.
    unit = exponential_unit()
    assert sense.window_ratio(unit, (0.9, 1.2), 2.0) == pytest.approx(403.4288, rel=1e-5)
    bottom, top, gaps = sense.coverage(unit, (0.9, 1.2), 2.0)
    assert (bottom, top, gaps) == (pytest.approx(4.5789e-9, rel=1e-4), pytest.approx(15.1309e-3, rel=1e-4), [])

    # A window of 20 mV spans e^0.4 = 1.4918, less than the factor of 3 from
    # code 0 to code 1: code 0 ends at 0.25 uA and code 1 starts at
    # 0.75 x 0.670320 uA = 0.502740 uA.
    _, _, gaps = sense.coverage(unit, (1.0, 1.02), 2.0)
    assert gaps[0] == (pytest.approx(0.25e-6, rel=1e-5), pytest.approx(0.502740e-6, rel=1e-5))


def test_window_ratio_by_hand():
    # A fixed window of 1.4 V to 1.5 V at 3.3 V is V_SG 1.8 V to 1.9 V, a ratio of e^(0.1 / 0.05) = e^2
    assert sense.window_ratio(exponential_unit(), (1.4, 1.5), 3.3) == pytest.approx(math.exp(2), rel=1e-6)
    with pytest.raises(ValueError):
        sense.window_ratio(exponential_unit(), (-0.1, 1.5), 3.3)


# VG per code against the sense array's netlist

ARRAY_CORNERS = ("tt", "ss_cold")
ARRAY_CURRENTS = (1e-6, 10e-9)

# Simulated current at the tabulated VG within a factor of 1.25
ARRAY_TOLERANCE = 1.25


def array_deck(netlist, corner, code):
    """One array with stages 0 to code on, VG swept down from VDD with V_DS at the pair's offset.

    WELL is tied to VIN, where the unit table has its bulk. Left to the
    Ma/Mb bulk switch, the well floats at a V_DS of 15 mV to 20 mV, since
    both switch devices are off. In DC sweeps ngspice then placed it 0.3 V to
    0.6 V below VIN, where the pull-ups of the off stages turn those stages
    on.
    """
    vdd, vds = corner.vdd, devices.sense_drain_voltage(corner.temperature)
    selects = " ".join("on" if k <= code else "off" for k in range(1, 13))
    complements = " ".join("off" if k <= code else "on" for k in range(1, 13))
    return f"""* {sense.SENSE_CELL}, code {code}, {corner.name}
.lib cornerMOShv.lib mos_{corner.process}
.lib cornerRES.lib res_typ
.temp {corner.temperature:g}
.include {netlist}
.option abstol=1e-15
Vin vin 0 {vdd}
Vout vout 0 {vdd - vds:.9f}
Vg vg 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
X1 vin vout vg {selects} {complements} 0 vin vin_s vout_s {sense.SENSE_CELL}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vg {vdd} 0 -0.01
let id = -i(Vin)
wrdata sweep.txt id
.endc
.end
"""


@pytest.fixture(scope="module")
def array_sweeps(tmp_path_factory):
    """{(corner name, code): (VG rising, current)} from DC sweeps of the generated netlist, two runs at a time."""
    folder = tmp_path_factory.mktemp("array")
    _, netlist = build_cell(sense.SENSE_CELL, folder / "build")
    found = corners.read_corners()
    jobs = [(corners.corner_named(found, name), code) for name in ARRAY_CORNERS for code in range(13)]

    def sweep(job):
        corner, code = job
        run = folder / f"{corner.name}_{code}"
        devices.run_ngspice(array_deck(netlist, corner, code), run)
        columns = devices.read_columns(run / "sweep.txt", ["v-sweep", "id"])
        return (corner.name, code), (numpy.array(columns["v-sweep"])[::-1], numpy.array(columns["id"])[::-1])

    print(f"sweeping {len(jobs)} codes of {sense.SENSE_CELL} in {folder}")
    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(sweep, jobs))


def within_array_tolerance(ratio):
    return 1 / ARRAY_TOLERANCE < ratio < ARRAY_TOLERANCE


@pytest.mark.slow
@pytest.mark.parametrize("name", ARRAY_CORNERS)
def test_vg_against_array_netlist(array_sweeps, name):
    corner = corners.corner_named(corners.read_corners(), name)
    unit = devices.read_unit_curves()[corner.condition]
    failures = []
    for code in range(13):
        vg, current = array_sweeps[(name, code)]
        if numpy.any(current <= 0):
            failures.append(f"code {code}: the sweep holds a current of zero or below")
            continue
        for target in ARRAY_CURRENTS:
            tabulated = sense.gate_voltage(unit, sense.code_squares(code), target, corner.vdd)

            # Unreachable in the table must stay unreachable in the netlist
            if tabulated is None:
                print(f"{name} code {code:2d} at {target * 1e9:7.1f} nA: below 0 V, netlist reaches {current.max() * 1e9:.1f} nA")
                if current.max() > target * ARRAY_TOLERANCE:
                    failures.append(f"code {code} at {target:g} A: the table finds no VG, the netlist reaches it")
                continue
            simulated = float(numpy.exp(numpy.interp(tabulated, vg, numpy.log(current))))
            ratio = simulated / target
            print(f"{name} code {code:2d} at {target * 1e9:7.1f} nA: VG {tabulated:.4f} V, netlist current x {ratio:.4f}")
            if not within_array_tolerance(ratio):
                failures.append(f"code {code} at {target:g} A: the netlist carries {ratio:.3f} times the current")
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("ratio, caught", [
    (2.0, True), (0.5, True),
    # each unit of a stack at V_DS / S, four units in weak inversion
    (1.30, True),
    # code off by one: the squares of code n + 1 over code n, 3 for n = 0 and 2.0002 for n = 11
    (sense.code_squares(1) / sense.code_squares(0), True), (sense.code_squares(12) / sense.code_squares(11), True),
    (sense.code_squares(11) / sense.code_squares(12), True),
    (1.2, False), (1 / 1.2, False),
])
def test_array_tolerance(ratio, caught):
    assert (not within_array_tolerance(ratio)) == caught


# Bias current over corners and temperature

def test_bias_current_law_by_hand():
    # ln 4 x 25.86493 mV / 36738116 ohm = 35.85642 mV / 36738116 ohm = 0.976000 nA
    assert bias.resistance_for(0.976e-9) == pytest.approx(36738116, rel=1e-6)
    assert bias.current_for(36738116) == pytest.approx(0.976e-9, rel=1e-6)
    with pytest.raises(ValueError):
        bias.resistance_for(0.0)


def test_rhigh_temperature_factor_by_hand():
    # -40 C: 1 + 2300e-6 x 67 + 2.1e-6 x 67^2 = 1 + 0.1541 + 0.0094269 = 1.1635269
    # 100 C: 1 - 2300e-6 x 73 + 2.1e-6 x 73^2 = 1 - 0.1679 + 0.0111909 = 0.8432909
    assert sizing.rhigh_temperature_factor(-40.0) == pytest.approx(1.1635269, rel=1e-9)
    assert sizing.rhigh_temperature_factor(100.0) == pytest.approx(0.8432909, rel=1e-9)
    assert sizing.rhigh_temperature_factor(27.0) == 1.0


def test_bias_spread_by_hand():
    # wcs, -40 C: V_T falls to 233.15 / 300.15 = 0.7767783 and R rises to
    # 1700 / 1360 = 1.25 times 1.1635269: 0.7767783 / 1.4544086 = 0.534085
    # bcs, 100 C: 1.2432117 / (0.75 x 0.8432909) = 1.965651
    # Spread 1.965651 / 0.534085 = 3.68041
    points = bias.bias_table()
    least, greatest = bias.extremes(points)
    print(f"I_B from {least.relative:.6f} ({least.corner}, {least.celsius:g} C) "
          f"to {greatest.relative:.6f} ({greatest.corner}, {greatest.celsius:g} C)")
    assert (least.corner, least.celsius) == ("wcs", -40.0)
    assert (greatest.corner, greatest.celsius) == ("bcs", 100.0)
    assert least.relative == pytest.approx(0.534085, rel=1e-5)
    assert greatest.relative == pytest.approx(1.965651, rel=1e-5)
    assert greatest.current / least.current == pytest.approx(3.68041, rel=1e-5)

    # Nominal 0.976013 nA: least 0.521274 nA is 4.255 % above 0.5 nA,
    # greatest 1.918501 nA is 4.075 % below 2 nA
    assert bias.nominal_current() == pytest.approx(0.976013e-9, rel=1e-5)
    low, high = bias.window_margins(points)
    assert low == pytest.approx(0.04255, abs=1e-4)
    assert high == pytest.approx(0.04075, abs=1e-4)


def point(current):
    return bias.BiasPoint("typ", 27.0, 1.0, current, current / 0.976e-9)


def test_bias_extremes_in_both_orders():
    low, high = point(0.6e-9), point(1.8e-9)
    assert bias.extremes([low, high]) == (low, high)
    assert bias.extremes([high, low]) == (low, high)
    with pytest.raises(ValueError):
        bias.extremes([])


@pytest.mark.parametrize("currents, inside", [((0.499e-9, 1.9e-9), False), ((0.501e-9, 1.9e-9), True),
                                              ((0.6e-9, 2.001e-9), False), ((0.6e-9, 1.999e-9), True)])
def test_bias_window_edges(currents, inside):
    assert (min(bias.window_margins([point(current) for current in currents])) >= 0) == inside


def test_unknown_passive_corner_fails():
    with pytest.raises(ValueError):
        sizing.rhigh_resistance_at(0.5, 10.0, 0, corner="slow")
    with pytest.raises(ValueError):
        sizing.cmim_capacitance_at(18.2, 18.2, 1, 2, corner="slow")


def test_cmim_corners_by_hand():
    # Integrator, 1 x 2 units of 18.2 um at wcs: 2 x (1.65 x 331.24 + 0.04 x 72.8) = 2 x 549.458 = 1098.916 fF
    # Hold, 2 x 2 units at bcs: 4 x (1.35 x 331.24 + 2.912) = 4 x 450.086 = 1800.344 fF
    assert sizing.cmim_capacitance_at(18.2, 18.2, 1, 2, "wcs") == pytest.approx(1098.916e-15, rel=1e-9)
    assert sizing.cmim_capacitance_at(18.2, 18.2, 2, 2, "bcs") == pytest.approx(1800.344e-15, rel=1e-9)


# Passive corners against the kit's models

CORNER_TEMPERATURES = (-40, 27, 100)
CORNER_CAPACITORS = {"hold": (18.2, 18.2, 2, 2), "integrator": (18.2, 18.2, 1, 2)}


def corner_deck(corner):
    """The bias resistor at three temperatures and both capacitor arrays at 27 C, at one passive corner."""
    w, l, bends = bias.bias_resistor()
    lines = [f"* Passive corner {corner}", f".lib cornerRES.lib res_{corner}", f".lib cornerCAP.lib cap_{corner}",
             "Vbias drive 0 1", f"Xbias drive 0 0 rhigh w={w}u l={l}u b={bends}"]
    for name, (cw, cl, rows, columns) in CORNER_CAPACITORS.items():
        lines += [f"V{name} top_{name} 0 dc 0 ac 1", f"Vsense_{name} bottom_{name} 0 0"]
        lines += [f"X{name}_{n} top_{name} bottom_{name} cap_cmim w={cw}u l={cl}u" for n in range(rows * columns)]
    lines += [".control", "set num_threads=1", f"foreach celsius {' '.join(map(str, CORNER_TEMPERATURES))}",
              "option temp=$celsius", "op", "let r_bias = 1 / -i(vbias)", "print r_bias", "end",
              "option temp=27", "ac lin 1 1k 1k"]
    lines += [f"let c_{name} = mag(i(vsense_{name})) / (2 * pi * real(frequency))\nprint c_{name}"
              for name in CORNER_CAPACITORS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def passive_corners(tmp_path_factory):
    """{corner: {"r_bias": [R at each temperature], "c_NAME": C}} from one run per corner."""
    folder = tmp_path_factory.mktemp("corners")
    found = {}
    for corner in passives.RHIGH_CORNER_SHEET:
        print(f"running the passives at {corner}")
        log = devices.run_ngspice(corner_deck(corner), folder / corner)
        names = ["r_bias"] * len(CORNER_TEMPERATURES) + [f"c_{name}" for name in CORNER_CAPACITORS]
        found[corner] = ngspice.figure_lists(log, names)
    return found


@pytest.mark.parametrize("corner", list(passives.RHIGH_CORNER_SHEET))
def test_bias_resistor_over_corners_by_simulation(passive_corners, corner):
    w, l, bends = bias.bias_resistor()
    for celsius, simulated in zip(CORNER_TEMPERATURES, passive_corners[corner]["r_bias"]):
        sized = sizing.rhigh_resistance_at(w, l, bends, corner, celsius)
        current = bias.current_for(simulated, celsius=celsius)
        print(f"{corner}, {celsius} C: simulated {simulated / 1e6:.4f} MOhm, sized {sized / 1e6:.4f} MOhm, "
              f"I_B {current * 1e9:.4f} nA")
        assert abs(simulated / sized - 1) < MODEL_TOLERANCE


@pytest.mark.parametrize("corner", list(passives.CMIM_CORNER_AREA))
def test_cmim_corners_by_simulation(passive_corners, corner):
    for name, size in CORNER_CAPACITORS.items():
        simulated = passive_corners[corner][f"c_{name}"][0]
        sized = sizing.cmim_capacitance_at(*size, corner)
        print(f"{name} at {corner}: simulated {simulated * 1e15:.3f} fF, sized {sized * 1e15:.3f} fF")
        assert abs(simulated / sized - 1) < MODEL_TOLERANCE


# Start-up, hold, integrator and supply

def test_arming_window_by_hand():
    # 2 fF x 0.3 V / 20 ms = 30 fA
    assert loop.least_arming_current() == pytest.approx(30e-15, rel=1e-9)

    # k I_B / 2 at ff_hot, rhigh bcs and 100 C: 4 x 1.918501 nA / 2 = 3.837 nA.
    # At ff_hot_slow_passives, rhigh wcs and 100 C: I_B = 0.976013 nA x
    # 1.2432117 / (1.25 x 0.8432909) = 1.151102 nA, so the bound is 2.302 nA.
    hot = bias.bias_point("bcs", 100.0).current
    slow = bias.bias_point("wcs", 100.0).current
    assert loop.greatest_arming_current(hot) == pytest.approx(3.837e-9, rel=1e-3)
    assert loop.greatest_arming_current(slow) == pytest.approx(2.302e-9, rel=1e-3)


def test_tightest_arming_bound_in_both_orders():
    found = corners.read_corners()
    for order in (found, found[::-1]):
        section = report.startup_section(order, None)
        assert section["tightest"]["name"] == "ff_hot_slow_passives"


def test_hold_capacitor_by_hand():
    # 0.13 pA x 1 ms / 0.1 mV = 1.3 pF; at 1.999088 pF the droop is 0.13 fC / 1.999088 pF = 0.065030 mV
    assert loop.hold_capacitance() == pytest.approx(1.3e-12, rel=1e-9)
    assert loop.droop(1.999088e-12) == pytest.approx(0.065030e-3, rel=1e-4)


def test_integrator_gain_by_hand():
    # T_eff = 1 ms - 0.5 ms / 2 = 0.75 ms
    # g_m = 75 mV x 1.1 pF / (2.9 mV x 0.75 ms) = 8.25e-14 / 2.175e-6 = 37.931 nS
    # and back: 37.931 nS x 2.9 mV x 0.75 ms / 1.1 pF = 75 mV
    assert loop.effective_time() == pytest.approx(0.75e-3)
    gm = loop.transconductance_for(75e-3, 2.9e-3, 1.1e-12)
    assert gm == pytest.approx(37.931e-9, rel=1e-4)
    assert loop.step(gm, 2.9e-3, 1.1e-12) == pytest.approx(75e-3, rel=1e-9)


def test_tail_by_hand():
    # With n = 1.4 at -40 C: 2 x 1.4 x 20.09131 mV x 37.931 nS = 2.1338 nA, the plan's 2.1 nA
    assert loop.tail_for(37.931e-9, 1.4, -40.0) == pytest.approx(2.1338e-9, rel=1e-4)
    assert loop.transconductance_of(2.1338e-9, 1.4, -40.0) == pytest.approx(37.931e-9, rel=1e-4)

    # 4 nA scaled to I_B at ss_cold: 4 nA x 0.534085 = 2.1363 nA
    assert loop.TAIL_NOMINAL * bias.bias_point("wcs", -40.0).relative == pytest.approx(2.1363e-9, rel=1e-4)


def test_large_signal_step_by_hand():
    # A small shift gives g_m dVG T / C: 2 nA / (2 x 1.4 x 25.86493 mV) = 27.617 nS,
    # x 0.1 mV x 0.75 ms / 1 pF = 2.0713 mV
    assert loop.large_signal_step(2e-9, 0.1e-3, 1.4, 27.0, 1e-12) == pytest.approx(2.0713e-3, rel=1e-3)
    # A large one saturates at I T / C = 2 nA x 0.75 ms / 1 pF = 1.5 V
    assert loop.large_signal_step(2e-9, 1.0, 1.4, 27.0, 1e-12) == pytest.approx(1.5, rel=1e-6)


# Sense loop

LOOP_CURRENT = 0.976e-9
LOOP_VDS = 20e-3
LOOP_RATIO = 0.44


def hand_loop_frequency(capacitance=None):
    transconductance = loop.common_gate_transconductance(LOOP_CURRENT, 27.0)
    gain = loop.sense_gain(LOOP_VDS, LOOP_RATIO)
    capacitance = sizing.cmim_capacitance(3.1, 3.1, 1, 1) if capacitance is None else capacitance
    return loop.unity_gain_frequency(transconductance, gain, capacitance)


def test_transconductance_ratio_by_hand():
    # I = 1 uA exp((V_SG - 1 V) / 50 mV) has g_m / I = 20 /V everywhere
    unit = exponential_unit()
    assert unit.transconductance_ratio(1.0) == pytest.approx(20.0, rel=1e-6)
    assert unit.transconductance_ratio(3.29) == pytest.approx(20.0, rel=1e-6)

    # One step beyond the table's end has no neighbour
    with pytest.raises(ValueError):
        unit.transconductance_ratio(3.30)


def test_loop_estimate_by_hand():
    # g_m = 0.976 nA / 25.86493 mV = 37.73450 nS; A_sense = 20 mV x 0.44 /V = 0.0088
    # C_C = 1.5 fF x 9.61 + 0.04 fF x 12.4 = 14.911 fF
    # f_u = 37.73450 nS x 0.0088 / (2 pi x 14.911 fF) = 3.320636e-10 / 9.368858e-14 = 3544.33 Hz
    # settle = ln 10 / (2 pi x 3544.33 Hz) = 2.302585 / 22269.5 = 103.395 us
    assert loop.common_gate_transconductance(LOOP_CURRENT, 27.0) == pytest.approx(37.73450e-9, rel=1e-6)
    assert loop.sense_gain(LOOP_VDS, LOOP_RATIO) == pytest.approx(0.0088, rel=1e-12)
    assert sizing.cmim_capacitance(3.1, 3.1, 1, 1) == pytest.approx(14.911e-15, rel=1e-9)
    frequency = hand_loop_frequency()
    print(f"f_u {frequency:.2f} Hz, settle {loop.settling_time(frequency) * 1e6:.3f} us")
    assert frequency == pytest.approx(3544.33, rel=1e-5)
    assert loop.settling_time(frequency) == pytest.approx(103.395e-6, rel=1e-5)

    # One pole at the bench's 2524 Hz: 2.302585 / (2 pi x 2524) = 145.193 us
    assert loop.settling_time(2524.0) == pytest.approx(145.193e-6, rel=1e-5)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_loop_estimate_catches_a_factor_of_two(factor):
    # C_C doubled halves f_u and doubles the settling time, and the reverse
    frequency = hand_loop_frequency(sizing.cmim_capacitance(3.1, 3.1, 1, 1) * factor)
    assert frequency == pytest.approx(3544.33 / factor, rel=1e-5)
    assert frequency != pytest.approx(3544.33, rel=0.3)
    assert loop.settling_time(frequency) == pytest.approx(103.395e-6 * factor, rel=1e-5)


@pytest.mark.parametrize("capacitance", [0.0, -14.9e-15])
def test_loop_without_capacitor_fails(capacitance):
    with pytest.raises(ValueError):
        hand_loop_frequency(capacitance)


@pytest.mark.parametrize("frequency, band", [(0.0, 0.1), (-2524.0, 0.1), (2524.0, 0.0), (2524.0, 1.0)])
def test_settling_without_frequency_or_band_fails(frequency, band):
    with pytest.raises(ValueError):
        loop.settling_time(frequency, band)


def test_supply_budget_by_hand():
    # 2 + 3 + 12 + 0 + 2 + 1 + 1 + 1 + 15 + 8 = 45 nA; the plan states 46 nA.
    # rhigh at bcs raises every bias-derived current by 1360 / 1020: 60 nA.
    assert loop.supply_budget() == pytest.approx(45e-9, rel=1e-9)
    assert loop.supply_budget(1360 / 1020) == pytest.approx(60e-9, rel=1e-9)


# Sizing report

def test_report_names_existing_tests():
    text = report.render(report.gather())
    named = set(re.findall(r"``(test_\w+)``", text))
    defined = {name for name, value in globals().items() if name.startswith("test_") and callable(value)}
    print(f"the report names {len(named)} tests")
    assert named and named <= defined, f"the report names tests that do not exist: {sorted(named - defined)}"


def test_report_starts_with_its_generator(tmp_path):
    out = tmp_path / "sizing.rst"
    assert cli.main(["--report", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == ".."
    assert lines[1].strip() == "Generated by python3 -m daylight_sense_cells.sizing --report doc/sizing.rst"


def test_report_shows_a_missing_study(tmp_path):
    text = report.render(report.gather(study=tmp_path / "arming_study.csv"))
    assert "The arming-device study is missing." in text
    assert ".. list-table:: Arming-device study" not in text


STUDY = """# Generated by python3 -m daylight_sense_cells.studies.arming --out doc/arming_study.csv
attempt,candidate,realizable,description,i_ss_cold_fA,i_ff_hot_nA,window_closes
1,first,yes,one,60,2.5,yes
2,second,yes,two,10,0.1,no
"""


def test_report_shows_the_study(tmp_path):
    # first closes the study's window at 3.84 nA, but 2.5 nA is above the 2.30 nA of ff_hot_slow_passives
    path = tmp_path / "arming_study.csv"
    path.write_text(STUDY)
    text = report.render(report.gather(study=path))
    assert ".. list-table:: Arming-device study" in text
    assert "The study finds the window closed for\nfirst, but" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# Generated by", "# Made by"),
    lambda text: text.replace(",window_closes", ",verdict"),
    lambda text: text.replace(",60,", ",sixty,"),
    lambda text: text.replace(",0.1,no", ",0.1,maybe"),
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
], ids=["no_generator", "no_verdict_column", "garbled_current", "garbled_verdict", "no_candidates"])
def test_garbled_study_fails(tmp_path, edit):
    path = tmp_path / "arming_study.csv"
    path.write_text(edit(STUDY))
    with pytest.raises(report.ReportError):
        report.read_arming_study(path)


@pytest.mark.parametrize("factor, agrees", [(1.2, True), (1 / 1.2, True), (1.35, False), (1 / 1.35, False)])
def test_report_says_whether_the_offset_bench_agrees(monkeypatch, factor, agrees):
    # The hand sigma is within 4 % of the bench, so a factor of 1.2 on the
    # bench stays within 30 % and one of 1.35 does not, either way round
    scaled = {celsius: value * factor for celsius, value in offset.AMPLIFIER_MONTE_CARLO_SIGMA.items()}
    monkeypatch.setattr(offset, "AMPLIFIER_MONTE_CARLO_SIGMA", scaled)
    text = report.render(report.gather())
    assert ("The hand sigma and the bench's sigma agree within" in text) == agrees
    assert ("The hand sigma and the bench's sigma differ by up to" in text) == (not agrees)


def test_loop_bench_at_an_unknown_corner_fails(monkeypatch):
    monkeypatch.setattr(loop, "LOOP_BENCH_SETTLE", dict(loop.LOOP_BENCH_SETTLE, nokit_corner=100e-6))
    with pytest.raises(report.ReportError, match="nokit_corner"):
        report.gather()


def test_report_without_its_tables_fails(tmp_path):
    with pytest.raises(devices.TableError):
        report.gather(data=tmp_path)


def test_command_line_writes_bench_targets(capsys):
    assert sizing.main(["--bench-params", "dsc_rhigh_w0u5_l10u0_b0"]) == 0
    assert capsys.readouterr().out == sizing.bench_params(["dsc_rhigh_w0u5_l10u0_b0"])


# Bench targets

def committed_cells(path):
    """The cell names on the generator command in the first line of a target file."""
    first = path.read_text().splitlines()[0]
    found = re.match(r"^\* Generated by python3 -m daylight_sense_cells\.sizing --bench-params (.+); do not edit$", first)
    assert found, f"{path.name} does not start with its generator command"
    return found[1].split()


@pytest.mark.parametrize("bench", TARGET_FILES)
def test_bench_targets_are_current(bench):
    path = TARGET_FILES[bench]
    cells = committed_cells(path)
    print(f"{path.name}: {len(cells)} targets")
    assert path.read_text() == sizing.bench_params(cells)


@pytest.mark.parametrize("bench", TARGET_FILES)
def test_bench_instantiates_every_target(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    used = set(re.findall(r"^X\w+ .* (dsc_\w+)$", deck, re.M))
    assert used == set(committed_cells(TARGET_FILES[bench]))


def test_target_of_a_transistor_fails():
    with pytest.raises(ValueError, match="no resistor or capacitor"):
        sizing.bench_params(["dsc_nmos_w1u0_l0u45_f3"])


def test_target_of_an_unknown_cell_fails():
    with pytest.raises(ValueError, match="no primitive"):
        sizing.bench_params(["dsc_rhigh_w0u5_l10u0"])
