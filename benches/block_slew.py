import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.mdelay_stages import CORNERS, ROOT, StageError, run
from sbd import sta
from sbd.liberty import Library, LibertyError, attribute, number, text

BLOCK = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "sbd_adder12" / "base"
TOP = "sbd_adder12"
KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
OWN_LIBS = {"tt": ROOT / "build" / "lib" / "sg13g2_sbd_tt_1p20V_25C.lib",
            "ss": ROOT / "build" / "lib" / "sg13g2_sbd_ss_1p08V_125C.lib"}
EXTRACTED = ROOT / "build" / "extracted"
OWN_CELLS = ("sbd_pc_1", "sbd_mdelay4_1")
TIES = {"ACK": "0", "RN": "rn"}  # the state in which REQ starts and ends a cycle
LOAD = "10f"  # on PC and Z, as the block's set_load
RISE_AT, FALL_AT, STOP = 1e-9, 3e-9, 5e-9
TOLERANCE = 0.20  # a factor of two is far outside
EDGE_SPREAD = 0.06  # between the rise and fall ratios of one pin, which a swapped edge moves about 0.3 apart
UNITS = {"PF": 1e-12, "FF": 1e-15, "OHM": 1.0, "KOHM": 1e3}
EDGES = ("rise", "fall")


@dataclass
class Parasitics:
    net: str
    pins: dict  # instance/pin: (direction, cell), a block port has no cell
    capacitors: list  # (node, farads), coupling capacitors grounded at the far side
    resistors: list  # (node, node, ohms)


@dataclass
class Row:
    corner: str
    deck: str  # table, lumped or net
    edge: str
    pin: str
    input_ps: float  # 20-80% or the Liberty thresholds
    load_ff: float
    expected_ps: float  # the kit Liberty's table value or OpenSTA's slew
    measured_ps: float

    @property
    def ratio(self):
        return self.measured_ps / self.expected_ps


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StageError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


# PARASITICS

def unit(spef, key):
    match = re.search(rf"^\*{key}\s+(\S+)\s+(\S+)\s*$", spef, re.M)
    if not match or match.group(2).upper() not in UNITS:
        raise StageError(f"SPEF has no {key} in {', '.join(UNITS)}")
    return float(match.group(1)) * UNITS[match.group(2).upper()]


def read_parasitics(spef, net):
    """The RC of one net in a SPEF file, with the names of its name map."""
    names = {}
    if "*NAME_MAP" in spef:
        names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", spef.split("*NAME_MAP", 1)[1].split("*D_NET", 1)[0], re.M))
    farads, ohms = unit(spef, "C_UNIT"), unit(spef, "R_UNIT")
    blocks = {names.get(match.group(1), match.group(1)): (match.group(1), match.group(2))
              for match in re.finditer(r"^\*D_NET\s+(\S+)\s+\S+\s*$(.*?)^\*END\s*$", spef, re.M | re.S)}
    if net not in blocks:
        raise StageError(f"SPEF has no net {net}")
    reference, body = blocks[net]

    # Inner nodes of this net become NET:N, instance pins INSTANCE/PIN.
    def node(word):
        owner, colon, rest = word.partition(":")
        if not colon:
            return names.get(owner, owner)
        return f"{net}:{rest}" if owner == reference else f"{names.get(owner, owner)}/{rest}"

    pins, capacitors, resistors, section = {}, [], [], None
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
            continue
        try:
            if section == "*CONN" and words[0] == "*I" and len(words) == 5 and words[3] == "*D":
                pins[node(words[1])] = (words[2], words[4])
            elif section == "*CONN" and words[0] == "*P" and len(words) == 3:
                pins[node(words[1])] = (words[2], None)
            elif section == "*CAP" and len(words) in (3, 4):
                capacitors.append((node(words[1]), node(words[2]) if len(words) == 4 else None,
                                   float(words[-1]) * farads))
            elif section == "*RES" and len(words) == 4:
                resistors.append((node(words[1]), node(words[2]), float(words[3]) * ohms))
            else:
                raise ValueError
        except ValueError:
            raise StageError(f"SPEF net {net}: garbled line '{line.strip()}'") from None

    def local(name):
        return name in pins or name.startswith(f"{net}:")

    grounded = []
    for first, second, value in capacitors:
        sides = [side for side in (first, second) if side is not None and local(side)]
        if len(sides) != 1:
            raise StageError(f"SPEF net {net}: capacitor {first} to {second} has {len(sides)} ends on the net")
        grounded.append((sides[0], value))
    for first, second, _ in resistors:
        if not (local(first) and local(second)):
            raise StageError(f"SPEF net {net}: resistor {first} to {second} leaves the net")
    if not pins or not resistors:
        raise StageError(f"SPEF net {net}: no pins or no resistors")
    return Parasitics(net, pins, grounded, resistors)


# LIBERTY

def thresholds(paths):
    """Lower and upper slew thresholds of each edge as fractions of the supply, alike in every Liberty file."""
    found = set()
    for path in paths:
        library = Library(path)
        keys = ["slew_derate_from_library"] + [f"slew_{side}_threshold_pct_{edge}"
                                               for edge in EDGES for side in ("lower", "upper")]
        values = []
        for key in keys:
            value = attribute(library.group, key, path)
            if value is None:
                raise StageError(f"{path}: no {key}")
            values.append(number(value, f"{path}: {key}"))
        found.add(tuple(values))
    if len(found) != 1:
        raise StageError(f"the Liberty files differ in their slew thresholds: {sorted(found)}")
    derate, *percents = found.pop()
    if derate != 1:
        raise StageError(f"slew_derate_from_library is {derate}, the measurements take it as 1")
    return {edge: (percents[2 * place] / 100, percents[2 * place + 1] / 100) for place, edge in enumerate(EDGES)}


def table_point(path, cell, source, output):
    """First index point of the output slew tables of one arc: input slew, load and slew of each edge, in ns and pF."""
    library = Library(path)
    for pin in library.cell(cell).get_groups("pin"):
        for timing in pin.get_groups("timing") if text(pin.args[0]) == output else ():
            related = attribute(timing, "related_pin", f"{path}: {cell}/{output}")
            if related is None or text(related) != source:
                continue
            point = {}
            for edge in EDGES:
                groups = timing.get_groups(f"{edge}_transition")
                if not groups:
                    raise StageError(f"{path}: {cell} {source}->{output} has no {edge}_transition")
                table = library.table(groups[0], f"{path}: {cell} {edge}_transition")
                point[edge] = (table.slews[0], table.loads[0], table.at(0, 0))
            return point
    raise StageError(f"{path}: no timing arc {source}->{output} in {cell}")


# STA FIGURES

def sta_figures(corner, libraries, block, net, pins, work):
    """OpenSTA's rise and fall slews in ps on the named pins, and the net's total capacitance in fF."""
    views = [block / f"6_final.{kind}" for kind in ("v", "spef", "sdc")]
    *libraries, netlist, spef, sdc = sta.inputs(*libraries, *views)
    lines = sta.reading(libraries, netlist, spef, sdc, TOP)
    lines += [f"set pin [get_pins {{{pin}}}]\nputs \"slew {pin} [get_property $pin slew_max_rise] "
              f"[get_property $pin slew_max_fall]\"" for pin in pins]
    lines.append(f"puts \"capacitance [expr {{[[get_nets {{{net}}}] capacitance [sta::cmd_scene] max] * 1e15}}]\"")
    lines.append("puts \"slew done\"")
    work = Path(work)
    report = sta.execute(work / f"sta_{corner}.tcl", "\n".join(lines) + "\n", work / f"sta_{corner}.report")

    slews, capacitance, done = {}, None, False
    for line in report.read_text().splitlines():
        if sta.MESSAGE.match(line) or (sta.FOUND.match(line) and not line.startswith("Found 0 ")):
            raise StageError(f"{report}: {line}")
        words = line.split()
        try:
            if words == ["slew", "done"]:
                done = True
            elif words[:1] == ["slew"] and len(words) == 4:
                slews[words[1]] = dict(zip(EDGES, (float(word) for word in words[2:])))
            elif words[:1] == ["capacitance"] and len(words) == 2:
                capacitance = float(words[1])
        except ValueError:
            raise StageError(f"{report}: garbled line '{line}'") from None
    if not done or set(slews) != set(pins) or capacitance is None:
        raise StageError(f"{report}: the slews of {sorted(set(pins) - set(slews))} or the capacitance are missing")
    return slews, capacitance


# DECKS

def node(name):
    return re.sub(r"\W", "_", name).lower()


def ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise StageError(f"no .subckt {cell}")
    return match.group(1).split()


def driver_of(parasitics, netlists):
    """Instance, cell, output and the single input of the one driver on the net."""
    drivers = [pin for pin, (direction, _) in parasitics.pins.items() if direction == "O"]
    if len(drivers) != 1:
        raise StageError(f"net {parasitics.net} has {len(drivers)} drivers")
    instance, output = drivers[0].split("/")
    cell = parasitics.pins[drivers[0]][1]
    inputs = [port for port in ports(netlists[cell].read_text(), cell) if port not in (output, "VDD", "VSS")]
    if len(inputs) != 1:
        raise StageError(f"{cell} has inputs {inputs}, the bench drives exactly one")
    return instance, cell, output, inputs[0]


def ramp(input_ps, limits):
    rise, fall = (input_ps[edge] * 1e-12 / (limits[edge][1] - limits[edge][0]) for edge in EDGES)
    return (f"VIN in 0 PWL(0 0 {RISE_AT:.6g} 0 {RISE_AT + rise:.6g} {{vdd}} {FALL_AT:.6g} {{vdd}} "
            f"{FALL_AT + fall:.6g} 0)")


def measures(probes, limits, vdd):
    lines, names = [], []
    for probe in ["in", *probes]:
        for edge, sense, (start, end) in (("rise", "RISE", limits["rise"]), ("fall", "FALL", limits["fall"][::-1])):
            lines.append(f".meas tran {probe}_{edge} TRIG v({probe}) VAL={start * vdd:.6g} {sense}=1 "
                         f"TARG v({probe}) VAL={end * vdd:.6g} {sense}=1")
            names.append(f"{probe}_{edge}")
    return lines, names


def alone_deck(corner, cell, output, source, netlist, input_ps, load_farads, limits):
    """The driver alone on a capacitor, for the kit's table point and for the net's total capacitance."""
    connections = {output: "x", source: "in", "VDD": "vdd", "VSS": "0"}
    lines = [f".include {netlist}", "VDD vdd 0 {vdd}", ramp(input_ps, limits),
             f"X{node(cell)} {' '.join(connections[port] for port in ports(netlist.read_text(), cell))} {cell}",
             f"CLOAD x 0 {load_farads:.6g}", f".tran 0.5p {STOP:.4g}"]
    checks, names = measures(["x"], limits, CORNERS[corner][1])
    return "\n".join(lines + checks) + "\n", names


def net_deck(corner, parasitics, netlists, input_ps, limits):
    """The driver on the net's RC, with the cells on the net as its loads."""
    instance, _, _, source = driver_of(parasitics, netlists)
    lines = [f".include {netlists[cell]}" for cell in sorted({cell for _, cell in parasitics.pins.values() if cell})]
    lines += ["VDD vdd 0 {vdd}", "VRN rn 0 PWL(0 0 200p 0 250p {vdd})", ramp(input_ps, limits)]

    loads = []
    for pin, (_, cell) in sorted(parasitics.pins.items()):
        if cell is None:
            raise StageError(f"net {parasitics.net} reaches the block port {pin}")
        name, own = pin.split("/")
        connections = []
        for port in ports(netlists[cell].read_text(), cell):
            if port == own:
                connections.append(node(pin))
            elif port in ("VDD", "VSS"):
                connections.append("vdd" if port == "VDD" else "0")
            elif name == instance and port == source:
                connections.append("in")
            elif port in TIES:
                connections.append(TIES[port])
            else:
                connections.append(node(f"{name}/{port}"))
                loads.append(f"C{node(name + '/' + port)} {node(name + '/' + port)} 0 {LOAD}")
        lines.append(f"X{node(name)} {' '.join(connections)} {cell}")
    lines += loads
    lines += [f"R{count} {node(first)} {node(second)} {ohms:.6g}"
              for count, (first, second, ohms) in enumerate(parasitics.resistors, 1)]
    lines += [f"CW{count} {node(side)} 0 {farads:.6g}" for count, (side, farads) in enumerate(parasitics.capacitors, 1)]
    lines.append(f".tran 0.5p {STOP:.4g}")
    checks, names = measures([node(pin) for pin in sorted(parasitics.pins)], limits, CORNERS[corner][1])
    return "\n".join(lines + checks) + "\n", names


# STUDY

def simulate(name, title, body, corner, work, names, input_ps):
    """Measurements of one deck, after a check that its input ramp has the slews asked for."""
    measured = run(name, title, body, corner, work, names)
    for edge in EDGES:
        if abs(measured[f"in_{edge}"] * 1e12 / input_ps[edge] - 1) > 0.01:
            raise StageError(f"{name} at {corner}: input {edge} is {measured[f'in_{edge}'] * 1e12:.2f} ps, "
                             f"not {input_ps[edge]:.2f} ps")
    return measured


def study(corners, net, block, work):
    kit = kit_root()
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in OWN_CELLS}
    block, work = Path(block), Path(work)
    spef = block / "6_final.spef"
    try:
        parasitics = read_parasitics(spef.read_text(), net)
    except FileNotFoundError:
        raise StageError(f"{spef}: not found") from None
    kit_netlist = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for _, cell in parasitics.pins.values():
        if cell and cell not in netlists:
            netlists[cell] = kit_netlist
    for path in netlists.values():
        if not path.is_file():
            raise StageError(f"{path}: not found")
    instance, cell, output, source = driver_of(parasitics, netlists)
    generated = "generated by benches/block_slew.py"

    rows = []
    for corner in corners:
        kit_lib = kit / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBS[corner]
        limits = thresholds([kit_lib, OWN_LIBS[corner]])

        point = table_point(kit_lib, cell, source, output)
        if point["rise"][1] != point["fall"][1]:
            raise StageError(f"{kit_lib}: the rise and fall slew tables of {cell} start at different loads")
        table_input = {edge: point[edge][0] * 1e3 for edge in EDGES}
        body, names = alone_deck(corner, cell, output, source, netlists[cell], table_input, point["rise"][1] * 1e-12,
                                 limits)
        title = f"* {cell} at the first point of its {KIT_LIBS[corner]} slew tables, {generated}"
        measured = simulate(f"table_{cell}", title, body, corner, work, names, table_input)
        rows += [Row(corner, "table", edge, f"{cell}/{output}", point[edge][0] * 1e3, point[edge][1] * 1e3,
                     point[edge][2] * 1e3, measured[f"x_{edge}"] * 1e12) for edge in EDGES]

        driver, start = f"{instance}/{output}", f"{instance}/{source}"
        slews, capacitance = sta_figures(corner, [kit_lib, OWN_LIBS[corner]], block, net,
                                         [start, *sorted(parasitics.pins)], work)
        body, names = alone_deck(corner, cell, output, source, netlists[cell], slews[start], capacitance * 1e-15,
                                 limits)
        title = f"* {cell} on the total capacitance of {net} as OpenSTA sees it at {corner}, {generated}"
        measured = simulate(f"lumped_{net}", title, body, corner, work, names, slews[start])
        rows += [Row(corner, "lumped", edge, driver, slews[start][edge], capacitance, slews[driver][edge],
                     measured[f"x_{edge}"] * 1e12) for edge in EDGES]

        body, names = net_deck(corner, parasitics, netlists, slews[start], limits)
        title = f"* Net {net} of {spef} at {corner} with the extracted cells, {generated}"
        measured = simulate(f"net_{net}", title, body, corner, work, names, slews[start])
        rows += [Row(corner, "net", edge, pin, slews[start][edge], capacitance, slews[pin][edge],
                     measured[f"{node(pin)}_{edge}"] * 1e12) for pin in sorted(parasitics.pins) for edge in EDGES]
    return rows


def verdicts(rows):
    """Rows whose ratio is outside the tolerance, and the (corner, deck, pin) whose rise and fall ratios part."""
    outside = [row for row in rows if abs(row.ratio - 1) > TOLERANCE]
    ratios = {}
    for row in rows:
        ratios.setdefault((row.corner, row.deck, row.pin), {})[row.edge] = row.ratio
    parted = [key for key, pair in ratios.items() if len(pair) == 2 and abs(pair["rise"] - pair["fall"]) > EDGE_SPREAD]
    return outside, parted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slews of one routed net by OpenSTA and by ngspice")
    parser.add_argument("--net", required=True)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--block", default=str(BLOCK))
    parser.add_argument("--work", default="build/benches/block_slew")
    options = parser.parse_args(argv)
    corners = options.corner or ["tt", "ss"]

    try:
        rows = study(corners, options.net, options.block, options.work)
    except (StageError, sta.TimingError, LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':6} {'deck':6} {'edge':4} {'pin':24} {'input ps':>8} {'load fF':>8} {'expected':>8} "
          f"{'ngspice':>8} {'ratio':>6}")
    for row in rows:
        print(f"{row.corner:6} {row.deck:6} {row.edge:4} {row.pin:24} {row.input_ps:8.2f} {row.load_ff:8.2f} "
              f"{row.expected_ps:8.2f} {row.measured_ps:8.2f} {row.ratio:6.3f}")
    outside, parted = verdicts(rows)
    for row in outside:
        print(f"outside {TOLERANCE:.0%}: {row.corner} {row.deck} {row.edge} {row.pin}")
    for corner, deck, pin in parted:
        print(f"rise and fall ratios more than {EDGE_SPREAD} apart: {corner} {deck} {pin}")
    return 1 if outside or parted else 0


if __name__ == "__main__":
    sys.exit(main())
