"""Rule values and layer numbers of the kit."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RULE_TABLE = Path("tech/drc/rule_decks/sg13g2_tech_default.json")
PCELL_RULE_TABLE = Path("python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
EXTRA_DECK = Path("tech/drc/rule_decks/sg13g2_maximal.drc")
TECHNOLOGY = Path("tech/sg13g2.lyt")

# Keys of rules that the deck checks on several layers, with the rule names it reports
REPEATED_RULES = {
    "Mn": [f"M{number}" for number in range(2, 6)],
    "Vn": [f"V{number}" for number in range(2, 5)],
    "Mim": ["MIM"],
}

OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)')
STATED_VALUE = re.compile(r"=\s*(-?\d+(?:\.\d+)?)$")
SOURCE = re.compile(r"^(\d+)/(\d+)(?:@\d+)?$")


class KitFileError(Exception):
    """A kit file is missing or cannot be read."""


def read_text(path):
    """Text of a kit file."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitFileError(f"cannot read {path}: {error}") from error


def read_rule_table(path):
    """Numeric values of a rule table's drc_rules, by key."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise KitFileError(f"{path} is not JSON: {error}") from error
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise KitFileError(f"{path} has no drc_rules table")

    # Keep numbers only; the table writes "No value" for a rule without one
    values = {key: float(value) for key, value in table.items()
              if isinstance(value, (int, float)) and not isinstance(value, bool)}
    if not values:
        raise KitFileError(f"{path} holds no rule value")
    return values


def rule_names(key):
    """Rule names that the main deck reports for a key of its rule table."""
    group, separator, item = key.partition("_")
    if not separator:
        return [key]
    return [f"{name}.{item}" for name in REPEATED_RULES.get(group, [group])]


def deck_rule_values(klayout):
    """Rule values of the main DRC deck, by rule name."""
    merged = read_rule_table(Path(klayout) / PCELL_RULE_TABLE)
    merged.update(read_rule_table(Path(klayout) / RULE_TABLE))
    values = {}
    for key, value in merged.items():
        for name in rule_names(key):
            values[name] = value
    return values


def stated_rule_values(path):
    """Rule values that the checks of a rule deck state in their messages, by rule name."""
    values = {}
    for name, message in OUTPUT.findall(read_text(path)):
        match = STATED_VALUE.search(message)
        if not match:
            continue
        value = float(match.group(1))
        if name in values and values[name] != value:
            raise KitFileError(f"{path} states {name} as both {values[name]} and {value}")
        values[name] = value
    if not values:
        raise KitFileError(f"{path} states no rule value")
    return values


def kit_rules(klayout):
    """Every value the kit states for each rule, as (value, file) pairs by rule name."""
    rules = {}
    sources = [
        (RULE_TABLE, deck_rule_values(klayout)),
        (EXTRA_DECK, stated_rule_values(Path(klayout) / EXTRA_DECK)),
    ]
    for source, values in sources:
        for name, value in values.items():
            rules.setdefault(name, []).append((value, source.name))
    return rules


def compare_rules(rules, kit, document_only):
    """Differences between a rule table and the kit's values; an empty list if they agree.

    A rule that the kit's files do not state must be in document_only, and
    a rule in document_only must be one the kit's files do not state.
    """
    problems = []
    for name, value in rules.items():
        stated = kit.get(name, [])
        if name in document_only:
            if stated:
                problems.append(f"{name} is listed as stated only in the layout rules document, but {stated[0][1]} states it")
            continue
        if not stated:
            problems.append(f"{name} is in no kit file and not listed with its section of the layout rules document")
        for kit_value, source in stated:
            if not math.isclose(value, kit_value, rel_tol=0, abs_tol=1e-9):
                problems.append(f"{name} is {value:g} here and {kit_value:g} in {source}")

    # Find stale entries of the document list
    for name in document_only:
        if name not in rules:
            problems.append(f"{name} is listed as stated only in the layout rules document, but is no rule here")
    return problems


def parse_xml(path):
    """Root element of a kit XML file."""
    try:
        return ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise KitFileError(f"{path} is not XML: {error}") from error


def read_technology(klayout):
    """Database unit and layer numbers by layer name, from the technology file and its layer properties."""
    technology = Path(klayout) / TECHNOLOGY
    root = parse_xml(technology)
    dbu = root.findtext("dbu")
    properties = root.findtext("layer-properties_file")
    if not dbu or not properties:
        raise KitFileError(f"{technology} names no dbu or no layer properties file")
    try:
        dbu = float(dbu)
    except ValueError as error:
        raise KitFileError(f"{technology} has the dbu {dbu!r}") from error

    # Read each named layer's source
    layer_file = technology.parent / properties
    layers = {}
    for entry in parse_xml(layer_file).iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = SOURCE.match(source.strip())
        if not match:
            raise KitFileError(f"{layer_file} gives {name} the source {source!r}")
        numbers = (int(match.group(1)), int(match.group(2)))
        if layers.get(name, numbers) != numbers:
            raise KitFileError(f"{layer_file} gives {name} both {layers[name]} and {numbers}")
        layers[name] = numbers
    if not layers:
        raise KitFileError(f"{layer_file} names no layer")
    return dbu, layers
