from pathlib import Path

import pytest

from sbd import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def probe(name="two_states.lib"):
    library = datasheet.read_library(CASES / name)
    return library, datasheet.find_cell(library, "probe_1")


def first_table():
    library, cell = probe()
    table = cell.get_groups("pin")[2].get_groups("timing")[0].get_groups("cell_rise")[0]
    return table, datasheet.templates(library)["delay_2x2"]


def test_midpoint_is_the_mean_of_the_four_corners():
    table, template = first_table()
    assert datasheet.lookup(table, 0.1, 0.01, template) == pytest.approx(0.040)
    assert datasheet.lookup(table, 0.05, 0.005, template) == pytest.approx(0.010)
    assert datasheet.lookup(table, 0.15, 0.015, template) == pytest.approx(0.070)


def test_point_just_outside_the_index_fails():
    table, template = first_table()
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.lookup(table, 0.151, 0.01, template)
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.lookup(table, 0.1, 0.0049, template)


@pytest.mark.parametrize("case", ["two_states.lib", "two_states_swapped.lib"])
def test_slowest_side_state_wins_in_either_order(case):
    library, cell = probe(case)
    worst = datasheet.worst_arcs(library, cell)
    arc = worst[("A", "Y", "rise")]
    assert arc["when"] == "!B"
    assert arc["delay"] == pytest.approx(0.030 + 0.040 * (0.0966 - 0.05) / 0.1)
    assert arc["slew"] == pytest.approx(0.02)


def test_worst_leakage_is_the_greatest_state():
    assert datasheet.worst_leakage(probe()[1]) == pytest.approx(2.5)


def test_missing_cell_and_missing_file_fail():
    library, _ = probe()
    with pytest.raises(datasheet.DatasheetError, match="no cell"):
        datasheet.find_cell(library, "probe_2")
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.read_library(CASES / "absent.lib")


def test_sheet_without_markers_fails(tmp_path):
    folder = tmp_path / "probe_1"
    folder.mkdir()
    sheet = folder / "datasheet.rst"
    sheet.write_text("probe_1\n=======\n\nNo tables here.\n")
    library, _ = probe()
    with pytest.raises(datasheet.DatasheetError, match="needs one"):
        datasheet.fill(sheet, {"tt": library}, {"tt": library}, tmp_path / "out.rst")


def test_sheet_gets_tables_between_its_markers(tmp_path):
    folder = tmp_path / "probe_1"
    folder.mkdir()
    sheet = folder / "datasheet.rst"
    sheet.write_text(f"probe_1\n=======\n\nText.\n\n{datasheet.START}\n{datasheet.END}\n\nAfter.\n")
    library, _ = probe()
    out = tmp_path / "out.rst"
    datasheet.fill(sheet, {"tt": library}, {"tt": library}, out)
    text = out.read_text()
    assert "Timing at 96.6 ps input transition (the second value of the kit's slew index) and 10 fF load" in text
    assert "   * - A to Y rise\n     - 48.6\n     - 20.0" in text
    assert text.endswith(f"{datasheet.END}\n\nAfter.\n")


def test_library_in_other_units_fails():
    with pytest.raises(datasheet.DatasheetError, match="leakage_power_unit"):
        datasheet.read_library(CASES / "nanowatt.lib")


def test_table_with_its_own_index_is_read_at_its_top():
    library, cell = probe("own_index.lib")
    arc = datasheet.worst_arcs(library, cell)[("A", "Y", "rise")]
    assert arc["delay"] == pytest.approx(0.060)
    assert arc["slew"] == pytest.approx(0.030)
    table = cell.get_groups("pin")[1].get_groups("timing")[0].get_groups("cell_rise")[0]
    with pytest.raises(datasheet.DatasheetError, match="outside the table index 0.0186 to 0.0966"):
        datasheet.lookup(table, 0.0967, datasheet.LOAD_PF, datasheet.templates(library)["delay_2x2"])
