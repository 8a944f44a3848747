"""Tests of the solver study, without simulation"""

import tomllib

import pytest

from daylight_sense_cells.studies import solver

CONFIG = '''# A configuration
include = "signoff/sensor.limits.toml"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
'''


def point(text):
    """A Point of the figures in log text, as read_point reads them."""
    figures, garbled = solver.read_figures(text)
    return solver.Point(figures, garbled)


def only(lines, figure):
    found = [line for line in lines if line["figure"] == figure]
    assert len(found) == 1, lines
    return found[0]


# Resolution

def test_two_sided_row_takes_its_span():
    print("resolution of a row from -10 to 10")
    assert solver.resolution([(-10, 10)], 1.0, 1.0) == pytest.approx(0.02)


def test_one_sided_row_takes_its_bound():
    print("resolution of a row of at most 200")
    assert solver.resolution([(None, 200)], 150.0, 151.0) == pytest.approx(0.2)
    assert solver.resolution([(45, None)], 50.0, 50.0) == pytest.approx(0.045)


def test_bound_at_zero_takes_the_figure():
    print("resolution of a row of at most 0")
    assert solver.resolution([(None, 0)], 3.0, -4.0) == pytest.approx(0.004)


def test_unjudged_figure_takes_four_digits():
    print("resolution of a figure no row judges")
    assert solver.resolution([], 100.0, -250.0) == pytest.approx(0.25)


def test_finest_row_holds():
    print("resolution where two rows judge one figure")
    assert solver.resolution([(10, 30), (None, 2)], 20.0, 20.0) == pytest.approx(0.002)


# Verdicts

def limits(name):
    return [(-10, 10)] if name == "law_error_pct" else []


@pytest.mark.parametrize("difference, agrees", [(0.0201, "no"), (0.0199, "yes")])
def test_difference_against_resolution(difference, agrees):
    print(f"row from -10 to 10, difference {difference}")
    lines = solver.compare_points(point("law_error_pct = 0.5\n"), point(f"law_error_pct = {0.5 + difference}\n"), limits)
    assert only(lines, "law_error_pct")["agrees"] == agrees


@pytest.mark.parametrize("low, high, agrees", [(1.0, 1.0012, "no"), (1.0, 1.0008, "yes")])
def test_both_orders_agree_alike(low, high, agrees):
    print(f"default {low} and KLU {high}, then turned round")
    forward = solver.compare_points(point(f"arm_na = {low}\n"), point(f"arm_na = {high}\n"))
    backward = solver.compare_points(point(f"arm_na = {high}\n"), point(f"arm_na = {low}\n"))
    assert only(forward, "arm_na")["agrees"] == only(backward, "arm_na")["agrees"] == agrees
    assert only(forward, "arm_na")["resolution"] == only(backward, "arm_na")["resolution"]


@pytest.mark.parametrize("side", ["default", "klu"])
def test_missing_figure_disagrees(side):
    print(f"figure missing from the {side} run")
    full, short = point("ib_na = 1.0\ninj_pct = 0.2\n"), point("ib_na = 1.0\n")
    pair = (short, full) if side == "default" else (full, short)
    line = only(solver.compare_points(*pair), "inj_pct")
    assert line["agrees"] == "no"
    assert f"missing from the {solver.SOLVER_TITLES[side]} run" in line["reason"]


def test_garbled_line_disagrees():
    print("t_ms garbled in the KLU run")
    line = only(solver.compare_points(point("t_ms = 8.58\n"), point("t_ms = failed\n")), "t_ms")
    assert line["agrees"] == "no" and "garbled in the KLU run" in line["reason"]


def test_figure_printed_twice_against_once_disagrees():
    print("pm_deg printed twice by one run and once by the other")
    lines = solver.compare_points(point("pm_deg = 57.9\npm_deg = 58.1\n"), point("pm_deg = 57.9\n"))
    assert [line["figure"] for line in lines] == ["pm_deg#1", "pm_deg#2"]
    assert all(line["agrees"] == "no" and "printed 2 times" in line["reason"] for line in lines)


def test_repeated_figure_compares_in_order():
    print("ratio_error_pct printed twice by both runs")
    lines = solver.compare_points(point("x = 1.0\nx = 2.0\n"), point("x = 1.0\nx = 2.0\n"))
    assert [(line["figure"], line["agrees"]) for line in lines] == [("x#1", "yes"), ("x#2", "yes")]


def test_failed_run_disagrees(tmp_path):
    print("KLU run that signoff reports as failed")
    folder = tmp_path / "spec" / "bias" / "tt_vdd_2.0"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd . && ngspice\n")
    (folder / "run.log").write_text("Using KLU as Direct Linear Solver\nib_na = 1.0\n")
    output = "bias tt vdd=2.0: ngspice: Error: timestep too small\n"
    failed = solver.read_sim(output, 1, "bias", tmp_path, "klu", 1.0)
    assert failed.points["tt vdd=2.0"].failure.startswith("ngspice")
    clean = solver.Run("default", 2.0, {"tt vdd=2.0": point("ib_na = 1.0\n")})
    lines = solver.compare_runs(clean, failed, lambda name: [])
    assert lines[0]["agrees"] == "no" and "the KLU run failed" in lines[0]["reason"]
    assert lines[0]["at"] == "vdd=2.0"


def test_sim_that_printed_nothing_fails(tmp_path):
    print("signoff sim that stopped with an error")
    run = solver.read_sim("SIGNOFF ERROR: there is no bench x\n", 2, "bias", tmp_path, "klu", 0.5)
    assert "exited with 2" in run.failure
    lines = solver.compare_runs(run, run, lambda name: [], "tt vdd=2")
    assert lines[0]["agrees"] == "no" and lines[0]["at"] == "vdd=2"


def test_log_of_the_other_solver_fails(tmp_path):
    print("KLU copy whose log names Sparse")
    folder = tmp_path / "spec" / "bias" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\nib_na = 1.0\n")
    run = solver.read_sim("bias tt: ib_na=1\n", 0, "bias", tmp_path, "klu", 0.5)
    assert "SPARSE" in run.points["tt"].failure


# Copies

def test_copy_adds_klu_where_there_is_no_spice():
    print("KLU copy of a configuration without [spice]")
    written = tomllib.loads(solver.copy_text(CONFIG, klu=True))
    assert written["spice"] == {"options": "klu"}
    assert solver.copy_text(CONFIG, klu=False) == CONFIG


@pytest.mark.parametrize("options, left", [("klu", None), ("klu reltol=1e-4", "reltol=1e-4")])
def test_default_copy_removes_klu(options, left):
    print(f"default copy of options = {options!r}")
    text = CONFIG + f'\n[spice]\noptions = "{options}"\ninit = ["set x"]\n'
    spice = tomllib.loads(solver.copy_text(text, klu=False))["spice"]
    assert spice.get("options") == left and spice["init"] == ["set x"]
    assert tomllib.loads(solver.copy_text(text, klu=True))["spice"]["options"].split()[-1] == "klu"


@pytest.mark.parametrize("text", [
    CONFIG + "\n[spice]\noptions = '''klu'''\n",
    CONFIG.replace('include', 'spice = {options = "klu"}\ninclude'),
    CONFIG + '\n[spice]\noptions = "klu"\noptions = "x"\n',
    CONFIG + "\n[spice\n",
    'name = "shared"\n' + CONFIG,
])
def test_copy_refuses_a_form_it_cannot_read(text):
    print("copy of a [spice] form the writer does not read")
    with pytest.raises(solver.StudyError):
        solver.copy_text(text, klu=False)


# Conditions

def test_points_take_every_combination_once():
    print("bias rows at vdd and temp, and a Monte Carlo row at vdd")
    rows = [{"figure": "bias.ib_na", "at": {"vdd": [2.0, 3.3], "temp": [-40, 27]}},
            {"figure": "bias.ib_na", "samples": 20, "at": {"vdd": 2.0}},
            {"figure": "loop.pm_deg"}]
    corner = {"name": "tt", "vdd": 3.3, "temp": 27}
    found = solver.bench_points(rows, "bias", corner)
    assert len(found) == 4 and {"temp": 27, "vdd": 2.0} in found
    assert solver.bench_points(rows, "loop", corner) == [{}]


# Extracted netlist of one layout, as two runs of Magic name and order it
EXTRACTED = """* extracted
.subckt dsc_cell VIN VOUT WELL
X0 VOUT__label2xt6 g2 VIN__label1xt6 WELL sg13_hv_pmos ad=0.19p pd=1.38u w=1u l=1u
R0 VIN__label1xt6 VIN 2.5
C0 VOUT 0 1.2f
.ends
"""
RENAMED = """* extracted
.subckt dsc_cell VIN VOUT WELL
C0 VOUT 0 1.2f
R0 VIN__label1xt9 VIN 2.5
X0 VOUT__label2xt1 g2__a_68_1t0 VIN__label1xt9 WELL sg13_hv_pmos ad=0.19p pd=1.38u w=1u l=1u
.ends
"""


def test_renamed_extraction_is_the_same_circuit():
    print(solver.circuit_signature(EXTRACTED))
    assert solver.circuit_signature(EXTRACTED) == solver.circuit_signature(RENAMED)


@pytest.mark.parametrize("old, new", [(" 2.5", " 2.6"), ("w=1u", "w=2u"), (" 1.2f", " 1.3f"), ("sg13_hv_pmos", "sg13_hv_nmos")])
def test_changed_element_is_another_circuit(old, new):
    assert solver.circuit_signature(EXTRACTED) != solver.circuit_signature(EXTRACTED.replace(old, new, 1))
