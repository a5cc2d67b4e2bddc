import tomllib
from pathlib import Path

import pytest

from sbd.characterise import cell
from sbd.characterise.cell import CellError
from sbd.characterise.characterise import assemble, check_limits, greatest, internal, plan, slowest
from sbd.characterise.config import Config
from sbd.characterise.deck import LOADS, SLEWS, ArcDeck, Corner, LeakageDeck, MeasurementError, PinDeck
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
def inverter(**changes):
    entry = tomllib.loads((CASES / "case_inv_1.toml").read_text()) | changes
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


def made_up(deck):
    if isinstance(deck, ArcDeck):
        return {"delay": [0.1] * 5, "transition": [0.05] * 5, "supply": [0.004] * 5, "window": 5.0,
                "after": deck.side.after}
    if isinstance(deck, PinDeck):
        return {edge: {"capacitance": [0.002] * 5, "supply": [0.001] * 5, "window": 5.0,
                       "after": deck.raised if edge == "rise" else deck.lowered, "passive": False}
                for edge in ("rise", "fall")}
    return [(state, 100.0) for state in deck.states]


def outcomes():
    description = inverter()
    corner = Corner("tt", "tt", 1.2, 25, "x.lib")
    decks = plan(description, corner, CASES / "case_inv_1.spice")
    return description, corner, [Outcome(deck, made_up(deck), 1.0, 1.0) for deck in decks]


def test_every_deck_of_a_cell_gives_its_tables():
    description, corner, found = outcomes()
    assert sum(isinstance(outcome.deck, ArcDeck) for outcome in found) == 2 * len(SLEWS)
    tables = assemble(description, 5.4, found, corner)
    arc, edges = tables.arcs[0]
    assert edges["fall"]["delay"][4][4] == 0.1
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
