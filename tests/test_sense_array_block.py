"""Tests of the sense array block netlist"""

import pytest

from daylight_sense_cells.blocks import sense_array

PRIMITIVE_TEXT = """* dsc_sense_n13_w1u0_l4u0
.subckt dsc_sense_n13_w1u0_l4u0 VIN VOUT VG SEL1
+ SELN1 VSS WELL VIN_S VOUT_S
XS0_1 VOUT VG VIN WELL sg13_hv_pmos w=1u l=1u ng=1
.ends
"""


def test_block_wraps_the_primitive_with_its_ports_in_order():
    text = sense_array.block_netlist(PRIMITIVE_TEXT)
    print(text)
    assert ".subckt dsc_sense_array VIN VOUT VG SEL1 SELN1 VSS WELL VIN_S VOUT_S\n" in text
    assert "Xarray VIN VOUT VG SEL1 SELN1 VSS WELL VIN_S VOUT_S dsc_sense_n13_w1u0_l4u0\n" in text
    assert text.rstrip().endswith(".ends")
    assert text.count(".subckt") == 2


def test_missing_subckt_fails():
    with pytest.raises(sense_array.BlockError, match="no .subckt dsc_sense_n13_w1u0_l4u0"):
        sense_array.block_netlist(PRIMITIVE_TEXT.replace("dsc_sense_n13_w1u0_l4u0", "dsc_sense_n4_w1u0_l2u0"))


def test_subckt_without_ports_fails():
    with pytest.raises(sense_array.BlockError, match="no ports"):
        sense_array.ports(".subckt dsc_sense_n13_w1u0_l4u0 \n.ends\n")


@pytest.mark.parametrize("text, expected", [
    ("xarray VIN VOUT VG\n+ VSS dsc_sense_array\n.ends\n", True),
    ("xarray VIN VOUT VG VSS dsc_sense_array\n.subckt dsc_sense_array VIN VOUT VG VSS\n.ends\n", False),
    ("xamplifier VDD VSS dsc_amplifier\n", False),
    ("* xarray VIN dsc_sense_array\n", False),
])
def test_needs_block(text, expected):
    assert sense_array.needs_block(text) is expected


def test_main_adds_the_block_once(tmp_path):
    primitives, schematics = tmp_path / "spice", tmp_path / "xschem"
    primitives.mkdir()
    schematics.mkdir()
    (primitives / "dsc_sense_n13_w1u0_l4u0.spice").write_text(PRIMITIVE_TEXT)
    frontend = schematics / "dsc_frontend.spice"
    frontend.write_text(".subckt dsc_frontend VIN\nxarray VIN VOUT VG SEL1 SELN1 VSS WELL VIN_S VOUT_S dsc_sense_array\n.ends\n")
    other = schematics / "dsc_bias.spice"
    other.write_text(".subckt dsc_bias VDD\n.ends\n")

    # Run twice: the second run finds the definition and adds nothing
    assert sense_array.main([str(primitives), str(schematics)]) == 0
    assert sense_array.main([str(primitives), str(schematics)]) == 0
    assert frontend.read_text().count(".subckt dsc_sense_array ") == 1
    assert "dsc_sense_array" not in other.read_text()
    assert (schematics / "dsc_sense_array.spice").is_file()


def test_main_without_primitive_netlist_fails(tmp_path):
    (tmp_path / "xschem").mkdir()
    assert sense_array.main([str(tmp_path / "spice"), str(tmp_path / "xschem")]) == 1
