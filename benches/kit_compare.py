import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.mdelay_stages import CORNERS, KIT, ROOT, StageError, read_figures, run, simulation_form, subckt

KIT_CELLS = "libs.ref/sg13g2_stdcell"
KIT_SPICE = f"{KIT_CELLS}/spice/sg13g2_stdcell.spice"
KIT_LEF = f"{KIT_CELLS}/lef/sg13g2_stdcell.lef"
SITE = 0.48  # um, CoreSite
ROW = 3.78  # um
SLEW = 96.6e-12  # 20-80%
RAMP = SLEW / 0.6  # rail to rail
LOAD = 10e-15  # F, on every output
PRESET = 200e-12  # end of the preset levels
START = 1e-9  # the measured input edge leaves its rail
WINDOW = 2.5e-9  # energy integral, from START
SETTLED = 0.1  # of VDD, output level before and after the edge
JOBS = 4
START_MARK = ".. kit comparison start"
END_MARK = ".. kit comparison end"
MARK_NOTE = "(written by benches/kit_compare.py; do not edit below)"
COMPARE = re.compile(r"^\.\. compare with:(.*)$", re.M)
MEASURED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FIGURES = ("delay", "transition", "energy")
VERSIONS = ("ours", "kit")
SUPPLIES = ("VDD", "VSS")


class ComparisonError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    source: str  # input that carries the ramp
    output: str
    edge: str  # output edge, rise or fall
    levels: dict  # every input just before the edge, 0 or 1
    preset: dict = field(default_factory=dict)  # levels until PRESET, for a known start state

    @property
    def name(self):
        return f"{self.source} to {self.output} {self.edge}"


@dataclass(frozen=True)
class Study:
    cell: str
    outputs: tuple
    composite: tuple  # (kit cell, {kit port: net}), VDD and VSS implied
    arcs: tuple


# CELLS AND COMPOSITES

STUDIES = (
    Study(
        cell="sbd_pc_1",
        outputs=("PC",),
        composite=(
            ("sg13g2_inv_1", {"A": "ACK", "Y": "ACKN"}),
            ("sg13g2_and2_1", {"A": "ACKN", "B": "RN", "X": "EN"}),
            ("sg13g2_o21ai_1", {"A1": "REQ", "A2": "PC", "B1": "EN", "Y": "Y"}),
            ("sg13g2_inv_1", {"A": "Y", "Y": "PC"}),
        ),
        # RN low first clears PC in both versions, so the operating point is unique.
        arcs=(
            Arc("REQ", "PC", "rise", {"REQ": 0, "ACK": 0, "RN": 1}, {"RN": 0}),
            Arc("ACK", "PC", "fall", {"REQ": 1, "ACK": 0, "RN": 1}, {"RN": 0}),
            Arc("RN", "PC", "fall", {"REQ": 1, "ACK": 0, "RN": 1}, {"RN": 0}),
        ),
    ),
    Study(
        cell="sbd_mdelay4_1",
        outputs=("Z",),
        # The late input of each NAND goes to pin A, the one next to the output.
        composite=(
            ("sg13g2_nand2_1", {"A": "A", "B": "A", "Y": "N1B"}),
            ("sg13g2_inv_1", {"A": "N1B", "Y": "N1"}),
            ("sg13g2_nand2_1", {"A": "N1", "B": "A", "Y": "N2B"}),
            ("sg13g2_inv_1", {"A": "N2B", "Y": "N2"}),
            ("sg13g2_nand2_1", {"A": "N2", "B": "A", "Y": "N3B"}),
            ("sg13g2_inv_1", {"A": "N3B", "Y": "N3"}),
            ("sg13g2_nand2_1", {"A": "N3", "B": "A", "Y": "N4B"}),
            ("sg13g2_inv_1", {"A": "N4B", "Y": "Z"}),
        ),
        arcs=(
            Arc("A", "Z", "rise", {"A": 0}),
            Arc("A", "Z", "fall", {"A": 1}),
        ),
    ),
    Study(
        cell="sbd_ack_1",
        outputs=("ACK",),
        # Drive-1 kit cells with ACK fed back as in the cell: G = REQ | !PCDONE, SB = !(LACK | ACK & G) and
        # ACK = RN & !SB, so LACK reaches ACK through two gates in both versions.
        composite=(
            ("sg13g2_nand2b_1", {"A_N": "REQ", "B": "PCDONE", "Y": "G"}),
            ("sg13g2_a21oi_1", {"A1": "ACK", "A2": "G", "B1": "LACK", "Y": "SB"}),
            ("sg13g2_nor2b_1", {"A": "SB", "B_N": "RN", "Y": "ACK"}),
        ),
        # RN low first clears ACK for the rise, and LACK high first sets it for the falls.
        arcs=(
            Arc("LACK", "ACK", "rise", {"LACK": 0, "REQ": 1, "PCDONE": 0, "RN": 1}, {"RN": 0}),
            Arc("REQ", "ACK", "fall", {"LACK": 0, "REQ": 1, "PCDONE": 1, "RN": 1}, {"LACK": 1}),
            Arc("PCDONE", "ACK", "fall", {"LACK": 0, "REQ": 0, "PCDONE": 0, "RN": 1}, {"LACK": 1}),
        ),
    ),
)


# KIT AND LEF

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ComparisonError("PDK_ROOT is not set")
    return Path(root) / KIT


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ComparisonError(f"{path}: not found") from None


def sites(lef, macro):
    """Width of a macro in sites, from its SIZE in the LEF text."""
    match = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", lef, re.M | re.S)
    if not match:
        raise ComparisonError(f"no MACRO {macro} in the LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise ComparisonError(f"{macro}: no SIZE in the LEF")
    width, height = float(size.group(1)), float(size.group(2))
    if abs(height - ROW) > 1e-6:
        raise ComparisonError(f"{macro}: height {height} um is not the row height {ROW} um")
    count = round(width / SITE)
    if count < 1 or abs(count * SITE - width) > 1e-6:
        raise ComparisonError(f"{macro}: width {width} um is not a whole number of {SITE} um sites")
    return count


def composite_sites(study, lef):
    return [(name, sites(lef, name)) for name, _ in study.composite]


# NETLISTS

def cell_ports(cdl, study):
    try:
        ports, _, _ = subckt(cdl, study.cell)
    except StageError as error:
        raise ComparisonError(str(error)) from None
    ports = [port.upper() for port in ports]
    for port in SUPPLIES + study.outputs:
        if port not in ports:
            raise ComparisonError(f"{study.cell}: no port {port} in the CDL")
    return ports


def composite_netlist(study, ports, kit_text):
    """The composite as a subcircuit with the same ports as our cell."""
    lines = [f".SUBCKT kit_{study.cell} {' '.join(ports)}"]
    for index, (name, connections) in enumerate(study.composite, 1):
        try:
            kit_ports, _, _ = subckt(kit_text, name)
        except StageError as error:
            raise ComparisonError(f"{study.cell} composite: {error}") from None
        kit_ports = [port.upper() for port in kit_ports]
        unknown = set(connections) - set(kit_ports)
        if unknown:
            raise ComparisonError(f"{study.cell} composite: {name} has no port {', '.join(sorted(unknown))}")
        nets = []
        for port in kit_ports:
            if port in SUPPLIES:
                nets.append(port)
            elif port in connections:
                nets.append(connections[port])
            else:
                raise ComparisonError(f"{study.cell} composite: {name} port {port} is not connected")
        lines.append(f"X{index} {' '.join(nets)} {name}")
    lines.append(".ENDS")

    # A misspelt net would float, so every inner net must join two pins and every port one.
    uses = {}
    for _, connections in study.composite:
        for net in connections.values():
            uses[net] = uses.get(net, 0) + 1
    loose = [net for net, count in uses.items() if net not in ports and count < 2]
    unused = [port for port in ports if port not in SUPPLIES and port not in uses]
    if loose or unused:
        raise ComparisonError(f"{study.cell} composite: {', '.join(loose + unused)} connected to one pin or none")
    return "\n".join(lines) + "\n"


def kit_netlists(study, kit_text):
    names = dict.fromkeys(name for name, _ in study.composite)
    return "".join(subckt(kit_text, name)[2] + "\n" for name in names)


# DECKS

def level(value):
    return "{vdd}" if value else "0"


def waveform(arc, port):
    start = arc.levels[port]
    points = [(0, arc.preset.get(port, start))]
    if port in arc.preset:
        points += [(PRESET, arc.preset[port]), (PRESET + RAMP, start)]
    points.append((START, start))
    if port == arc.source:
        points.append((START + RAMP, 1 - start))
    return "PWL(" + " ".join(f"{time:.4g} {level(value)}" for time, value in points) + ")"


def measurements(arc, version):
    output = f"v({arc.output.lower()}_{version})"
    sense = arc.edge.upper()
    source = "RISE" if arc.levels[arc.source] == 0 else "FALL"
    low, high = ("0.2", "0.8") if arc.edge == "rise" else ("0.8", "0.2")
    stop = START + WINDOW
    return (f".meas tran delay_{version} TRIG v({arc.source.lower()}) VAL={{vdd/2}} {source}=1 TD={START:.4g} "
            f"TARG {output} VAL={{vdd/2}} {sense}=1 TD={START:.4g}\n"
            f".meas tran transition_{version} TRIG {output} VAL={{{low}*vdd}} {sense}=1 TD={START:.4g} "
            f"TARG {output} VAL={{{high}*vdd}} {sense}=1 TD={START:.4g}\n"
            f".meas tran charge_{version} INTEG i(v{version}) FROM={START:.4g} TO={stop:.4g}\n"
            f".meas tran before_{version} FIND {output} AT={START:.4g}\n"
            f".meas tran after_{version} FIND {output} AT={stop:.4g}\n")


def deck(study, arc, cdl, kit_text):
    ports = cell_ports(cdl, study)
    inputs = [port for port in ports if port not in SUPPLIES + study.outputs]
    if set(arc.levels) != set(inputs) or not set(arc.preset) <= set(inputs):
        raise ComparisonError(f"{study.cell} {arc.name}: levels for {sorted(arc.levels)}, inputs are {inputs}")
    if arc.output not in study.outputs:
        raise ComparisonError(f"{study.cell} {arc.name}: {arc.output} is not an output")

    def nets(version):
        return " ".join(f"{port.lower()}_{version}" if port in study.outputs
                        else f"vdd_{version}" if port == "VDD" else "0" if port == "VSS"
                        else port.lower() for port in ports)

    composite = composite_netlist(study, ports, kit_text)
    lines = [simulation_form(cdl), kit_netlists(study, kit_text), composite]

    # SOURCES AND LOADS
    lines += [f"Vours vdd_ours 0 {{vdd}}\n", f"Vkit vdd_kit 0 {{vdd}}\n"]
    lines += [f"V{port} {port.lower()} 0 {waveform(arc, port)}\n" for port in inputs]
    lines += [f"Xours {nets('ours')} {study.cell}\n", f"Xkit {nets('kit')} kit_{study.cell}\n"]
    lines += [f"C{port}_{version} {port.lower()}_{version} 0 {LOAD * 1e15:g}f\n"
              for version in VERSIONS for port in study.outputs]

    # MEASUREMENTS
    lines.append(f".tran 1p {START + WINDOW:.4g}\n")
    lines += [measurements(arc, version) for version in VERSIONS]
    return "".join(lines)


# RUNS

def names():
    return [f"{kind}_{version}" for version in VERSIONS
            for kind in ("delay", "transition", "charge", "before", "after")]


def read_measurements(text, wanted, where):
    """Values of the wanted .meas lines. A missing, failed or garbled line is an error; a charge may be negative."""
    try:
        return read_figures(text, wanted, where, positive=False)
    except StageError as error:
        raise ComparisonError(str(error)) from None


def figures(values, arc, vdd, where):
    """Delay and transition in ps and energy in fJ of each version, after checking the edge happened."""
    start, end = (0.0, vdd) if arc.edge == "rise" else (vdd, 0.0)
    result = {}
    for version in VERSIONS:
        for moment, expected in (("before", start), ("after", end)):
            if abs(values[f"{moment}_{version}"] - expected) > SETTLED * vdd:
                raise ComparisonError(f"{where}: {version} {arc.output} is {values[f'{moment}_{version}']:.3g} V "
                                      f"{moment} the edge, expected {expected:g} V")
        figure = {
            "delay": values[f"delay_{version}"] * 1e12,
            "transition": values[f"transition_{version}"] * 1e12,
            "energy": -values[f"charge_{version}"] * vdd * 1e15,
        }
        for name, value in figure.items():
            if value <= 0:
                raise ComparisonError(f"{where}: {version} {name} is {value:.4g}")
        result[version] = figure
    return result


def ratio(ours, kit):
    if not (ours > 0 and kit > 0):
        raise ComparisonError(f"no ratio of {ours} and {kit}")
    return ours / kit


def measure(study, arc, corner, work, cdl=None, kit_text=None):
    where = f"{study.cell} {arc.name} {corner}"
    cdl = cdl if cdl is not None else read(ROOT / "cells" / study.cell / f"{study.cell}.cdl")
    kit_text = kit_text if kit_text is not None else read(kit_root() / KIT_SPICE)
    try:
        title = f"{study.cell} and its kit composite, {arc.name}"
        body = deck(study, arc, cdl, kit_text)
    except StageError as error:
        raise ComparisonError(f"{where}: {error}") from None

    name = f"{study.cell}_{arc.source}_{arc.output}_{arc.edge}".lower()
    try:
        values = run(name, title, body, corner, work, names(), positive=False)
    except StageError as error:
        raise ComparisonError(f"{where}: {error}") from None
    return figures(values, arc, CORNERS[corner][1], where)


def study_all(studies, corners, work, jobs=JOBS):
    cdls = {study.cell: read(ROOT / "cells" / study.cell / f"{study.cell}.cdl") for study in studies}
    kit_text = read(kit_root() / KIT_SPICE)
    runs = [(study, arc, corner) for study in studies for arc in study.arcs for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(study.cell, arc.name, corner): pool.submit(measure, study, arc, corner, work,
                                                               cdls[study.cell], kit_text)
                   for study, arc, corner in runs}
        try:
            return {key: future.result() for key, future in futures.items()}
        except ComparisonError:
            for future in futures.values():
                future.cancel()
            raise


# DATASHEET SECTION

def count_words(number):
    words = ("one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
    return words[number - 1] if 1 <= number <= len(words) else str(number)


def composite_text(study, kit_sites):
    counts = {}
    for name, width in kit_sites:
        counts.setdefault(name, [0, width])[0] += 1
    parts = [f"{count_words(count)} ``{name}`` ({width} sites{' each' if count > 1 else ''})"
             for name, (count, width) in counts.items()]
    listed = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]
    return listed, sum(width for _, width in kit_sites)


def side_inputs(arc):
    held = [f"{port} {value}" for port, value in arc.levels.items() if port != arc.source]
    return ", ".join(held) or "none"


def section(study, results, corners, kit_sites, own_sites):
    listed, total = composite_text(study, kit_sites)
    conditions = " and ".join(f"{corner} ({CORNERS[corner][0]}, {CORNERS[corner][1]:.2f} V, {CORNERS[corner][2]} C)"
                              for corner in corners)
    text = (f"The kit composite of ``{study.cell}`` is {listed}, {total} sites against our {own_sites}. "
            f"We simulated the schematics of both side by side with the same input sources and {LOAD * 1e15:g} fF "
            f"on {' and '.join(study.outputs)}, at {conditions}. The input edge is a straight ramp of "
            f"{SLEW * 1e12:.1f} ps from 20% to 80%. Delay is taken at 50% and transition from 20% to 80%. "
            f"Energy is the charge drawn from each version's own supply during {WINDOW * 1e9:g} ns from the start "
            "of the input ramp, times VDD, so it excludes the charge that the input source delivers.")
    presets = dict.fromkeys(f"{port} is held at {value}" for arc in study.arcs for port, value in arc.preset.items())
    if presets:
        text += f" Before the measured edge, {' and '.join(presets)} until {PRESET * 1e12:g} ps to set a known state."
    text += " A ratio below 1 favours our cell."

    lines = ["Kit comparison at schematic level", "", text, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Arc", "     - Other inputs", "     - Corner",
             *[f"     - {name.capitalize()} ours/kit" for name in FIGURES]]
    for arc in study.arcs:
        for corner in corners:
            figure = results[study.cell, arc.name, corner]
            lines += [f"   * - {arc.name}", f"     - {side_inputs(arc)}", f"     - {corner}"]
            lines += [f"     - {ratio(figure['ours'][name], figure['kit'][name]):.2f}" for name in FIGURES]
    return lines


def write_section(text, body):
    """Replace what lies between the markers, or insert them before the compare line the first time."""
    counts = [len(re.findall(rf"^{re.escape(mark)}\b.*$", text, re.M)) for mark in (START_MARK, END_MARK)]
    block = f"{START_MARK} {MARK_NOTE}\n\n" + "\n".join(body) + f"\n\n{END_MARK}\n"
    if counts == [0, 0]:
        compare = COMPARE.search(text)
        if not compare:
            raise ComparisonError("no '.. compare with:' line to put the kit comparison before")
        return text[:compare.start()] + block + "\n" + text[compare.start():]
    if counts != [1, 1]:
        raise ComparisonError(f"needs one '{START_MARK}' line and one '{END_MARK}' line, found {counts[0]} and {counts[1]}")
    start = re.search(rf"^{re.escape(START_MARK)}\b.*$", text, re.M).start()
    end = re.search(rf"^{re.escape(END_MARK)}\b.*\n?", text, re.M)
    if end.start() < start:
        raise ComparisonError(f"'{END_MARK}' comes before '{START_MARK}'")
    return text[:start] + block + text[end.end():]


def check_compare_line(text, study, where):
    compare = COMPARE.search(text)
    listed = compare.group(1).split() if compare else []
    missing = [name for name in dict.fromkeys(name for name, _ in study.composite) if name not in listed]
    if missing:
        raise ComparisonError(f"{where}: '.. compare with:' does not list {', '.join(missing)} of the composite")


def write_datasheets(studies, results, corners, kit_lef):
    updated = {}
    for study in studies:
        path = ROOT / "cells" / study.cell / "datasheet.rst"
        text = read(path)
        check_compare_line(text, study, path)
        own_sites = sites(read(ROOT / "lef" / f"{study.cell}.lef"), study.cell)
        body = section(study, results, corners, composite_sites(study, kit_lef), own_sites)
        updated[path] = write_section(text, body)
    for path, text in updated.items():
        path.write_text(text)
    return list(updated)


# TABLE

def table(studies, results, corners, kit_lef):
    lines = []
    for study in studies:
        listed, total = composite_text(study, composite_sites(study, kit_lef))
        lines.append(f"{study.cell}: {sites(read(ROOT / 'lef' / f'{study.cell}.lef'), study.cell)} sites, "
                     f"kit composite {listed.replace('``', '')}, {total} sites")
    lines.append("")
    width = max(len(arc.name) for study in studies for arc in study.arcs)
    heading = f"{'cell':14} {'arc':{width}} {'corner':6}"
    for name, unit in (("delay", "ps"), ("transition", "ps"), ("energy", "fJ")):
        heading += f" {name + ' ' + unit:>14} {'kit':>7} {'ratio':>6}"
    lines.append(heading)
    for study in studies:
        for arc in study.arcs:
            for corner in corners:
                figure = results[study.cell, arc.name, corner]
                row = f"{study.cell:14} {arc.name:{width}} {corner:6}"
                for name in FIGURES:
                    ours, kit = figure["ours"][name], figure["kit"][name]
                    row += f" {ours:14.1f} {kit:7.1f} {ratio(ours, kit):6.2f}"
                lines.append(row)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Our cells against the same functions built from kit cells")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--work", default="build/benches/kit_compare")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--write-datasheets", action="store_true")
    options = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if corner in (options.corner or CORNERS)]
    if options.write_datasheets and len(corners) != len(CORNERS):
        parser.error("--write-datasheets needs every corner")

    try:
        kit_lef = read(kit_root() / KIT_LEF)
        results = study_all(STUDIES, corners, Path(options.work), options.jobs)
        print("\n".join(table(STUDIES, results, corners, kit_lef)))
        if options.write_datasheets:
            for path in write_datasheets(STUDIES, results, corners, kit_lef):
                print(f"written: {path.relative_to(ROOT)}")
    except ComparisonError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
