"""Tests of the cell lookup in build"""

from types import SimpleNamespace

import klayout.db as db
import pytest

from daylight_sense_cells import blocks, build
from daylight_sense_cells.primitives import mos

BLOCK = "dsc_testblock"
DEVICE = ("nmos", 1.0, 0.45, 2)


def draw_block(layout):
    """One instance of a MOS primitive in a cell of the block's name."""
    cell = layout.create_cell(BLOCK)
    device = mos.draw(layout, *DEVICE)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    return cell


TEST_BLOCK = SimpleNamespace(
    parse=lambda name: {} if name == BLOCK else None,
    draw=draw_block,
    netlist_devices=lambda: mos.netlist_devices(*DEVICE),
    PORTS=mos.PORTS,
)


@pytest.fixture
def registered(monkeypatch):
    monkeypatch.setattr(blocks, "BLOCKS", (TEST_BLOCK,))


def test_block_is_built(registered, tmp_path):
    gds, spice = build.build_cell(BLOCK, tmp_path)
    print(f"built {gds} and {spice}")
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.cell(BLOCK) is not None
    assert f".subckt {BLOCK} D G S B" in spice.read_text().splitlines()


def test_primitive_is_found_before_a_block(monkeypatch):
    name = mos.cell_name(*DEVICE)
    greedy = SimpleNamespace(parse=lambda name: {}, draw=None, netlist_devices=None, PORTS=())
    monkeypatch.setattr(blocks, "BLOCKS", (greedy,))
    module, _ = build.find(name)
    assert module is mos


def test_unknown_cell_fails(registered):
    with pytest.raises(ValueError, match="no primitive or block draws a cell named 'dsc_unknown'"):
        build.find("dsc_unknown")


def test_block_registry_starts_empty():
    assert blocks.BLOCKS == ()
    with pytest.raises(ValueError, match="no block draws"):
        blocks.find(BLOCK)
