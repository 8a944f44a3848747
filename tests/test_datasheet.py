"""Tests of the primitives' datasheet generator"""

import json

import pytest

from daylight_sense_cells import primitives
from daylight_sense_cells.netlist import TEMPLATES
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


# One instance of each primitive for the rendering tests
CELLS = ["dsc_nmos_w1u0_l0u45_f3", "dsc_ppair_w1u0_l1u0_a1_b2_d1", "dsc_nmirror_w1u0_l2u0_r2_o2_d1",
         "dsc_sense_n4_w1u0_l2u0", "dsc_rhigh_w0u5_l10u0_b0", "dsc_cmim_w5u0_l5u0_r2_c2"]


def data(cells=CELLS):
    """Template data of one made-up run with one instance of each cell."""
    entries = {}
    for cell in cells:
        module, parameters = primitives.find(cell)
        key = module.__name__.rsplit(".", 1)[1]
        entries[key] = {"instances": [{"name": cell, "parameters": datasheet.parameter_text(parameters),
                                       "area": "1", "wiring": "2",
                                       "ports": datasheet.instance_ports(module, parameters)}], "rows": []}
    return {"run": {"tag": "0123456789ab", "version": "1", "verdict": "PASS"},
            "checks": [{"name": "spec", "status": "pass"}], "primitives": entries,
            "constants": datasheet.CONSTANTS, "example": cells[0], "generator": "test"}


def changed_template(tmp_path, old, new):
    """A copy of the datasheet template with one piece of text replaced."""
    text = (TEMPLATES / "primitives.rst.j2").read_text()
    assert text.count(old) == 1
    (tmp_path / "primitives.rst.j2").write_text(text.replace(old, new))
    return tmp_path


def test_every_primitive_has_its_ports_in_the_template():
    text = datasheet.render(data())
    tables = datasheet.port_tables(text)
    print(f"port tables: {tables}")
    assert set(tables) == set(primitives.BY_PRIMITIVE)
    for cell in CELLS:
        module, parameters = primitives.find(cell)
        assert tables[module.__name__.rsplit(".", 1)[1]] == datasheet.instance_ports(module, parameters), cell
        assert f"``{cell}``" in text


def test_numbered_ports_are_written_once():
    module, parameters = primitives.find("dsc_sense_n13_w1u0_l4u0")
    ports = datasheet.instance_ports(module, parameters)
    assert "SELk" in ports and "SELNk" in ports and "SEL12" not in ports


def test_port_missing_from_the_template_fails(tmp_path):
    folder = changed_template(tmp_path, "   * - OUT\n     - Metal2\n     - Output drain\n", "")
    with pytest.raises(datasheet.DatasheetError, match="port table of mirror lists"):
        datasheet.render(data(), folder)


def test_port_table_without_port_column_fails(tmp_path):
    folder = changed_template(tmp_path, "   :name: ports-cmim\n\n   * - Port\n", "   :name: ports-cmim\n\n   * - Pin\n")
    with pytest.raises(datasheet.DatasheetError, match="column Port"):
        datasheet.render(data(), folder)


def test_primitive_left_out_of_the_template_fails(tmp_path):
    folder = changed_template(tmp_path, '{{ results("rhigh") }}', "")
    with pytest.raises(datasheet.DatasheetError, match="no results of rhigh"):
        datasheet.render(data(), folder)


def test_primitive_without_instances_says_so():
    text = datasheet.render(data(CELLS[:2]))
    assert text.count("signs off no instance of this primitive") == 4


def test_datasheet_of_a_made_up_run(tmp_path):
    from daylight_sense_cells.build import listed_cells
    cells = listed_cells("signoff/primitives.toml")
    figures = {f"{cell}.area_um2": 10.0 + index for index, cell in enumerate(cells)}
    report = {"inputs": {"a.gds": "1"}, "version": "test", "verdict": "PASS", "figures": figures,
              "checks": {"spec": {"status": "pass", "items": [{"name": "mirror_ratio", "status": "pass"}]}}}
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps(report))
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    out = tmp_path / "primitives.rst"
    assert datasheet.main(["signoff/primitives.toml", "--run", str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text()
    print(f"{len(text)} characters for {len(cells)} cells")
    assert all(f"``{cell}``" in text for cell in cells)
    assert "signs off no instance" not in text
