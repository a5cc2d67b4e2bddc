import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

TEMPLATES = ("lu_table_template", "power_lut_template")
DIRECTIONS = ("input", "output", "inout", "internal")
DEFAULT_LIMITS = {"max_transition": ("input", "output", "inout"), "max_capacitance": ("output", "inout")}


class LibertyError(ValueError):
    pass


def text(value):
    """A name or a string attribute without its quotes."""
    return value.value if isinstance(value, EscapedString) else str(value)


def attribute(group, key, where):
    """The value of an attribute given at most once, None where it is not given."""
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times")
    return values[0] if values else None


def number(value, where):
    """A plain finite number. A string, a value with a unit or an expression is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is {value}, not a number")
    return float(value)


def numbers(value, where):
    """The numbers of one quoted list, separated by commas."""
    items = text(value).replace("\\\n", "").split(",")
    try:
        found = [float(item) for item in items]
    except ValueError:
        raise LibertyError(f"{where} is not a list of numbers") from None
    if not all(math.isfinite(item) for item in found):
        raise LibertyError(f"{where} is not a list of numbers")
    return found


@dataclass
class Table:
    """One table group with the indices it takes from its template where it gives none."""

    template: str
    variables: list  # variable_1 and, in two dimensions, variable_2
    indices: list  # index_1 and, in two dimensions, index_2
    rows: list  # one row per index_1 value, a single row in one dimension
    where: str

    def position(self, word):
        found = [place for place, variable in enumerate(self.variables) if word in variable]
        if len(found) != 1:
            raise LibertyError(f"{self.where}: template {self.template} has no single {word} variable "
                               f"among {self.variables}")
        return found[0]

    @property
    def slews(self):
        return self.indices[self.position("transition")]

    @property
    def loads(self):
        return self.indices[self.position("capacitance")]

    def at(self, slew, load):
        """Value at a position in the slew index and one in the load index."""
        if self.position("transition") == 0:
            return self.rows[slew][load]
        return self.rows[load][slew]


class Library:
    """A Liberty file as read by liberty-parser, with its cells and table templates by name."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.group = parse_liberty(self.path.read_text())
        except FileNotFoundError:
            raise LibertyError(f"{path}: Liberty file not found") from None
        except Exception as error:
            raise LibertyError(f"{path}: not readable as Liberty: {error}") from None
        self.cells = {text(cell.args[0]): cell for cell in self.group.get_groups("cell")}
        self.templates = {text(template.args[0]): template
                          for kind in TEMPLATES for template in self.group.get_groups(kind)}

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def index(self, table, key, where):
        """The table's own index, or its template's where the table gives none."""
        name = text(table.args[0]) if table.args else None
        for group in (table, self.templates.get(name)):
            value = None if group is None else attribute(group, key, where)
            if value is None:
                continue
            if not isinstance(value, list) or len(value) != 1:
                raise LibertyError(f"{where}: {key} is not a list of numbers")
            index = numbers(value[0], f"{where}: {key}")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"{where}: {key} {index} does not increase")
            return index
        raise LibertyError(f"{where}: no {key} in the table or in its template {name}")

    def table(self, group, where):
        """Indices and values of a table group such as cell_rise or fall_power."""
        name = text(group.args[0]) if group.args else None
        template = self.templates.get(name)
        if template is None:
            raise LibertyError(f"{where}: template {name} is not in the library")
        variables = [text(value) for value in (attribute(template, key, f"{where}: template {name}")
                                               for key in ("variable_1", "variable_2")) if value is not None]
        if not variables:
            raise LibertyError(f"{where}: template {name} has no variable_1")
        indices = [self.index(group, f"index_{count}", where) for count in range(1, len(variables) + 1)]

        values = attribute(group, "values", where)
        if not isinstance(values, list) or not values:
            raise LibertyError(f"{where}: values are missing or not numbers")
        try:
            rows = [numbers(row, f"{where}: values") for row in values]
        except LibertyError:
            raise LibertyError(f"{where}: values are missing or not numbers") from None
        if len(indices) == 1:
            fits = len(rows) == 1 and len(rows[0]) == len(indices[0])
            wanted = f"the index {len(indices[0])}"
        else:
            fits = len(rows) == len(indices[0]) and all(len(row) == len(indices[1]) for row in rows)
            wanted = f"the indices {len(indices[0])} by {len(indices[1])}"
        if not fits:
            widths = {len(row) for row in rows}
            shape = f"{len(rows)} by {widths.pop()}" if len(widths) == 1 else f"{len(rows)} rows of unequal length"
            raise LibertyError(f"{where}: values are {shape}, {wanted}")
        return Table(name, variables, indices, rows, where)

    def limit(self, pin, key, where):
        """A positive limit of a pin, or the library's default where the pin gives none; None if neither does."""
        value, source = attribute(pin, key, where), f"{where}: {key}"
        if value is None and direction(pin, where) in DEFAULT_LIMITS[key]:
            value, source = attribute(self.group, f"default_{key}", self.path), f"{self.path}: default_{key}"
        if value is None:
            return None
        value = number(value, source)
        if value <= 0:
            raise LibertyError(f"{source} is {value:g}, not positive")
        return value

    def conditions(self):
        """Process, voltage and temperature from the nom_ attributes and the operating conditions."""
        groups = {text(group.args[0]): group for group in self.group.get_groups("operating_conditions")}
        default = attribute(self.group, "default_operating_conditions", self.path)
        if default is not None:
            name = text(default)
            if name not in groups:
                raise LibertyError(f"{self.path}: default_operating_conditions {name} is not a group of the file")
        elif len(groups) == 1:
            name = next(iter(groups))
        else:
            name = None
        found = {"name": name}
        for key in ("process", "voltage", "temperature"):
            given = [(attribute(self.group, f"nom_{key}", self.path), f"{self.path}: nom_{key}")]
            if name is not None:
                where = f"{self.path}: operating_conditions ({name})"
                given.append((attribute(groups[name], key, where), f"{where} {key}"))
            values = [number(value, source) for value, source in given if value is not None]
            if not values:
                raise LibertyError(f"{self.path}: no nom_{key} and no {key} in operating conditions")
            if max(values) - min(values) > 1e-9 * max(1.0, abs(values[0])):
                raise LibertyError(f"{self.path}: nom_{key} is {values[0]:g} but operating conditions {name} "
                                   f"give {key} {values[1]:g}")
            found[key] = values[0]
        return found


def direction(pin, where):
    value = attribute(pin, "direction", where)
    if value is None or text(value) not in DIRECTIONS:
        raise LibertyError(f"{where}: direction is {value}, not one of {', '.join(DIRECTIONS)}")
    return text(value)
