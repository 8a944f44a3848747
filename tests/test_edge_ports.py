"""Tests of the port reach check"""

from pathlib import Path

import klayout.db as db
import pytest

from daylight_sense_cells.checks import edge_ports
from daylight_sense_cells.checks.current_path import PathError
from daylight_sense_cells.primitives.draw import Canvas
from daylight_sense_cells.tech import DBU
from tests.test_current_path import ARRAYS

ROOT = Path(__file__).resolve().parents[1]


def write(layout, folder, name="cell.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def walled(folder, gap_side=None):
    """A Metal2 port inside a closed Metal2 frame, with one side of the frame left out if asked."""
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "walled")
    canvas.box("Metal2", 4, 4, 6, 6)
    canvas.port("P", "Metal2", 4, 4, 6, 6)
    sides = {"left": (0, 0, 1, 10), "right": (9, 0, 10, 10), "bottom": (0, 0, 10, 1), "top": (0, 9, 10, 10)}
    for side, box in sides.items():
        if side != gap_side:
            canvas.box("Metal2", *box)
    return write(layout, folder)


@pytest.mark.parametrize("cell", ARRAYS)
def test_every_port_of_a_signed_off_array_reaches_an_edge(cell):
    name, sides = edge_ports.check_layout(ROOT / "build" / "gds" / f"{cell}.gds")
    for port, open_sides in sides.items():
        print(name, port, open_sides)
    assert {"VIN", "VOUT", "VIN_S", "VOUT_S", "VG", "VSS", "WELL"} <= set(sides)
    assert all(sides.values())


def test_port_inside_a_closed_frame_fails(tmp_path):
    _, sides = edge_ports.check_layout(walled(tmp_path))
    assert sides["P"] == []


@pytest.mark.parametrize("gap", ["left", "right", "bottom", "top"])
def test_port_reaches_through_the_one_open_side(tmp_path, gap):
    _, sides = edge_ports.check_layout(walled(tmp_path, gap))
    assert sides["P"] == [gap]


def test_frame_on_another_metal_does_not_wall_in(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "other")
    canvas.box("Metal3", 4, 4, 6, 6)
    canvas.port("P", "Metal3", 4, 4, 6, 6)
    canvas.box("Metal2", 0, 0, 10, 1)
    canvas.box("Metal2", 0, 9, 10, 10)
    _, sides = edge_ports.check_layout(write(layout, tmp_path))
    assert set(sides["P"]) == {"left", "right", "bottom", "top"}


def test_label_without_pin_shape_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "bare")
    canvas.box("Metal2", 0, 0, 2, 2)
    canvas.cell.shapes(canvas.layer("Metal2.text")).insert(db.Text("P", db.Trans(1000, 1000)))
    with pytest.raises(PathError, match="no pin shape"):
        edge_ports.check_layout(write(layout, tmp_path))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(PathError):
        edge_ports.check_layout(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(PathError):
        edge_ports.check_layout(path)


def test_command_fails_on_a_walled_port(tmp_path, capsys):
    assert edge_ports.main([str(walled(tmp_path))]) == 1
    assert "walled in" in capsys.readouterr().out
