"""Datasheet of the primitive library."""

import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

import jinja2

from daylight_sense_cells import primitives
from daylight_sense_cells.build import listed_cells
from daylight_sense_cells.netlist import TEMPLATES
from daylight_sense_cells.primitives import cmim
from daylight_sense_cells.tech import GRID

# Bench of each primitive module's specification rows
BENCHES = {"pair": ["pair"], "mirror": ["mirror"], "sense_array": ["sense_array"],
           "rhigh": ["rhigh"], "cmim": ["cmim"]}

UNITS = {"w": "um", "l": "um", "length": "um"}

# Drawing constants that the template quotes
CONSTANTS = {"grid_nm": f"{GRID * 1000:g}", "shield_margin": f"{cmim.SHIELD_MARGIN:g}",
             "shield_strip": f"{cmim.SHIELD_STRIP_MOST:g}"}

# A port table of the template, named ports-KEY after its primitive
PORT_TABLE = re.compile(r"^\.\. list-table:: Ports\n   :header-rows: 1\n   :name: ports-(?P<key>\w+)\n\n"
                        r"(?P<rows>(?:   .*\n)+)", re.MULTILINE)


class DatasheetError(Exception):
    """A report that the datasheet cannot be made from."""


def run_tag(report):
    """First twelve hex digits of the SHA-256 of the run's input digests."""
    inputs = report.get("inputs")
    if not inputs:
        raise DatasheetError("report.json lists no inputs, so the run has no name")
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:12]


def parameter_text(parameters):
    words = []
    for key, value in parameters.items():
        unit = UNITS.get(key, "")
        words.append(f"{key} = {value:g} {unit}".rstrip() if isinstance(value, float) else f"{key} = {value}")
    return ", ".join(words)


def limits_of(config):
    """The specification rows of the configuration's included limits, by name."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        with open(Path(include), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def worst(row, values):
    """The value nearest to or furthest past a bound; the first value of a row with no bound."""
    if "min" not in row and "max" not in row:
        return values[0]

    def margin(value):
        return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)

    return min(values, key=margin)


def row_entries(names, limits, values, statuses):
    entries = []
    for name in names:
        row = limits[name]
        found = [entry for entry in values if entry["row"] == name]
        numbers = [float(entry["value"]) for entry in found]
        unit = row.get("unit", "")
        if numbers:
            bad = worst(row, numbers)
            where = found[numbers.index(bad)]["where"]
            text = {"worst": f"{bad:.4g} {unit}", "least": f"{min(numbers):.4g}", "greatest": f"{max(numbers):.4g}",
                    "where": where}
        else:
            text = {"worst": "not measured", "least": "", "greatest": "", "where": ""}
        status = statuses.get(name) or ("measured (stretch)" if numbers and row.get("stretch") else "not measured")
        entries.append({"name": name, "limit": limit_text(row), "status": status, **text})
    return entries


def gather(config, report, values):
    """Everything the template needs."""
    limits = limits_of(config)
    checks = report.get("checks")
    if not checks or "spec" not in checks:
        raise DatasheetError("report.json has no spec check")
    statuses = {item["name"]: item["status"] for item in checks["spec"].get("items", [])}
    figures = report.get("figures", {})

    # Gather the signed-off instances of each primitive
    entries = {}
    for cell in listed_cells(config):
        module, parameters = primitives.find(cell)
        area = figures.get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"report.json has no area of {cell}; was it signed off in this run?")
        wiring = figures.get(f"{cell}.wiring_fF")
        key = module.__name__.rsplit(".", 1)[1]
        entries.setdefault(key, {"instances": [], "rows": []})["instances"].append({
            "name": cell, "parameters": parameter_text(parameters), "area": f"{area:.4g}",
            "ports": instance_ports(module, parameters),
            "wiring": f"{wiring:.4g}" if wiring is not None else "not extracted"})

    # Add the specification rows of each primitive's benches
    for key, entry in entries.items():
        benches = BENCHES.get(key, [])
        names = [name for name, row in limits.items() if row["figure"].split(".")[0] in benches]
        entry["rows"] = row_entries(names, limits, values, statuses)

    run = {"tag": run_tag(report), "version": report.get("version", "?"), "verdict": report.get("verdict", "?")}
    check_rows = [{"name": name, "status": check.get("status", "?")} for name, check in checks.items()]
    return {"run": run, "checks": check_rows, "primitives": entries, "constants": CONSTANTS,
            "example": listed_cells(config)[0], "generator": "daylight_sense_cells.views.datasheet"}


def instance_ports(module, parameters):
    """The ports of one instance, with a numbered port such as SEL3 written as SELk."""
    ports = module.ports(**parameters) if hasattr(module, "ports") else module.PORTS
    return sorted({re.sub(r"\d+$", "k", port) for port in ports})


def port_tables(text):
    """The port names of each primitive's port table in a rendered datasheet, by primitive."""
    tables = {}
    for found in PORT_TABLE.finditer(text):
        rows = [row.strip() for row in found["rows"].split("   * - ")[1:]]
        ports = [row.splitlines()[0] for row in rows]
        if ports[:1] != ["Port"]:
            raise DatasheetError(f"the port table of {found['key']} does not start with the column Port")
        tables[found["key"]] = sorted(name.strip() for cell in ports[1:] for name in cell.split(","))
    return tables


def check_text(text, data):
    """Refuse a rendered datasheet that leaves out a signed-off primitive or gives it other ports."""
    tables = port_tables(text)
    for key, entry in data["primitives"].items():
        if key not in tables:
            raise DatasheetError(f"the template has no port table of {key}")
        for instance in entry["instances"]:
            if f"``{instance['name']}``" not in text:
                raise DatasheetError(f"the template shows no results of {key}")
            if instance["ports"] != tables[key]:
                raise DatasheetError(f"the port table of {key} lists {', '.join(tables[key])}, "
                                     f"but {instance['name']} has {', '.join(instance['ports'])}")


def render(data, templates=TEMPLATES):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(templates), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template("primitives.rst.j2").render(**data)
    check_text(text, data)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the primitives' datasheet doc/primitives.rst from the last sign-off run "
                    "(report.json and spec/values.csv) and the template primitives.rst.j2.")
    parser.add_argument("config", help="sign-off configuration of the primitives")
    parser.add_argument("--run", default="build/signoff/primitives", help="folder of the sign-off run")
    parser.add_argument("--out", default="doc/primitives.rst")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise SystemExit(f"missing {path}: run signoff first")
    try:
        report = json.loads(report_path.read_text())
        with open(values_path, newline="") as handle:
            values = list(csv.DictReader(handle))
        if values and not {"row", "where", "value"} <= set(values[0]):
            raise DatasheetError(f"{values_path} lacks the columns row, where and value")
        text = render(gather(args.config, report, values))
    except (DatasheetError, json.JSONDecodeError, ValueError, KeyError) as problem:
        raise SystemExit(f"no datasheet: {problem}")
    Path(args.out).write_text(text)
    print(f"wrote {args.out} from run {run_tag(report)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
