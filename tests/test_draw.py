import pytest

from sbd import rules as rule_table
from sbd.build import draw, library
from sbd.draw import Cell, Row

CELL_SCRIPT = '''
from sbd.draw import Cell, Row


def draw(rules=None):
    cell = Cell("probe_metal2", rules)
    row = Row(cell)
    row.diff("VSS", "VDD")
    row.gate("A", 0.5, 0.5)
    row.diff("Y", "Y")
    cell.frame(row.sites(row.place()))
    row.draw_devices()
    cell.box("Metal2", 0.2, 1.5, 0.8, 1.7)
    return cell
'''


def new_row(rules=None):
    return Row(Cell("probe", rules or rule_table.load()))


def stack(rules=None, nets=("A", "B", "C")):
    row = new_row(rules)
    row.diff("VSS", None)
    gates = []
    for index, net in enumerate(nets):
        gates.append(row.gate(net, 0.5, 0.0))
        if index < len(nets) - 1:
            row.diff(None, None)
    row.diff("Y", None)
    row.place()
    return row, gates


# PITCHES
def test_series_gates_sit_at_the_uncontacted_pitch():
    row, gates = stack()
    r = row.rules
    pitch = r.gate_length + r.gate_space
    assert gates[1].x - gates[0].x == pytest.approx(pitch)
    assert gates[2].x - gates[1].x == pytest.approx(pitch)


def test_gate_space_moves_the_series_gates(tmp_path):
    from tests.test_rules import edited_table
    before = stack()[1]
    after = stack(edited_table(tmp_path, "gate_space", 0.20))[1]
    assert (after[2].x - after[0].x) - (before[2].x - before[0].x) == pytest.approx(2 * 0.02)


def test_a_contact_between_gates_opens_the_pitch():
    row = new_row()
    row.diff("VSS", "VDD")
    first = row.gate("A", 0.5, 0.5)
    row.diff("Y", None)
    second = row.gate("B", 0.5, 0.5)
    row.diff(None, "Y")
    row.place()
    r = row.rules
    assert second.x - first.x == pytest.approx(r.gate_length + 2 * r.contact_to_gate + r.contact_size)


def test_a_series_stack_draws_one_diffusion_with_contacts_at_its_ends_only():
    import klayout.db as db
    row, gates = stack()
    row.cell.frame(row.sites(row.place()))
    row.draw_devices()
    active = db.Region(row.cell.top.shapes(row.cell.layer["Activ"])).merged()
    inside = active & db.Region(db.Box(1, 300, row.cell.width * 1000 - 1, 3480))
    assert inside.count() == 1
    contacts = db.Region(row.cell.top.shapes(row.cell.layer["Cont"])) & inside
    assert contacts.count() == 2


def test_an_uncontacted_diffusion_end_fails():
    row = new_row()
    row.diff(None, "VDD")
    row.gate("A", 0.5, 0.5)
    row.diff("Y", "Y")
    row.place()
    with pytest.raises(ValueError, match="has no contact"):
        row.draw_devices()


# WIDTHS
def test_width_at_the_row_limit_is_taken_and_one_step_over_fails():
    row = new_row()
    limit = row.rules.nmos_max_width
    row.gate("G", limit, 0.5)
    with pytest.raises(ValueError, match="over the row limit"):
        row.gate("G", limit + row.rules.grid, 0.5)
    with pytest.raises(ValueError, match="over the row limit"):
        row.gate("G", 0.5, row.rules.pmos_max_width + row.rules.grid)


def test_row_limits_are_those_of_the_kit_one_x_cells():
    rules = rule_table.load()
    assert rules.nmos_max_width == pytest.approx(0.74)
    assert rules.pmos_max_width == pytest.approx(1.12)


# COLUMN ORDER
def test_gate_without_diffusion_on_both_sides_fails():
    row = new_row()
    row.diff("A", "A")
    row.gate("G", 0.4, 0.6)
    with pytest.raises(ValueError, match="start and end with a diffusion"):
        row.place()


def test_two_gates_side_by_side_fail():
    row = new_row()
    row.diff("A", "A")
    row.gate("G", 0.4, 0.6)
    row.gate("H", 0.4, 0.6)
    row.diff("B", "B")
    with pytest.raises(ValueError, match="two gate columns"):
        row.place()


# TRACK GRID
def test_aligned_column_lands_on_the_vertical_track_grid():
    row = new_row()
    row.diff("A", "A")
    gate = row.gate("G", 0.4, 0.6)
    row.diff("B", "B")
    row.place(align={gate: 0.11})
    pitch = row.rules.track_pitch_x
    assert (gate.x + 0.11) / pitch == pytest.approx(round((gate.x + 0.11) / pitch))


def test_alignment_is_taken_up_at_the_gap_not_inside_a_diffusion():
    row = new_row()
    first = row.diff("A", "A")
    gate = row.gate("G", 0.4, 0.6)
    second = row.diff("B", "B")
    row.gap()
    third = row.diff("C", "C")
    other = row.gate("H", 0.4, 0.6)
    fourth = row.diff("D", "D")
    row.place(align={fourth: 0.0})
    assert second.x - first.x == pytest.approx(2 * row.contact_step)
    assert fourth.x - third.x == pytest.approx(2 * row.contact_step)
    assert third.x - second.x > row.break_step
    assert fourth.x / row.rules.track_pitch_x == pytest.approx(round(fourth.x / row.rules.track_pitch_x))


# SPACES
def spaced(width):
    row = new_row()
    first = row.diff("A", "A")
    row.gate("G", 0.4, 0.6)
    row.space(width)
    last = row.diff("B", "B")
    row.place()
    return last.x - first.x


def test_a_space_with_a_width_moves_the_columns_after_it_by_that_width():
    assert spaced(0.17) - spaced(0.0) == pytest.approx(0.17)
    assert spaced(0.0) == pytest.approx(2 * new_row().contact_step)


def test_a_negative_space_fails():
    with pytest.raises(ValueError, match="a space of -0.01 um"):
        new_row().space(-0.01)


# PINS
def test_a_pin_block_gives_two_landings_and_ends_half_a_pin_width_past_them(tmp_path):
    import klayout.db as db
    from pathlib import Path
    from sbd import lef
    cell = Cell("probe", rule_table.load())
    cell.frame(4)
    row = Row(cell)
    row.pin_block("A", 0.48, row.track(3), row.track(4))
    row.pin_block("Y", 1.44, row.track(2), row.track(4))
    pins = db.Region(cell.top.shapes(cell.layer["Metal1.pin"]))
    first = [polygon.bbox() for polygon in pins.each() if polygon.bbox().center().x == 480][0]
    assert first.height() == round((row.track(4) - row.track(3) + row.pin_width) * 1000)
    assert first.width() == round(2 * row.pin_end * 1000)
    path = tmp_path / "probe.gds"
    cell.write(path)
    text = lef.abstract(path, Path(__file__).parent / "cases" / "lef" / "probe.cdl")
    assert lef.landings(text, rule_table.load())["probe"] == {"A": 2, "Y": 3}


# POLY CONTACTS
def test_a_poly_contact_one_step_past_its_reach_fails():
    row = new_row()
    row.diff("A", "A")
    gate = row.gate("G", 0.4, 0.6)
    row.diff("B", "B")
    row.place()
    row.poly_contact(gate, 1.68, row.reach_offset)
    with pytest.raises(ValueError, match="reaches the next gate"):
        row.poly_contact(gate, 1.68, row.reach_offset + row.rules.grid)
    with pytest.raises(ValueError, match="reaches the next gate"):
        row.poly_contact(gate, 1.68, -row.reach_offset - row.rules.grid)


# METAL2
def test_a_cell_with_metal2_outside_a_pin_fails_and_is_named(tmp_path):
    script = tmp_path / "layout.py"
    script.write_text(CELL_SCRIPT)
    with pytest.raises(SystemExit, match="probe_metal2: Metal2 outside a pin"):
        draw("probe_metal2", {"script": str(script)}, rule_table.load())


def test_a_metal2_pin_is_allowed(tmp_path):
    script = tmp_path / "layout.py"
    script.write_text(CELL_SCRIPT.replace('cell.box("Metal2", 0.2, 1.5, 0.8, 1.7)',
                                          'cell.pin("VREF", 0.2, 1.5, 0.8, 1.7, metal="Metal2")'))
    assert draw("probe_metal2", {"script": str(script)}, rule_table.load()).name == "probe_metal2"


@pytest.mark.parametrize("name", list(library()))
def test_no_library_cell_draws_metal2(name):
    cell = draw(name, library()[name], rule_table.load())
    assert db_region(cell, "Metal2").is_empty()


def db_region(cell, key):
    import klayout.db as db
    return db.Region(cell.top.shapes(cell.layer[key]))


# CONTACTS
def test_one_contact_more_than_fits_fails():
    row = new_row()
    r = row.rules
    fits = int((0.5 - 2 * r.contact_activ_enclosure + r.contact_space) / (r.contact_size + r.contact_space))
    row.diff("A", "VDD", nmos_contacts=fits)
    row.gate("G", 0.5, 0.5)
    row.diff("B", "VDD", nmos_contacts=fits + 1)
    row.cell.frame(row.sites(row.place()))
    with pytest.raises(ValueError, match=f"{fits + 1} contacts do not fit"):
        row.draw_devices()


def test_unknown_contact_place_fails():
    with pytest.raises(ValueError, match="not low, centre or high"):
        new_row().diff("A", "A", nmos_place="middle")


# WIDTH STEPS
@pytest.mark.parametrize("widths", [(0.74, 0.50), (0.50, 0.74)])
def test_a_width_step_clears_the_narrower_gate_and_its_contacts_stay_inside(widths):
    import klayout.db as db
    row = new_row()
    row.diff("A", None)
    first = row.gate("G", widths[0], 0.0)
    middle = row.diff("B", None, nmos_place="high")
    second = row.gate("H", widths[1], 0.0)
    row.diff("C", None)
    row.cell.frame(row.sites(row.place()))
    row.draw_devices()
    r = row.rules
    narrow = min(widths)
    active = db.Region(row.cell.top.shapes(row.cell.layer["Activ"])).merged()
    above = round((row.nmos_bottom + narrow) * 1000)
    wide_part = (active & db.Region(db.Box(0, above, round(row.cell.width * 1000), 3000))).bbox()
    narrow_gate = second if widths[1] < widths[0] else first
    gap = (narrow_gate.x - r.gate_length / 2) * 1000 - wide_part.right if narrow_gate is second \
        else wide_part.left - (narrow_gate.x + r.gate_length / 2) * 1000
    assert round(gap) >= round(r.gate_to_activ * 1000)
    top = middle.nmos_strap[1] - r.metal1_contact_endcap
    assert top <= row.nmos_bottom + narrow - r.contact_activ_enclosure + 1e-9
