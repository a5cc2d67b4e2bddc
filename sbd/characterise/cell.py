import itertools
import math
import tomllib
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .deck import SLEWS
from .logic import Expression, ExpressionError

SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")
TABLE_INPUT = {"L": 0, "H": 1, "-": None}
TABLE_NEXT = {"L": 0, "H": 1, "N": "keep"}


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    source: str
    target: str
    sense: str
    edges: tuple
    when: Expression | None

    @property
    def name(self):
        return f"{self.source}->{self.target}"

    def input_edge(self, edge):
        if self.sense == "positive_unate":
            return edge
        return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class State:
    """Input levels and internal node values of a cell at rest."""

    inputs: tuple
    nodes: tuple

    def label(self, cell, leave_out=None):
        names = [name for name in cell.inputs if name != leave_out] + cell.nodes
        values = self.values(cell)
        return " ".join(f"{name}={values[name]}" for name in names)

    def values(self, cell):
        return dict(zip(cell.inputs, self.inputs)) | dict(zip(cell.nodes, self.nodes))


@dataclass(frozen=True)
class SideState:
    """One allowed side state of an arc edge: the rest state before the edge and after it."""

    before: State
    after: State


class Statetable:
    def __init__(self, inputs, nodes, rows, where):
        self.inputs = inputs
        self.nodes = nodes
        self.rows = []
        for row in rows:
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(nodes), len(nodes)]:
                raise CellError(f"{where}: statetable row '{row}' does not fit {inputs} : {nodes} : {nodes}")
            given, current, following = parts
            if any(symbol not in TABLE_INPUT for symbol in given + current):
                raise CellError(f"{where}: statetable row '{row}' has a symbol other than L, H or -")
            if any(symbol not in TABLE_NEXT for symbol in following):
                raise CellError(f"{where}: statetable row '{row}' has a next state other than L, H or N")
            self.rows.append(([TABLE_INPUT[s] for s in given], [TABLE_INPUT[s] for s in current],
                              [TABLE_NEXT[s] for s in following]))
        self.where = where

    def next(self, inputs, nodes):
        results = set()
        for given, current, following in self.rows:
            if all(want is None or want == have for want, have in zip(given, inputs)) and \
                    all(want is None or want == have for want, have in zip(current, nodes)):
                results.add(tuple(have if value == "keep" else value for value, have in zip(following, nodes)))
        if len(results) != 1:
            problem = "no row" if not results else "rows with different next states"
            raise CellError(f"{self.where}: statetable has {problem} for inputs {inputs}, state {nodes}")
        return results.pop()


class Cell:
    """A cell as its liberty.toml describes it, with the logic to find side states and setup vectors."""

    def __init__(self, name, description, where):
        self.name = name
        self.where = where
        known = {"pin", "statetable", "arc", "max_transition", "max_capacitance", "slews", "dont_use"}
        unknown = set(description) - known
        if unknown:
            raise CellError(f"{where}: unknown keys {sorted(unknown)}")
        self.dont_use = description.get("dont_use", True)
        if not isinstance(self.dont_use, bool):
            raise CellError(f"{where}: 'dont_use' must be true or false")
        for key in ("max_transition", "max_capacitance"):
            value = description.get(key)
            if not isinstance(value, (int, float)) or value <= 0:
                raise CellError(f"{where}: '{key}' must be a positive number")
        self.max_transition = float(description["max_transition"])
        self.max_capacitance = float(description["max_capacitance"])
        self.slews = self._slews(description.get("slews", SLEWS))

        pins = description.get("pin")
        if not isinstance(pins, dict) or not pins:
            raise CellError(f"{where}: no [pin.NAME] tables")
        self.pins = {}
        for pin, entry in pins.items():
            self.pins[pin] = self._pin(pin, entry)
        self.inputs = [pin for pin, entry in self.pins.items() if entry["direction"] == "input"]
        self.outputs = [pin for pin, entry in self.pins.items() if entry["direction"] == "output"]
        if not self.inputs or not self.outputs:
            raise CellError(f"{where}: a cell needs at least one input and one output pin")
        self.clocks = [pin for pin in self.inputs if self.pins[pin].get("clock")]

        self.statetable = None
        self.nodes = []
        if "statetable" in description:
            self.statetable = self._statetable(description["statetable"])
            self.nodes = list(self.statetable.nodes)

        self.functions = {}
        for pin in self.outputs:
            entry = self.pins[pin]
            keys = [key for key in ("function", "state_function") if key in entry]
            if len(keys) != 1:
                raise CellError(f"{where}: output {pin} needs exactly one of 'function' and 'state_function'")
            if keys[0] == "state_function" and self.statetable is None:
                raise CellError(f"{where}: output {pin} has a state_function but the cell has no statetable")
            expression = self._expression(entry[keys[0]], f"{pin} {keys[0]}")
            allowed = set(self.inputs) | set(self.nodes)
            if not expression.names() <= allowed:
                raise CellError(f"{where}: {pin} {keys[0]} names {sorted(expression.names() - allowed)}")
            self.functions[pin] = expression

        arcs = description.get("arc")
        if not isinstance(arcs, list) or not arcs:
            raise CellError(f"{where}: no [[arc]] entries")
        self.arcs = [self._arc(entry) for entry in arcs]
        self._check_arcs()

    # DESCRIPTION
    def _slews(self, values):
        if not isinstance(values, (list, tuple)) or len(values) < 2:
            raise CellError(f"{self.where}: slews of {self.name} must be a list of at least two values")
        for value in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise CellError(f"{self.where}: slews of {self.name} hold {value!r}, not a positive number of ns")
        for lower, upper in zip(values, values[1:]):
            if upper <= lower:
                raise CellError(f"{self.where}: slews of {self.name} do not rise strictly ({lower} then {upper})")
        return tuple(float(value) for value in values)

    def _pin(self, pin, entry):
        if not isinstance(entry, dict):
            raise CellError(f"{self.where}: pin {pin} is not a table")
        unknown = set(entry) - {"direction", "clock", "function", "state_function"}
        if unknown:
            raise CellError(f"{self.where}: pin {pin} has unknown keys {sorted(unknown)}")
        if entry.get("direction") not in ("input", "output"):
            raise CellError(f"{self.where}: pin {pin} needs direction 'input' or 'output'")
        if "clock" in entry and (entry["direction"] != "input" or not isinstance(entry["clock"], bool)):
            raise CellError(f"{self.where}: pin {pin}: 'clock' is true or false, on inputs only")
        if entry["direction"] == "input" and ({"function", "state_function"} & set(entry)):
            raise CellError(f"{self.where}: input {pin} cannot have a function")
        return entry

    def _statetable(self, entry):
        if not isinstance(entry, dict) or set(entry) != {"inputs", "nodes", "table"}:
            raise CellError(f"{self.where}: [statetable] needs exactly 'inputs', 'nodes' and 'table'")
        inputs, nodes, rows = entry["inputs"], entry["nodes"], entry["table"]
        if sorted(inputs) != sorted(self.inputs):
            raise CellError(f"{self.where}: statetable inputs {inputs} are not the input pins {self.inputs}")
        if not nodes or set(nodes) & set(self.pins):
            raise CellError(f"{self.where}: statetable nodes {nodes} must be new names")
        if not isinstance(rows, list) or not rows:
            raise CellError(f"{self.where}: statetable has no rows")
        return Statetable(inputs, nodes, rows, self.where)

    def _expression(self, text, what):
        if not isinstance(text, str):
            raise CellError(f"{self.where}: {what} is not a string")
        try:
            return Expression(text)
        except ExpressionError as error:
            raise CellError(f"{self.where}: {what}: {error}") from None

    def _arc(self, entry):
        unknown = set(entry) - {"from", "to", "sense", "edges", "when"}
        if unknown:
            raise CellError(f"{self.where}: arc has unknown keys {sorted(unknown)}")
        source, target = entry.get("from"), entry.get("to")
        if source not in self.inputs or target not in self.outputs:
            raise CellError(f"{self.where}: arc from {source} to {target} needs an input and an output pin")
        if entry.get("sense") not in SENSES:
            raise CellError(f"{self.where}: arc {source}->{target} needs sense {' or '.join(SENSES)}")
        edges = entry.get("edges")
        if not isinstance(edges, list) or not edges or not set(edges) <= set(EDGES) or len(set(edges)) != len(edges):
            raise CellError(f"{self.where}: arc {source}->{target} needs edges from {EDGES}")
        when = None
        if "when" in entry:
            when = self._expression(entry["when"], f"arc {source}->{target} when")
            allowed = (set(self.inputs) - {source}) | set(self.outputs) | set(self.nodes)
            if not when.names() <= allowed:
                raise CellError(f"{self.where}: arc {source}->{target} when names {sorted(when.names() - allowed)}")
        return Arc(source, target, entry["sense"], tuple(edge for edge in EDGES if edge in edges), when)

    def _check_arcs(self):
        seen = set()
        for arc in self.arcs:
            key = (arc.source, arc.target, arc.when.text if arc.when else None)
            if key in seen:
                raise CellError(f"{self.where}: arc {arc.name} is given twice")
            seen.add(key)
            for edge in EDGES:
                found = self.side_states(arc, edge)
                if edge in arc.edges and not found:
                    raise CellError(f"{self.where}: arc {arc.name} {edge}: no side state allows this edge")
                if edge not in arc.edges and found:
                    raise CellError(f"{self.where}: arc {arc.name}: output {edge} happens "
                                    f"({found[0].before.label(self, arc.source)}) but is not in its edges")
                wrong = self.side_states(arc, edge, against_sense=True)
                if wrong:
                    raise CellError(f"{self.where}: arc {arc.name} is {arc.sense}, but output {edge} also follows "
                                    f"the other input edge ({wrong[0].before.label(self, arc.source)})")

    # LOGIC
    def settle(self, inputs, nodes):
        if self.statetable is None:
            return ()
        levels = dict(zip(self.inputs, inputs))
        table_inputs = [levels[pin] for pin in self.statetable.inputs]
        for _ in range(2 ** len(nodes) + 1):
            following = self.statetable.next(table_inputs, nodes)
            if following == nodes:
                return nodes
            nodes = following
        raise CellError(f"{self.where}: statetable does not settle for inputs {inputs}")

    def outputs_of(self, state):
        values = state.values(self)
        return {pin: self.functions[pin].value(values) for pin in self.outputs}

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def rest_states(self):
        """Every state the cell can hold, in a fixed order."""
        found = []
        for inputs in self.vectors():
            for nodes in itertools.product((0, 1), repeat=len(self.nodes)):
                if self.settle(inputs, nodes) == nodes:
                    found.append(State(inputs, nodes))
        return found

    def after(self, state, pin, level):
        inputs = list(state.inputs)
        inputs[self.inputs.index(pin)] = level
        inputs = tuple(inputs)
        return State(inputs, self.settle(inputs, state.nodes))

    def side_states(self, arc, edge, against_sense=False):
        """Rest states from which the arc's input edge moves its output by this edge, and its when holds."""
        input_edge = arc.input_edge(edge)
        if against_sense:
            input_edge = "fall" if input_edge == "rise" else "rise"
        level_before = 0 if input_edge == "rise" else 1
        output_before = 0 if edge == "rise" else 1
        found = []
        for state in self.rest_states():
            if state.inputs[self.inputs.index(arc.source)] != level_before:
                continue
            following = self.after(state, arc.source, 1 - level_before)
            if self.outputs_of(state)[arc.target] != output_before:
                continue
            if self.outputs_of(following)[arc.target] != 1 - output_before:
                continue
            if arc.when is not None:
                values = state.values(self) | self.outputs_of(state)
                if not arc.when.value(values):
                    continue
            found.append(SideState(state, following))
        return found

    def setup(self, target):
        """Input vectors from power-up to the target state, one input changed at a time."""
        if self.statetable is None:
            return [target.inputs]
        held = {}
        for state in self.rest_states():
            held.setdefault(state.inputs, set()).add(state.nodes)
        queue = deque()
        came_from = {}
        for inputs in self.vectors():
            node = (inputs, frozenset(held[inputs]))
            if node not in came_from:
                came_from[node] = None
                queue.append(node)
        goal = (target.inputs, frozenset([target.nodes]))
        while queue:
            node = queue.popleft()
            if node == goal:
                path = []
                while node is not None:
                    path.append(node[0])
                    node = came_from[node]
                return path[::-1]
            inputs, possible = node
            for index in range(len(inputs)):
                changed = list(inputs)
                changed[index] = 1 - changed[index]
                changed = tuple(changed)
                following = (changed, frozenset(self.settle(changed, nodes) for nodes in possible))
                if following not in came_from:
                    came_from[following] = node
                    queue.append(following)
        raise CellError(f"{self.where}: state {target.label(self)} cannot be reached from power-up")

    def passive_edges(self, pin):
        """Input edges of this pin that never move an output."""
        edges = []
        for edge in EDGES:
            level_before = 0 if edge == "rise" else 1
            states = [state for state in self.rest_states() if state.inputs[self.inputs.index(pin)] == level_before]
            if states and all(self.outputs_of(state) == self.outputs_of(self.after(state, pin, 1 - level_before))
                              for state in states):
                edges.append(edge)
        return edges

    def condition(self, state):
        """Liberty when text that names a rest state by its input and output levels."""
        values = dict(zip(self.inputs, state.inputs)) | self.outputs_of(state)
        return "&".join(name if value else f"!{name}" for name, value in values.items())


def load(path, name=None):
    path = Path(path)
    name = name or path.parent.name
    try:
        description = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: cell description not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not readable as TOML: {error}") from None
    return Cell(name, description, str(path))
