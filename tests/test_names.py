"""Tests of the cell name codec"""

import pytest

from daylight_sense_cells import primitives
from daylight_sense_cells.primitives import names

# One name of each primitive with the parameters it carries
NAMES = [
    ("dsc_nmos_w1u0_l0u45_f3", "mos", {"kind": "nmos", "w": 1.0, "l": 0.45, "fingers": 3, "ring": False}),
    ("dsc_pmos_w2u0_l1u0_f2_ring", "mos", {"kind": "pmos", "w": 2.0, "l": 1.0, "fingers": 2, "ring": True}),
    ("dsc_ppair_w2u5_l2u0_a6_b13_d1", "pair",
     {"kind": "pmos", "w": 2.5, "l": 2.0, "units_a": 6, "units_b": 13, "dummies": 1}),
    ("dsc_nmirror_w1u0_l10u0_r1_o4_d2", "mirror",
     {"kind": "nmos", "w": 1.0, "l": 10.0, "units_ref": 1, "units_out": 4, "dummies": 2}),
    ("dsc_sense_n13_w1u0_l4u0", "sense_array", {"stages": 13, "w": 1.0, "l": 4.0}),
    ("dsc_rhigh_w0u5_l99u73_b112", "rhigh", {"w": 0.5, "length": 99.73, "bends": 112}),
    ("dsc_cmim_w18u2_l18u2_r1_c2", "cmim", {"w": 18.2, "l": 18.2, "rows": 1, "columns": 2}),
]

REFUSED = [
    "", "dsc", "dsc_", "xyz_nmos_w1u0_l0u45_f3", "dsc_qmos_w1u0_l0u45_f3", "dsc_nsense_n4_w1u0_l2u0",
    "dsc_nmos_w1u0_l0u45", "dsc_nmos_w1u0_l0u45_f", "dsc_nmos_w1u0_l0u45_fx", "dsc_nmos_w1_l0u45_f3",
    "dsc_nmos_w1u0u0_l0u45_f3", "dsc_nmos_w1u0_l0u45_f3_", "dsc_nmos_w1u0_l0u45_f3_ring_ring",
    "dsc_nmos_w1u0_l0u45_f3_loop", "dsc_nmos_w-1u0_l0u45_f3", "dsc_nmos_w1u0_l0u45_f3 ",
]

# Each name with two fields swapped
OUT_OF_ORDER = [
    "dsc_nmos_l0u45_w1u0_f3", "dsc_pmos_w2u0_l1u0_ring_f2", "dsc_ppair_w2u5_l2u0_b13_a6_d1",
    "dsc_nmirror_w1u0_l10u0_o4_r1_d2", "dsc_sense_w1u0_n13_l4u0", "dsc_rhigh_w0u5_b112_l99u73",
    "dsc_cmim_w18u2_l18u2_c2_r1",
]


@pytest.mark.parametrize("name, primitive, parameters", NAMES)
def test_name_round_trips(name, primitive, parameters):
    decoded = names.decode(name)
    print(f"{name}: {decoded}")
    assert decoded == (primitive, parameters)
    assert names.encode(primitive, **parameters) == name


@pytest.mark.parametrize("name, primitive, parameters", NAMES)
def test_generator_reads_and_writes_its_names(name, primitive, parameters):
    module, found = primitives.find(name)
    assert module.__name__.endswith("." + primitive) and found == parameters
    assert module.cell_name(**parameters) == name
    assert module.parse(name) == parameters


def test_every_generator_has_a_pattern():
    assert set(primitives.BY_PRIMITIVE) == set(names.PATTERNS)


def test_other_primitives_name_is_not_parsed():
    assert primitives.mirror.parse("dsc_npair_w1u0_l1u0_a1_b2_d1") is None
    assert primitives.mos.parse("dsc_sense_n4_w1u0_l2u0") is None


@pytest.mark.parametrize("name", REFUSED)
def test_garbled_name_is_refused(name):
    assert names.decode(name) is None
    with pytest.raises(ValueError, match="no primitive draws"):
        primitives.find(name)


@pytest.mark.parametrize("name", OUT_OF_ORDER)
def test_field_out_of_order_is_refused(name):
    assert names.decode(name) is None


@pytest.mark.parametrize("name", ["dsc_nmos_w1u50_l0u45_f3", "dsc_nmos_w01u5_l0u45_f3", "dsc_nmos_w1u5_l0u45_f03",
                                  "dsc_nmos_w1u5_l0u4501_f3"])
def test_second_spelling_is_refused(name):
    assert names.decode(name) is None


@pytest.mark.parametrize("value, text", [(2.5, "2u5"), (0.45, "0u45"), (10, "10u0"), (99.73, "99u73"), (0.0, "0u0")])
def test_size_text(value, text):
    assert names.size_text(value) == text
    assert names.size_value(text) == pytest.approx(value)


@pytest.mark.parametrize("primitive, parameters", [
    ("resistor", {"w": 1.0}),
    ("mos", {"kind": "nmos", "w": 1.0, "l": 0.45}),
    ("mos", {"kind": "nmos", "w": 1.0, "l": 0.45, "fingers": 3, "bends": 2}),
    ("mos", {"kind": "cmos", "w": 1.0, "l": 0.45, "fingers": 3}),
    ("mos", {"kind": "nmos", "w": -1.0, "l": 0.45, "fingers": 3}),
    ("mos", {"kind": "nmos", "w": 1.0, "l": 0.45, "fingers": 2.5}),
    ("mos", {"kind": "nmos", "w": 1.0, "l": 0.45, "fingers": -1}),
    ("rhigh", {"w": "0u5", "length": 10.0, "bends": 0}),
])
def test_encode_refuses_bad_parameters(primitive, parameters):
    with pytest.raises(ValueError):
        names.encode(primitive, **parameters)
