from pathlib import Path

import pytest

from sbd.characterise import cell, constraint, deck, run
from sbd.characterise.constraint import (CONSTRAINT_SLEW, GLITCH_TOLERANCE, PUSH_OUT, ClockDeck, ConstraintDeck,
                                         Search)
from sbd.characterise.deck import Corner, MeasurementError

CASES = Path(__file__).parent / "cases" / "characterise"
NETLIST = CASES / "case_latch_1.spice"
CORNER = Corner("tt", "tt", 1.2, 25, "x.lib")
PORTS = ["D", "CK", "Q", "LACK", "VDD", "VSS"]
DELAY = 0.1  # ns, the made-up CK to Q delay of every working trial


def latch():
    return cell.load(CASES / "case_latch_1.toml", "case_latch_1")


def setup_deck(offsets=(0.1, 0.2), states=None):
    description = latch()
    setup = description.constraints[0]
    found = description.states_of(setup, "rise")
    return ConstraintDeck(description, CORNER, NETLIST, PORTS, "probe", "cell case_latch_1, setup_rising D->CK rise, "
                          "corner tt, round 0", setup, "rise", found if states is None else states, offsets)


def working(deck_found, delay=DELAY):
    """Values of a deck in which every trial works with the same delay."""
    vdd = CORNER.vdd
    values = {}
    for index, trial in enumerate(deck_found.trials):
        state = deck_found.states[trial.state]
        before = deck_found.cell.outputs_of(state.before)
        after = deck_found.cell.outputs_of(state.states[-1])
        for pin in deck_found.cell.outputs:
            values[f"w{index}{pin.lower()}"] = before[pin] * vdd
            values[f"f{index}{pin.lower()}"] = after[pin] * vdd
        for pin in state.judged:
            changes = deck_found.changes(state, pin)
            if not changes:
                values[f"hi{index}{pin.lower()}"] = before[pin] * vdd + 0.01
                values[f"lo{index}{pin.lower()}"] = before[pin] * vdd - 0.01
            for crossing, event in enumerate(changes, start=1):
                values[f"x{index}{pin.lower()}{crossing}"] = (trial.times[event] + delay) * 1e-9
    return values


def index_of(deck_found, state, offset):
    return next(index for index, trial in enumerate(deck_found.trials)
                if trial.state == state and trial.offset == offset)


# THE DECK
def test_both_pins_get_the_sign_off_edges_and_the_offsets_are_at_half_swing():
    found = setup_deck(states=None)
    text = found.text("x.spice")
    index = index_of(found, 0, 0.1)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("Vd_", "Vck_"))}
    times = {}
    for pin in ("d", "ck"):
        points = sources[f"V{pin}_{index}"].split("PWL(")[1].rstrip(")").split()
        stamps = [float(value.rstrip("n")) for value in points[0::2]]
        assert stamps[-1] - stamps[-2] == pytest.approx(CONSTRAINT_SLEW / 0.6)
        times[pin] = (stamps[-1] + stamps[-2]) / 2
    assert times["ck"] - times["d"] == pytest.approx(0.1)
    assert "Cq_0 q_0 0 0.001p" in text
    assert len(found.instances) == 2 * 3


def test_trials_that_work_pass():
    found = setup_deck()
    results = found.results(working(found))
    assert all(works for works, _ in results.values())
    assert set(results) == {(0, 0.1), (0, 0.2), (1, 0.1), (1, 0.2)}


@pytest.mark.parametrize("share", [PUSH_OUT - 0.001, -(PUSH_OUT - 0.001)])
def test_delay_just_inside_the_push_out_works(share):
    found = setup_deck()
    values = working(found)
    values[f"x{index_of(found, 0, 0.1)}q1"] += DELAY * share * 1e-9
    assert found.results(values)[(0, 0.1)][0]


@pytest.mark.parametrize("share", [PUSH_OUT + 0.001, -(PUSH_OUT + 0.001)])
def test_delay_just_past_the_push_out_fails(share):
    found = setup_deck()
    values = working(found)
    values[f"x{index_of(found, 0, 0.1)}q1"] += DELAY * share * 1e-9
    works, reason = found.results(values)[(0, 0.1)]
    assert not works and "Q moves" in reason


@pytest.mark.parametrize("moved, works", [(GLITCH_TOLERANCE - 0.001, True), (GLITCH_TOLERANCE + 0.001, False)])
def test_held_output_that_moves_past_the_glitch_tolerance_fails(moved, works):
    found = setup_deck()
    values = working(found)
    index = index_of(found, 1, 0.2)
    values[f"lo{index}q"] = (1 - moved) * CORNER.vdd
    assert found.results(values)[(1, 0.2)][0] is works


def test_wrong_final_level_fails():
    found = setup_deck()
    values = working(found)
    values[f"f{index_of(found, 0, 0.2)}q"] = 0.0
    works, reason = found.results(values)[(0, 0.2)]
    assert not works and reason == "Q ends at 0.000 vdd, not 1"


def test_missing_or_extra_crossing_fails():
    found = setup_deck()
    values = working(found)
    del values[f"x{index_of(found, 0, 0.1)}q1"]
    values[f"x{index_of(found, 0, 0.2)}q2"] = 9e-9
    results = found.results(values)
    assert results[(0, 0.1)] == (False, "Q crosses 0.5 vdd 0 times, not 1")
    assert results[(0, 0.2)] == (False, "Q crosses 0.5 vdd more than 1 times")


def test_reference_that_does_not_work_stops_the_run():
    found = setup_deck()
    values = working(found)
    values[f"f{index_of(found, 0, found.reference)}q"] = 0.0
    with pytest.raises(MeasurementError, match=r"cell case_latch_1, setup_rising D->CK rise, corner tt, round 0: "
                                               r"the reference run at 1 ns from D=0 CK=0 IQ=0 does not work"):
        found.results(values)


def test_reference_level_at_the_start_off_its_rail_stops_the_run():
    found = setup_deck()
    values = working(found)
    values[f"w{index_of(found, 1, 0.1)}q"] = 0.5
    with pytest.raises(MeasurementError, match="Q is at 0.417 vdd"):
        found.results(values)


def test_failed_crossing_measure_is_read_as_missing_but_other_errors_fail():
    found = setup_deck()
    lines = [f"{name} = {value:.9e}" for name, value in working(found).items() if name != "x1q1"]
    text = "\n".join(lines) + "\n"
    values = deck.parse_output(found, text, ["Error: measure  x1q1  when(WHEN) : out of interval"])
    assert "x1q1" not in values
    with pytest.raises(MeasurementError, match="ngspice reported an error"):
        deck.parse_output(found, text, ["Error: measure  x1q1  when(WHEN) : out of interval",
                                        "Error: no such vector q_9"])
    broken = "\n".join(line for line in lines if not line.startswith("f1q "))
    with pytest.raises(MeasurementError, match="measurement missing: f1q"):
        deck.parse_output(found, broken, [])


@pytest.mark.parametrize("time, level, expected", [
    (1.05, 1, [(0.0, 1), (1.0, 1), (1.075, 0.25), (1.15, 1)]),
    (1.2, 1, [(0.0, 1), (1.0, 1), (1.1, 0), (1.2, 0), (1.3, 1)]),
])
def test_ramp_that_starts_early_takes_over_where_the_lines_meet(time, level, expected):
    points = deck.join(deck.join([(0.0, 1)], 1.0, 0, 0.1), time, level, 0.1)
    assert [(round(stamp, 9), round(value, 9)) for stamp, value in points] == expected


# THE SEARCH
class Probe:
    """Stands in for a deck: its offsets, its side states and its label."""

    def __init__(self, offsets, positions):
        self.offsets = tuple(offsets)
        self.positions = positions
        self.label = "cell case_latch_1, setup_rising D->CK rise, corner tt, round 0"


def search():
    description = latch()
    return Search(description, CORNER, NETLIST, PORTS, "probe", description.constraints[0], "rise")


def answer(bounds, offsets, positions):
    """Results where each side state works from its own bound up."""
    return {(index, offset): (offset >= bounds[position], "" if offset >= bounds[position] else "late")
            for index, position in enumerate(positions) for offset in offsets}


def run_search(found, bounds):
    for _ in range(20):
        if found.value is not None:
            return found.value
        offsets = found.offsets()
        probe = Probe(offsets, list(found.running))
        found.update(probe, answer(bounds, offsets, probe.positions))
    raise AssertionError("the search did not stop")


@pytest.mark.parametrize("bounds", [[0.1234, 0.0312], [0.0312, 0.1234]])
def test_search_finds_the_worst_side_state_in_either_order(bounds):
    found = search()
    value = run_search(found, bounds)
    assert 0.1234 <= value <= 0.1234 * (1 + constraint.RESOLUTION) + 1e-12
    assert found.rounds <= 4


def test_search_drops_a_side_state_that_works_from_the_failing_bound():
    found = search()
    offsets = found.offsets()
    found.update(Probe(offsets, [0, 1]), answer([0.1234, 0.0312], offsets, [0, 1]))
    assert found.running == [0]
    assert found.low == 0.1 and found.high == 0.3


def test_search_of_a_negative_value():
    assert -0.0421 <= run_search(search(), [-0.0421, -0.2]) <= -0.0421 + constraint.FLOOR


def test_offset_that_works_below_a_failing_one_leaves_the_value_above_the_failure():
    found = search()
    offsets = found.offsets()
    results = answer([-0.1, -0.1], offsets, [0, 1])
    results[(0, 0.1)] = (False, "Q moves +1.17 ps against 109.43 ps")
    found.update(Probe(offsets, [0, 1]), results)
    assert found.low == 0.1 and found.high == 0.3
    assert found.worst == ("D=0 CK=0 IQ=0", "Q moves +1.17 ps against 109.43 ps")


def test_search_that_always_works_fails():
    found = search()
    offsets = found.offsets()
    with pytest.raises(MeasurementError, match="works at every offset down to -300 ps"):
        found.update(Probe(offsets, [0, 1]), answer([-1.0, -1.0], offsets, [0, 1]))


def test_search_that_never_works_fails():
    found = search()
    offsets = found.offsets()
    with pytest.raises(MeasurementError, match="fails at every offset up to 800 ps .*late"):
        found.update(Probe(offsets, [0, 1]), answer([0.9, 0.0], offsets, [0, 1]))


def test_search_stops_at_the_resolution():
    found = search()
    found.low, found.high, found.rounds = 0.2, 0.2 + 6 * 0.0005, 1
    found.failing = {0: (0.2, "late")}
    found.running = [0]
    offsets = found.offsets()
    found.update(Probe(offsets, [0]), answer([0.2 + 0.0001], offsets, [0]))
    assert found.value == pytest.approx(0.2005)
    assert found.deck() is None


# CLOCK AT ITS TOP SLEW
def clock_deck():
    description = latch()
    return ClockDeck(description, CORNER, NETLIST, PORTS, "probe",
                     "cell case_latch_1, CK rising at its max_transition, corner tt")


def quiet(found):
    values = {}
    for index, (position, _) in enumerate(found.trials):
        state, _, outputs = found.holds[position]
        for pin in outputs:
            level = found.cell.outputs_of(state)[pin] * CORNER.vdd
            values[f"hi{index}{pin.lower()}"] = level
            values[f"lo{index}{pin.lower()}"] = level
    return values


def test_clock_deck_runs_the_top_slew_at_every_load():
    found = clock_deck()
    assert len(found.instances) == 2 * 4
    text = found.text("x.spice")
    source = next(line for line in text.splitlines() if line.startswith("Vck_7 "))
    stamps = [float(value.rstrip("n")) for value in source.split("PWL(")[1].rstrip(")").split()[0::2]]
    assert stamps[-1] - stamps[-2] == pytest.approx(0.5 / 0.6)
    assert "Cq_7 q_7 0 0.108p" in text


@pytest.mark.parametrize("name, level", [("hi0q", GLITCH_TOLERANCE - 0.001), ("lo5q", 1 - GLITCH_TOLERANCE + 0.001)])
def test_clock_glitch_just_inside_the_tolerance_passes(name, level):
    found = clock_deck()
    values = quiet(found)
    values[name] = level * CORNER.vdd
    assert max(moved for *_, moved in found.results(values)) == pytest.approx(GLITCH_TOLERANCE - 0.001)


@pytest.mark.parametrize("name, level, state", [
    ("hi0q", GLITCH_TOLERANCE + 0.001, "D=0 CK=0 IQ=0"),
    ("lo5q", 1 - GLITCH_TOLERANCE - 0.001, "D=1 CK=0 IQ=1"),
])
def test_clock_glitch_just_past_the_tolerance_stops_the_run(name, level, state):
    found = clock_deck()
    values = quiet(found)
    values[name] = level * CORNER.vdd
    with pytest.raises(MeasurementError, match=f"cell case_latch_1, CK rising at its max_transition, corner tt: "
                                               f"Q leaves its rail by 0.101 vdd .* from {state}"):
        found.results(values)


def test_clock_deck_with_a_missing_value_fails():
    found = clock_deck()
    values = quiet(found)
    text = "\n".join(f"{name} = {value:.6e}" for name, value in values.items() if name != "lo3q")
    with pytest.raises(MeasurementError, match="measurement missing: lo3q"):
        deck.parse_output(found, text, [])


# ONE NGSPICE RUN
def test_setup_deck_runs_in_ngspice(tmp_path):
    description = latch()
    states = description.states_of(description.constraints[0], "rise")[:1]
    found = setup_deck(offsets=(-0.3, 0.5), states=states)
    outcome = run.run_deck(found, tmp_path, run.spiceinit())
    assert outcome.results == {(0, -0.3): (False, "Q ends at 0.000 vdd, not 1"), (0, 0.5): (True, "")}
