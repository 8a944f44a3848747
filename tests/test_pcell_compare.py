"""Tests of the PCell comparison of the primitives"""

import random

import pytest

from daylight_sense_cells import build, primitives
from daylight_sense_cells.checks import extract, pcell_compare, spice
from daylight_sense_cells.checks.extract import ExtractError
from daylight_sense_cells.checks.pcell_compare import Finger, Part, Record

CELL = "dsc_nmos_w0u3_l0u45_f1"
MODEL = "sg13_hv_nmos"


def record(widths, l=0.45, source=0.34, drain=0.34, source_perimeter=2.68, drain_perimeter=2.68):
    """A hand-made record with one finger per width and equal diffusions."""
    return Record("M1", MODEL, [Finger(w, l, source * w, drain * w, source_perimeter, drain_perimeter, "S", "D")
                                for w in widths])


def rows_by_quantity(ours, pcell):
    return {row.quantity: row for row in pcell_compare.compare(ours, pcell)}


def config_file(tmp_path, cells, layout):
    path = tmp_path / "config.toml"
    path.write_text(f'[library]\ncells = [{", ".join(repr(cell) for cell in cells)}]\nlayout = "{layout}"\n')
    return path


# Limits of the comparison

def test_equal_records_pass():
    rows = rows_by_quantity(record([1.0] * 4), record([1.0] * 4))
    assert not pcell_compare.failed(rows.values())
    assert all(row.reason == "equal" for row in rows.values())


@pytest.mark.parametrize("width", [1.0099, 0.9901])
def test_width_just_inside_one_percent_passes(width):
    rows = rows_by_quantity(record([width]), record([1.0]))
    print(f"W {width}: {rows['W'].reason}")
    assert rows["W"].passed
    assert rows["W"].reason.startswith("within 1 %")
    assert not pcell_compare.failed(rows.values())


@pytest.mark.parametrize("width", [1.0101, 0.9899])
def test_width_just_past_one_percent_fails(width):
    rows = rows_by_quantity(record([width]), record([1.0]))
    print(f"W {width}: {rows['W'].reason}")
    assert not rows["W"].passed
    assert "finger widths" in rows["W"].reason
    assert pcell_compare.failed(rows.values())


@pytest.mark.parametrize("length, passes", [(0.45 * 1.0099, True), (0.45 * 0.9901, True),
                                            (0.45 * 1.0101, False), (0.45 * 0.9899, False)])
def test_length_limit_either_way(length, passes):
    rows = rows_by_quantity(record([1.0], l=length), record([1.0]))
    print(f"L {length:.5f}: {rows['L'].reason}")
    assert rows["L"].passed is passes
    assert pcell_compare.failed(rows.values()) is not passes


@pytest.mark.parametrize("ours, theirs", [(4, 3), (3, 4)])
def test_one_finger_off_fails_either_way(ours, theirs):
    # Same total W, so only the finger count differs
    rows = rows_by_quantity(record([12.0 / ours] * ours), record([12.0 / theirs] * theirs))
    assert rows["W"].passed
    assert not rows["fingers"].passed
    assert rows["fingers"].reason == f"{ours} fingers here, {theirs} in the PCell"


@pytest.mark.parametrize("ours, theirs", [(0.36, 0.34), (0.34, 0.36)])
def test_source_area_difference_is_listed_and_passes(ours, theirs):
    rows = rows_by_quantity(record([1.0], source=ours), record([1.0], source=theirs))
    assert rows["AS"].passed
    assert rows["AS"].difference == pytest.approx(ours - theirs)
    assert rows["AS"].reason != "equal"
    assert rows["AD"].reason == "equal"
    assert not pcell_compare.failed(rows.values())


def test_perimeter_with_same_area_names_the_outline():
    rows = rows_by_quantity(record([1.0], drain_perimeter=2.9), record([1.0]))
    assert rows["PD"].passed
    assert rows["PD"].reason == "same drain area with another outline"


# Reasons

def row_of_four(drains_outside):
    """Four fingers of 1 um on diffusions n0 to n4, ends 0.34 um, inner halves 0.19 um."""
    outer, inner = ("D", "S") if drains_outside else ("S", "D")
    fingers = []
    for index in range(4):
        left, right = f"n{index}", f"n{index + 1}"
        left_extent = 0.34 if index == 0 else 0.19
        right_extent = 0.34 if index == 3 else 0.19
        # Even fingers have the outer role on the left
        if index % 2 == 0:
            roles = {outer: (left, left_extent), inner: (right, right_extent)}
        else:
            roles = {inner: (left, left_extent), outer: (right, right_extent)}
        fingers.append(Finger(1.0, 0.4, roles["S"][1], roles["D"][1], 2 * roles["S"][1] + 2, 2 * roles["D"][1] + 2,
                              roles["S"][0], roles["D"][0]))
    return Record("M1", "sg13_hv_pmos", fingers)


def test_swapped_sources_and_drains_are_named():
    rows = rows_by_quantity(row_of_four(drains_outside=True), row_of_four(drains_outside=False))
    print(rows["AS"].reason)
    assert rows["AS"].ours == pytest.approx(0.76)
    assert rows["AS"].pcell == pytest.approx(1.06)
    assert "swapped" in rows["AS"].reason
    assert "sources at both row ends" in rows["AS"].reason
    assert "even finger count (4)" in rows["AS"].reason
    assert not pcell_compare.failed(rows.values())


def test_wider_shared_diffusion_is_named():
    pcell = Record("M1", MODEL, [Finger(1.0, 0.45, 0.34, 0.19, 2.68, 1.38, "n0", "n1"),
                                 Finger(1.0, 0.45, 0.34, 0.19, 2.68, 1.38, "n2", "n1")])
    ours = Record("M1", MODEL, [Finger(1.0, 0.45, 0.34, 0.20, 2.68, 1.40, "S", "D"),
                                Finger(1.0, 0.45, 0.34, 0.20, 2.68, 1.40, "S", "D")])
    rows = rows_by_quantity(ours, pcell)
    print(rows["AD"].reason)
    assert rows["AD"].reason == ("2 x drain diffusion 0.200 µm per finger here against 0.190 µm in the PCell, "
                                 "where it is half of a 0.380 µm inner diffusion shared by two fingers")
    assert rows["AS"].reason == "equal"


# Extraction records

EXTRACTED = """\
.subckt {cell} S D G B
X0 D G S B sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u
.ends
"""

EXT = """\
scale 1000 1 0.5
device msubckt sg13_hv_nmos 68 0 69 1 l=90 w=60 "B" "G" 180 0 "S" 60 4080,256 "D" 60 4080,256
"""

PCELL_EXTRACTED = """\
.subckt ref S D
X0 a_324_0# a_234_n36# D sub sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u
X1 a_490_0# a_400_n36# a_324_0# sub sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u
X2 D a_68_n36# S sub sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u
.ends
"""


def test_our_extraction_matches_the_netlist():
    devices = pcell_compare.netlist_devices(CELL)
    records, dummies = pcell_compare.our_records(CELL, devices, EXTRACTED.format(cell=CELL), EXT)
    assert dummies == 0
    assert records[0].value("W") == pytest.approx(0.3)
    assert records[0].value("AS") == pytest.approx(0.102)
    assert records[0].fingers[0].x == pytest.approx(0.34)


@pytest.mark.parametrize("ext", ["", EXT.replace("4080,256", "4080,258"), EXT.replace("w=60", "w=62"),
                                 EXT.replace('"G"', '"G2"')])
def test_finger_missing_from_the_ext_fails(ext):
    devices = pcell_compare.netlist_devices(CELL)
    with pytest.raises(ExtractError, match="in the .ext"):
        pcell_compare.our_records(CELL, devices, EXTRACTED.format(cell=CELL), ext)


def test_garbled_ext_fails():
    devices = pcell_compare.netlist_devices(CELL)
    with pytest.raises(ExtractError, match="cannot read the device"):
        pcell_compare.our_records(CELL, devices, EXTRACTED.format(cell=CELL), EXT.replace("4080,256", "4080,x"))


def test_pcell_roles_follow_the_row():
    pcell = pcell_compare.pcell_record("ref", MODEL, PCELL_EXTRACTED)
    assert pcell.value("fingers") == 3
    assert pcell.value("AS") == pytest.approx(0.34 + 0.19 + 0.19)
    assert pcell.value("AD") == pytest.approx(0.19 + 0.19 + 0.34)
    assert pcell_compare.row_ends(pcell) == {"source": 1, "drain": 1}


def test_pcell_without_labels_fails():
    with pytest.raises(ExtractError, match="labels"):
        pcell_compare.pcell_record("ref", MODEL, PCELL_EXTRACTED.replace(" S ", " a_0_0# ").replace(" D ", " a_148_0# "))


@pytest.mark.parametrize("text", [
    ".subckt {cell} S D G B\n.ends\n",
    ".subckt {cell} S D G B\nC0 S B 1f\n.ends\n",
    ".subckt {cell} S D G B\nX4 B B B B sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=0.3u l=0.45u\n.ends\n",
])
def test_extraction_without_device_fails(text):
    devices = pcell_compare.netlist_devices(CELL)
    with pytest.raises(ExtractError, match="no MOS device"):
        pcell_compare.our_records(CELL, devices, text.format(cell=CELL), EXT)


def test_garbled_extraction_fails():
    devices = pcell_compare.netlist_devices(CELL)
    garbled = EXTRACTED.format(cell=CELL).replace("w=0.3u", "w=u0.3")
    with pytest.raises(ExtractError):
        pcell_compare.our_records(CELL, devices, garbled, EXT)


def test_finger_on_foreign_nets_fails():
    devices = pcell_compare.netlist_devices(CELL)
    with pytest.raises(ExtractError, match="matches no device"):
        pcell_compare.our_records(CELL, devices, EXTRACTED.format(cell=CELL).replace("X0 D G S B", "X0 D G S D"),
                                  EXT.replace('"B" "G"', '"D" "G"'))


def unit(name, drain, gate, source, ng, model="sg13_hv_pmos"):
    """A netlist device as a primitive's netlist_devices gives it."""
    return {"name": name, "d": drain, "g": gate, "s": source, "b": "B", "model": model, "w": 1.0 * ng, "l": 1.0, "ng": ng}


PAIR = "dsc_ppair_w1u0_l1u0_a1_b2_d1"
PAIR_DEVICES = [unit("A1", "DA", "G", "SA", 1), unit("B1", "DB", "G", "SB", 1), unit("B2", "DB", "G", "SB", 1)]

PAIR_EXTRACTED = """\
.subckt dsc_ppair_w1u0_l1u0_a1_b2_d1 SA SB DA DB G B
X0 DB G SB B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X1 B B B B sg13_hv_pmos ad=0.34p pd=2.68u as=11.65p ps=83.82u w=1u l=1u
X2 B B B B sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u
X3 DA G SA B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X4 DB G SB B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
.ends
"""

PAIR_EXT = """\
scale 1000 1 0.5
device msubckt sg13_hv_pmos 1580 0 1581 1 l=200 w=200 "B" "B" 400 0 "B" 0 0 "B" 400 13600,536
device msubckt sg13_hv_pmos 1202 0 1203 1 l=200 w=200 "B" "G" 400 0 "SB" 200 13600,536 "DB" 200 13600,536
device msubckt sg13_hv_pmos 824 0 825 1 l=200 w=200 "B" "G" 400 0 "SA" 200 13600,536 "DA" 200 13600,536
device msubckt sg13_hv_pmos 446 0 447 1 l=200 w=200 "B" "G" 400 0 "SB" 200 13600,536 "DB" 200 13600,536
device msubckt sg13_hv_pmos 68 0 69 1 l=200 w=200 "B" "B" 400 0 "B" 0 0 "B" 400 13600,536
"""


def test_pair_units_get_one_finger_each():
    records, dummies = pcell_compare.our_records(PAIR, PAIR_DEVICES, PAIR_EXTRACTED, PAIR_EXT)
    assert [record.name for record in records] == ["A1", "B1", "B2"]
    assert [record.value("fingers") for record in records] == [1, 1, 1]
    assert dummies == 2


def test_pair_with_a_unit_missing_fails():
    with pytest.raises(ExtractError, match="share their nets"):
        pcell_compare.our_records(PAIR, PAIR_DEVICES, PAIR_EXTRACTED.replace("X4 DB G SB B", "X4 B B B B"), PAIR_EXT)


# Extraction of a 2:2 NMOS mirror in units of two fingers, order O R R O between dummies
MIRROR = "dsc_nmirror_w1u0_l2u0_r2_o2_d1"
MIRROR_DEVICES = [unit(name, drain, "IN", "S", 2, "sg13_hv_nmos")
                  for name, drain in (("R1", "IN"), ("R2", "IN"), ("O1", "OUT"), ("O2", "OUT"))]

MIRROR_EXTRACTED = """\
.subckt dsc_nmirror_w1u0_l2u0_r2_o2_d1 IN OUT S B
X0 S IN OUT B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u
X1 S IN IN B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u
X2 OUT IN S B sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u
X3 OUT IN S B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u
X4 IN IN S B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u
X5 B B B B sg13_hv_nmos ad=0.34p pd=2.68u as=21.1124p ps=0.14734m w=1u l=2u
X6 S IN IN B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u
X7 B B B B sg13_hv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u
X8 S IN OUT B sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u
X9 IN IN S B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u
.ends
"""

MIRROR_EXT = """\
scale 1000 1 0.5
device msubckt sg13_hv_nmos 4556 0 4557 1 l=400 w=200 "B" "B" 800 0 "B" 0 0 "B" 400 13600,536
device msubckt sg13_hv_nmos 3978 0 3979 1 l=400 w=200 "B" "IN" 800 0 "OUT" 200 7600,276 "S" 200 13600,536
device msubckt sg13_hv_nmos 3502 0 3503 1 l=400 w=200 "B" "IN" 800 0 "S" 200 7600,276 "OUT" 200 7600,276
device msubckt sg13_hv_nmos 3026 0 3027 1 l=400 w=200 "B" "IN" 800 0 "IN" 200 7600,276 "S" 200 7600,276
device msubckt sg13_hv_nmos 2550 0 2551 1 l=400 w=200 "B" "IN" 800 0 "S" 200 7600,276 "IN" 200 7600,276
device msubckt sg13_hv_nmos 2074 0 2075 1 l=400 w=200 "B" "IN" 800 0 "IN" 200 7600,276 "S" 200 7600,276
device msubckt sg13_hv_nmos 1598 0 1599 1 l=400 w=200 "B" "IN" 800 0 "S" 200 7600,276 "IN" 200 7600,276
device msubckt sg13_hv_nmos 1122 0 1123 1 l=400 w=200 "B" "IN" 800 0 "OUT" 200 7600,276 "S" 200 7600,276
device msubckt sg13_hv_nmos 646 0 647 1 l=400 w=200 "B" "IN" 800 0 "S" 200 13600,536 "OUT" 200 7600,276
device msubckt sg13_hv_nmos 68 0 69 1 l=400 w=200 "B" "B" 800 0 "B" 0 0 "B" 400 13600,536
"""

# Two-finger PCell S D S: end sources n0 and n2, the drain n1 shared
MIRROR_PCELL = Record("ref", "sg13_hv_nmos", [Finger(1.0, 2.0, 0.34, 0.19, 2.68, 1.38, "n0", "n1"),
                                              Finger(1.0, 2.0, 0.34, 0.19, 2.68, 1.38, "n2", "n1")])


def test_mirror_units_take_neighbouring_fingers():
    records, dummies = pcell_compare.our_records(MIRROR, MIRROR_DEVICES, MIRROR_EXTRACTED, MIRROR_EXT)
    for record in records:
        print(record.name, [round(finger.x, 2) for finger in record.fingers], round(record.value("AS"), 3))
    assert dummies == 2
    positions = {record.name: [round(finger.x, 2) for finger in record.fingers] for record in records}
    assert positions == {"O1": [3.23, 5.61], "R1": [7.99, 10.37], "R2": [12.75, 15.13], "O2": [17.51, 19.89]}
    assert [round(record.value("AS"), 3) for record in records] == [0.38, 0.38, 0.53, 0.53]


def test_dummies_on_the_source_are_left_out():
    # The same mirror with its dummies on the units' island, drain and source on S and the gate on B
    text = MIRROR_EXTRACTED.replace("X5 B B B B", "X5 S B S B").replace("X7 B B B B", "X7 S B S B")
    ext = MIRROR_EXT.replace('"B" "B" 800 0 "B" 0 0 "B" 400 13600,536', '"B" "B" 800 0 "S" 200 7600,276 "S" 200 7600,276')
    records, dummies = pcell_compare.our_records(MIRROR, MIRROR_DEVICES, text, ext)
    print(f"dummies left out: {dummies}")
    assert dummies == 2
    assert [record.name for record in records] == ["R1", "R2", "O1", "O2"]


def test_shorted_finger_with_a_driven_gate_is_no_dummy():
    text = MIRROR_EXTRACTED.replace("X5 B B B B sg13_hv_nmos ad=0.34p pd=2.68u as=21.1124p ps=0.14734m",
                                    "X5 S IN S B sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u")
    ext = MIRROR_EXT.replace('"B" "B" 800 0 "B" 0 0 "B" 400 13600,536', '"B" "IN" 800 0 "S" 200 7600,276 "S" 200 7600,276', 1)
    with pytest.raises(ExtractError, match="matches no device"):
        pcell_compare.our_records(MIRROR, MIRROR_DEVICES, text, ext)


def test_netlist_dummies_are_left_out():
    devices = pcell_compare.netlist_devices("dsc_nmirror_w1u0_l2u0_r1_o4_d1")
    print([device["name"] for device in devices])
    assert [device["name"] for device in devices] == ["R1", "O1", "O2", "O3", "O4"]


def test_source_shared_with_the_next_unit_is_named():
    records, _ = pcell_compare.our_records(MIRROR, MIRROR_DEVICES, MIRROR_EXTRACTED, MIRROR_EXT)
    rows = rows_by_quantity(records[0], MIRROR_PCELL)
    print(rows["AS"].reason)
    assert rows["AS"].passed
    assert rows["AS"].reason == ("2 x source diffusion shared with a neighbour here, 0.190 µm per finger as half "
                                 "of a 0.380 µm inner diffusion, against a 0.340 µm end diffusion in the PCell")
    assert rows["AD"].reason == "equal"


def test_units_are_handed_out_row_by_row():
    # Two rows of four fingers, all on the same nets, at y = 0 and y = 5 um
    lines, ext = [".subckt rows S D G B"], ["scale 1000 1 0.5"]
    for index in range(8):
        row, column = divmod(index, 4)
        source = 0.34 if column == 0 else 0.19
        lines.append(f"X{index} D G S B sg13_hv_pmos ad=0.19p pd=1.38u as={source}p ps={2 * source + 2:g}u w=1u l=1u")
        area, perimeter = round(source / 0.005 ** 2), round((2 * source + 2) / 0.005)
        ext.append(f'device msubckt sg13_hv_pmos {100 * column} {1000 * row} {100 * column + 1} {1000 * row + 1} '
                   f'l=200 w=200 "B" "G" 400 0 "S" 200 {area},{perimeter} "D" 200 7600,276')
    lines.append(".ends")
    devices = [unit(f"U{index}", "D", "G", "S", 2) for index in range(1, 5)]
    records, _ = pcell_compare.our_records("rows", devices, "\n".join(lines) + "\n", "\n".join(ext) + "\n")
    for record in records:
        print(record.name, [(finger.y, finger.x) for finger in record.fingers])
    assert [[(finger.y, finger.x) for finger in record.fingers] for record in records] == [
        [(0.0, 0.0), (0.0, 0.5)], [(0.0, 1.0), (0.0, 1.5)], [(5.0, 0.0), (5.0, 0.5)], [(5.0, 1.0), (5.0, 1.5)]]
    assert [round(record.value("AS"), 3) for record in records] == [0.53, 0.38, 0.53, 0.38]


# Part of a sense array, where S0N1 and G1 have no port label
SENSE_DEVICES = [unit("S0_1", "S0N1", "VG", "VIN", 1), unit("S0_2", "VOUT", "VG", "S0N1", 1),
                 unit("TGP1", "G1", "SELN1", "VG", 1), unit("PU1", "G1", "SEL1", "WELL", 1),
                 unit("S1_1", "VOUT", "G1", "VIN", 1)]
for device in SENSE_DEVICES:
    device["b"] = "WELL"

SENSE_EXTRACTED = """\
.subckt sense WELL SELN1 VIN VOUT VG SEL1
X1 VOUT a_68_1572# VIN WELL sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X6 a_68_1572# SELN1 VG WELL sg13_hv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u
X8 VOUT VG a_268_804# WELL sg13_hv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u
X16 a_268_804# VG VIN WELL sg13_hv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u
X17 WELL SEL1 a_68_1572# WELL sg13_hv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u
.ends
"""


def test_internal_nets_take_the_netlist_names():
    devices = spice.flatten(spice.read(SENSE_EXTRACTED), "sense")
    bound = pcell_compare.bind_nets(SENSE_DEVICES, devices)
    print(bound)
    assert bound["a_268_804#"] == "S0N1"
    assert bound["a_68_1572#"] == "G1"


def test_interchangeable_internal_nets_stay_unnamed():
    # Two equal series stacks VIN-X-VOUT and VIN-Y-VOUT on one gate
    devices = [unit("M1", "X", "G", "VIN", 1), unit("M2", "VOUT", "G", "X", 1),
               unit("M3", "Y", "G", "VIN", 1), unit("M4", "VOUT", "G", "Y", 1)]
    text = (".subckt stacks VIN VOUT G B\n"
            "X0 a_1# G VIN B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u\n"
            "X1 VOUT G a_1# B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u\n"
            "X2 a_2# G VIN B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u\n"
            "X3 VOUT G a_2# B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u\n.ends\n")
    bound = pcell_compare.bind_nets(devices, spice.flatten(spice.read(text), "stacks"))
    assert "a_1#" not in bound and "a_2#" not in bound


def test_end_diffusion_against_shared_one_is_named():
    pcell = Record("M1", MODEL, [Finger(1.0, 0.45, 0.34, 0.19, 2.68, 1.38, "n0", "n1"),
                                 Finger(1.0, 0.45, 0.34, 0.19, 2.68, 1.38, "n2", "n1")])
    ours = Record("M1", MODEL, [Finger(1.0, 0.45, 0.34, 0.34, 2.68, 2.68, "S", "D"),
                                Finger(1.0, 0.45, 0.34, 0.19, 2.68, 1.38, "S", "D")])
    rows = rows_by_quantity(ours, pcell)
    print(rows["AD"].reason)
    assert rows["AD"].reason.startswith("1 x drain diffusion at an island end here, 0.340 µm, against 0.190 µm")


def netlist_of(monkeypatch, devices):
    """Make every cell name give a primitive with these netlist devices."""
    class Module:
        @staticmethod
        def netlist_devices():
            return devices

    monkeypatch.setattr(primitives, "find", lambda name: (Module, {}))


RESISTOR = {"name": "R1", "pins": ["PLUS", "MINUS", "B"], "model": "rhigh", "parameters": {"w": 1, "l": 10, "b": 0}}


def test_unknown_model_fails(monkeypatch):
    netlist_of(monkeypatch, [{"name": "Q1", "model": "npn13G2", "d": "C", "g": "B", "s": "E", "b": "S",
                              "w": 1, "l": 1, "ng": 1}])
    with pytest.raises(ExtractError, match="npn13G2"):
        pcell_compare.netlist_devices("dsc_anything")


def test_resistors_are_compared_too(monkeypatch):
    netlist_of(monkeypatch, [RESISTOR])
    assert pcell_compare.netlist_devices("dsc_anything") == [RESISTOR]
    assert pcell_compare.pcell_name(RESISTOR) == "ref_rhigh_w1u0_l10u0_b0_ps0u18"


def test_configuration_without_devices_fails(tmp_path, monkeypatch):
    netlist_of(monkeypatch, [])
    config = config_file(tmp_path, ["dsc_anything"], f"{tmp_path}/{{cell}}.gds")
    with pytest.raises(ExtractError, match="no device to compare"):
        pcell_compare.run(config, tmp_path / "work")


def test_report_lists_differences_failures_and_broken_cells():
    device = unit("M1", "D", "G", "S", 1, MODEL)
    agreeing = pcell_compare.DeviceResult("dsc_a", device, "ref", pcell_compare.compare(
        record([1.0], source=0.36), record([1.0])))
    failing = pcell_compare.DeviceResult("dsc_b", device, "ref", pcell_compare.compare(record([1.02]), record([1.0])))
    notes = [pcell_compare.CellNotes("dsc_a"), pcell_compare.CellNotes("dsc_b"),
             pcell_compare.CellNotes("dsc_c", error="missing layout build/gds/dsc_c.gds")]
    text = pcell_compare.report_text("signoff/primitives.toml", [agreeing, failing], notes)
    print(text)
    assert text.startswith(".. Generated by ``python3 -m daylight_sense_cells.checks.pcell_compare "
                           "signoff/primitives.toml``")
    assert "     - AS (µm²)\n     - 0.3600\n     - 0.3400\n     - +0.0200 (+5.88%)\n" in text
    assert "     - fails: finger widths 1.02 µm here, 1 µm in the PCell\n" in text
    assert "1 devices agree within the limits and 1 fail" in text
    assert "   * - ``dsc_c``\n     - missing layout build/gds/dsc_c.gds\n" in text


# Resistors and capacitors

RHIGH = "dsc_rhigh_w0u5_l99u73_b112"
SHORT_RHIGH = "dsc_rhigh_w0u5_l10u0_b0"
CMIM = "dsc_cmim_w5u0_l5u0_r2_c2"


def resistor(w=0.5, l=11401.65, area=0.43, perimeter=3.72):
    return Part("R1", "rhigh", w, l, area, perimeter, ("PLUS", "MINUS", "B"))


def capacitor(w=5.0, l=5.0, area=38.44, perimeter=24.8, shared=1):
    return Part("C1", "cap_cmim", w, l, area, perimeter, ("PLUS", "MINUS"), shared)


@pytest.mark.parametrize("make", [resistor, capacitor])
@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
@pytest.mark.parametrize("quantity", ["W", "L"])
def test_passive_size_limit_either_way(make, factor, passes, quantity):
    size = {"w" if quantity == "W" else "l": make().value(quantity) * factor}
    rows = rows_by_quantity(make(**size), make())
    print(f"{make.__name__} {quantity} x {factor}: {rows[quantity].reason}")
    assert rows[quantity].passed is passes
    assert pcell_compare.failed(rows.values()) is not passes
    assert rows[quantity].reason.startswith("within 1 %") is passes


def test_resistor_length_reason_names_the_centre_line():
    rows = rows_by_quantity(resistor(l=11520.0), resistor())
    print(rows["L"].reason)
    assert rows["L"].reason == "centre-line length 11520.000 µm here, 11401.650 µm in the PCell"


@pytest.mark.parametrize("ours, theirs", [(0.45, 0.43), (0.43, 0.45)])
def test_head_difference_is_listed_and_passes(ours, theirs):
    rows = rows_by_quantity(resistor(area=ours), resistor(area=theirs))
    print(rows["head area"].reason)
    assert rows["head area"].passed
    assert rows["head area"].reason.startswith(f"contact heads {ours:.4f} µm²")
    assert not pcell_compare.failed(rows.values())


def test_shared_bottom_plate_is_named():
    rows = rows_by_quantity(capacitor(area=139.24, perimeter=47.2, shared=4), capacitor())
    print(rows["plate area"].reason)
    assert rows["plate area"].passed and rows["plate perimeter"].passed
    assert rows["plate area"].reason == "one Metal5 bottom plate shared by 4 units, which Magic gives every unit whole"
    assert [row.quantity for row in rows.values() if row.reason == "equal"] == ["W", "L"]


# Extraction of the 112-bend resistor, whose l ext2spice prints with three digits
RHIGH_EXTRACTED = """\
.subckt dsc_rhigh_w0u5_l99u73_b112 B PLUS MINUS
X0 MINUS PLUS B rhigh l=0.0114 w=0.5u
.ends
"""

RHIGH_EXT = """\
scale 1000 1 0.5
device rsubckt rhigh 0 -169 1 -168 w=100 l=2280330 "B" "a_0_n169#" 0 0 "MINUS" 100 8600,372 "PLUS" 100 8600,372
"""

CMIM_EXTRACTED = """\
.subckt dsc_cmim_w5u0_l5u0_r2_c2 PLUS MINUS
X0 PLUS MINUS cap_cmim l=5u w=5u
X1 PLUS MINUS cap_cmim l=5u w=5u
X2 PLUS MINUS cap_cmim l=5u w=5u
X3 PLUS MINUS cap_cmim l=5u w=5u
.ends
"""

CMIM_EXT = """\
scale 1000 1 0.5
device csubckt cap_cmim 1120 0 1121 1 w=1000 l=1000 "None" "PLUS" 3936 0 "MINUS" 0 5569600,9440
device csubckt cap_cmim 0 0 1 1 w=1000 l=1000 "None" "PLUS" 3936 0 "MINUS" 0 5569600,9440
device csubckt cap_cmim 1120 1120 1121 1121 w=1000 l=1000 "None" "PLUS" 3936 0 "MINUS" 0 5569600,9440
device csubckt cap_cmim 0 1120 1 1121 w=1000 l=1000 "None" "PLUS" 3936 0 "MINUS" 0 5569600,9440
"""


def test_resistor_takes_the_exact_length_from_the_ext():
    devices = pcell_compare.netlist_devices(RHIGH)
    [part] = pcell_compare.our_parts(RHIGH, devices, RHIGH_EXTRACTED, RHIGH_EXT)
    print(part)
    assert part.name == "R1"
    assert part.l == pytest.approx(11401.65)
    assert part.w == pytest.approx(0.5)
    assert part.value("head area") == pytest.approx(2 * 0.215)
    assert part.value("head perimeter") == pytest.approx(2 * 1.86)


# The netlist's l against the .ext's 11401.65 um, just inside and just past 0.5 %
@pytest.mark.parametrize("printed, found", [("0.011458", True), ("0.011345", True),
                                            ("0.011460", False), ("0.011343", False)])
def test_printed_length_must_agree_with_the_ext(printed, found):
    devices = pcell_compare.netlist_devices(RHIGH)
    text = RHIGH_EXTRACTED.replace("l=0.0114", f"l={printed}")
    if found:
        assert pcell_compare.our_parts(RHIGH, devices, text, RHIGH_EXT)[0].l == pytest.approx(11401.65)
    else:
        with pytest.raises(ExtractError, match="in the .ext"):
            pcell_compare.our_parts(RHIGH, devices, text, RHIGH_EXT)


def test_resistor_ends_match_in_either_order():
    devices = pcell_compare.netlist_devices(RHIGH)
    text = RHIGH_EXTRACTED.replace("X0 MINUS PLUS B", "X0 PLUS MINUS B")
    assert pcell_compare.our_parts(RHIGH, devices, text, RHIGH_EXT)[0].name == "R1"


def test_capacitor_units_are_handed_out_row_by_row():
    devices = pcell_compare.netlist_devices(CMIM)
    parts = pcell_compare.our_parts(CMIM, devices, CMIM_EXTRACTED, CMIM_EXT)
    for part in parts:
        print(part.name, part.x, part.y, part.shared)
    assert [(part.name, round(part.x, 3), round(part.y, 3)) for part in parts] == [
        ("C1", 0.0, 0.0), ("C2", 5.6, 0.0), ("C3", 0.0, 5.6), ("C4", 5.6, 5.6)]
    assert {part.shared for part in parts} == {4}
    assert parts[0].value("plate area") == pytest.approx(139.24)


def test_capacitor_on_swapped_plates_fails():
    devices = pcell_compare.netlist_devices(CMIM)
    text = CMIM_EXTRACTED.replace("X3 PLUS MINUS", "X3 MINUS PLUS")
    with pytest.raises(ExtractError, match="matches no device"):
        pcell_compare.our_parts(CMIM, devices, text, CMIM_EXT)


def test_capacitor_unit_missing_fails():
    devices = pcell_compare.netlist_devices(CMIM)
    text = CMIM_EXTRACTED.replace("X3 PLUS MINUS cap_cmim l=5u w=5u\n", "")
    with pytest.raises(ExtractError, match="the netlist has 4 cap_cmim on the nets of C1, C2, C3, C4, the extraction 3"):
        pcell_compare.our_parts(CMIM, devices, text, CMIM_EXT)


@pytest.mark.parametrize("cell, text, ext, model", [
    (RHIGH, ".subckt dsc_rhigh_w0u5_l99u73_b112 B PLUS MINUS\n.ends\n", RHIGH_EXT, "rhigh"),
    (RHIGH, ".subckt dsc_rhigh_w0u5_l99u73_b112 B PLUS MINUS\nR0 PLUS MINUS 12.5\n.ends\n", RHIGH_EXT, "rhigh"),
    (CMIM, ".subckt dsc_cmim_w5u0_l5u0_r2_c2 PLUS MINUS\nC0 PLUS MINUS 2f\n.ends\n", CMIM_EXT, "cap_cmim"),
    (CMIM, ".subckt dsc_cmim_w5u0_l5u0_r2_c2 PLUS MINUS\n.ends\n", "", "cap_cmim"),
])
def test_extraction_without_resistor_or_capacitor_fails(cell, text, ext, model):
    devices = pcell_compare.netlist_devices(cell)
    with pytest.raises(ExtractError, match=f"has no {model} device"):
        pcell_compare.our_parts(cell, devices, text, ext)


def test_passive_missing_from_the_ext_fails():
    devices = pcell_compare.netlist_devices(RHIGH)
    with pytest.raises(ExtractError, match="in the .ext"):
        pcell_compare.our_parts(RHIGH, devices, RHIGH_EXTRACTED, "scale 1000 1 0.5\n")


def test_garbled_passive_extraction_fails():
    devices = pcell_compare.netlist_devices(RHIGH)
    with pytest.raises(ExtractError):
        pcell_compare.our_parts(RHIGH, devices, RHIGH_EXTRACTED.replace("w=0.5u", "w=u0.5"), RHIGH_EXT)
    with pytest.raises(ExtractError, match="cannot read the device"):
        pcell_compare.our_parts(RHIGH, devices, RHIGH_EXTRACTED, RHIGH_EXT.replace("8600,372", "8600,x"))


def test_pcell_broken_into_two_resistors_fails():
    # What Magic gave for the kit's rhigh PCell at b = 4 and ps = 0.4 um
    text = (".subckt ref PLUS MINUS\nX0 PLUS PLUS sub rhigh l=43.8u w=2.92523\n"
            "X1 MINUS MINUS sub rhigh l=10.25u w=0.25u\n.ends\n")
    ext = ("scale 1000 1 0.5\n"
           'device rsubckt rhigh 540 -100 541 -99 w=585046000 l=8760 "sub!" "a_540_n100#" 0 0 "PLUS" 100 8600,372 '
           '"PLUS" 0 0\n'
           'device rsubckt rhigh 0 0 1 1 w=50 l=2050 "sub!" "a_0_0#" 0 0 "MINUS" 100 8600,372 "MINUS" 0 0\n')
    with pytest.raises(ExtractError, match="2 rhigh devices, expected one"):
        pcell_compare.pcell_part("ref", "rhigh", text, ext)


@pytest.mark.parametrize("bends, ps, refused", [(4, 0.4, True), (4, 0.395, False), (5, 0.4, False),
                                                (2, 0.4, True), (0, 0.4, False)])
def test_even_bends_with_wide_space_are_refused(bends, ps, refused):
    device = dict(RESISTOR, parameters={"w": 0.5, "l": 10, "b": bends, "ps": ps})
    if refused:
        with pytest.raises(ExtractError, match="broken body"):
            pcell_compare.pcell_parameters(device)
    else:
        assert pcell_compare.pcell_parameters(device)[1]["ps"] == f"{ps:g}u"


def test_pcell_names():
    mos = unit("M1", "D", "G", "S", 2, MODEL)
    assert pcell_compare.pcell_name(mos) == "ref_nmosHV_w2u0_l1u0_ng2"
    cmim = pcell_compare.netlist_devices(CMIM)[0]
    assert pcell_compare.pcell_name(cmim) == "ref_cmim_w5u0_l5u0"
    assert pcell_compare.pcell_parameters(pcell_compare.netlist_devices(RHIGH)[0]) == (
        "rhigh", {"w": "0.5u", "l": "99.73u", "b": "112", "ps": "0.18u"})


def test_report_lists_resistors_capacitors_and_unchecked_bends():
    short, long = (pcell_compare.netlist_devices(cell)[0] for cell in (SHORT_RHIGH, RHIGH))
    results = [
        pcell_compare.DeviceResult(SHORT_RHIGH, short, "ref", pcell_compare.compare(
            resistor(l=10.0), resistor(l=10.0))),
        pcell_compare.DeviceResult(RHIGH, long, "ref", pcell_compare.compare(resistor(), resistor())),
        pcell_compare.DeviceResult(CMIM, pcell_compare.netlist_devices(CMIM)[0], "ref", pcell_compare.compare(
            capacitor(area=139.24, perimeter=47.2, shared=4), capacitor())),
    ]
    notes = [pcell_compare.CellNotes(cell) for cell in (SHORT_RHIGH, RHIGH, CMIM)]
    text = pcell_compare.report_text("signoff/primitives.toml", results, notes)
    print(text)
    assert "3 devices in 3 cells: 0 MOS devices, 2 resistors and 1 capacitors" in text
    assert "3 devices agree within the limits and 0 fail. 2 quantities show a difference." in text
    assert (f"for 1 of the 2 resistors, so the comparison cannot check the bend count of ``{RHIGH}`` R1."
            in text)
    assert f"   * - ``{RHIGH}``\n     - R1\n     - 0.5u\n     - 99.73u\n     - 112\n     - 0.18u\n     - 0.89%\n" in text
    assert f"   * - ``{SHORT_RHIGH}``\n     - R1\n     - 0.5u\n     - 10u\n     - 0\n     - 0.18u\n     - 111.80%\n" in text
    assert f"   * - ``{CMIM}``\n     - C1\n     - 5u\n     - 5u\n     - 2\n     - agrees\n" in text
    assert "     - plate area (µm²)\n     - 139.24\n     - 38.44\n     - +100.80 (+262.23%)\n" in text


# Missing or broken inputs and tools

def test_missing_layout_fails(tmp_path, capsys):
    config = config_file(tmp_path, [CELL], f"{tmp_path}/gds/{{cell}}.gds")
    assert pcell_compare.main([str(config), "--work", str(tmp_path / "work")]) == 2
    assert "missing layout" in capsys.readouterr().out


def test_unreadable_layout_fails(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{CELL}.gds").write_bytes(random.Random(7).randbytes(4096))
    config = config_file(tmp_path, [CELL], f"{tmp_path}/gds/{{cell}}.gds")
    assert pcell_compare.main([str(config), "--work", str(tmp_path / "work")]) == 2
    assert "cannot read layout" in capsys.readouterr().out


@pytest.mark.parametrize("cell", [SHORT_RHIGH, CMIM])
def test_missing_passive_layout_fails(tmp_path, capsys, cell):
    config = config_file(tmp_path, [cell], f"{tmp_path}/gds/{{cell}}.gds")
    assert pcell_compare.main([str(config), "--work", str(tmp_path / "work")]) == 2
    assert "missing layout" in capsys.readouterr().out


@pytest.mark.parametrize("cell", [SHORT_RHIGH, CMIM])
def test_unreadable_passive_layout_fails(tmp_path, capsys, cell):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{cell}.gds").write_bytes(random.Random(11).randbytes(4096))
    config = config_file(tmp_path, [cell], f"{tmp_path}/gds/{{cell}}.gds")
    report = tmp_path / "report.rst"
    assert pcell_compare.main([str(config), "--work", str(tmp_path / "work"), "--report", str(report)]) == 2
    assert "cannot read layout" in capsys.readouterr().out
    assert "Cells not compared" in report.read_text()


def test_layout_without_the_cell_fails(tmp_path):
    build.build_cell("dsc_nmos_w1u0_l0u45_f3", tmp_path)
    with pytest.raises(ExtractError, match=f"has no cell {CELL}"):
        pcell_compare.check_layout(tmp_path / "gds" / "dsc_nmos_w1u0_l0u45_f3.gds", CELL)


def test_config_without_layout_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["{CELL}"]\n')
    with pytest.raises(ExtractError, match="no layout"):
        pcell_compare.run(config, tmp_path / "work")


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="klayout is not on PATH"):
        pcell_compare.draw_pcells([], tmp_path)
    build.build_cell(CELL, tmp_path)
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        pcell_compare.run_magic(tmp_path / "gds" / f"{CELL}.gds", CELL, tmp_path / "magic")


def test_klayout_failure_fails(tmp_path):
    request = {"gds": str(tmp_path / "ref.gds"), "top": "ref", "pcell": "nmosNOKIT",
               "parameters": {"w": "1u", "l": "0.45u", "ng": "1"}, "labels": []}
    with pytest.raises(ExtractError, match="klayout failed"):
        pcell_compare.draw_pcells([request], tmp_path)


def test_flat_copy_keeps_only_the_top_labels(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    top, child = layout.create_cell("top"), layout.create_cell("child")
    text_layer, metal = layout.layer(8, 25), layout.layer(8, 0)
    child.shapes(text_layer).insert(db.Text("D", db.Trans(0, 0)))
    child.shapes(metal).insert(db.Box(0, 0, 100, 100))
    top.shapes(text_layer).insert(db.Text("S", db.Trans(5, 5)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(1000, 0)))
    layout.write(str(tmp_path / "hier.gds"))

    flat = db.Layout()
    flat.read(str(extract.flat_copy(tmp_path / "hier.gds", "top", tmp_path)))
    assert [cell.name for cell in flat.each_cell()] == ["top"]
    assert [shape.text.string for shape in flat.cell("top").shapes(flat.layer(8, 25)).each()] == ["S"]
    assert flat.cell("top").shapes(flat.layer(8, 0)).size() == 1


def test_magic_on_an_empty_cell_finds_no_device(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    # Magic writes no netlist at all for a cell without devices
    with pytest.raises(ExtractError, match="no netlist|no MOS device"):
        pcell_compare.extracted_devices(pcell_compare.run_magic(gds, "empty", tmp_path / "magic"), "empty")


# Real flow

@pytest.mark.slow
def test_real_flow_on_the_smallest_nmos(tmp_path):
    build.build_cell(CELL, tmp_path)
    config = config_file(tmp_path, [CELL], f"{tmp_path}/gds/{{cell}}.gds")
    report = tmp_path / "report.rst"
    status = pcell_compare.main([str(config), "--work", str(tmp_path / "work"), "--report", str(report)])
    text = report.read_text()
    print(text)
    assert status == 0
    assert text.startswith(".. Generated by ``python3 -m daylight_sense_cells.checks.pcell_compare")
    assert f"   * - ``{CELL}``\n     - M1\n     - sg13_hv_nmos\n     - nmosHV\n" in text
    assert "     - 0\n     - agrees\n" in text
    assert "Every compared quantity of every device equals the PCell's." in text
    assert "1 devices in 1 cells: 1 MOS devices, 0 resistors and 0 capacitors" in text


@pytest.mark.slow
def test_real_flow_on_the_short_rhigh_and_the_small_cmim(tmp_path):
    for cell in (SHORT_RHIGH, CMIM):
        build.build_cell(cell, tmp_path)
    config = config_file(tmp_path, [SHORT_RHIGH, CMIM], f"{tmp_path}/gds/{{cell}}.gds")
    report = tmp_path / "report.rst"
    status = pcell_compare.main([str(config), "--work", str(tmp_path / "work"), "--report", str(report)])
    text = report.read_text()
    print(text)
    assert status == 0
    assert "5 devices in 2 cells: 0 MOS devices, 1 resistors and 4 capacitors" in text
    assert f"   * - ``{SHORT_RHIGH}``\n     - R1\n     - 0.5u\n     - 10u\n     - 0\n     - 0.18u\n" in text
    assert "     - 0\n     - agrees\n" in text
    assert text.count("     - one Metal5 bottom plate shared by 4 units, which Magic gives every unit whole") == 8
    assert "     - fails\n" not in text and "     - fails: " not in text
