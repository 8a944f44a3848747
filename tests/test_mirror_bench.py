"""Device-current check of the mirror bench"""

from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.ngspice import FigureError
from daylight_sense_cells.primitives import mirror

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
NETLISTS = ROOT / "build" / "spice"

UNIT_CURRENT = 1e-9

# Output sweep of the bench: drop from the mirror's rail, 0.5 V to VDD/2
SUPPLIES = (2.0, 3.3)
FIRST_DROP = 0.5
DROP_STEP = 0.05


def drops(supply):
    count = round((supply / 2 - FIRST_DROP) / DROP_STEP) + 1
    return [round(FIRST_DROP + index * DROP_STEP, 3) for index in range(count)]


POINTS = [(supply, drop) for supply in SUPPLIES for drop in drops(supply)]

# Cell and bench instance of each mirror, in the order the bench prints them
MIRRORS = [
    ("dsc_nmirror_w1u0_l10u0_r2_o2_d1", "xn2_2"),
    ("dsc_nmirror_w1u0_l10u0_r1_o4_d1", "xn1_4"),
    ("dsc_pmirror_w1u0_l2u0_r2_o2_d1", "xp2_2"),
    ("dsc_pmirror_w1u0_l2u0_r1_o4_d1", "xp1_4"),
]
CELLS = [cell for cell, _ in MIRRORS]

# Bench figure against the device currents, in percentage points
AGREEMENT_PCT = 0.01
# Reference current against the fixture, relative
INPUT_TOLERANCE = 0.001
# Least margin of the drain-source voltage above vdss at the lowest drop
SATURATION_MARGIN = 0.1
# Stand-in figures against their error law, in percentage points
LAW_AGREEMENT_PCT = 1e-3


def units(cell):
    """Type letter, reference units and output units of a mirror cell."""
    parameters = mirror.parse(cell)
    if parameters is None:
        raise ValueError(f"not a mirror cell name: {cell!r}")
    return parameters["kind"][0], parameters["units_ref"], parameters["units_out"]


def tag(instance):
    return instance[1:]


def figure_names():
    """The bench's figures in the order it prints them."""
    names = []
    for _, instance in MIRRORS:
        names += [f"vgs_{tag(instance)}_v", "worst_2v0_pct", "worst_3v3_pct", "ratio_error_pct"]
    return names


def current_names(instance):
    name = tag(instance)
    return [f"probe_in_{name}_a", f"probe_out_{name}_a"]


def saturation_names(instance):
    name = tag(instance)
    return [f"probe_{quantity}_{group}_{name}_v" for group in ("ref", "out") for quantity in ("vds", "vdss")]


def ratio_error_pct(current_out, current_in, ratio):
    """(I_out / (I_in * ratio) - 1) in percent."""
    return (current_out / (current_in * ratio) - 1) * 100


def worst(errors):
    """The error of largest magnitude with its sign; the larger one on a tie of opposite signs."""
    return max(errors, key=lambda error: (abs(error), error))


def agrees(figure, reference):
    return abs(figure - reference) < AGREEMENT_PCT


def probe_block():
    """A second control section that steps the bench's points as operating points and reads the device currents."""
    lines = [".control", "set numdgt=10", "optran 1 1 1 0 10u 0"]
    for number, (supply, drop) in enumerate(POINTS):
        lines += [f"alter vsupply dc = {supply}", f"alter vdrop dc = {drop}", "op"]
        for cell, instance in MIRRORS:
            kind, ref, out = units(cell)
            device = f"nsg13_hv_{kind}mos"
            name = tag(instance)

            # Sum the drain currents of each device's units
            for group, prefix, count in (("in", "xr", ref), ("out", "xo", out)):
                terms = " + ".join(f"@n.{instance}.{prefix}{index}.{device}[ide]" for index in range(1, count + 1))
                lines.append(f"let probe_{group}_{name}_a = {terms}")
            printed = current_names(instance)

            # Read the drain-source and saturation voltages of one unit each at the lowest drop
            if number == 0:
                for group, unit in (("ref", "xr1"), ("out", "xo1")):
                    for quantity in ("vds", "vdss"):
                        lines.append(f"let probe_{quantity}_{group}_{name}_v = @n.{instance}.{unit}.{device}[{quantity}]")
                printed += saturation_names(instance)
            lines.append("print " + " ".join(printed))
    return lines + [".endc"]


def bench_body():
    """The bench without its title line and its .end, its supply source at {vdd} of the tt corner."""
    if "{vdd}" not in BENCH.read_text():
        raise ValueError(f"{BENCH} is not fed from {{vdd}}")
    return [line.replace("{vdd}", "3.3") for line in ngspice.deck_body(BENCH)]


def write_deck(folder, name, extra=(), netlists=None, probes=True):
    """The bench after the kit's models and the netlists, at tt and 27 C, with the probes unless told."""
    header = [f"* Mirror bench with device probes at tt and 27 C ({name})", ".lib cornerMOShv.lib mos_tt", ".temp 27"]
    if netlists is None:
        netlists = [NETLISTS / f"{cell}.spice" for cell in CELLS]
    body = list(extra) + bench_body() + (probe_block() if probes else [])
    return ngspice.write_deck(folder, name, header, netlists, body)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Run the bench with the probes once and return its log text."""
    deck = write_deck(tmp_path_factory.mktemp("mirror_bench"), "mirror_bench")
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
    """{name: [value at each point]} of the currents, and the saturation probes at the first point."""
    names = []
    for _, instance in MIRRORS:
        names += current_names(instance) * len(POINTS) + saturation_names(instance)
    return ngspice.figure_lists(simulated, names)


def device_errors(probes, index):
    """(supply, drop, error) at every point for mirror index, from the device currents."""
    cell, instance = MIRRORS[index]
    _, ref, out = units(cell)
    currents_in, currents_out = (probes[name] for name in current_names(instance))
    return [(supply, drop, ratio_error_pct(current_out, current_in, out / ref))
            for (supply, drop), current_in, current_out in zip(POINTS, currents_in, currents_out)]


def test_cell_names_give_unit_counts():
    assert units("dsc_nmirror_w1u0_l10u0_r1_o4_d1") == ("n", 1, 4)
    assert units("dsc_pmirror_w1u0_l2u0_r2_o2_d1") == ("p", 2, 2)


@pytest.mark.parametrize("cell", ["dsc_nmirror_w1u0_l2u0_r1_d1", "dsc_npair_w1u0_l1u0_a1_b2_d1", ""])
def test_garbled_cell_name_fails(cell):
    with pytest.raises(ValueError, match="not a mirror"):
        units(cell)


def test_sweep_points():
    print(f"drops at 2.0 V: {drops(2.0)}")
    print(f"drops at 3.3 V: {drops(3.3)}")
    assert drops(2.0)[-1] == pytest.approx(1.0) and len(drops(2.0)) == 11
    assert drops(3.3)[-1] == pytest.approx(1.65) and len(drops(3.3)) == 24


def test_ratio_error_by_hand():
    assert ratio_error_pct(4.08e-9, 1e-9, 4) == pytest.approx(2.0)
    assert ratio_error_pct(1.96e-9, 2e-9, 1) == pytest.approx(-2.0)


@pytest.mark.parametrize("errors, expected", [
    # Unequal magnitudes in both orders, and the sign kept
    ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0),
    # A tie of opposite signs takes the positive one, as the deck does
    ([-2.0, 2.0], 2.0), ([2.0, -2.0], 2.0),
])
def test_worst_keeps_its_sign(errors, expected):
    assert worst(errors) == expected


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_bench_figure_matches_device_currents(figures, probes, index, cell):
    errors = device_errors(probes, index)
    supply, drop, _ = max(errors, key=lambda point: (abs(point[2]), point[2]))
    expected = worst([error for _, _, error in errors])
    figure = figures["ratio_error_pct"][index]
    print(f"{cell}: bench {figure:.6f} %, device currents {expected:.6f} % at VDD {supply} V, drop {drop} V")
    assert agrees(figure, expected)


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_supply_figures_match_device_currents(figures, probes, index, cell):
    errors = device_errors(probes, index)
    for supply, name in ((2.0, "worst_2v0_pct"), (3.3, "worst_3v3_pct")):
        expected = worst([error for point_supply, _, error in errors if point_supply == supply])
        figure = figures[name][index]
        print(f"{cell} at {supply} V: bench {figure:.6f} %, device currents {expected:.6f} %")
        assert agrees(figure, expected)


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_reference_carries_the_fixture_current(probes, index, cell):
    _, ref, _ = units(cell)
    currents = [abs(current) for current in probes[current_names(MIRRORS[index][1])[0]]]
    print(f"{cell}: reference {min(currents):.6e} A to {max(currents):.6e} A, fixture {ref * UNIT_CURRENT:.6e} A")
    assert all(abs(current / (ref * UNIT_CURRENT) - 1) < INPUT_TOLERANCE for current in currents)


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_both_devices_saturate_at_the_lowest_drop(probes, index, cell):
    instance = MIRRORS[index][1]
    for group in ("ref", "out"):
        vds, vdss = (probes[name][0] for name in saturation_names(instance) if f"_{group}_" in name)
        print(f"{cell} {group}: vds {vds:.4f} V, vdss {vdss:.4f} V")
        assert abs(vds) - abs(vdss) > SATURATION_MARGIN
    output_vds = probes[saturation_names(instance)[2]][0]
    assert abs(output_vds) == pytest.approx(FIRST_DROP, abs=1e-6)


@pytest.mark.parametrize("figure, reference, caught", [
    # Output current doubled, and input and output swapped, on a 1:4 mirror
    (ratio_error_pct(8e-9, 1e-9, 4), ratio_error_pct(4e-9, 1e-9, 4), True),
    (ratio_error_pct(1e-9, 4e-9, 4), ratio_error_pct(4e-9, 1e-9, 4), True),
    # Just past and just inside the agreement, in both orders
    (0.0101, 0.0, True), (0.0, 0.0101, True), (-0.0101, 0.0, True), (0.0, -0.0101, True),
    (0.0099, 0.0, False), (0.0, 0.0099, False),
])
def test_agreement_catches_wrong_figures(figure, reference, caught):
    assert agrees(figure, reference) != caught


# Stand-in mirrors
# Each stand-in has the bench's cell name and an output current of
# k I_in (1 + (a + b drop + c VDD) / 100), k = o / r, so its ratio error in
# percent is a + b drop + c VDD. A resistor stands in for the diode, a
# current-controlled source for the output, and two voltage-controlled
# sources add the drop and supply terms; the global node vdd carries VDD.

def stand_in(cell, a, b, c):
    kind, ref, out = units(cell)
    ratio, current = out / ref, ref * UNIT_CURRENT
    supply_term = "Gsupply OUT S vdd 0" if kind == "n" else "Gsupply S OUT vdd 0"
    return [f".subckt {cell} IN OUT S B",
            "Vsense IN diode 0",
            "Rdiode diode S 1k",
            f"Fout OUT S Vsense {ratio * (1 + a / 100):.12g}",
            f"Gdrop OUT S OUT S {b * ratio * current / 100:.12g}",
            f"{supply_term} {c * ratio * current / 100:.12g}",
            f".ends {cell}"]


def law_worst(a, b, c, supplies=SUPPLIES):
    return worst([a + b * drop + c * supply for supply in supplies for drop in drops(supply)])


def run_stand_ins(folder, a, b, c):
    netlist = Path(folder) / "stand_ins.spice"
    lines = [".global vdd"]
    for cell in CELLS:
        lines += stand_in(cell, a, b, c)
    netlist.write_text("\n".join(lines) + "\n")
    deck = write_deck(folder, "mirror_stand_ins", netlists=[netlist], probes=False)
    result = ngspice.run_deck(deck)
    assert not result.failure, result.failure
    return ngspice.figure_lists(result.log, figure_names())


# Error laws: -5 % at the lowest drop and +3 % at 1.65 V; -3 % and +5 %;
# the supply term alone, larger at 2.0 V, negative and then positive
SLOPE = 8.0 / (1.65 - 0.5)
LAWS = [(-5.0 - 0.5 * SLOPE, SLOPE, 0.0), (-3.0 - 0.5 * SLOPE, SLOPE, 0.0), (-10.0, 0.0, 2.0), (10.0, 0.0, -2.0)]


@pytest.mark.parametrize("a, b, c", LAWS)
def test_deck_picks_the_worst_error(tmp_path, a, b, c):
    found = run_stand_ins(tmp_path, a, b, c)
    expected = {"worst_2v0_pct": law_worst(a, b, c, (2.0,)), "worst_3v3_pct": law_worst(a, b, c, (3.3,)),
                "ratio_error_pct": law_worst(a, b, c)}
    print(f"law {a:.4f} + {b:.4f} drop + {c:.4f} VDD: expected {expected}, printed "
          f"{ {name: found[name] for name in expected} }")
    for name, value in expected.items():
        assert found[name] == pytest.approx([value] * len(CELLS), abs=LAW_AGREEMENT_PCT)


def test_laws_cover_both_orders():
    # Worst at the lowest drop and at the highest, and from either supply, with either sign
    assert law_worst(*LAWS[0]) == pytest.approx(-5.0)
    assert law_worst(*LAWS[1]) == pytest.approx(5.0)
    assert law_worst(*LAWS[1], supplies=(2.0,)) == pytest.approx(-3.0)
    assert law_worst(*LAWS[2]) == pytest.approx(-6.0)
    assert law_worst(*LAWS[2], supplies=(3.3,)) == pytest.approx(-3.4)
    assert law_worst(*LAWS[3]) == pytest.approx(6.0)


def test_failed_sweep_prints_no_figure(tmp_path):
    # Add a node that only a capacitor holds, for which no DC solution exists
    floating = ["Ifloat vdd floating 1n", "Cfloat floating 0 1p"]
    deck = write_deck(tmp_path, "mirror_floating", floating, probes=False)
    result = ngspice.run_deck(deck)
    print(f"exit code {result.returncode}, ngspice errors: {result.errors[:3]}")
    assert result.failure
    with pytest.raises(FigureError):
        ngspice.figure_lists(result.log, figure_names())


GOOD = """vgs_n2_2_v = 4.038143e-01
worst_2v0_pct = 5.158729e-01
worst_3v3_pct = 1.045931e+00
ratio_error_pct = 1.045931e+00
vgs_n1_4_v = 4.038144e-01
worst_2v0_pct = 5.158737e-01
worst_3v3_pct = 1.045932e+00
ratio_error_pct = 1.045932e+00
vgs_p2_2_v = 4.748308e-01
worst_2v0_pct = 5.208400e-01
worst_3v3_pct = 9.971889e-01
ratio_error_pct = 9.971889e-01
vgs_p1_4_v = 4.748354e-01
worst_2v0_pct = 5.208369e-01
worst_3v3_pct = 9.971873e-01
ratio_error_pct = 9.971873e-01
"""


def test_parser_reads_every_figure():
    found = ngspice.figure_lists(GOOD, figure_names())
    assert found["ratio_error_pct"] == [pytest.approx(1.045931), pytest.approx(1.045932),
                                        pytest.approx(0.9971889), pytest.approx(0.9971873)]
    assert found["vgs_p1_4_v"] == [pytest.approx(0.4748354)]


@pytest.mark.parametrize("bad", ["ratio_error_pct = nan", "ratio_error_pct = 9.971873e-01 %",
                                 "ratio_error_pct = 9.97.1", "ratio_error_pct =", "ratio_error_pct = -inf",
                                 "ratio_error_pct = 9.971873e-01,0.0e+00"])
def test_garbled_figure_line_fails(bad):
    text = GOOD.replace("ratio_error_pct = 9.971873e-01", bad)
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figure_lists(text, figure_names())


@pytest.mark.parametrize("dropped", ["vgs_n2_2_v = 4.038143e-01\n", "ratio_error_pct = 9.971873e-01\n",
                                     "worst_2v0_pct = 5.208369e-01\n"])
def test_missing_figure_line_fails(dropped):
    text = GOOD.replace(dropped, "")
    with pytest.raises(FigureError, match="printed"):
        ngspice.figure_lists(text, figure_names())


def test_empty_output_fails():
    with pytest.raises(FigureError):
        ngspice.figure_lists("Error: no such vector in_n2_2\n", figure_names())
