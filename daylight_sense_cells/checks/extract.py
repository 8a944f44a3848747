"""Flat Magic extraction of a layout."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

MAGIC_SCRIPT = """\
gds readonly true
gds read {{{gds}}}
load {top}
extract all
ext2spice lvs
ext2spice merge none
ext2spice
quit -noprompt
"""


class ExtractError(Exception):
    """A layout that cannot be extracted: missing, unreadable, or a failing tool."""


def check_layout(gds, top):
    """Read a GDS; refuse a missing or unreadable one, or one without the named cell."""
    path = Path(gds)
    if not path.is_file():
        raise ExtractError(f"missing layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise ExtractError(f"cannot read layout {gds}: {problem}") from problem
    if not layout.has_cell(top):
        raise ExtractError(f"layout {gds} has no cell {top}")
    return layout


def flat_copy(gds, top, folder):
    """Write the named cell flattened into the run folder; return the copy's path.

    Magic extracts each cell of a hierarchy on its own, and a device whose
    ThickGateOx or well lies in a parent cell then comes out wrong. Both
    layouts are therefore extracted flat.
    """
    layout = check_layout(gds, top)
    cell = layout.cell(top)

    # Drop the labels of child cells, so that only the top cell's ports name nets
    for child in layout.each_cell():
        if child.cell_index() == cell.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = child.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    cell.flatten(-1, True)
    path = Path(folder) / "flat.gds"
    layout.write(str(path))
    return path


def magic_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set")
    rcfile = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractError("no Magic start-up file for the kit at $PDK_ROOT/ihp-sg13g2/libs.tech/magic")
    return rcfile


def run_magic(gds, top, folder):
    """Extract one layout flat with Magic in its own folder; return the SPICE and .ext texts."""
    check_layout(gds, top)
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = flat_copy(gds, top, folder)
    netlist = folder / f"{top}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=flat.resolve(), top=top))
    log = folder / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), script.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError(f"magic failed on {gds} with exit code {result.returncode}; see {log}")
    extraction = folder / f"{top}.ext"
    if not netlist.is_file() or not extraction.is_file():
        raise ExtractError(f"magic wrote no netlist for {gds}; see {log}")
    return netlist.read_text(), extraction.read_text()
