import itertools
from pathlib import Path

import pytest

from benches import kit_compare as compare
from sbd.characterise import cell
from sbd.characterise.logic import Expression
from sbd.liberty import Library, attribute, text

CASES = Path(__file__).parent / "cases" / "kit_compare"
GATE = compare.Study(
    cell="case_gate_1",
    outputs=("Z",),
    composite=(
        ("case_nand2_1", {"A": "A", "B": "EN", "Y": "ZB"}),
        ("case_inv_1", {"A": "ZB", "Y": "Z"}),
    ),
    arcs=(
        compare.Arc("A", "Z", "rise", {"A": 0, "EN": 1}),
        compare.Arc("EN", "Z", "fall", {"A": 1, "EN": 1}, {"EN": 0}),
    ),
)


def case(name):
    return (CASES / name).read_text()


# MEASUREMENT LINES

def test_measurements_read():
    values = compare.read_measurements(case("measures.out"), compare.names(), "case")
    assert len(values) == 10
    assert values["delay_ours"] == 8.562164e-11
    assert values["charge_kit"] == -4.14561e-14
    assert values["after_ours"] == 3.554972e-08


@pytest.mark.parametrize("name", ["measures_missing.out", "measures_garbled.out", "measures_nan.out"])
def test_bad_measurement_fails(name):
    with pytest.raises(compare.ComparisonError, match="sbd_mdelay4_1 A to Z fall tt"):
        compare.read_measurements(case(name), compare.names(), "sbd_mdelay4_1 A to Z fall tt")


def test_figures_in_ps_and_fj():
    values = compare.read_measurements(case("measures.out"), compare.names(), "case")
    result = compare.figures(values, compare.Arc("A", "Z", "fall", {"A": 1}), 1.2, "case")
    assert result["ours"]["delay"] == pytest.approx(85.62164)
    assert result["kit"]["transition"] == pytest.approx(40.65893)
    assert result["ours"]["energy"] == pytest.approx(2.71822e-14 * 1.2 * 1e15)


def test_output_that_never_switched_fails():
    values = compare.read_measurements(case("measures.out"), compare.names(), "case")
    values["after_kit"] = 1.2
    with pytest.raises(compare.ComparisonError, match="kit Z is 1.2 V after"):
        compare.figures(values, compare.Arc("A", "Z", "fall", {"A": 1}), 1.2, "case")


def test_wrong_edge_fails():
    values = compare.read_measurements(case("measures.out"), compare.names(), "case")
    with pytest.raises(compare.ComparisonError, match="before the edge"):
        compare.figures(values, compare.Arc("A", "Z", "rise", {"A": 0}), 1.2, "case")


# RATIOS

def test_ratio_of_known_pair():
    assert compare.ratio(206.3, 153.7) == pytest.approx(1.3422, abs=1e-4)


@pytest.mark.parametrize("first, second", [(206.3, 153.7), (10.6, 19.9), (1.0, 3.0)])
def test_ratio_orders_are_reciprocal(first, second):
    assert compare.ratio(first, second) * compare.ratio(second, first) == pytest.approx(1.0)
    assert (compare.ratio(first, second) > 1) != (compare.ratio(second, first) > 1)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0)])
def test_ratio_of_non_positive_fails(first, second):
    with pytest.raises(compare.ComparisonError):
        compare.ratio(first, second)


# SITES

def test_sites_from_lef():
    lef = case("sites.lef")
    assert compare.sites(lef, "case_inv_1") == 3
    assert compare.sites(lef, "case_o21ai_1") == 5


@pytest.mark.parametrize("macro, message", [
    ("case_inv_1_tall", "row height"),
    ("case_no_size", "no SIZE"),
    ("case_part_site", "whole number"),
    ("case_absent", "no MACRO"),
])
def test_bad_macro_fails(macro, message):
    with pytest.raises(compare.ComparisonError, match=message):
        compare.sites(case("sites.lef"), macro)


def test_composite_text_counts_cells():
    listed, total = compare.composite_text(compare.STUDIES[0], [("sg13g2_inv_1", 3), ("sg13g2_and2_1", 5),
                                                               ("sg13g2_o21ai_1", 5), ("sg13g2_inv_1", 3)])
    assert listed == "two ``sg13g2_inv_1`` (3 sites each), one ``sg13g2_and2_1`` (5 sites) and one ``sg13g2_o21ai_1`` (5 sites)"
    assert total == 16


# NETLISTS AND DECKS

def test_composite_has_our_ports():
    ports = compare.cell_ports(case("gate.cdl"), GATE)
    netlist = compare.composite_netlist(GATE, ports, case("kit.spice"))
    assert netlist.splitlines() == [
        ".SUBCKT kit_case_gate_1 A EN Z VDD VSS",
        "X1 ZB A EN VDD VSS case_nand2_1",
        "X2 Z ZB VDD VSS case_inv_1",
        ".ENDS",
    ]


@pytest.mark.parametrize("connections, message", [
    ({"A": "ZB"}, "port Y is not connected"),
    ({"A": "ZB", "Y": "Z", "C": "EN"}, "no port C"),
])
def test_bad_composite_fails(connections, message):
    study = compare.Study("case_gate_1", ("Z",), (("case_inv_1", connections),), ())
    with pytest.raises(compare.ComparisonError, match=message):
        compare.composite_netlist(study, ["A", "EN", "Z", "VDD", "VSS"], case("kit.spice"))


def test_misspelt_net_fails():
    study = compare.Study("case_gate_1", ("Z",), (("case_nand2_1", {"A": "A", "B": "EN", "Y": "ZB"}),
                                                  ("case_inv_1", {"A": "ZBB", "Y": "Z"})), ())
    with pytest.raises(compare.ComparisonError, match="ZB, ZBB connected to one pin"):
        compare.composite_netlist(study, ["A", "EN", "Z", "VDD", "VSS"], case("kit.spice"))


def test_unused_port_fails():
    study = compare.Study("case_gate_1", ("Z",), (("case_nand2_1", {"A": "A", "B": "A", "Y": "ZB"}),
                                                  ("case_inv_1", {"A": "ZB", "Y": "Z"})), ())
    with pytest.raises(compare.ComparisonError, match="EN connected to one pin or none"):
        compare.composite_netlist(study, ["A", "EN", "Z", "VDD", "VSS"], case("kit.spice"))


def test_missing_kit_cell_fails():
    study = compare.Study("case_gate_1", ("Z",), (("case_xor2_1", {"A": "A"}),), ())
    with pytest.raises(compare.ComparisonError, match="case_xor2_1"):
        compare.composite_netlist(study, ["A", "EN", "Z", "VDD", "VSS"], case("kit.spice"))


def test_deck_drives_both_versions_alike():
    text = compare.deck(GATE, GATE.arcs[1], case("gate.cdl"), case("kit.spice"))
    assert "Xours a en z_ours vdd_ours 0 case_gate_1\n" in text
    assert "Xkit a en z_kit vdd_kit 0 kit_case_gate_1\n" in text
    assert "CZ_ours z_ours 0 10f\n" in text and "CZ_kit z_kit 0 10f\n" in text
    assert "VEN en 0 PWL(0 0 2e-10 0 3.61e-10 {vdd} 1e-09 {vdd} 1.161e-09 0)\n" in text
    assert "VA a 0 PWL(0 {vdd} 1e-09 {vdd})\n" in text


def test_ramp_is_the_slew_over_sixty_percent():
    assert compare.RAMP * 0.6 == pytest.approx(96.6e-12)
    assert compare.waveform(GATE.arcs[0], "A") == "PWL(0 0 1e-09 0 1.161e-09 {vdd})"


def test_arc_without_every_input_fails():
    arc = compare.Arc("A", "Z", "rise", {"A": 0})
    with pytest.raises(compare.ComparisonError, match="inputs are"):
        compare.deck(GATE, arc, case("gate.cdl"), case("kit.spice"))


def test_missing_output_port_fails():
    study = compare.Study("case_gate_1", ("Q",), GATE.composite, ())
    with pytest.raises(compare.ComparisonError, match="no port Q"):
        compare.cell_ports(case("gate.cdl"), study)


# DATASHEET SECTION

def test_section_inserted_once_before_compare_line():
    first = compare.write_section(case("sheet.rst"), ["New table"])
    assert first.count(compare.START_MARK) == 1 and first.count(compare.END_MARK) == 1
    assert first.index(compare.END_MARK) < first.index(".. compare with:")
    assert compare.write_section(first, ["New table"]) == first


def test_section_replaces_only_between_markers():
    old = case("sheet_section.rst")
    new = compare.write_section(old, ["New table"])
    head, tail = old.split(compare.START_MARK)[0], old.split(compare.END_MARK)[1]
    assert new.startswith(head) and new.endswith(tail)
    assert "An older run." not in new and "New table" in new


@pytest.mark.parametrize("name", ["sheet_duplicate.rst", "sheet_no_compare.rst"])
def test_bad_sheet_fails(name):
    with pytest.raises(compare.ComparisonError):
        compare.write_section(case(name), ["New table"])


def test_repeated_start_or_swapped_markers_fail():
    text = case("sheet_section.rst")
    start = f"{compare.START_MARK} {compare.MARK_NOTE}\n"
    with pytest.raises(compare.ComparisonError, match="found 2 and 1"):
        compare.write_section(text.replace(start, start + start), ["New table"])
    swapped = text.replace(start, "@").replace(f"{compare.END_MARK}\n", start).replace("@", f"{compare.END_MARK}\n")
    with pytest.raises(compare.ComparisonError, match="comes before"):
        compare.write_section(swapped, ["New table"])


def test_compare_line_must_list_the_composite():
    compare.check_compare_line(case("sheet.rst"), compare.STUDIES[1], "case")
    with pytest.raises(compare.ComparisonError, match="sg13g2_and2_1"):
        compare.check_compare_line(case("sheet.rst"), compare.STUDIES[0], "case")


def test_section_names_corners_and_ratios():
    figure = {"ours": {"delay": 200.0, "transition": 60.0, "energy": 10.0},
              "kit": {"delay": 100.0, "transition": 60.0, "energy": 20.0}}
    results = {("case_gate_1", arc.name, corner): figure for arc in GATE.arcs for corner in ("tt", "ss")}
    lines = compare.section(GATE, results, ["tt", "ss"], [("case_nand2_1", 4), ("case_inv_1", 3)], 8)
    text = "\n".join(lines)
    assert "tt (mos_tt, 1.20 V, 25 C)" in text and "ss (mos_ss, 1.08 V, 125 C)" in text
    assert "7 sites against our 8" in text
    assert "   * - EN to Z fall\n     - A 1\n     - ss\n     - 2.00\n     - 1.00\n     - 0.50" in text

def test_section_states_the_preset():
    figure = {"ours": {"delay": 1.0, "transition": 1.0, "energy": 1.0},
              "kit": {"delay": 1.0, "transition": 1.0, "energy": 1.0}}
    results = {("case_gate_1", arc.name, "tt"): figure for arc in GATE.arcs}
    text = "\n".join(compare.section(GATE, results, ["tt"], [("case_inv_1", 3)], 3))
    assert "EN is held at 0 until 200 ps" in text


# TABLE

def test_table_lines_up_a_long_arc_name(tmp_path, monkeypatch):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "case_inv_1.lef").write_text(case("sites.lef"))
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    study = compare.Study("case_inv_1", ("Z",), (("case_o21ai_1", {}),), (
        compare.Arc("A", "Z", "rise", {"A": 0}),
        compare.Arc("ENABLE_LONG", "Z", "fall", {"ENABLE_LONG": 1}),
    ))
    figure = {"ours": {"delay": 1.0, "transition": 1.0, "energy": 1.0},
              "kit": {"delay": 2.0, "transition": 2.0, "energy": 2.0}}
    results = {("case_inv_1", arc.name, "tt"): figure for arc in study.arcs}
    lines = compare.table([study], results, ["tt"], case("sites.lef"))
    rows = [line for line in lines if line.startswith("case_inv_1 ")]
    assert len(rows) == 2
    assert {line.index(" tt ") + 1 for line in rows} == {lines[2].index("corner")}


# COMMAND LINE

def test_datasheets_need_every_corner():
    with pytest.raises(SystemExit):
        compare.main(["--corner", "tt", "--write-datasheets"])

def test_main_fails_on_missing_cdl(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    assert compare.main(["--corner", "tt", "--work", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_composite_sites_from_kit_lef():
    lef = compare.read(compare.kit_root() / compare.KIT_LEF)
    totals = {study.cell: sum(width for _, width in compare.composite_sites(study, lef)) for study in compare.STUDIES}
    assert totals == {"sbd_pc_1": 16, "sbd_mdelay4_1": 28, "sbd_ack_1": 15}


# STUDIES AGAINST THE CELL DESCRIPTIONS
KIT_TYPICAL = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
ROOT = Path(__file__).resolve().parent.parent


def description(name):
    return cell.load(ROOT / "cells" / name / "liberty.toml")


def edge_of(described, arc):
    """Output level before and after the arc's input edge, from the state that the preset levels set."""
    def levels(values):
        return tuple(values[pin] for pin in described.inputs)

    def output(inputs, nodes):
        return described.outputs_of(cell.State(inputs, nodes))[arc.output]

    preset = levels(arc.levels | arc.preset)
    held = {described.settle(preset, nodes) for nodes in itertools.product((0, 1), repeat=len(described.nodes))}
    assert len(held) == 1, f"{arc.name}: the preset leaves the state open"
    start = levels(arc.levels)
    nodes = described.settle(start, held.pop())
    moved = levels(arc.levels | {arc.source: 1 - arc.levels[arc.source]})
    return output(start, nodes), output(moved, described.settle(moved, nodes))


@pytest.mark.parametrize("study", compare.STUDIES, ids=lambda study: study.cell)
def test_every_study_arc_is_an_edge_of_its_cell(study):
    described = description(study.cell)
    for arc in study.arcs:
        expected = (0, 1) if arc.edge == "rise" else (1, 0)
        assert edge_of(described, arc) == expected, arc.name


def test_an_arc_whose_side_inputs_hold_the_output_is_no_edge():
    held = compare.Arc("REQ", "ACK", "fall", {"LACK": 0, "REQ": 1, "PCDONE": 0, "RN": 1}, {"LACK": 1})
    assert edge_of(description("sbd_ack_1"), held) == (1, 1)


def test_an_arc_without_a_preset_that_sets_the_state_fails():
    open_start = compare.Arc("REQ", "ACK", "fall", {"LACK": 0, "REQ": 1, "PCDONE": 1, "RN": 1})
    with pytest.raises(AssertionError, match="leaves the state open"):
        edge_of(description("sbd_ack_1"), open_start)


@pytest.fixture(scope="module")
def kit_functions():
    """Output pin and Liberty function of each kit cell of the SBD_ACK composite."""
    library = Library(compare.kit_root() / KIT_TYPICAL)
    study = next(study for study in compare.STUDIES if study.cell == "sbd_ack_1")
    functions = {}
    for name, _ in study.composite:
        for pin in library.cell(name).get_groups("pin"):
            function = attribute(pin, "function", name)
            if function is not None:
                functions[name] = (text(pin.args[0]), Expression(text(function)))
    return functions


def settle_composite(study, functions, inputs, output):
    """Levels of the study's outputs once its kit cells agree, starting from the given output levels."""
    nets = dict(inputs) | dict(output)
    for _ in range(2 * len(study.composite) + 1):
        before = dict(nets)
        for name, connections in study.composite:
            pin, function = functions[name]
            values = {port: nets[net] for port, net in connections.items() if port != pin}
            nets[connections[pin]] = function.value(values)
        if nets == before:
            return {port: nets[port] for port in study.outputs}
    raise AssertionError(f"{study.cell} composite does not settle for {inputs}")


def test_ack_composite_has_the_function_of_the_cell(kit_functions):
    study = next(study for study in compare.STUDIES if study.cell == "sbd_ack_1")
    described = description("sbd_ack_1")
    checked = 0
    for vector in itertools.product((0, 1), repeat=len(described.inputs)):
        for state in ((0,), (1,)):
            expected = described.settle(vector, state)[0]
            got = settle_composite(study, kit_functions, zip(described.inputs, vector), {"ACK": state[0]})
            assert got == {"ACK": expected}, (vector, state)
            checked += 1
    assert checked == 32


def test_a_miswired_composite_differs_from_the_cell(kit_functions):
    study = next(study for study in compare.STUDIES if study.cell == "sbd_ack_1")
    swapped = compare.Study(study.cell, study.outputs, (
        ("sg13g2_nand2b_1", {"A_N": "PCDONE", "B": "REQ", "Y": "G"}),) + study.composite[1:], study.arcs)
    # REQ low with PCDONE high releases ACK in the cell, while the swapped gate keeps it.
    inputs = {"LACK": 0, "REQ": 0, "PCDONE": 1, "RN": 1}
    assert settle_composite(study, kit_functions, inputs, {"ACK": 1}) == {"ACK": 0}
    assert settle_composite(swapped, kit_functions, inputs, {"ACK": 1}) == {"ACK": 1}


# NGSPICE

def test_gate_against_its_composite(tmp_path):
    result = compare.measure(GATE, GATE.arcs[0], "tt", tmp_path, case("gate.cdl"), case("kit.spice"))
    for version in compare.VERSIONS:
        assert 20 < result[version]["delay"] < 300
        assert 10 < result[version]["transition"] < 200
        assert 1 < result[version]["energy"] < 100
    assert (tmp_path / "case_gate_1_a_z_rise_tt" / "deck.sp").is_file()
