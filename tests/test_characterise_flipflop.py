import tomllib
from pathlib import Path

import pytest

from sbd.characterise import cell
from sbd.characterise.cell import CellError, Constraint
from sbd.characterise.characterise import check_limits
from sbd.characterise.deck import LOADS

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
LATCH = CASES / "case_latch_1.toml"
PC = ROOT / "cells" / "sbd_pc_1" / "liberty.toml"
MDELAY = ROOT / "cells" / "sbd_mdelay4_1" / "liberty.toml"


def description(path=LATCH):
    return tomllib.loads(path.read_text())


def build(changed, name="case_latch_1"):
    return cell.Cell(name, changed, "case")


def latch():
    return cell.load(LATCH, "case_latch_1")


def arc(entry, source, target, when=None):
    return next(item for item in entry.arcs if item.source == source and item.target == target and
                (item.when.text if item.when else None) == when)


def labels(entry, found, leave_out=None):
    return sorted(side.before.label(entry, leave_out) for side in found)


def state(entry, **levels):
    inputs = tuple(levels[pin] for pin in entry.inputs)
    return cell.State(inputs, tuple(levels[node] for node in entry.nodes))


# CAPTURE ON THE RISING CLOCK
def test_latch_holds_any_value_at_any_input():
    found = latch()
    assert found.nodes == ["IQ"]
    assert len(found.rest_states()) == 8


@pytest.mark.parametrize("levels, pin, level, stored", [
    ({"D": 1, "CK": 0, "IQ": 0}, "CK", 1, 1),
    ({"D": 0, "CK": 0, "IQ": 1}, "CK", 1, 0),
    ({"D": 1, "CK": 1, "IQ": 0}, "CK", 0, 0),
    ({"D": 0, "CK": 1, "IQ": 1}, "D", 1, 1),
    ({"D": 1, "CK": 0, "IQ": 0}, "D", 0, 0),
])
def test_node_takes_d_on_the_rising_clock_only(levels, pin, level, stored):
    found = latch()
    assert found.after(state(found, **levels), pin, level).nodes == (stored,)


def test_setup_stores_a_value_through_a_clock_edge():
    found = latch()
    target = state(found, D=0, CK=0, IQ=1)
    sequence = found.setup(target)
    assert sequence[-1] == target.inputs
    possible = {(0,), (1,)}
    for before, after in zip(sequence, sequence[1:]):
        possible = {found.step(before, after, nodes) for nodes in possible}
    assert possible == {(1,)}


def test_clock_arcs_and_their_side_states():
    found = latch()
    assert labels(found, found.side_states(arc(found, "CK", "Q"), "rise"), "CK") == ["D=1 IQ=0"]
    assert labels(found, found.side_states(arc(found, "CK", "Q"), "fall"), "CK") == ["D=0 IQ=1"]
    # every D with either stored value: the changed bits, where LACK waits for Q, are among them
    assert labels(found, found.side_states(arc(found, "CK", "LACK"), "rise"), "CK") == [
        "D=0 IQ=0", "D=0 IQ=1", "D=1 IQ=0", "D=1 IQ=1"]
    assert labels(found, found.side_states(arc(found, "CK", "LACK"), "fall"), "CK") == ["D=0 IQ=0", "D=1 IQ=1"]
    assert labels(found, found.side_states(arc(found, "D", "LACK", "CK & !Q"), "rise"), "D") == ["CK=1 IQ=0"]


def test_rising_edge_arc_takes_only_the_rising_clock():
    found = arc(latch(), "CK", "Q")
    assert found.type == "rising_edge" and found.sense == "non_unate"
    assert found.input_edges("rise") == ("rise",) and found.input_edges("fall") == ("rise",)


def test_clock_holds_are_the_states_that_keep_their_value():
    found = latch()
    holds = found.clock_holds()
    assert sorted(item[0].label(found) for item in holds) == ["D=0 CK=0 IQ=0", "D=1 CK=0 IQ=1"]
    assert all(item[2] == ("Q",) for item in holds)


def test_statetable_cell_has_no_clock_check():
    assert cell.load(PC).clock_holds() == []


# ARC CHECKS AGAINST THE FUNCTION
def test_edge_of_the_clock_arc_that_is_not_listed_fails():
    changed = description()
    changed["arc"][0]["edges"] = ["rise"]
    with pytest.raises(CellError, match="CK->Q: output fall happens"):
        build(changed)


def test_clock_arc_given_as_combinational_fails():
    changed = description()
    changed["arc"][0]["type"] = "combinational"
    changed["arc"][0]["sense"] = "positive_unate"
    with pytest.raises(CellError, match="CK->Q is combinational, but Q follows CK only through the stored IQ"):
        build(changed)


def test_combinational_clock_arc_with_the_wrong_sense_fails():
    changed = description()
    changed["arc"][1]["sense"] = "negative_unate"
    with pytest.raises(CellError, match="CK->LACK"):
        build(changed)


def test_rising_edge_arc_from_a_pin_that_is_not_the_clock_fails():
    changed = description()
    changed["arc"][2]["type"] = "rising_edge"
    changed["arc"][2]["sense"] = "non_unate"
    with pytest.raises(CellError, match="D->LACK is rising_edge, but D is not the clocked_on pin"):
        build(changed)


def test_rising_edge_arc_of_a_cell_without_ff_fails():
    changed = description(PC)
    changed["arc"][0]["type"] = "rising_edge"
    changed["arc"][0]["sense"] = "non_unate"
    with pytest.raises(CellError, match="not the clocked_on pin of an \\[ff\\]"):
        build(changed, "sbd_pc_1")


@pytest.mark.parametrize("key, value, message", [
    ("type", "falling", "has type 'falling'"),
    ("sense", "positive_unate", "is rising_edge, so its sense is non_unate"),
])
def test_garbled_clock_arc_fails(key, value, message):
    changed = description()
    changed["arc"][0][key] = value
    with pytest.raises(CellError, match=message):
        build(changed)


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["ff"].pop("next_state"), "needs exactly 'node', 'clocked_on' and 'next_state'"),
    (lambda entry: entry["ff"].update(node="Q"), "must be new names"),
    (lambda entry: entry["ff"].update(node="1Q"), "is not a name"),
    (lambda entry: entry["ff"].update(clocked_on="CLK"), "clocked_on 'CLK' is not an input pin"),
    (lambda entry: entry["ff"].update(next_state="D & EN"), "next_state names \\['EN'\\]"),
    (lambda entry: entry["ff"].update(next_state="D &"), "next_state"),
    (lambda entry: entry.update(statetable={"inputs": ["D", "CK"], "nodes": ["S"], "table": ["- - : - : N"]}),
     "a \\[statetable\\] or an \\[ff\\], not both"),
])
def test_garbled_ff_fails(change, message):
    changed = description()
    change(changed)
    with pytest.raises(CellError, match=message):
        build(changed)


# LOAD INDEX
def test_own_loads_are_read_and_the_default_stays():
    assert latch().loads == (0.001, 0.0234, 0.0648, 0.108)
    assert cell.load(PC).loads == LOADS


@pytest.mark.parametrize("loads, message", [
    ([0.001, 0.0234, 0.0234], r"do not rise strictly \(0.0234 then 0.0234\)"),
    ([0.108, 0.001], r"do not rise strictly \(0.108 then 0.001\)"),
    ([0.108], "must be a list of at least two values"),
    ("0.108", "must be a list of at least two values"),
    ([0.001, "0.108"], "hold '0.108', not a positive number of pF"),
    ([0.0, 0.108], "hold 0.0, not a positive number of pF"),
    ([0.001, float("nan")], "hold nan, not a positive number of pF"),
])
def test_bad_loads_fail_with_the_cell_named(loads, message):
    changed = description()
    changed["loads"] = loads
    with pytest.raises(CellError, match=f"case: loads of case_latch_1 {message}"):
        build(changed)


def test_max_capacitance_at_the_top_of_the_own_loads_passes():
    check_limits(latch())


@pytest.mark.parametrize("capacitance", [0.1081, 0.1079, 0.18])
def test_max_capacitance_off_the_top_of_the_own_loads_fails(capacitance):
    changed = description()
    changed["max_capacitance"] = capacitance
    with pytest.raises(CellError, match=f"max_capacitance {capacitance} pF of case_latch_1 is not the top of its "
                                        f"load index, 0.108 pF"):
        check_limits(build(changed))


# CONSTRAINTS
def test_setup_and_hold_cover_both_edges_of_d_from_either_stored_value():
    found = latch()
    setup, hold = found.constraints
    assert (setup.type, setup.pin, setup.related, setup.edges) == ("setup_rising", "D", "CK", ("rise", "fall"))
    assert hold.type == "hold_rising" and not hold.pin_first and setup.pin_first
    for constraint in (setup, hold):
        for edge, level in (("rise", 0), ("fall", 1)):
            states = found.constraint_states(constraint, edge)
            assert sorted(item.before.label(found) for item in states) == [f"D={level} CK=0 IQ=0",
                                                                           f"D={level} CK=0 IQ=1"]
            assert all(item.judged == ("Q",) for item in states)
    first = found.constraint_states(setup, "rise")[0]
    assert first.events == (("D", 1), ("CK", 1))
    assert found.constraint_states(hold, "rise")[0].events == (("CK", 1), ("D", 1))


def test_recovery_and_removal_of_a_reset_cover_its_release_only():
    pc = cell.load(PC)
    for kind in ("recovery_rising", "removal_rising"):
        trial = Constraint(kind, "RN", "REQ", ("rise", "fall"))
        assert [item.before.label(pc) for item in pc.constraint_states(trial, "rise")] == ["REQ=0 ACK=0 RN=0 IQ=0"]
        assert pc.constraint_states(trial, "fall") == []


def test_pulse_states_of_both_levels():
    pc = cell.load(PC)
    high = Constraint("min_pulse_width", "REQ", "REQ", ("rise",))
    assert [item.before.label(pc) for item in pc.pulse_states(high)] == ["REQ=0 ACK=0 RN=1 IQ=0"]
    mdelay = cell.load(MDELAY)
    low = Constraint("min_pulse_width", "A", "A", ("fall",))
    assert [item.before.label(mdelay) for item in mdelay.pulse_states(low)] == ["A=1"]
    assert mdelay.pulse_states(low)[0].judged == ("Z",)


def test_constraint_entries_of_the_committed_cells():
    pc = cell.load(PC)
    assert [(item.type, item.pin, item.related, item.edges) for item in pc.constraints] == [
        ("recovery_rising", "RN", "REQ", ("rise",)), ("removal_rising", "RN", "REQ", ("rise",)),
        ("min_pulse_width", "REQ", "REQ", ("rise",))]
    mdelay = cell.load(MDELAY)
    assert [(item.type, item.pin, item.edges) for item in mdelay.constraints] == [
        ("min_pulse_width", "A", ("fall",)), ("min_pulse_width", "A", ("rise",))]


@pytest.mark.parametrize("entry, message", [
    ({"pin": "D", "related": "CK", "types": ["setup"]}, "needs types from"),
    ({"pin": "D", "related": "CK", "types": []}, "needs types from"),
    ({"pin": "D", "related": "CK", "types": ["setup_rising", "setup_rising"]}, "needs types from"),
    ({"pin": "Q", "related": "CK", "types": ["setup_rising"]}, "pin 'Q' is not an input pin"),
    ({"pin": "D", "related": "D", "types": ["setup_rising"]}, "needs another input pin as related, not 'D'"),
    ({"pin": "D", "types": ["setup_rising"]}, "needs another input pin as related, not None"),
    ({"pin": "D", "related": "CK", "types": ["setup_rising"], "level": "high"}, "'level' belongs to"),
    ({"pin": "D", "types": ["min_pulse_width"]}, "needs level 'high' or 'low'"),
    ({"pin": "D", "types": ["min_pulse_width"], "level": "up"}, "needs level 'high' or 'low'"),
    ({"pin": "D", "related": "CK", "types": ["min_pulse_width"], "level": "high"}, "no other related pin"),
    ({"pin": "D", "related": "CK", "types": ["min_pulse_width", "setup_rising"], "level": "high"},
     "takes an entry of its own"),
    ({"pin": "D", "related": "CK", "types": ["setup_rising"], "edges": ["rise"]}, "unknown keys \\['edges'\\]"),
])
def test_garbled_constraint_fails(entry, message):
    changed = description()
    changed["constraint"] = [entry]
    with pytest.raises(CellError, match=message):
        build(changed)


def test_constraint_that_no_state_shows_fails():
    changed = description(PC)
    changed["constraint"] = [{"pin": "REQ", "types": ["min_pulse_width"], "level": "low"}]
    with pytest.raises(CellError, match="min_pulse_width REQ low: no rest state shows a pulse"):
        build(changed, "sbd_pc_1")


def test_constraint_given_twice_fails():
    changed = description()
    changed["constraint"] = changed["constraint"] * 2
    with pytest.raises(CellError, match="constraint setup_rising D->CK is given twice"):
        build(changed)
