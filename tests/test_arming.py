"""Tests of the arming-device study"""

import csv
import math
import subprocess
from pathlib import Path

import pytest

from daylight_sense_cells.studies import arming

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = ROOT / "doc" / "arming_study.csv"

# Study figure against the second simulation, relative
SWEEP_AGREEMENT = 0.02
# One 0.3/10 um device against the stack of four, times four, relative
LENGTH_AGREEMENT = 0.10

# A 0 V source in a drain also carries the 1e-15 S drain-source conductance
# that ngspice adds to each PSP device and the study leaves out
SHUNT = 1e-15

# The second decks need the study's abstol too. At ngspice's default of 1 pA
# the inner nodes of the stack settle loosely and its current reads 4 % low.
CHECK_HEADER = [".lib cornerMOShv.lib mos_ss", ".temp -40", f".option abstol={arming.ABSTOL:g}"]


@pytest.fixture(scope="module")
def environment(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arming")
    return folder, arming.prepare(folder)


def study_figures(environment, name, corner, temperature, vdd):
    folder, variables = environment
    figures = arming.simulate(arming.Run(arming.by_name(name), corner, temperature, vdd), folder, variables)
    print(f"{name} {corner} {temperature} C {vdd} V: {figures}")
    return figures


def second_run(environment, name, body, control):
    """A deck written here, run in the same folder; return its log."""
    folder, variables = environment
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", *body, ".control", "set width=1000", "set numdgt=7",
                               "optran 1 1 1 0 10u 0", *control, ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=variables, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not arming.errors(log), f"ngspice failed on {deck}: {arming.errors(log)[:3]}"
    return log


def sweep_points(log, count):
    """The (gate voltage, current) rows of a printed DC sweep of one vector."""
    points = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            points.append((float(words[1]), float(words[2])))
    assert len(points) == count, f"expected {count} sweep points, read {len(points)}"
    return points


def log_interpolate(points, voltage):
    """The current at a gate voltage, interpolated on a log scale between the two sweep points around it."""
    for (v_low, i_low), (v_high, i_high) in zip(points, points[1:]):
        if v_low < voltage < v_high:
            fraction = (voltage - v_low) / (v_high - v_low)
            return math.exp(math.log(i_low) + fraction * (math.log(i_high) - math.log(i_low)))
    raise AssertionError(f"{voltage} V lies outside the sweep")


def test_fixed_gate_matches_gate_sweep_and_shorter_device(environment):
    figures = study_figures(environment, "fixed_gate", "ss", -40, 2.0)

    # Sweep the same stack's gate on a grid that misses 0.46 V, and run one
    # device of a quarter of the length at 0.46 V beside it, drains at X = 1.7 V
    body = [*CHECK_HEADER, "Vd d 0 1.7", "Vg g 0 0.46", "Vgs gs 0 0.46",
            "Vstack d top 0", "Xa top g a1 0 sg13_hv_nmos w=0.3u l=10u ng=1",
            "Xb a1 g a2 0 sg13_hv_nmos w=0.3u l=10u ng=1", "Xc a2 g a3 0 sg13_hv_nmos w=0.3u l=10u ng=1",
            "Xd a3 g 0 0 sg13_hv_nmos w=0.3u l=10u ng=1",
            "Vsingle d one 0", "Xe one gs 0 0 sg13_hv_nmos w=0.3u l=10u ng=1"]
    control = ["op", "let single_a = i(vsingle)", "print single_a", "dc vg 0.405 0.515 0.01", "print i(vstack)"]
    log = second_run(environment, "fixed_gate_check", body, control)
    stack = log_interpolate(sweep_points(log, 12), 0.46) - SHUNT * 1.7
    single = arming.read_figures(log, ["single_a"])["single_a"] - SHUNT * 1.7

    print(f"study {figures['arming_a']:.4e} A, sweep {stack:.4e} A, one device / 4 {single / 4:.4e} A")
    assert abs(figures["arming_a"] / stack - 1) < SWEEP_AGREEMENT
    assert abs(figures["arming_a"] / (single / 4) - 1) < LENGTH_AGREEMENT


def test_recommended_candidate_matches_its_device_sweep(environment):
    figures = study_figures(environment, "replica_junction_nmos", "ss", -40, 2.0)
    gate = figures["gate_a"]

    # Sweep the arming device's gate alone around the printed gate voltage
    start = round(gate - 0.0205, 4)
    body = [*CHECK_HEADER, "Vx x 0 1.7", f"Vg g 0 {start}", "Vdrain x d 0", "Xarm d g 0 0 sg13_hv_nmos w=0.3u l=2u ng=1"]
    control = [f"dc vg {start} {start + 0.04:.4f} 0.005", "print i(vdrain)"]
    log = second_run(environment, "replica_junction_nmos_check", body, control)
    device = log_interpolate(sweep_points(log, 9), gate) - SHUNT * 1.7

    print(f"gate {gate:.5f} V: study {figures['arming_a']:.4e} A, device sweep {device:.4e} A")
    assert abs(figures["arming_a"] / device - 1) < SWEEP_AGREEMENT


def test_failed_operating_point_fails_the_run(environment):
    # Feed a node that only a capacitor holds, for which no DC solution exists
    folder, variables = environment
    deck = folder / "floating.sp"
    text = arming.deck_text(arming.by_name("off_wide"), "tt", 27, 2.0)
    deck.write_text(text.replace("* Candidate", "* Candidate\nIfloat vdd floating 1n\nCfloat floating 0 1p"))
    with pytest.raises(arming.ArmingError, match="ngspice failed"):
        arming.run_deck(deck, arming.figure_names(arming.by_name("off_wide")), variables)


def test_missing_kit_or_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(arming.ArmingError, match="PDK_ROOT"):
        arming.prepare(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(arming.ArmingError, match="start-up file"):
        arming.prepare(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(arming.ArmingError, match="not on the PATH"):
        arming.prepare(tmp_path)


def test_sweep_off_the_x_levels_fails(tmp_path, monkeypatch):
    candidate = arming.by_name("off_wide")
    shifted = {name: 1e-13 for name in arming.figure_names(candidate)}
    shifted.update(x_a=1.6, x_b=2.0)
    monkeypatch.setattr(arming, "run_deck", lambda deck, names, environment: shifted)
    with pytest.raises(arming.ArmingError, match="x_a is 1.6 V"):
        arming.simulate(arming.Run(candidate, "tt", 27, 2.0), tmp_path, {})


def test_bounds_by_hand():
    assert arming.HOT_LIMIT == pytest.approx(3.838e-9, rel=1e-3)
    assert arming.HOT_LIMIT_NOMINAL == pytest.approx(1.952e-9)
    assert arming.by_name("replica_junction_nmos").x_levels(2.0) == (1.7, 2.0)
    assert arming.by_name("replica_junction_pmos").x_levels(3.3) == (0.0, 0.3)


@pytest.mark.parametrize("cold, hot", [
    ([60e-15, 80e-15], [1e-9, 2e-9]),
    ([80e-15, 60e-15], [2e-9, 1e-9]),
])
def test_judge_picks_least_cold_and_greatest_hot(cold, hot):
    verdict = arming.judge(cold, hot)
    assert verdict.least_cold == 60e-15
    assert verdict.greatest_hot == 2e-9
    assert verdict.closes


@pytest.mark.parametrize("cold, hot, closes", [
    # Just past and at the cold bound, the low value in both orders
    ([49e-15, 500e-15], [1e-9], False),
    ([500e-15, 49e-15], [1e-9], False),
    ([50e-15, 500e-15], [1e-9], True),
    # Just over and at half of k·I_B, the high value in both orders
    ([100e-15], [3.842e-9, 1e-9], False),
    ([100e-15], [1e-9, 3.842e-9], False),
    ([100e-15], [arming.HOT_LIMIT, 1e-9], True),
])
def test_judge_at_the_bounds(cold, hot, closes):
    assert arming.judge(cold, hot).closes == closes


def test_judge_at_the_nominal_bound():
    assert not arming.judge([100e-15], [1.953e-9], hot_limit=arming.HOT_LIMIT_NOMINAL).closes
    assert arming.judge([100e-15], [1.951e-9], hot_limit=arming.HOT_LIMIT_NOMINAL).closes


def test_judge_without_currents_fails():
    with pytest.raises(arming.ArmingError):
        arming.judge([], [1e-9])
    with pytest.raises(arming.ArmingError):
        arming.judge([100e-15], [])


def fake_results(name, cold, hot):
    """Results of one candidate with the given arming currents at ss_cold and ff_hot, per supply."""
    candidate = arming.by_name(name)
    results = []
    for run in arming.runs([candidate]):
        pair = {arming.COLD: cold, arming.HOT: hot}.get((run.corner, run.temperature), [(1e-12, 1e-12)] * 2)
        current_a, current_b = pair[arming.SUPPLIES.index(run.vdd)]
        results.append((run, {"arming_a": current_a, "arming_b": current_b, "supply_a": 1e-12,
                              "supply_b": 2e-12, "c_x": 2e-16}))
    return results


@pytest.mark.parametrize("cold, hot", [
    ([(300e-15, 70e-15), (90e-15, 400e-15)], [(1.0e-9, 1.5e-9), (2.5e-9, 0.5e-9)]),
    ([(90e-15, 400e-15), (300e-15, 70e-15)], [(2.5e-9, 0.5e-9), (1.0e-9, 1.5e-9)]),
])
def test_summary_row_takes_least_cold_and_greatest_hot(cold, hot):
    row = arming.summary_row(8, arming.by_name("off_wide"), fake_results("off_wide", cold, hot))
    print(row)
    assert (row["i_ss_cold_fA"], row["i_ff_hot_nA"], row["window_closes"]) == ("70", "2.5", "yes")
    assert (row["cold_margin"], row["hot_margin"], row["hot_margin_nominal_ib"]) == ("1.4", "1.54", "0.781")
    assert row["decades_cold_to_hot"] == f"{math.log10(2.5e-9 / 70e-15):.2f}"
    assert (row["i_vdd_max_nA"], row["c_x_fF"]) == ("0.002", "0.2")


def test_summary_row_of_a_failing_candidate():
    row = arming.summary_row(4, arming.by_name("off_wide"),
                             fake_results("off_wide", [(49e-15, 60e-15)] * 2, [(1e-9, 1e-9)] * 2))
    assert (row["i_ss_cold_fA"], row["window_closes"]) == ("49", "no")


def test_committed_summary_agrees_with_its_own_figures():
    lines = SUMMARY.read_text().splitlines()
    assert lines[0] == f"# Generated by {arming.COMMAND}"
    rows = list(csv.DictReader(lines[1:]))
    assert list(rows[0]) == arming.SUMMARY_COLUMNS
    assert [row["candidate"] for row in rows] == [candidate.name for candidate in arming.candidates()]
    for row in rows:
        cold, hot = float(row["i_ss_cold_fA"]) * 1e-15, float(row["i_ff_hot_nA"]) * 1e-9
        print(f"{row['candidate']}: {cold:.3e} A, {hot:.3e} A, closes {row['window_closes']}")
        assert row["window_closes"] == ("yes" if arming.judge([cold], [hot]).closes else "no")


GOOD = """No. of Data Rows : 2
x_a = 1.7000000e+00
x_b = 2.0000000e+00
arming_a = 3.0779511e-13
arming_b = 3.1776076e-13
supply_a = 6.0571351e-14
supply_b = 6.0838648e-14
gate_a = 3.9764286e-01
gate_b = 3.9774823e-01
c_x = 1.9514302e-16
"""
NAMES = arming.figure_names(arming.by_name("replica_junction_nmos"))


def test_parser_reads_every_figure():
    found = arming.read_figures(GOOD, NAMES)
    assert found["arming_a"] == pytest.approx(3.0779511e-13)
    assert found["c_x"] == pytest.approx(1.9514302e-16)
    assert list(found) == NAMES


@pytest.mark.parametrize("bad", ["arming_a = nan", "arming_a = 3.0779511e-13 A", "arming_a = 3.07.79",
                                 "arming_a =", "arming_a = -inf", "arming_a = 3.0779511e-13,0.0e+00"])
def test_garbled_figure_fails(bad):
    text = GOOD.replace("arming_a = 3.0779511e-13", bad)
    with pytest.raises(arming.ArmingError, match="garbled"):
        arming.read_figures(text, NAMES)


@pytest.mark.parametrize("dropped", ["arming_b = 3.1776076e-13\n", "c_x = 1.9514302e-16\n", "gate_a = 3.9764286e-01\n"])
def test_missing_figure_fails(dropped):
    with pytest.raises(arming.ArmingError, match="not printed"):
        arming.read_figures(GOOD.replace(dropped, ""), NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(arming.ArmingError, match="twice"):
        arming.read_figures(GOOD + "arming_a = 1e-13\n", NAMES)


@pytest.mark.parametrize("line", ["Error: RHS \"-imag(i(vx))\" invalid", "DC solution failed -",
                                  "doAnalyses: Too many iterations without convergence",
                                  "Warning: source stepping failed"])
def test_error_lines_are_found(line):
    assert arming.errors(GOOD + line + "\n") == [line]
