"""Tests of the ngspice runner"""

from pathlib import Path

import pytest

from daylight_sense_cells import ngspice
from daylight_sense_cells.ngspice import FigureError, NgspiceError

GOOD = """Circuit: * divider
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout = 1.100000e+00
iin = -1.10000e-03
"""

# 3.3 V over 2 kOhm and 1 kOhm: 3.3 x 1 / 3 = 1.1 V, 3.3 V / 3 kOhm = 1.1 mA
DIVIDER = """* divider
Vin in 0 3.3
R1 in out 2k
R2 out 0 1k
.control
op
let vout = v(out)
let iin = i(vin)
print vout iin
.endc
.end
"""


def test_reads_named_figures():
    assert ngspice.figures(GOOD, ["vout", "iin"]) == {"vout": pytest.approx(1.1), "iin": pytest.approx(-1.1e-3)}
    assert ngspice.figures(GOOD, ["vout"]) == {"vout": pytest.approx(1.1)}


def test_reads_every_figure_without_names():
    assert set(ngspice.figures(GOOD)) == {"vout", "iin"}


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf", "1e999", "1.1 V", "1.1.0", "", "1.1,0.0"])
@pytest.mark.parametrize("names", [None, ["vout", "iin"]], ids=["every", "named"])
def test_garbled_figure_fails(bad, names):
    text = GOOD.replace("vout = 1.100000e+00", f"vout = {bad}")
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figures(text, names)


def test_garbled_line_of_another_figure_is_left_alone():
    text = GOOD + "note = two words\n"
    assert ngspice.figures(text, ["vout"]) == {"vout": pytest.approx(1.1)}
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figures(text)


@pytest.mark.parametrize("names", [None, ["vout", "iin"]], ids=["every", "named"])
def test_repeated_figure_fails(names):
    with pytest.raises(FigureError, match="vout printed twice"):
        ngspice.figures(GOOD + "vout = 1.1\n", names)


@pytest.mark.parametrize("dropped", ["vout = 1.100000e+00\n", "iin = -1.10000e-03\n", GOOD])
def test_missing_figure_fails(dropped):
    with pytest.raises(FigureError, match="not printed"):
        ngspice.figures(GOOD.replace(dropped, ""), ["vout", "iin"])


@pytest.mark.parametrize("copies, passes", [(1, False), (2, True), (3, False)])
def test_figure_lists_take_the_listed_count(copies, passes):
    text = "gain = 2.0\n" * copies + "gain_db = 6.0\n"
    names = ["gain", "gain", "gain_db"]
    if passes:
        assert ngspice.figure_lists(text, names) == {"gain": [2.0, 2.0], "gain_db": [6.0]}
    else:
        with pytest.raises(FigureError, match=f"gain printed {copies} times, expected 2"):
            ngspice.figure_lists(text, names)


def test_figure_lists_fail_on_a_garbled_line():
    with pytest.raises(FigureError, match="garbled"):
        ngspice.figure_lists("gain = 2.0\ngain = nan\n", ["gain", "gain"])


@pytest.mark.parametrize("line", ["Error: no such vector vout", "fatal: out of memory", "Warning: gmin stepping failed",
                                  "doAnalyses: Too many iterations without convergence", "  Error on line 3 :"])
def test_error_lines_are_found(line):
    assert ngspice.errors(GOOD + line + "\n") == [line.strip()]


def test_clean_log_has_no_errors():
    assert ngspice.errors(GOOD) == []


@pytest.mark.parametrize("line", ["errors = 0", "errors_low = 2.000000e+00", "fatality = 1"])
def test_figures_named_like_errors_are_no_errors(line):
    assert ngspice.errors(GOOD + line + "\n") == []


def test_failure_names_the_deck_and_the_first_errors(tmp_path):
    assert ngspice.Result(tmp_path / "a.sp", 0, GOOD, []).failure is None
    message = ngspice.Result(tmp_path / "a.sp", 1, "", ["Error: one", "Error: two"]).failure
    assert message == f"ngspice failed (1) on {tmp_path / 'a.sp'}: Error: one; Error: two"
    assert ngspice.Result(tmp_path / "a.sp", 0, "", ["Error: one"]).failure


def test_deck_body_drops_title_and_end(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nR1 a 0 1k\n.END\n")
    assert ngspice.deck_body(deck) == ["R1 a 0 1k"]


@pytest.mark.parametrize("text", ["* bench\nR1 a 0 1k\n", "* bench\n.end\nR1 a 0 1k\n.end\n"])
def test_deck_without_one_end_fails(tmp_path, text):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    with pytest.raises(NgspiceError, match=".end lines"):
        ngspice.deck_body(deck)


def test_missing_kit_or_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.run(DIVIDER, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="start-up file is missing"):
        ngspice.run(DIVIDER, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on the PATH"):
        ngspice.run(DIVIDER, tmp_path)
    assert not (tmp_path / "run.sp").exists()


def test_divider_by_hand(tmp_path):
    folder = tmp_path / "divider"
    print(f"running ngspice on the divider in {folder}")
    result = ngspice.run(DIVIDER, folder, "divider.sp")
    assert not result.failure, result.failure
    found = ngspice.figures(result.log, ["vout", "iin"])
    print(f"vout {found['vout']:.6f} V, iin {found['iin'] * 1e3:.6f} mA")
    assert found["vout"] == pytest.approx(1.1, rel=1e-6)
    assert found["iin"] == pytest.approx(-1.1e-3, rel=1e-6)

    # Check the run folder
    assert (folder / ".spiceinit").read_text().endswith("\nset num_threads=1\n")
    assert (folder / "divider.log").read_text() == result.log


def test_environment_has_one_thread(tmp_path):
    environment = ngspice.prepare(tmp_path)
    assert (environment["PDK"], environment["OMP_NUM_THREADS"]) == ("ihp-sg13g2", "1")
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path)


def test_deck_with_an_error_fails(tmp_path):
    result = ngspice.run(DIVIDER.replace("R2 out 0 1k", "R2 out 0 1k\n.nosuchcard"), tmp_path)
    print(f"exit code {result.returncode}, ngspice errors: {result.errors[:3]}")
    assert result.failure and result.errors
    with pytest.raises(FigureError):
        ngspice.figures(result.log, ["vout"])


def test_deck_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.write_deck(tmp_path, "deck", ["* title"], [tmp_path / "absent.spice"], [])


def test_deck_holds_header_includes_and_body(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    deck = ngspice.write_deck(tmp_path, "deck", ["* title"], [netlist], ["R1 a 0 1k"])
    lines = deck.read_text().splitlines()
    assert lines[0] == "* title" and lines[1] == f'.include "{netlist}"' and lines[-1] == ".end"


def stepping_result(log):
    return ngspice.Result(Path("run.sp"), 0, log, ngspice.errors(log))


def test_completed_stepping_is_resolved():
    log = GOOD + "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    assert ngspice.unresolved(stepping_result(log)) == []


def test_stepping_without_completion_stays():
    log = GOOD + "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
    assert ngspice.unresolved(stepping_result(log)) == ["Warning: Dynamic gmin stepping failed",
                                                        "Warning: True gmin stepping failed"]


def test_each_completion_resolves_one_warning():
    log = GOOD + ("Warning: Dynamic gmin stepping failed\n" * 2) + "Note: True gmin stepping completed\n"
    assert ngspice.unresolved(stepping_result(log)) == ["Warning: Dynamic gmin stepping failed"]


def test_other_errors_stay_beside_resolved_stepping():
    log = GOOD + "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nError: no such vector vout\n"
    assert ngspice.unresolved(stepping_result(log)) == ["Error: no such vector vout"]
