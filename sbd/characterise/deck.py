import math
import re
from dataclasses import dataclass, field

# TABLE INDICES, FROM THE KIT'S OWN INDEX VALUES
SLEWS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)  # ns, 20% to 80%, unless a cell gives its own slews
LOADS = (0.001, 0.0234, 0.0648, 0.108, 0.18)  # pF

# THRESHOLDS, AS IN THE KIT
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# SIMULATION
# The input is a straight rail-to-rail ramp, so its whole length is the 20-80% slew over 0.6.
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)
START = 0.1  # ns, first input change after the operating point
# Each input ramp is followed by a settling time of about twice what the slowest output here (ss, 180 fF)
# needs to come within 2% of its rail. The rail checks fail a cell that needs longer.
SETTLE = 1.5  # ns with no load
SETTLE_PER_PF = 25.0  # ns
# Stacked nodes of a cell at rest charge through subthreshold current for microseconds, so the leakage
# deck rests 100 us after its setup vectors, integrated by gear in steps of up to 10 us.
LEAKAGE_QUIET = 1e5  # ns
LEAKAGE_STEP = 1e4  # ns
TAIL = 0.05  # ns run past the last measurement, since ngspice cannot measure at the final time point
# The step limit is two thirds of the fastest input ramp, and the truncation error control (reltol 1e-4,
# trtol 3) shortens the steps on every edge. Delays and slews then stay within 0.6 ps of runs with a
# 0.5 ps limit and reltol 1e-5.
MAX_STEP = 0.02  # ns
OPTIONS = "reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=3"

# LIMITS
RAIL_TOLERANCE = 0.02  # share of vdd, output level at the start and at the end of each window
SUPPLY_PINS = ("VDD", "VSS")


class DeckError(ValueError):
    pass


class MeasurementError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def ramp(slew):
    return slew * RAMP_PER_SLEW


def settle(load):
    return SETTLE + SETTLE_PER_PF * load


def subckt_ports(netlist, cell):
    """Port names of the cell's .subckt line, continuation lines included."""
    try:
        lines = netlist.read_text().splitlines()
    except FileNotFoundError:
        raise DeckError(f"{netlist}: netlist not found") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise DeckError(f"{netlist}: no .subckt {cell}")


def number(value):
    return format(value, ".9g")


def join(points, time, level, length):
    """PWL points with one more ramp. A ramp that starts before the last one ends takes over where the two
    lines meet, so a pulse narrower than its edges stays a pulse of that width at half swing."""
    (start, first), (end, second) = points[-2:] if len(points) > 1 else (points[0], points[0])
    if time >= end or end == start:
        return points + [(time, second)] * (time > end) + [(time + length, level)]
    slope = (second - first) / (end - start)
    turn = (level - second) / length
    meet = (second - first + slope * start - turn * time) / (slope - turn) if turn != slope else end
    if meet <= start:
        return points[:-1] + [(time + length, level)]
    meet = min(meet, end)
    return points[:-1] + [(meet, first + slope * (meet - start)), (time + length, level)]


@dataclass
class Instance:
    """One copy of the cell with its own supply, input sources and loads."""

    inputs: dict  # pin: level at the operating point
    events: list = field(default_factory=list)  # (ns, pin, level, ramp ns)
    loads: dict = field(default_factory=dict)  # pin: pF


class Deck:
    """One ngspice run: copies of a cell side by side, each with its own sources, and the measurements."""

    def __init__(self, cell, corner, netlist, ports, folder, label):
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.ports = ports
        self.folder = folder
        self.label = label
        self.instances = []
        self.measurements = []
        self.optional = set()  # measurements that may fail, where a failure is itself the result
        self.stop = None
        self.max_step = MAX_STEP
        self.options = OPTIONS
        for port in ports:
            if port not in cell.pins and port not in SUPPLY_PINS:
                raise DeckError(f"{netlist}: port {port} is neither a pin of {cell.name} nor a supply")
        for pin in cell.pins:
            if pin not in ports:
                raise DeckError(f"{netlist}: pin {pin} of {cell.name} is not a port of its .subckt")

    @property
    def names(self):
        return [name for name, _ in self.measurements]

    def node(self, pin, index):
        return f"{pin.lower()}_{index}"

    def supply(self, index):
        return f"vdd_{index}"

    def measure(self, name, statement, optional=False):
        self.measurements.append((name, f"meas tran {name} {statement}"))
        if optional:
            self.optional.add(name)

    def level(self, name, pin, index, time):
        self.measure(name, f"find v({self.node(pin, index)}) at={number(time)}n")

    def text(self, include):
        vdd = self.corner.vdd
        lines = [
            f"* {self.label}",
            f".lib cornerMOSlv.lib mos_{self.corner.process}",
            f".include {include}",
            f".temp {number(self.corner.temp)}",
            f".options {self.options}",
            "",
        ]
        for index, instance in enumerate(self.instances):
            nets = []
            for port in self.ports:
                if port == "VDD":
                    nets.append(self.supply(index))
                elif port == "VSS":
                    nets.append("0")
                else:
                    nets.append(self.node(port, index))
            lines.append(f"Vdd_{index} {self.supply(index)} 0 {number(vdd)}")
            lines.append(f"X{index} {' '.join(nets)} {self.cell.name}")
            for pin in self.cell.inputs:
                points = [(0.0, instance.inputs[pin])]
                for time, event_pin, level, length in instance.events:
                    if event_pin == pin:
                        points = join(points, time, level, length)
                pwl = " ".join(f"{number(time)}n {number(level * vdd)}" for time, level in points)
                lines.append(f"V{pin.lower()}_{index} {self.node(pin, index)} 0 PWL({pwl})")
            for pin, load in instance.loads.items():
                lines.append(f"C{pin.lower()}_{index} {self.node(pin, index)} 0 {number(load)}p")
            lines.append("")
        lines += [
            ".control",
            "set num_threads=1",
            "set rndseed=1",
            f"tran 1p {number(self.stop + TAIL)}n 0 {number(self.max_step)}n",
        ]
        lines += [statement for _, statement in self.measurements]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def fail(self, message):
        raise MeasurementError(f"{self.label}: {message}")

    def check_level(self, values, name, pin, expected):
        value = values[name] / self.corner.vdd
        if abs(value - expected) > RAIL_TOLERANCE:
            self.fail(f"{pin} is at {value:.3f} vdd ({name}), not within {RAIL_TOLERANCE} vdd of {expected}")

    def energy(self, values, index, window, moves):
        """Energy in pJ that the supply gives over a window, less what a rising output's load takes.

        A rising load draws its charge C dV from the supply at vdd, so C dV vdd is removed. A falling load
        discharges into ground and costs the supply nothing. Leakage is removed later, from the leakage deck.
        """
        vdd = self.corner.vdd
        drawn = -values[f"q{window}{index}"] * vdd
        load = 0.0
        for pin, (before, after) in moves.items():
            if after > before:
                swing = values[f"b{window}{index}{pin.lower()}"] - values[f"a{window}{index}{pin.lower()}"]
                load += self.instances[index].loads.get(pin, 0.0) * 1e-12 * swing * vdd
        return (drawn - load) * 1e12

    def supply_measurements(self, index, window, start, stop):
        self.measure(f"q{window}{index}", f"integ i(vdd_{index}) from={number(start)}n to={number(stop)}n")


def place_setup(cell, instance, sequence, first, load):
    """Input changes that walk the cell from its operating point through the setup vectors."""
    step = ramp(SLEWS[0]) + settle(load)
    time = first
    for previous, vector in zip(sequence, sequence[1:]):
        for pin, old, new in zip(cell.inputs, previous, vector):
            if old != new:
                instance.events.append((time, pin, new, ramp(SLEWS[0])))
        time += step


def setup_length(sequence, load):
    return (len(sequence) - 1) * (ramp(SLEWS[0]) + settle(load))


class ArcDeck(Deck):
    """Delay, slew and energy of one arc edge from one side state, at one slew and every load."""

    def __init__(self, cell, corner, netlist, ports, folder, label, arc, edge, side, slew):
        super().__init__(cell, corner, netlist, ports, folder, label)
        self.arc = arc
        self.edge = edge
        self.side = side
        self.slew = slew
        sequence = cell.setup(side.before)
        self.edge_time = START + setup_length(sequence, max(cell.loads))
        self.stop = self.edge_time + ramp(slew) + settle(max(cell.loads))
        vdd = corner.vdd
        target = arc.target
        input_edge = side.input_edge
        before = cell.outputs_of(side.before)
        after = cell.outputs_of(side.after)
        self.moves = {pin: (before[pin], after[pin]) for pin in cell.outputs if before[pin] != after[pin]}

        for index, load in enumerate(cell.loads):
            instance = Instance(dict(zip(cell.inputs, sequence[0])))
            instance.loads = {pin: (load if pin == target else cell.loads[0]) for pin in cell.outputs}
            place_setup(cell, instance, sequence, START, max(cell.loads))
            instance.events.append((self.edge_time, arc.source, 1 if input_edge == "rise" else 0, ramp(slew)))
            self.instances.append(instance)

            source = f"v({self.node(arc.source, index)})"
            output = f"v({self.node(target, index)})"
            at = f"td={number(self.edge_time)}n"
            self.measure(f"d{index}", f"trig {source} val={number(DELAY_THRESHOLD * vdd)} {input_edge}=1 {at} "
                                      f"targ {output} val={number(DELAY_THRESHOLD * vdd)} {edge}=1 {at}")
            first, second = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            self.measure(f"s{index}", f"trig {output} val={number(first * vdd)} {edge}=1 {at} "
                                      f"targ {output} val={number(second * vdd)} {edge}=1 {at}")
            for pin in cell.outputs:
                self.level(f"ae{index}{pin.lower()}", pin, index, self.edge_time)
                self.level(f"be{index}{pin.lower()}", pin, index, self.stop)
            self.supply_measurements(index, "e", self.edge_time, self.stop)

    def results(self, values):
        before = self.cell.outputs_of(self.side.before)
        after = self.cell.outputs_of(self.side.after)
        found = {"delay": [], "transition": [], "supply": [], "window": self.stop - self.edge_time,
                 "after": self.side.after}
        for index in range(len(self.instances)):
            for pin in self.cell.outputs:
                self.check_level(values, f"ae{index}{pin.lower()}", pin, before[pin])
                self.check_level(values, f"be{index}{pin.lower()}", pin, after[pin])
            transition = values[f"s{index}"]
            if transition <= 0:
                self.fail(f"slew s{index} is {transition}, not positive")
            found["delay"].append(values[f"d{index}"] * 1e9)
            found["transition"].append(transition * 1e9)
            found["supply"].append(self.energy(values, index, "e", self.moves))
        return found


class PinDeck(Deck):
    """Capacitance and energy of one input's rise and fall from one rest state, at every slew."""

    def __init__(self, cell, corner, netlist, ports, folder, label, pin, state):
        super().__init__(cell, corner, netlist, ports, folder, label)
        self.pin = pin
        self.state = state
        self.raised = cell.after(state, pin, 1)
        self.lowered = cell.after(self.raised, pin, 0)
        sequence = cell.setup(state)
        load = cell.loads[0]
        longest = ramp(max(cell.slews))
        self.rise_time = START + setup_length(sequence, load)
        self.fall_time = self.rise_time + longest + settle(load)
        self.stop = self.fall_time + longest + settle(load)
        self.windows = {
            "r": (self.rise_time, self.fall_time, state, self.raised),
            "f": (self.fall_time, self.stop, self.raised, self.lowered),
        }

        for index, slew in enumerate(cell.slews):
            instance = Instance(dict(zip(cell.inputs, sequence[0])), loads=dict.fromkeys(cell.outputs, load))
            place_setup(cell, instance, sequence, START, load)
            instance.events.append((self.rise_time, pin, 1, ramp(slew)))
            instance.events.append((self.fall_time, pin, 0, ramp(slew)))
            self.instances.append(instance)
            for window, (start, stop, _, _) in self.windows.items():
                source = f"i(v{pin.lower()}_{index})"
                self.measure(f"c{window}{index}", f"integ {source} from={number(start)}n to={number(stop)}n")
                for output in cell.outputs:
                    self.level(f"a{window}{index}{output.lower()}", output, index, start)
                    self.level(f"b{window}{index}{output.lower()}", output, index, stop)
                self.supply_measurements(index, window, start, stop)

    def results(self, values):
        vdd = self.corner.vdd
        found = {}
        for window, (start, stop, before, after) in self.windows.items():
            levels_before = self.cell.outputs_of(before)
            levels_after = self.cell.outputs_of(after)
            moves = {pin: (levels_before[pin], levels_after[pin]) for pin in self.cell.outputs}
            capacitance = []
            energy = []
            for index in range(len(self.instances)):
                for pin in self.cell.outputs:
                    self.check_level(values, f"a{window}{index}{pin.lower()}", pin, levels_before[pin])
                    self.check_level(values, f"b{window}{index}{pin.lower()}", pin, levels_after[pin])
                # The source delivers charge into the pin on a rise, so its branch current is negative then.
                charge = values[f"c{window}{index}"] * (-1 if window == "r" else 1)
                if charge <= 0:
                    self.fail(f"input charge c{window}{index} is {charge:.4g} C, not positive")
                capacitance.append(charge / vdd * 1e12)
                energy.append(self.energy(values, index, window, moves))
            edge = "rise" if window == "r" else "fall"
            found[edge] = {
                "capacitance": capacitance,
                "supply": energy,
                "window": stop - start,
                "after": after,
                "passive": all(before == after for before, after in moves.values()),
            }
        return found


class LeakageDeck(Deck):
    """Supply current of every rest state, one copy of the cell each."""

    def __init__(self, cell, corner, netlist, ports, folder, label):
        super().__init__(cell, corner, netlist, ports, folder, label)
        self.states = cell.rest_states()
        sequences = [cell.setup(state) for state in self.states]
        longest = max(setup_length(sequence, 0.0) for sequence in sequences)
        self.stop = START + longest + LEAKAGE_QUIET
        self.max_step = LEAKAGE_STEP
        self.options = f"{OPTIONS} method=gear"
        for index, (state, sequence) in enumerate(zip(self.states, sequences)):
            instance = Instance(dict(zip(cell.inputs, sequence[0])))
            place_setup(cell, instance, sequence, START + longest - setup_length(sequence, 0.0), 0.0)
            self.instances.append(instance)
            self.measure(f"leak{index}", f"find i(vdd_{index}) at={number(self.stop)}n")
            for pin in cell.outputs:
                self.level(f"b{index}{pin.lower()}", pin, index, self.stop)

    def results(self, values):
        found = []
        for index, state in enumerate(self.states):
            levels = self.cell.outputs_of(state)
            for pin in self.cell.outputs:
                self.check_level(values, f"b{index}{pin.lower()}", pin, levels[pin])
            power = -values[f"leak{index}"] * self.corner.vdd * 1e12
            if power <= 0:
                self.fail(f"leakage of {state.label(self.cell)} is {power:.4g} pW, not positive")
            found.append((state, power))
        return found


MEASURED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^error: measure\s+(\w+)\s", re.IGNORECASE)


def parse_output(deck, text, errors):
    """Measurements that ngspice printed as 'name = value', every expected one exactly once.

    An optional measurement of the deck may fail, and is then left out of the values.
    """
    expected = set(deck.names)
    errors = [line for line in errors
              if not (FAILED_MEASURE.match(line) and FAILED_MEASURE.match(line).group(1).lower() in deck.optional)]
    values = {}
    for line in text.splitlines():
        match = MEASURED.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            deck.fail(f"garbled ngspice output for {name}: '{line.strip()}'")
        if not math.isfinite(value):
            deck.fail(f"ngspice gave {name} = {match.group(2)}")
        if name in values:
            deck.fail(f"ngspice printed {name} twice")
        values[name] = value
    missing = [name for name in deck.names if name not in values and name not in deck.optional]
    if missing or errors:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        said = f" (ngspice: {errors[0]})" if errors else ""
        if missing:
            deck.fail(f"measurement missing: {shown}{said}")
        deck.fail(f"ngspice reported an error{said}")
    return values
