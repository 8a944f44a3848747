"""Drawing of the MIM capacitor array

Each unit must be one MIM rectangle of w by l with its Vmim cuts MIM.d
inside it, all under one Metal5 and one TopMetal1 plate, and the netlist
must hold one cap_cmim per unit. Units the rules refuse must fail.
"""


import klayout.db as db
import pytest

from daylight_sense_cells.primitives import cmim
from daylight_sense_cells.tech import DBU, LAYERS, rule

CELLS = ["dsc_cmim_w5u0_l5u0_r2_c2", "dsc_cmim_w18u2_l18u2_r2_c2", "dsc_cmim_w18u2_l18u2_r1_c2",
         "dsc_cmim_w3u0_l7u5_r3_c1"]


def drawn(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, cmim.draw(layout, **cmim.parse(name))


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


@pytest.mark.parametrize("name", CELLS)
def test_name_round_trip(name):
    assert cmim.cell_name(**cmim.parse(name)) == name


@pytest.mark.parametrize("name", CELLS)
def test_units_and_plates(name):
    parameters = cmim.parse(name)
    layout, cell = drawn(name)
    units = region(layout, cell, "MIM")
    sizes = {(box.width() * DBU, box.height() * DBU) for box in (polygon.bbox() for polygon in units.each())}
    print(f"{name}: {units.count()} units of {sizes}")
    assert units.count() == parameters["rows"] * parameters["columns"]
    assert sizes == {(parameters["w"], parameters["l"])}
    assert region(layout, cell, "Metal5").count() == 1
    assert region(layout, cell, "TopMetal1").count() == 1


@pytest.mark.parametrize("name", CELLS)
def test_cuts_keep_inside_the_units(name):
    layout, cell = drawn(name)
    enclosure = round(rule("MIM.d") / DBU)
    cuts = region(layout, cell, "Vmim")
    inside = region(layout, cell, "MIM").sized(-enclosure)
    assert cuts.count() > 0
    assert (cuts - inside).is_empty()


def test_netlist_repeats_the_unit():
    devices = cmim.netlist_devices(18.2, 18.2, 2, 2)
    assert len(devices) == 4
    assert {device["model"] for device in devices} == {"cap_cmim"}
    assert all(device["pins"] == ["PLUS", "MINUS"] for device in devices)


@pytest.mark.parametrize("w, l, rows, columns, words", [
    (1.135, 5.0, 1, 1, "MIM.a"),
    (1.14, 1.14, 1, 1, "MIM.f"),
    (75.005, 75.0, 1, 1, "MIM.g"),
    (5.0, 5.0, 0, 2, "at least one row"),
])
def test_refused_units_fail(w, l, rows, columns, words):
    with pytest.raises(ValueError, match=words):
        cmim.check_unit(w, l, rows, columns)


def test_units_at_the_limits_pass():
    cmim.check_unit(75.0, 75.0, 1, 1)
    cmim.check_unit(1.14, 1.145, 1, 1)
