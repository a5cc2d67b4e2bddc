from dataclasses import dataclass, field
from pathlib import Path

from .deck import LOADS, SLEWS, SLEW_HIGH, SLEW_LOW, DELAY_THRESHOLD

LIBRARY = "sg13g2_sbd"
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
PASSIVE_TEMPLATE = "passive_energy_5"


@dataclass
class CellTables:
    """Everything measured for one cell at one corner."""

    cell: object
    area: float
    leakage: list = field(default_factory=list)  # (when, pW)
    capacitance: dict = field(default_factory=dict)  # pin: {"rise": pF, "fall": pF}
    passive: dict = field(default_factory=dict)  # pin: {edge: [pJ per slew]}
    arcs: list = field(default_factory=list)  # (arc, {edge: {"delay", "transition", "energy": 5 x 5}})
    constraints: list = field(default_factory=list)  # (constraint, {edge: ns})


def number(value):
    text = format(value, ".6g")
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


def condition_name(corner):
    voltage = format(corner.vdd, ".2f").replace(".", "p")
    temperature = format(corner.temp, "g").replace("-", "m").replace(".", "p")
    return f"{corner.name}_{voltage}V_{temperature}C"


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def open(self, head):
        self.line(f"{head} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def table(self, kind, template, rows, index_1, index_2=None):
        count, width = (len(index_1), len(index_2)) if index_2 is not None else (1, len(index_1))
        if [len(values) for values in rows] != [width] * count:
            raise ValueError(f"{kind} table of {[len(values) for values in rows]} values per row does not fit "
                             f"{count} rows of {width}")

        # Every table carries its own indices, so a cell's own slew index overrides the template's.
        self.open(f"{kind} ({template})")
        self.line(f'index_1 ("{row(index_1)}");')
        if index_2 is not None:
            self.line(f'index_2 ("{row(index_2)}");')
        self.line("values ( \\")
        for position, values in enumerate(rows):
            self.line(f'  "{row(values)}"' + (", \\" if position < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()

    def scalar(self, kind, value):
        self.open(f"{kind} (scalar)")
        self.line(f'values ("{number(value)}");')
        self.close()


def header(writer, corner):
    name = condition_name(corner)
    writer.open(f"library ({LIBRARY}_{name})")
    writer.attribute("delay_model", "table_lookup")
    writer.line("capacitive_load_unit (1,pf);")
    writer.attribute("current_unit", '"1uA"')
    writer.attribute("leakage_power_unit", '"1pW"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    for edge in ("fall", "rise"):
        writer.attribute(f"input_threshold_pct_{edge}", number(DELAY_THRESHOLD * 100))
    for edge in ("fall", "rise"):
        writer.attribute(f"output_threshold_pct_{edge}", number(DELAY_THRESHOLD * 100))
    writer.attribute("slew_derate_from_library", 1)
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_lower_threshold_pct_{edge}", number(SLEW_LOW * 100))
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_upper_threshold_pct_{edge}", number(SLEW_HIGH * 100))
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", number(corner.temp))
    writer.attribute("nom_voltage", number(corner.vdd))
    writer.open(f"operating_conditions ({name})")
    writer.attribute("process", 1)
    writer.attribute("temperature", number(corner.temp))
    writer.attribute("voltage", number(corner.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", name)

    writer.open(f"lu_table_template ({DELAY_TEMPLATE})")
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.line(f'index_1 ("{row(SLEWS)}");')
    writer.line(f'index_2 ("{row(LOADS)}");')
    writer.close()
    writer.open(f"power_lut_template ({ENERGY_TEMPLATE})")
    writer.attribute("variable_1", "input_transition_time")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.line(f'index_1 ("{row(SLEWS)}");')
    writer.line(f'index_2 ("{row(LOADS)}");')
    writer.close()
    writer.open(f"power_lut_template ({PASSIVE_TEMPLATE})")
    writer.attribute("variable_1", "input_transition_time")
    writer.line(f'index_1 ("{row(SLEWS)}");')
    writer.close()


def when_text(arc):
    return arc.when.text.replace(" ", "") if arc.when is not None else None


def write_cell(writer, tables):
    cell = tables.cell
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", number(tables.area))
    if cell.dont_use:
        writer.attribute("dont_use", "true")
    values = [value for _, value in tables.leakage]
    writer.attribute("cell_leakage_power", number(sum(values) / len(values)))
    for when, value in tables.leakage:
        writer.open("leakage_power ()")
        writer.attribute("value", number(value))
        writer.attribute("when", f'"{when}"')
        writer.close()

    if cell.ff is not None:
        writer.open(f"ff ({','.join(cell.ff.names)})")
        writer.attribute("clocked_on", f'"{cell.ff.clocked_on}"')
        writer.attribute("next_state", f'"{cell.ff.next_state.text}"')
        writer.close()

    if cell.statetable is not None:
        table = cell.statetable
        writer.open(f'statetable ("{" ".join(table.inputs)}", "{" ".join(table.nodes)}")')
        symbols = {0: "L", 1: "H", None: "-", "keep": "N"}
        rows = [" ".join(symbols[value] for value in given) + " : " +
                " ".join(symbols[value] for value in current) + " : " +
                " ".join(symbols[value] for value in following)
                for given, current, following in table.rows]
        for position, text in enumerate(rows):
            start = 'table : "' if position == 0 else " " * len('table : "')
            writer.line(start + text + (", \\" if position < len(rows) - 1 else '";'))
        writer.close()

    for pin in cell.inputs:
        writer.open(f"pin ({pin})")
        if cell.pins[pin].get("clock"):
            writer.attribute("clock", "true")
        writer.attribute("direction", '"input"')
        writer.attribute("max_transition", number(cell.max_transition))
        rise = tables.capacitance[pin]["rise"]
        fall = tables.capacitance[pin]["fall"]
        writer.attribute("capacitance", number((rise + fall) / 2))
        writer.attribute("rise_capacitance", number(rise))
        writer.attribute("fall_capacitance", number(fall))
        checks = {}
        for constraint, values in tables.constraints:
            if constraint.pin == pin:
                checks.setdefault((constraint.related, constraint.type), {}).update(values)
        for (related, kind), values in checks.items():
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{related}"')
            writer.attribute("timing_type", kind)
            for edge in ("rise", "fall"):
                if edge in values:
                    writer.scalar(f"{edge}_constraint", values[edge])
            writer.close()
        if tables.passive.get(pin):
            writer.open("internal_power ()")
            for edge, energy in tables.passive[pin].items():
                writer.table(f"{edge}_power", PASSIVE_TEMPLATE, [energy], cell.slews)
            writer.close()
        writer.close()

    for pin in cell.outputs:
        writer.open(f"pin ({pin})")
        writer.attribute("direction", '"output"')
        if "function" in cell.pins[pin]:
            writer.attribute("function", f'"{cell.pins[pin]["function"]}"')
        else:
            writer.attribute("state_function", f'"{cell.pins[pin]["state_function"]}"')
        writer.attribute("max_capacitance", number(cell.max_capacitance))
        arcs = [(arc, edges) for arc, edges in tables.arcs if arc.target == pin]
        for arc, edges in arcs:
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{arc.source}"')
            writer.attribute("timing_sense", arc.sense)
            writer.attribute("timing_type", arc.type)
            if arc.when is not None:
                writer.attribute("when", f'"{when_text(arc)}"')
            for edge in ("rise", "fall"):
                if edge in edges:
                    writer.table(f"cell_{edge}", DELAY_TEMPLATE, edges[edge]["delay"], cell.slews, cell.loads)
                    writer.table(f"{edge}_transition", DELAY_TEMPLATE, edges[edge]["transition"], cell.slews,
                                 cell.loads)
            writer.close()
        for arc, edges in arcs:
            writer.open("internal_power ()")
            writer.attribute("related_pin", f'"{arc.source}"')
            if arc.when is not None:
                writer.attribute("when", f'"{when_text(arc)}"')
            for edge in ("rise", "fall"):
                if edge in edges:
                    writer.table(f"{edge}_power", ENERGY_TEMPLATE, edges[edge]["energy"], cell.slews,
                                 cell.loads)
            writer.close()
        writer.close()
    writer.close()


def write(path, corner, cells):
    writer = Writer()
    header(writer, corner)
    for tables in cells:
        write_cell(writer, tables)
    writer.close()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(writer.lines) + "\n")
    return path
