"""Tests of the primitives' datasheet generator"""

import json

import pytest

from daylight_sense_cells.views import datasheet

ROW = {"name": "mirror_ratio", "figure": "mirror.ratio_error_pct", "min": -2, "max": 2, "unit": "%"}


@pytest.mark.parametrize("values", [[0.5, -1.9], [-1.9, 0.5]])
def test_worst_is_nearest_the_bound_in_either_order(values):
    assert datasheet.worst(ROW, values) == -1.9


@pytest.mark.parametrize("values", [[1.0, 2.1], [2.1, 1.0]])
def test_value_past_the_bound_is_worst(values):
    assert datasheet.worst(ROW, values) == 2.1


def test_row_without_bound_gives_its_value():
    assert datasheet.worst({"name": "sigma", "figure": "pair.offset_mv"}, [0.7]) == 0.7


def test_run_tag_depends_on_inputs():
    first = datasheet.run_tag({"inputs": {"a.gds": "1"}})
    second = datasheet.run_tag({"inputs": {"a.gds": "2"}})
    assert first != second and len(first) == 12


def test_report_without_inputs_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_tag({})


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        datasheet.main(["signoff/primitives.toml", "--run", str(tmp_path), "--out", str(tmp_path / "out.rst")])


def test_garbled_report_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text("{not json")
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no datasheet"):
        datasheet.main(["signoff/primitives.toml", "--run", str(tmp_path), "--out", str(tmp_path / "out.rst")])


def test_report_without_spec_check_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps({"inputs": {"x": "1"}, "checks": {}}))
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no spec check"):
        datasheet.main(["signoff/primitives.toml", "--run", str(tmp_path), "--out", str(tmp_path / "out.rst")])


def test_every_primitive_has_a_port_table():
    from daylight_sense_cells import primitives
    for module in primitives.GENERATORS:
        rows = datasheet.port_table(module)
        assert rows[0][0] == "Port", module.__name__
