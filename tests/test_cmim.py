"""Tests of the MIM capacitor array"""


import klayout.db as db
import pytest

from daylight_sense_cells.primitives import cmim
from daylight_sense_cells.tech import DBU, LAYERS, rule, snap_down

CELLS = ["dsc_cmim_w5u0_l5u0_r2_c2", "dsc_cmim_w18u2_l18u2_r2_c2", "dsc_cmim_w18u2_l18u2_r1_c2",
         "dsc_cmim_w3u0_l7u5_r3_c1"]


def drawn(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, cmim.draw(layout, **cmim.parse(name))


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def microns(value):
    return round(value / DBU)


def labels(layout, cell, name):
    """{text: point} of the labels on a layer."""
    found = {}
    for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
        if shape.is_text():
            found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found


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


@pytest.mark.parametrize("name", CELLS)
def test_shield_covers_the_bottom_plate(name):
    layout, cell = drawn(name)
    bottom = region(layout, cell, "Metal5")
    shield = region(layout, cell, "Metal4")
    outline = db.Region(shield.bbox())
    gaps = outline - shield
    print(f"{name}: shield {shield.bbox()}, {gaps.count()} gaps")
    assert shield.count() == 1
    assert (bottom.sized(microns(cmim.SHIELD_MARGIN)) - outline).is_empty()
    assert all(gap.bbox().width() == microns(rule("M4.f")) for gap in gaps.each())
    assert (gaps - bottom).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_shield_needs_no_slit(name):
    # Slt.c as the deck measures it: metal that survives a shrink by half of 30 um
    layout, cell = drawn(name)
    shield = region(layout, cell, "Metal4")
    assert shield.sized(-microns(rule("Slt.c") / 2)).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_ports_sit_on_their_plates(name):
    layout, cell = drawn(name)
    for port, layer in (("PLUS", "TopMetal1"), ("MINUS", "Metal5"), ("VSS", "Metal4")):
        found = labels(layout, cell, f"{layer}.text")
        print(f"{name}: {port} on {layer} at {found.get(port)}")
        assert port in found
        assert region(layout, cell, layer).interacting(db.Region(db.Box(found[port], found[port]).enlarged(1, 1))).count()
    assert cmim.PORTS == ("PLUS", "MINUS", "VSS")


@pytest.mark.parametrize("width, count", [
    (cmim.SHIELD_STRIP_MOST, 1), (cmim.SHIELD_STRIP_MOST + 0.005, 2),
    (2 * cmim.SHIELD_STRIP_MOST + rule("M4.f"), 2), (2 * cmim.SHIELD_STRIP_MOST + rule("M4.f") + 0.005, 3),
])
def test_shield_strips_just_inside_and_past_the_width(width, count):
    strips = cmim.shield_strips(-1.6, -1.6 + width)
    print(f"{width:.3f} um: {strips}")
    assert len(strips) == count
    assert strips[0][0] == -1.6 and strips[-1][1] == pytest.approx(-1.6 + width)
    assert all(right - left <= cmim.SHIELD_STRIP_MOST + 1e-9 for left, right in strips)
    assert all(after[0] - before[1] == pytest.approx(rule("M4.f")) for before, after in zip(strips, strips[1:]))


@pytest.mark.parametrize("value, expected", [(1.2349, 1.23), (1.235, 1.235), (-0.0001, -0.005), (2.0, 2.0)])
def test_snap_down(value, expected):
    assert snap_down(value) == expected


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
