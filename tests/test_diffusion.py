"""Tests of the mirror diffusion check"""

from pathlib import Path

import klayout.db as db
import pytest

from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.checks import diffusion
from daylight_sense_cells.primitives import mirror, mos, pair
from daylight_sense_cells.primitives.draw import Canvas
from daylight_sense_cells.primitives.row import DUMMY, Finger, draw_row
from daylight_sense_cells.tech import DBU, LAYERS

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"
MIRRORS = [cell for cell in listed_cells(CONFIG) if mirror.parse(cell)]

# Hand-made row of 1 + 4 + 1 fingers of 1 um on one island
HAND = "dsc_nmirror_w1u0_l1u0_r1_o1_d1"
END = 0.34
INNER = 0.38


def write(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def hand_layout(tmp_path, shifts=None, broken=False):
    """Six gates on one Activ island, gate k moved right by shifts[k] um; returns the GDS path.

    With broken set, the first gate, a dummy, sits on an island of its own.
    """
    shifts = shifts or {}
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(HAND)
    activ, poly = layout.layer(*LAYERS["Activ"]), layout.layer(*LAYERS["GatPoly"])

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layer).insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))

    island_start, x = 0.0, END
    for index in range(6):
        left = x + shifts.get(index, 0.0)
        box(poly, left, -0.18, left + 1.0, 1.18)
        x += 1.0
        if broken and index == 0:
            box(activ, island_start, 0, x + END, 1.0)
            island_start = x + END + 0.21
            x = island_start + END
        else:
            x += INNER
    box(activ, island_start, 0, x - INNER + END, 1.0)
    return write(layout, tmp_path, HAND)


def old_mirror(tmp_path):
    """The 1:4 mirror as it was drawn with each dummy on its own island, all its terminals on the bulk."""
    layout = db.Layout()
    layout.dbu = DBU
    name = "dsc_nmirror_w1u0_l2u0_r1_o4_d1"
    canvas = Canvas(layout, name)
    nets = {"A": Finger("REF", "S", "IN", "G"), "B": Finger("OUT", "S", "OUT", "G")}
    dummy = Finger(DUMMY, "B", "B", "B")
    fingers = [dummy]
    for unit in pair.centroid_order(1, 4):
        fingers += [nets[unit]] * mirror.FINGERS_PER_UNIT
    fingers += [dummy]
    row = draw_row(canvas, "nmos", 1.0, 2.0, fingers, ["S"], ["OUT", "IN"], share=True, dummy_net="B")
    mos.ring_with_dummies(canvas, "nmos", row)
    print(f"islands of the old drawing: {len(row.islands)}")
    return write(layout, tmp_path, name), name


# Signed-off mirrors

def test_configuration_lists_mirrors():
    print(f"mirrors: {MIRRORS}")
    assert len(MIRRORS) >= 4


@pytest.mark.parametrize("cell", MIRRORS)
def test_signed_off_mirror_has_equal_diffusion(cell):
    passed, message = diffusion.check_cell(cell, ROOT / "build" / "gds" / f"{cell}.gds")
    print(f"{cell}: {message}")
    assert passed, message


@pytest.mark.parametrize("cell", MIRRORS)
def test_signed_off_mirror_keeps_its_dummies_on_the_island(cell):
    layout, top = diffusion.read_layout(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    sides = diffusion.measure(layout, top)
    print(f"{cell}: end fingers {sides[0]} and {sides[-1]}")
    assert sides[0].right == pytest.approx(INNER)
    assert sides[-1].left == pytest.approx(INNER)


# Layouts that must fail

def test_dummy_on_its_own_island_fails(tmp_path):
    path, name = old_mirror(tmp_path)
    passed, message = diffusion.check_cell(name, path)
    print(message)
    assert not passed
    assert diffusion.UNEQUAL in message
    assert "0.340 um left, 0.380 um right" in message


def test_hand_made_row_passes(tmp_path):
    passed, message = diffusion.check_cell(HAND, hand_layout(tmp_path))
    print(message)
    assert passed, message


def test_hand_made_row_with_a_broken_island_fails(tmp_path):
    passed, message = diffusion.check_cell(HAND, hand_layout(tmp_path, broken=True))
    print(message)
    assert not passed
    assert "0.340 um left, 0.380 um right" in message


@pytest.mark.parametrize("shift, right", [(0.005, 0.385), (-0.005, 0.375)])
def test_finger_moved_by_one_grid_step_fails_either_way(tmp_path, shift, right):
    # Moving the third gate changes its own sides and one side of each neighbour
    passed, message = diffusion.check_cell(HAND, hand_layout(tmp_path, {2: shift}))
    print(message)
    assert not passed
    assert f"on 3 of 4 active fingers, first at x = 1.720 um: 0.380 um left, {right:.3f} um right" in message


def test_moved_dummy_is_not_judged_but_its_neighbour_is(tmp_path):
    passed, message = diffusion.check_cell(HAND, hand_layout(tmp_path, {0: -0.005}))
    print(message)
    assert not passed
    assert "0.385 um left, 0.380 um right" in message


def test_missing_layout_fails(tmp_path):
    passed, message = diffusion.check_cell(HAND, tmp_path / "none.gds")
    print(message)
    assert not passed
    assert "missing layout" in message


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / f"{HAND}.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    passed, message = diffusion.check_cell(HAND, path)
    print(message)
    assert not passed
    assert "cannot read" in message


def test_layout_without_the_cell_fails(tmp_path):
    path = hand_layout(tmp_path)
    passed, message = diffusion.check_cell("dsc_nmirror_w1u0_l1u0_r1_o1_d2", path)
    print(message)
    assert not passed
    assert "holds no cell" in message


def test_finger_count_against_the_name_fails(tmp_path):
    path = hand_layout(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(HAND).name = "dsc_nmirror_w1u0_l1u0_r1_o2_d1"
    renamed = write(layout, tmp_path, "renamed")
    passed, message = diffusion.check_cell("dsc_nmirror_w1u0_l1u0_r1_o2_d1", renamed)
    print(message)
    assert not passed
    assert "has 6 fingers" in message


def test_layout_without_gates_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(HAND)
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(0, 0, 5000, 1000))
    passed, message = diffusion.check_cell(HAND, write(layout, tmp_path, "bare"))
    print(message)
    assert not passed
    assert "no GatPoly over Activ" in message


def test_cell_that_is_no_mirror_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(hand_layout(tmp_path)))
    layout.cell(HAND).name = "dsc_nmos_w1u0_l1u0_f6"
    path = write(layout, tmp_path, "nmos")
    passed, message = diffusion.check_cell("dsc_nmos_w1u0_l1u0_f6", path)
    print(message)
    assert not passed
    assert "not a mirror" in message


# Command line

def test_command_fails_on_a_configuration_without_mirrors(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["dsc_nmos_w1u0_l0u45_f3"]\n')
    assert diffusion.main([str(config)]) == 1
    assert "lists no mirror" in capsys.readouterr().out


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["{HAND}"]\n')
    assert diffusion.main([str(config), "--gds", str(tmp_path / "{cell}.gds")]) == 1
    assert "missing layout" in capsys.readouterr().out


def test_command_passes_on_the_hand_made_row(tmp_path, capsys):
    hand_layout(tmp_path)
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["{HAND}"]\n')
    assert diffusion.main([str(config), "--gds", str(tmp_path / "{cell}.gds")]) == 0
    assert "1 of 1 mirrors" in capsys.readouterr().out
