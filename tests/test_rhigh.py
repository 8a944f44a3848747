"""Tests of the rhigh serpentine"""


import klayout.db as db
import pytest

from daylight_sense_cells.primitives import rhigh
from daylight_sense_cells.tech import DBU, LAYERS

CELLS = ["dsc_rhigh_w0u5_l10u0_b0", "dsc_rhigh_w0u5_l10u0_b1", "dsc_rhigh_w0u5_l10u0_b2",
         "dsc_rhigh_w1u0_l20u0_b5", "dsc_rhigh_w0u5_l99u73_b112"]


def drawn(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, rhigh.draw(layout, **rhigh.parse(name))


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("name", CELLS)
def test_name_round_trip(name):
    assert rhigh.cell_name(**rhigh.parse(name)) == name


@pytest.mark.parametrize("name", CELLS)
def test_body_is_one_piece_with_the_model_centre_line(name):
    parameters = rhigh.parse(name)
    w, length, bends = parameters["w"], parameters["length"], parameters["bends"]
    layout, cell = drawn(name)
    body = region(layout, cell, LAYERS[rhigh.POLY_RES])
    centre = body.area() * DBU * DBU / w
    expected = (bends + 1) * length + bends * (2 * w + rhigh.SPACE)
    print(f"{name}: {body.count()} body polygon, centre line {centre:.3f} um, expected {expected:.3f} um")
    assert body.count() == 1
    assert centre == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", CELLS)
def test_each_head_has_a_port(name):
    layout, cell = drawn(name)
    texts = {shape.text_string for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()}
    heads = region(layout, cell, (5, 0))
    assert texts == {"PLUS", "MINUS", "B"}
    assert heads.count() == 2


@pytest.mark.parametrize("bends, run_on", [(0, 0.0), (1, 0.0), (2, 0.7), (112, 0.7)])
def test_end_segments_run_on_from_two_bends(bends, run_on):
    inner, first, last = rhigh.segment_lengths(0.5, 10.0, bends)
    assert min(first, last) - inner >= run_on - 1e-9
    assert (bends + 1) * 10.0 == pytest.approx((bends - 1) * inner + first + last if bends else first, abs=1e-9)


def test_narrow_body_fails():
    with pytest.raises(ValueError, match="Rhi.a"):
        drawn("dsc_rhigh_w0u495_l10u0_b0")


def test_segments_shorter_than_the_run_on_fail():
    with pytest.raises(ValueError, match="too short"):
        rhigh.segment_lengths(0.5, 0.45, 2)


def test_other_names_are_not_parsed():
    assert rhigh.parse("dsc_rhigh_w0u5_l10u0") is None
    assert rhigh.parse("dsc_nmos_w1u0_l0u45_f3") is None
