"""Shared bench parts and the benches that include them"""

import re
import shutil
from pathlib import Path

import pytest

from daylight_sense_cells import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The parts each bench includes, and the lines that only a part may hold
USERS = {
    "bias": ["bias_held.inc", "transient.inc"],
    "startup": ["bias_held.inc", "transient.inc"],
    "offset": ["bias_held.inc", "transient.inc"],
    "window": ["bias_held.inc", "transient.inc", "stage_code.inc"],
}
OWN_LINES = {
    "bias_held.inc": re.compile(r"(?i)^(vib[pn]\d|xbias\s|\.nodeset\b)"),
    "stage_code.inc": re.compile(r"(?i)^vseln?\d"),
    "transient.inc": re.compile(r"(?i)^(optran\b|\.options?\b)"),
}


def includes(text):
    """The files that a deck includes by a relative path, in order."""
    return re.findall(r"(?im)^\.include\s+(\S+\.inc)\s*$", text)


@pytest.mark.parametrize("bench", sorted(USERS))
def test_bench_includes_its_parts_and_holds_no_copy(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    print(f"{bench}: includes {includes(text)}")
    assert includes(text) == USERS[bench]
    for part in USERS[bench]:
        copied = [line for line in text.splitlines() if OWN_LINES[part].match(line.strip())]
        assert not copied, f"{bench}.sp holds its own copy of {part}: {copied}"


def test_transient_options_come_before_the_bench_control_section():
    for bench in USERS:
        text = (BENCHES / f"{bench}.sp").read_text()
        assert text.index(".include transient.inc") < text.index(".control"), bench


def run_part(tmp_path, part, lines, names):
    """Run a deck that includes one part; return its figures."""
    shutil.copy(BENCHES / part, tmp_path / part)
    result = ngspice.run("\n".join([f"* {part} test", *lines, ".end"]) + "\n", tmp_path)
    print(result.log[-1500:])
    assert result.failure is None, result.failure
    return ngspice.figures(result.log, names)


@pytest.mark.parametrize("code", [0, 5, 6, 12])
def test_stage_code_turns_on_the_stages_up_to_the_code(tmp_path, code):
    # Each select line loads a resistor, so every source is on a closed path
    loads = [f"R{name}{stage} {name}{stage} 0 1Meg" for stage in range(1, 13) for name in ("sel", "seln")]
    control = [".control", "op"]
    for stage in range(1, 13):
        control += [f"let sel{stage}_v = v(sel{stage})", f"print sel{stage}_v",
                    f"let seln{stage}_v = v(seln{stage})", f"print seln{stage}_v"]
    names = [f"{name}{stage}_v" for stage in range(1, 13) for name in ("sel", "seln")]
    lines = [".param vdd = 2.0", f".param code = {code}", ".include stage_code.inc", *loads, *control, ".endc"]
    figures = run_part(tmp_path, "stage_code.inc", lines, names)
    for stage in range(1, 13):
        on = stage <= code
        assert figures[f"sel{stage}_v"] == pytest.approx(2.0 if on else 0.0, abs=1e-9)
        assert figures[f"seln{stage}_v"] == pytest.approx(0.0 if on else 2.0, abs=1e-9)


def test_stage_code_without_its_parameter_fails(tmp_path):
    shutil.copy(BENCHES / "stage_code.inc", tmp_path / "stage_code.inc")
    deck = "\n".join(["* stage code without code", ".param vdd = 2.0", ".include stage_code.inc",
                      "Rload sel1 0 1Meg", ".control", "op", "print v(sel1)", ".endc", ".end"]) + "\n"
    result = ngspice.run(deck, tmp_path)
    print(result.log[-1500:])
    assert result.failure is not None
    assert "Undefined parameter [code]" in result.log


def test_held_bias_block_without_its_part_fails(tmp_path):
    # A deck whose include is missing must not run on without the block
    deck = "\n".join(["* held bias block missing", ".param vdd = 2.0", "Vbias vddb 0 {vdd}",
                      ".include bias_held.inc", ".control", "op", "print i(vibp1)", ".endc", ".end"]) + "\n"
    result = ngspice.run(deck, tmp_path)
    print(result.log[-1500:])
    assert result.failure is not None
    assert "bias_held.inc" in result.log
