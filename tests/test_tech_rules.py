"""Tests of the rules and layers in tech"""

import json
import os
from pathlib import Path

import pytest

from daylight_sense_cells.checks import kit_rules
from daylight_sense_cells.checks.kit_rules import KitFileError
from daylight_sense_cells.tech import DBU, GRID, LAYERS, RING_MARKER, RULES

# Rules of tech.RULES that no kit file states, with their section of the
# SG13G2 Layout Rules document. The kit states every rule used so far.
DOCUMENT_ONLY = {}


@pytest.fixture(scope="module")
def klayout():
    """The kit's KLayout folder; a missing PDK_ROOT or kit fails the test."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert folder.is_dir(), f"no KLayout technology of the kit at {folder}"
    return folder


def kit_layer_name(name):
    """The kit's name of a tech.LAYERS entry; a bare name is the drawing purpose."""
    return name if "." in name else f"{name}.drawing"


# Kit against tech

def test_rules_match_kit(klayout):
    kit = kit_rules.kit_rules(klayout)
    for name, value in RULES.items():
        stated = ", ".join(f"{kit_value} in {source}" for kit_value, source in kit.get(name, []))
        print(f"{name}: {value} here, {stated or DOCUMENT_ONLY.get(name, 'nothing in the kit')}")
    problems = kit_rules.compare_rules(RULES, kit, DOCUMENT_ONLY)
    assert not problems, "\n".join(problems)


def test_rules_one_grid_step_off_fail_on_kit(klayout):
    kit = kit_rules.kit_rules(klayout)
    changed = dict(RULES, **{"NW.a": RULES["NW.a"] + GRID, "M2.c1": RULES["M2.c1"] - GRID})
    problems = kit_rules.compare_rules(changed, kit, DOCUMENT_ONLY)
    print("\n".join(problems))
    assert len(problems) == 3


def test_grid_matches_kit(klayout):
    kit = kit_rules.kit_rules(klayout)
    print(f"grid: {GRID} here, {kit.get('grid')} in the kit")
    assert kit_rules.compare_rules({"grid": GRID}, kit, {}) == []


def test_dbu_matches_kit(klayout):
    dbu, _ = kit_rules.read_technology(klayout)
    print(f"dbu: {DBU} here, {dbu} in the technology file")
    assert dbu == DBU


def test_layers_match_kit(klayout):
    _, kit = kit_rules.read_technology(klayout)
    problems = []
    for name, numbers in LAYERS.items():
        kit_numbers = kit.get(kit_layer_name(name))
        print(f"{name}: {numbers} here, {kit_numbers} in the layer properties")
        if kit_numbers != numbers:
            problems.append(f"{name} is {numbers} here and {kit_numbers} in the kit")
    assert not problems, "\n".join(problems)


def test_ring_marker_layer_unused_by_kit(klayout):
    _, kit = kit_rules.read_technology(klayout)
    users = sorted(name for name, (layer, _) in kit.items() if layer == RING_MARKER[0])
    print(f"layer {RING_MARKER[0]} in the layer properties: {users or 'none'}")
    assert not users


# Comparison

def test_compare_accepts_equal_values():
    kit = {"NW.a": [(0.62, "table"), (0.62, "deck")]}
    assert kit_rules.compare_rules({"NW.a": 0.62}, kit, {}) == []


@pytest.mark.parametrize("value", [0.615, 0.625])
def test_compare_fails_value_one_grid_step_off(value):
    kit = {"NW.a": [(0.62, "table")]}
    problems = kit_rules.compare_rules({"NW.a": value}, kit, {})
    print(problems)
    assert problems == [f"NW.a is {value} here and 0.62 in table"]


def test_compare_fails_either_source_off():
    kit = {"NW.a": [(0.62, "table"), (0.625, "deck")]}
    problems = kit_rules.compare_rules({"NW.a": 0.62}, kit, {})
    assert problems == ["NW.a is 0.62 here and 0.625 in deck"]


def test_compare_fails_rule_missing_from_kit():
    problems = kit_rules.compare_rules({"NW.a": 0.62, "Gat.x": 0.1}, {"NW.a": [(0.62, "table")]}, {})
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("Gat.x is in no kit file")


def test_compare_accepts_listed_rule_missing_from_kit():
    listed = {"Gat.x": "SG13G2 Layout Rules, section 5.8 GatPoly"}
    assert kit_rules.compare_rules({"Gat.x": 0.1}, {}, listed) == []


def test_compare_fails_listed_rule_that_kit_states():
    listed = {"NW.a": "SG13G2 Layout Rules, section 5.1 NWell"}
    problems = kit_rules.compare_rules({"NW.a": 0.62}, {"NW.a": [(0.62, "table")]}, listed)
    print(problems)
    assert problems == ["NW.a is listed as stated only in the layout rules document, but table states it"]


def test_compare_fails_stale_listed_rule():
    listed = {"Gat.x": "SG13G2 Layout Rules, section 5.8 GatPoly"}
    problems = kit_rules.compare_rules({}, {}, listed)
    assert problems == ["Gat.x is listed as stated only in the layout rules document, but is no rule here"]


def test_document_list_is_in_tech():
    assert set(DOCUMENT_ONLY) <= set(RULES)


# Reader of the kit's files

def write_kit(folder, table=None, pcell_table=None, deck=None):
    """A kit folder with the two rule tables and the extra rule deck; None leaves a file out."""
    files = {
        kit_rules.RULE_TABLE: table,
        kit_rules.PCELL_RULE_TABLE: pcell_table,
        kit_rules.EXTRA_DECK: deck,
    }
    for path, text in files.items():
        if text is not None:
            (folder / path).parent.mkdir(parents=True, exist_ok=True)
            (folder / path).write_text(text)
    return folder


def table_text(rules):
    return json.dumps({"drc_rules": rules})


DECK = '''
-> do
    NWell.width(0.62.um)
end.().output("NW.a", "Min. NWell width = 0.62")
-> do
    Via1.enclosed(Metal2, 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (Note 1) = 0.05")
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
'''


def test_reader_reads_both_files(tmp_path):
    kit = write_kit(tmp_path, table_text({"NW_a": 0.62, "Mn_a": 0.2, "Mim_a": 1.14, "grid": 0.005, "LBE_h": "No value"}),
                    table_text({"NW_a": 0.62}), DECK)
    rules = kit_rules.kit_rules(kit)
    print(rules)
    assert rules["NW.a"] == [(0.62, "sg13g2_tech_default.json"), (0.62, "sg13g2_maximal.drc")]
    assert rules["M2.c1"] == [(0.05, "sg13g2_maximal.drc")]
    assert [rules[f"M{n}.a"] for n in (2, 3, 4, 5)] == [[(0.2, "sg13g2_tech_default.json")]] * 4
    assert rules["MIM.a"] == [(1.14, "sg13g2_tech_default.json")]
    assert rules["grid"] == [(0.005, "sg13g2_tech_default.json")]
    assert "LBE.h" not in rules and "Cnt.g" not in rules


def test_reader_lets_default_table_win(tmp_path):
    kit = write_kit(tmp_path, table_text({"NW_a": 0.62}), table_text({"NW_a": 0.7, "NW_b": 0.62}), DECK)
    rules = kit_rules.kit_rules(kit)
    assert rules["NW.a"][0] == (0.62, "sg13g2_tech_default.json")
    assert rules["NW.b"] == [(0.62, "sg13g2_tech_default.json")]


def test_reader_finds_value_one_grid_step_off(tmp_path):
    kit = write_kit(tmp_path, table_text({"NW_a": 0.625}), table_text({"NW_b": 0.62}), DECK)
    problems = kit_rules.compare_rules({"NW.a": 0.62}, kit_rules.kit_rules(kit), {})
    assert problems == ["NW.a is 0.62 here and 0.625 in sg13g2_tech_default.json"]


@pytest.mark.parametrize("missing", ["table", "pcell_table", "deck"])
def test_reader_fails_missing_file(tmp_path, missing):
    files = {"table": table_text({"NW_a": 0.62}), "pcell_table": table_text({"NW_a": 0.62}), "deck": DECK}
    files[missing] = None
    kit = write_kit(tmp_path, **files)
    with pytest.raises(KitFileError, match="cannot read"):
        kit_rules.kit_rules(kit)


@pytest.mark.parametrize("text, message", [
    ('{"drc_rules": {"NW_a": 0.62', "not JSON"),
    ('{"rules": {"NW_a": 0.62}}', "no drc_rules"),
    ('["NW_a", 0.62]', "no drc_rules"),
    ('{"drc_rules": {"LBE_h": "No value"}}', "no rule value"),
])
def test_reader_fails_garbled_table(tmp_path, text, message):
    kit = write_kit(tmp_path, text, table_text({"NW_a": 0.62}), DECK)
    with pytest.raises(KitFileError, match=message):
        kit_rules.kit_rules(kit)


@pytest.mark.parametrize("deck, message", [
    ("binary \x00 noise\n", "states no rule value"),
    ('end.().output("Cnt.g", "Cont must be within Activ or GatPoly")\n', "states no rule value"),
    (DECK + 'end.().output("NW.a", "Min. NWell width = 0.63")\n', "both 0.62 and 0.63"),
])
def test_reader_fails_garbled_deck(tmp_path, deck, message):
    kit = write_kit(tmp_path, table_text({"NW_a": 0.62}), table_text({"NW_b": 0.62}), deck)
    with pytest.raises(KitFileError, match=message):
        kit_rules.kit_rules(kit)


TECHNOLOGY = """<?xml version="1.0" encoding="utf-8"?>
<technology>
 <name>sg13g2</name>
 <dbu>0.001</dbu>
 <layer-properties_file>sg13g2.lyp</layer-properties_file>
</technology>
"""


def layer_properties(*entries):
    body = "".join(f"<properties><name>{name}</name><source>{source}</source></properties>" for name, source in entries)
    return f"<layer-properties>{body}</layer-properties>"


def write_technology(folder, technology=TECHNOLOGY, properties=None):
    tech = folder / kit_rules.TECHNOLOGY
    tech.parent.mkdir(parents=True, exist_ok=True)
    tech.write_text(technology)
    if properties is not None:
        (tech.parent / "sg13g2.lyp").write_text(properties)
    return folder


def test_technology_reader_reads_layers(tmp_path):
    kit = write_technology(tmp_path, properties=layer_properties(("Activ.drawing", "1/0"), ("Metal1.pin", "8/2@1")))
    dbu, layers = kit_rules.read_technology(kit)
    assert dbu == 0.001
    assert layers == {"Activ.drawing": (1, 0), "Metal1.pin": (8, 2)}


def test_technology_reader_finds_layer_one_datatype_off(tmp_path):
    kit = write_technology(tmp_path, properties=layer_properties(("Activ.drawing", "1/1")))
    _, layers = kit_rules.read_technology(kit)
    assert layers[kit_layer_name("Activ")] != LAYERS["Activ"]


def test_technology_reader_fails_missing_technology(tmp_path):
    with pytest.raises(KitFileError, match="cannot read"):
        kit_rules.read_technology(tmp_path)


def test_technology_reader_fails_missing_layer_properties(tmp_path):
    kit = write_technology(tmp_path)
    with pytest.raises(KitFileError, match="cannot read"):
        kit_rules.read_technology(kit)


@pytest.mark.parametrize("technology, properties, message", [
    ("<technology><dbu>0.001", layer_properties(("Activ.drawing", "1/0")), "not XML"),
    ("<technology><dbu>0.001</dbu></technology>", layer_properties(("Activ.drawing", "1/0")), "no layer properties"),
    (TECHNOLOGY.replace("0.001", "one nm"), layer_properties(("Activ.drawing", "1/0")), "dbu"),
    (TECHNOLOGY, "<layer-properties><properties>", "not XML"),
    (TECHNOLOGY, layer_properties(("Activ.drawing", "1.0")), "source"),
    (TECHNOLOGY, layer_properties(("Activ.drawing", "1/0"), ("Activ.drawing", "1/2")), "both"),
    (TECHNOLOGY, "<layer-properties/>", "names no layer"),
])
def test_technology_reader_fails_garbled_file(tmp_path, technology, properties, message):
    kit = write_technology(tmp_path, technology, properties)
    with pytest.raises(KitFileError, match=message):
        kit_rules.read_technology(kit)
