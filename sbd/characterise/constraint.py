from dataclasses import dataclass

from .cell import PULSE_TYPE
from .deck import (DELAY_THRESHOLD, RAIL_TOLERANCE, START, Deck, Instance, MeasurementError, number, place_setup,
                   ramp, settle, setup_length)

# CONDITIONS OF EVERY CONSTRAINT RUN
# Sign-off runs scalar constraints with 50 ps edges on both pins and 1 fF on each output, so the search does too.
CONSTRAINT_SLEW = 0.05  # ns, 20% to 80%
CONSTRAINT_LOAD = 0.001  # pF

# LIMITS
PUSH_OUT = 0.01  # share of the delay that an output edge may move against the reference run
GLITCH_TOLERANCE = 0.1  # share of vdd that an output that must hold may move

# SEARCH
CANDIDATES = 5  # offsets between the bounds in each further round
RESOLUTION = 0.01  # share of the value at which the gap between a failing and a working offset stops the search
FLOOR = 0.0005  # ns, the least gap that stops it
FIRST_OFFSETS = (-0.3, -0.1, 0.0, 0.1, 0.3, 0.8)  # ns, setup, hold, recovery and removal
FIRST_WIDTHS = (0.03, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5)  # ns, pulses
REFERENCE = 1.0  # ns, the offset of the run that every candidate is judged against
REFERENCE_WIDTH = 3.0  # ns, the same for a pulse
# Quiet stretches of a constraint deck take steps of up to 100 ps. The truncation error control still
# shortens the steps on every edge, and delays agree within 0.01 ps with a 20 ps limit.
CONSTRAINT_STEP = 0.1  # ns


@dataclass
class Trial:
    """One copy of the cell in a constraint deck: a side state run at one offset."""

    state: int  # index into the deck's side states
    offset: float  # ns
    times: tuple  # 50% times of the two events, ns
    window: float  # ns, start of the first event's ramp


def event_times(constraint, anchor, offset):
    """50% times of the two events, in the order of the side state's events.

    The offset is the setup or recovery time (pin before related), the hold or removal time (pin after
    related) or the width of the pulse.
    """
    if constraint.type == PULSE_TYPE:
        return (anchor, anchor + offset)
    if constraint.pin_first:
        return (anchor - offset, anchor)
    return (anchor, anchor + offset)


class ConstraintDeck(Deck):
    """Copies of the cell that run one constraint edge at a set of offsets, each side state with a reference."""

    def __init__(self, cell, corner, netlist, ports, folder, label, constraint, edge, states, offsets):
        super().__init__(cell, corner, netlist, ports, folder, label)
        self.constraint = constraint
        self.edge = edge
        self.states = states
        self.offsets = tuple(offsets)
        vdd = corner.vdd
        load = CONSTRAINT_LOAD
        length = ramp(CONSTRAINT_SLEW)
        sequences = [cell.setup(state.before) for state in states]
        longest = max(setup_length(sequence, load) for sequence in sequences)
        self.max_step = CONSTRAINT_STEP
        self.reference = REFERENCE_WIDTH if constraint.type == PULSE_TYPE else REFERENCE
        every = (self.reference,) + self.offsets
        shifts = [time for offset in every for time in event_times(constraint, 0.0, offset)]
        anchor = START + longest + settle(load) + length / 2 - min(shifts)
        self.stop = anchor + max(shifts) + length / 2 + settle(load)

        self.trials = []
        for position, (state, sequence) in enumerate(zip(states, sequences)):
            for offset in every:
                times = event_times(constraint, anchor, offset)
                trial = Trial(position, offset, times, min(times) - length / 2)
                instance = Instance(dict(zip(cell.inputs, sequence[0])), loads=dict.fromkeys(cell.outputs, load))
                place_setup(cell, instance, sequence, START + longest - setup_length(sequence, load), load)
                for (pin, level), time in sorted(zip(state.events, times), key=lambda item: item[1]):
                    instance.events.append((time - length / 2, pin, level, length))
                self.trials.append(trial)
                self.instances.append(instance)
                self._measure(len(self.trials) - 1, trial, state, vdd)

    def changes(self, state, pin):
        """Event indices at which a judged output moves in the order that must work."""
        levels = [self.cell.outputs_of(item)[pin] for item in (state.before,) + state.states]
        return [index for index in range(2) if levels[index] != levels[index + 1]]

    def _measure(self, index, trial, state, vdd):
        half = number(DELAY_THRESHOLD * vdd)
        start = number(trial.window)
        for pin in self.cell.outputs:
            self.level(f"w{index}{pin.lower()}", pin, index, trial.window)
            self.level(f"f{index}{pin.lower()}", pin, index, self.stop)
        for pin in state.judged:
            output = f"v({self.node(pin, index)})"
            count = len(self.changes(state, pin))
            if count == 0:
                span = f"from={start}n to={number(self.stop)}n"
                self.measure(f"hi{index}{pin.lower()}", f"max {output} {span}")
                self.measure(f"lo{index}{pin.lower()}", f"min {output} {span}")
                continue
            for crossing in range(1, count + 2):
                self.measure(f"x{index}{pin.lower()}{crossing}", f"when {output}={half} cross={crossing} td={start}n",
                             optional=True)

    def judge(self, values, index):
        """Whether one trial works, with the reason where it does not, and its output delays."""
        trial = self.trials[index]
        state = self.states[trial.state]
        vdd = self.corner.vdd
        before = self.cell.outputs_of(state.before)
        after = self.cell.outputs_of(state.states[-1])
        for pin in self.cell.outputs:
            self.check_level(values, f"w{index}{pin.lower()}", pin, before[pin])
        delays = {}
        for pin in self.cell.outputs:
            level = values[f"f{index}{pin.lower()}"] / vdd
            if abs(level - after[pin]) > RAIL_TOLERANCE:
                return False, f"{pin} ends at {level:.3f} vdd, not {after[pin]}", delays
        for pin in state.judged:
            changes = self.changes(state, pin)
            if not changes:
                low, high = values[f"lo{index}{pin.lower()}"] / vdd, values[f"hi{index}{pin.lower()}"] / vdd
                moved = max(high - before[pin], before[pin] - low)
                if moved > GLITCH_TOLERANCE:
                    return False, f"{pin} moves {moved:.3f} vdd off its rail", delays
                continue
            for crossing, event in enumerate(changes, start=1):
                name = f"x{index}{pin.lower()}{crossing}"
                if name not in values:
                    return False, f"{pin} crosses {DELAY_THRESHOLD:g} vdd {crossing - 1} times, not {len(changes)}", \
                        delays
                delays[(pin, crossing)] = (values[name] * 1e9 - trial.times[event])
            if f"x{index}{pin.lower()}{len(changes) + 1}" in values:
                return False, f"{pin} crosses {DELAY_THRESHOLD:g} vdd more than {len(changes)} times", delays
        return True, "", delays

    def results(self, values):
        """Per side state and offset, whether the cell works, judged against the reference run of that state."""
        found = {}
        references = {}
        for index, trial in enumerate(self.trials):
            if trial.offset != self.reference:
                continue
            works, reason, delays = self.judge(values, index)
            state = self.states[trial.state].before.label(self.cell)
            if not works:
                self.fail(f"the reference run at {self.reference:g} ns from {state} does not work: {reason}")
            for key, delay in delays.items():
                if delay <= 0:
                    self.fail(f"the reference run from {state} gives {key[0]} a delay of {delay * 1e3:.1f} ps")
            references[trial.state] = delays
        for index, trial in enumerate(self.trials):
            if trial.offset == self.reference:
                continue
            works, reason, delays = self.judge(values, index)
            if works:
                for key, delay in delays.items():
                    reference = references[trial.state][key]
                    if abs(delay - reference) > PUSH_OUT * reference:
                        works = False
                        reason = (f"{key[0]} moves {(delay - reference) * 1e3:+.2f} ps against "
                                  f"{reference * 1e3:.2f} ps")
                        break
            found[(trial.state, trial.offset)] = (works, reason)
        return found


class Search:
    """Search of one constraint edge for the least offset from which the cell works, many offsets a deck.

    Every side state must work at an offset for it to count. A side state that works at the greatest failing
    offset and at every offset tried above its own failures is not run again. The search stops once a
    failing and a working offset lie within the resolution, and the working one is the value. Where an
    offset works below one that fails (a late edge that couples in just after the clock), the greatest
    failing offset still bounds the value, so that the cell works at every offset from the value up.
    """

    def __init__(self, cell, corner, netlist, ports, folder, constraint, edge):
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.ports = ports
        self.folder = folder
        self.constraint = constraint
        self.edge = edge
        self.states = cell.states_of(constraint, edge)
        if not self.states:
            raise MeasurementError(f"{self.label}: no side state shows it")
        self.running = list(range(len(self.states)))
        self.failing = {}  # side state: greatest offset at which it failed, with the reason
        self.low = None  # greatest offset known to fail
        self.high = None  # least offset above it known to work
        self.rounds = 0
        self.value = None

    @property
    def label(self):
        return f"cell {self.cell.name}, {self.constraint.name} {self.edge}, corner {self.corner.name}"

    @property
    def worst(self):
        """The side state and reason that bound the value from below."""
        state = max(self.failing, key=lambda position: self.failing[position][0])
        return self.states[state].before.label(self.cell), self.failing[state][1]

    def offsets(self):
        if self.rounds == 0:
            return FIRST_WIDTHS if self.constraint.type == PULSE_TYPE else FIRST_OFFSETS
        low, high = self.low, self.high
        return tuple(low + (high - low) * step / (CANDIDATES + 1) for step in range(1, CANDIDATES + 1))

    def deck(self):
        """The next deck, or None once the value is found."""
        if self.value is not None:
            return None
        name = self.constraint.type if self.constraint.type == PULSE_TYPE else \
            f"{self.constraint.type}_{self.constraint.related}"
        folder = f"{self.folder}/{name}_{self.constraint.pin}_{self.edge}_round{self.rounds}"
        deck = ConstraintDeck(self.cell, self.corner, self.netlist, self.ports, folder,
                              f"{self.label}, round {self.rounds}", self.constraint, self.edge,
                              [self.states[position] for position in self.running], self.offsets())
        deck.positions = list(self.running)
        return deck

    def update(self, deck, found):
        """Takes one deck's results and narrows the bounds."""
        offsets = sorted(deck.offsets)
        for (index, offset), (works, reason) in found.items():
            position = deck.positions[index]
            if not works and (position not in self.failing or offset > self.failing[position][0]):
                self.failing[position] = (offset, reason)
        if not self.failing:
            raise MeasurementError(f"{deck.label}: works at every offset down to {offsets[0] * 1e3:.0f} ps, so "
                                   f"the search has no failing bound")
        self.low = max(offset for offset, _ in self.failing.values())
        passing = [offset for offset in offsets if offset > self.low
                   and all(found[(index, offset)][0] for index in range(len(deck.positions)))]
        if passing:
            self.high = min(passing) if self.high is None else min(self.high, min(passing))
        if self.high is not None and self.high <= self.low:
            self.high = None
        if self.high is None:
            state, reason = self.worst
            raise MeasurementError(f"{deck.label}: fails at every offset up to {offsets[-1] * 1e3:.0f} ps "
                                   f"({state}: {reason})")
        self.running = [position for position in self.running if self.failing.get(position, (None,))[0] ==
                        self.low]
        self.rounds += 1
        if self.high - self.low <= max(RESOLUTION * abs(self.high), FLOOR):
            self.value = self.high


class ClockDeck(Deck):
    """The rising clock of a flip-flop at its max_transition from every state that it leaves, every load."""

    def __init__(self, cell, corner, netlist, ports, folder, label):
        super().__init__(cell, corner, netlist, ports, folder, label)
        self.holds = cell.clock_holds()
        if not self.holds:
            raise MeasurementError(f"{label}: no rest state keeps its value on the rising clock")
        length = ramp(cell.max_transition)
        sequences = [cell.setup(state) for state, _, _ in self.holds]
        longest = max(setup_length(sequence, max(cell.loads)) for sequence in sequences)
        self.edge_time = START + longest + settle(max(cell.loads))
        self.stop = self.edge_time + length + settle(max(cell.loads))
        self.trials = []
        for position, ((state, _, outputs), sequence) in enumerate(zip(self.holds, sequences)):
            for load in cell.loads:
                index = len(self.instances)
                instance = Instance(dict(zip(cell.inputs, sequence[0])), loads=dict.fromkeys(cell.outputs, load))
                place_setup(cell, instance, sequence, START + longest - setup_length(sequence, max(cell.loads)),
                            max(cell.loads))
                instance.events.append((self.edge_time, cell.ff.clocked_on, 1, length))
                self.instances.append(instance)
                self.trials.append((position, load))
                span = f"from={number(self.edge_time)}n to={number(self.stop)}n"
                for pin in outputs:
                    output = f"v({self.node(pin, index)})"
                    self.measure(f"hi{index}{pin.lower()}", f"max {output} {span}")
                    self.measure(f"lo{index}{pin.lower()}", f"min {output} {span}")

    def results(self, values):
        """The greatest move of each held output, in share of vdd; a move past the tolerance stops the run."""
        vdd = self.corner.vdd
        found = []
        for index, (position, load) in enumerate(self.trials):
            state, following, outputs = self.holds[position]
            levels = self.cell.outputs_of(state)
            for pin in outputs:
                low, high = values[f"lo{index}{pin.lower()}"] / vdd, values[f"hi{index}{pin.lower()}"] / vdd
                moved = max(high - levels[pin], levels[pin] - low)
                if moved > GLITCH_TOLERANCE:
                    self.fail(f"{pin} leaves its rail by {moved:.3f} vdd (more than {GLITCH_TOLERANCE} vdd) when "
                              f"{self.cell.ff.clocked_on} rises in {self.cell.max_transition * 1e3:g} ps from "
                              f"{state.label(self.cell)}, {load * 1e3:g} fF")
                found.append((state, load, pin, moved))
        return found
