"""Tests of the sense path current-density check"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from daylight_sense_cells.checks import current_path
from daylight_sense_cells.checks.current_path import Level, PathError, judge
from daylight_sense_cells.primitives import sense_array
from daylight_sense_cells.primitives.draw import Canvas
from daylight_sense_cells.tech import DBU

ROOT = Path(__file__).resolve().parents[1]


def signed_off_arrays():
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    return [cell for cell in cells if sense_array.parse(cell)]


ARRAYS = signed_off_arrays()


# Judge levels just either side of each limit at 1.1 mA
@pytest.mark.parametrize("level, passes", [
    (Level("Cont", 3), False),
    (Level("Cont", 4), True),
    (Level("Via1", 2), False),
    (Level("Via1", 3), True),
    (Level("TopVia1", 0), False),
    (Level("TopVia1", 1), True),
    (Level("Metal1", 3, 0.2), False),
    (Level("Metal1", 4, 0.2), True),
    (Level("Metal1", 1, 1.095), False),
    (Level("Metal1", 1, 1.105), True),
    (Level("Metal1", 10, 0.155), False),
    (Level("Metal2", 1, 0.545), False),
    (Level("Metal2", 1, 0.555), True),
    (Level("Metal2", 2, 0.25), True),
    (Level("Metal3", 1, 0.545), False),
    (Level("Metal4", 1, 0.555), True),
    (Level("Metal5", 1, 0.545), False),
    (Level("TopMetal1", 1, 1.635), False),
    (Level("TopMetal1", 1, 1.64), True),
])
def test_level_against_its_limit(level, passes):
    failures = judge([level])
    print(level, failures)
    assert (not failures) == passes


def test_one_weak_level_fails_in_either_order():
    strong, weak = Level("Via2", 10), Level("Via2", 2)
    assert len(judge([strong, weak])) == 1
    assert len(judge([weak, strong])) == 1


@pytest.mark.parametrize("cell", ARRAYS)
def test_signed_off_array_carries_the_peak_current(cell):
    name, report = current_path.check_layout(ROOT / "build" / "gds" / f"{cell}.gds")
    for net, (levels, failures) in report.items():
        for level in levels:
            print(name, net, level.layer, level.count, level.width, f"{level.capacity_ma():.2f} mA")
        assert len(levels) == 12
        assert not failures, failures


def test_narrow_strap_in_a_drawn_array_fails(tmp_path, monkeypatch):
    """Eleven straps of 0.5 um carry 11 mA at 2 mA per um, so 11.01 mA is just past them."""
    monkeypatch.setattr(sense_array, "STRAP_WIDTH", 0.5)
    layout = db.Layout()
    layout.dbu = DBU
    sense_array.draw(layout, 13, 1.0, 4.0)
    path = tmp_path / "narrow.gds"
    layout.write(str(path))
    _, report = current_path.check_layout(path, current_ma=11 * 0.5 * 2.0 + 0.01)
    print(report["VIN"][1])
    assert any(failure.startswith("Metal3") for failure in report["VIN"][1])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(PathError):
        current_path.check_layout(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(PathError):
        current_path.check_layout(path)


def test_layout_without_the_port_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = Canvas(layout, "plain")
    canvas.box("Metal2", 0, 0, 5, 1)
    canvas.port("VOUT", "Metal2", 0, 0, 5, 1)
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    with pytest.raises(PathError, match="no port VIN"):
        current_path.check_layout(path)


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert current_path.main([str(tmp_path / "none.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


# Check the bar drop against a hand sum
def test_bar_drop_by_hand():
    # Two taps at 10 um and 20 um on a bar fed at 0 um, 1 ohm per um: 1 mA over 10 um, then 0.5 mA over 10 um
    assert current_path.bar_drop(0.0, [10.0, 20.0], 20.0, 1.0, 1.0) == pytest.approx(15.0)
    assert current_path.bar_drop(0.0, [20.0, 10.0], 10.0, 1.0, 1.0) == pytest.approx(10.0)
    assert current_path.bar_drop(30.0, [10.0, 20.0], 10.0, 1.0, 1.0) == pytest.approx(15.0)


# Read the wiring figures of a sign-off run
def fake_run(folder, logs):
    (folder / "spec" / "sense_array").mkdir(parents=True)
    (folder / "report.json").write_text('{"inputs": {"a": "1"}}')
    for corner, text in logs.items():
        (folder / "spec" / "sense_array" / corner).mkdir()
        (folder / "spec" / "sense_array" / corner / "run.log").write_text(text)
    return folder


def test_simulated_wiring_is_read_per_array_and_corner(tmp_path):
    run = fake_run(tmp_path, {"tt": "wiring_current_n4_ma = 1.0\nwiring_n4_mv = 3.5e-01\nwiring_mv = 3.5e-01\n"
                                    "wiring_n13_mv = 4.0e-01\n", "ff_hot": "wiring_n13_mv = 2.0e-01\n"})
    found = current_path.simulated_wiring(run)
    assert found == {("n4", "tt"): 0.35, ("n13", "tt"): 0.4, ("n13", "ff_hot"): 0.2}


def test_run_without_the_bench_fails(tmp_path):
    with pytest.raises(PathError, match="no run"):
        current_path.simulated_wiring(tmp_path)


def test_run_without_wiring_figure_fails(tmp_path):
    run = fake_run(tmp_path, {"tt": "ratio_error_pct = 1.0\n"})
    with pytest.raises(PathError, match="no wiring figure"):
        current_path.simulated_wiring(run)


def test_garbled_wiring_figure_fails(tmp_path):
    run = fake_run(tmp_path, {"tt": "wiring_n13_mv = nan-ish\n"})
    with pytest.raises(PathError, match="unreadable"):
        current_path.simulated_wiring(run)


# Compare the hand estimate with the recorded simulation
RECORD = ROOT / "doc" / "sense_array_wiring.csv"


def recorded():
    lines = [line for line in RECORD.read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[1:]]


def test_record_names_its_generator_and_run():
    first = RECORD.read_text().splitlines()[0]
    assert first.startswith("# Generated by python3 -m daylight_sense_cells.checks.current_path --record")
    assert "sign-off run" in first


@pytest.mark.parametrize("cell", ARRAYS)
def test_estimate_agrees_with_the_simulated_wiring_at_tt(cell):
    """The estimate from the drawn bars and straps must lie within 0.6 to 1.6 of the extracted figure."""
    rows = [row for row in recorded() if row["cell"] == cell and row["corner"] == "tt"]
    assert len(rows) == 1, f"no recorded tt figure of {cell}"
    simulated = float(rows[0]["wiring_mv"])
    estimate = current_path.wiring_estimate(ROOT / "build" / "gds" / f"{cell}.gds")
    print(f"{cell}: simulated {simulated:.4f} mV, estimate {estimate:.4f} mV, recorded estimate {rows[0]['estimate_mv']}")
    assert estimate == pytest.approx(float(rows[0]["estimate_mv"]), rel=1e-3), "the layout changed since the recorded run"
    assert 0.6 <= simulated / estimate <= 1.6
