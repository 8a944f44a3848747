"""Tests of the window bench and the reference block against the sizing code"""

import os
import shutil
from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.sizing import bias, corners, devices, sense
from test_loop_bench import bench_lines as deck_lines

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "window.sp"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
NETLISTS = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("dsc_reference", "dsc_bias", "dsc_sense_array")]
FIGURES = ["vlow_v", "vhigh_v", "vmid_op_v", "idd_na", "ratio"]
INCLUDES = ["bias_held.inc", "transient.inc", "stage_code.inc"]

# Measured thresholds against the sizing code's. A factor of 2 in a diode's
# current moves its threshold by 24 mV or more at tt (doc/sizing.rst,
# section Stage window and references), which the test checks below.
THRESHOLD_TOLERANCE = 0.005

# The references' supply budget at 27 C, from the plan's Blocks table
BUDGET_NA = 3.0


def bench_lines(start, stop):
    """The window bench's lines from the first that holds start up to the next that holds stop."""
    return deck_lines(start, stop, BENCH)


# Measuring code on stand-ins

def stand_in_deck(vdd, low, high, array="Barray vin vout I = 1u * (v(vin) - v(vg))"):
    """The bench's sources and control section around stand-ins of the three blocks.

    The stand-in references hold VLOW and VHIGH on sources and draw
    vdd / 1 GOhm from VDD. The stand-in array passes a current from VIN to
    VOUT in proportion to V_SG, and Rwell leaks from VIN to VSS, as the
    well's junction does, which the ratio must not count.
    """
    return ([f".param vdd = {vdd}"] + bench_lines(".param code", ".param code") + bench_lines("Vdd vdd", "Vdd vdd")
            + ["Rsupply vdd 0 1G", f"Vlow vlow 0 {low!r}", f"Vhigh vhigh 0 {high!r}", "Vmid vmid 0 {vdd / 2}"]
            + bench_lines("Vin vin", "Bgate") + [array, "Rwell vin 0 1Meg"] + bench_lines(".control", ".endc"))


def run(tmp_path, lines, names=FIGURES):
    result = ngspice.run("\n".join(["* window bench test"] + lines + [".end"]) + "\n", tmp_path)
    print(result.log[-2000:])
    assert result.failure is None, result.failure
    return ngspice.figures(result.log, names)


@pytest.mark.parametrize("expected", [2.19, 2.21])
def test_ratio_either_side_of_the_limit(tmp_path, expected):
    # V_SG at VLOW over V_SG at VHIGH is the stand-in's current ratio
    vdd, low = 2.0, 0.4
    high = vdd - (vdd - low) / expected
    figures = run(tmp_path, stand_in_deck(vdd, low, high))
    print(f"expected ratio {expected}, printed {figures['ratio']:.6g}")
    assert figures["ratio"] == pytest.approx(expected, rel=1e-5)
    assert (figures["vlow_v"], figures["vhigh_v"], figures["vmid_op_v"]) == pytest.approx((low, high, vdd / 2), rel=1e-5)
    assert figures["idd_na"] == pytest.approx(2.0, rel=1e-6)


def test_vmid_is_printed_as_an_operating_point_only(tmp_path):
    # VMID's figure must not read like a figure of its drive
    result = ngspice.run("\n".join(["* window bench test"] + stand_in_deck(2.0, 0.4, 1.4) + [".end"]) + "\n", tmp_path)
    assert result.failure is None, result.failure
    printed = ngspice.figures(result.log)
    print(f"printed figures: {sorted(printed)}")
    assert "vmid_op_v" in printed and "vmid_v" not in printed


def test_ratio_takes_the_low_threshold_over_the_high(tmp_path):
    # With the thresholds swapped the same stand-in gives the reciprocal
    vdd, low = 2.0, 0.4
    high = vdd - (vdd - low) / 2.5
    figures = run(tmp_path, stand_in_deck(vdd, high, low))
    assert figures["ratio"] == pytest.approx(1 / 2.5, rel=1e-5)


def test_array_without_current_at_the_high_threshold_fails(tmp_path):
    # No current at VG = VHIGH leaves the ratio undefined, and the run must fail
    array = "Barray vin vout I = 1u * max(v(vin) - v(vg) - 0.6, 0)"
    lines = stand_in_deck(2.0, 0.4, 1.4, array)
    result = ngspice.run("\n".join(["* window bench test"] + lines + [".end"]) + "\n", tmp_path)
    print(result.log[-2000:])
    assert result.failure is not None


def test_bench_without_the_reference_block_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="dsc_reference"):
        ngspice.write_deck(tmp_path, "window", ["* window bench"], [tmp_path / "dsc_reference.spice"],
                           ngspice.deck_body(BENCH))


# Window bench against the sizing code

def sizing_window(corner, vdd):
    """The sizing code's (low, high) thresholds of a corner at a supply."""
    current = bias.bias_point(corner.res, corner.temperature).current
    return sense.thresholds(devices.curve_for(devices.read_diode_curves(), corner), vdd, current), current


def run_bench(tmp_path, corner, vdd):
    pdk = shutil.which("ngspice") and Path(os.environ.get("PDK_ROOT", ""))
    if not pdk or not (pdk / MODELS).is_dir():
        pytest.fail("ngspice or the kit's models are missing")
    header = [f".lib {pdk / MODELS}/cornerMOShv.lib mos_{corner.process}",
              f".lib {pdk / MODELS}/cornerRES.lib res_{corner.res}", f".lib {pdk / MODELS}/cornerCAP.lib cap_{corner.cap}",
              f".temp {corner.temperature:g}", f".param vdd={vdd}"]

    # Copy the bench parts that the deck includes by a relative path
    for name in INCLUDES:
        shutil.copy(ROOT / "benches" / name, tmp_path / name)

    deck = ngspice.write_deck(tmp_path, "window", [f"* window bench at {corner.name}, {vdd} V"] + header, NETLISTS,
                              ngspice.deck_body(BENCH))
    result = ngspice.run_deck(deck)
    assert result.failure is None, result.failure
    figures = ngspice.figures(result.log, FIGURES)
    print(figures)
    return figures


@pytest.mark.slow
@pytest.mark.parametrize("vdd", corners.SUPPLIES)
def test_codes_from_measured_thresholds_against_sizing(tmp_path, vdd):
    """c_lo and c_hi at tt from the window bench's thresholds against the sizing code's.

    A swapped threshold leaves no valid code, and a factor of 2 in a diode's
    current moves its threshold by more than twice the tolerance.
    """
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make build")
    corner = corners.corner_named(corners.read_corners(), "tt")
    figures = run_bench(tmp_path, corner, vdd)
    (low, high), current = sizing_window(corner, vdd)
    measured = (figures["vlow_v"], figures["vhigh_v"])
    print(f"thresholds at tt, {vdd} V: bench {measured[0]:.4f} V and {measured[1]:.4f} V, "
          f"sizing {low:.4f} V and {high:.4f} V")

    # Check that the tolerance catches a factor of 2 in either diode's current
    diodes = devices.curve_for(devices.read_diode_curves(), corner)
    assert diodes.nmos_at(2 * current) - diodes.nmos_at(current) > 2 * THRESHOLD_TOLERANCE
    assert diodes.pmos_at(2 * current) - diodes.pmos_at(current) > 2 * THRESHOLD_TOLERANCE

    # Compare the thresholds
    assert measured[0] == pytest.approx(low, abs=THRESHOLD_TOLERANCE)
    assert measured[1] == pytest.approx(high, abs=THRESHOLD_TOLERANCE)

    # Recompute the code table and the landings from the measured window
    unit = devices.curve_for(devices.read_unit_curves(), corner)
    rows = sense.code_table(unit, measured, vdd)
    expected = sense.code_table(unit, (low, high), vdd)
    print(f"landings: bench {sense.landings(rows)}, sizing {sense.landings(expected)}")
    assert sense.landings(rows) == sense.landings(expected)
    assert [row.valid for row in rows] == [row.valid for row in expected]
    assert sense.landings(sense.code_table(unit, measured[::-1], vdd)) == (None, None)

    # Compare the ratio, VMID and the supply current
    assert figures["ratio"] == pytest.approx(sense.window_ratio(unit, (low, high), vdd), rel=0.1)
    assert figures["vmid_op_v"] == pytest.approx(vdd / 2, rel=0.01)
    assert figures["idd_na"] <= BUDGET_NA
