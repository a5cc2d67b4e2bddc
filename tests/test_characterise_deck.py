from pathlib import Path

import pytest

from sbd.characterise import cell, deck, run
from sbd.characterise.deck import RAIL_TOLERANCE, SLEWS, Corner, MeasurementError

CASES = Path(__file__).parent / "cases" / "characterise"
LABEL = "cell case_inv_1, arc A->Y fall, slew 0.0186 ns, corner tt"


def inverter():
    return cell.load(CASES / "case_inv_1.toml", "case_inv_1")


def fall_deck(netlist="case_inv_1.spice", corner=None):
    description = inverter()
    corner = corner or Corner("tt", "tt", 1.2, 25, "build/lib/case.lib")
    path = CASES / netlist
    arc = description.arcs[0]
    side = description.side_states(arc, "fall")[0]
    return deck.ArcDeck(description, corner, path, deck.subckt_ports(path, "case_inv_1"), "probe", LABEL,
                        arc, "fall", side, SLEWS[0])


def case_values(name="case_inv_1_fall.out"):
    fall = fall_deck()
    return fall, deck.parse_output(fall, (CASES / name).read_text(), [])


# DECK TEXT
def test_deck_has_models_corner_supply_and_one_thread():
    corner = Corner("ss", "ss", 1.08, 125, "build/lib/case.lib")
    text = fall_deck(corner=corner).text("../case_inv_1.spice")
    assert text.splitlines()[0] == f"* {LABEL}"
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".include ../case_inv_1.spice" in text
    assert ".temp 125" in text
    assert "Vdd_0 vdd_0 0 1.08" in text
    assert "set num_threads=1" in text
    assert "X4 a_4 y_4 vdd_4 0 case_inv_1" in text
    assert "Cy_4 y_4 0 0.18p" in text


def test_input_ramp_has_the_slew_from_20_to_80_percent():
    text = fall_deck().text("x.spice")
    source = next(line for line in text.splitlines() if line.startswith("Va_0 "))
    points = source.split("PWL(")[1].rstrip(")").split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    assert times[-1] - times[-2] == pytest.approx(SLEWS[0] / 0.6)


def test_subckt_ports_read_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* netlist\n.subckt two A B\n+ Y VDD VSS params: w=1\nR1 A Y 1k\n.ends\n")
    assert deck.subckt_ports(path, "two") == ["A", "B", "Y", "VDD", "VSS"]


def test_netlist_without_the_subckt_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(deck.DeckError, match="no .subckt case_inv_1"):
        deck.subckt_ports(path, "case_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="not found"):
        deck.subckt_ports(tmp_path / "absent.spice", "case_inv_1")


def test_port_that_is_no_pin_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt case_inv_1 A Y EN VDD VSS\n.ends\n")
    description = inverter()
    arc = description.arcs[0]
    with pytest.raises(deck.DeckError, match="port EN"):
        deck.ArcDeck(description, Corner("tt", "tt", 1.2, 25, "x"), path, deck.subckt_ports(path, "case_inv_1"),
                     "probe", LABEL, arc, "fall", description.side_states(arc, "fall")[0], SLEWS[0])


# NGSPICE OUTPUT
def test_case_output_gives_delays_slews_and_energies():
    fall, values = case_values()
    found = fall.results(values)
    assert found["delay"][0] == pytest.approx(0.02025711)
    assert found["transition"][4] == pytest.approx(0.8225823)
    assert found["delay"] == sorted(found["delay"])
    assert len(found["supply"]) == 5


def test_missing_measurement_names_cell_arc_and_corner():
    fall = fall_deck()
    text = (CASES / "case_inv_1_fall_missing.out").read_text()
    with pytest.raises(MeasurementError, match=r"cell case_inv_1, arc A->Y fall, .*corner tt: measurement missing: d3"):
        deck.parse_output(fall, text, ["Error: measure  d3  trig(TRIG) : out of interval"])


def test_garbled_measurement_names_cell_arc_and_corner():
    fall = fall_deck()
    text = (CASES / "case_inv_1_fall_garbled.out").read_text()
    with pytest.raises(MeasurementError, match=r"cell case_inv_1, arc A->Y fall, .*corner tt: garbled .* d2"):
        deck.parse_output(fall, text, [])


def test_empty_output_fails():
    with pytest.raises(MeasurementError, match="corner tt: measurement missing: d0"):
        deck.parse_output(fall_deck(), "", [])


def test_value_printed_twice_fails():
    text = (CASES / "case_inv_1_fall.out").read_text()
    text += "d1                  =  9.626538e-11\n"
    with pytest.raises(MeasurementError, match="d1 twice"):
        deck.parse_output(fall_deck(), text, [])


def test_nan_fails():
    text = (CASES / "case_inv_1_fall.out").read_text().replace("d4                  =  6.179797e-10",
                                                                 "d4                  =  nan")
    with pytest.raises(MeasurementError, match="d4 = nan"):
        deck.parse_output(fall_deck(), text, [])


def test_ngspice_error_fails_even_with_every_value():
    text = (CASES / "case_inv_1_fall.out").read_text()
    with pytest.raises(MeasurementError, match="corner tt: ngspice reported an error"):
        deck.parse_output(fall_deck(), text, ["Error: no such vector"])


# LIMITS
@pytest.mark.parametrize("name, rail", [("ae2y", 1.0), ("be2y", 0.0)])
def test_output_level_just_inside_the_limit_passes(name, rail):
    fall, values = case_values()
    values[name] = (rail + (RAIL_TOLERANCE - 0.001) * (1 if rail == 0 else -1)) * 1.2
    fall.results(values)


@pytest.mark.parametrize("name, rail", [("ae2y", 1.0), ("be2y", 0.0)])
def test_output_level_just_past_the_limit_fails(name, rail):
    fall, values = case_values()
    values[name] = (rail + (RAIL_TOLERANCE + 0.001) * (1 if rail == 0 else -1)) * 1.2
    with pytest.raises(MeasurementError, match=f"corner tt: Y is at .* vdd \\({name}\\)"):
        fall.results(values)


def test_slew_that_is_not_positive_fails():
    fall, values = case_values()
    values["s1"] = 0.0
    with pytest.raises(MeasurementError, match="slew s1"):
        fall.results(values)


def test_rising_load_charge_is_removed_from_the_energy():
    description = inverter()
    arc = description.arcs[0]
    path = CASES / "case_inv_1.spice"
    rise = deck.ArcDeck(description, Corner("tt", "tt", 1.2, 25, "x"), path, ["A", "Y", "VDD", "VSS"], "probe",
                        LABEL, arc, "rise", description.side_states(arc, "rise")[0], SLEWS[0])
    values = {"qe4": -1e-12, "ae4y": 0.0, "be4y": 1.2}
    assert rise.energy(values, 4, "e", rise.moves) == pytest.approx(1.2 - 0.18 * 1.2 * 1.2)
    fall, _ = case_values()
    values = {"qe4": -1e-12, "ae4y": 1.2, "be4y": 0.0}
    assert fall.energy(values, 4, "e", fall.moves) == pytest.approx(1.2)


def leakage_deck():
    description = inverter()
    path = CASES / "case_inv_1.spice"
    return deck.LeakageDeck(description, Corner("tt", "tt", 1.2, 25, "x"), path, ["A", "Y", "VDD", "VSS"],
                            "probe", "cell case_inv_1, leakage, corner tt")


def test_leakage_that_is_not_positive_fails():
    leakage = leakage_deck()
    values = {"leak0": -1e-10, "leak1": 1e-13, "b0y": 1.2, "b1y": 0.0}
    with pytest.raises(MeasurementError, match="leakage of A=1 .* not positive"):
        leakage.results(values)
    values["leak1"] = -1e-13
    assert [round(power, 3) for _, power in leakage.results(values)] == [120.0, 0.12]


def test_pin_charge_that_is_not_positive_fails():
    description = inverter()
    path = CASES / "case_inv_1.spice"
    state = description.rest_states()[0]
    pin = deck.PinDeck(description, Corner("tt", "tt", 1.2, 25, "x"), path, ["A", "Y", "VDD", "VSS"], "probe",
                       "cell case_inv_1, pin A (), corner tt", "A", state)
    values = {}
    for window, (before, after) in {"r": (1.2, 0.0), "f": (0.0, 1.2)}.items():
        for index in range(5):
            values |= {f"c{window}{index}": -2e-15 if window == "r" else 2e-15, f"q{window}{index}": -1e-15,
                       f"a{window}{index}y": before, f"b{window}{index}y": after}
    found = pin.results(values)
    assert found["rise"]["capacitance"][0] == pytest.approx(2e-15 / 1.2 * 1e12)
    assert not found["rise"]["passive"]
    values["cf3"] = -1e-18
    with pytest.raises(MeasurementError, match="input charge cf3"):
        pin.results(values)


# ONE NGSPICE RUN
def test_one_deck_runs_in_ngspice(tmp_path):
    outcome = run.run_deck(fall_deck(), tmp_path, run.spiceinit())
    delays = outcome.results["delay"]
    assert delays == sorted(delays) and 0 < delays[0] < delays[-1] < 2
    assert (tmp_path / "probe" / ".spiceinit").is_file()
    assert outcome.cpu > 0


def test_deck_that_ngspice_refuses_names_cell_arc_and_corner(tmp_path):
    with pytest.raises(MeasurementError, match=r"cell case_inv_1, arc A->Y fall, .*corner tt: .*unknown subckt"):
        run.run_deck(fall_deck("case_inv_1_nokit.spice"), tmp_path, run.spiceinit())


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(run.RunError, match="spiceinit"):
        run.spiceinit()


def test_failed_deck_stops_the_run_with_its_name(tmp_path):
    decks = [fall_deck(), fall_deck("case_inv_1_nokit.spice")]
    decks[1].folder = "refused"
    with pytest.raises(MeasurementError, match=r"cell case_inv_1, arc A->Y fall, .*corner tt: .*unknown subckt"):
        run.run_all(decks, tmp_path, 2)
