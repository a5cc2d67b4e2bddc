import pytest

from sbd import rules as rule_table
from sbd.draw import Cell, Row


def new_row():
    return Row(Cell("probe", rule_table.load()))


def test_tracks_sit_on_the_routing_grid_between_the_rows():
    row = new_row()
    pitch = row.rules.track_pitch_y
    for y in row.tracks.values():
        assert abs(y / pitch - round(y / pitch)) < 1e-9
    assert row.nmos_bottom + row.rules.nmos_max_width < row.tracks["L"] < row.tracks["M"] < row.tracks["H"]
    assert row.tracks["H"] < row.pmos_top - row.rules.pmos_max_width


def test_width_at_the_row_limit_is_taken_and_one_step_over_fails():
    row = new_row()
    limit = row.rules.nmos_max_width
    row.gate("G", limit, 0.5)
    with pytest.raises(ValueError, match="over the row limit"):
        row.gate("G", limit + row.rules.grid, 0.5)
    with pytest.raises(ValueError, match="over the row limit"):
        row.gate("G", 0.5, row.rules.pmos_max_width + row.rules.grid)


def test_rows_too_wide_for_three_tracks_fail(tmp_path):
    text = rule_table.DEFAULT_PATH.read_text().replace(
        '[frame.nmos_max_width]\nvalue = 0.50', '[frame.nmos_max_width]\nvalue = 0.95')
    path = tmp_path / "rules.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="three wiring tracks"):
        Row(Cell("probe", rule_table.load(path)))


def test_gate_without_diffusion_on_both_sides_fails():
    row = new_row()
    row.diff("A", "A")
    row.gate("G", 0.4, 0.6)
    row.place()
    with pytest.raises(IndexError):
        row.draw_devices()


def test_aligned_column_lands_on_the_vertical_track_grid():
    row = new_row()
    row.diff("A", "A")
    gate = row.gate("G", 0.4, 0.6)
    row.diff("B", "B")
    row.place(align=(gate,))
    pitch = row.rules.track_pitch_x
    assert abs(gate.x / pitch - round(gate.x / pitch)) < 1e-9
