"""Device-current check of the sense array bench"""

from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.ngspice import FigureError
from daylight_sense_cells.primitives.sense_array import stage_rows, stage_shape

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense_array.sp"
NETLISTS = ROOT / "build" / "spice"

VDD = 3.3
CELLS = ["dsc_sense_n4_w1u0_l2u0", "dsc_sense_n13_w1u0_l4u0"]

# 4-stage array as the bench instantiates it: instance, stage count, stage 0 W and L in um
INSTANCE = "xn4"
STAGES = 4
WIDTH, LENGTH = 1.0, 2.0

# Point B: stage 1 at 15 nA per square, W/L of stage 1 twice that of stage 0
DENSITY = 15e-9
STAGE1_CURRENT = DENSITY * 2 * WIDTH / LENGTH

# Bench figure against the device currents, in percentage points
AGREEMENT_PCT = 0.5
# Stage 1 at point B against its target, relative
POINT_B_TOLERANCE = 0.03


def figure_names():
    """The bench's figures in the order it prints them."""
    names = []
    for cell in ("n4", "n13"):
        names += [f"vg_b_{cell}_v", f"well_drop_a_{cell}_mv", f"well_drop_b_{cell}_mv",
                  f"worst_a_{cell}_pct", f"worst_b_{cell}_pct", f"worst_stage_{cell}", "ratio_error_pct"]
    return names


def probe_names():
    return [f"probe_a_stage{stage}_a" for stage in range(STAGES)] + ["probe_b_stage1_a"]


def pair_errors(currents):
    """I(k+1) / I(k) / 2 - 1 in percent for every pair of adjacent stages."""
    return [(currents[stage + 1] / currents[stage] / 2 - 1) * 100 for stage in range(len(currents) - 1)]


def worst_error(errors):
    """Index and value of the error of largest magnitude, keeping its sign; the first such on a tie."""
    index = max(range(len(errors)), key=lambda stage: abs(errors[stage]))
    return index, errors[index]


def agrees(figure, reference):
    return abs(figure - reference) < AGREEMENT_PCT


def stage_devices(stage):
    """Instance names of the devices that carry the current of one stage of the 4-stage array.

    A series stack carries its current through each unit, so the first unit
    stands for it. Parallel rows add up.
    """
    series, _ = stage_shape(stage, WIDTH, LENGTH)
    if series > 1:
        return [f"xs{stage}_1"]
    return [f"xs{stage}_{row + 1}" for row in range(len(stage_rows(stage, WIDTH, LENGTH)))]


def stage_current_expression(stage):
    return " + ".join(f"abs(@n.{INSTANCE}.{device}.nsg13_hv_pmos[ids])" for device in stage_devices(stage))


def select_lines(stage, level):
    """alter lines that select (level 'on') or deselect one stage of the 4-stage array."""
    high, low = ("$&supply", "0") if level == "on" else ("0", "$&supply")
    return [f"alter vsel_n4_{stage} dc = {high}", f"alter vseln_n4_{stage} dc = {low}"]


def probe_block():
    """A second control section that reads the stage devices after the bench has run."""
    lines = [".control", "set numdgt=10", "alter vg_n4 dc = $&vg_a"]

    # Read each stage at point A with only that stage selected
    for stage in range(STAGES):
        if stage > 0:
            lines += select_lines(stage, "on")
        lines += ["op", f"let probe_a_stage{stage}_a = {stage_current_expression(stage)}",
                  f"print probe_a_stage{stage}_a"]
        if stage > 0:
            lines += select_lines(stage, "off")

    # Read stage 1 at point B
    lines += ["alter vg_n4 dc = $&vg_b_n4"] + select_lines(1, "on")
    lines += ["op", f"let probe_b_stage1_a = {stage_current_expression(1)}", "print probe_b_stage1_a"]
    return lines + [".endc"]


def bench_body():
    """The bench without its title line and its .end."""
    if "{vdd}" not in BENCH.read_text():
        raise ValueError(f"{BENCH} is not fed from {{vdd}}")
    return ngspice.deck_body(BENCH)


def write_deck(folder, name, extra=(), probes=True):
    """The bench after the kit's models and the built netlists, at tt and 27 C, with the probes."""
    # Feed the bench as signoff does, with vdd as a parameter, since its
    # expressions use vdd beside {vdd}
    header = [f"* Sense array bench with device probes at tt and 27 C ({name})", ".lib cornerMOShv.lib mos_tt",
              ".lib cornerRES.lib res_typ", ".temp 27", f".param vdd = {VDD}"]
    netlists = [NETLISTS / f"{cell}.spice" for cell in CELLS]
    body = list(extra) + bench_body() + (probe_block() if probes else [])
    return ngspice.write_deck(folder, name, header, netlists, body)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Run the bench with the probes once and return its log text."""
    deck = write_deck(tmp_path_factory.mktemp("sense_array_bench"), "sense_array_bench")
    result = ngspice.run_deck(deck)
    assert not result.failure, result.failure
    return result.log


@pytest.fixture(scope="module")
def figures(simulated):
    found = ngspice.figure_lists(simulated, figure_names())
    print("figures: " + ", ".join(f"{name}={values}" for name, values in found.items()))
    return found


@pytest.fixture(scope="module")
def probes(simulated):
    return {name: values[0] for name, values in ngspice.figure_lists(simulated, probe_names()).items()}


def test_stage_devices_follow_the_unit_counts():
    assert stage_devices(0) == ["xs0_1"]
    assert stage_devices(3) == ["xs3_1"]
    assert stage_current_expression(2) == "abs(@n.xn4.xs2_1.nsg13_hv_pmos[ids])"


def test_pair_errors_by_hand():
    assert pair_errors([1e-9, 2e-9, 4.4e-9, 8.8e-9]) == [pytest.approx(0.0), pytest.approx(10.0), pytest.approx(0.0)]


@pytest.mark.parametrize("errors, expected", [
    # Unequal magnitudes in both orders, and the sign kept
    ([-3.0, 2.0], (0, -3.0)), ([2.0, -3.0], (1, -3.0)),
    ([3.0, -2.0], (0, 3.0)), ([-2.0, 3.0], (1, 3.0)),
])
def test_worst_error_keeps_its_sign(errors, expected):
    assert worst_error(errors) == expected


def test_bench_worst_error_matches_device_currents(figures, probes):
    currents = [probes[f"probe_a_stage{stage}_a"] for stage in range(STAGES)]
    errors = pair_errors(currents)
    stage, expected = worst_error(errors)
    figure = figures["worst_a_n4_pct"][0]
    print(f"stage currents at point A: {', '.join(f'{current:.6e}' for current in currents)} A")
    print(f"pair errors from the devices: {', '.join(f'{error:+.4f}' for error in errors)} %")
    print(f"worst at point A: bench {figure:+.4f} % at stage {figures['worst_stage_n4'][0]:.0f}, "
          f"devices {expected:+.4f} % at stage {stage}")
    assert agrees(figure, expected)
    assert figures["worst_stage_n4"][0] == stage


def test_ratio_error_is_the_worst_of_both_points(figures):
    for index, cell in enumerate(("n4", "n13")):
        points = [figures[f"worst_a_{cell}_pct"][0], figures[f"worst_b_{cell}_pct"][0]]
        figure = figures["ratio_error_pct"][index]
        print(f"{cell}: points A and B {points}, ratio_error_pct {figure}")
        assert figure == worst_error(points)[1]


def test_point_b_carries_the_target_current(probes, figures):
    current = probes["probe_b_stage1_a"]
    print(f"stage 1 at point B (VG {figures['vg_b_n4_v'][0]:.5f} V): {current:.6e} A, target {STAGE1_CURRENT:.6e} A")
    assert abs(current / STAGE1_CURRENT - 1) < POINT_B_TOLERANCE


@pytest.mark.parametrize("figure, reference, caught", [
    # Stage 2 counted twice, and stages 1 and 2 swapped, on ideal weights
    (worst_error(pair_errors([1.0, 2.0, 8.0, 8.0]))[1], 0.0, True),
    (worst_error(pair_errors([1.0, 4.0, 2.0, 8.0]))[1], 0.0, True),
    # Just past and just inside the agreement, in both orders
    (0.51, 0.0, True), (0.0, 0.51, True), (-0.51, 0.0, True), (0.0, -0.51, True),
    (0.49, 0.0, False), (0.0, 0.49, False),
])
def test_agreement_catches_wrong_figures(figure, reference, caught):
    assert agrees(figure, reference) != caught


def test_failed_operating_point_prints_no_figure(tmp_path):
    # Add a node that only a capacitor holds, for which no DC solution exists
    floating = ["Ifloat vin_n4 floating 1n", "Cfloat floating 0 1p"]
    deck = write_deck(tmp_path, "sense_array_floating", floating, probes=False)
    result = ngspice.run_deck(deck)
    print(f"exit code {result.returncode}, ngspice errors: {result.errors[:3]}")
    assert result.returncode != 0 and result.errors
    with pytest.raises(FigureError):
        ngspice.figure_lists(result.log, figure_names())


GOOD = """vg_b_n4_v = 2.710350e+00
well_drop_a_n4_mv = 3.928441e+01
well_drop_b_n4_mv = 3.465401e+01
worst_a_n4_pct = -2.41785e-01
worst_b_n4_pct = -3.35087e+00
worst_stage_n4 = 0.000000e+00
ratio_error_pct = -3.35087e+00
vg_b_n13_v = 2.714650e+00
well_drop_a_n13_mv = 4.460660e+01
well_drop_b_n13_mv = 4.005270e+01
worst_a_n13_pct = -1.01696e-01
worst_b_n13_pct = -2.75397e+00
worst_stage_n13 = 0.000000e+00
ratio_error_pct = -2.75397e+00
"""


def test_parser_reads_every_figure():
    found = ngspice.figure_lists(GOOD, figure_names())
    assert found["ratio_error_pct"] == [pytest.approx(-3.35087), pytest.approx(-2.75397)]
    assert found["vg_b_n13_v"] == [pytest.approx(2.71465)]


@pytest.mark.parametrize("bad", ["ratio_error_pct = nan", "ratio_error_pct = -2.75397e+00 %",
                                 "ratio_error_pct = -2.7.5", "ratio_error_pct =", "ratio_error_pct = -inf",
                                 "ratio_error_pct = -2.75397e+00,0.0e+00"])
def test_garbled_figure_line_fails(bad):
    text = GOOD.replace("ratio_error_pct = -2.75397e+00", bad)
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figure_lists(text, figure_names())


@pytest.mark.parametrize("dropped", ["vg_b_n4_v = 2.710350e+00\n", "ratio_error_pct = -2.75397e+00\n"])
def test_missing_figure_line_fails(dropped):
    text = GOOD.replace(dropped, "")
    with pytest.raises(FigureError, match="printed"):
        ngspice.figure_lists(text, figure_names())


def test_empty_output_fails():
    with pytest.raises(FigureError):
        ngspice.figure_lists("Error: operating point failed or left a well above VIN in the search for point B\n",
                     figure_names())
