from pathlib import Path

import pytest

from sbd import datasheet
from sbd.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "datasheet"


def probe(name="two_states.lib"):
    return datasheet.read_library(CASES / name)


def first_table(name="two_states.lib"):
    library = probe(name)
    timing = library.cell("probe_1").get_groups("pin")[2].get_groups("timing")[0]
    return library.table(timing.get_groups("cell_rise")[0], "cell_rise")


def test_midpoint_is_the_mean_of_the_four_corners():
    table = first_table()
    assert datasheet.lookup(table, 0.1, 0.01) == pytest.approx(0.040)
    assert datasheet.lookup(table, 0.05, 0.005) == pytest.approx(0.010)
    assert datasheet.lookup(table, 0.15, 0.015) == pytest.approx(0.070)


def test_point_just_outside_the_index_fails():
    table = first_table()
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.lookup(table, 0.151, 0.01)
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.lookup(table, 0.1, 0.0049)


@pytest.mark.parametrize("case", ["two_states.lib", "two_states_swapped.lib"])
def test_slowest_side_state_wins_in_either_order(case):
    worst = datasheet.worst_arcs(probe(case), "probe_1")
    arc = worst[("A", "Y", "rise")]
    assert arc["when"] == "!B"
    assert arc["delay"] == pytest.approx(0.030 + 0.040 * (0.0966 - 0.05) / 0.1)
    assert arc["slew"] == pytest.approx(0.02)


def test_worst_leakage_is_the_greatest_state():
    assert datasheet.worst_leakage(probe(), "probe_1") == pytest.approx(2.5)


def test_missing_cell_and_missing_file_fail():
    with pytest.raises(LibertyError, match="no cell probe_2"):
        datasheet.worst_leakage(probe(), "probe_2")
    with pytest.raises(LibertyError, match="not found"):
        datasheet.read_library(CASES / "absent.lib")


def test_library_in_other_units_fails():
    with pytest.raises(datasheet.DatasheetError, match="leakage_power_unit"):
        datasheet.read_library(CASES / "nanowatt.lib")


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, pf) ;", "capacitive_load_unit (1, ff) ;", "capacitive_load_unit is not"),
    ("capacitive_load_unit (1, pf) ;", "capacitive_load_unit (10, pf) ;", "capacitive_load_unit is not"),
    ("capacitive_load_unit (1, pf) ;", "", "capacitive_load_unit is not"),
    ('  time_unit : "1ns" ;\n', "", "time_unit is None"),
])
def test_missing_or_other_unit_fails(tmp_path, old, new, message):
    text = (CASES / "limits.lib").read_text()
    assert old in text
    (tmp_path / "case.lib").write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_library(tmp_path / "case.lib")


def test_table_with_its_own_index_is_read_at_its_top():
    arc = datasheet.worst_arcs(probe("own_index.lib"), "probe_1")[("A", "Y", "rise")]
    assert arc["delay"] == pytest.approx(0.060)
    assert arc["slew"] == pytest.approx(0.030)
    library = probe("own_index.lib")
    timing = library.cell("probe_1").get_groups("pin")[1].get_groups("timing")[0]
    table = library.table(timing.get_groups("cell_rise")[0], "cell_rise")
    with pytest.raises(datasheet.DatasheetError, match="outside the table index 0.0186 to 0.0966"):
        datasheet.lookup(table, 0.0967, datasheet.LOAD_PF)


# SHEETS
def sheet(tmp_path, text=None):
    folder = tmp_path / "probe_1"
    folder.mkdir(parents=True)
    path = folder / "datasheet.rst"
    path.write_text(text if text is not None else
                    f"probe_1\n=======\n\nText.\n\n{datasheet.START}\n{datasheet.END}\n\nAfter.\n")
    return path


def filled(tmp_path, tt="limits.lib", ss="limits_ss.lib"):
    out = tmp_path / "out.rst"
    libraries = {"tt": probe(tt), "ss": probe(ss)}
    datasheet.fill(sheet(tmp_path), libraries, libraries, out)
    return out.read_text()


def rows(text, title):
    """Rows of the list-table under a title line, each a list of its cells."""
    block = text.split(f"\n{title}\n", 1)[1].split("\n\n", 2)[1]
    found = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:]])
        else:
            found[-1].append(line.strip().removeprefix("- ").removeprefix("-"))
    return found


def test_sheet_without_markers_fails(tmp_path):
    path = sheet(tmp_path, "probe_1\n=======\n\nNo tables here.\n")
    library = probe("limits.lib")
    with pytest.raises(datasheet.DatasheetError, match="needs one"):
        datasheet.fill(path, {"tt": library}, {"tt": library}, tmp_path / "out.rst")


def test_sheet_gets_tables_between_its_markers(tmp_path):
    text = filled(tmp_path)
    assert "Timing at 96.6 ps input transition (the second value of the kit's slew index) and 10 fF load" in text
    assert rows(text, "Timing at 96.6 ps input transition (the second value of the kit's slew index) and 10 fF load, "
                      "the slowest side state of each arc")[1] == ["A to Y rise", "38.6", "38.6", "10.0", "10.0"]
    assert text.endswith(f"{datasheet.END}\n\nAfter.\n")


def test_corners_come_from_each_liberty_header(tmp_path):
    assert rows(filled(tmp_path), "Corners, from the header of each Liberty file") == [
        ["Corner", "Operating conditions", "Process factor", "Voltage (V)", "Temperature (C)"],
        ["tt", "tt_1p20V_25C", "1", "1.2", "25"],
        ["ss", "ss_1p08V_125C", "1", "1.08", "125"],
    ]


def test_pin_limits_are_those_of_the_liberty_and_none_where_it_gives_none(tmp_path):
    assert rows(filled(tmp_path), "Pin limits, none where the Liberty file gives none") == [
        ["Pin", "Direction", "Max transition tt (ps)", "Max transition ss (ps)", "Max capacitance tt (fF)",
         "Max capacitance ss (fF)"],
        ["A", "input", "96.6", "80.0", "none", "none"],
        ["B", "input", "none", "none", "none", "none"],
        ["Y", "output", "none", "none", "180.0", "150.0"],
    ]


def test_timing_without_a_related_pin_fails(tmp_path):
    text = (CASES / "limits.lib").read_text()
    assert 'related_pin : "A" ;\n' in text
    (tmp_path / "case.lib").write_text(text.replace('related_pin : "A" ;\n', ""))
    with pytest.raises(datasheet.DatasheetError, match="pin Y has a timing group with no related_pin"):
        datasheet.worst_arcs(datasheet.read_library(tmp_path / "case.lib"), "probe_1")


def test_garbled_limit_fails(tmp_path):
    with pytest.raises(LibertyError, match=r"pin A: max_transition is 0.09x6, not a number"):
        filled(tmp_path, ss="limits_garbled.lib")


def test_library_without_corner_conditions_fails(tmp_path):
    with pytest.raises(LibertyError, match="no nom_process and no process in operating conditions"):
        filled(tmp_path, ss="two_states.lib")


def test_corners_with_other_pins_fail(tmp_path):
    pin_b = "    pin (B) { direction : input ; capacitance : 0.003 ; }\n"
    text = (CASES / "limits_ss.lib").read_text().replace(pin_b, "")
    (tmp_path / "other.lib").write_text(text)
    libraries = {"tt": probe("limits.lib"), "ss": datasheet.read_library(tmp_path / "other.lib")}
    with pytest.raises(datasheet.DatasheetError, match=r"pins with a capacitance differ between corners: \['A', 'B'\]"):
        datasheet.fill(sheet(tmp_path), libraries, libraries, tmp_path / "out.rst")


def test_command_reports_a_garbled_limit(tmp_path, capsys, monkeypatch):
    for corner, case in (("tt", "limits.lib"), ("ss", "limits_garbled.lib")):
        kit = tmp_path / "kit" / datasheet.KIT_LIBS[corner]
        kit.parent.mkdir(parents=True, exist_ok=True)
        kit.write_text((CASES / case).read_text())
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    sheet(tmp_path / "cells")
    arguments = ["--lib", f"tt={CASES / 'limits.lib'}", "--lib", f"ss={CASES / 'limits_ss.lib'}",
                 "--kit-root", str(tmp_path / "kit"), "--out", str(tmp_path / "out"), "probe_1"]
    assert datasheet.main(arguments) == 0
    assert (tmp_path / "out" / "probe_1.rst").is_file()
    arguments[3] = f"ss={CASES / 'limits_garbled.lib'}"
    assert datasheet.main(arguments) == 1
    assert "max_transition is 0.09x6, not a number" in capsys.readouterr().err


# TIMING CHECKS
CHECK_CASES = Path(__file__).parent / "cases" / "liberty"


def test_timing_checks_are_read_per_pin_edge_and_kind():
    library = datasheet.Library(CHECK_CASES / "latch.lib")
    assert datasheet.constraints(library, "sbd_latch_1") == {
        ("D", "CK", "setup_rising", "rise"): 0.042,
        ("D", "CK", "setup_rising", "fall"): 0.071,
        ("D", "CK", "hold_rising", "rise"): 0.013,
        ("D", "CK", "hold_rising", "fall"): 0.009,
    }


@pytest.mark.parametrize("name, message", [("latch_two_values.lib", "is not one value"),
                                           ("latch_garbled.lib", "not a list of numbers")])
def test_timing_check_that_is_not_one_number_fails(name, message):
    library = datasheet.Library(CHECK_CASES / name)
    with pytest.raises(LibertyError, match=message):
        datasheet.constraints(library, "sbd_latch_1")
