import argparse
import re
import sys
from pathlib import Path

# PHYSICAL CELLS
# The flow may add these to the routed netlist only, and they take no part in the net compare.
# A fill or decap cell may connect its supply pins to the supplies and nothing else. The diode may
# also connect its pin A, to the signal net it protects.
SUPPLIES = ("VDD", "VSS")
PHYSICAL = {
    "sg13g2_fill_1": ((), "fill cell that the flow places in row gaps after routing"),
    "sg13g2_fill_2": ((), "fill cell that the flow places in row gaps after routing"),
    "sg13g2_decap_4": ((), "decap cell on the platform's default fill list"),
    "sg13g2_decap_8": ((), "decap cell on the platform's default fill list"),
    "sg13g2_antennanp": (("A",), "antenna diode that antenna repair puts on a signal net"),
}

TOKEN = re.compile(r"(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|\\(?P<escaped>\S+)"
                   r"|(?P<word>[A-Za-z_][A-Za-z0-9_$]*)|(?P<number>[0-9]+)|(?P<mark>[()\[\];:,.=])", re.S)
DIRECTIONS = ("input", "output", "inout")
UNSUPPORTED = {"reg", "always", "initial", "parameter", "localparam", "defparam", "supply0", "supply1", "tri",
               "wand", "wor", "integer", "genvar", "generate", "function", "task", "specify", "primitive"}


class NetlistError(ValueError):
    pass


class Module:
    """Ports, nets and instances of one flat structural module, each bit of a bus as its own net."""

    def __init__(self, source):
        self.source = source
        self.name = None
        self.order = []
        self.ports = {}
        self.nets = set()
        self.buses = {}
        self.wires = set()
        self.instances = {}
        self.assigns = []

    def groups(self):
        """Every net as the set of ports and instance pins on it, nets joined by assign taken as one."""
        parent = {net: net for net in self.nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for left, right in self.assigns:
            parent[root(left)] = root(right)
        members = {}
        for port in self.ports:
            members.setdefault(root(port), set()).add(("port", port))
        for name, (_, pins) in self.instances.items():
            for pin, net in pins.items():
                if net is not None:
                    members.setdefault(root(net), set()).add((name, pin))
        names = {}
        for net in sorted(self.nets):
            names.setdefault(root(net), net)
        return {names[net]: frozenset(found) for net, found in members.items()}


# READER
def tokens(text, source):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise NetlistError(f"{source}:{line}: comment is not closed")
            raise NetlistError(f"{source}:{line}: unexpected '{text[position]}'")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            found.append((kind, match.group(kind), line))
        line += match.group(0).count("\n")
        position = match.end()
    found.append(("end", "end of file", line))
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0
        self.module = Module(source)
        self.directed = set()

    def peek(self):
        return self.tokens[self.position]

    def fail(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.source}:{token[2]}: {message}")

    def take(self, *marks):
        token = self.peek()
        if token[0] != "mark" or token[1] not in marks:
            self.fail(f"expected {' or '.join(repr(mark) for mark in marks)}, found '{token[1]}'")
        self.position += 1
        return token[1]

    def name(self, what):
        token = self.peek()
        if token[0] not in ("word", "escaped"):
            self.fail(f"expected {what}, found '{token[1]}'")
        self.position += 1
        return token[1]

    def number(self):
        token = self.peek()
        if token[0] != "number":
            self.fail(f"expected a number, found '{token[1]}'")
        self.position += 1
        return int(token[1])

    def at(self, mark):
        token = self.peek()
        return token[0] == "mark" and token[1] == mark

    def keyword(self, word):
        token = self.peek()
        return token[0] == "word" and token[1] == word

    def bits(self, name, token):
        """The bit names of a declared name: itself, or every bit of the bus it names."""
        if name in self.module.buses:
            msb, lsb = self.module.buses[name]
            step = 1 if lsb >= msb else -1
            return [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]
        if name in self.module.nets:
            return [name]
        self.fail(f"net {name} is not declared", token)

    def reference(self):
        """One bit of a net, by name or bit-select."""
        token = self.peek()
        name = self.name("a net")
        if self.at("["):
            self.take("[")
            bit = self.number()
            self.take("]")
            if name not in self.module.buses:
                self.fail(f"{name} is not a bus", token)
            msb, lsb = self.module.buses[name]
            if not min(msb, lsb) <= bit <= max(msb, lsb):
                self.fail(f"bit {bit} is outside {name}[{msb}:{lsb}]", token)
            return f"{name}[{bit}]"
        if name in self.module.buses:
            self.fail(f"{name} is a bus, so a pin needs one bit of it", token)
        return self.bits(name, token)[0]

    def parse(self):
        header = self.peek()
        if not self.keyword("module"):
            self.fail(f"expected 'module', found '{header[1]}'")
        self.position += 1
        self.module.name = self.name("a module name")
        if self.at("("):
            self.take("(")
            if not self.at(")"):
                self.module.order.append(self.name("a port"))
                while self.take(",", ")") == ",":
                    self.module.order.append(self.name("a port"))
            else:
                self.take(")")
        self.take(";")
        if len(set(self.module.order)) != len(self.module.order):
            self.fail(f"module {self.module.name} lists a port twice", header)

        while not self.keyword("endmodule"):
            self.statement()
        self.position += 1
        token = self.peek()
        if token[0] != "end":
            if self.keyword("module"):
                self.fail("a second module; the file must hold one")
            self.fail(f"unexpected '{token[1]}' after endmodule")

        missing = [port for port in self.module.order if port not in self.directed]
        if missing:
            self.fail(f"port {', '.join(missing)} has no direction", header)
        return self.module

    def statement(self):
        token = self.peek()
        if token[0] == "end":
            self.fail("no endmodule")
        if self.keyword("module"):
            self.fail(f"module inside {self.module.name}, which has no endmodule before it")
        if token[0] == "word" and token[1] in UNSUPPORTED:
            self.fail(f"'{token[1]}' is not structural Verilog")
        if token[0] == "word" and token[1] in DIRECTIONS + ("wire",):
            self.declaration()
        elif self.keyword("assign"):
            self.position += 1
            left = self.reference()
            self.take("=")
            right = self.reference()
            self.take(";")
            self.module.assigns.append((left, right))
        else:
            self.instance()

    def declaration(self):
        kind = self.name("a declaration")
        span = None
        if self.at("["):
            self.take("[")
            msb = self.number()
            self.take(":")
            lsb = self.number()
            self.take("]")
            span = (msb, lsb)
        while True:
            token = self.peek()
            name = self.name("a net name")
            if kind == "wire":
                if name in self.module.wires:
                    self.fail(f"wire {name} declared twice", token)
                self.module.wires.add(name)
            else:
                if name not in self.module.order:
                    self.fail(f"{kind} {name} is not in the port list of {self.module.name}", token)
                if name in self.directed:
                    self.fail(f"port {name} has two directions", token)
                self.directed.add(name)

            if name in self.module.nets or name in self.module.buses:
                if self.module.buses.get(name) != span:
                    self.fail(f"{name} is declared with two widths", token)
            elif span:
                self.module.buses[name] = span
                self.module.nets.update(self.bits(name, token))
            else:
                self.module.nets.add(name)
            if kind != "wire":
                for bit in self.bits(name, token):
                    self.module.ports[bit] = kind
            if self.take(",", ";") == ";":
                return

    def instance(self):
        cell = self.name("a cell, declaration or endmodule")
        token = self.peek()
        name = self.name("an instance name")
        if name in self.module.instances:
            self.fail(f"instance {name} appears twice", token)
        pins = {}
        self.take("(")
        if not self.at(")"):
            while True:
                if not self.at("."):
                    self.fail(f"instance {name}: expected a named connection '.PIN(net)', found '{self.peek()[1]}'")
                self.take(".")
                pin_token = self.peek()
                pin = self.name("a pin name")
                if pin in pins:
                    self.fail(f"instance {name} connects pin {pin} twice", pin_token)
                self.take("(")
                pins[pin] = None if self.at(")") else self.reference()
                self.take(")")
                if self.take(",", ")") == ")":
                    break
        else:
            self.take(")")
        self.take(";")
        self.module.instances[name] = (cell, pins)


def parse(text, source="<text>"):
    return Parser(text, source).parse()


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    return parse(text, str(path))


# COMPARE
def member_name(member):
    owner, pin = member
    return f"port {pin}" if owner == "port" else f"{owner}/{pin}"


def place(net, group, member):
    peers = sorted(member_name(peer) for peer in group if peer != member)
    return f"net {net} with {', '.join(peers)}" if peers else f"net {net} alone"


def best(group, others):
    """The net of the other netlist holding most of the group's members, a net of the same name first."""
    name, members = group
    return max(sorted(others), key=lambda other: (len(members & others[other]), other == name), default=None)


def physical(routed, name):
    """Differences of a physical cell that only the routed netlist holds; None when its cell is no physical cell."""
    cell, pins = routed.instances[name]
    if cell not in PHYSICAL:
        return None
    allowed, _ = PHYSICAL[cell]
    return [f"physical cell {name} ({cell}) connects {pin} to {net}" for pin, net in sorted(pins.items())
            if net is not None and pin not in allowed and not (pin in SUPPLIES and net in SUPPLIES)]


def compare(generated, routed):
    """Counts of both netlists, the physical cells that only the routed one holds, and every difference."""
    differences = []
    if generated.name != routed.name:
        differences.append(f"module {routed.name} in routed, {generated.name} in generated")

    # PORTS
    for port in sorted(set(generated.ports) | set(routed.ports)):
        if port not in routed.ports:
            differences.append(f"port {port} ({generated.ports[port]}) missing from routed")
        elif port not in generated.ports:
            differences.append(f"port {port} ({routed.ports[port]}) added in routed")
        elif generated.ports[port] != routed.ports[port]:
            differences.append(f"port {port} is {routed.ports[port]} in routed, {generated.ports[port]} in generated")

    # INSTANCES
    fillers = []
    for name in sorted(set(generated.instances) | set(routed.instances)):
        if name not in routed.instances:
            differences.append(f"instance {name} ({generated.instances[name][0]}) missing from routed")
        elif name not in generated.instances:
            found = physical(routed, name)
            if found is None:
                differences.append(f"instance {name} ({routed.instances[name][0]}) added in routed")
            else:
                fillers.append(name)
                differences += found
        elif generated.instances[name][0] != routed.instances[name][0]:
            differences.append(f"instance {name} is {routed.instances[name][0]} in routed, "
                               f"{generated.instances[name][0]} in generated")

    # CONNECTIONS
    # Only members that both netlists hold are weighed, so an added or missing instance is reported once above.
    shared_instances = set(generated.instances) & set(routed.instances)
    shared_ports = set(generated.ports) & set(routed.ports)

    def shared(member):
        owner, pin = member
        return pin in shared_ports if owner == "port" else owner in shared_instances

    full = {"generated": generated.groups(), "routed": routed.groups()}
    kept = {side: {net: frozenset(filter(shared, group)) for net, group in groups.items()}
            for side, groups in full.items()}
    kept = {side: {net: group for net, group in groups.items() if group} for side, groups in kept.items()}
    home = {side: {member: net for net, group in groups.items() for member in group} for side, groups in kept.items()}
    match = {
        "generated": {net: best((net, group), kept["routed"]) for net, group in kept["generated"].items()},
        "routed": {net: best((net, group), kept["generated"]) for net, group in kept["routed"].items()},
    }
    for member in sorted(set(home["generated"]) | set(home["routed"]), key=member_name):
        was, now = home["generated"].get(member), home["routed"].get(member)
        if now is None:
            where = place(was, full["generated"][was], member)
            differences.append(f"connection {member_name(member)} on {where} in generated, not connected in routed")
        elif was is None:
            where = place(now, full["routed"][now], member)
            differences.append(f"connection {member_name(member)} on {where} in routed, not connected in generated")
        elif match["generated"][was] != now or match["routed"][now] != was:
            differences.append(f"connection {member_name(member)} on {place(now, full['routed'][now], member)} "
                               f"in routed, on {place(was, full['generated'][was], member)} in generated")

    counts = {side: (len(module.ports), len(module.instances), len(full[side]))
              for side, module in (("generated", generated), ("routed", routed))}
    return counts, fillers, differences


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sbd.netlist",
                                     description="Compare the routed netlist of a block with the generated one.")
    parser.add_argument("--generated", required=True, help="structural Verilog that sbd.block wrote")
    parser.add_argument("--routed", required=True, help="final Verilog that the flow wrote")
    arguments = parser.parse_args(argv)

    try:
        generated = read(arguments.generated)
        routed = read(arguments.routed)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    counts, fillers, differences = compare(generated, routed)

    print(f"routed {arguments.routed} against generated {arguments.generated}")
    for side in ("generated", "routed"):
        ports, instances, nets = counts[side]
        print(f"{side}: {ports} ports, {instances} instances, {nets} nets")
    print(f"physical cells in routed only: {len(fillers)}")
    for cell in sorted({routed.instances[name][0] for name in fillers}):
        count = sum(routed.instances[name][0] == cell for name in fillers)
        print(f"  {count} {cell}, {PHYSICAL[cell][1]}")
    if differences:
        print(f"{len(differences)} difference{'s' if len(differences) > 1 else ''}:")
        for line in differences:
            print(f"  {line}")
        return 1
    print("no differences")
    return 0


if __name__ == "__main__":
    sys.exit(main())
