"""Hand calculation of the ratioed pair's offset law

The offset of a source-driven pair sized 1:m in one well is ln(m) V_T in
weak inversion. These tests work out ln(m) V_T at 27 C by hand and compare
it with the term that benches/pair.sp computes and with the offset that
ngspice measures on the generated netlists at tt. The circuit is the bench
itself, read in after the kit's models, so it is written only once.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from daylight_sense_cells.build import build_cell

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

LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class FigureError(Exception):
    """Output of the bench that does not hold the figures asked for."""


def hand_law_mv(ratio, kelvin=KELVIN):
    """ln(m) k T / q in millivolts."""
    return math.log(ratio) * BOLTZMANN * kelvin / CHARGE * 1000


def read_figures(text, names):
    """The values printed as 'name = number', in order, for each name asked.

    A line that names one of the figures but holds no single finite number
    fails, and so does a figure printed fewer times than the list names it.
    """
    wanted = {name: names.count(name) for name in names}
    found = {name: [] for name in wanted}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        words = match[2].split()
        if len(words) != 1 or not NUMBER.match(words[0]) or not math.isfinite(float(words[0])):
            raise FigureError(f"garbled figure line: {line.strip()!r}")
        found[match[1]].append(float(words[0]))
    for name, count in wanted.items():
        if len(found[name]) < count:
            raise FigureError(f"{name} printed {len(found[name])} times, expected {count}")
    return found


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
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        pytest.fail(f"the kit's ngspice start-up file is missing: {init}")

    folder = tmp_path_factory.mktemp("pair_law")
    deck = write_deck(folder)

    # Run from the deck's folder with the kit's start-up file and one thread
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "pair_law.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line)]
    assert done.returncode == 0 and not errors, f"ngspice failed ({done.returncode}): {errors[:3]}; see {folder}"
    return log


@pytest.fixture(scope="module")
def figures(simulated):
    found = read_figures(simulated, FIGURES)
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
    found = read_figures(GOOD, FIGURES)
    assert found["law_error_pct"] == [pytest.approx(0.4615756), pytest.approx(0.5021836)]
    assert found["offset_mv"] == [pytest.approx(20.09893)]


@pytest.mark.parametrize("bad", ["offset_mv = nan", "offset_mv = 2.0e+01 mV", "offset_mv = 2.0.1", "offset_mv =",
                                 "offset_mv = inf", "offset_mv = 2.0e+01,0.0e+00"])
def test_garbled_figure_line_fails(bad):
    text = GOOD.replace("offset_mv = 2.009893e+01", bad)
    with pytest.raises(FigureError, match="garbled"):
        read_figures(text, FIGURES)


@pytest.mark.parametrize("dropped", ["law_a1_b2_mv = 1.792820e+01\n", "law_error_pct = 5.021836e-01\n"])
def test_missing_figure_line_fails(dropped):
    text = GOOD.replace(dropped, "")
    with pytest.raises(FigureError, match="printed"):
        read_figures(text, FIGURES)


def test_empty_output_fails():
    with pytest.raises(FigureError):
        read_figures("Error: no such vector sa1_b2\n", FIGURES)
