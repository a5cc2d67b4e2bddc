import itertools
import subprocess
from pathlib import Path

import pytest

from sbd import verilog
from sbd.liberty import LibertyError
from sbd.characterise import cell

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


def test_other_line_between_the_markers_fails(tmp_path):
    text = (CASES / "case_pc_1.v").read_text().replace("    // END OF", "    $setup(REQ, ACK, 1.0);\n    // END OF")
    model, library = copy_case(tmp_path, text)
    with pytest.raises(verilog.ModelError, match="not a specify path"):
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
    for state in description.rest_states():
        for pin in description.inputs:
            inputs = description.after(state, pin, 1 - state.inputs[description.inputs.index(pin)]).inputs
            for vector in description.setup(state) + [inputs]:
                possible = {description.settle(vector, nodes) for nodes in possible}
                expected = None
                if len(possible) == 1:
                    expected = description.outputs_of(cell.State(vector, next(iter(possible))))
                steps.append((vector, expected))
    return steps


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*/liberty.toml")), ids=lambda path: path.parent.name)
def test_committed_model_follows_its_cell_description(path, tmp_path):
    description = cell.load(path)
    model = path.parent / f"{description.name}.v"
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
