import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

from . import cell as cells
from .config import cell_width, ROW_HEIGHT
from .cell import CellError
from .constraint import ClockDeck, ConstraintDeck, Search
from .deck import ArcDeck, LeakageDeck, MeasurementError, PinDeck, subckt_ports
from .liberty import CellTables, write
from .run import RunError, run_all


def state_code(cell, state, leave_out=None):
    return state.label(cell, leave_out).replace("=", "").replace(" ", "")


def check_limits(cell):
    """The cell's max_transition and max_capacitance must be the tops of its table indices."""
    if cell.max_transition != cell.slews[-1]:
        raise CellError(f"{cell.where}: max_transition {cell.max_transition} ns of {cell.name} is not the top of "
                        f"its slew index, {cell.slews[-1]} ns")
    if cell.max_capacitance != cell.loads[-1]:
        raise CellError(f"{cell.where}: max_capacitance {cell.max_capacitance} pF of {cell.name} is not the top of "
                        f"its load index, {cell.loads[-1]} pF")


def plan(cell, corner, netlist):
    """Every deck of one cell at one corner."""
    check_limits(cell)
    ports = subckt_ports(netlist, cell.name)
    base = f"{corner.name}/{cell.name}"
    decks = []
    for arc in cell.arcs:
        for edge in arc.edges:
            # A non_unate arc may start from either level of its input, so the folder then names that level.
            leave_out = arc.source if len(arc.input_edges(edge)) == 1 else None
            for side in cell.side_states(arc, edge):
                code = state_code(cell, side.before, leave_out)
                state = side.before.label(cell, leave_out)
                for index, slew in enumerate(cell.slews):
                    folder = f"{base}/{arc.source}_{arc.target}_{edge}{'_' + code if code else ''}_slew{index}"
                    label = (f"cell {cell.name}, arc {arc.name} {edge}"
                             f"{' (' + state + ')' if state else ''}, slew {slew} ns, corner {corner.name}")
                    decks.append(ArcDeck(cell, corner, netlist, ports, folder, label, arc, edge, side, slew))
    for pin in cell.inputs:
        for state in cell.rest_states():
            if state.inputs[cell.inputs.index(pin)] != 0:
                continue
            code = state_code(cell, state, pin)
            label = f"cell {cell.name}, pin {pin} ({state.label(cell, pin)}), corner {corner.name}"
            decks.append(PinDeck(cell, corner, netlist, ports, f"{base}/pin_{pin}_{code}", label, pin, state))
    decks.append(LeakageDeck(cell, corner, netlist, ports, f"{base}/leakage",
                             f"cell {cell.name}, leakage, corner {corner.name}"))
    if cell.ff is not None:
        decks.append(ClockDeck(cell, corner, netlist, ports, f"{base}/clock_{cell.ff.clocked_on}_top_slew",
                               f"cell {cell.name}, {cell.ff.clocked_on} rising at its max_transition, "
                               f"corner {corner.name}"))
    return decks


def searches(cell, corner, netlist):
    """One search for each edge of each constraint of one cell at one corner."""
    ports = subckt_ports(netlist, cell.name)
    return [Search(cell, corner, netlist, ports, f"{corner.name}/{cell.name}", constraint, edge)
            for constraint in cell.constraints for edge in constraint.edges]


def group(deck):
    """The decks of one arc edge, of one input pin or of the leakage of a cell at a corner."""
    if isinstance(deck, ArcDeck):
        part = f"{deck.arc.name} {deck.edge}"
    elif isinstance(deck, PinDeck):
        part = f"pin {deck.pin}"
    elif isinstance(deck, ConstraintDeck):
        part = f"{deck.constraint.name} {deck.edge}"
    elif isinstance(deck, ClockDeck):
        part = "clock check"
    else:
        part = "leakage"
    return deck.corner.name, deck.cell.name, part


class Progress:
    """Prints the decks done and left at a corner whenever a group of its decks is complete."""

    def __init__(self, decks, stream=None):
        self.stream = stream
        self.left = Counter(group(deck) for deck in decks)
        self.total = Counter(deck.corner.name for deck in decks)
        self.done = Counter()

    def __call__(self, outcome):
        key = group(outcome.deck)
        if self.left[key] < 1:
            raise RunError(f"{outcome.deck.label}: finished, but no deck of its group was left to run")
        self.left[key] -= 1
        corner = key[0]
        self.done[corner] += 1
        if self.left[key] == 0:
            done, total = self.done[corner], self.total[corner]
            print(f"{corner}: {done} of {total} decks done, {total - done} left", file=self.stream or sys.stdout,
                  flush=True)


def slowest(candidates):
    """Per table point, the delay of the slowest candidate, with that candidate's slew and energy.

    Each candidate is (label, {"delay", "transition", "energy": rows of slews by columns of loads}).
    An equal delay keeps the earlier candidate.
    """
    if not candidates:
        raise ValueError("no side state to choose from")
    first = candidates[0][1]["delay"]
    chosen = {key: [[None] * len(line) for line in first] for key in ("delay", "transition", "energy", "state")}
    for row, line in enumerate(first):
        for column in range(len(line)):
            label, tables = max(candidates, key=lambda candidate: candidate[1]["delay"][row][column])
            for key in ("delay", "transition", "energy"):
                chosen[key][row][column] = tables[key][row][column]
            chosen["state"][row][column] = label
    return chosen


def greatest(rows):
    """Per column, the greatest value of any row."""
    if not rows:
        raise ValueError("nothing to choose from")
    return [max(column) for column in zip(*rows)]


def internal(supply, window, leakage):
    """Energies in pJ less the leakage of the state that the window ends in (pW over ns)."""
    return [value - leakage * window * 1e-9 for value in supply]


def assemble(cell, area, outcomes, corner, values=None):
    """Liberty tables of one cell at one corner from its deck outcomes and its constraint values,
    {(constraint, edge): ns}."""
    tables = CellTables(cell, area)
    arc_rows = defaultdict(dict)
    pins = defaultdict(list)
    leakage = None
    clock_checked = False
    for outcome in outcomes:
        deck = outcome.deck
        if isinstance(deck, ArcDeck):
            key = (deck.arc, deck.edge, deck.side)
            arc_rows[key][cell.slews.index(deck.slew)] = outcome.results
        elif isinstance(deck, PinDeck):
            pins[deck.pin].append(outcome.results)
        elif isinstance(deck, ClockDeck):
            clock_checked = True
        elif isinstance(deck, LeakageDeck):
            leakage = dict(outcome.results)
    if leakage is None:
        raise MeasurementError(f"cell {cell.name}, leakage, corner {corner.name}: no measurement")
    if cell.ff is not None and not clock_checked:
        raise MeasurementError(f"cell {cell.name}, {cell.ff.clocked_on} rising at its max_transition, corner "
                               f"{corner.name}: no measurement")
    values = values or {}
    for constraint in cell.constraints:
        found = {}
        for edge in constraint.edges:
            if (constraint, edge) not in values:
                raise MeasurementError(f"cell {cell.name}, {constraint.name} {edge}, corner {corner.name}: "
                                       f"no value")
            found[edge] = values[(constraint, edge)]
        tables.constraints.append((constraint, found))
    tables.leakage = [(cell.condition(state), power) for state, power in leakage.items()]

    for arc in cell.arcs:
        edges = {}
        for edge in arc.edges:
            candidates = []
            for side in cell.side_states(arc, edge):
                rows = arc_rows[(arc, edge, side)]
                if sorted(rows) != list(range(len(cell.slews))):
                    raise MeasurementError(f"cell {cell.name}, arc {arc.name} {edge}, corner {corner.name}: "
                                           f"only slews {sorted(rows)} measured")
                candidates.append((side.before.label(cell, arc.source), {
                    "delay": [rows[index]["delay"] for index in range(len(cell.slews))],
                    "transition": [rows[index]["transition"] for index in range(len(cell.slews))],
                    "energy": [internal(rows[index]["supply"], rows[index]["window"], leakage[side.after])
                               for index in range(len(cell.slews))],
                }))
            edges[edge] = slowest(candidates)
        tables.arcs.append((arc, edges))

    for pin in cell.inputs:
        found = pins[pin]
        if not found:
            raise MeasurementError(f"cell {cell.name}, pin {pin}, corner {corner.name}: no measurement")
        tables.capacitance[pin] = {}
        for edge in ("rise", "fall"):
            values = [value for result in found for value in result[edge]["capacitance"]]
            tables.capacitance[pin][edge] = sum(values) / len(values)
        passive = {}
        for edge in cell.passive_edges(pin):
            windows = [result[edge] for result in found]
            if not all(window["passive"] for window in windows):
                raise MeasurementError(f"cell {cell.name}, pin {pin} {edge}, corner {corner.name}: "
                                       f"an output moved in a passive window")
            passive[edge] = greatest([internal(window["supply"], window["window"], leakage[window["after"]])
                                      for window in windows])
        tables.passive[pin] = passive
    return tables


def characterise(config, out, work, cell_names, corners, jobs, root="."):
    """Runs every deck and writes one Liberty file per corner.

    The fixed decks and the first round of every constraint search run together, then each further round
    of the searches. Returns, for each corner, the deck count and the wall and CPU seconds summed over its
    decks, by kind of deck, the files written, and the wall seconds of the whole run.
    """
    root = Path(root)
    descriptions = [cells.load(root / "cells" / name / "liberty.toml", name) for name in cell_names]
    areas = {cell.name: cell_width(root, cell.name) * ROW_HEIGHT for cell in descriptions}
    decks = []
    pending = []
    for corner in corners:
        for cell in descriptions:
            decks += plan(cell, corner, config.netlist(cell.name))
            pending += searches(cell, corner, config.netlist(cell.name))

    start = time.monotonic()
    outcomes = []
    searching = list(pending)
    while decks or searching:
        made = {}
        for search in searching:
            deck = search.deck()
            made[id(deck)] = search
            decks.append(deck)
        for outcome in run_all(decks, root / work, jobs, Progress(decks)):
            outcomes.append(outcome)
            if id(outcome.deck) in made:
                made[id(outcome.deck)].update(outcome.deck, outcome.results)
        decks = []
        searching = [search for search in searching if search.value is None]
    elapsed = time.monotonic() - start
    values = {(search.corner.name, search.cell.name, search.constraint, search.edge): search.value
              for search in pending}

    statistics = {}
    written = []
    for corner in corners:
        mine = [outcome for outcome in outcomes if outcome.deck.corner is corner]
        kinds = defaultdict(lambda: [0, 0.0, 0.0])
        for outcome in mine:
            kind = kinds[kind_of(outcome.deck)]
            kind[0] += 1
            kind[1] += outcome.wall
            kind[2] += outcome.cpu
        statistics[corner.name] = (len(mine), sum(o.wall for o in mine), sum(o.cpu for o in mine), dict(kinds))
        library = []
        for cell in descriptions:
            found = {(constraint, edge): value for (corner_name, cell_name, constraint, edge), value in values.items()
                     if corner_name == corner.name and cell_name == cell.name}
            library.append(assemble(cell, areas[cell.name],
                                    [outcome for outcome in mine if outcome.deck.cell is cell], corner, found))
        written.append(write(root / out / Path(corner.lib).name, corner, library))
    return statistics, written, elapsed


def kind_of(deck):
    return {ArcDeck: "arcs", PinDeck: "pins", LeakageDeck: "leakage", ClockDeck: "clock check",
            ConstraintDeck: "constraints"}[type(deck)]
