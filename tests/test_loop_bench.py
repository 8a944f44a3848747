"""Tests of the loop bench's measurements and its landing table"""

import math
import shutil
from pathlib import Path

import numpy
import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.sizing import corners, devices, landings, offset, sense
from daylight_sense_cells.sizing.physics import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loop.sp"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"


def bench_lines(start, stop, bench=BENCH):
    """A bench's lines from the first that holds start up to the next that holds stop, both included."""
    lines = Path(bench).read_text().splitlines()
    first = next((index for index, line in enumerate(lines) if start in line), None)
    if first is None:
        pytest.fail(f"{bench} holds no line with {start!r}")
    last = next((index for index in range(first, len(lines)) if stop in lines[index]), None)
    if last is None:
        pytest.fail(f"{bench} holds no line with {stop!r} after {start!r}")
    return [line.strip() for line in lines[first:last + 1]]


def run(tmp_path, lines, names):
    result = ngspice.run("\n".join(["* loop bench test"] + lines + [".end"]) + "\n", tmp_path)
    print(result.log[-3000:])
    assert result.failure is None, result.failure
    return ngspice.figures(result.log, names)


# Loop gain

GM, R_OUT, C_OUT, R_FILTER, C_FILTER = 1e-3, 10e3, 1e-9, 10e3, 0.1e-9

# The gate the driver loads, as the array loads the amplifier
R_GATE, C_GATE = 30e3, 2e-9


def exact_loop_gain(frequency, gm):
    """gm Z / (1 + s R_f C_f) of the test loop, Z the driver's output and the gate in parallel."""
    s = 2j * math.pi * frequency
    impedance = 1 / (1 / R_OUT + s * C_OUT + 1 / R_GATE + s * C_GATE)
    return gm * impedance / (1 + s * R_FILTER * C_FILTER)


def exact_margin(gm):
    """Crossover frequency and phase margin in degrees of the test loop, by bisection."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(exact_loop_gain(middle, gm)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(numpy.angle(exact_loop_gain(low, gm)))


def loop_deck(gm):
    # The driver sinks gm times the filtered VG from its output, so the loop is negative
    return [
        f"Gdriver vga_probe 0 filtered 0 {gm}",
        f"Rout vga_probe 0 {R_OUT}",
        f"Cout vga_probe 0 {C_OUT}",
        f"Rgate vg_probe 0 {R_GATE}",
        f"Cgate vg_probe 0 {C_GATE}",
        "Ebuffer buffered 0 vg_probe 0 1",
        f"Rfilter buffered filtered {R_FILTER}",
        f"Cfilter filtered 0 {C_FILTER}",
        "Vprobe vg_probe vga_probe DC 0 AC 0",
        "Iprobe 0 vg_probe DC 0 AC 0",
        ".control",
        "let index = 0",
        "alter vprobe acmag = 1",
        "ac dec 20 1 10Meg",
    ] + bench_lines("let voltage_ratio", "let margin") + ["print margin", ".endc"]


@pytest.mark.parametrize("gm", [GM, 4 * GM])
def test_tian_margin_against_exact(tmp_path, gm):
    figures = run(tmp_path, loop_deck(gm), ["crossover", "margin"])
    crossover, margin = exact_margin(gm)
    print(f"gm {gm}: bench {figures['crossover']:.4g} Hz {figures['margin']:.3f} deg, exact {crossover:.4g} Hz {margin:.3f} deg")
    assert figures["crossover"] == pytest.approx(crossover, rel=0.02)
    assert figures["margin"] == pytest.approx(margin, abs=0.5)


def test_positive_feedback_gives_no_margin(tmp_path):
    # With the driver's sense flipped the loop gain is negative at low frequency and never falls through 0 dB
    # from above with a margin near the exact one
    figures = run(tmp_path, loop_deck(-GM), ["crossover", "margin"])
    _, margin = exact_margin(GM)
    assert abs(figures["margin"] - margin) > 90


# Settling

TAU = 50e-6


def settle_deck():
    return [
        ".param iload = 1u rise = 0.1 step_time = 1",
        "Ipump 0 vg DC {iload} PWL(0 {iload} {step_time} {iload} {step_time + 1u} {iload * (1 + rise)})",
        "Rload vg 0 100k",
        f"Cload vg 0 {TAU / 100e3}",
        ".control",
    ] + bench_lines("alterparam step_time = 100u", "let settle =") + ["print settle", ".endc"]


def test_settle_against_first_order(tmp_path):
    figures = run(tmp_path, settle_deck(), ["settle"])
    expected = TAU * math.log(10) * 1e6
    print(f"settle {figures['settle']:.2f} us, tau ln(10) = {expected:.2f} us")
    assert figures["settle"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("values", [((120.0, 50.0), (80.0, 70.0)), ((80.0, 70.0), (120.0, 50.0))])
def test_worst_of_two_landings_in_both_orders(tmp_path, values):
    picks = bench_lines("if $settle > settle_us", "let index = index + 1")
    lines = [".control", "let settle_us = 0", "let pm_deg = 360", "let index = 0"]
    for settle, margin in values:
        lines += [f"set settle = {settle}", f"set margin = {margin}"] + picks
    lines += ["print settle_us pm_deg", ".endc"]
    figures = run(tmp_path, ["V1 a 0 1", "R1 a 0 1k"] + lines[:1] + ["op"] + lines[1:], ["settle_us", "pm_deg"])
    assert figures == {"settle_us": 120.0, "pm_deg": 50.0}


# Landing table

def lookup_deck(block, temperature, vdd):
    return [f".temp {temperature}", f".csparam vdd = {vdd}", "V1 a 0 1", "R1 a 0 1k", block,
            ".control", "op", "print landing_low landing_high landing_threshold", ".endc"]


def test_landing_lookup_finds_the_corner(tmp_path):
    table = landings.landings(supplies=corners.SUPPLIES)
    block = landings.control_block(table)
    figures = run(tmp_path, lookup_deck(block, 27, 3.3), ["landing_low", "landing_high", "landing_threshold"])
    entry = table[(27.0, 3.3)]
    assert (figures["landing_low"], figures["landing_high"]) == (entry.low_code, entry.high_code)
    assert figures["landing_threshold"] == pytest.approx(entry.threshold, abs=1e-4)


def test_landing_lookup_without_entry_fails(tmp_path):
    block = landings.control_block(landings.landings())
    result = ngspice.run("\n".join(["* loop bench test"] + lookup_deck(block, 60, 3.3) + [".end"]) + "\n", tmp_path)
    print(result.log[-2000:])
    assert result.failure is not None


def test_committed_landings_are_current():
    committed = (ROOT / "benches" / "loop_landings.inc").read_text()
    assert committed == landings.control_block(landings.landings(supplies=corners.SUPPLIES)), \
        f"run {landings.COMMAND} and commit the file"


def test_landings_by_hand_at_tt():
    # The sizing report's landing table: tt at 3.3 V lands at codes 1 and 7
    table = landings.landings(supplies=corners.SUPPLIES)
    assert (table[(27.0, 3.3)].low_code, table[(27.0, 3.3)].high_code) == (1, 7)
    assert (table[(27.0, 2.0)].low_code, table[(27.0, 2.0)].high_code) == (2, 7)
    assert table[(27.0, 3.3)].corners == ("tt",)


def test_corners_that_land_apart_cannot_share_an_entry():
    first = landings.Landing(-40.0, 2.0, ("a",), 2, 0.58, 8, 1.28, 0.54)
    second = landings.Landing(-40.0, 2.0, ("b",), 3, 0.60, 8, 1.28, 0.55)
    with pytest.raises(landings.LandingError, match="land at codes 2/8 and 3/8"):
        landings.merge(first, second)


@pytest.mark.parametrize("order", [0, 1])
def test_shared_entry_takes_the_later_threshold(order):
    pair = [landings.Landing(-40.0, 2.0, ("a",), 2, 0.58, 8, 1.28, 0.54),
            landings.Landing(-40.0, 2.0, ("b",), 2, 0.60, 8, 1.30, 0.55)]
    merged = landings.merge(pair[order], pair[1 - order])
    assert merged.threshold == 0.55
    assert (merged.low_code, merged.high_code) == (2, 8)


# Loop bench against the sizing code

@pytest.mark.slow
def test_regulated_drop_and_gate_against_sizing(tmp_path):
    """Drop and VG at c_lo and c_hi of the loop bench at tt against the sizing code.

    A factor of 2 in current moves VG by more than 0.3 V at c_lo, where the
    element is in strong inversion, and by about n V_T ln 2 = 25 mV at c_hi,
    in weak inversion. A swapped code moves it by more than 1 V. The drop
    must be the pair's ln(m) V_T within 10 %.
    """
    pdk = shutil.which("ngspice") and Path(__import__("os").environ.get("PDK_ROOT", ""))
    if not pdk or not (pdk / MODELS).is_dir():
        pytest.fail("ngspice or the kit's models are missing")
    netlist = ROOT / "build" / "xschem" / "dsc_frontend.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make build")
    corner = corners.corner_named(corners.read_corners(), "tt")

    # Run the bench as sign-off does, with the landing table beside it
    shutil.copy(ROOT / "benches" / "loop_landings.inc", tmp_path)
    header = [f".lib {pdk / MODELS}/cornerMOShv.lib mos_tt", f".lib {pdk / MODELS}/cornerRES.lib res_typ",
              f".lib {pdk / MODELS}/cornerCAP.lib cap_typ", f".temp {corner.temperature:g}", f".param vdd={corner.vdd}"]
    deck = ngspice.write_deck(tmp_path, "loop", ["* loop bench at tt"] + header, [netlist], ngspice.deck_body(BENCH))
    result = ngspice.run_deck(deck)

    # The closed loop's operating points reach their solution by true gmin
    # stepping after dynamic stepping gives up, which the sign-off takes as a
    # warning. Allow exactly those lines and nothing else.
    assert result.returncode == 0, result.failure
    assert ngspice.unresolved(result) == [], result.failure
    figures = ngspice.figures(result.log, ["code_low", "drop_low_mv", "vg_low", "code_high", "drop_high_mv", "vg_high"])
    print(figures)

    # Compare
    entry = landings.landings(supplies=corners.SUPPLIES)[(corner.temperature, corner.vdd)]
    drop = offset.offset(offset.pair_ratio(), corner.temperature) * 1000
    assert (figures["code_low"], figures["code_high"]) == (entry.low_code, entry.high_code)
    assert figures["drop_low_mv"] == pytest.approx(drop, rel=0.1)
    assert figures["drop_high_mv"] == pytest.approx(drop, rel=0.1)
    assert figures["vg_low"] == pytest.approx(entry.low_vg, abs=0.15)
    assert figures["vg_high"] == pytest.approx(entry.high_vg, abs=0.012)
