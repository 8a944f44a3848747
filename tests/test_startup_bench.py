"""Start-up time of the bias block's startup bench"""

import shutil
from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.ngspice import FigureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sp"
INCLUDES = ["bias_held.inc", "transient.inc"]

# Output ramp of the stand-in: flat until RAMP_START, linear to its end
# current at RAMP_END, then flat to the end of the 25 ms run
RAMP_START = 1e-3
RAMP_END = 11e-3
FLOOR = 0.45e-9
FINAL_SHARE = 0.9
TIME_TOLERANCE_MS = 0.05

# The stand-in keeps the injection switches as kit devices, so the bench's
# device probes find them, and holds every net that the bench sets through
# 1 GOhm. An ideal current source stands in for the core.
STAND_IN = """.subckt dsc_bias VDD VSS IBP1 IBP4 IBN1 IBN4 VBP VBN VCP VCN
Iout VDD IBP1 PWL(0 0 {start} 0 {end} {current} 25m {current})
XMS1 VBN X VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMS2 VCN X VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
RX X VDD 1g
RNB NB VDD 1g
RNV NV VDD 1g
RNA NA VSS 1g
RNW NW VSS 1g
RREF REF VDD 1g
RPD PD VDD 1g
RARM ARM VSS 1g
RVBP VBP VDD 1g
RVCP VCP VDD 1g
RVBN VBN VSS 1g
RVCN VCN VSS 1g
.ends dsc_bias
"""


def crossing_ms(level, current):
    """Time at which the stand-in's ramp reaches level, in ms."""
    return (RAMP_START + (RAMP_END - RAMP_START) * level / current) * 1e3


def expected_ms(current):
    """The later of the 90 % crossing and the floor crossing, in ms."""
    return max(crossing_ms(FINAL_SHARE * current, current), crossing_ms(FLOOR, current))


def run_stand_in(folder, current):
    """Run the bench on a stand-in whose output ends at current; return the ngspice result."""
    netlist = Path(folder) / "stand_in.spice"
    netlist.write_text(STAND_IN.format(start=RAMP_START, end=RAMP_END, current=current))
    header = [f"* Startup bench on a stand-in ending at {current * 1e9:g} nA",
              ".lib cornerMOShv.lib mos_tt", ".temp 27", ".param vdd=2.0"]

    # Copy the bench parts that the deck includes by a relative path
    for name in INCLUDES:
        shutil.copy(ROOT / "benches" / name, Path(folder) / name)

    deck = ngspice.write_deck(folder, "startup_stand_in", header, [netlist], ngspice.deck_body(BENCH))
    return ngspice.run_deck(deck)


@pytest.mark.parametrize("current", [1.0e-9, 0.46e-9, 0.4501e-9])
def test_time_is_the_later_crossing(tmp_path, current):
    result = run_stand_in(tmp_path, current)
    assert not result.failure, result.failure
    found = ngspice.figures(result.log, ["t_ms", "ib_na"])
    print(f"end current {current * 1e9:g} nA: t_ms {found['t_ms']:.4f}, expected {expected_ms(current):.4f}")
    assert found["ib_na"] == pytest.approx(current * 1e9, rel=1e-3)
    assert found["t_ms"] == pytest.approx(expected_ms(current), abs=TIME_TOLERANCE_MS)


def test_cases_cover_both_orders():
    # At 1 nA the 90 % crossing is the later one, at 0.46 nA the floor's
    assert crossing_ms(FINAL_SHARE * 1.0e-9, 1.0e-9) > crossing_ms(FLOOR, 1.0e-9)
    assert crossing_ms(FLOOR, 0.46e-9) > crossing_ms(FINAL_SHARE * 0.46e-9, 0.46e-9)


@pytest.mark.parametrize("current", [0.4499e-9, 0.15e-9, 0.0])
def test_core_below_the_floor_prints_no_time(tmp_path, current):
    result = run_stand_in(tmp_path, current)
    print(f"end current {current * 1e9:g} nA: exit code {result.returncode}, errors {result.errors[:3]}")
    assert result.failure
    assert "t_floor" in " ".join(result.errors)
    with pytest.raises(FigureError, match="t_ms"):
        ngspice.figures(result.log, ["t_ms"])
