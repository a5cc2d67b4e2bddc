import argparse
import re
import sys
from pathlib import Path

from sbd import liberty
from sbd.characterise.logic import Expression, ExpressionError

# TABLE POINT OF THE SPECIFY DELAYS
SLEW = 0.1  # ns, the nearest point of each table's own index is taken
LOAD = 0.02  # pF

BEGIN = re.compile(r"^(\s*)// LIBERTY DELAYS\b.*$")
END = re.compile(r"^\s*// END OF LIBERTY DELAYS\s*$")
PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>.*)\)\s*)?\(\s*(?:(?P<edge>posedge|negedge)\s+)?(?P<source>\w+)\s*"
                  r"[+-]?=>\s*(?:\(\s*(?P<edge_target>\w+)\s*[+-]?:\s*(?P<data>[^()]*?)\s*\)|(?P<target>\w+))\s*\)"
                  r"\s*=\s*(?P<delays>[^;]*);\s*$")
CHECK = re.compile(r"^\s*\$(?P<kind>setuphold|setup|hold|recrem|recovery|removal|width)\s*\((?P<arguments>[^;]*)\)"
                   r"\s*;\s*$")
EVENT = re.compile(r"^(posedge|negedge)\s+(\w+)$")

# LIBERTY TIMING TYPES
EDGE_TYPES = {"rising_edge": "posedge", "falling_edge": "negedge"}
PAIRS = {  # timing type: (check, the check written with it where a value is negative, place in that check)
    "setup_rising": ("setup", "setuphold", 0), "hold_rising": ("hold", "setuphold", 1),
    "setup_falling": ("setup", "setuphold", 0), "hold_falling": ("hold", "setuphold", 1),
    "recovery_rising": ("recovery", "recrem", 0), "removal_rising": ("removal", "recrem", 1),
    "recovery_falling": ("recovery", "recrem", 0), "removal_falling": ("removal", "recrem", 1),
}
PULSE = "min_pulse_width"


class ModelError(liberty.LibertyError):
    pass


def canonical(condition):
    """A path condition in one spelling, from Liberty or Verilog syntax; None for an unconditional path."""
    if condition is None or not condition.strip():
        return None
    spelled = condition.replace("&&", "&").replace("||", "|").replace("1'b0", "0").replace("1'b1", "1")
    try:
        return Expression(spelled).verilog()
    except ExpressionError as error:
        raise ModelError(f"condition '{condition}': {error}") from None


def nearest(index, target):
    return min(range(len(index)), key=lambda position: abs(index[position] - target))


class Library(liberty.Library):
    def __init__(self, path):
        super().__init__(path)
        conditions = self.group.get_groups("operating_conditions")
        if len(conditions) != 1:
            raise ModelError(f"{path}: needs one operating_conditions group")
        self.condition = liberty.text(conditions[0].args[0])

    def delays(self, name):
        """Specify paths of a cell, {(condition, edge, source, target): values}, and the table point."""
        if name not in self.cells:
            raise ModelError(f"{self.path}: no cell {name}")
        paths = {}
        points = set()
        for pin in self.cells[name].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                target = liberty.text(pin.args[0])
                related = liberty.attribute(timing, "related_pin", f"{self.path}: cell {name}, pin {target}")
                if related is None:
                    raise ModelError(f"{self.path}: cell {name}, pin {target} has a timing group with no related_pin")
                source = liberty.text(related)
                kind = timing_type(timing, f"{self.path}: cell {name}, arc {source}->{target}")
                if kind in PAIRS or kind == PULSE:
                    continue
                when = liberty.attribute(timing, "when", f"{self.path}: cell {name}, arc {source}->{target}")
                condition = canonical(liberty.text(when)) if when is not None else None
                values = []
                for edge in ("rise", "fall"):
                    tables = timing.get_groups(f"cell_{edge}")
                    if not tables:
                        continue
                    if len(tables) > 1:
                        raise ModelError(f"{self.path}: cell {name}, arc {source}->{target} has two cell_{edge}")
                    where = f"{self.path}: cell {name}, arc {source}->{target} cell_{edge}"
                    table = self.table(tables[0], where)
                    row, column = nearest(table.slews, SLEW), nearest(table.loads, LOAD)
                    points.add((table.slews[row], table.loads[column]))
                    values.append(table.at(row, column))
                if not values:
                    raise ModelError(f"{self.path}: cell {name}, arc {source}->{target} has no cell_rise or cell_fall")
                edge = EDGE_TYPES.get(kind)
                if kind != "combinational" and edge is None:
                    raise ModelError(f"{self.path}: cell {name}, arc {source}->{target} has timing_type {kind}, "
                                     f"which has no specify path here")
                key = (condition, edge, source, target)
                if key in paths:
                    raise ModelError(f"{self.path}: cell {name}, arc {source}->{target} appears twice")
                paths[key] = values
        if len(points) > 1:
            raise ModelError(f"{self.path}: cell {name}: tables do not share the point nearest "
                             f"{SLEW} ns and {LOAD} pF: {sorted(points)}")
        if not paths:
            raise ModelError(f"{self.path}: cell {name} has no timing arcs")
        return paths, points.pop()

    def data_source(self, name):
        """The next_state of the cell's ff group, in Verilog, for its edge-sensitive paths."""
        groups = self.cells[name].get_groups("ff")
        if len(groups) != 1:
            raise ModelError(f"{self.path}: cell {name} has an edge-sensitive arc but {len(groups)} ff groups")
        node = [liberty.text(argument) for argument in groups[0].args]
        next_state = liberty.attribute(groups[0], "next_state", f"{self.path}: cell {name}, ff")
        if next_state is None:
            raise ModelError(f"{self.path}: cell {name}: the ff group has no next_state")
        try:
            expression = Expression(liberty.text(next_state))
        except ExpressionError as error:
            raise ModelError(f"{self.path}: cell {name}: ff next_state: {error}") from None
        if expression.names() & set(node):
            raise ModelError(f"{self.path}: cell {name}: ff next_state names the stored node")
        return expression.verilog()

    def checks(self, name):
        """Timing checks of a cell from its constraint groups, {(kind, first event, second event): values}."""
        if name not in self.cells:
            raise ModelError(f"{self.path}: no cell {name}")
        found = {}  # (pair, pin edge, pin, related edge, related): {type: value}
        for pin in self.cells[name].get_groups("pin"):
            target = liberty.text(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = liberty.attribute(timing, "related_pin", f"{self.path}: cell {name}, pin {target}")
                if related is None:
                    continue
                source = liberty.text(related)
                where = f"{self.path}: cell {name}, {target} against {source}"
                kind = timing_type(timing, where)
                if kind not in PAIRS and kind != PULSE:
                    continue
                if kind == PULSE and source != target:
                    raise ModelError(f"{where}: min_pulse_width needs the pin itself as related_pin")
                clock = "posedge" if kind.endswith("_rising") else "negedge"
                given = 0
                for edge, event in (("rise", "posedge"), ("fall", "negedge")):
                    tables = timing.get_groups(f"{edge}_constraint")
                    if not tables:
                        continue
                    if len(tables) > 1:
                        raise ModelError(f"{where}: {kind} has two {edge}_constraint groups")
                    given += 1
                    value = scalar(tables[0], f"{where}: {kind} {edge}_constraint")
                    if kind == PULSE:
                        if value <= 0:
                            raise ModelError(f"{where}: min_pulse_width {edge}_constraint is {value:g}, not positive")
                        found.setdefault(("width", event, target, None, None), {})[kind] = value
                        continue
                    pair = PAIRS[kind][1]
                    values = found.setdefault((pair, event, target, clock, source), {})
                    if kind in values:
                        raise ModelError(f"{where}: {kind} {edge}_constraint is given twice")
                    values[kind] = value
                if not given:
                    raise ModelError(f"{where}: {kind} has no rise_constraint or fall_constraint")

        checks = {}
        for (pair, event, pin, clock, source), values in found.items():
            data = f"{event} {pin}"
            if pair == "width":
                checks[("width", data, None)] = [values[PULSE]]
                continue
            reference = f"{clock} {source}"
            ordered = sorted(values, key=lambda kind: PAIRS[kind][2])
            if any(value < 0 for value in values.values()):
                if len(ordered) != 2:
                    raise ModelError(f"{self.path}: cell {name}: {ordered[0]} of {data} against {reference} is "
                                     f"negative, which needs the other check of its pair to be written")
                if pair == "setuphold":
                    checks[(pair, reference, data)] = [values[kind] for kind in ordered]
                else:
                    checks[(pair, data, reference)] = [values[kind] for kind in ordered]
                continue
            for kind in ordered:
                check = PAIRS[kind][0]
                if check == "hold":
                    checks[(check, reference, data)] = [values[kind]]
                else:
                    checks[(check, data, reference)] = [values[kind]]
        return checks


def timing_type(timing, where):
    kind = liberty.attribute(timing, "timing_type", where)
    return "combinational" if kind is None else liberty.text(kind)


def scalar(group, where):
    """The one value of a scalar constraint table."""
    if group.args and liberty.text(group.args[0]) != "scalar":
        raise ModelError(f"{where}: only scalar constraints are written, not {liberty.text(group.args[0])}")
    values = liberty.attribute(group, "values", where)
    if not isinstance(values, list) or len(values) != 1:
        raise ModelError(f"{where}: values are missing or not one number")
    found = liberty.numbers(values[0], f"{where}: values")
    if len(found) != 1:
        raise ModelError(f"{where}: values are {len(found)} numbers, not one")
    return found[0]


def path_name(key, data=None):
    condition, edge, source, target = key
    prefix = f"if ({condition}) " if condition else ""
    if edge:
        return f"{prefix}({edge} {source} => ({target} : {data or '...'}))"
    return f"{prefix}({source} => {target})"


def path_line(key, values, data=None):
    delays = ", ".join(format(value, ".3f") for value in values)
    delays = f"({delays})" if len(values) > 1 else delays
    return f"{path_name(key, data)} = {delays};"


def check_name(key):
    kind, first, second = key
    return f"${kind}({', '.join(event for event in (first, second) if event)})"


def check_line(key, values):
    kind, first, second = key
    arguments = [event for event in (first, second) if event] + [format(value, ".6g") for value in values]
    return f"${kind}({', '.join(arguments)});"


def parse_check(model, line):
    """The key of one timing check line: its kind and its events, without the limits."""
    match = CHECK.match(line)
    arguments = [argument.strip() for argument in match.group("arguments").split(",")]
    kind = match.group("kind")
    count = 1 if kind == "width" else 2
    events = arguments[:count]
    if len(arguments) < count + 1 or not all(EVENT.match(event) for event in events):
        raise ModelError(f"{model}: timing check '{line.strip()}' needs {count} edge events and its limits")
    events = [" ".join(EVENT.match(event).groups()) for event in events]
    return (kind, events[0], events[1] if count == 2 else None)


def markers(model, lines):
    begins = [index for index, line in enumerate(lines) if BEGIN.match(line)]
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ModelError(f"{model}: needs one '// LIBERTY DELAYS' line and one '// END OF LIBERTY DELAYS' "
                         f"line after it, has {len(begins)} and {len(ends)}")
    return begins[0], ends[0]


def rewrite(model, library, cell):
    """The model's text with the lines between its markers made from the Liberty delays and constraints."""
    lines = Path(model).read_text().splitlines()
    begin, end = markers(model, lines)
    indent = BEGIN.match(lines[begin]).group(1)

    committed = set()
    committed_checks = set()
    for line in lines[begin + 1:end]:
        if not line.strip():
            continue
        match = PATH.match(line)
        if match:
            target = match.group("target") or match.group("edge_target")
            committed.add((canonical(match.group("condition")), match.group("edge"), match.group("source"), target))
            continue
        if CHECK.match(line):
            committed_checks.add(parse_check(model, line))
            continue
        raise ModelError(f"{model}: not a specify path or timing check between the markers: '{line.strip()}'")

    paths, (slew, load) = library.delays(cell)
    checks = library.checks(cell)
    data = library.data_source(cell) if any(key[1] for key in paths) else None
    missing = committed - set(paths)
    if missing:
        shown = ", ".join(path_name(key) for key in sorted(missing, key=str))
        raise ModelError(f"{library.path}: cell {cell} has no arc for {shown}")
    extra = set(paths) - committed
    if extra:
        shown = ", ".join(path_name(key, data) for key in sorted(extra, key=str))
        raise ModelError(f"{model}: no specify path for the Liberty arc {shown}")
    missing = committed_checks - set(checks)
    if missing:
        shown = ", ".join(check_name(key) for key in sorted(missing, key=str))
        raise ModelError(f"{library.path}: cell {cell} has no constraint for {shown}")
    extra = set(checks) - committed_checks
    if extra:
        shown = ", ".join(check_name(key) for key in sorted(extra, key=str))
        raise ModelError(f"{model}: no timing check for the Liberty constraint {shown}")

    header = (f"{indent}// LIBERTY DELAYS {library.condition}, SLEW {format(slew, 'g')} NS, "
              f"LOAD {format(load, 'g')} PF")
    body = [indent + path_line(key, paths[key], data) for key in paths]
    body += [indent + check_line(key, checks[key]) for key in checks]
    return "\n".join(lines[:begin] + [header] + body + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sbd.verilog",
                                     description="Write the specify delays of the Verilog models from Liberty.")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True, help="folder for the models")
    parser.add_argument("--cells", default="cells", help="folder with cells/<cell>/<cell>.v")
    parser.add_argument("cell", nargs="*", help="cells to write (default: every cell of the Liberty)")
    arguments = parser.parse_args(argv)

    try:
        library = Library(arguments.lib)
        names = arguments.cell or list(library.cells)
        out = Path(arguments.out)
        written = []
        for name in names:
            model = Path(arguments.cells) / name / f"{name}.v"
            if not model.is_file():
                raise ModelError(f"{model}: model not found")
            written.append((out / f"{name}.v", rewrite(model, library, name)))
    except liberty.LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for path, content in written:
        path.write_text(content)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
