import itertools
import math
import tomllib
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .deck import LOADS, SLEWS
from .logic import Expression, ExpressionError

SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_TYPES = ("combinational", "rising_edge")
EDGES = ("rise", "fall")
LEVELS = ("high", "low")
# constraint type: (related edge, order of the reference run), where "pin" puts the constrained pin's edge first
ORDERED_TYPES = {
    "setup_rising": ("rise", "pin"), "setup_falling": ("fall", "pin"),
    "hold_rising": ("rise", "related"), "hold_falling": ("fall", "related"),
    "recovery_rising": ("rise", "pin"), "recovery_falling": ("fall", "pin"),
    "removal_rising": ("rise", "related"), "removal_falling": ("fall", "related"),
}
PULSE_TYPE = "min_pulse_width"
TABLE_INPUT = {"L": 0, "H": 1, "-": None}
TABLE_NEXT = {"L": 0, "H": 1, "N": "keep"}


class CellError(ValueError):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    source: str
    target: str
    sense: str
    edges: tuple
    when: Expression | None
    type: str = "combinational"

    @property
    def name(self):
        return f"{self.source}->{self.target}"

    def input_edges(self, edge):
        """Input edges that may give this output edge."""
        if self.type == "rising_edge":
            return ("rise",)
        if self.sense == "positive_unate":
            return (edge,)
        if self.sense == "negative_unate":
            return (other(edge),)
        return EDGES


@dataclass(frozen=True)
class Constraint:
    """One scalar timing check of an input pin, with the edges of that pin that it covers."""

    type: str
    pin: str
    related: str
    edges: tuple  # edges of the constrained pin; for a pulse, rise for a high pulse and fall for a low one

    @property
    def name(self):
        return f"{self.type} {self.pin}" if self.type == PULSE_TYPE else f"{self.type} {self.pin}->{self.related}"

    @property
    def related_edge(self):
        return ORDERED_TYPES[self.type][0]

    @property
    def pin_first(self):
        return ORDERED_TYPES[self.type][1] == "pin"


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
    input_edge: str


@dataclass(frozen=True)
class ConstraintState:
    """A rest state from which a constraint is run, with the two input edges in the order that must work."""

    before: State
    events: tuple  # ((pin, level), (pin, level)), the order of the reference run
    states: tuple  # rest states after the first and after the second event
    judged: tuple  # outputs whose edges and levels decide whether the cell works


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


@dataclass(frozen=True)
class FlipFlop:
    """The Liberty ff group: one node that takes next_state on each rising edge of clocked_on."""

    node: str
    clocked_on: str
    next_state: Expression

    @property
    def names(self):
        return (self.node, f"{self.node}N")


class Cell:
    """A cell as its liberty.toml describes it, with the logic to find side states and setup vectors."""

    def __init__(self, name, description, where):
        self.name = name
        self.where = where
        known = {"pin", "statetable", "ff", "arc", "constraint", "max_transition", "max_capacitance", "slews",
                 "loads", "dont_use"}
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
        self.slews = self._index(description.get("slews", SLEWS), "slews", "ns")
        self.loads = self._index(description.get("loads", LOADS), "loads", "pF")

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
        self.ff = None
        self.nodes = []
        if "statetable" in description and "ff" in description:
            raise CellError(f"{where}: a cell has a [statetable] or an [ff], not both")
        if "statetable" in description:
            self.statetable = self._statetable(description["statetable"])
            self.nodes = list(self.statetable.nodes)
        if "ff" in description:
            self.ff = self._ff(description["ff"])
            self.nodes = [self.ff.node]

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

        entries = description.get("constraint", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CellError(f"{where}: 'constraint' must be [[constraint]] tables")
        self.constraints = [constraint for entry in entries for constraint in self._constraints(entry)]
        names = [(constraint.type, constraint.pin, constraint.related, constraint.edges)
                 for constraint in self.constraints]
        for position, key in enumerate(names):
            if key in names[:position]:
                raise CellError(f"{where}: constraint {self.constraints[position].name} is given twice")

    # DESCRIPTION
    def _index(self, values, key, unit):
        if not isinstance(values, (list, tuple)) or len(values) < 2:
            raise CellError(f"{self.where}: {key} of {self.name} must be a list of at least two values")
        for value in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise CellError(f"{self.where}: {key} of {self.name} hold {value!r}, not a positive number of {unit}")
        for lower, upper in zip(values, values[1:]):
            if upper <= lower:
                raise CellError(f"{self.where}: {key} of {self.name} do not rise strictly ({lower} then {upper})")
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

    def _ff(self, entry):
        if not isinstance(entry, dict) or set(entry) != {"node", "clocked_on", "next_state"}:
            raise CellError(f"{self.where}: [ff] needs exactly 'node', 'clocked_on' and 'next_state'")
        node = entry["node"]
        if not isinstance(node, str) or not node.isidentifier():
            raise CellError(f"{self.where}: [ff] node {node!r} is not a name")
        if {node, f"{node}N"} & set(self.pins):
            raise CellError(f"{self.where}: [ff] node names {node} and {node}N must be new names")
        clock = entry["clocked_on"]
        if clock not in self.inputs:
            raise CellError(f"{self.where}: [ff] clocked_on {clock!r} is not an input pin")
        next_state = self._expression(entry["next_state"], "[ff] next_state")
        allowed = set(self.inputs) | {node}
        if not next_state.names() <= allowed:
            raise CellError(f"{self.where}: [ff] next_state names {sorted(next_state.names() - allowed)}")
        return FlipFlop(node, clock, next_state)

    def _expression(self, text, what):
        if not isinstance(text, str):
            raise CellError(f"{self.where}: {what} is not a string")
        try:
            return Expression(text)
        except ExpressionError as error:
            raise CellError(f"{self.where}: {what}: {error}") from None

    def _arc(self, entry):
        unknown = set(entry) - {"from", "to", "sense", "edges", "when", "type"}
        if unknown:
            raise CellError(f"{self.where}: arc has unknown keys {sorted(unknown)}")
        source, target = entry.get("from"), entry.get("to")
        if source not in self.inputs or target not in self.outputs:
            raise CellError(f"{self.where}: arc from {source} to {target} needs an input and an output pin")
        if entry.get("sense") not in SENSES:
            raise CellError(f"{self.where}: arc {source}->{target} needs sense {' or '.join(SENSES)}")
        kind = entry.get("type", "combinational")
        if kind not in ARC_TYPES:
            raise CellError(f"{self.where}: arc {source}->{target} has type {kind!r}, not one of {ARC_TYPES}")
        if kind == "rising_edge" and (self.ff is None or source != self.ff.clocked_on):
            raise CellError(f"{self.where}: arc {source}->{target} is rising_edge, but {source} is not the "
                            f"clocked_on pin of an [ff]")
        if kind == "rising_edge" and entry["sense"] != "non_unate":
            raise CellError(f"{self.where}: arc {source}->{target} is rising_edge, so its sense is non_unate")
        edges = entry.get("edges")
        if not isinstance(edges, list) or not edges or not set(edges) <= set(EDGES) or len(set(edges)) != len(edges):
            raise CellError(f"{self.where}: arc {source}->{target} needs edges from {EDGES}")
        when = None
        if "when" in entry:
            when = self._expression(entry["when"], f"arc {source}->{target} when")
            allowed = (set(self.inputs) - {source}) | set(self.outputs) | set(self.nodes)
            if not when.names() <= allowed:
                raise CellError(f"{self.where}: arc {source}->{target} when names {sorted(when.names() - allowed)}")
        return Arc(source, target, entry["sense"], tuple(edge for edge in EDGES if edge in edges), when, kind)

    def _check_arcs(self):
        seen = set()
        for arc in self.arcs:
            key = (arc.source, arc.target, arc.when.text if arc.when else None)
            if key in seen:
                raise CellError(f"{self.where}: arc {arc.name} is given twice")
            seen.add(key)
            if arc.type == "combinational" and self.ff is not None and arc.source == self.ff.clocked_on and \
                    arc.source not in self.functions[arc.target].names():
                raise CellError(f"{self.where}: arc {arc.name} is combinational, but {arc.target} follows "
                                f"{arc.source} only through the stored {self.ff.node}, so its type is rising_edge")
            for edge in EDGES:
                found = self.side_states(arc, edge)
                if edge in arc.edges and not found:
                    raise CellError(f"{self.where}: arc {arc.name} {edge}: no side state allows this edge")
                if edge not in arc.edges and found:
                    raise CellError(f"{self.where}: arc {arc.name}: output {edge} happens "
                                    f"({found[0].before.label(self, arc.source)}) but is not in its edges")
                wrong = self.side_states(arc, edge, against_sense=True)
                if wrong and arc.type == "rising_edge":
                    raise CellError(f"{self.where}: arc {arc.name} is rising_edge, but output {edge} also follows "
                                    f"the falling clock ({wrong[0].before.label(self, arc.source)})")
                if wrong:
                    raise CellError(f"{self.where}: arc {arc.name} is {arc.sense}, but output {edge} also follows "
                                    f"the other input edge ({wrong[0].before.label(self, arc.source)})")

    def _constraints(self, entry):
        unknown = set(entry) - {"pin", "related", "types", "level"}
        if unknown:
            raise CellError(f"{self.where}: constraint has unknown keys {sorted(unknown)}")
        pin, related, types = entry.get("pin"), entry.get("related"), entry.get("types")
        if pin not in self.inputs:
            raise CellError(f"{self.where}: constraint pin {pin!r} is not an input pin")
        known = tuple(ORDERED_TYPES) + (PULSE_TYPE,)
        if not isinstance(types, list) or not types or not set(types) <= set(known) or len(set(types)) != len(types):
            raise CellError(f"{self.where}: constraint of {pin} needs types from {known}")
        pulse = PULSE_TYPE in types
        if pulse and len(types) > 1:
            raise CellError(f"{self.where}: constraint of {pin}: {PULSE_TYPE} takes an entry of its own")
        if pulse:
            if related not in (None, pin) or entry.get("level") not in LEVELS:
                raise CellError(f"{self.where}: {PULSE_TYPE} of {pin} needs level 'high' or 'low' and no other "
                                f"related pin")
            constraint = Constraint(PULSE_TYPE, pin, pin, ("rise" if entry["level"] == "high" else "fall",))
            if not self.pulse_states(constraint):
                raise CellError(f"{self.where}: {constraint.name} {entry['level']}: no rest state shows a pulse")
            return [constraint]
        if "level" in entry:
            raise CellError(f"{self.where}: constraint of {pin}: 'level' belongs to {PULSE_TYPE} only")
        if related not in self.inputs or related == pin:
            raise CellError(f"{self.where}: constraint of {pin} needs another input pin as related, not {related!r}")
        found = []
        for kind in types:
            trial = Constraint(kind, pin, related, EDGES)
            edges = tuple(edge for edge in EDGES if self.constraint_states(trial, edge))
            if not edges:
                raise CellError(f"{self.where}: constraint {trial.name}: no rest state shows it")
            found.append(Constraint(kind, pin, related, edges))
        return found

    # LOGIC
    def settle(self, inputs, nodes):
        if self.statetable is None:
            return tuple(nodes)
        levels = dict(zip(self.inputs, inputs))
        table_inputs = [levels[pin] for pin in self.statetable.inputs]
        for _ in range(2 ** len(nodes) + 1):
            following = self.statetable.next(table_inputs, nodes)
            if following == nodes:
                return nodes
            nodes = following
        raise CellError(f"{self.where}: statetable does not settle for inputs {inputs}")

    def step(self, inputs, changed, nodes):
        """Nodes after the inputs change from inputs to changed, the clock edge of an [ff] included."""
        nodes = tuple(nodes)
        if self.ff is not None:
            position = self.inputs.index(self.ff.clocked_on)
            if inputs[position] == 0 and changed[position] == 1:
                values = dict(zip(self.inputs, inputs)) | dict(zip(self.nodes, nodes))
                nodes = (self.ff.next_state.value(values),)
        return self.settle(changed, nodes)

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

    def level(self, state, pin):
        return state.inputs[self.inputs.index(pin)]

    def after(self, state, pin, level):
        inputs = list(state.inputs)
        inputs[self.inputs.index(pin)] = level
        inputs = tuple(inputs)
        return State(inputs, self.step(state.inputs, inputs, state.nodes))

    def side_states(self, arc, edge, against_sense=False):
        """Rest states from which the arc's input edge moves its output by this edge, and its when holds."""
        input_edges = arc.input_edges(edge)
        if against_sense:
            input_edges = tuple(other(input_edge) for input_edge in input_edges if other(input_edge)
                                not in input_edges)
        output_before = 0 if edge == "rise" else 1
        found = []
        for input_edge in input_edges:
            level_before = 0 if input_edge == "rise" else 1
            for state in self.rest_states():
                if self.level(state, arc.source) != level_before:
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
                found.append(SideState(state, following, input_edge))
        return found

    def judged(self, constraint):
        """Outputs that show whether the cell works: for a pulse every output, otherwise those whose function
        does not name the constrained pin, since the others follow that pin whatever was stored."""
        if constraint.type == PULSE_TYPE:
            return tuple(self.outputs)
        return tuple(pin for pin in self.outputs if constraint.pin not in self.functions[pin].names())

    def run(self, state, events):
        """Rest states after each event of a sequence of (pin, level)."""
        states = []
        for pin, level in events:
            state = self.after(state, pin, level)
            states.append(state)
        return tuple(states)

    def constraint_states(self, constraint, edge):
        """Rest states from which the order of the constrained pin's edge and the related edge matters.

        It matters where the judged outputs end differently in the two orders, or where, with the constrained
        pin's edge first, that edge leaves them and the related edge moves them (the release of a reset), since
        that delay must then not grow. An edge that moves them itself, such as the assertion of a reset, is left
        to other checks.
        """
        pin_before = 0 if edge == "rise" else 1
        related_before = 0 if constraint.related_edge == "rise" else 1
        pin_event = (constraint.pin, 1 - pin_before)
        related_event = (constraint.related, 1 - related_before)
        ordered = (pin_event, related_event) if constraint.pin_first else (related_event, pin_event)
        judged = self.judged(constraint)
        found = []
        for state in self.rest_states():
            if self.level(state, constraint.pin) != pin_before or \
                    self.level(state, constraint.related) != related_before:
                continue
            states = self.run(state, ordered)
            pin_first = self.run(state, (pin_event, related_event))
            related_first = self.run(state, (related_event, pin_event))
            levels = [self.outputs_of(item) for item in (state,) + pin_first]
            ends = self.outputs_of(related_first[-1])
            first = any(levels[0][pin] != levels[1][pin] for pin in judged)
            second = any(levels[1][pin] != levels[2][pin] for pin in judged)
            if (second and not first) or any(levels[-1][pin] != ends[pin] for pin in judged):
                found.append(ConstraintState(state, ordered, states, judged))
        return found

    def pulse_states(self, constraint):
        """Rest states from which a pulse of the pin moves an output."""
        edge = constraint.edges[0]
        before = 0 if edge == "rise" else 1
        events = ((constraint.pin, 1 - before), (constraint.pin, before))
        found = []
        for state in self.rest_states():
            if self.level(state, constraint.pin) != before:
                continue
            states = self.run(state, events)
            levels = [self.outputs_of(item) for item in (state,) + states]
            if any(levels[index] != levels[index + 1] for index in range(2)):
                found.append(ConstraintState(state, events, states, self.judged(constraint)))
        return found

    def states_of(self, constraint, edge):
        if constraint.type == PULSE_TYPE:
            return self.pulse_states(constraint)
        return self.constraint_states(constraint, edge)

    def clock_holds(self):
        """Rest states from which a rising clock edge of the [ff] leaves the node, with the outputs it leaves."""
        if self.ff is None:
            return []
        found = []
        for state in self.rest_states():
            if self.level(state, self.ff.clocked_on) != 0:
                continue
            following = self.after(state, self.ff.clocked_on, 1)
            if following.nodes != state.nodes:
                continue
            before, after = self.outputs_of(state), self.outputs_of(following)
            found.append((state, following, tuple(pin for pin in self.outputs if before[pin] == after[pin])))
        return found

    def setup(self, target):
        """Input vectors from power-up to the target state, one input changed at a time."""
        if not self.nodes:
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
                following = (changed, frozenset(self.step(inputs, changed, nodes) for nodes in possible))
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
