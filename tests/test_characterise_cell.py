import tomllib
from pathlib import Path

import pytest

from sbd.characterise import cell
from sbd.characterise.cell import CellError
from sbd.characterise.deck import SLEWS
from sbd.characterise.logic import Expression, ExpressionError

ROOT = Path(__file__).parent.parent
PC = ROOT / "cells" / "sbd_pc_1" / "liberty.toml"
CASES = ROOT / "tests" / "cases" / "characterise"


def description(path=PC):
    return tomllib.loads(path.read_text())


def build(changed, name="sbd_pc_1"):
    return cell.Cell(name, changed, "case")


def arc(entry, source, target):
    return next(item for item in entry.arcs if item.source == source and item.target == target)


def labels(entry, found, source):
    return sorted(side.before.label(entry, source) for side in found)


# COMMITTED CELLS
def test_every_committed_cell_description_loads():
    paths = sorted((ROOT / "cells").glob("*/liberty.toml"))
    assert PC in paths
    for path in paths:
        loaded = cell.load(path)
        assert loaded.name == path.parent.name
        assert loaded.arcs


def test_pc_side_states_include_the_state_before_the_edge():
    pc = cell.load(PC)
    assert labels(pc, pc.side_states(arc(pc, "ACK", "PC"), "fall"), "ACK") == ["REQ=0 RN=1 IQ=1",
                                                                               "REQ=1 RN=1 IQ=1"]
    assert labels(pc, pc.side_states(arc(pc, "ACK", "PC"), "rise"), "ACK") == ["REQ=1 RN=1 IQ=0"]
    assert labels(pc, pc.side_states(arc(pc, "REQ", "PC"), "rise"), "REQ") == ["ACK=0 RN=1 IQ=0"]
    assert labels(pc, pc.side_states(arc(pc, "RN", "PC"), "fall"), "RN") == ["REQ=0 ACK=0 IQ=1",
                                                                             "REQ=1 ACK=0 IQ=1"]


def test_pc_rest_states_and_passive_edges():
    pc = cell.load(PC)
    assert len(pc.rest_states()) == 9
    assert pc.passive_edges("REQ") == ["fall"]
    assert pc.passive_edges("ACK") == []


def test_setup_reaches_a_held_state_through_reset():
    pc = cell.load(PC)
    held = cell.State((0, 0, 1), (1,))
    sequence = pc.setup(held)
    assert sequence[-1] == (0, 0, 1)
    nodes = None
    for inputs in sequence:
        if nodes is None:
            possible = {state.nodes for state in pc.rest_states() if state.inputs == inputs}
            assert len(possible) == 1
            nodes = possible.pop()
        nodes = pc.settle(inputs, nodes)
    assert nodes == (1,)


def test_when_limits_the_side_states():
    changed = description()
    changed["arc"][1]["when"] = "RN & !REQ"
    changed["arc"][1]["edges"] = ["fall"]
    pc = build(changed)
    assert labels(pc, pc.side_states(arc(pc, "ACK", "PC"), "fall"), "ACK") == ["REQ=0 RN=1 IQ=1"]


# SLEW INDEX
def test_own_slews_are_read():
    inverter = cell.load(CASES / "case_inv_1_slews.toml", "case_inv_1")
    assert inverter.slews == (0.0186, 0.0576, 0.0966)
    mdelay = cell.load(ROOT / "cells" / "sbd_mdelay4_1" / "liberty.toml")
    assert mdelay.slews == (0.0186, 0.0381, 0.0576, 0.0771, 0.0966)


def test_cell_without_slews_keeps_the_common_index():
    assert cell.load(PC).slews == SLEWS
    assert cell.load(CASES / "case_inv_1.toml", "case_inv_1").slews == SLEWS


@pytest.mark.parametrize("slews, message", [
    ([0.0186, 0.0966, 0.0966], r"do not rise strictly \(0.0966 then 0.0966\)"),
    ([0.0966, 0.0186], r"do not rise strictly \(0.0966 then 0.0186\)"),
    ([0.0966], "must be a list of at least two values"),
    ([], "must be a list of at least two values"),
    (0.0966, "must be a list of at least two values"),
    ([0.0186, "0.0966"], "hold '0.0966', not a positive number"),
    ([0.0186, True], "hold True, not a positive number"),
    ([0.0, 0.0966], "hold 0.0, not a positive number"),
    ([-0.0186, 0.0966], "hold -0.0186, not a positive number"),
    ([0.0186, float("inf")], "hold inf, not a positive number"),
    ([0.0186, float("nan")], "hold nan, not a positive number"),
])
def test_bad_slews_fail_with_the_cell_named(slews, message):
    changed = description()
    changed["slews"] = slews
    with pytest.raises(CellError, match=f"case: slews of sbd_pc_1 {message}"):
        build(changed)


# DESCRIPTION ERRORS
def test_listed_edge_without_a_side_state_fails():
    changed = description()
    changed["arc"][0]["edges"] = ["rise", "fall"]
    with pytest.raises(CellError, match="REQ->PC fall: no side state"):
        build(changed)


def test_edge_that_happens_but_is_not_listed_fails():
    changed = description()
    changed["arc"][1]["edges"] = ["fall"]
    with pytest.raises(CellError, match="ACK->PC: output rise happens"):
        build(changed)


def test_wrong_sense_fails():
    changed = description()
    changed["arc"][0]["sense"] = "negative_unate"
    changed["arc"][0]["edges"] = ["fall"]
    with pytest.raises(CellError, match="REQ->PC is negative_unate, but output rise also follows"):
        build(changed)


def test_non_unate_function_fails():
    inverter = {
        "max_transition": 1.263, "max_capacitance": 0.18,
        "pin": {"A": {"direction": "input"}, "B": {"direction": "input"}, "Y": {"direction": "output",
                                                                                "function": "A ^ B"}},
        "arc": [{"from": "A", "to": "Y", "sense": "positive_unate", "edges": ["rise", "fall"]}],
    }
    with pytest.raises(CellError, match="A->Y is positive_unate, but output rise also follows"):
        build(inverter, "case_xor")


def test_ambiguous_statetable_fails():
    changed = description()
    changed["statetable"]["table"].append("H L H : - : L")
    with pytest.raises(CellError, match="different next states"):
        build(changed)


def test_incomplete_statetable_fails():
    changed = description()
    changed["statetable"]["table"].pop()
    with pytest.raises(CellError, match="no row"):
        build(changed)


def test_missing_limit_fails():
    changed = description()
    del changed["max_capacitance"]
    with pytest.raises(CellError, match="max_capacitance"):
        build(changed)


def test_unknown_key_fails():
    changed = description()
    changed["arc"][0]["edge"] = "rise"
    with pytest.raises(CellError, match="unknown keys"):
        build(changed)


def test_when_naming_an_unknown_pin_fails():
    changed = description()
    changed["arc"][0]["when"] = "!ACK & EN"
    with pytest.raises(CellError, match="EN"):
        build(changed)


def test_garbled_description_fails(tmp_path):
    path = tmp_path / "liberty.toml"
    path.write_text(PC.read_text().replace("[pin.REQ]", "[pin.REQ"))
    with pytest.raises(CellError, match="not readable as TOML"):
        cell.load(path)


def test_missing_description_fails(tmp_path):
    with pytest.raises(CellError, match="not found"):
        cell.load(tmp_path / "liberty.toml")


# EXPRESSIONS
def test_expression_precedence_and_verilog_spelling():
    expression = Expression("!A & B | C'")
    assert expression.value({"A": 0, "B": 1, "C": 1}) == 1
    assert expression.value({"A": 1, "B": 1, "C": 1}) == 0
    assert expression.verilog() == "(!A && B) || !C"
    assert Expression("RN & !(ACK | PC)").verilog() == "RN && !(ACK || PC)"
    assert Expression("A*B+C").names() == {"A", "B", "C"}


@pytest.mark.parametrize("text", ["A &", "(A | B", "A # B", "", "A B"])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        Expression(text)
