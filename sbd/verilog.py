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
PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>.*)\)\s*)?\(\s*(?P<source>\w+)\s*[+-]?=>\s*(?P<target>\w+)\s*\)"
                  r"\s*=\s*(?P<delays>[^;]*);\s*$")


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
        """Specify paths of a cell, {(condition, source, target): (values, text)}, and the table point."""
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
                key = (condition, source, target)
                if key in paths:
                    raise ModelError(f"{self.path}: cell {name}, arc {source}->{target} appears twice")
                paths[key] = values
        if len(points) > 1:
            raise ModelError(f"{self.path}: cell {name}: tables do not share the point nearest "
                             f"{SLEW} ns and {LOAD} pF: {sorted(points)}")
        if not paths:
            raise ModelError(f"{self.path}: cell {name} has no timing arcs")
        return paths, points.pop()


def path_name(key):
    condition, source, target = key
    prefix = f"if ({condition}) " if condition else ""
    return f"{prefix}({source} => {target})"


def path_line(key, values):
    delays = ", ".join(format(value, ".3f") for value in values)
    delays = f"({delays})" if len(values) > 1 else delays
    return f"{path_name(key)} = {delays};"


def markers(model, lines):
    begins = [index for index, line in enumerate(lines) if BEGIN.match(line)]
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ModelError(f"{model}: needs one '// LIBERTY DELAYS' line and one '// END OF LIBERTY DELAYS' "
                         f"line after it, has {len(begins)} and {len(ends)}")
    return begins[0], ends[0]


def rewrite(model, library, cell):
    """The model's text with the lines between its markers made from the Liberty delays."""
    lines = Path(model).read_text().splitlines()
    begin, end = markers(model, lines)
    indent = BEGIN.match(lines[begin]).group(1)

    committed = set()
    for line in lines[begin + 1:end]:
        if not line.strip():
            continue
        match = PATH.match(line)
        if not match:
            raise ModelError(f"{model}: not a specify path between the markers: '{line.strip()}'")
        committed.add((canonical(match.group("condition")), match.group("source"), match.group("target")))

    paths, (slew, load) = library.delays(cell)
    missing = committed - set(paths)
    if missing:
        shown = ", ".join(path_name(key) for key in sorted(missing, key=str))
        raise ModelError(f"{library.path}: cell {cell} has no arc for {shown}")
    extra = set(paths) - committed
    if extra:
        shown = ", ".join(path_name(key) for key in sorted(extra, key=str))
        raise ModelError(f"{model}: no specify path for the Liberty arc {shown}")

    header = (f"{indent}// LIBERTY DELAYS {library.condition}, SLEW {format(slew, 'g')} NS, "
              f"LOAD {format(load, 'g')} PF")
    body = [indent + path_line(key, paths[key]) for key in paths]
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
