from pathlib import Path

import pytest

from sbd import lef
from sbd.draw import Cell

CASES = Path(__file__).parent / "cases" / "lef"


def probe(tmp_path, labels=("A", "Y"), boundary=True):
    cell = Cell("probe")
    cell.frame(4)
    if not boundary:
        cell.top.shapes(cell.layer["prBoundary"]).clear()
    for index, name in enumerate(labels):
        x = 0.48 * (index + 1)
        cell.pin(name, x - 0.105, 1.1, x + 0.105, 2.3)
    cell.box("Metal1", 1.7, 1.1, 1.86, 2.3)
    path = tmp_path / "probe.gds"
    cell.write(path)
    return path


def test_pins_follow_the_cdl_order_with_their_directions(tmp_path):
    text = lef.abstract(probe(tmp_path), CASES / "probe.cdl")
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["A", "Y", "VDD", "VSS"]
    assert "SIZE 1.92 BY 3.78 ;" in text
    block = text.split("  PIN Y")[1].split("  END Y")[0]
    assert "DIRECTION OUTPUT ;" in block and "USE SIGNAL ;" in block
    assert "USE GROUND ;" in text.split("  PIN VSS")[1]
    assert "RECT 1.7 1.1 1.86 2.3 ;" in text.split("  OBS")[1]


def test_missing_pininfo_fails(tmp_path):
    with pytest.raises(lef.LefError, match="PININFO"):
        lef.abstract(probe(tmp_path), CASES / "no_pininfo.cdl")


def test_unknown_direction_fails(tmp_path):
    with pytest.raises(lef.LefError, match="direction"):
        lef.abstract(probe(tmp_path), CASES / "bad_direction.cdl")


def test_port_without_a_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="port Y has no labelled pin"):
        lef.abstract(probe(tmp_path, labels=("A",)), CASES / "probe.cdl")


def test_label_that_is_no_port_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not ports"):
        lef.abstract(probe(tmp_path, labels=("A", "Y", "B")), CASES / "probe.cdl")


def test_cell_without_boundary_fails(tmp_path):
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.abstract(probe(tmp_path, boundary=False), CASES / "probe.cdl")


# VIA LANDINGS
ROOT = Path(__file__).resolve().parent.parent


def landing_counts(name):
    from sbd import rules
    return lef.landings((CASES / name).read_text(), rules.load())["probe"]


def test_bar_over_two_tracks_gives_two_landings():
    assert landing_counts("landings.lef")["TWO"] == 2


def test_bar_over_one_track_gives_one_landing():
    assert landing_counts("landings.lef")["ONE"] == 1


def test_own_via_takes_a_landing_away():
    assert landing_counts("landings.lef")["SHADED"] == 1


def test_supply_pins_are_not_counted():
    assert "VDD" not in landing_counts("landings.lef")


def test_garbled_rect_fails():
    with pytest.raises(lef.LefError, match="garbled RECT"):
        landing_counts("garbled_rect.lef")


def test_every_signal_pin_of_the_library_has_two_landings():
    from sbd import rules
    files = sorted((ROOT / "lef").glob("*.lef"))
    assert files, "no committed LEF"
    for path in files:
        for macro, pins in lef.landings(path.read_text(), rules.load()).items():
            assert pins, f"{macro} has no signal pin"
            for pin, count in pins.items():
                assert count >= 2, f"{macro}/{pin} offers {count} via landings on the track grid"


def test_metal2_of_another_pin_takes_a_landing_away():
    counts = landing_counts("neighbour.lef")
    assert counts["TWO"] == 1
    assert counts["NEIGHBOUR"] == 1
