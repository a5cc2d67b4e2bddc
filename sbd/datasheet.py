import argparse
import re
import sys
from bisect import bisect_right
from pathlib import Path

from sbd.characterise.constraint import CONSTRAINT_LOAD, CONSTRAINT_SLEW
from sbd.liberty import Library, LibertyError, attribute, direction, number, text
from sbd.liberty import numbers as liberty_numbers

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


class DatasheetError(LibertyError):
    pass


UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW"}


def read_library(path):
    library = Library(path)
    for key, expected in UNITS.items():
        value = attribute(library.group, key, path)
        if value is None or text(value) != expected:
            raise DatasheetError(f"{path}: {key} is {value}, the tables assume {expected}")
    load = attribute(library.group, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2 or load[0] != 1 or text(load[1]).lower() != "pf":
        raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf)")
    return library


def interpolate(index, value):
    """Segment of index holding value and the weight of its upper end; outside the index is an error."""
    if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
        raise DatasheetError(f"{value} is outside the table index {index[0]} to {index[-1]}")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def lookup(table, slew, load):
    """Table value at an input slew and output load, by bilinear interpolation."""
    if len(table.indices) != 2:
        raise DatasheetError(f"{table.where}: a one-dimensional delay table")
    i0, i1, u = interpolate(table.slews, slew)
    j0, j1, v = interpolate(table.loads, load)
    low = table.at(i0, j0) * (1 - v) + table.at(i0, j1) * v
    high = table.at(i1, j0) * (1 - v) + table.at(i1, j1) * v
    return low * (1 - u) + high * u


def arcs(library, name):
    result = []
    for pin in library.cell(name).get_groups("pin"):
        target = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = attribute(timing, "related_pin", f"{library.path}: cell {name}, pin {target}")
            if related is None:
                raise DatasheetError(f"{library.path}: cell {name}, pin {target} has a timing group with no "
                                     f"related_pin")
            related = text(related)
            when = attribute(timing, "when", f"{library.path}: cell {name}, arc {related}->{target}")
            for edge in ("rise", "fall"):
                tables = timing.get_groups(f"cell_{edge}")
                if not tables:
                    continue
                slews = timing.get_groups(f"{edge}_transition")
                where = f"{library.path}: cell {name}, arc {related}->{target}"
                result.append({
                    "from": related,
                    "to": target,
                    "edge": edge,
                    "when": text(when) if when is not None else "",
                    "delay": lookup(library.table(tables[0], f"{where} cell_{edge}"), SLEW_NS, LOAD_PF),
                    "slew": lookup(library.table(slews[0], f"{where} {edge}_transition"), SLEW_NS, LOAD_PF)
                    if slews else None,
                })
    return result


CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
PULSE_LEVELS = {"rise": "high", "fall": "low"}


def constraints(library, name):
    """Scalar timing checks of a cell, {(pin, related pin, check, edge): ns}, in the Liberty's order."""
    found = {}
    for pin in library.cell(name).get_groups("pin"):
        target = text(pin.args[0])
        where = f"{library.path}: cell {name}, pin {target}"
        for timing in pin.get_groups("timing"):
            kind = attribute(timing, "timing_type", where)
            if kind is None or text(kind) not in CHECKS:
                continue
            related = attribute(timing, "related_pin", where)
            if related is None:
                raise DatasheetError(f"{where}: {text(kind)} has no related_pin")
            for edge in ("rise", "fall"):
                for group in timing.get_groups(f"{edge}_constraint"):
                    values = attribute(group, "values", where)
                    what = f"{where}: {text(kind)} {edge}_constraint"
                    numbers = liberty_numbers(values[0], what) if isinstance(values, list) and values else []
                    if len(values) != 1 or len(numbers) != 1:
                        raise DatasheetError(f"{what} is not one value")
                    found[(target, text(related), text(kind), edge)] = numbers[0]
    return found


def pin_caps(library, name):
    caps = {}
    for pin in library.cell(name).get_groups("pin"):
        where = f"{library.path}: cell {name}, pin {text(pin.args[0])}"
        value = attribute(pin, "capacitance", where)
        if value is not None:
            caps[text(pin.args[0])] = number(value, f"{where}: capacitance")
    return caps


def pin_limits(library, name):
    """Direction, max_transition and max_capacitance of each pin, None for a limit the Liberty does not give."""
    limits = {}
    for pin in library.cell(name).get_groups("pin"):
        where = f"{library.path}: cell {name}, pin {text(pin.args[0])}"
        limits[text(pin.args[0])] = {
            "direction": direction(pin, where),
            "max_transition": library.limit(pin, "max_transition", where),
            "max_capacitance": library.limit(pin, "max_capacitance", where),
        }
    return limits


def worst_leakage(library, name):
    cell = library.cell(name)
    where = f"{library.path}: cell {name}"
    values = [number(attribute(group, "value", where), f"{where}: leakage_power value")
              for group in cell.get_groups("leakage_power")]
    total = attribute(cell, "cell_leakage_power", where)
    if total is not None:
        values.append(number(total, f"{where}: cell_leakage_power"))
    if not values:
        raise DatasheetError(f"{where}: no leakage in the cell")
    return max(values)


def worst_arcs(library, name):
    """Slowest delay of each from, to and edge over its side states."""
    worst = {}
    for arc in arcs(library, name):
        key = (arc["from"], arc["to"], arc["edge"])
        if key not in worst or arc["delay"] > worst[key]["delay"]:
            worst[key] = arc
    return worst


def same_keys(found, what):
    """The keys of the first corner, which every other corner must share."""
    corners = list(found)
    for corner in corners[1:]:
        if list(found[corner]) != list(found[corners[0]]):
            raise DatasheetError(f"{what} differ between corners: {list(found[corners[0]])} at {corners[0]}, "
                                 f"{list(found[corner])} at {corner}")
    return list(found[corners[0]])


def table_head(title, columns):
    return [title, "", ".. list-table::", "   :header-rows: 1", "", f"   * - {columns[0]}",
            *[f"     - {column}" for column in columns[1:]]]


def scaled(value, factor, form):
    return "none" if value is None else format(value * factor, form)


def tables(cell_name, libraries, kit_names, kit_libraries):
    corners = list(libraries)
    lines = []

    # CORNERS
    conditions = {corner: libraries[corner].conditions() for corner in corners}
    lines += table_head("Corners, from the header of each Liberty file",
                        ["Corner", "Operating conditions", "Process factor", "Voltage (V)", "Temperature (C)"])
    for corner in corners:
        found = conditions[corner]
        lines += [f"   * - {corner}", f"     - {found['name'] or 'none'}", f"     - {found['process']:g}",
                  f"     - {found['voltage']:g}", f"     - {found['temperature']:g}"]
    lines.append("")

    # PINS
    caps = {corner: pin_caps(libraries[corner], cell_name) for corner in corners}
    lines += table_head("Pins", ["Pin", *[f"Capacitance {c} (fF)" for c in corners]])
    for pin in same_keys(caps, f"{cell_name}: pins with a capacitance"):
        lines.append(f"   * - {pin}")
        lines += [f"     - {caps[c][pin] * 1000:.2f}" for c in corners]
    lines.append("")

    # PIN LIMITS
    limits = {corner: pin_limits(libraries[corner], cell_name) for corner in corners}
    lines += table_head("Pin limits, none where the Liberty file gives none",
                        ["Pin", "Direction", *[f"Max transition {c} (ps)" for c in corners],
                         *[f"Max capacitance {c} (fF)" for c in corners]])
    for pin in same_keys(limits, f"{cell_name}: pins"):
        directions = {limits[c][pin]["direction"] for c in corners}
        if len(directions) != 1:
            raise DatasheetError(f"{cell_name}: pin {pin} has directions {sorted(directions)} at different corners")
        lines += [f"   * - {pin}", f"     - {directions.pop()}"]
        lines += [f"     - {scaled(limits[c][pin]['max_transition'], 1000, '.1f')}" for c in corners]
        lines += [f"     - {scaled(limits[c][pin]['max_capacitance'], 1000, '.1f')}" for c in corners]
    lines.append("")

    # TIMING
    worst = {corner: worst_arcs(libraries[corner], cell_name) for corner in corners}
    lines += table_head(f"Timing at {SLEW_NS * 1000:.1f} ps input transition (the second value of the kit's slew "
                        f"index) and {LOAD_PF * 1000:.0f} fF load, the slowest side state of each arc",
                        ["Arc", *[f"Delay {c} (ps)" for c in corners], *[f"Transition {c} (ps)" for c in corners]])
    for key in same_keys(worst, f"{cell_name}: arcs"):
        source, target, edge = key
        lines.append(f"   * - {source} to {target} {edge}")
        lines += [f"     - {worst[c][key]['delay'] * 1000:.1f}" for c in corners]
        lines += [f"     - {scaled(worst[c][key]['slew'], 1000, '.1f')}" for c in corners]
    lines.append("")

    # TIMING CHECKS
    checks = {corner: constraints(libraries[corner], cell_name) for corner in corners}
    keys = same_keys(checks, f"{cell_name}: timing checks")
    if keys:
        lines += table_head(f"Timing checks, scalar, with {CONSTRAINT_SLEW * 1000:g} ps edges on both pins and "
                            f"{CONSTRAINT_LOAD * 1000:g} fF on each output",
                            ["Check", *[f"{c} (ps)" for c in corners]])
        for pin, related, kind, edge in keys:
            if kind == "min_pulse_width":
                label = f"{pin} {PULSE_LEVELS[edge]} pulse width"
            else:
                label = f"{pin} {'rise' if edge == 'rise' else 'fall'} {kind.replace('_rising', '')} to {related} rise"
            lines.append(f"   * - {label}")
            lines += [f"     - {checks[c][(pin, related, kind, edge)] * 1000:.1f}" for c in corners]
        lines.append("")

    # AREA AND LEAKAGE
    lines += table_head("Area and leakage", ["Cell", "Area (um2)", *[f"Worst leakage {c} (pW)" for c in corners]])
    rows = [(cell_name, libraries)] + [(name, kit_libraries) for name in kit_names]
    for name, sources in rows:
        first = sources[corners[0]]
        area = number(attribute(first.cell(name), "area", f"{first.path}: cell {name}"),
                      f"{first.path}: cell {name}: area")
        lines += [f"   * - {name}", f"     - {area:.2f}"]
        lines += [f"     - {worst_leakage(sources[c], name):.3g}" for c in corners]
    lines.append("")

    # KIT CELLS
    if kit_names:
        lines += table_head("Kit cells at the same point (their own Liberty), slowest arc of each edge",
                            ["Cell", "Edge", *[f"Delay {c} (ps)" for c in corners]])
        for name in kit_names:
            kit_worst = {c: worst_arcs(kit_libraries[c], name) for c in corners}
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
    sheet = Path(sheet_path).read_text()
    if sheet.count(START) != 1 or sheet.count(END) != 1 or sheet.index(START) > sheet.index(END):
        raise DatasheetError(f"{sheet_path}: needs one '{START}' line before one '{END}' line")
    cell_name = Path(sheet_path).parent.name
    match = KIT.search(sheet)
    kit_names = match.group(1).split() if match else []
    body = tables(cell_name, libraries, kit_names, kit_libraries)
    head, rest = sheet.split(START, 1)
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
    try:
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
    except (LibertyError, FileNotFoundError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
