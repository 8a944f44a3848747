"""Tests of the ratioed pair's offset law"""

import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from daylight_sense_cells import ngspice
from daylight_sense_cells.build import build_cell
from daylight_sense_cells.ngspice import FigureError

BENCH = ROOT / "benches" / "pair.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 300.15

# Cell, ratio m, law term and offset figure of each pair
PAIRS = {
    "a1_b2": ("dsc_ppair_w1u0_l1u0_a1_b2_d1", 2 / 1, "law_a1_b2_mv", "offset_a1_b2_mv"),
    "a6_b13": ("dsc_ppair_w2u5_l2u0_a6_b13_d1", 13 / 6, "law_a6_b13_mv", "offset_mv"),
}

# Figures in the order the bench prints them
FIGURES = ["law_a1_b2_mv", "offset_a1_b2_mv", "law_error_pct", "law_a6_b13_mv", "offset_mv", "law_error_pct"]

# Law term within 0.1 %, measured offset within 10 %
TERM_TOLERANCE = 0.001
OFFSET_TOLERANCE = 0.10


def hand_law_mv(ratio, kelvin=KELVIN):
    """ln(m) k T / q in millivolts."""
    return math.log(ratio) * BOLTZMANN * kelvin / CHARGE * 1000


def relative_error(value, reference):
    return value / reference - 1


def write_deck(folder):
    """The bench after the kit's models and the generated netlists, at tt and 27 C."""
    lines = ["* Offset law of the ratioed pairs at tt and 27 C", ".lib cornerMOShv.lib mos_tt", ".temp 27",
             ".param vdd=3.3"]
    for cell, *_ in PAIRS.values():
        _, netlist = build_cell(cell, folder)
        lines.append(f'.include "{netlist}"')

    # Drop the bench's title line, which would be read as an element here
    lines += BENCH.read_text().splitlines()[1:]
    deck = folder / "pair_law.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Run the bench once in ngspice and return its log text."""
    deck = write_deck(tmp_path_factory.mktemp("pair_law"))
    print(f"running ngspice on {deck}")
    result = ngspice.run_deck(deck)
    assert not result.failure, result.failure
    return result.log


@pytest.fixture(scope="module")
def figures(simulated):
    found = ngspice.figure_lists(simulated, FIGURES)
    print("figures: " + ", ".join(f"{name}={values}" for name, values in found.items()))
    return found


def test_hand_value_for_one_to_two():
    assert hand_law_mv(2) == pytest.approx(17.93, abs=0.005)


@pytest.mark.parametrize("pair", PAIRS)
def test_deck_law_term_matches_hand(figures, pair):
    _, ratio, term, _ = PAIRS[pair]
    hand = hand_law_mv(ratio)
    print(f"{pair}: deck {figures[term][0]:.5f} mV, hand {hand:.5f} mV")
    assert abs(relative_error(figures[term][0], hand)) < TERM_TOLERANCE


@pytest.mark.parametrize("pair", PAIRS)
def test_measured_offset_matches_hand(figures, pair):
    _, ratio, _, offset = PAIRS[pair]
    hand = hand_law_mv(ratio)
    print(f"{pair}: measured {figures[offset][0]:.4f} mV, hand {hand:.4f} mV")
    assert abs(relative_error(figures[offset][0], hand)) < OFFSET_TOLERANCE


@pytest.mark.parametrize("index, pair", list(enumerate(PAIRS)))
def test_law_error_is_offset_over_term(figures, index, pair):
    _, _, term, offset = PAIRS[pair]
    expected = relative_error(figures[offset][0], figures[term][0]) * 100
    assert figures["law_error_pct"][index] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("factor, caught", [(2.0, True), (0.5, True), (1.5, True), (1.101, True), (0.899, True),
                                            (1.099, False), (0.901, False)])
def test_offset_tolerance_catches_wrong_factors(factor, caught):
    hand = hand_law_mv(2)
    assert (abs(relative_error(hand * factor, hand)) >= OFFSET_TOLERANCE) == caught


@pytest.mark.parametrize("factor, caught", [(2.0, True), (1.0011, True), (0.9989, True), (1.0009, False)])
def test_term_tolerance_catches_wrong_factors(factor, caught):
    hand = hand_law_mv(2)
    assert (abs(relative_error(hand * factor, hand)) >= TERM_TOLERANCE) == caught


GOOD = """law_a1_b2_mv = 1.792820e+01
offset_a1_b2_mv = 1.801095e+01
law_error_pct = 4.615756e-01
law_a6_b13_mv = 1.999850e+01
offset_mv = 2.009893e+01
law_error_pct = 5.021836e-01
"""


def test_parser_reads_every_figure():
    found = ngspice.figure_lists(GOOD, FIGURES)
    assert found["law_error_pct"] == [pytest.approx(0.4615756), pytest.approx(0.5021836)]
    assert found["offset_mv"] == [pytest.approx(20.09893)]


@pytest.mark.parametrize("bad", ["offset_mv = nan", "offset_mv = 2.0e+01 mV", "offset_mv = 2.0.1", "offset_mv =",
                                 "offset_mv = inf", "offset_mv = 2.0e+01,0.0e+00"])
def test_garbled_figure_line_fails(bad):
    text = GOOD.replace("offset_mv = 2.009893e+01", bad)
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figure_lists(text, FIGURES)


@pytest.mark.parametrize("dropped", ["law_a1_b2_mv = 1.792820e+01\n", "law_error_pct = 5.021836e-01\n"])
def test_missing_figure_line_fails(dropped):
    text = GOOD.replace(dropped, "")
    with pytest.raises(FigureError, match="printed"):
        ngspice.figure_lists(text, FIGURES)


def test_empty_output_fails():
    with pytest.raises(FigureError):
        ngspice.figure_lists("Error: no such vector sa1_b2\n", FIGURES)
