"""Tests of the bias schematic"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from daylight_sense_cells.checks import netlist_compare

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = Path("xschem") / "dsc_bias.sch"
REFERENCE = Path(__file__).parent / "cases" / "bias" / "dsc_bias_before_redraw.spice"
CELL = "dsc_bias"
XSCHEMRC = Path("ihp-sg13g2") / "libs.tech" / "xschem" / "xschemrc"


def export(schematic, folder):
    """Export a schematic's netlist with the command of make schematics; fail when a tool or the kit is missing."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on the PATH, so the schematic cannot be exported")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's xschemrc cannot be read")
    rcfile = Path(os.environ["PDK_ROOT"]) / XSCHEMRC
    if not rcfile.is_file():
        pytest.fail(f"the kit's xschemrc is missing: {rcfile}")

    # xschem stops early when it has no user folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    name = Path(schematic).stem
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), "-N", f"{name}.spice", str(schematic)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    netlist = Path(folder) / f"{name}.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        pytest.fail(f"xschem wrote no netlist of {schematic} (exit code {result.returncode}): "
                    f"{(result.stdout + result.stderr)[-2000:]}")
    print(f"exported {schematic} -> {netlist}")
    return netlist


def reference_text():
    return REFERENCE.read_text()


def write(folder, text):
    path = Path(folder) / "netlist.spice"
    path.write_text(text)
    return path


def test_schematic_matches_reference(tmp_path):
    netlist = export(SCHEMATIC, tmp_path)
    passed, message = netlist_compare.check(CELL, REFERENCE, netlist)
    print(message)
    assert passed, message


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="xschem is not on the PATH"):
        export(SCHEMATIC, tmp_path)


def test_renamed_internal_nets_pass(tmp_path):
    text = reference_text()
    for index, net in enumerate(["NA", "NB", "NR", "NV", "NW", "X", "REF", "PD", "ARM", "NO1", "NO4", "NN1", "NN4"]):
        text = re.sub(rf"(?<=\s){net}(?=\s)", f"net{index + 1}", text)

    # Reverse the device order too
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    text = "\n".join(others[:-1] + devices[::-1] + others[-1:]) + "\n"
    assert "REF" not in text.split(".subckt")[1]
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert passed, message


def test_changed_width_fails(tmp_path):
    text = reference_text().replace("XMN2 NA VBN NR VSS sg13_hv_nmos w=192u", "XMN2 NA VBN NR VSS sg13_hv_nmos w=191u")
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert not passed
    assert "2 of sg13_hv_nmos l=48u m=1 ng=48 w=192u in the reference, 1 in the netlist" in message
    assert "0 of sg13_hv_nmos l=48u m=1 ng=48 w=191u in the reference, 1 in the netlist" in message


def test_mirror_unit_before_resize_fails(tmp_path):
    # The reference holds the enlarged mirror devices, so the earlier 8/8 um unit must not pass
    text = reference_text().replace("XMP1 VBP VBP VDD VDD sg13_hv_pmos w=24u l=24u ng=6", "XMP1 VBP VBP VDD VDD sg13_hv_pmos w=8u l=8u ng=2")
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert not passed
    assert "3 of sg13_hv_pmos l=24u m=1 ng=6 w=24u in the reference, 2 in the netlist" in message


def test_swapped_drains_fail(tmp_path):
    # Drains of two identical devices on the same gate and source may swap
    # without changing the circuit, so the case swaps those of the two
    # cascodes of the core, which differ
    text = reference_text()
    text = text.replace("XMP4 VBN VCP NB VDD", "XMP4 VBP VCP NB VDD").replace("XMN4 VBP VCN NA VSS", "XMN4 VBN VCN NA VSS")
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert not passed
    assert "no renaming of the internal nets" in message
    assert "XMP4, XMN4 of the reference have no counterpart" in message


def test_identical_devices_may_swap_drains(tmp_path):
    text = reference_text().replace("XMP1 VBP VBP VDD", "XMP1 NB VBP VDD").replace("XMP2 NB VBP VDD", "XMP2 VBP VBP VDD")
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert passed, message


def test_reordered_ports_fail(tmp_path):
    text = reference_text().replace(".subckt dsc_bias VDD VSS IBP1 IBP4", ".subckt dsc_bias VDD VSS IBP4 IBP1")
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert not passed
    assert "ports" in message


def test_renamed_port_fails(tmp_path):
    text = reference_text().replace("XMPC1 IBP1 VCP", "XMPC1 OUT1 VCP")
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert not passed


@pytest.mark.parametrize("line, replacement", [
    ("XMP1 VBP VBP VDD VDD sg13_hv_pmos", "XMP1 VBP VBP VDD sg13_hv_pmos"),
    ("XMP1 VBP VBP VDD VDD sg13_hv_pmos", "MP1 VBP VBP VDD VDD sg13_hv_pmos"),
    ("XMP1 VBP VBP VDD VDD sg13_hv_pmos", "R9 VBP VSS 1meg\nXMP1 VBP VBP VDD VDD sg13_hv_pmos"),
    (".ends", ""),
])
def test_garbled_netlist_fails(tmp_path, line, replacement):
    text = reference_text().replace(line, replacement)
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, text))
    assert not passed
    assert "cannot read" in message


def test_missing_file_fails(tmp_path):
    passed, message = netlist_compare.check(CELL, REFERENCE, tmp_path / "absent.spice")
    assert not passed
    assert "missing" in message
    passed, message = netlist_compare.check(CELL, tmp_path / "absent.spice", REFERENCE)
    assert not passed


def test_empty_cell_fails(tmp_path):
    empty = write(tmp_path, ".subckt dsc_bias VDD VSS\n.ends\n")
    passed, message = netlist_compare.check(CELL, empty, empty)
    assert not passed
    assert "no kit device" in message


def ring(lengths):
    """Resistor rings of the given lengths on internal nets, all of one size."""
    lines, count = [".subckt rings VSS"], 0
    for ring_index, length in enumerate(lengths):
        for step in range(length):
            count += 1
            lines.append(f"XR{count} n{ring_index}_{step} n{ring_index}_{(step + 1) % length} VSS rhigh w=0.5u l=10u b=0 m=1")
    return "\n".join(lines + [".ends"]) + "\n"


def test_rings_that_refinement_cannot_split():
    # Every net of either circuit touches one resistor's first and one's
    # second terminal, so only the search over pairings tells them apart
    assert netlist_compare.compare("rings", ring([6]), ring([3, 3]))
    assert netlist_compare.compare("rings", ring([3, 3]), ring([6]))
    assert netlist_compare.compare("rings", ring([3, 3]), ring([3, 3])) == []


def test_text_that_is_no_netlist_fails(tmp_path):
    passed, message = netlist_compare.check(CELL, REFERENCE, write(tmp_path, "\x00\x01 this is no netlist\n"))
    assert not passed
    assert "cannot read" in message
