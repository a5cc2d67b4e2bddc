import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from sbd import rules as rule_table
from sbd.build import draw, library

CASES = Path(__file__).parent / "cases" / "rules"


def kit_rules():
    """Rule names and values of the kit's DRC deck, from its value table and its reported names."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    decks = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    values = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    names = {}
    for key, value in values.items():
        group, _, item = key.partition("_")
        if item:
            names[f"{group}.{item}"] = value
            if group == "Mn":
                for level in range(2, 6):
                    names[f"M{level}.{item}"] = value
    reported = re.compile(r'output\("([A-Za-z0-9]+\.[a-z0-9]+)", *"[^"]*= ([0-9.]+)"\)')
    for deck in decks.rglob("*.drc"):
        for name, value in reported.findall(deck.read_text()):
            names.setdefault(name, float(value))
    assert len(names) > 100, "kit rule names not found"
    return names


def edited_table(tmp_path, name, value):
    text = rule_table.DEFAULT_PATH.read_text()
    pattern = re.compile(rf"(\[(?:rule|frame)\.{name}\]\nvalue = )[0-9.]+")
    assert pattern.search(text), name
    path = tmp_path / "rules.toml"
    path.write_text(pattern.sub(rf"\g<1>{value}", text))
    return rule_table.load(path)


def region(cell, key):
    from sbd.draw import LAYERS
    index = cell.layout.find_layer(*LAYERS[key])
    return db.Region(cell.top.begin_shapes_rec(index)).merged()


def pc_cell(rules):
    return draw("sbd_pc_1", library()["sbd_pc_1"], rules)


# TABLE AGAINST THE KIT
def test_every_cited_rule_is_a_kit_rule_and_no_smaller():
    kit = kit_rules()
    table = rule_table.load()
    cited = [(name, entry) for name, entry in table.entries.items() if "rule" in entry]
    assert cited
    for name, entry in cited:
        key = entry["rule"]
        assert key in kit, f"{name} cites {entry['rule']}, which the kit does not have"
        assert entry["value"] >= kit[key] - 1e-9, f"{name} = {entry['value']} is under {entry['rule']} = {kit[key]}"


def test_a_wrong_rule_name_is_not_a_kit_rule():
    assert "Gat.z9" not in kit_rules()


# BAD TABLES
@pytest.mark.parametrize("case, words", [
    ("garbled.toml", "not readable"),
    ("no_value.toml", "no numeric value"),
    ("off_grid.toml", "off the"),
    ("bad_rule_name.toml", "kit rule"),
    ("unknown_key.toml", "unknown keys"),
    ("absent.toml", "not found"),
])
def test_bad_table_fails_with_a_clear_message(case, words):
    with pytest.raises(rule_table.RuleError, match=words):
        rule_table.load(CASES / case)


def test_table_without_grid_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[frame.row_height]\nvalue = 3.78\nabout = "row"\n\n[rule.gate_width]\nvalue = 0.13\nrule = "Gat.a"\n')
    with pytest.raises(rule_table.RuleError, match="grid"):
        rule_table.load(path)


def test_one_step_off_grid_fails_and_on_grid_loads(tmp_path):
    on_grid = edited_table(tmp_path, "gate_space", 0.185)
    assert on_grid.gate_space == pytest.approx(0.185)
    with pytest.raises(rule_table.RuleError, match="off the"):
        edited_table(tmp_path, "gate_space", 0.184)


def test_missing_entry_is_named():
    with pytest.raises(AttributeError, match="no entry 'gate_pitch'"):
        rule_table.load().gate_pitch


# TABLE VALUES MOVE THE SHAPES
def test_gate_endcap_moves_the_poly_ends(tmp_path):
    before = region(pc_cell(rule_table.load()), "GatPoly").bbox()
    after = region(pc_cell(edited_table(tmp_path, "gate_endcap", 0.20)), "GatPoly").bbox()
    assert (before.bottom - after.bottom) == 20


def test_nwell_overhang_moves_the_well_edges(tmp_path):
    before = region(pc_cell(rule_table.load()), "NWell").bbox()
    after = region(pc_cell(edited_table(tmp_path, "nwell_overhang", 0.30)), "NWell").bbox()
    assert before.left - after.left == 60
    assert after.right - before.right == 60


def test_contact_to_gate_moves_the_gate_columns(tmp_path):
    from sbd.draw import Cell, Row

    def gate_x(rules):
        row = Row(Cell("probe", rules))
        row.diff("A", "A")
        gate = row.gate("G", 0.42, 0.64)
        row.diff("B", "B")
        row.place()
        return gate.x

    assert gate_x(edited_table(tmp_path, "contact_to_gate", 0.12)) - gate_x(rule_table.load()) == pytest.approx(0.01)
