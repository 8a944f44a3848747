"""Tests of the bulk taps of the MOS device"""

import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from daylight_sense_cells.primitives import mos
from daylight_sense_cells.primitives.draw import Canvas, units
from daylight_sense_cells.tech import DBU, LAYERS, rule

ROOT = Path(__file__).resolve().parents[1]

# Corners of the disc that grows each tie. A vertex lies on each axis, so the
# reach along x and y is exact, and it is 1.5 nm short at worst elsewhere.
DISC_CORNERS = 256


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def out_of_reach(layout, cell, kind, reach):
    """The parts of the device Activ farther than reach from every tie of the bulk, as a Region.

    For NMOS the device Activ is N+ Activ outside the n-well and a tie is P+
    Activ outside it. For PMOS the device Activ is P+ Activ inside the n-well
    and a tie is N+ Activ inside it. Activ under a gate is no tie.
    """
    activ, implant = flat(layout, cell, "Activ"), flat(layout, cell, "pSD")
    well, gate = flat(layout, cell, "NWell"), flat(layout, cell, "GatPoly")
    if kind == "nmos":
        device = (activ - implant) - well
        ties = ((activ & implant) - well) - gate
    else:
        device = (activ & implant) & well
        ties = ((activ - implant) & well) - gate
    radius = units(reach)
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_CORNERS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_CORNERS)))
                       for k in range(DISC_CORNERS)])
    reached = db.Region()
    for tie in ties.each():
        reached += db.Region(tie).minkowski_sum(disc)
    return device - reached


def tap_count(layout, cell, kind):
    """How many separate ties the cell holds."""
    activ, implant = flat(layout, cell, "Activ"), flat(layout, cell, "pSD")
    ties = (activ & implant) if kind == "nmos" else (activ - implant)
    ties -= flat(layout, cell, "GatPoly")
    return ties.count()


def plain_cells():
    """The MOS cells of the library that have taps and no guard ring, as (name, parameters)."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cells = []
    for name in config["library"]["cells"]:
        parameters = mos.parse(name)
        if parameters is not None and not parameters["ring"]:
            cells.append((name, parameters))
    return cells


def synthetic(far_edge=None, with_tie=True):
    """A P+ tie from x = 0 to 0.5 um, and N+ Activ from 0.71 um to far_edge past the tie."""
    layout = new_layout()
    canvas = Canvas(layout, "reach")
    if with_tie:
        canvas.box("Activ", 0.0, 0.0, 0.5, 1.0)
        canvas.box("pSD", -0.03, -0.03, 0.53, 1.03)
    if far_edge is not None:
        canvas.box("Activ", 0.71, 0.0, 0.5 + far_edge, 1.0)
    return layout, canvas


# Measure on hand-drawn layouts

def test_activ_at_the_reach_passes():
    layout, canvas = synthetic(20.0)
    cell = canvas.cell
    left = out_of_reach(layout, cell, "nmos", 20.0)
    print(f"far edge 20.0 um from the tie leaves {left.area()} dbu2 out of reach")
    assert left.is_empty()


def test_activ_just_past_the_reach_fails():
    layout, canvas = synthetic(20.005)
    cell = canvas.cell
    left = out_of_reach(layout, cell, "nmos", 20.0)
    print(f"far edge 20.005 um from the tie leaves {left.count()} parts out of reach at {left.bbox()}")
    assert left.count() == 1
    assert left.bbox().left == units(20.5)


def test_activ_past_a_corner_is_measured_along_the_diagonal():
    # Place an island 14.5 um right of and above the tie's corner, 20.5 um away
    layout, canvas = synthetic()
    canvas.box("Activ", 15.0, 15.5, 15.5, 16.0)
    left = out_of_reach(layout, canvas.cell, "nmos", 20.0)
    print(f"an island 20.5 um off the tie's corner along the diagonal leaves {left.count()} parts out of reach")
    assert left.count() == 1

    # Move it 1 um nearer along the diagonal, 19.09 um away
    layout, canvas = synthetic()
    canvas.box("Activ", 14.0, 14.5, 14.5, 15.0)
    left = out_of_reach(layout, canvas.cell, "nmos", 20.0)
    print(f"an island 19.09 um off the corner leaves {left.count()} parts out of reach")
    assert left.is_empty()


def test_activ_without_a_tie_is_all_out_of_reach():
    layout, canvas = synthetic(5.0, with_tie=False)
    cell = canvas.cell
    left = out_of_reach(layout, cell, "nmos", 20.0)
    print(f"N+ Activ with no tie leaves {left.area() * DBU * DBU:.3f} um2 out of reach")
    assert left.area() == units(5.0 - 0.21) * units(1.0)


# Taps of the drawn devices

def test_library_cells_keep_every_part_within_reach():
    cells = plain_cells()
    assert cells, "the primitives' library lists no MOS cell without a ring"
    for name, parameters in cells:
        layout = new_layout()
        kind = parameters["kind"]
        cell = mos.draw(layout, kind, parameters["w"], parameters["l"], parameters["fingers"])
        left = out_of_reach(layout, cell, kind, mos.tie_reach(kind))
        print(f"{name}: {tap_count(layout, cell, kind)} taps, {left.count()} parts out of reach")
        assert left.is_empty(), f"{name} has Activ out of reach at {left.bbox()}"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length, taps", [(19.11, 1), (19.115, 2), (38.9, 2)])
def test_second_tap_comes_once_one_is_too_far(kind, length, taps):
    layout = new_layout()
    cell = mos.draw(layout, kind, 1.0, length, 1)
    left = out_of_reach(layout, cell, kind, mos.tie_reach(kind))
    found = tap_count(layout, cell, kind)
    print(f"{kind} of L {length} um: {found} taps, {left.count()} parts out of reach")
    assert found == taps
    assert left.is_empty()


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_row_too_long_for_two_taps_is_refused(kind):
    layout = new_layout()
    with pytest.raises(ValueError, match="guard ring"):
        mos.draw(layout, kind, 1.0, 38.905, 1)
    print(f"{kind} of L 38.905 um refused")


def test_long_row_in_a_ring_is_drawn():
    layout = new_layout()
    cell = mos.draw(layout, "nmos", 1.0, 38.905, 1, ring=True)
    left = out_of_reach(layout, cell, "nmos", rule("LU.b"))
    print(f"nmos of L 38.905 um in a ring: {left.count()} parts out of reach")
    assert left.is_empty()


def test_bulk_port_stays_on_the_left_tap():
    layout = new_layout()
    cell = mos.draw(layout, "nmos", 2.0, 10.0, 2)
    texts = db.Texts(cell.begin_shapes_rec(layout.find_layer(*LAYERS["Metal1.text"])))
    bulk = [text for text in texts.each() if text.string == "B"]
    ties = (flat(layout, cell, "Activ") & flat(layout, cell, "pSD")).each()
    tie_boxes = sorted(tie.bbox() for tie in ties)
    print(f"bulk labels at {[text.position() for text in bulk]}, ties at {tie_boxes}")
    assert len(bulk) == 1 and len(tie_boxes) == 2
    assert tie_boxes[0].contains(bulk[0].position())
