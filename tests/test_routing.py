import re
from pathlib import Path

import pytest

from sbd import routing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routing"
BASE = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "sbd_adder12" / "base"
ROUTE_LOG = ROOT / "build" / "block" / "logs" / "ihp-sg13g2" / "sbd_adder12" / "base" / "5_2_route.log"


def measure(name, macros=None):
    return routing.measure(routing.read(CASES / name), macros)


def edited(tmp_path, old, new, name="vias.def"):
    text = (CASES / name).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def failure(path, macros=None):
    with pytest.raises(routing.RoutingError) as error:
        routing.measure(routing.read(path), macros)
    return str(error.value)


# TRACKS
def test_via_on_track_and_one_unit_off():
    result = measure("vias.def")
    off = {via.net: missed for via, missed in result["off_track"]}
    assert "on" not in off
    assert off["off_x"] == ["Metal2"]
    assert off["off_y"] == ["Metal3"]


def test_last_track_is_on_and_one_step_past_it_is_off():
    off = {via.net for via, _ in measure("vias.def")["off_track"]}
    assert "last" not in off
    assert "past" in off


def test_via_count_skips_special_and_supply_nets():
    result = measure("vias.def")
    assert result["nets"] == 8
    assert len(result["vias"]) == 9
    assert sorted(via.net for via, _ in result["off_track"]) == ["off_x", "off_y", "past"]


def test_generated_stacked_and_downward_vias_take_their_layers():
    vias = {(via.net, via.name): via.layers for via in measure("vias.def")["vias"]}
    assert vias[("generated", "via2_case")] == ("Metal2", "Metal3")
    assert vias[("stack", "Via1_YY")] == ("Metal1", "Metal2")
    assert vias[("stack", "Via2_YX")] == ("Metal2", "Metal3")
    assert vias[("down", "Via2_YX")] == ("Metal2", "Metal3")


@pytest.mark.parametrize("value, expected", [(480, True), (4800, True), (5280, False), (0, False), (481, False)])
def test_on_track_limits(value, expected):
    assert routing.on_track(value, [(480, 10, 480)]) is expected


def test_single_track_with_no_step():
    assert routing.on_track(2000, [(2000, 1, 0)])
    assert not routing.on_track(2001, [(2000, 1, 0)])


# WIRE LENGTH
def test_length_by_layer():
    result = measure("lengths.def")
    assert result["lengths"] == {"Metal2": pytest.approx(1.80), "Metal3": pytest.approx(3.78)}
    assert [via.net for via, _ in result["off_track"]] == ["a"]


def test_length_by_layer_swapped():
    result = measure("lengths_swapped.def")
    assert result["lengths"] == {"Metal2": pytest.approx(3.36), "Metal3": pytest.approx(1.80)}
    assert result["off_track"] == []


def test_units_scale_the_length(tmp_path):
    path = edited(tmp_path, "MICRONS 1000", "MICRONS 2000", "lengths.def")
    assert routing.measure(routing.read(path))["lengths"]["Metal2"] == pytest.approx(0.90)


def test_diagonal_segment_fails(tmp_path):
    path = edited(tmp_path, "( * 1020 )", "( 2880 1020 )", "lengths.def")
    assert re.match(rf"{re.escape(str(path))}:12: segment .* neither horizontal nor vertical", failure(path))


# PINS
@pytest.fixture
def cells():
    return routing.read_cells([CASES / "case_cell.lef"])


def test_pins_reached_on_and_off_track(cells):
    result = measure("pins.def", cells)
    assert result["pins"] == 4
    assert result["reached"] == {("u1", "A"), ("u1", "Z"), ("PIN", "p")}
    assert result["reached_off_track"] == {("u1", "Z")}


def test_pins_not_counted_without_lef():
    result = measure("pins.def")
    assert result["reached"] is None
    assert len(result["off_track"]) == 1


def test_missing_macro_fails():
    assert failure(CASES / "pins.def", {}) == f"{CASES / 'pins.def'}:15: no LEF macro case_cell for u1"


def test_block_pin_orientation_matters(tmp_path, cells):
    path = edited(tmp_path, "( 4800 1680 ) E", "( 4800 1680 ) N", "pins.def")
    assert ("PIN", "p") not in routing.measure(routing.read(path), cells)["reached"]


@pytest.mark.parametrize("orient", sorted(routing.ORIENTS))
def test_every_orientation_keeps_the_outline(orient):
    width, height = 1920, 3780
    placed = routing.placed((0, 0, width, height), 100, 200, orient, width, height)
    if orient in ("N", "S", "FN", "FS"):
        assert placed == (100, 200, 100 + width, 200 + height)
    else:
        assert placed == (100, 200, 100 + height, 200 + width)


def test_flipped_south_mirrors_in_y():
    assert routing.placed((380, 1200, 580, 1800), 960, 420, "FS", 1920, 3780) == (1340, 2400, 1540, 3000)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.def"
    assert failure(path) == f"{path}: No such file or directory"


def test_garbled_line_fails_with_its_line():
    path = CASES / "garbled.def"
    assert failure(path) == f"{path}:10: expected a coordinate, found '38q0'"


def test_missing_tracks_for_a_via_fail():
    path = CASES / "no_tracks.def"
    assert failure(path) == f"{path}:10: no TRACKS X for Metal2, which via Via1_YY joins"


def test_missing_tracks_for_a_wire_fail():
    path = CASES / "no_tracks_wire.def"
    assert failure(path) == f"{path}:10: no TRACKS for Metal4"


@pytest.mark.parametrize("old, new, message", [
    ("Via2_YX ;\n    - last", "Via9_YX ;\n    - last", ":27: 'Via9_YX' is neither a point"),
    ("Metal2 ( 1440 1261 ) Via2_YX", "Metal1 ( 1440 1261 ) Via2_YX", ":27: via Via2_YX joins Metal2 and Metal3, not Metal1"),
    ("Metal1 ( 960 840 ) Via1_YY", "Metal1 Via1_YY", ":23: via Via1_YY before any point"),
    ("Metal1 ( 960 840 ) Via1_YY", "Metal7 ( 960 840 ) Via1_YY", ":23: 'Metal7' is not a routing layer"),
    ("- on + USE SIGNAL", "- on + USE SIGNAL + SPLIT", ":22: unknown '+ SPLIT'"),
    ("TRACKS Y 420 DO 10 STEP 420 LAYER Metal1", "TRACKS Y 420 DO 0 STEP 420 LAYER Metal1", ":9: 0 tracks at step 420"),
    ("UNITS DISTANCE MICRONS 1000", "UNITS DISTANCE MICRONS many", ":6: expected units per micron, found 'many'"),
    ("+ LAYERS Metal2 Via2 Metal3", "+ LAYERS Metal2 Via2 Metal2", ":15: via via2_case joins 1 routing layers, not 2"),
    ("END NETS\nEND DESIGN\n", "END NETS\n", ": no END DESIGN"),
    ("END NETS\nEND DESIGN\n", "", ": section NETS has no END"),
    ("END NETS\n", "", ":40: END DESIGN inside section NETS, which has no END"),
    ("END VIAS\n", "END PINS\n", ":16: END PINS inside section VIAS"),
    ("Via1_YY ;\nEND NETS", "Via1_YY\nEND NETS", ":38: statement - has no ';'"),
])
def test_bad_statement_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    assert failure(path).startswith(f"{path}{message}")


# COMMAND
def test_command_prints_both_figures(capsys):
    assert routing.main([str(CASES / "pins.def"), "--lef", str(CASES / "case_cell.lef"), "--list"]) == 0
    output = capsys.readouterr().out
    assert "3 signal nets, 4 signal pins" in output
    assert re.search(r"Metal2\s+2.82\n", output)
    assert re.search(r"Metal1-Metal2\s+3\s+1\n", output)
    assert re.search(r"all\s+4\s+1\n", output)
    assert "Pins reached by vias 3, by an off-track via 1\n  u1/Z\n" in output
    assert "z Via1_YY (2401 1680) line 30, off Metal2" in output


def test_command_fails_on_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.def"
    assert routing.main([str(path)]) == 1
    assert capsys.readouterr().err == f"routing: {path}: No such file or directory\n"


def test_command_fails_on_missing_lef(tmp_path, capsys):
    path = tmp_path / "absent.lef"
    assert routing.main([str(CASES / "pins.def"), "--lef", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


# ROUTED BLOCK
@pytest.mark.block
def test_routed_block_agrees_with_the_router_log():
    missing = [str(path.relative_to(ROOT)) for path in (BASE / "6_final.def", ROUTE_LOG) if not path.is_file()]
    if missing:
        pytest.fail(f"run 'make block' first, {' and '.join(missing)} not built", pytrace=False)
    result = routing.measure(routing.read(BASE / "6_final.def"))
    log = ROUTE_LOG.read_text()
    # The router reports after every iteration, so its last report of each layer is the routed one.
    final = dict(re.findall(r"Total wire length on LAYER (\S+) = (\d+) um", log))
    assert final
    for layer, length in final.items():
        assert abs(result["lengths"].get(layer, 0.0) - int(length)) < 1, layer
    assert len(result["vias"]) == int(re.findall(r"Total number of vias = (\d+)", log)[-1])
