from pathlib import Path

import pytest

from sbd.characterise import cell
from sbd.characterise.config import Config
from sbd.characterise.constraint import ConstraintDeck
from sbd.characterise.deck import subckt_ports
from sbd.characterise.run import run_all
from sbd.liberty import Library, text
from sbd.verilog import scalar

ROOT = Path(__file__).parent.parent
CONFIG = Path("signoff/sg13g2_sbd.toml")
CELLS = ("sbd_pc_1", "sbd_mdelay4_1")
TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising", "removal_rising",
         "recovery_falling", "removal_falling", "min_pulse_width")
LONGER = 0.05  # share of the value added where the cell must work
SHORTER = 0.3  # share of the value taken off where it must be disturbed


def listed(library, name):
    """Every scalar constraint of a cell in a Liberty file, {(type, pin, related, edge): ns}."""
    found = {}
    for pin in library.cell(name).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = timing["timing_type"]
            if kind is None or str(kind) not in TYPES:
                continue
            for edge in ("rise", "fall"):
                for table in timing.get_groups(f"{edge}_constraint"):
                    key = (str(kind), text(pin.args[0]), text(timing["related_pin"]), edge)
                    found[key] = scalar(table, f"{library.path}: {name} {key}")
    return found


@pytest.mark.views
def test_every_constraint_of_the_built_library_holds_at_its_value_and_not_short_of_it(tmp_path):
    config = Config(CONFIG, root=ROOT)
    decks = []
    for corner in config.corners:
        path = ROOT / corner.lib
        netlists = [config.netlist(name) for name in CELLS]
        missing = [str(item.relative_to(ROOT)) for item in [path] + netlists if not item.is_file()]
        if missing:
            pytest.fail(f"run 'make views' first, {' and '.join(missing)} not built", pytrace=False)
        library = Library(path)
        for name, netlist in zip(CELLS, netlists):
            description = cell.load(ROOT / "cells" / name / "liberty.toml")
            values = listed(library, name)
            wanted = {(item.type, item.pin, item.related, edge) for item in description.constraints
                      for edge in item.edges}
            assert set(values) == wanted, (corner.name, name)
            for constraint in description.constraints:
                for edge in constraint.edges:
                    value = values[(constraint.type, constraint.pin, constraint.related, edge)]
                    offsets = (value + LONGER * abs(value), value - SHORTER * abs(value))
                    deck = ConstraintDeck(description, corner, netlist, subckt_ports(netlist, name),
                                          f"{corner.name}/{name}/{constraint.type}_{constraint.pin}_{edge}",
                                          f"cell {name}, {constraint.name} {edge}, corner {corner.name}",
                                          constraint, edge, description.states_of(constraint, edge), offsets)
                    decks.append(deck)

    failures = []
    for outcome in run_all(decks, tmp_path, 2):
        deck = outcome.deck
        longer, shorter = deck.offsets
        states = range(len(deck.states))
        if not all(outcome.results[(state, longer)][0] for state in states):
            failures.append(f"{deck.label}: fails at {longer * 1e3:.1f} ps, {outcome.results}")
        if all(outcome.results[(state, shorter)][0] for state in states):
            failures.append(f"{deck.label}: still works at {shorter * 1e3:.1f} ps")
    assert not failures, "\n".join(failures)
