"""Tests of the guard-ring closure check"""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from daylight_sense_cells.checks import ring_closure
from daylight_sense_cells.primitives import guard, mos
from daylight_sense_cells.primitives.draw import Canvas
from daylight_sense_cells.tech import DBU, LAYERS, RING_MARKER

ROOT = Path(__file__).resolve().parents[1]

# Contact pitch, Cnt.a + Cnt.b
PITCH = 0.34


def units(microns):
    return int(round(microns / DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def ringed(kind="nmos"):
    """A MOS device in its guard ring: nmos gets a substrate ring, pmos an n-well ring."""
    layout = new_layout()
    cell = mos.draw(layout, kind, 2.0, 1.0, 3, ring=True)
    return layout, cell


def write(layout, folder, name="cell.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def check(layout, folder, name="cell.gds"):
    """Write a layout and return the verdicts of its file."""
    verdicts = ring_closure.check_paths([write(layout, folder, name)])
    for verdict in verdicts:
        print(verdict.line())
    return verdicts


def failures(verdicts):
    return [v.reason for v in verdicts if not v.passed]


def marker_box(layout, cell):
    """Bounding box of the ring marker, in database units."""
    index = layout.find_layer(*RING_MARKER)
    if index is None:
        index = layout.find_layer(RING_MARKER[0], 1)
    return cell.bbox_per_layer(index)


def bottom_row(layout, cell):
    """Shapes of the ring's bottom contact row, left to right."""
    ring = marker_box(layout, cell)
    cuts = cell.shapes(layout.layer(*LAYERS["Cont"]))
    row = [s for s in cuts.each() if s.box.bottom >= ring.bottom and s.box.top <= ring.bottom + units(0.30)]
    return sorted(row, key=lambda s: s.box.left)


def cut_layer(layout, cell, layer, box):
    """Remove a box from one layer of the cell."""
    shapes = cell.shapes(layout.layer(*LAYERS[layer]))
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)


def bottom_gap_box(layout, cell):
    """A box one contact pitch wide across the middle of the ring's bottom side."""
    ring = marker_box(layout, cell)
    middle = (ring.left + ring.right) // 2
    return db.Box(middle - units(PITCH / 2), ring.bottom, middle + units(PITCH / 2), ring.bottom + units(0.30))


def canvas_on(layout, cell):
    """A canvas that draws into an existing cell."""
    canvas = Canvas.__new__(Canvas)
    canvas.layout, canvas.cell = layout, cell
    return canvas


def add_gate(canvas, x, y):
    """A small GatPoly-over-Activ device with its lower left corner at (x, y)."""
    canvas.box("Activ", x, y + 0.1, x + 0.4, y + 0.5)
    canvas.box("GatPoly", x + 0.15, y, x + 0.25, y + 0.6)


# Closed rings

@pytest.mark.parametrize("kind, ring", [("nmos", "substrate"), ("pmos", "nwell")])
def test_closed_ring_passes(tmp_path, kind, ring):
    layout, _ = ringed(kind)
    verdicts = check(layout, tmp_path)
    assert [v.ring for v in verdicts] == [ring]
    assert failures(verdicts) == []


def test_every_drawn_corner_gap_closes(tmp_path):
    # Sweep the width and then the height over one pitch in grid steps, so that
    # every centring of a row and of a column occurs. A height of 1.055 um gives
    # the widest corner gap the drawing leaves, 0.35 um.
    layout = new_layout()
    canvas = Canvas(layout, "sweep")
    sizes = [(1.0 + 0.005 * step, 1.055) for step in range(69)]
    sizes += [(1.0, 1.0 + 0.005 * step) for step in range(69)]
    for index, (width, height) in enumerate(sizes):
        x, y = 3.0 * (index % 12), 3.0 * (index // 12)
        guard.draw_ring(canvas, "substrate", (x, y, x + width, y + height))
        add_gate(canvas, x + 0.3, y + 0.2)
    verdicts = check(layout, tmp_path)
    assert len(verdicts) == len(sizes)
    assert failures(verdicts) == []


# Open rings

def test_missing_contact_fails(tmp_path):
    layout, cell = ringed()
    row = bottom_row(layout, cell)
    cell.shapes(layout.layer(*LAYERS["Cont"])).erase(row[len(row) // 2])
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1
    assert ring_closure.OPEN in reasons[0] and "contact row" in reasons[0]
    assert "Activ" not in reasons[0] and "Metal1" not in reasons[0]


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_layer_cut_by_one_pitch_fails(tmp_path, layer):
    layout, cell = ringed("pmos")
    cut_layer(layout, cell, layer, bottom_gap_box(layout, cell))
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1
    assert f"{ring_closure.OPEN}, {layer} has a gap" in reasons[0]
    assert "contact row" not in reasons[0]


@pytest.mark.parametrize("gap, closes", [(0.395, True), (0.400, True), (0.405, False)])
def test_contact_gap_limit(tmp_path, gap, closes):
    # Replace a middle cut by a narrower one that leaves the given gap to its left
    # neighbour and abuts its right one. Twice the grow is the largest gap that closes.
    assert ring_closure.CONTACT_GROW == pytest.approx(0.20)
    layout, cell = ringed()
    row = bottom_row(layout, cell)
    middle = len(row) // 2
    left, right = row[middle - 1].box, row[middle + 1].box
    cuts = cell.shapes(layout.layer(*LAYERS["Cont"]))
    cuts.erase(row[middle])
    cuts.insert(db.Box(left.right + units(gap), left.bottom, right.left, left.top))
    reasons = failures(check(layout, tmp_path))
    if closes:
        assert reasons == []
    else:
        assert len(reasons) == 1 and ring_closure.OPEN in reasons[0] and "contact row" in reasons[0]


# Devices and markers

def test_ring_guarding_nothing_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "empty_ring")
    guard.draw_ring(canvas, "substrate", (0, 0, 2.0, 2.0))
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1 and "guards no device" in reasons[0]


def test_device_outside_the_ring_fails(tmp_path):
    layout, cell = ringed()
    ring = marker_box(layout, cell)
    add_gate(canvas_on(layout, cell), ring.right * DBU + 1.0, 0.0)
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1 and "outside every guard ring" in reasons[0]


def test_device_across_the_ring_fails(tmp_path):
    layout, cell = ringed()
    ring = marker_box(layout, cell)
    add_gate(canvas_on(layout, cell), ring.right * DBU - 0.3, 0.0)
    reasons = failures(check(layout, tmp_path))
    assert any("crosses the ring" in reason for reason in reasons)


def test_no_marker_fails(tmp_path):
    layout = new_layout()
    mos.draw(layout, "nmos", 2.0, 1.0, 3, ring=False)
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1 and "no ring marker" in reasons[0]


def test_marker_without_hole_fails(tmp_path):
    layout, cell = ringed()
    cell.shapes(layout.layer(*RING_MARKER)).insert(marker_box(layout, cell))
    reasons = failures(check(layout, tmp_path))
    assert "marker has 0 holes, not a band with one" in reasons


def test_unknown_marker_datatype_fails(tmp_path):
    layout, cell = ringed()
    cell.shapes(layout.layer(RING_MARKER[0], 7)).insert(db.Box(0, 0, 100, 100))
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1 and "no known ring kind" in reasons[0]


def test_two_top_cells_fail(tmp_path):
    layout, _ = ringed()
    layout.create_cell("stray")
    reasons = failures(check(layout, tmp_path))
    assert len(reasons) == 1 and "2 top cells" in reasons[0]


# Files and command

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    reasons = failures(ring_closure.check_paths([path]))
    assert len(reasons) == 1 and "can't check the file" in reasons[0]


def test_missing_file_fails(tmp_path):
    reasons = failures(ring_closure.check_paths([tmp_path / "absent.gds"]))
    assert len(reasons) == 1 and "no such file" in reasons[0]


def open_and_closed(tmp_path):
    """Two files, one with a closed ring and one with a contact missing."""
    closed = write(ringed()[0], tmp_path, "closed.gds")
    layout, cell = ringed()
    cell.shapes(layout.layer(*LAYERS["Cont"])).erase(bottom_row(layout, cell)[3])
    return closed, write(layout, tmp_path, "open.gds")


@pytest.mark.parametrize("order", ["closed first", "open first"])
def test_one_open_ring_fails_the_run(tmp_path, capsys, order):
    closed, opened = open_and_closed(tmp_path)
    paths = [closed, opened] if order == "closed first" else [opened, closed]
    assert ring_closure.main([str(p) for p in paths]) == 1
    out = capsys.readouterr().out
    assert out.count("PASS ") == 1 and out.count(ring_closure.OPEN) == 1
    assert "ring closure FAIL: 2 rings, 1 passed, 1 failures" in out


def test_folder_skips_files_without_marker(tmp_path, capsys):
    write(ringed("pmos")[0], tmp_path, "ringed.gds")
    bare = new_layout()
    mos.draw(bare, "nmos", 2.0, 1.0, 3)
    write(bare, tmp_path, "bare.gds")
    assert ring_closure.main([str(tmp_path)]) == 0
    assert "ring closure PASS: 1 rings, 1 passed, 0 failures" in capsys.readouterr().out


def test_folder_without_rings_fails(tmp_path):
    bare = new_layout()
    mos.draw(bare, "nmos", 2.0, 1.0, 3)
    write(bare, tmp_path, "bare.gds")
    assert ring_closure.main([str(tmp_path)]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert ring_closure.main([str(empty)]) == 1


def test_folder_with_garbled_file_fails(tmp_path):
    write(ringed()[0], tmp_path, "ringed.gds")
    (tmp_path / "garbled.gds").write_bytes(random.Random(11).randbytes(512))
    assert ring_closure.main([str(tmp_path)]) == 1


def test_crash_fails(tmp_path, monkeypatch, capsys):
    def broken(layout, path):
        raise RuntimeError("broken on purpose")

    path = write(ringed()[0], tmp_path)
    monkeypatch.setattr(ring_closure, "check_layout", broken)
    assert ring_closure.main([str(path)]) == 1
    assert "broken on purpose" in capsys.readouterr().out


def test_command_exit_status(tmp_path):
    closed, opened = open_and_closed(tmp_path)
    command = [sys.executable, "-m", "daylight_sense_cells.checks.ring_closure"]
    passing = subprocess.run(command + [str(closed)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(passing.stdout)
    assert passing.returncode == 0 and "ring closure PASS" in passing.stdout
    failing = subprocess.run(command + [str(opened)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(failing.stdout)
    assert failing.returncode == 1 and ring_closure.OPEN in failing.stdout
