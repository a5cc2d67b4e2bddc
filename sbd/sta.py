import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

KINDS = {"max_transition": ("-max_slew", "slew"), "max_capacitance": ("-max_capacitance", "capacitance")}
UNITS = ("ps", "fF")
ROUNDING = 1e-3  # ps or fF, since OpenSTA's single-precision values are a few 0.1 fs off at 2.5 ns
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
MESSAGE = re.compile(r"^(Warning|Error)\b")

# OpenSTA has no per-pin limit query in Tcl, so each verbose report_check_types section is turned into one
# line per pin here. A line that fits no record is passed on as unparsed, and the check fails on it.
PROCEDURES = r"""
proc limit_net {name} {
  set pin [sta::find_pin $name]
  if {$pin eq "NULL"} {
    return "-"
  }
  set net [$pin net]
  if {$net eq "NULL" && [$pin term] ne "NULL"} {
    set net [[$pin term] net]
  }
  if {$net eq "NULL"} {
    return "-"
  }
  return [get_full_name $net]
}

proc limit_section {kind flag label} {
  sta::redirect_string_begin
  report_check_types $flag -max_count [expr {[sta::network_pin_count] + 1}] -verbose -digits 4
  set text [sta::redirect_string_end]
  puts "limit begin $kind"
  set pin ""
  foreach line [split $text "\n"] {
    if {[string trim $line] eq "" || [regexp {^-+$} $line] || $line eq "max $label"} {
      continue
    }
    if {[regexp {^Pin (\S+) ([\^v])$} $line -> name symbol]} {
      set pin $name
      set edge [expr {$symbol eq "^" ? "rise" : "fall"}]
      set limit ""
      set value ""
    } elseif {$pin ne "" && [regexp "^max $label +(\\S+)\$" $line -> number]} {
      set limit $number
    } elseif {$pin ne "" && [regexp "^$label +(\\S+)\$" $line -> number]} {
      set value $number
    } elseif {$pin ne "" && $limit ne "" && $value ne ""
              && [regexp {^Slack +(\S+) \((MET|VIOLATED)\)$} $line -> slack verdict]} {
      puts "limit pin $kind $pin [limit_net $pin] $edge $limit $value $slack $verdict"
      set pin ""
    } else {
      puts "limit unparsed $kind $line"
    }
  }
  puts "limit end $kind"
}
"""

WORST = {"max_transition": "sta::max_slew_check_slack", "max_capacitance": "sta::max_capacitance_check_slack"}


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    kind: str
    pin: str
    net: str
    edge: str
    limit: float
    value: float
    slack: float
    violated: bool


# SCRIPT

def reading(libraries, netlist, spef, sdc, top):
    """Tcl lines that read one corner's views, leaving OpenSTA in ps and fF."""
    lines = [f"read_liberty {{{path}}}" for path in libraries]
    lines += [f"read_verilog {{{netlist}}}", f"link_design {top}", f"read_spef {{{spef}}}", f"read_sdc {{{sdc}}}",
              "report_parasitic_annotation"]

    # Units change only after the SDC is read, because its numbers are taken in the units in force.
    lines.append(f"set_cmd_units -time {UNITS[0]} -capacitance {UNITS[1]}")
    return lines


def script(corner, libraries, netlist, spef, sdc, top):
    lines = [f"puts \"limit corner {corner}\""] + reading(libraries, netlist, spef, sdc, top)
    lines += [f"puts \"limit units {' '.join(UNITS)}\"", PROCEDURES.strip()]
    for kind, (flag, label) in KINDS.items():
        lines.append(f"limit_section {kind} {flag} {label}")
        lines.append(f"puts \"limit worst {kind} [format %.4f [{WORST[kind]}]]\"")
    lines.append("puts \"limit done\"")
    return "\n".join(lines) + "\n"


def inputs(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise TimingError(f"{path}: not found")
    return [Path(path).resolve() for path in paths]


def execute(tcl, text, report):
    """Runs OpenSTA on a script in its own folder and keeps everything it prints in the report."""
    if shutil.which("sta") is None:
        raise TimingError("sta is not on the PATH")
    tcl, report = Path(tcl), Path(report)
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(text)
    report.unlink(missing_ok=True)
    done = subprocess.run(["sta", "-no_init", "-exit", tcl.name], cwd=tcl.parent, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    report.write_text(done.stdout)
    if done.returncode != 0:
        raise TimingError(f"{tcl}: sta exit status {done.returncode}, see {report}")
    return report


def run(corner, libraries, netlist, spef, sdc, top, work):
    *libraries, netlist, spef, sdc = inputs(*libraries, netlist, spef, sdc)
    work = Path(work)
    return execute(work / f"{corner}.tcl", script(corner, libraries, netlist, spef, sdc, top),
                   work / f"{corner}.report")


# REPORT

def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise TimingError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{where}: '{word}' is not a finite number")
    return value


def read_check(words, where):
    if len(words) != 10:
        raise TimingError(f"{where}: expected 10 fields, found {len(words)}")
    _, _, kind, pin, net, edge, *figures, verdict = words
    limit, value, slack = (number(word, where) for word in figures)
    if edge not in ("rise", "fall") or verdict not in ("MET", "VIOLATED"):
        raise TimingError(f"{where}: edge '{edge}' or verdict '{verdict}' is unknown")
    if abs(limit - value - slack) > ROUNDING:
        raise TimingError(f"{where}: slack {slack} is not limit {limit} minus value {value}")
    if (slack > 0 and verdict == "VIOLATED") or (slack < 0 and verdict == "MET"):
        raise TimingError(f"{where}: slack {slack} is {verdict}")
    return Check(kind, pin, net, edge, limit, value, slack, verdict == "VIOLATED" or slack < 0)


def read_report(path, corner):
    """Checks of each kind in one corner's report. Anything short of a complete, clean report is an error."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TimingError(f"{path}: no report") from None

    checks, worst, annotation = {}, {}, {}
    section, seen_corner, units, done = None, None, None, False
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        line = line.strip()
        if MESSAGE.match(line):
            raise TimingError(f"{where}: {line}")
        found = FOUND.match(line)
        if found:
            annotation[found.group(2)] = int(found.group(1))
            continue
        words = line.split()
        if not words or words[0] != "limit":
            continue
        if done:
            raise TimingError(f"{where}: '{line}' after the end of the report")
        step = words[1] if len(words) > 1 else ""

        if step == "corner" and len(words) == 3 and seen_corner is None:
            seen_corner = words[2]
        elif step == "units" and len(words) == 4:
            units = tuple(words[2:])
        elif step == "begin" and len(words) == 3 and words[2] in KINDS and section is None:
            section = words[2]
            if section in checks:
                raise TimingError(f"{where}: a second {section} section")
            checks[section] = []
        elif step == "end" and len(words) == 3 and words[2] == section:
            section = None
        elif step == "pin" and section is not None and len(words) > 2 and words[2] == section:
            checks[section].append(read_check(words, where))
        elif step == "worst" and len(words) == 4 and words[2] in checks and section is None:
            worst[words[2]] = number(words[3], where)
        elif step == "done" and len(words) == 2 and section is None:
            done = True
        elif step == "unparsed":
            raise TimingError(f"{where}: OpenSTA printed a line the script could not read: {line}")
        else:
            raise TimingError(f"{where}: unexpected line '{line}'")

    if seen_corner != corner:
        raise TimingError(f"{path}: the report is for corner {seen_corner}, not {corner}")
    if units != UNITS:
        raise TimingError(f"{path}: units are {units}, expected {' '.join(UNITS)}")
    if not done:
        raise TimingError(f"{path}: the report stops before its end")
    for kind in ("unannotated", "partially unannotated"):
        if annotation.get(kind) != 0:
            raise TimingError(f"{path}: {annotation.get(kind, 'no count of')} {kind} drivers, "
                              f"so parasitics were not applied to every net")
    for kind in KINDS:
        if kind not in checks:
            raise TimingError(f"{path}: no {kind} section")
        if not checks[kind]:
            raise TimingError(f"{path}: no pin carries a {kind} limit")
        if kind not in worst:
            raise TimingError(f"{path}: no worst {kind} slack")
        if abs(worst[kind] - least(checks[kind]).slack) > ROUNDING:
            raise TimingError(f"{path}: worst {kind} slack is {worst[kind]} by OpenSTA, "
                              f"{least(checks[kind]).slack} in the listed pins")
    return checks


def least(checks):
    """The check of least slack, the first one listed on a tie."""
    return min(checks, key=lambda check: check.slack)


# COMMAND

def corner_option(text):
    corner, _, paths = text.partition("=")
    libraries = [path for path in paths.split(",") if path]
    if not corner or not libraries:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=LIB[,LIB...]")
    return corner, libraries


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slew and capacitance limits of a routed block, per corner")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--corner", action="append", required=True, type=corner_option, metavar="CORNER=LIB,LIB")
    parser.add_argument("--work", default="build/sta")
    options = parser.parse_args(argv)

    corners = dict(options.corner)
    if len(corners) != len(options.corner):
        parser.error("a corner is given twice")

    results = {}
    try:
        for corner, libraries in corners.items():
            report = run(corner, libraries, options.netlist, options.spef, options.sdc, options.top, options.work)
            results[corner] = read_report(report, corner)
    except TimingError as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1

    units = {"max_transition": UNITS[0], "max_capacitance": UNITS[1]}
    print(f"{'corner':6} {'kind':15} {'pins':>4} {'slack':>9} {'value':>9} {'limit':>9} {'unit':4} "
          f"{'edge':4} {'pin':20} net")
    violations = []
    for corner, checks in results.items():
        for kind in KINDS:
            worst = least(checks[kind])
            print(f"{corner:6} {kind:15} {len(checks[kind]):4} {worst.slack:9.2f} {worst.value:9.2f} "
                  f"{worst.limit:9.2f} {units[kind]:4} {worst.edge:4} {worst.pin:20} {worst.net}")
            violations += [(corner, check) for check in checks[kind] if check.violated]
    for corner, check in violations:
        print(f"violation: {corner} {check.kind} {check.pin} (net {check.net}, {check.edge}) "
              f"{check.value:.4f} against {check.limit:.4f} {units[check.kind]}, slack {check.slack:.4f}")
    print(f"{len(violations)} violations at {', '.join(results)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
