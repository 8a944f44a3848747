"""Tests of the input amplifier's schematic and its pair"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from daylight_sense_cells.blocks import amplifier
from test_bias_schematic import export

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = Path("xschem") / "dsc_amplifier.sch"
FAULT = ROOT / "tests" / "faults" / "pair_one_to_one.patch"
DEVICE = re.compile(r"^XM(A|B) (\S+) (\S+) (\S+) (\S+) sg13_hv_pmos w=(\S+)u l=(\S+)u ng=(\d+) m=1$", re.MULTILINE)


def pair_lines(netlist):
    """{name: (drain, gate, source, bulk, W, L, fingers)} of MA and MB in a netlist."""
    found = {match[1]: (match[2], match[3], match[4], match[5], float(match[6]), float(match[7]), int(match[8]))
             for match in DEVICE.finditer(Path(netlist).read_text())}
    if set(found) != {"A", "B"}:
        pytest.fail(f"{netlist} does not hold both MA and MB as kit sg13_hv_pmos lines")
    return found


def test_pair_devices_by_hand():
    # 6 and 13 units of W 2.5 um by L 2.0 um
    assert amplifier.pair_devices() == ((15.0, 2.0, 6), (32.5, 2.0, 13))
    assert amplifier.pair_devices("dsc_ppair_w1u0_l1u0_a1_b2_d1") == ((1.0, 1.0, 1), (2.0, 1.0, 2))


@pytest.mark.parametrize("cell", ["dsc_nmirror_w1u0_l10u0_r2_o2_d1", "dsc_ppair_w2u5_l2u0_a6", "nokit_pair"])
def test_pair_devices_of_another_cell_fail(cell):
    with pytest.raises(ValueError, match="no ratioed pair"):
        amplifier.pair_devices(cell)


def test_schematic_draws_the_pair_cell(tmp_path):
    devices = pair_lines(export(SCHEMATIC, tmp_path))
    print(devices)
    expected_a, expected_b = amplifier.pair_devices()
    assert devices["A"][4:] == expected_a
    assert devices["B"][4:] == expected_b

    # B is the diode at VOUT_S, A drives X from VIN_S, one well on VOUT_S
    assert devices["B"][:4] == ("Y", "Y", "VOUT_S", "VOUT_S")
    assert devices["A"][:4] == ("X", "Y", "VIN_S", "VOUT_S")


def test_fault_redraws_the_pair_at_one_to_one(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH, so the fault cannot be applied")
    copy = tmp_path / "copy"
    (copy / "xschem").mkdir(parents=True)
    (copy / "daylight_sense_cells" / "blocks").mkdir(parents=True)
    shutil.copy(ROOT / SCHEMATIC, copy / SCHEMATIC)
    shutil.copy(ROOT / "daylight_sense_cells" / "blocks" / "amplifier.py", copy / "daylight_sense_cells" / "blocks")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # Both the schematic and the layout's pair cell come out at 1:1
    assert 'PAIR_CELL = "dsc_ppair_w2u5_l2u0_a6_b6_d1"' in (copy / "daylight_sense_cells" / "blocks" / "amplifier.py").read_text()
    devices = pair_lines(export(copy / SCHEMATIC, tmp_path))
    assert devices["A"][4:] == devices["B"][4:] == (15.0, 2.0, 6)
