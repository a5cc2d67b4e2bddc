import argparse
import re
import sys
from bisect import bisect_right
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
START = ".. datasheet tables start"
END = ".. datasheet tables end"
KIT = re.compile(r"^\.\. compare with: (.+)$", re.M)
KIT_LIBS = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
SLEW_NS = 0.0966  # ns, the second value of the kit's slew index, and the top of the MDelay's own index
LOAD_PF = 0.01


class DatasheetError(ValueError):
    pass


UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW"}


def read_library(path):
    try:
        library = parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: Liberty file not found") from None
    for key, expected in UNITS.items():
        if str(library[key]).strip('"') != expected:
            raise DatasheetError(f"{path}: {key} is {library[key]}, the tables assume {expected}")
    load = library.get_attributes("capacitive_load_unit")
    if not load or numbers(load[0]) != [1.0] or "pf" not in str(load[0]).lower():
        raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf)")
    return library


def find_cell(library, name):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise DatasheetError(f"no cell {name} in the Liberty file")


def numbers(attribute):
    text = " ".join(str(item) for item in (attribute if isinstance(attribute, list) else [attribute]))
    return [float(value) for value in re.findall(r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?", text)]


def table_values(table, template):
    """Index lists and rows of a Liberty table group, with the template's indices where it has none."""
    def index(key):
        value = table[key] if table[key] is not None else template.get(key)
        return numbers(value) if value is not None else None

    first, second = index("index_1"), index("index_2")
    if first is None:
        raise DatasheetError("a table with no index_1")
    flat = numbers(table["values"])
    if second is None:
        if len(flat) != len(first):
            raise DatasheetError("table size does not match its index")
        return first, None, [flat]
    if len(flat) != len(first) * len(second):
        raise DatasheetError("table size does not match its indices")
    rows = [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))]
    return first, second, rows


def interpolate(index, value):
    """Segment of index holding value and the weight of its upper end; outside the index is an error."""
    if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
        raise DatasheetError(f"{value} is outside the table index {index[0]} to {index[-1]}")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def lookup(table, slew, load, template):
    """Table value at an input slew and output load, by bilinear interpolation."""
    first, second, rows = table_values(table, template)
    if second is None:
        raise DatasheetError("a one-dimensional delay table")
    x, y = (slew, load) if template["order"] == "slew_first" else (load, slew)
    i0, i1, u = interpolate(first, x)
    j0, j1, v = interpolate(second, y)
    low = rows[i0][j0] * (1 - v) + rows[i0][j1] * v
    high = rows[i1][j0] * (1 - v) + rows[i1][j1] * v
    return low * (1 - u) + high * u


def templates(library):
    found = {}
    for group in library.get_groups("lu_table_template"):
        found[str(group.args[0]).strip('"')] = {
            "order": "slew_first" if "transition" in str(group["variable_1"]) else "load_first",
            "index_1": group["index_1"],
            "index_2": group["index_2"],
        }
    return found


def arcs(library, cell):
    known = templates(library)
    result = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            when = timing["when"]
            for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                tables = timing.get_groups(kind)
                if not tables:
                    continue
                slew = timing.get_groups("rise_transition" if edge == "rise" else "fall_transition")
                name = str(tables[0].args[0]).strip('"')
                if name not in known:
                    raise DatasheetError(f"table template {name} is not in the library")
                template = known[name]
                result.append({
                    "from": related,
                    "to": str(pin.args[0]).strip('"'),
                    "edge": edge,
                    "when": str(when).strip('"') if when is not None else "",
                    "delay": lookup(tables[0], SLEW_NS, LOAD_PF, template),
                    "slew": lookup(slew[0], SLEW_NS, LOAD_PF, template) if slew else None,
                })
    return result


def pin_caps(cell):
    return {str(pin.args[0]).strip('"'): float(pin["capacitance"])
            for pin in cell.get_groups("pin") if pin["capacitance"] is not None}


def worst_leakage(cell):
    values = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    if cell["cell_leakage_power"] is not None:
        values.append(float(cell["cell_leakage_power"]))
    if not values:
        raise DatasheetError("no leakage in the cell")
    return max(values)


def worst_arcs(library, cell):
    """Slowest delay of each from, to and edge over its side states."""
    worst = {}
    for arc in arcs(library, cell):
        key = (arc["from"], arc["to"], arc["edge"])
        if key not in worst or arc["delay"] > worst[key]["delay"]:
            worst[key] = arc
    return worst


def tables(cell_name, libraries, kit_names, kit_libraries):
    corners = list(libraries)
    lines = []

    # PINS
    cells = {corner: find_cell(libraries[corner], cell_name) for corner in corners}
    caps = {corner: pin_caps(cells[corner]) for corner in corners}
    lines += ["Pins", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Pin", *[f"     - Capacitance {c} (fF)" for c in corners]]
    for pin in caps[corners[0]]:
        lines.append(f"   * - {pin}")
        lines += [f"     - {caps[c][pin] * 1000:.2f}" for c in corners]
    lines.append("")

    # TIMING
    worst = {corner: worst_arcs(libraries[corner], cells[corner]) for corner in corners}
    lines += [f"Timing at {SLEW_NS * 1000:.1f} ps input transition (the second value of the kit's slew index) "
              f"and {LOAD_PF * 1000:.0f} fF load, the slowest side state of each arc", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Arc", *[f"     - Delay {c} (ps)" for c in corners],
              *[f"     - Transition {c} (ps)" for c in corners]]
    for key in worst[corners[0]]:
        source, target, edge = key
        lines.append(f"   * - {source} to {target} {edge}")
        lines += [f"     - {worst[c][key]['delay'] * 1000:.1f}" for c in corners]
        lines += [f"     - {worst[c][key]['slew'] * 1000:.1f}" for c in corners]
    lines.append("")

    # AREA AND LEAKAGE
    lines += ["Area and leakage", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Cell", "     - Area (um2)", *[f"     - Worst leakage {c} (pW)" for c in corners]]
    rows = [(cell_name, cells)]
    for name in kit_names:
        rows.append((name, {c: find_cell(kit_libraries[c], name) for c in corners}))
    for name, group in rows:
        lines.append(f"   * - {name}")
        lines.append(f"     - {float(group[corners[0]]['area']):.2f}")
        lines += [f"     - {worst_leakage(group[c]):.3g}" for c in corners]
    lines.append("")

    # KIT CELLS
    if kit_names:
        lines += [f"Kit cells at the same point (their own Liberty), slowest arc of each edge", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Cell", "     - Edge", *[f"     - Delay {c} (ps)" for c in corners]]
        for name in kit_names:
            kit_worst = {c: worst_arcs(kit_libraries[c], find_cell(kit_libraries[c], name)) for c in corners}
            for edge in ("rise", "fall"):
                delays = {c: max((a["delay"] for k, a in kit_worst[c].items() if k[2] == edge), default=None)
                          for c in corners}
                if any(value is None for value in delays.values()):
                    continue
                lines.append(f"   * - {name}")
                lines.append(f"     - {edge}")
                lines += [f"     - {delays[c] * 1000:.1f}" for c in corners]
        lines.append("")
    return lines


def fill(sheet_path, libraries, kit_libraries, out_path):
    text = Path(sheet_path).read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise DatasheetError(f"{sheet_path}: needs one '{START}' line before one '{END}' line")
    cell_name = Path(sheet_path).parent.name
    match = KIT.search(text)
    kit_names = match.group(1).split() if match else []
    body = tables(cell_name, libraries, kit_names, kit_libraries)
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    marker = f"{START} (written by sbd/datasheet.py from the Liberty files; do not edit below)"
    new = head + marker + "\n\n" + "\n".join(body) + "\n" + END + tail
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(new)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the tables of each datasheet from the Liberty files.")
    parser.add_argument("--lib", action="append", required=True, metavar="CORNER=PATH")
    parser.add_argument("--kit-root", required=True, help="PDK_ROOT")
    parser.add_argument("--out", default="build/datasheets")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    libraries, kit_libraries = {}, {}
    for item in args.lib:
        corner, _, path = item.partition("=")
        if corner not in KIT_LIBS or not path:
            raise SystemExit(f"--lib {item}: expected tt=PATH or ss=PATH")
        libraries[corner] = read_library(path)
        kit_libraries[corner] = read_library(Path(args.kit_root) / KIT_LIBS[corner])
    for cell in args.cells:
        sheet = ROOT / "cells" / cell / "datasheet.rst"
        out = Path(args.out) / f"{cell}.rst"
        fill(sheet, libraries, kit_libraries, out)
        print(f"{cell}: {out}")


if __name__ == "__main__":
    sys.exit(main())
