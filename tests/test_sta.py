import os
from pathlib import Path

import pytest

from sbd import sta
from sbd.sta import TimingError, least, read_report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sta"
BLOCK = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "sbd_adder12" / "base"
OWN_LIBS = ROOT / "build" / "lib"
KIT_LIBS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def changed(tmp_path, change, case="pass.report"):
    text = (CASES / case).read_text()
    new = change(text)
    assert new != text, "the change does not apply to the case"
    path = tmp_path / case
    path.write_text(new)
    return path


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "sta"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def block_inputs(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    for name in ("block.v", "block.spef", "block.sdc", "kit.lib", "own.lib"):
        (views / name).write_text("")
    return ["--netlist", str(views / "block.v"), "--spef", str(views / "block.spef"), "--sdc",
            str(views / "block.sdc"), "--top", "sbd_adder12", "--work", str(tmp_path / "work")], views


# LIMITS
def test_clean_report():
    checks = read_report(CASES / "pass.report", "ss")
    assert [len(checks[kind]) for kind in sta.KINDS] == [3, 2]
    worst = least(checks["max_transition"])
    assert (worst.pin, worst.net, worst.edge, worst.limit, worst.value, worst.slack) == \
        ("add3_3_mdelay/A", "add3_3_req", "rise", 96.6, 48.7772, 47.8228)
    assert not any(check.violated for kind in sta.KINDS for check in checks[kind])


def test_slack_just_below_zero_is_a_violation():
    worst = least(read_report(CASES / "hair_below.report", "ss")["max_transition"])
    assert worst.slack == -0.0001 and worst.violated


def test_slack_just_above_zero_passes():
    worst = least(read_report(CASES / "hair_above.report", "ss")["max_transition"])
    assert worst.slack == 0.0001 and not worst.violated


@pytest.mark.parametrize("case", ["worst_first.report", "worst_last.report"])
def test_worst_of_two_nets_in_either_order(case):
    checks = read_report(CASES / case, "tt")
    slew, capacitance = least(checks["max_transition"]), least(checks["max_capacitance"])
    assert (slew.net, slew.edge, slew.slack) == ("add3_1_req", "fall", 36.6)
    assert (capacitance.net, capacitance.slack) == ("add3_1_pc", 150.0)


# MISSING OR GARBLED REPORTS
def test_garbled_line_fails():
    with pytest.raises(TimingError, match=r"garbled.report:8: '48.77x2' is not a number"):
        read_report(CASES / "garbled.report", "ss")


def test_missing_section_fails():
    with pytest.raises(TimingError, match="no max_capacitance section"):
        read_report(CASES / "no_section.report", "ss")


def test_missing_report_fails(tmp_path):
    with pytest.raises(TimingError, match="no report"):
        read_report(tmp_path / "ss.report", "ss")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("limit corner ss\n", ""), "the report is for corner None, not ss"),
    (lambda text: text.replace("limit units ps fF", "limit units ns pF"), r"units are \('ns', 'pF'\)"),
    (lambda text: text.replace("limit done\n", ""), "stops before its end"),
    (lambda text: text.replace("limit worst max_capacitance 164.2608\n", ""), "no worst max_capacitance slack"),
    (lambda text: text.replace("worst max_transition 47.8228", "worst max_transition 40.0000"),
     "worst max_transition slack is 40.0 by OpenSTA, 47.8228 in the listed pins"),
    (lambda text: "".join(line for line in text.splitlines(True) if "limit pin max_capacitance" not in line),
     "no pin carries a max_capacitance limit"),
    (lambda text: text.replace("48.7772 47.8228 MET", "48.7772 46.8228 MET"), "is not limit 96.6 minus value"),
    (lambda text: text.replace("47.8228 MET", "47.8228 VIOLATED"), "slack 47.8228 is VIOLATED"),
    (lambda text: text.replace("add3_3_req rise 96.6000", "add3_3_req up 96.6000"), "edge 'up'"),
    (lambda text: text.replace("add3_3_req rise 96.6000", "rise 96.6000"), "expected 10 fields, found 9"),
    (lambda text: text.replace("limit end max_transition\n", "limit unparsed max_transition max slew  x\n"),
     "OpenSTA printed a line the script could not read"),
    (lambda text: text.replace("limit done", "limit finished"), "unexpected line 'limit finished'"),
    (lambda text: text + "limit done\n", "after the end of the report"),
    (lambda text: text.replace("limit begin max_capacitance",
                               "limit begin max_transition\nlimit end max_transition\nlimit begin max_capacitance"),
     "a second max_transition section"),
    (lambda text: text.replace("Found 0 unannotated", "Found 1 unannotated"),
     "1 unannotated drivers, so parasitics were not applied"),
    (lambda text: text.replace("Found 0 partially unannotated drivers.\n", ""),
     "no count of partially unannotated drivers"),
    (lambda text: text.replace("limit units", "Warning 198: 6_final.v line 35, module sbd_mdelay4_1 not found. "
                                              "Creating black box for add3_0_mdelay.\nlimit units"),
     "module sbd_mdelay4_1 not found"),
    (lambda text: text.replace("limit units", "Warning 1650: 6_final.spef line 170, net add3_0_req not found.\n"
                                              "limit units"), "net add3_0_req not found"),
    (lambda text: text.replace("limit done", "Error: ss.tcl, 12 invalid command name \"report_x\""),
     "invalid command name"),
])
def test_incomplete_or_garbled_report_fails(tmp_path, change, message):
    with pytest.raises(TimingError, match=message):
        read_report(changed(tmp_path, change), "ss")


# SCRIPT
def test_script_reads_views_before_units_and_checks():
    text = sta.script("ss", ["kit.lib", "own.lib"], "block.v", "block.spef", "block.sdc", "sbd_adder12")
    order = [text.index(step) for step in ("read_liberty {kit.lib}", "read_liberty {own.lib}", "read_verilog",
                                           "link_design sbd_adder12", "read_spef", "read_sdc",
                                           "report_parasitic_annotation", "set_cmd_units -time ps -capacitance fF",
                                           "limit_section max_transition -max_slew slew",
                                           "limit_section max_capacitance -max_capacitance capacitance",
                                           "puts \"limit done\"")]
    assert order == sorted(order)


# COMMAND
def test_missing_sta_fails(tmp_path, monkeypatch, capsys):
    arguments, views = block_inputs(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert sta.main(arguments + ["--corner", f"ss={views / 'kit.lib'},{views / 'own.lib'}"]) == 1
    assert "sta is not on the PATH" in capsys.readouterr().err


def test_sta_exit_status_fails(tmp_path, monkeypatch, capsys):
    arguments, views = block_inputs(tmp_path)
    fake_sta(tmp_path, monkeypatch, f"cat {CASES / 'pass.report'}\nexit 3")
    assert sta.main(arguments + ["--corner", f"ss={views / 'kit.lib'}"]) == 1
    assert "sta exit status 3" in capsys.readouterr().err


def test_missing_input_fails(tmp_path, capsys):
    arguments, views = block_inputs(tmp_path)
    (views / "block.spef").unlink()
    assert sta.main(arguments + ["--corner", f"ss={views / 'kit.lib'}"]) == 1
    assert "block.spef: not found" in capsys.readouterr().err


@pytest.mark.parametrize("case, status", [("hair_above.report", 0), ("hair_below.report", 1)])
def test_exit_status_follows_the_slack(tmp_path, monkeypatch, capsys, case, status):
    arguments, views = block_inputs(tmp_path)
    fake_sta(tmp_path, monkeypatch, f"cat {CASES / case}")
    assert sta.main(arguments + ["--corner", f"ss={views / 'kit.lib'}"]) == status
    output = capsys.readouterr().out
    assert ("violation: ss max_transition add3_3_mdelay/A" in output) == bool(status)


def test_report_of_another_corner_fails(tmp_path, monkeypatch, capsys):
    arguments, views = block_inputs(tmp_path)
    fake_sta(tmp_path, monkeypatch, f"cat {CASES / 'pass.report'}")
    assert sta.main(arguments + ["--corner", f"tt={views / 'kit.lib'}"]) == 1
    assert "for corner ss, not tt" in capsys.readouterr().err


def test_corner_without_libraries_is_refused(tmp_path):
    arguments, _ = block_inputs(tmp_path)
    with pytest.raises(SystemExit):
        sta.main(arguments + ["--corner", "ss="])


# ROUTED BLOCK
@pytest.mark.block
def test_routed_block_meets_its_limits(tmp_path):
    netlist, spef, sdc = (BLOCK / f"6_final.{suffix}" for suffix in ("v", "spef", "sdc"))
    libraries = {"tt": (KIT_LIBS / "sg13g2_stdcell_typ_1p20V_25C.lib", OWN_LIBS / "sg13g2_sbd_tt_1p20V_25C.lib"),
                 "ss": (KIT_LIBS / "sg13g2_stdcell_slow_1p08V_125C.lib", OWN_LIBS / "sg13g2_sbd_ss_1p08V_125C.lib")}
    for path in (netlist, spef, sdc, *libraries["tt"], *libraries["ss"]):
        assert path.is_file(), f"{path} is missing; run make views and make block"
    arguments = ["--netlist", str(netlist), "--spef", str(spef), "--sdc", str(sdc), "--top", "sbd_adder12",
                 "--work", str(tmp_path)]
    for corner, paths in libraries.items():
        arguments += ["--corner", f"{corner}={','.join(str(path) for path in paths)}"]
    assert sta.main(arguments) == 0
    for corner in libraries:
        checks = read_report(tmp_path / f"{corner}.report", corner)
        assert {check.pin for check in checks["max_transition"]} >= {f"add3_{index}_mdelay/A" for index in range(4)}
