import tomllib
from pathlib import Path

import pytest

from sbd.characterise import cell
from sbd.characterise.cell import CellError
from sbd.characterise.characterise import assemble, check_limits, greatest, internal, plan, slowest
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
