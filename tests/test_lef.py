from pathlib import Path

import pytest

from sbd import lef
from sbd.draw import Cell

ROOT = Path(__file__).resolve().parent.parent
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
    with pytest.raises(lef.LefError, match=r"no \*\.PININFO line after \.SUBCKT probe"):
        lef.abstract(probe(tmp_path), CASES / "no_pininfo.cdl")


def test_unknown_direction_fails(tmp_path):
    with pytest.raises(lef.LefError, match="pin A:X has no direction I, O or B"):
        lef.abstract(probe(tmp_path), CASES / "bad_direction.cdl")


def test_port_left_out_of_the_pininfo_fails():
    with pytest.raises(lef.LefError, match=r"no \*\.PININFO direction for \['Y'\]"):
        lef.read_ports(CASES / "missing_direction.cdl", "probe")


def test_port_without_a_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="port Y has no labelled pin"):
        lef.abstract(probe(tmp_path, labels=("A",)), CASES / "probe.cdl")


def test_label_that_is_no_port_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not ports"):
        lef.abstract(probe(tmp_path, labels=("A", "Y", "B")), CASES / "probe.cdl")


def test_cell_without_boundary_fails(tmp_path):
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.abstract(probe(tmp_path, boundary=False), CASES / "probe.cdl")


# OBS CLEAR OF PINS
def test_obs_of_the_abstract_stays_off_the_pins(tmp_path):
    text = lef.abstract(probe(tmp_path), CASES / "probe.cdl")
    assert "RECT 1.7 1.1 1.86 2.3 ;" in text.split("  OBS")[1]
    assert lef.overlaps(text) == []


def test_abstract_with_pin_metal_left_in_the_obs_fails(tmp_path, monkeypatch):
    def keep_pin_metal(metals, pins):
        return {metal: region for metal, region in metals.items() if not region.is_empty()}
    monkeypatch.setattr(lef, "_obstructions", keep_pin_metal)
    with pytest.raises(lef.LefError, match="OBS overlaps pin metal: A Metal1"):
        lef.abstract(probe(tmp_path), CASES / "probe.cdl")


def test_committed_lef_has_no_obs_over_a_pin():
    files = sorted((ROOT / "lef").glob("*.lef"))
    assert files, "no committed LEF"
    for path in files:
        assert lef.overlaps(path.read_text()) == [], path.name


def test_obs_over_a_pin_is_found_and_one_that_touches_is_not():
    assert lef.overlaps((CASES / "obs_over_pin.lef").read_text()) == [
        ("probe", "A", "Metal1", (0.375, 1.1, 0.585, 2.3), (0.5, 2.2, 0.7, 2.5))]


def test_obs_just_inside_a_pin_is_found():
    text = (CASES / "obs_over_pin.lef").read_text().replace("RECT 1.065 1.1 1.3 2.3", "RECT 1.06 1.1 1.3 2.3")
    assert [clash[1] for clash in lef.overlaps(text)] == ["A", "Y"]


def test_obs_on_another_layer_is_no_overlap():
    assert lef.overlaps((CASES / "landings.lef").read_text()) == []


def test_garbled_lef_fails_the_overlap_check():
    with pytest.raises(lef.LefError, match="garbled RECT"):
        lef.overlaps((CASES / "garbled_rect.lef").read_text())


# VIA LANDINGS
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


# METAL2 IS THE ROUTER'S
def metal2_users(text):
    found = []
    for macro, parts in lef.read_macros(text).items():
        for pin, layers in list(parts["pins"].items()) + [("OBS", parts["obs"])]:
            if "Metal2" in layers or "Via1" in layers:
                found.append(f"{macro}/{pin}")
    return found


def test_committed_lef_has_no_metal2():
    files = sorted((ROOT / "lef").glob("*.lef"))
    assert files, "no committed LEF"
    for path in files:
        assert metal2_users(path.read_text()) == [], path.name


def test_metal2_in_a_lef_is_found():
    assert metal2_users((CASES / "neighbour.lef").read_text())
