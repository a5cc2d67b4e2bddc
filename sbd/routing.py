import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sbd import lef

LAYERS = {
    "Metal1": "horizontal",
    "Metal2": "vertical",
    "Metal3": "horizontal",
    "Metal4": "vertical",
    "Metal5": "horizontal",
    "TopMetal1": "vertical",
    "TopMetal2": "horizontal",
}
# The kit's own vias come from the technology LEF, so the DEF names them without layers.
CUTS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
SECTIONS = {
    "PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS",
    "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS",
}
WIRINGS = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
VIA_KEYS = {
    "VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE", "ROWCOL", "ORIGIN", "OFFSET", "PATTERN",
    "PATTERNNAME", "RECT", "POLYGON",
}
COMPONENT_KEYS = PLACEMENTS | {
    "EEQMASTER", "SOURCE", "UNPLACED", "MASKSHIFT", "HALO", "ROUTEHALO", "WEIGHT", "REGION", "PROPERTY",
}
PIN_KEYS = PLACEMENTS | {
    "NET", "SPECIAL", "DIRECTION", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "USE", "PORT", "LAYER",
    "POLYGON", "VIA", "ANTENNAPINPARTIALMETALAREA", "ANTENNAPINPARTIALMETALSIDEAREA", "ANTENNAPINPARTIALCUTAREA",
    "ANTENNAPINDIFFAREA", "ANTENNAMODEL", "ANTENNAPINGATEAREA", "ANTENNAPINMAXAREACAR", "ANTENNAPINMAXSIDEAREACAR",
    "ANTENNAPINMAXCUTCAR",
}
NET_KEYS = WIRINGS | {
    "SHIELDNET", "VPIN", "SUBNET", "XTALK", "NONDEFAULTRULE", "SOURCE", "FIXEDBUMP", "FREQUENCY", "ORIGINAL",
    "USE", "PATTERN", "ESTCAP", "WEIGHT", "PROPERTY",
}
SUPPLIES = {"POWER", "GROUND"}


class RoutingError(ValueError):
    pass


@dataclass
class Via:
    net: str
    name: str
    x: int
    y: int
    layers: tuple
    line: int


@dataclass
class Net:
    use: str
    pins: list
    line: int
    lengths: dict = field(default_factory=dict)
    vias: list = field(default_factory=list)
    layers: dict = field(default_factory=dict)


@dataclass
class Design:
    path: Path
    units: int = None
    die: list = None
    tracks: dict = field(default_factory=dict)
    via_layers: dict = field(default_factory=dict)
    components: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)

    def signal_nets(self):
        return {name: net for name, net in self.nets.items() if net.use not in SUPPLIES}


# TOKENS
class Statements:
    """The DEF's statements in order, each a list of (word, line) up to its ';', or END and its section name."""

    def __init__(self, path, text):
        self.path = path
        self.tokens = []
        for number, raw in enumerate(text.splitlines(), 1):
            for word in raw.split():
                if word.startswith("#"):
                    break
                self.tokens.append((word, number))
        self.index = 0

    def fail(self, line, message):
        raise RoutingError(f"{self.path}:{line}: {message}")

    def __iter__(self):
        return self

    def __next__(self):
        if self.index >= len(self.tokens):
            raise StopIteration
        start = self.index
        if self.tokens[start][0] == "END":
            self.index = min(start + 2, len(self.tokens))
            return self.tokens[start:self.index]
        while self.index < len(self.tokens) and self.tokens[self.index][0] != ";":
            self.index += 1
        if self.index >= len(self.tokens):
            self.fail(self.tokens[start][1], f"statement {self.tokens[start][0]} has no ';' before the end of the file")
        self.index += 1
        return self.tokens[start:self.index - 1]


class Cursor:
    """Reads the words of one statement left to right, failing with the file and line of the word at fault."""

    def __init__(self, statements, words):
        self.statements = statements
        self.words = words
        self.index = 0

    def line(self):
        if self.index < len(self.words):
            return self.words[self.index][1]
        return self.words[-1][1] if self.words else 0

    def fail(self, message):
        self.statements.fail(self.line(), message)

    def done(self):
        return self.index >= len(self.words)

    def peek(self):
        return None if self.done() else self.words[self.index][0]

    def take(self, what="a word"):
        if self.done():
            self.fail(f"expected {what} before ';'")
        word = self.words[self.index][0]
        self.index += 1
        return word

    def expect(self, *choices):
        word = self.take(" or ".join(choices))
        if word not in choices:
            self.index -= 1
            self.fail(f"expected {' or '.join(choices)}, found '{word}'")
        return word

    def integer(self, what="an integer"):
        word = self.take(what)
        try:
            return int(word)
        except ValueError:
            self.index -= 1
            self.fail(f"expected {what}, found '{word}'")

    def point(self, previous=None):
        """( x y [ext] ), where '*' repeats the previous point's coordinate."""
        self.expect("(")
        values = []
        while self.peek() not in (")", None):
            word = self.take()
            if word == "*":
                if previous is None or len(values) > 1:
                    self.index -= 1
                    self.fail("'*' with no previous point")
                values.append(previous[len(values)])
                continue
            try:
                values.append(int(word))
            except ValueError:
                self.index -= 1
                self.fail(f"expected a coordinate, found '{word}'")
        self.expect(")")
        if len(values) not in (2, 3):
            self.index -= 1
            self.fail(f"a point has {len(values)} values")
        return values[0], values[1]

    def groups(self):
        """The '+ KEY ...' parts of the rest of the statement, split outside parentheses."""
        found = []
        depth = 0
        for word, number in self.words[self.index:]:
            if word == "+" and depth == 0:
                found.append([])
                continue
            if not found:
                self.statements.fail(number, f"expected '+', found '{word}'")
            depth += {"(": 1, ")": -1}.get(word, 0)
            found[-1].append((word, number))
        self.index = len(self.words)
        cursors = []
        for words in found:
            if not words:
                self.fail("'+' with nothing after it")
            cursors.append(Cursor(self.statements, words))
        return cursors

    def keyed(self, keys):
        """The groups with the key of each taken, failing on a key that the section does not have."""
        found = []
        for group in self.groups():
            key = group.take()
            if key not in keys:
                group.index -= 1
                group.fail(f"unknown '+ {key}'")
            found.append((key, group))
        return found


# SECTIONS
def read(path):
    """UNITS, DIEAREA, TRACKS, VIAS, COMPONENTS, PINS and NETS of a DEF. SPECIALNETS and other sections are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RoutingError(f"{path}: {error.strerror or error}") from None

    statements = Statements(path, text)
    design = Design(path)
    section = None
    for words in statements:
        cursor = Cursor(statements, words)
        key = cursor.take()
        if key == "END":
            name = cursor.peek()
            if section is None and name == "DESIGN":
                break
            if section is not None and name != section:
                cursor.fail(f"END {name} inside section {section}, which has no END")
            if section is None:
                cursor.fail(f"END {name} outside any section")
            section = None
        elif section is not None:
            if section in READERS:
                if key != "-":
                    cursor.index -= 1
                    cursor.fail(f"expected '-' to start an item of {section}, found '{key}'")
                READERS[section](design, cursor)
        elif key in SECTIONS:
            section = key
        elif key == "UNITS":
            cursor.expect("DISTANCE")
            cursor.expect("MICRONS")
            design.units = cursor.integer("units per micron")
            if design.units <= 0:
                cursor.index -= 1
                cursor.fail("units per micron must be positive")
        elif key == "DIEAREA":
            design.die = [cursor.point()]
            while not cursor.done():
                design.die.append(cursor.point())
            if len(design.die) < 2:
                cursor.fail("DIEAREA has one point")
        elif key == "TRACKS":
            read_tracks(design, cursor)
    else:
        if section is not None:
            raise RoutingError(f"{path}: section {section} has no END")
        raise RoutingError(f"{path}: no END DESIGN, so the file may be cut short")
    if design.units is None:
        raise RoutingError(f"{path}: no UNITS DISTANCE MICRONS")
    return design


def read_tracks(design, cursor):
    axis = cursor.expect("X", "Y")
    start = cursor.integer("the first track")
    cursor.expect("DO")
    count = cursor.integer("the track count")
    cursor.expect("STEP")
    step = cursor.integer("the track step")
    if count < 1 or step < 0 or (step == 0 and count > 1):
        cursor.fail(f"{count} tracks at step {step}")
    if cursor.peek() == "MASK":
        cursor.take()
        cursor.integer("a mask number")
        if cursor.peek() == "SAMEMASK":
            cursor.take()
    cursor.expect("LAYER")
    layers = []
    while not cursor.done():
        layers.append(cursor.take())
    if not layers:
        cursor.fail("TRACKS with no layer")
    for layer in layers:
        design.tracks.setdefault((layer, axis), []).append((start, count, step))


def read_via(design, cursor):
    name = cursor.take("a via name")
    line = cursor.line()
    layers = []
    for key, group in cursor.keyed(VIA_KEYS):
        if key == "LAYERS":
            layers += [group.take("the bottom layer"), group.take("the cut layer"), group.take("the top layer")]
        elif key in ("RECT", "POLYGON"):
            layers.append(group.take("a layer"))
    routing = sorted({layer for layer in layers if layer in LAYERS}, key=list(LAYERS).index)
    if len(routing) != 2:
        cursor.statements.fail(line, f"via {name} joins {len(routing)} routing layers, not 2")
    design.via_layers[name] = tuple(routing)


def read_component(design, cursor):
    name = cursor.take("a component name")
    macro = cursor.take("a cell name")
    line = cursor.line()
    placement = None
    for key, group in cursor.keyed(COMPONENT_KEYS):
        if key in PLACEMENTS:
            x, y = group.point()
            orient = group.expect(*sorted(ORIENTS))
            placement = (x, y, orient)
    design.components[name] = {"macro": macro, "placement": placement, "line": line}


def read_pin(design, cursor):
    name = cursor.take("a pin name")
    line = cursor.line()
    pin = {"net": None, "use": "SIGNAL", "shapes": [], "line": line}
    ports = [{"shapes": [], "placement": None}]
    for key, group in cursor.keyed(PIN_KEYS):
        if key == "NET":
            pin["net"] = group.take("a net name")
        elif key == "USE":
            pin["use"] = group.take("a use")
        elif key == "PORT":
            if ports[-1]["shapes"] or ports[-1]["placement"]:
                ports.append({"shapes": [], "placement": None})
        elif key == "LAYER":
            layer = group.take("a layer")
            while group.peek() in ("MASK", "SPACING", "DESIGNRULEWIDTH"):
                group.take()
                group.integer()
            first = group.point()
            second = group.point()
            ports[-1]["shapes"].append((layer, first + second))
        elif key in ("POLYGON", "VIA"):
            group.index -= 1
            group.fail(f"{key} pin shapes are not read")
        elif key in PLACEMENTS:
            x, y = group.point()
            orient = group.expect(*sorted(ORIENTS))
            ports[-1]["placement"] = (x, y, orient)
    if pin["net"] is None:
        cursor.statements.fail(line, f"pin {name} has no NET")
    for port in ports:
        if port["placement"] is None:
            continue
        x, y, orient = port["placement"]
        for layer, box in port["shapes"]:
            pin["shapes"].append((layer, placed(box, x, y, orient, 0, 0)))
    design.pins[name] = pin


def read_net(design, cursor):
    name = cursor.take("a net name")
    net = Net(use="SIGNAL", pins=[], line=cursor.line())
    while cursor.peek() == "(":
        cursor.take()
        first = cursor.take("a component or PIN")
        second = cursor.take("a pin name")
        if first == "*":
            cursor.index -= 2
            cursor.fail("'*' connections are not read")
        net.pins.append(("PIN", second) if first == "PIN" else (first, second))
        if cursor.peek() == "+":
            cursor.take()
            cursor.expect("SYNTHESIZED")
        cursor.expect(")")
    for key, group in cursor.keyed(NET_KEYS):
        if key == "USE":
            net.use = group.take("a use")
        elif key in WIRINGS:
            read_route(design, net, name, group)
        elif key in ("SUBNET", "VPIN"):
            group.index -= 1
            group.fail(f"+ {key} is not read")
    design.nets[name] = net


READERS = {"VIAS": read_via, "COMPONENTS": read_component, "PINS": read_pin, "NETS": read_net}


# WIRES AND VIAS
def read_route(design, net, name, cursor):
    """Length by layer and the vias of one ROUTED (or FIXED, COVER, NOSHIELD) statement and its NEW paths.

    A RECT patch adds no length and a VIRTUAL point joins the path without wire.
    """
    while True:
        layer = wire_layer(cursor, net)
        if cursor.peek() == "TAPER":
            cursor.take()
        elif cursor.peek() == "TAPERRULE":
            cursor.take()
            cursor.take("a rule name")
        if cursor.peek() == "STYLE":
            cursor.take()
            cursor.integer("a style number")

        point = None
        while not cursor.done() and cursor.peek() != "NEW":
            word = cursor.peek()
            if word == "MASK":
                cursor.take()
                cursor.take("a mask number")
            elif word == "(":
                line = cursor.line()
                following = cursor.point(point)
                if point is not None:
                    length = segment(point, following)
                    if length is None:
                        cursor.statements.fail(line, f"segment {point} to {following} is neither horizontal nor vertical")
                    net.lengths[layer] = net.lengths.get(layer, 0) + length
                point = following
            elif word == "VIRTUAL":
                cursor.take()
                point = cursor.point(point)
            elif word == "RECT":
                cursor.take()
                if cursor.peek() == "MASK":
                    cursor.take()
                    cursor.take("a mask number")
                cursor.expect("(")
                for _ in range(4):
                    cursor.integer("a patch offset")
                cursor.expect(")")
            else:
                line = cursor.line()
                via = cursor.take()
                if point is None:
                    cursor.statements.fail(line, f"via {via} before any point")
                joined = via_layers(design, via)
                if joined is None:
                    cursor.statements.fail(line, f"'{via}' is neither a point, a keyword nor a via this file or the kit names")
                if layer not in joined:
                    cursor.statements.fail(line, f"via {via} joins {joined[0]} and {joined[1]}, not {layer}")
                net.vias.append(Via(name, via, point[0], point[1], joined, line))
                layer = joined[1] if layer == joined[0] else joined[0]
                if cursor.peek() in ORIENTS:
                    cursor.take()
        if cursor.done():
            return
        cursor.take()


def wire_layer(cursor, net):
    line = cursor.line()
    layer = cursor.take("a routing layer")
    if layer not in LAYERS:
        cursor.index -= 1
        cursor.fail(f"'{layer}' is not a routing layer")
    net.layers.setdefault(layer, line)
    return layer


def via_layers(design, name):
    if name in design.via_layers:
        return design.via_layers[name]
    for cut, layers in CUTS.items():
        if name == cut or name.startswith(cut + "_") or (name.startswith(cut) and name[len(cut):].isalpha()):
            return layers
    return None


def segment(start, end):
    dx, dy = abs(end[0] - start[0]), abs(end[1] - start[1])
    if dx and dy:
        return None
    return dx + dy


# TRACKS
def on_track(value, grids):
    for start, count, step in grids:
        offset = value - start
        if step == 0:
            if offset == 0:
                return True
        elif offset % step == 0 and 0 <= offset // step < count:
            return True
    return False


def track_misses(design, via):
    """The layers of one via whose tracks its centre misses: x on a vertical layer, y on a horizontal one."""
    missed = []
    for layer in via.layers:
        axis = "X" if LAYERS[layer] == "vertical" else "Y"
        grids = design.tracks.get((layer, axis))
        if not grids:
            raise RoutingError(f"{design.path}:{via.line}: no TRACKS {axis} for {layer}, which via {via.name} joins")
        if not on_track(via.x if axis == "X" else via.y, grids):
            missed.append(layer)
    return missed


def check_tracks(design):
    for net in design.signal_nets().values():
        for layer, line in net.layers.items():
            if not any((layer, axis) in design.tracks for axis in ("X", "Y")):
                raise RoutingError(f"{design.path}:{line}: no TRACKS for {layer}")


# PINS
def placed(box, x, y, orient, width, height):
    """A box of a cell (width by height) or of a pin (0 by 0) moved to its place in the DEF's orientation."""
    corners = [transform(box[0], box[1], orient, width, height), transform(box[2], box[3], orient, width, height)]
    return (min(c[0] for c in corners) + x, min(c[1] for c in corners) + y,
            max(c[0] for c in corners) + x, max(c[1] for c in corners) + y)


def transform(px, py, orient, width, height):
    return {
        "N": (px, py),
        "S": (width - px, height - py),
        "FN": (width - px, py),
        "FS": (px, height - py),
        "W": (height - py, px),
        "E": (py, width - px),
        "FW": (py, px),
        "FE": (height - py, width - px),
    }[orient]


def read_cells(paths):
    macros = {}
    for path in paths:
        path = Path(path)
        try:
            macros.update(lef.read_macros(path.read_text()))
        except OSError as error:
            raise RoutingError(f"{path}: {error.strerror or error}") from None
        except lef.LefError as error:
            raise RoutingError(f"{path}: {error}") from None
    return macros


def pin_shapes(design, macros):
    """Shapes in DEF units of every pin of a signal net, by (component, pin) or ('PIN', name)."""
    shapes = {}
    for net in design.signal_nets().values():
        for component, pin in net.pins:
            if component == "PIN":
                if pin not in design.pins:
                    raise RoutingError(f"{design.path}:{net.line}: no PIN {pin} in PINS")
                shapes[(component, pin)] = design.pins[pin]["shapes"]
                continue
            if component not in design.components:
                raise RoutingError(f"{design.path}:{net.line}: no component {component} in COMPONENTS")
            entry = design.components[component]
            macro = macros.get(entry["macro"])
            if macro is None:
                raise RoutingError(f"{design.path}:{entry['line']}: no LEF macro {entry['macro']} for {component}")
            if pin not in macro["pins"]:
                raise RoutingError(f"{design.path}:{net.line}: macro {entry['macro']} has no pin {pin}")
            if entry["placement"] is None:
                shapes[(component, pin)] = []
                continue
            x, y, orient = entry["placement"]
            width, height = (round(value * design.units) for value in macro["size"])
            found = []
            for layer, boxes in macro["pins"][pin].items():
                for box in boxes:
                    units = tuple(round(value * design.units) for value in box)
                    found.append((layer, placed(units, x, y, orient, width, height)))
            shapes[(component, pin)] = found
    return shapes


def reaches(via, shapes):
    return any(layer in via.layers and box[0] <= via.x <= box[2] and box[1] <= via.y <= box[3]
               for layer, box in shapes)


# SUMMARY
def measure(design, macros=None):
    """Wire length and vias by layer, the off-track vias, and the pins they reach (with the cells' LEF only)."""
    check_tracks(design)
    nets = design.signal_nets()
    lengths = {}
    vias, off_track = [], []
    for net in nets.values():
        for layer, length in net.lengths.items():
            lengths[layer] = lengths.get(layer, 0) + length
        for via in net.vias:
            vias.append(via)
            missed = track_misses(design, via)
            if missed:
                off_track.append((via, missed))

    result = {
        "nets": len(nets),
        "lengths": {layer: lengths[layer] / design.units for layer in LAYERS if layer in lengths},
        "vias": vias,
        "off_track": off_track,
        "pins": sum(len(net.pins) for net in nets.values()),
        "reached": None,
        "reached_off_track": None,
    }
    if design.die:
        xs = [x for x, _ in design.die]
        ys = [y for _, y in design.die]
        result["die"] = ((max(xs) - min(xs)) / design.units, (max(ys) - min(ys)) / design.units)
    if macros is None:
        return result

    shapes = pin_shapes(design, macros)
    reached, reached_off = set(), set()
    off_ids = {id(via) for via, _ in off_track}
    for name, net in nets.items():
        for via in net.vias:
            for pin in net.pins:
                if reaches(via, shapes[pin]):
                    reached.add(pin)
                    if id(via) in off_ids:
                        reached_off.add(pin)
    result["reached"] = reached
    result["reached_off_track"] = reached_off
    return result


def report(path, result, listing=False):
    lines = [f"{path}: {result['nets']} signal nets, {result['pins']} signal pins"]
    if "die" in result:
        lines.append(f"Die {result['die'][0]:.2f} x {result['die'][1]:.2f} um")
    lines.append("Wire length (um)")
    for layer, length in result["lengths"].items():
        lines.append(f"  {layer:<10} {length:10.2f}")
    lines.append(f"  {'all':<10} {sum(result['lengths'].values()):10.2f}")

    lines.append("Vias (all, off track)")
    off_ids = {id(via) for via, _ in result["off_track"]}
    pairs = {}
    for via in result["vias"]:
        counts = pairs.setdefault(via.layers, [0, 0])
        counts[0] += 1
        counts[1] += id(via) in off_ids
    for layers in sorted(pairs, key=lambda pair: list(LAYERS).index(pair[0])):
        label = f"{layers[0]}-{layers[1]}"
        lines.append(f"  {label:<20} {pairs[layers][0]:6d} {pairs[layers][1]:6d}")
    lines.append(f"  {'all':<20} {len(result['vias']):6d} {len(result['off_track']):6d}")

    if result["reached"] is None:
        lines.append("Pins reached by vias: not counted, no cell LEF given")
    else:
        lines.append(f"Pins reached by vias {len(result['reached'])}, "
                     f"by an off-track via {len(result['reached_off_track'])}")
        for component, pin in sorted(result["reached_off_track"]):
            lines.append(f"  {component}/{pin}" if component != "PIN" else f"  PIN {pin}")
    if listing:
        lines.append("Off-track vias")
        for via, missed in result["off_track"]:
            lines.append(f"  {via.net} {via.name} ({via.x} {via.y}) line {via.line}, off {', '.join(missed)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire length and off-track vias of the signal nets of a routed DEF.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", action="append", default=[], help="LEF of cells, for the pins that vias reach")
    parser.add_argument("--list", action="store_true", help="list every off-track via")
    args = parser.parse_args(argv)

    try:
        design = read(args.def_path)
        macros = read_cells(args.lef) if args.lef else None
        result = measure(design, macros)
    except RoutingError as error:
        print(f"routing: {error}", file=sys.stderr)
        return 1
    print(report(args.def_path, result, args.list))
    return 0


if __name__ == "__main__":
    sys.exit(main())
