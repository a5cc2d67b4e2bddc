import itertools
import subprocess
from pathlib import Path

import pytest

from sbd import verilog
from sbd.liberty import LibertyError
from sbd.characterise import cell
from sbd.characterise.deck import Corner
from sbd.characterise.liberty import CellTables, write

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
EXPECTED = [
    "    // LIBERTY DELAYS tt_1p20V_25C, SLEW 0.0966 NS, LOAD 0.0234 PF",
    "    if (!ACK && RN) (REQ => PC) = 1.111;",
    "    if (RN) (ACK => PC) = (2.111, 2.211);",
    "    if (!ACK) (RN => PC) = (3.111, 3.211);",
]


def copy_case(tmp_path, model=None, library=None):
    model_path = tmp_path / "cells" / "case_pc_1" / "case_pc_1.v"
    model_path.parent.mkdir(parents=True)
    model_path.write_text(model if model is not None else (CASES / "case_pc_1.v").read_text())
    library_path = tmp_path / "case.lib"
    library_path.write_text(library if library is not None else (CASES / "case.lib").read_text())
    return model_path, library_path


def drop_timing(text, related):
    """The Liberty text without the timing group of one related pin."""
    start = text.index(f'related_pin : "{related}";')
    start = text.rindex("timing ()", 0, start)
    start = text.rindex("\n", 0, start)
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:start] + text[position + 1:]
    raise AssertionError("unbalanced case")


def test_only_the_marked_lines_change(tmp_path):
    model, library = copy_case(tmp_path)
    written = verilog.rewrite(model, verilog.Library(library), "case_pc_1").splitlines()
    original = model.read_text().splitlines()
    begin = next(index for index, line in enumerate(original) if "// LIBERTY DELAYS" in line)
    end = next(index for index, line in enumerate(original) if "// END OF LIBERTY DELAYS" in line)
    assert written[:begin] == original[:begin]
    assert written[begin:begin + len(EXPECTED)] == EXPECTED
    assert written[begin + len(EXPECTED):] == original[end:]


def test_command_writes_the_model(tmp_path):
    model, library = copy_case(tmp_path)
    out = tmp_path / "out"
    assert verilog.main(["--lib", str(library), "--out", str(out), "--cells", str(tmp_path / "cells")]) == 0
    assert EXPECTED[1] in (out / "case_pc_1.v").read_text()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("    // LIBERTY DELAYS\n", ""),
    lambda text: text.replace("    // END OF LIBERTY DELAYS\n", ""),
    lambda text: text.replace("    // LIBERTY DELAYS\n", "").replace("endspecify", "  // LIBERTY DELAYS\n  endspecify"),
    lambda text: text.replace("    // END OF LIBERTY DELAYS\n", "    // END OF LIBERTY DELAYS\n" * 2),
])
def test_model_without_a_pair_of_markers_fails(tmp_path, change):
    model, library = copy_case(tmp_path, change((CASES / "case_pc_1.v").read_text()))
    with pytest.raises(verilog.ModelError, match="needs one '// LIBERTY DELAYS' line"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")


def test_liberty_missing_an_arc_fails(tmp_path):
    model, library = copy_case(tmp_path, library=drop_timing((CASES / "case.lib").read_text(), "RN"))
    with pytest.raises(verilog.ModelError, match=r"case_pc_1 has no arc for if \(!ACK\) \(RN => PC\)"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")
    assert verilog.main(["--lib", str(library), "--out", str(tmp_path / "out"),
                         "--cells", str(tmp_path / "cells")]) == 1
    assert not (tmp_path / "out").exists()


def test_liberty_arc_without_a_specify_path_fails(tmp_path):
    text = (CASES / "case_pc_1.v").read_text().replace("    if (RN) (ACK => PC) = (0.002, 0.003);\n", "")
    model, library = copy_case(tmp_path, text)
    with pytest.raises(verilog.ModelError, match=r"no specify path for the Liberty arc if \(RN\) \(ACK => PC\)"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")


@pytest.mark.parametrize("line", ["$period(posedge REQ, 1.0);", "assign PC = REQ;"])
def test_other_line_between_the_markers_fails(tmp_path, line):
    text = (CASES / "case_pc_1.v").read_text().replace("    // END OF", f"    {line}\n    // END OF")
    model, library = copy_case(tmp_path, text)
    with pytest.raises(verilog.ModelError, match="not a specify path or timing check"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")


@pytest.mark.parametrize("line", ["$setup(REQ, posedge ACK, 1.0);", "$width(posedge REQ);",
                                  "$hold(posedge ACK, 1.0);"])
def test_garbled_timing_check_fails(tmp_path, line):
    text = (CASES / "case_pc_1.v").read_text().replace("    // END OF", f"    {line}\n    // END OF")
    model, library = copy_case(tmp_path, text)
    with pytest.raises(verilog.ModelError, match="needs [12] edge events and its limits"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")


def test_missing_liberty_and_missing_model_fail(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        verilog.Library(tmp_path / "absent.lib")
    _, library = copy_case(tmp_path)
    assert verilog.main(["--lib", str(library), "--out", str(tmp_path / "out"), "--cells", str(tmp_path),
                         "case_pc_1"]) == 1


# TABLE INDICES
COMMON_INDEX = 'index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");'
OWN_INDEX = 'index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");'


def test_point_comes_from_the_own_index_of_the_tables(tmp_path):
    model, library = copy_case(tmp_path, library=(CASES / "own_index.lib").read_text())
    written = verilog.rewrite(model, verilog.Library(library), "case_pc_1")
    assert "    // LIBERTY DELAYS tt_1p20V_25C, SLEW 0.0966 NS, LOAD 0.0234 PF\n" in written
    assert "    if (!ACK && RN) (REQ => PC) = 1.141;\n" in written
    assert "    if (RN) (ACK => PC) = (2.141, 2.241);\n" in written


def test_point_states_the_index_value_taken(tmp_path):
    text = (CASES / "own_index.lib").read_text().replace(OWN_INDEX, 'index_1 ("0.01, 0.02, 0.03, 0.04, 0.05");')
    model, library = copy_case(tmp_path, library=text)
    written = verilog.rewrite(model, verilog.Library(library), "case_pc_1")
    assert "    // LIBERTY DELAYS tt_1p20V_25C, SLEW 0.05 NS, LOAD 0.0234 PF\n" in written
    assert "    if (RN) (ACK => PC) = (2.141, 2.241);\n" in written


def test_table_without_an_index_takes_its_template(tmp_path):
    text = (CASES / "case.lib").read_text()
    text = text.replace(f"          {COMMON_INDEX}\n", "").replace("0.0186, 0.0966, 0.3294", "0.0186, 0.0967, 0.3294")
    model, library = copy_case(tmp_path, library=text)
    written = verilog.rewrite(model, verilog.Library(library), "case_pc_1").splitlines()
    assert written[written.index(EXPECTED[1]) - 1] == EXPECTED[0].replace("0.0966", "0.0967")


def test_garbled_table_fails_the_model_and_the_command(tmp_path):
    text = (CASES / "case.lib").read_text().replace('"1.1, 1.101, 1.102', '"1.1, x, 1.102', 1)
    model, library = copy_case(tmp_path, library=text)
    with pytest.raises(LibertyError, match="REQ->PC cell_rise: values are missing or not numbers"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")
    assert verilog.main(["--lib", str(library), "--out", str(tmp_path / "out"),
                         "--cells", str(tmp_path / "cells")]) == 1
    assert not (tmp_path / "out").exists()


def test_table_without_any_index_fails(tmp_path):
    model, library = copy_case(tmp_path, library=(CASES / "case.lib").read_text().replace(COMMON_INDEX, ""))
    with pytest.raises(LibertyError, match="cell_rise: no index_1 in the table or in its template delay_5x5"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")


def test_tables_with_different_points_fail(tmp_path):
    text = (CASES / "own_index.lib").read_text().replace(OWN_INDEX, 'index_1 ("0.01, 0.02, 0.03, 0.04, 0.05");', 1)
    model, library = copy_case(tmp_path, library=text)
    with pytest.raises(verilog.ModelError, match="do not share the point nearest"):
        verilog.rewrite(model, verilog.Library(library), "case_pc_1")


@pytest.mark.parametrize("index, target, position", [
    ([0.0186, 0.0966, 0.3294], 0.1, 1),
    ([0.3294, 0.0966, 0.0186], 0.1, 1),
    ([0.001, 0.0234, 0.0648], 0.02, 1),
    ([0.0648, 0.0234, 0.001], 0.02, 1),
])
def test_nearest_index_in_either_order(index, target, position):
    assert verilog.nearest(index, target) == position


# COMMITTED MODELS AGAINST THEIR CELL DESCRIPTIONS
def walk(description):
    """Vectors that reach every rest state and then move each input once, with the outputs then due."""
    steps = []
    possible = set(itertools.product((0, 1), repeat=len(description.nodes)))
    previous = None
    for state in description.rest_states():
        for pin in description.inputs:
            inputs = description.after(state, pin, 1 - state.inputs[description.inputs.index(pin)]).inputs
            for vector in description.setup(state) + [inputs]:
                if previous is None:
                    possible = {description.settle(vector, nodes) for nodes in possible}
                else:
                    possible = {description.step(previous, vector, nodes) for nodes in possible}
                previous = vector
                expected = None
                if len(possible) == 1:
                    expected = description.outputs_of(cell.State(vector, next(iter(possible))))
                steps.append((vector, expected))
    return steps


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*/liberty.toml")), ids=lambda path: path.parent.name)
def test_committed_model_follows_its_cell_description(path, tmp_path):
    description = cell.load(path)
    follows(description, path.parent / f"{description.name}.v", tmp_path)


def test_flipflop_case_model_follows_its_description(tmp_path):
    description = cell.load(ROOT / "tests" / "cases" / "characterise" / "case_latch_1.toml", "case_latch_1")
    follows(description, CASES / "case_latch_1.v", tmp_path)


def follows(description, model, tmp_path):
    steps = walk(description)
    ports = description.inputs + description.outputs
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"  reg {pin};" for pin in description.inputs]
    lines += [f"  wire {pin};" for pin in description.outputs]
    lines.append(f"  {description.name} dut ({', '.join(f'.{pin}({pin})' for pin in ports)});")
    lines.append("  initial begin")
    for vector, _ in steps:
        lines.append("    " + " ".join(f"{pin} = {level};" for pin, level in zip(description.inputs, vector)))
        lines.append(f'    #1 $display("%b" , {{{", ".join(description.outputs)}}});')
    lines += ["  end", "endmodule", ""]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines))

    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(bench), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    printed = [line for line in result.stdout.splitlines() if set(line) <= set("01xz") and line]
    assert len(printed) == len(steps)
    checked = 0
    for (vector, expected), line in zip(steps, printed):
        if expected is not None:
            assert line == "".join(str(expected[pin]) for pin in description.outputs), vector
            checked += 1
    assert checked > len(steps) // 2


# FLIP-FLOP PATHS AND TIMING CHECKS
def latch_library(tmp_path, hold_fall=-0.0421296, extra=None):
    """Liberty of the case flip-flop, written by the characteriser from made-up tables."""
    description = cell.load(ROOT / "tests" / "cases" / "characterise" / "case_latch_1.toml", "case_latch_1")
    tables = CellTables(description, 20.3)
    tables.leakage = [(description.condition(state), 100.0) for state in description.rest_states()]
    for pin in description.inputs:
        tables.capacitance[pin] = {"rise": 0.002, "fall": 0.002}
    for position, arc in enumerate(description.arcs):
        tables.arcs.append((arc, {edge: {key: [[0.1 * (position + 1) + (0.01 if edge == "fall" else 0)] *
                                               len(description.loads)] * len(description.slews)
                                         for key in ("delay", "transition", "energy")} for edge in arc.edges}))
    setup, hold = description.constraints
    tables.constraints = [(setup, {"rise": 0.138889, "fall": 0.201852}), (hold, {"rise": 0.110185,
                                                                               "fall": hold_fall})]
    tables.constraints += extra or []
    path = tmp_path / "latch.lib"
    write(path, Corner("tt", "tt", 1.2, 25, ""), [tables])
    return path


def latch_model(tmp_path, text=None):
    model = tmp_path / "cells" / "case_latch_1" / "case_latch_1.v"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(text if text is not None else (CASES / "case_latch_1.v").read_text())
    return model


LATCH_LINES = [
    "    (posedge CK => (Q : D)) = (0.100, 0.110);",
    "    (CK => LACK) = (0.200, 0.210);",
    "    if (CK && Q) (D => LACK) = (0.300, 0.310);",
    "    if (CK && !Q) (D => LACK) = (0.400, 0.410);",
    "    $setup(posedge D, posedge CK, 0.138889);",
    "    $hold(posedge CK, posedge D, 0.110185);",
    "    $setuphold(posedge CK, negedge D, 0.201852, -0.0421296);",
]


def test_flipflop_model_gets_its_clock_path_and_checks(tmp_path):
    model = latch_model(tmp_path)
    written = verilog.rewrite(model, verilog.Library(latch_library(tmp_path)), "case_latch_1").splitlines()
    begin = next(index for index, line in enumerate(written) if "// LIBERTY DELAYS" in line)
    assert written[begin + 1:begin + 1 + len(LATCH_LINES)] == LATCH_LINES
    assert "// END OF LIBERTY DELAYS" in written[begin + 1 + len(LATCH_LINES)]


def test_checks_without_a_negative_value_are_setup_and_hold(tmp_path):
    text = (CASES / "case_latch_1.v").read_text().replace(
        "    $setuphold(posedge CK, negedge D, 0.001, -0.001);\n",
        "    $setup(negedge D, posedge CK, 0.001);\n    $hold(posedge CK, negedge D, 0.001);\n")
    model = latch_model(tmp_path, text)
    library = verilog.Library(latch_library(tmp_path, hold_fall=0.0421296))
    written = verilog.rewrite(model, library, "case_latch_1")
    assert "    $setup(negedge D, posedge CK, 0.201852);\n    $hold(posedge CK, negedge D, 0.0421296);\n" in written
    assert "$setuphold" not in written


def test_negative_value_needs_setuphold_in_the_model(tmp_path):
    text = (CASES / "case_latch_1.v").read_text().replace(
        "    $setuphold(posedge CK, negedge D, 0.001, -0.001);\n",
        "    $setup(negedge D, posedge CK, 0.001);\n    $hold(posedge CK, negedge D, 0.001);\n")
    model = latch_model(tmp_path, text)
    with pytest.raises(verilog.ModelError, match=r"has no constraint for \$hold\(posedge CK, negedge D\), "
                                                 r"\$setup\(negedge D, posedge CK\)"):
        verilog.rewrite(model, verilog.Library(latch_library(tmp_path)), "case_latch_1")


def test_liberty_constraint_without_a_check_in_the_model_fails(tmp_path):
    text = (CASES / "case_latch_1.v").read_text().replace("    $hold(posedge CK, posedge D, 0.001);\n", "")
    model = latch_model(tmp_path, text)
    with pytest.raises(verilog.ModelError, match=r"no timing check for the Liberty constraint "
                                                 r"\$hold\(posedge CK, posedge D\)"):
        verilog.rewrite(model, verilog.Library(latch_library(tmp_path)), "case_latch_1")


def test_clock_path_without_its_edge_fails(tmp_path):
    text = (CASES / "case_latch_1.v").read_text().replace("(posedge CK => (Q : D))", "(CK => Q)")
    model = latch_model(tmp_path, text)
    with pytest.raises(verilog.ModelError, match=r"no arc for \(CK => Q\)"):
        verilog.rewrite(model, verilog.Library(latch_library(tmp_path)), "case_latch_1")


def pc_library(tmp_path, recovery, removal, width):
    """Liberty of case_pc_1 from the case's own, with recovery, removal and pulse width groups on its pins."""
    text = (CASES / "case.lib").read_text()
    groups = {"RN": "", "REQ": ""}
    for kind, value in (("recovery_rising", recovery), ("removal_rising", removal)):
        groups["RN"] += (f'      timing () {{\n        related_pin : "REQ";\n        timing_type : {kind};\n'
                         f'        rise_constraint (scalar) {{\n          values ("{value}");\n        }}\n      }}\n')
    groups["REQ"] += ('      timing () {\n        related_pin : "REQ";\n        timing_type : min_pulse_width;\n'
                      f'        rise_constraint (scalar) {{\n          values ("{width}");\n        }}\n      }}\n')
    for pin, addition in groups.items():
        start = text.index(f"pin ({pin})")
        start = text.index("\n", start) + 1
        text = text[:start] + addition + text[start:]
    path = tmp_path / "checks.lib"
    path.write_text(text)
    return path


PC_CHECKS = "    $recovery(posedge RN, posedge REQ, 0);\n    $removal(posedge RN, posedge REQ, 0);\n" \
            "    $width(posedge REQ, 0);\n"


@pytest.mark.parametrize("removal, lines", [
    (0.0173, ["    $recovery(posedge RN, posedge REQ, 0.0412);", "    $removal(posedge RN, posedge REQ, 0.0173);"]),
    (-0.0173, ["    $recrem(posedge RN, posedge REQ, 0.0412, -0.0173);"]),
])
def test_recovery_removal_and_width_checks(tmp_path, removal, lines):
    checks = PC_CHECKS if removal > 0 else "    $recrem(posedge RN, posedge REQ, 0, 0);\n    $width(posedge REQ, 0);\n"
    text = (CASES / "case_pc_1.v").read_text().replace("    // END OF", checks + "    // END OF")
    model, _ = copy_case(tmp_path, text)
    library = verilog.Library(pc_library(tmp_path, 0.0412, removal, 0.1525))
    written = verilog.rewrite(model, library, "case_pc_1").splitlines()
    begin = written.index(EXPECTED[3])
    assert written[begin + 1:begin + 2 + len(lines)] == ["    $width(posedge REQ, 0.1525);"] + lines


def test_width_that_is_not_positive_fails(tmp_path):
    text = (CASES / "case_pc_1.v").read_text().replace("    // END OF", PC_CHECKS + "    // END OF")
    model, _ = copy_case(tmp_path, text)
    library = verilog.Library(pc_library(tmp_path, 0.0412, 0.0173, 0.0))
    with pytest.raises(verilog.ModelError, match="min_pulse_width rise_constraint is 0, not positive"):
        verilog.rewrite(model, library, "case_pc_1")


def test_garbled_constraint_value_fails(tmp_path):
    text = (CASES / "case_pc_1.v").read_text().replace("    // END OF", PC_CHECKS + "    // END OF")
    model, _ = copy_case(tmp_path, text)
    broken = pc_library(tmp_path, 0.0412, 0.0173, 0.1525)
    broken.write_text(broken.read_text().replace('values ("0.0173");', 'values ("0.0173, 0.02");'))
    with pytest.raises(verilog.ModelError, match="removal_rising rise_constraint: values are 2 numbers, not one"):
        verilog.rewrite(model, verilog.Library(broken), "case_pc_1")


def test_written_flipflop_model_compiles(tmp_path):
    model = latch_model(tmp_path)
    written = tmp_path / "written.v"
    written.write_text(verilog.rewrite(model, verilog.Library(latch_library(tmp_path)), "case_latch_1"))
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(written)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
