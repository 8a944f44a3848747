"""Device-current check of the mirror bench

benches/mirror.sp works out each mirror's ratio error from the currents in
its 0 V sources. These tests run the bench with ngspice on the generated
netlists at tt and 27 C, read the drain current of every reference and
output device from the models, and work out the ratio error a second time
from those. The unit counts come from the cell names. The circuit is the
bench itself, read in after the kit's models, so it is written only once.
"""

import re
from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.ngspice import FigureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
NETLISTS = ROOT / "build" / "spice"

VDD = 3.3
UNIT_CURRENT = 1e-9

# Cell and bench instance of each mirror, in the order the bench prints them
MIRRORS = [
    ("dsc_nmirror_w1u0_l2u0_r2_o2_d1", "xn2_2"),
    ("dsc_nmirror_w1u0_l2u0_r1_o4_d1", "xn1_4"),
    ("dsc_pmirror_w1u0_l2u0_r2_o2_d1", "xp2_2"),
    ("dsc_pmirror_w1u0_l2u0_r1_o4_d1", "xp1_4"),
]
CELLS = [cell for cell, _ in MIRRORS]

CELL_NAME = re.compile(r"^dsc_(?P<kind>[np])mirror_w\d+u\d+_l\d+u\d+_r(?P<ref>\d+)_o(?P<out>\d+)_d\d+$")

# Bench figure against the device currents, in percentage points
AGREEMENT_PCT = 0.01
# Reference current against the fixture, relative
INPUT_TOLERANCE = 0.001
# Drain-source voltage of reference and output, and its least margin above vdss
VDS_AGREEMENT = 0.001
SATURATION_MARGIN = 0.1


def units(cell):
    """Type letter, reference units and output units of a mirror cell."""
    found = CELL_NAME.match(cell)
    if not found:
        raise ValueError(f"not a mirror cell name: {cell!r}")
    return found["kind"], int(found["ref"]), int(found["out"])


def tag(instance):
    return instance[1:]


def figure_names():
    """The bench's figures in the order it prints them."""
    names = []
    for _, instance in MIRRORS:
        names += [f"vds_{tag(instance)}_v", "ratio_error_pct"]
    return names


def probe_names(instance):
    name = tag(instance)
    return [f"probe_in_{name}_a", f"probe_out_{name}_a", f"probe_vds_ref_{name}_v", f"probe_vdss_ref_{name}_v",
            f"probe_vds_out_{name}_v", f"probe_vdss_out_{name}_v"]


def ratio_error_pct(current_out, current_in, ratio):
    """(I_out / (I_in * ratio) - 1) in percent."""
    return (current_out / (current_in * ratio) - 1) * 100


def agrees(figure, reference):
    return abs(figure - reference) < AGREEMENT_PCT


def probe_block():
    """A second control section that reads the device currents after the bench's op."""
    lines = [".control", "set numdgt=10"]
    for cell, instance in MIRRORS:
        kind, ref, out = units(cell)
        device = f"nsg13_hv_{kind}mos"
        name = tag(instance)

        # Sum the drain currents of each device's units
        for group, prefix, count in (("in", "xr", ref), ("out", "xo", out)):
            terms = " + ".join(f"@n.{instance}.{prefix}{index}.{device}[ide]" for index in range(1, count + 1))
            lines.append(f"let probe_{group}_{name}_a = {terms}")

        # Read the drain-source and saturation voltages of one unit each
        for group, unit in (("ref", "xr1"), ("out", "xo1")):
            for quantity in ("vds", "vdss"):
                lines.append(f"let probe_{quantity}_{group}_{name}_v = @n.{instance}.{unit}.{device}[{quantity}]")
        lines.append("print " + " ".join(probe_names(instance)))
    return lines + [".endc"]


def bench_body():
    """The bench without its title line and its .end, fed from VDD."""
    if "{vdd}" not in BENCH.read_text():
        raise ValueError(f"{BENCH} is not fed from {{vdd}}")
    return [line.replace("{vdd}", f"{VDD}") for line in ngspice.deck_body(BENCH)]


def write_deck(folder, name, extra=()):
    """The bench after the kit's models and the built netlists, at tt and 27 C, with the probes."""
    header = [f"* Mirror bench with device probes at tt and 27 C ({name})", ".lib cornerMOShv.lib mos_tt", ".temp 27"]
    netlists = [NETLISTS / f"{cell}.spice" for cell in CELLS]
    return ngspice.write_deck(folder, name, header, netlists, list(extra) + bench_body() + probe_block())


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
    names = [name for _, instance in MIRRORS for name in probe_names(instance)]
    return {name: values[0] for name, values in ngspice.figure_lists(simulated, names).items()}


def test_cell_names_give_unit_counts():
    assert units("dsc_nmirror_w1u0_l2u0_r1_o4_d1") == ("n", 1, 4)
    assert units("dsc_pmirror_w1u0_l2u0_r2_o2_d1") == ("p", 2, 2)


@pytest.mark.parametrize("cell", ["dsc_nmirror_w1u0_l2u0_r1_d1", "dsc_npair_w1u0_l1u0_a1_b2_d1", ""])
def test_garbled_cell_name_fails(cell):
    with pytest.raises(ValueError, match="not a mirror"):
        units(cell)


def test_ratio_error_by_hand():
    assert ratio_error_pct(4.08e-9, 1e-9, 4) == pytest.approx(2.0)
    assert ratio_error_pct(1.96e-9, 2e-9, 1) == pytest.approx(-2.0)


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_bench_figure_matches_device_currents(figures, probes, index, cell):
    _, ref, out = units(cell)
    name = tag(MIRRORS[index][1])
    expected = ratio_error_pct(probes[f"probe_out_{name}_a"], probes[f"probe_in_{name}_a"], out / ref)
    figure = figures["ratio_error_pct"][index]
    print(f"{cell}: bench {figure:.6f} %, device currents {expected:.6f} %")
    assert agrees(figure, expected)


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_reference_carries_the_fixture_current(probes, index, cell):
    _, ref, _ = units(cell)
    current = abs(probes[f"probe_in_{tag(MIRRORS[index][1])}_a"])
    print(f"{cell}: reference {current:.6e} A, fixture {ref * UNIT_CURRENT:.6e} A")
    assert abs(current / (ref * UNIT_CURRENT) - 1) < INPUT_TOLERANCE


@pytest.mark.parametrize("index, cell", list(enumerate(CELLS)))
def test_drains_share_one_vds_in_saturation(figures, probes, index, cell):
    name = tag(MIRRORS[index][1])
    printed = figures[f"vds_{name}_v"][0]
    for group in ("ref", "out"):
        vds, vdss = probes[f"probe_vds_{group}_{name}_v"], probes[f"probe_vdss_{group}_{name}_v"]
        print(f"{cell} {group}: vds {vds:.4f} V, vdss {vdss:.4f} V, bench {printed:.4f} V")
        assert abs(vds - printed) < VDS_AGREEMENT
        assert vds - vdss > SATURATION_MARGIN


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


def test_failed_operating_point_prints_no_figure(tmp_path):
    # Add a node that only a capacitor holds, for which no DC solution exists
    floating = ["Ifloat vdd floating 1n", "Cfloat floating 0 1p"]
    deck = write_deck(tmp_path, "mirror_floating", floating)
    result = ngspice.run_deck(deck)
    print(f"ngspice errors: {result.errors[:3]}")
    assert result.errors
    with pytest.raises(FigureError):
        ngspice.figure_lists(result.log, figure_names())


GOOD = """vds_n2_2_v = 4.038143e-01
ratio_error_pct = 1.690592e-07
vds_n1_4_v = 4.038144e-01
ratio_error_pct = -1.05920e-06
vds_p2_2_v = 4.748308e-01
ratio_error_pct = -2.49374e-06
vds_p1_4_v = 4.748354e-01
ratio_error_pct = -2.32763e-06
"""


def test_parser_reads_every_figure():
    found = ngspice.figure_lists(GOOD, figure_names())
    assert found["ratio_error_pct"] == [pytest.approx(1.690592e-07), pytest.approx(-1.05920e-06),
                                        pytest.approx(-2.49374e-06), pytest.approx(-2.32763e-06)]
    assert found["vds_p1_4_v"] == [pytest.approx(0.4748354)]


@pytest.mark.parametrize("bad", ["ratio_error_pct = nan", "ratio_error_pct = -1.05920e-06 %",
                                 "ratio_error_pct = -1.0.5", "ratio_error_pct =", "ratio_error_pct = -inf",
                                 "ratio_error_pct = -1.05920e-06,0.0e+00"])
def test_garbled_figure_line_fails(bad):
    text = GOOD.replace("ratio_error_pct = -1.05920e-06", bad)
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figure_lists(text, figure_names())


@pytest.mark.parametrize("dropped", ["vds_n2_2_v = 4.038143e-01\n", "ratio_error_pct = -2.32763e-06\n"])
def test_missing_figure_line_fails(dropped):
    text = GOOD.replace(dropped, "")
    with pytest.raises(FigureError, match="printed"):
        ngspice.figure_lists(text, figure_names())


def test_empty_output_fails():
    with pytest.raises(FigureError):
        ngspice.figure_lists("Error: no such vector in_n2_2\n", figure_names())
