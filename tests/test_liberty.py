from pathlib import Path

import pytest

from sbd.liberty import Library, LibertyError, number

CASE = Path(__file__).parent / "cases" / "liberty" / "tables.lib"
TEMPLATE_INDEX = 'index_1 ("0.05, 0.15") ;\n    index_2 ("0.005, 0.01, 0.015") ;'
ROWS = 'values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6") ;'


def library(tmp_path=None, change=None):
    if change is None:
        return Library(CASE)
    text = CASE.read_text()
    changed = change(text)
    assert changed != text, "the change does not apply to the case"
    path = tmp_path / "case.lib"
    path.write_text(changed)
    return Library(path)


def pin(found, name):
    return next(group for group in found.cell("probe_1").get_groups("pin") if group.args[0] == name)


def table(found, kind):
    return found.table(pin(found, "Y").get_groups("timing")[0].get_groups(kind)[0], kind)


# TABLE INDICES
def test_table_without_an_index_takes_its_template():
    rise = table(library(), "cell_rise")
    assert rise.indices == [[0.05, 0.15], [0.005, 0.01, 0.015]]
    assert rise.rows == [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]


def test_own_index_comes_before_the_template():
    fall = table(library(), "cell_fall")
    assert fall.slews == [0.02, 0.04]
    assert fall.loads == [0.005, 0.01, 0.015]


def test_load_first_template_turns_the_table():
    found = library()
    rise, transition = table(found, "cell_rise"), table(found, "rise_transition")
    assert transition.slews == rise.slews and transition.loads == rise.loads
    assert [transition.at(1, column) for column in range(3)] == [0.4, 0.5, 0.6]
    assert transition.at(0, 2) == rise.at(0, 2) == 0.3


def test_one_dimensional_table():
    found = library()
    power = found.table(pin(found, "A").get_groups("internal_power")[0].get_groups("fall_power")[0], "fall_power")
    assert power.slews == [0.05, 0.15]
    assert power.rows == [[0.001, 0.002]]
    with pytest.raises(LibertyError, match="fall_power: template passive_2 has no single capacitance variable"):
        power.loads


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(TEMPLATE_INDEX, TEMPLATE_INDEX.split("\n")[1].strip()),
     "cell_rise: no index_1 in the table or in its template delay_2x3"),
    (lambda text: text.replace('index_1 ("0.05, 0.15")', 'index_1 ("0.05, x")', 1),
     "cell_rise: index_1 is not a list of numbers"),
    (lambda text: text.replace('index_1 ("0.05, 0.15")', 'index_1 ("0.15, 0.05")', 1),
     r"cell_rise: index_1 \[0.15, 0.05\] does not increase"),
    (lambda text: text.replace('index_1 ("0.05, 0.15")', 'index_1 ("0.05, 0.05")', 1),
     r"cell_rise: index_1 \[0.05, 0.05\] does not increase"),
    (lambda text: text.replace(ROWS, ROWS.replace(") ;", ', "0.7, 0.8, 0.9") ;'), 1),
     "cell_rise: values are 3 by 3, the indices 2 by 3"),
    (lambda text: text.replace(ROWS, ROWS.replace("0.4, 0.5, 0.6", "0.4, 0.5"), 1),
     "cell_rise: values are 2 rows of unequal length, the indices 2 by 3"),
    (lambda text: text.replace(ROWS, ROWS.replace("0.2", "x"), 1), "cell_rise: values are missing or not numbers"),
    (lambda text: text.replace(ROWS, ROWS.replace("0.2", "nan"), 1), "cell_rise: values are missing or not numbers"),
    (lambda text: text.replace(ROWS, "", 1), "cell_rise: values are missing or not numbers"),
    (lambda text: text.replace("cell_rise (delay_2x3)", "cell_rise (delay_9x9)"),
     "cell_rise: template delay_9x9 is not in the library"),
])
def test_missing_or_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        table(library(tmp_path, change), "cell_rise")


# FILES AND CELLS
def test_missing_file_garbled_file_and_missing_cell_fail(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file not found"):
        Library(tmp_path / "absent.lib")
    with pytest.raises(LibertyError, match="not readable as Liberty"):
        library(tmp_path, lambda text: text.rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match="no cell probe_2"):
        library().cell("probe_2")


@pytest.mark.parametrize("value", [True, "0.1", float("nan"), float("inf")])
def test_number_refuses_what_is_no_plain_number(value):
    with pytest.raises(LibertyError, match="not a number"):
        number(value, "probe")


# CORNER CONDITIONS
NOM = "  nom_process : 1 ;\n  nom_temperature : 25 ;\n  nom_voltage : 1.2 ;\n"
GROUP = ("  operating_conditions (tt_1p20V_25C) {\n    process : 1 ;\n    temperature : 25 ;\n    voltage : 1.2 ;\n"
         "  }\n  default_operating_conditions : tt_1p20V_25C ;\n")


def test_conditions_come_from_the_header():
    assert library().conditions() == {"name": "tt_1p20V_25C", "process": 1.0, "voltage": 1.2, "temperature": 25.0}


def test_conditions_from_the_nom_attributes_alone(tmp_path):
    found = library(tmp_path, lambda text: text.replace(GROUP, "")).conditions()
    assert found == {"name": None, "process": 1.0, "voltage": 1.2, "temperature": 25.0}


def test_conditions_from_the_operating_conditions_alone(tmp_path):
    found = library(tmp_path, lambda text: text.replace(NOM, "")).conditions()
    assert found == {"name": "tt_1p20V_25C", "process": 1.0, "voltage": 1.2, "temperature": 25.0}


@pytest.mark.parametrize("nominal, operating", [("1.2", "1.1"), ("1.1", "1.2")])
def test_nom_and_operating_conditions_that_differ_fail(tmp_path, nominal, operating):
    def change(text):
        text = text.replace("nom_voltage : 1.2", f"nom_voltage : {nominal}")
        return text.replace("    voltage : 1.2", f"    voltage : {operating}")
    with pytest.raises(LibertyError, match=f"nom_voltage is {nominal} but operating conditions tt_1p20V_25C give "
                                           f"voltage {operating}"):
        library(tmp_path, change).conditions()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("  nom_voltage : 1.2 ;\n", "").replace("    voltage : 1.2 ;\n", ""),
     "no nom_voltage and no voltage in operating conditions"),
    (lambda text: text.replace("nom_voltage : 1.2", "nom_voltage : x1"), "nom_voltage is x1, not a number"),
    (lambda text: text.replace("    temperature : 25 ;", "    temperature : 25C ;"),
     r"operating_conditions \(tt_1p20V_25C\) temperature is 25.0C, not a number"),
    (lambda text: text.replace("default_operating_conditions : tt_1p20V_25C", "default_operating_conditions : ss"),
     "default_operating_conditions ss is not a group of the file"),
    (lambda text: text.replace(NOM, NOM + "  nom_voltage : 1.2 ;\n"), "nom_voltage is given 2 times"),
])
def test_missing_or_garbled_conditions_fail(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        library(tmp_path, change).conditions()


# PIN LIMITS
def limits(found):
    return {name: (found.limit(pin(found, name), "max_transition", name),
                   found.limit(pin(found, name), "max_capacitance", name)) for name in ("A", "B", "Y")}


def test_limits_the_pins_give_and_none_where_they_give_none():
    assert limits(library()) == {"A": (0.0966, None), "B": (None, None), "Y": (None, 0.18)}


def test_library_defaults_stand_in_for_a_limit_the_pin_does_not_give(tmp_path):
    found = library(tmp_path, lambda text: text.replace(NOM, NOM + "  default_max_transition : 0.5 ;\n"
                                                                  "  default_max_capacitance : 0.3 ;\n"))
    assert limits(found) == {"A": (0.0966, None), "B": (0.5, None), "Y": (0.5, 0.18)}


def test_limit_just_above_zero_is_read(tmp_path):
    found = library(tmp_path, lambda text: text.replace("max_transition : 0.0966", "max_transition : 1e-06"))
    assert limits(found)["A"] == (1e-06, None)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("max_transition : 0.0966", "max_transition : x1"), "A: max_transition is x1, not a num"),
    (lambda text: text.replace("max_transition : 0.0966", "max_transition : 0"), "A: max_transition is 0, not posit"),
    (lambda text: text.replace("max_capacitance : 0.18", "max_capacitance : -0.18"), "Y: max_capacitance is -0.18"),
    (lambda text: text.replace("max_transition : 0.0966 ;", "max_transition : 0.0966 ; max_transition : 0.1 ;"),
     "A: max_transition is given 2 times"),
    (lambda text: text.replace(NOM, NOM + "  default_max_transition : 0x5 ;\n"), "default_max_transition is 0x5"),
    (lambda text: text.replace("direction : input ;\n      capacitance : 0.003", "capacitance : 0.003"),
     "B: direction is None"),
])
def test_garbled_limit_fails(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        limits(library(tmp_path, change))
