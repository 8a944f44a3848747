"""Sizing of rhigh and cap_cmim against hand calculations and the kit's models

Each sizing function is checked against numbers worked out by hand, and
once against a one-point ngspice run of the kit's rhigh and cap_cmim at the
typical corner. The run's tolerance of 0.1 % catches a factor of 2 and a
resistor counted on its drawn instead of its effective width (19 % at
w = 0.5 um). The committed bench targets must equal what the generator
writes now.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from daylight_sense_cells import sizing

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
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        pytest.fail(f"the kit's ngspice start-up file is missing: {init}")

    # Run from a folder of its own with the kit's start-up file
    folder = tmp_path_factory.mktemp("sizing")
    shutil.copy(init, folder / ".spiceinit")
    deck = folder / "models.sp"
    deck.write_text(model_deck())
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    (folder / "models.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line)]
    assert done.returncode == 0 and not errors, f"ngspice failed ({done.returncode}): {errors[:3]}; see {folder}"

    # Read every printed figure
    found = {}
    for name, text in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        found[name] = float(text)
    wanted = [f"r_{name}" for name in RESISTORS] + [f"c_{name}" for name in CAPACITORS]
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    assert not missing, f"ngspice printed no {missing}; see {folder}"
    return found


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
