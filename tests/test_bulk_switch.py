"""Tests of the sense array's bulk switch"""

from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.ngspice import FigureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bulk_switch.sp"
NETLIST = ROOT / "build" / "spice" / "dsc_sense_n13_w1u0_l4u0.spice"

PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 27, 100]
CORNERS = [(process, temp) for process in PROCESSES for temp in TEMPERATURES]

# Cases in the order the deck prints them
CASES = [f"{higher}_{supply}_{select}_{gate}"
         for supply in ("2v0", "3v3")
         for higher in ("vin", "vout")
         for select in ("none", "all")
         for gate in ("vglow", "vghigh")]

# Cases the sensor's loop never holds: VOUT above VIN with VG low. The
# amplifier then drives VG up to turn the sense element off, and the well
# keeper, on while VG is low, would hold the well at VIN.
UNDRIVEN = [case for case in CASES if case.startswith("vout") and case.endswith("vglow")]
DRIVEN = [case for case in CASES if case not in UNDRIVEN]

# Requirements, in volts
WELL_GAP_LIMIT = 0.1
FORWARD_LIMIT = 0.3


def figure_names():
    names = []
    for case in CASES:
        names += [f"well_{case}_v", f"gap_{case}_v", f"forward_{case}_v"]
    return names


def worst(figures, kind, magnitude=False, cases=CASES):
    """The case and value of the largest figure of one kind, or of the largest magnitude."""
    values = [(case, figures[f"{kind}_{case}_v"]) for case in cases]
    key = (lambda item: abs(item[1])) if magnitude else (lambda item: item[1])
    return max(values, key=key)


def well_holds(gap):
    return abs(gap) <= WELL_GAP_LIMIT


def junctions_hold(forward):
    return forward <= FORWARD_LIMIT


def write_deck(folder, process, temp, extra=()):
    """The deck after the kit's models and the built netlist, at one corner and temperature."""
    header = [f"* Bulk switch at {process} and {temp} C", f".lib cornerMOShv.lib mos_{process}",
              ".lib cornerRES.lib res_typ", f".temp {temp}"]
    body = list(extra) + ngspice.deck_body(BENCH)
    return ngspice.write_deck(folder, f"bulk_switch_{process}_{temp}", header, [NETLIST], body)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """Run the deck once for each corner and temperature when first asked; return its figures."""
    runs = {}

    def figures(process, temp):
        if (process, temp) not in runs:
            deck = write_deck(tmp_path_factory.mktemp(f"bulk_{process}_{temp}"), process, temp)
            result = ngspice.run_deck(deck)
            assert not result.failure, result.failure
            runs[process, temp] = ngspice.figures(result.log, figure_names())
        return runs[process, temp]

    return figures


@pytest.mark.parametrize("process, temp", CORNERS)
def test_well_follows_the_higher_side(characterised, process, temp):
    case, gap = worst(characterised(process, temp), "gap", magnitude=True, cases=DRIVEN)
    print(f"{process} {temp} C: largest distance of the well from the higher side {gap * 1000:.3f} mV ({case})")
    assert well_holds(gap)


@pytest.mark.parametrize("process, temp", CORNERS)
def test_no_junction_forward_biased(characterised, process, temp):
    case, forward = worst(characterised(process, temp), "forward", cases=DRIVEN)
    print(f"{process} {temp} C: largest forward bias into the well {forward * 1000:.3f} mV ({case})")
    assert junctions_hold(forward)


# The keeper holds the well at VIN while VG is low, also when VOUT is higher.
# This case stays listed in signoff/pending as a miss.
@pytest.mark.xfail(strict=True, reason="with VOUT 0.5 V above VIN and VG low the keeper holds the well at VIN")
@pytest.mark.parametrize("process, temp", CORNERS)
def test_well_follows_vout_with_gate_low(characterised, process, temp):
    case, gap = worst(characterised(process, temp), "gap", magnitude=True, cases=UNDRIVEN)
    print(f"{process} {temp} C: distance of the well from VOUT with VG low {gap * 1000:.3f} mV ({case})")
    assert well_holds(gap)


@pytest.mark.parametrize("gap, holds", [(0.1001, False), (-0.1001, False), (0.0999, True), (-0.0999, True)])
def test_well_limit_both_sides(gap, holds):
    assert well_holds(gap) == holds


@pytest.mark.parametrize("forward, holds", [(0.3001, False), (0.2999, True), (-0.5, True)])
def test_junction_limit(forward, holds):
    assert junctions_hold(forward) == holds


def test_worst_case_in_either_order():
    first, second = CASES[0], CASES[-1]
    figures = {f"{kind}_{case}_v": 0.0 for case in CASES for kind in ("gap", "forward")}
    figures[f"gap_{first}_v"], figures[f"gap_{second}_v"] = 0.02, -0.05
    assert worst(figures, "gap", magnitude=True) == (second, -0.05)
    assert worst(figures, "gap") == (first, 0.02)
    figures[f"gap_{first}_v"], figures[f"gap_{second}_v"] = -0.05, 0.02
    assert worst(figures, "gap", magnitude=True) == (first, -0.05)
    assert worst(figures, "gap") == (second, 0.02)


def good_output():
    lines = []
    for index, case in enumerate(CASES):
        lines += [f"well_{case}_v = 3.299971e+00", f"gap_{case}_v = {index + 1}.0e-05", f"forward_{case}_v = 2.9e-05"]
    return "\n".join(lines) + "\n"


def test_parser_reads_every_figure():
    found = ngspice.figures(good_output(), figure_names())
    assert len(found) == 3 * len(CASES)
    assert found[f"gap_{CASES[-1]}_v"] == pytest.approx(16e-5)


@pytest.mark.parametrize("bad", ["nan", "2.9e-05 V", "2.9e-0.5", "", "-inf", "2.9e-05,0.0e+00"])
def test_garbled_figure_line_fails(bad):
    line = f"forward_{CASES[3]}_v = 2.9e-05"
    text = good_output().replace(line, f"forward_{CASES[3]}_v = {bad}")
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figures(text, figure_names())


def test_missing_figure_line_fails():
    text = good_output().replace(f"well_{CASES[5]}_v = 3.299971e+00\n", "")
    with pytest.raises(FigureError, match="not printed"):
        ngspice.figures(text, figure_names())


def test_repeated_figure_line_fails():
    text = good_output() + f"gap_{CASES[0]}_v = 1.0e-05\n"
    with pytest.raises(FigureError, match="twice"):
        ngspice.figures(text, figure_names())


def test_failed_operating_point_prints_no_figure(tmp_path):
    # Add a node that only a capacitor holds, for which no DC solution exists
    floating = ["Ifloat vin floating 1n", "Cfloat floating 0 1p"]
    deck = write_deck(tmp_path, "tt", 27, floating)
    result = ngspice.run_deck(deck)
    print(f"exit code {result.returncode}, ngspice errors: {result.errors[:3]}")
    assert result.returncode != 0 and result.errors
    with pytest.raises(FigureError):
        ngspice.figures(result.log, figure_names())
