import tomllib
from pathlib import Path

import pytest

from sbd.characterise import cell
from sbd.characterise.cell import CellError
from sbd.characterise import characterise as characterise_module
from sbd.characterise.characterise import assemble, check_limits, greatest, internal, plan, searches, slowest
from sbd.characterise.constraint import ClockDeck, ConstraintDeck
from sbd.characterise.config import Config
from sbd.characterise.deck import LOADS, SLEWS, ArcDeck, Corner, LeakageDeck, MeasurementError, PinDeck, ramp, settle
from sbd.characterise.run import Outcome

CASES = Path(__file__).parent / "cases" / "characterise"


def tables(delay, transition, energy):
    return {"delay": delay, "transition": transition, "energy": energy}


SLOW_FIRST = ("REQ=0", tables([[0.30, 0.20]], [[0.05, 0.06]], [[1.0, 2.0]]))
SLOW_SECOND = ("REQ=1", tables([[0.25, 0.40]], [[0.07, 0.08]], [[3.0, 4.0]]))


@pytest.mark.parametrize("candidates", [[SLOW_FIRST, SLOW_SECOND], [SLOW_SECOND, SLOW_FIRST]])
def test_slowest_side_state_is_taken_per_point_in_either_order(candidates):
    chosen = slowest(candidates)
    assert chosen["delay"] == [[0.30, 0.40]]
    assert chosen["transition"] == [[0.05, 0.08]]
    assert chosen["energy"] == [[1.0, 4.0]]
    assert chosen["state"] == [["REQ=0", "REQ=1"]]


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest([])


@pytest.mark.parametrize("rows", [[[1.0, 5.0], [2.0, 3.0]], [[2.0, 3.0], [1.0, 5.0]]])
def test_greatest_energy_is_taken_per_slew_in_either_order(rows):
    assert greatest(rows) == [2.0, 5.0]


def test_leakage_over_the_window_is_removed_from_the_energy():
    assert internal([0.010, 0.020], 5.0, 1000.0) == pytest.approx([0.010 - 5e-6, 0.020 - 5e-6])


# LIMITS AND COMPLETENESS
def inverter(case="case_inv_1.toml", **changes):
    entry = tomllib.loads((CASES / case).read_text()) | changes
    return cell.Cell("case_inv_1", entry, "case")


@pytest.mark.parametrize("changes", [{}, {"max_transition": SLEWS[-1]}, {"max_capacitance": LOADS[-1]}])
def test_limits_at_the_top_of_the_grid_pass(changes):
    check_limits(inverter(**changes))


@pytest.mark.parametrize("changes, message", [
    ({"max_transition": 1.264}, "max_transition 1.264 ns"),
    ({"max_capacitance": 0.181}, "max_capacitance 0.181 pF"),
    ({"max_transition": 1.0}, "max_transition 1.0 ns"),
])
def test_limits_past_the_top_of_the_grid_fail(changes, message):
    with pytest.raises(CellError, match=message):
        check_limits(inverter(**changes))


def test_max_transition_at_the_top_of_the_own_index_passes():
    check_limits(inverter("case_inv_1_slews.toml"))


@pytest.mark.parametrize("changes, message", [
    ({"max_transition": 0.0967}, "max_transition 0.0967 ns of case_inv_1 is not the top of its slew index, 0.0966"),
    ({"max_transition": 0.0965}, "max_transition 0.0965 ns of case_inv_1 is not the top of its slew index, 0.0966"),
    ({"max_transition": SLEWS[-1]}, "max_transition 1.263 ns of case_inv_1 is not the top of its slew index, 0.0966"),
    ({"slews": [0.0186, 0.0576, 1.263]}, "max_transition 0.0966 ns of case_inv_1 is not the top of its slew index, "
                                         "1.263"),
])
def test_max_transition_off_the_top_of_the_own_index_fails(changes, message):
    with pytest.raises(CellError, match=message):
        check_limits(inverter("case_inv_1_slews.toml", **changes))


def made_up(deck):
    if isinstance(deck, ArcDeck):
        return {"delay": [0.1 + deck.slew] * 5, "transition": [0.05] * 5, "supply": [0.004] * 5, "window": 5.0,
                "after": deck.side.after}
    if isinstance(deck, PinDeck):
        count = len(deck.instances)
        return {edge: {"capacitance": [0.002] * count, "supply": [0.001] * count, "window": 5.0,
                       "after": deck.raised if edge == "rise" else deck.lowered, "passive": False}
                for edge in ("rise", "fall")}
    return [(state, 100.0) for state in deck.states]


def outcomes(case="case_inv_1.toml"):
    description = inverter(case)
    corner = Corner("tt", "tt", 1.2, 25, "x.lib")
    decks = plan(description, corner, CASES / "case_inv_1.spice")
    return description, corner, [Outcome(deck, made_up(deck), 1.0, 1.0) for deck in decks]


def test_every_deck_of_a_cell_gives_its_tables():
    description, corner, found = outcomes()
    assert sum(isinstance(outcome.deck, ArcDeck) for outcome in found) == 2 * len(SLEWS)
    tables = assemble(description, 5.4, found, corner)
    arc, edges = tables.arcs[0]
    assert edges["fall"]["delay"][4][4] == pytest.approx(0.1 + SLEWS[4])
    assert edges["rise"]["energy"][0][0] == pytest.approx(0.004 - 100.0 * 5.0 * 1e-9)
    assert tables.capacitance["A"] == {"rise": 0.002, "fall": 0.002}


@pytest.mark.parametrize("kind", [ArcDeck, PinDeck, LeakageDeck])
def test_missing_deck_fails_with_cell_and_corner_named(kind):
    description, corner, found = outcomes()
    dropped = next(outcome for outcome in found if isinstance(outcome.deck, kind))
    with pytest.raises(MeasurementError, match=r"cell case_inv_1, .*corner tt"):
        assemble(description, 5.4, [outcome for outcome in found if outcome is not dropped], corner)


def test_stand_in_configuration_plans_every_deck_of_sbd_pc_1():
    root = Path(__file__).parent.parent
    config = Config(Path("tests/cases/characterise/stand_in.toml"), root=root)
    description = cell.load(root / "cells" / "sbd_pc_1" / "liberty.toml")
    decks = plan(description, config.corners[0], config.netlist("sbd_pc_1"))
    counts = [sum(isinstance(deck, kind) for deck in decks) for kind in (ArcDeck, PinDeck, LeakageDeck)]
    assert counts == [7 * len(SLEWS), 14, 1]


# OWN SLEW INDEX
def test_decks_and_tables_follow_the_own_slew_index():
    description, corner, found = outcomes("case_inv_1_slews.toml")
    arcs = [outcome.deck for outcome in found if isinstance(outcome.deck, ArcDeck)]
    assert sorted({deck.slew for deck in arcs}) == [0.0186, 0.0576, 0.0966]
    assert len(arcs) == 2 * 3
    assert all(deck.folder.endswith(("_slew0", "_slew1", "_slew2")) for deck in arcs)
    pins = [outcome.deck for outcome in found if isinstance(outcome.deck, PinDeck)]
    text = pins[0].text("x.spice")
    for index, slew in enumerate((0.0186, 0.0576, 0.0966)):
        source = next(line for line in text.splitlines() if line.startswith(f"Va_{index} "))
        times = [float(value.rstrip("n")) for value in source.split("PWL(")[1].rstrip(")").split()[0::2]]
        assert times[2] - times[1] == pytest.approx(ramp(slew))
    assert not any(line.startswith("Va_3 ") for line in text.splitlines())
    assert pins[0].fall_time - pins[0].rise_time == pytest.approx(ramp(0.0966) + settle(LOADS[0]))

    tables = assemble(description, 5.4, found, corner)
    _, edges = tables.arcs[0]
    for edge in ("rise", "fall"):
        for key in ("delay", "transition", "energy"):
            assert len(edges[edge][key]) == 3 and all(len(row) == len(LOADS) for row in edges[edge][key])
        assert [row[0] for row in edges[edge]["delay"]] == pytest.approx([0.1186, 0.1576, 0.1966])


def test_arc_deck_of_a_slew_off_the_own_index_fails_assembly():
    description, corner, found = outcomes("case_inv_1_slews.toml")
    dropped = next(outcome for outcome in found if isinstance(outcome.deck, ArcDeck) and outcome.deck.slew == 0.0576)
    with pytest.raises(MeasurementError, match=r"cell case_inv_1, arc A->Y .*corner tt: only slews \[0, 2\] measured"):
        assemble(description, 5.4, [outcome for outcome in found if outcome is not dropped], corner)


def test_stand_in_configuration_plans_sbd_mdelay4_1_at_its_own_index():
    root = Path(__file__).parent.parent
    config = Config(Path("tests/cases/characterise/stand_in.toml"), root=root)
    description = cell.load(root / "cells" / "sbd_mdelay4_1" / "liberty.toml")
    decks = plan(description, config.corners[0], config.netlist("sbd_mdelay4_1"))
    slews = sorted({deck.slew for deck in decks if isinstance(deck, ArcDeck)})
    assert slews == [0.0186, 0.0381, 0.0576, 0.0771, 0.0966]
    assert description.max_transition == slews[-1]


# FLIP-FLOP
def latch_outcomes():
    description = cell.load(CASES / "case_latch_1.toml", "case_latch_1")
    corner = Corner("tt", "tt", 1.2, 25, "x.lib")
    decks = plan(description, corner, CASES / "case_latch_1.spice")
    return description, corner, decks


def stand_in(deck):
    """Results of any deck of the plan; a constraint works from 40 ps up."""
    if isinstance(deck, ConstraintDeck):
        return {(trial.state, trial.offset): (trial.offset >= 0.04, "" if trial.offset >= 0.04 else "late")
                for trial in deck.trials if trial.offset != deck.reference}
    if isinstance(deck, ClockDeck):
        return []
    if isinstance(deck, ArcDeck):
        return {"delay": [0.1 + deck.slew] * len(deck.cell.loads), "transition": [0.05] * len(deck.cell.loads),
                "supply": [0.004] * len(deck.cell.loads), "window": 5.0, "after": deck.side.after}
    return made_up(deck)


def test_latch_plan_has_the_clock_check_and_its_own_grid():
    description, corner, decks = latch_outcomes()
    clocks = [deck for deck in decks if isinstance(deck, ClockDeck)]
    assert len(clocks) == 1 and clocks[0].folder == "tt/case_latch_1/clock_CK_top_slew"
    arcs = [deck for deck in decks if isinstance(deck, ArcDeck)]
    assert len(arcs) == 12 * 5
    assert all(len(deck.instances) == 4 for deck in arcs)
    assert len(searches(description, corner, CASES / "case_latch_1.spice")) == 4


def test_latch_tables_take_the_constraint_values():
    description, corner, decks = latch_outcomes()
    found = [Outcome(deck, stand_in(deck), 1.0, 1.0) for deck in decks]
    values = {(constraint, edge): 0.01 for constraint in description.constraints for edge in constraint.edges}
    tables = assemble(description, 20.3, found, corner, values)
    assert [(constraint.type, value) for constraint, value in tables.constraints] == [
        ("setup_rising", {"rise": 0.01, "fall": 0.01}), ("hold_rising", {"rise": 0.01, "fall": 0.01})]
    arc, edges = tables.arcs[0]
    assert arc.type == "rising_edge" and len(edges["rise"]["delay"][0]) == 4


def test_latch_without_a_constraint_value_or_clock_check_fails():
    description, corner, decks = latch_outcomes()
    found = [Outcome(deck, stand_in(deck), 1.0, 1.0) for deck in decks]
    values = {(constraint, edge): 0.01 for constraint in description.constraints for edge in constraint.edges}
    del values[(description.constraints[1], "fall")]
    with pytest.raises(MeasurementError, match="cell case_latch_1, hold_rising D->CK fall, corner tt: no value"):
        assemble(description, 20.3, found, corner, values)
    values[(description.constraints[1], "fall")] = 0.01
    without = [outcome for outcome in found if not isinstance(outcome.deck, ClockDeck)]
    with pytest.raises(MeasurementError, match="CK rising at its max_transition, corner tt: no measurement"):
        assemble(description, 20.3, without, corner, values)


def test_characterise_runs_the_searches_round_by_round(tmp_path, monkeypatch):
    for name, source in (("cells/case_latch_1/liberty.toml", CASES / "case_latch_1.toml"),
                         ("lef/case_latch_1.lef", CASES / "case_inv_1.lef")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(source.read_text().replace("case_inv_1", "case_latch_1"))
    (tmp_path / "signoff.toml").write_text(
        f'[library]\ncells = ["case_latch_1"]\nextracted = "{CASES / "case_latch_1.spice"}"\n'
        f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nlib = ["build/lib/latch_tt.lib"]\n')
    rounds = []

    def run_all(decks, work, jobs, finished=None):
        rounds.append(sum(isinstance(deck, ConstraintDeck) for deck in decks))
        return [Outcome(deck, stand_in(deck), 1.0, 0.5) for deck in decks]

    monkeypatch.setattr(characterise_module, "run_all", run_all)
    config = Config(Path("signoff.toml"), root=tmp_path)
    statistics, written, _ = characterise_module.characterise(config, "build/lib", "build/work", ["case_latch_1"],
                                                              config.corners, 2, root=tmp_path)
    assert rounds[0] == 4 and all(count == 4 for count in rounds) and 2 <= len(rounds) <= 6
    count, wall, cpu, kinds = statistics["tt"]
    assert kinds["constraints"] == [4 * len(rounds), 4.0 * len(rounds), 2.0 * len(rounds)]
    assert kinds["clock check"][0] == 1 and count == sum(kind[0] for kind in kinds.values())
    text = written[0].read_text()
    values = [float(line.split('"')[1]) for line in text.splitlines() if line.strip().startswith("values (\"")
              and "," not in line]
    assert len(values) == 4 and all(0.04 <= value <= 0.04 * 1.01 + 1e-9 for value in values)


def test_non_unate_arc_from_either_input_level_gets_folders_of_its_own(tmp_path):
    xor = {
        "max_transition": 1.263, "max_capacitance": 0.18,
        "pin": {"A": {"direction": "input"}, "B": {"direction": "input"},
                "Y": {"direction": "output", "function": "A ^ B"}},
        "arc": [{"from": "A", "to": "Y", "sense": "non_unate", "edges": ["rise", "fall"]}],
    }
    description = cell.Cell("case_xor_1", xor, "case")
    netlist = tmp_path / "case_xor_1.spice"
    netlist.write_text(".subckt case_xor_1 A B Y VDD VSS\n.ends\n")
    decks = [deck for deck in plan(description, Corner("tt", "tt", 1.2, 25, "x.lib"), netlist)
             if isinstance(deck, ArcDeck)]
    folders = [deck.folder for deck in decks if deck.slew == SLEWS[0]]
    assert sorted(folders) == ["tt/case_xor_1/A_Y_fall_A0B1_slew0", "tt/case_xor_1/A_Y_fall_A1B0_slew0",
                               "tt/case_xor_1/A_Y_rise_A0B0_slew0", "tt/case_xor_1/A_Y_rise_A1B1_slew0"]
    assert {deck.side.input_edge for deck in decks if deck.edge == "rise"} == {"rise", "fall"}
