"""Tests of the n-well tie contact count check"""

import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from daylight_sense_cells.checks import well_ties
from daylight_sense_cells.primitives import mos
from daylight_sense_cells.tech import DBU, LAYERS, RING_KIND_DATATYPE, RING_MARKER, rule

ROOT = Path(__file__).resolve().parents[1]

# Cuts in each row of a drawn tie
COLUMNS = 80


def units(microns):
    return int(round(microns / DBU))


def new_cell(name="wells"):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def draw_cuts(layout, cell, left, bottom, count):
    """A grid of count cuts at the contact pitch, COLUMNS to a row; returns the grid's box in dbu."""
    size, pitch = units(rule("Cnt.a")), units(rule("Cnt.a") + rule("Cnt.b"))
    shapes = cell.shapes(layer(layout, "Cont"))
    for index in range(count):
        row, column = divmod(index, COLUMNS)
        x, y = left + column * pitch, bottom + row * pitch
        shapes.insert(db.Box(x, y, x + size, y + size))
    columns = min(count, COLUMNS)
    rows = math.ceil(count / COLUMNS)
    return db.Box(left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size)


def draw_tie(layout, cell, x, y, count, implant=None):
    """Activ with count cuts, lower left at (x, y) um, under an optional implant; returns the Activ box."""
    enclosure = units(rule("Cnt.c"))
    cuts = draw_cuts(layout, cell, units(x) + enclosure, units(y) + enclosure, count)
    activ = cuts.enlarged(enclosure, enclosure)
    cell.shapes(layer(layout, "Activ")).insert(activ)
    if implant:
        cell.shapes(layer(layout, implant)).insert(activ.enlarged(units(rule("pSD.c")), units(rule("pSD.c"))))
    return activ


def draw_well(layout, cell, x, y, count):
    """An n-well around one N+ tie with count cuts; returns the well's place as the check prints it."""
    tie = draw_tie(layout, cell, x, y, count)
    well = tie.enlarged(units(rule("NW.e1")), units(rule("NW.e1")))
    cell.shapes(layer(layout, "NWell")).insert(well)
    return f"({well.left * DBU:.3f}, {well.bottom * DBU:.3f})..({well.right * DBU:.3f}, {well.top * DBU:.3f}) um"


def write(layout, folder, name="wells.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def check(layout, folder, name="wells.gds"):
    """Write a layout and return the verdicts of its file."""
    verdicts = well_ties.check_paths([write(layout, folder, name)])
    for verdict in verdicts:
        print(verdict.line())
    return verdicts


def counts(verdicts):
    return [v.count for v in verdicts if v.count is not None]


# Limit

@pytest.mark.parametrize("count, passes", [(4000, True), (4001, False)])
def test_limit(tmp_path, count, passes):
    assert well_ties.LIMIT == 4000
    layout, cell = new_cell()
    draw_well(layout, cell, 0.0, 0.0, count)
    verdicts = check(layout, tmp_path)
    assert counts(verdicts) == [count]
    assert [v.passed for v in verdicts] == [passes]


@pytest.mark.parametrize("failing_first", [True, False])
@pytest.mark.parametrize("failing_side", ["left", "right"])
def test_one_well_above_the_limit_fails_the_file(tmp_path, capsys, failing_first, failing_side):
    layout, cell = new_cell()
    x = {"left": 0.0, "right": 40.0}
    passing_side = "right" if failing_side == "left" else "left"
    wells = [(x[failing_side], 4001), (x[passing_side], 3999)]
    if not failing_first:
        wells.reverse()
    places = {count: draw_well(layout, cell, left, 0.0, count) for left, count in wells}
    path = write(layout, tmp_path)

    assert well_ties.main([str(path)]) == 1
    out = capsys.readouterr().out
    print(out)
    failing = [line for line in out.splitlines() if line.startswith("FAIL ")]
    assert len(failing) == 1
    assert places[4001] in failing[0] and "4001 single cuts" in failing[0]
    assert out.count("PASS ") == 1 and places[3999] in out
    assert "well ties FAIL: 2 n-wells, 1 failures, largest count 4001" in out


# What counts

def test_only_cuts_on_n_plus_inside_the_well_count(tmp_path):
    layout, cell = new_cell()
    tie = draw_tie(layout, cell, 0.0, 0.0, 5)
    source = draw_tie(layout, cell, 3.0, 0.0, 7, implant="pSD")
    draw_tie(layout, cell, 20.0, 0.0, 9)

    # Draw one well over the N+ tie and the P+ source or drain
    well = (tie + source).enlarged(units(rule("NW.e1")), units(rule("NW.e1")))
    cell.shapes(layer(layout, "NWell")).insert(well)
    assert counts(check(layout, tmp_path)) == [5]


def test_abutting_and_partial_cuts(tmp_path):
    layout, cell = new_cell()
    draw_well(layout, cell, 0.0, 0.0, 1)
    cuts = cell.shapes(layer(layout, "Cont"))
    size = units(rule("Cnt.a"))

    # Abut two cuts, half on the tie and half off it
    tie = cell.bbox_per_layer(layer(layout, "Activ"))
    cuts.insert(db.Box(tie.right - size // 2, tie.bottom, tie.right + size // 2, tie.bottom + size))
    cuts.insert(db.Box(tie.right - size // 2, tie.bottom + size, tie.right + size // 2, tie.bottom + 2 * size))

    # Touch the tie's edge with a cut of no overlap
    cuts.insert(db.Box(tie.left - size, tie.bottom, tie.left, tie.bottom + size))
    assert counts(check(layout, tmp_path)) == [3]


def ring_hand_count(layout, cell):
    """Cuts of an n-well ring of default width, from its marker and the contact rules."""
    marker = cell.bbox_per_layer(layout.layer(RING_MARKER[0], RING_KIND_DATATYPE["nwell"]))
    size, space, enclosure = (units(rule(name)) for name in ("Cnt.a", "Cnt.b", "Cnt.c"))
    band = size + 2 * enclosure
    pitch = size + space

    # Count the rows, which span the outer width
    row = (marker.width() - 2 * enclosure + space) // pitch

    # Count the columns, which start Cnt.b past the row cuts
    column_enclosure = enclosure + size + space - band
    column = (marker.height() - 2 * band - 2 * column_enclosure + space) // pitch
    print(f"ring {marker.width() * DBU:.3f} um by {marker.height() * DBU:.3f} um: "
          f"rows of {row} cuts, columns of {column} cuts")
    return 2 * row + 2 * column


def test_count_of_a_ringed_pmos(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = mos.draw(layout, "pmos", 2.0, 1.0, 3, ring=True)
    hand = ring_hand_count(layout, cell)

    # Cross-check by the drawn cuts that sit in the ring's marker band
    marker = db.Region(cell.shapes(layout.layer(RING_MARKER[0], RING_KIND_DATATYPE["nwell"])))
    in_band = sum(1 for shape in cell.shapes(layer(layout, "Cont")).each()
                  if (db.Region(shape.box) - marker).is_empty())
    print(f"hand count {hand}, cuts in the ring band {in_band}")
    assert in_band == hand
    assert counts(check(layout, tmp_path)) == [hand]


# Files and command

def test_no_n_well_passes(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    mos.draw(layout, "nmos", 2.0, 1.0, 3, ring=True)
    verdicts = check(layout, tmp_path)
    assert len(verdicts) == 1 and verdicts[0].passed and "no n-well" in verdicts[0].reason


def test_two_top_cells_fail(tmp_path):
    layout, cell = new_cell()
    draw_well(layout, cell, 0.0, 0.0, 4)
    layout.create_cell("stray")
    verdicts = check(layout, tmp_path)
    assert len(verdicts) == 1 and not verdicts[0].passed and "2 top cells" in verdicts[0].reason


def test_missing_file_fails(tmp_path, capsys):
    assert well_ties.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(5).randbytes(4096))
    assert well_ties.main([str(path)]) == 1
    assert "can't check the file" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path, capsys):
    assert well_ties.main([str(tmp_path)]) == 1
    assert "holds no GDS file" in capsys.readouterr().out


def test_command_exit_status(tmp_path):
    command = [sys.executable, "-m", "daylight_sense_cells.checks.well_ties"]
    for count, status in ((4000, 0), (4001, 1)):
        layout, cell = new_cell()
        draw_well(layout, cell, 0.0, 0.0, count)
        path = write(layout, tmp_path, f"well_{count}.gds")
        run = subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
        print(run.stdout)
        assert run.returncode == status
        assert f"largest count {count}" in run.stdout
