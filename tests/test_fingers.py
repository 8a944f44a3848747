"""Tests of the finger-count check"""

from pathlib import Path

import pytest

from daylight_sense_cells.checks import fingers, spice

CASES = Path(__file__).parent / "cases" / "fingers"
CELL = "dsc_pmos_w1u0_l0u4_f4"


def run(schematic, extracted):
    return fingers.check_cell(CELL, CASES / schematic, CASES / extracted)


def test_equal_counts_pass():
    passed, message = run("drawn_f4.spice", "extracted_f4.spice")
    assert passed, message


def test_hierarchy_is_flattened():
    passed, message = run("hierarchy.spice", "extracted_f4.spice")
    assert passed, message


@pytest.mark.parametrize("extracted, found", [("extracted_f3.spice", 3), ("extracted_f5.spice", 5)])
def test_one_finger_off_fails_either_way(extracted, found):
    passed, message = run("drawn_f4.spice", extracted)
    assert not passed
    assert fingers.MESSAGE in message
    assert f"netlist groups of 4, layout groups of {found} fingers" in message


def test_swapped_roles_fail_too():
    passed, message = run("extracted_f3.spice", "extracted_f4.spice")
    assert not passed
    assert "netlist groups of 3, layout groups of 4 fingers" in message


def test_shorted_dummy_is_left_out():
    counts = fingers.finger_counts(spice.flatten(spice.read((CASES / "extracted_f4.spice").read_text()), CELL), True)
    assert sum(counts.values()) == 4


def test_other_length_is_another_group():
    text = (CASES / "extracted_f4.spice").read_text().replace("X3 S G D B sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.4u",
                                                              "X3 S G D B sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u")
    problems = fingers.compare(CELL, (CASES / "drawn_f4.spice").read_text(), text)
    assert len(problems) == 2


@pytest.mark.parametrize("extracted", ["garbled_word.spice", "garbled_element.spice"])
def test_garbled_netlist_fails(extracted):
    passed, message = run("drawn_f4.spice", extracted)
    assert not passed
    assert "cannot read" in message


def test_missing_file_fails(tmp_path):
    passed, message = fingers.check_cell(CELL, CASES / "drawn_f4.spice", tmp_path / "absent.spice")
    assert not passed
    assert "missing" in message


def test_layout_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(f".subckt {CELL} D G S B\nCw0 D B 1f\n.ends\n")
    passed, message = fingers.check_cell(CELL, CASES / "drawn_f4.spice", empty)
    assert not passed
    assert "netlist groups of 4, layout groups of none" in message


def test_cell_without_mos_passes_with_its_reason(tmp_path):
    resistor = tmp_path / "resistor.spice"
    resistor.write_text(f".subckt {CELL} D G S B\nXR1 D S B rhigh w=0.5u l=10u b=0\n.ends\n")
    passed, message = fingers.check_cell(CELL, resistor, resistor)
    assert passed and "no MOS device" in message


def test_numbers_with_suffixes():
    assert spice.value("0.19p") == pytest.approx(0.19e-12)
    assert spice.value("2.68u") == pytest.approx(2.68e-6)
    assert spice.value("1meg") == pytest.approx(1e6)
    with pytest.raises(spice.NetlistError):
        spice.value("u2")


def test_net_names_ignore_case():
    text = (CASES / "extracted_f4.spice").read_text().replace("X0 D G S B", "X0 d g s b")
    assert fingers.compare(CELL, (CASES / "drawn_f4.spice").read_text(), text) == []


def test_internal_nets_compare_by_ports():
    drawn = (".subckt top A B G\nXM1 A G n1 B sg13_hv_pmos w=2u l=1u ng=2\n"
             "XM2 n1 G B B sg13_hv_pmos w=3u l=1u ng=3\n.ends\n")
    found = (".subckt top A B G\n" + "".join(f"X{i} A G a_1# B sg13_hv_pmos w=1u l=1u\n" for i in range(2))
             + "".join(f"X{i + 2} a_1# G B B sg13_hv_pmos w=1u l=1u\n" for i in range(3)) + ".ends\n")
    assert fingers.compare("top", drawn, found) == []
    fewer = found.replace("X4 a_1# G B B sg13_hv_pmos w=1u l=1u\n", "")
    problems = fingers.compare("top", drawn, fewer)
    assert problems and "netlist groups of 3, layout groups of 2 fingers" in problems[0]


def test_missing_layout_fails(tmp_path):
    path, reason = fingers.extract_cell(CELL, tmp_path / "absent.gds", tmp_path / "work")
    assert path is None and "missing" in reason
