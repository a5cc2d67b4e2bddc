import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sbd.characterise import cell
from sbd.characterise.deck import LOADS, SLEWS, Corner
from sbd.characterise.liberty import CellTables, Writer, condition_name, write

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
CORNER = Corner("ss", "ss", 1.08, 125, "build/lib/sg13g2_sbd_ss_1p08V_125C.lib")


def grid(base, slews, loads=LOADS):
    return [[base + slew + 2 * load for load in loads] for slew in slews]


def made_up(description, area):
    tables = CellTables(description, area)
    tables.leakage = [(description.condition(state), 100.0 + index)
                      for index, state in enumerate(description.rest_states())]
    for pin in description.inputs:
        tables.capacitance[pin] = {"rise": 0.002, "fall": 0.0022}
        tables.passive[pin] = {edge: [0.001] * len(description.slews) for edge in description.passive_edges(pin)}
    for arc in description.arcs:
        tables.arcs.append((arc, {edge: {key: grid(base, description.slews, description.loads) for key, base in
                                         (("delay", 0.1), ("transition", 0.02), ("energy", 0.003))}
                                  for edge in arc.edges}))
    for position, constraint in enumerate(description.constraints):
        tables.constraints.append((constraint, {edge: 0.01 * (position + 1) + (0.001 if edge == "fall" else 0)
                                                for edge in constraint.edges}))
    return tables


@pytest.fixture
def library(tmp_path):
    cells = [made_up(cell.load(ROOT / "cells" / "sbd_pc_1" / "liberty.toml"), 30.8448),
             made_up(cell.load(CASES / "case_inv_1.toml", "case_inv_1"), 5.4432),
             made_up(cell.load(CASES / "case_inv_1_slews.toml", "case_inv_2"), 5.4432)]
    return write(tmp_path / "case.lib", CORNER, cells)


def test_condition_name_follows_the_kit():
    assert condition_name(CORNER) == "ss_1p08V_125C"
    assert condition_name(Corner("tt", "tt", 1.2, 25, "")) == "tt_1p20V_25C"
    assert condition_name(Corner("ff", "ff", 1.32, -40, "")) == "ff_1p32V_m40C"


def test_second_reader_finds_the_written_values(library):
    parsed = parse_liberty(library.read_text())
    assert parsed.args == ["sg13g2_sbd_ss_1p08V_125C"]
    cells = {group.args[0]: group for group in parsed.get_groups("cell")}
    assert set(cells) == {"sbd_pc_1", "case_inv_1", "case_inv_2"}
    pc = cells["sbd_pc_1"]
    assert float(pc["area"]) == pytest.approx(30.8448)
    assert len(pc.get_groups("leakage_power")) == 9
    pins = {pin.args[0]: pin for pin in pc.get_groups("pin")}
    assert float(pins["REQ"]["capacitance"]) == pytest.approx(0.0021)
    assert pins["REQ"].get_groups("internal_power")[0].get_groups("fall_power")
    timings = pins["PC"].get_groups("timing")
    assert [timing["related_pin"].value for timing in timings] == ["REQ", "ACK", "RN"]
    assert timings[0]["when"].value == "!ACK&RN"
    assert not timings[0].get_groups("cell_fall")
    values = timings[1].get_groups("cell_fall")[0].get_array("values")
    assert values[4][4] == pytest.approx(0.1 + SLEWS[4] + 2 * LOADS[4])
    assert pc.get_groups("statetable")[0].args == ["REQ ACK RN", "IQ"]
    inverter_pins = {pin.args[0]: pin for pin in cells["case_inv_1"].get_groups("pin")}
    assert inverter_pins["Y"]["function"].value == "!A"


def indices(group):
    return [list(group.get_array(key)[0]) for key in ("index_1", "index_2") if group[key] is not None]


def test_tables_of_a_cell_carry_its_own_slew_index(library):
    parsed = parse_liberty(library.read_text())
    templates = parsed.get_groups("lu_table_template") + parsed.get_groups("power_lut_template")
    assert [indices(template)[0] for template in templates] == [pytest.approx(SLEWS)] * 3
    cells = {group.args[0]: group for group in parsed.get_groups("cell")}
    for name, slews in (("case_inv_1", SLEWS), ("case_inv_2", (0.0186, 0.0576, 0.0966))):
        output = {pin.args[0]: pin for pin in cells[name].get_groups("pin")}["Y"]
        input_pin = {pin.args[0]: pin for pin in cells[name].get_groups("pin")}["A"]
        assert float(input_pin["max_transition"]) == slews[-1]
        tables = [table for group in output.get_groups("timing") + output.get_groups("internal_power")
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                               "fall_power")
                  for table in group.get_groups(kind)]
        assert len(tables) == 6
        for table in tables:
            assert indices(table) == [pytest.approx(slews), pytest.approx(LOADS)]
            assert table.get_array("values").shape == (len(slews), len(LOADS))
    pc = {pin.args[0]: pin for pin in cells["sbd_pc_1"].get_groups("pin")}
    passive = pc["REQ"].get_groups("internal_power")[0].get_groups("fall_power")[0]
    assert indices(passive) == [pytest.approx(SLEWS)]


@pytest.mark.parametrize("rows", [[[1.0, 2.0]] * 2, [[1.0, 2.0, 3.0]] * 4, [[1.0, 2.0, 3.0]] * 2 + [[1.0, 2.0]]])
def test_table_that_does_not_fit_its_indices_fails(rows):
    with pytest.raises(ValueError, match="does not fit 3 rows of 3"):
        Writer().table("cell_rise", "delay_5x5", rows, (0.0186, 0.0576, 0.0966), (0.001, 0.0234, 0.0648))


def test_opensta_reads_it_with_no_warning(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell sg13g2_sbd_ss_1p08V_125C/sbd_pc_1\n"
                      f"report_lib_cell sg13g2_sbd_ss_1p08V_125C/case_inv_2\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "ACK -> PC" in output
    assert "A -> Y" in output


def test_opensta_warning_would_be_seen(library, tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(library.read_text().replace("timing_sense : positive_unate;", "timing_sense : sideways;", 1))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {broken}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert "warning" in (result.stdout + result.stderr).lower()


# DONT USE
def test_every_cell_is_dont_use_unless_its_description_says_otherwise(tmp_path):
    usable = tmp_path / "case_inv_3.toml"
    usable.write_text("dont_use = false\n" + (CASES / "case_inv_1.toml").read_text())
    cells = [made_up(cell.load(ROOT / "cells" / "sbd_pc_1" / "liberty.toml"), 30.8448),
             made_up(cell.load(usable, "case_inv_3"), 5.4432)]
    parsed = parse_liberty(write(tmp_path / "case.lib", CORNER, cells).read_text())
    found = {group.args[0]: group for group in parsed.get_groups("cell")}
    assert found["sbd_pc_1"]["dont_use"] == "true"
    assert found["case_inv_3"]["dont_use"] is None


def test_dont_use_that_is_not_a_flag_fails(tmp_path):
    garbled = tmp_path / "case_inv_4.toml"
    garbled.write_text('dont_use = "yes"\n' + (CASES / "case_inv_1.toml").read_text())
    with pytest.raises(cell.CellError, match="'dont_use' must be true or false"):
        cell.load(garbled, "case_inv_4")


# FLIP-FLOP
@pytest.fixture
def flipflop(tmp_path):
    tables = made_up(cell.load(CASES / "case_latch_1.toml", "case_latch_1"), 20.3)
    hold = tables.constraints[1]
    tables.constraints[1] = (hold[0], {"rise": 0.02, "fall": -0.0421296})
    return write(tmp_path / "latch.lib", CORNER, [tables])


def test_flipflop_has_its_ff_group_clock_edge_and_constraints(flipflop):
    parsed = parse_liberty(flipflop.read_text())
    found = parsed.get_groups("cell")[0]
    ff = found.get_groups("ff")[0]
    assert ff.args == ["IQ", "IQN"]
    assert ff["clocked_on"].value == "CK" and ff["next_state"].value == "D"
    pins = {pin.args[0]: pin for pin in found.get_groups("pin")}
    assert pins["CK"]["clock"] == "true"
    assert float(pins["CK"]["max_transition"]) == 0.5
    clock = pins["Q"].get_groups("timing")[0]
    assert clock["timing_type"] == "rising_edge" and clock["timing_sense"] == "non_unate"
    assert indices(clock.get_groups("cell_rise")[0]) == [pytest.approx((0.0186, 0.0966, 0.213, 0.3294, 0.5)),
                                                         pytest.approx((0.001, 0.0234, 0.0648, 0.108))]
    assert float(pins["Q"]["max_capacitance"]) == 0.108
    checks = {timing["timing_type"]: timing for timing in pins["D"].get_groups("timing")}
    assert set(checks) == {"setup_rising", "hold_rising"}
    assert all(timing["related_pin"].value == "CK" for timing in checks.values())
    setup = checks["setup_rising"]
    assert setup.get_groups("rise_constraint")[0].args == ["scalar"]
    assert float(setup.get_groups("rise_constraint")[0].get_array("values")[0][0]) == pytest.approx(0.01)
    assert float(setup.get_groups("fall_constraint")[0].get_array("values")[0][0]) == pytest.approx(0.011)
    hold = checks["hold_rising"].get_groups("fall_constraint")[0]
    assert float(hold.get_array("values")[0][0]) == pytest.approx(-0.0421296)


def test_opensta_reads_the_flipflop_with_no_warning(flipflop, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {flipflop}\nreport_lib_cell sg13g2_sbd_ss_1p08V_125C/case_latch_1\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    for line in ("CK -> D", "setup", "hold", "CK -> Q", "Reg Clk to Q", "CK -> LACK", "D -> LACK"):
        assert line in output, output


def test_yosys_reads_the_flipflop_with_no_warning(flipflop):
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {flipflop}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 1 cell types from liberty file." in output


def test_yosys_warning_would_be_seen(flipflop, tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(flipflop.read_text().replace('next_state : "D";', 'next_state : "D &";'))
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {broken}"], capture_output=True, text=True)
    output = (result.stdout + result.stderr).lower()
    assert result.returncode != 0 or "warning" in output or "error" in output
