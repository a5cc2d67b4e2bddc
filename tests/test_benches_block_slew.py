import os
from pathlib import Path

import pytest

from benches import block_slew
from benches import mdelay_stages as stages

CASES = Path(__file__).parent / "cases"
SPEF = CASES / "sta" / "net.spef"
THRESHOLDS = CASES / "sta" / "thresholds.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
BUFFER = ".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n"


def spef(change):
    text = SPEF.read_text()
    new = change(text)
    assert new != text, "the change does not apply to the case"
    return new


def netlists(tmp_path):
    buffer = tmp_path / "buffer.spice"
    buffer.write_text(BUFFER)
    return {"sg13g2_buf_4": buffer, "sbd_pc_1": CASES / "characterise" / "sbd_pc_1.spice",
            "sbd_mdelay4_1": CASES / "characterise" / "sbd_mdelay4_1.spice"}


def row(edge, ratio, pin="add3_0_mdelay/A"):
    return block_slew.Row("ss", "net", edge, pin, 50.0, 14.0, 40.0, 40.0 * ratio)


# PARASITICS
def test_net_with_coupling_grounded_on_its_own_side():
    found = block_slew.read_parasitics(SPEF.read_text(), "add3_0_req")
    assert found.pins == {"add3_0_sbd_pc/REQ": ("I", "sbd_pc_1"), "add3_0_mdelay/A": ("I", "sbd_mdelay4_1"),
                          "add3_0_req_buffer/X": ("O", "sg13g2_buf_4")}
    assert [side for side, _ in found.capacitors] == ["add3_0_mdelay/A", "add3_0_req_buffer/X", "add3_0_req:7",
                                                      "add3_0_mdelay/A", "add3_0_req:7"]
    assert [farads for _, farads in found.capacitors] == pytest.approx([2e-16, 3e-16, 5e-16, 1e-16, 5e-17])
    assert found.resistors[1] == ("add3_0_req:7", "add3_0_mdelay/A", 40.0)


def test_kilohm_and_femtofarad_units():
    text = spef(lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM",
                                                                                          "*R_UNIT 1 KOHM"))
    found = block_slew.read_parasitics(text, "add3_0_req")
    assert found.capacitors[0][1] == pytest.approx(2e-19)
    assert found.resistors[0][2] == pytest.approx(2e4)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("*D_NET *1 ", "*D_NET *6 "), "SPEF has no net add3_0_req"),
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), "SPEF has no C_UNIT"),
    (lambda text: text.replace("2 *1:7 *3:A 40", "2 *1:7 *3:A forty"), "garbled line '2 \\*1:7 \\*3:A forty'"),
    (lambda text: text.replace("2 *1:7 *3:A 40", "2 *1:7 *2:9 40"), "resistor add3_0_req:7 to rn/9 leaves the net"),
    (lambda text: text.replace("4 *3:A *2:9", "4 *2:9 *2:8"), "capacitor rn/9 to rn/8 has 0 ends on the net"),
    (lambda text: text.replace("4 *3:A *2:9", "4 *3:A *1:7"), "has 2 ends on the net"),
])
def test_missing_or_garbled_net_fails(change, message):
    with pytest.raises(stages.StageError, match=message):
        block_slew.read_parasitics(spef(change), "add3_0_req")


# THRESHOLDS
def test_thresholds_of_each_edge():
    assert block_slew.thresholds([THRESHOLDS, THRESHOLDS]) == {"rise": (0.1, 0.9), "fall": (0.2, 0.8)}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pct_rise : 90", "pct_rise : 80"), "differ in their slew thresholds"),
    (lambda text: text.replace("slew_derate_from_library : 1", "slew_derate_from_library : 0.5"),
     "differ in their slew thresholds"),
    (lambda text: text.replace("  slew_upper_threshold_pct_fall : 80;\n", ""), "no slew_upper_threshold_pct_fall"),
])
def test_unlike_or_missing_thresholds_fail(tmp_path, change, message):
    path = tmp_path / "other.lib"
    path.write_text(change(THRESHOLDS.read_text()))
    with pytest.raises(stages.StageError, match=message):
        block_slew.thresholds([THRESHOLDS, path])


def test_derate_other_than_one_fails(tmp_path):
    path = tmp_path / "derated.lib"
    path.write_text(THRESHOLDS.read_text().replace("slew_derate_from_library : 1", "slew_derate_from_library : 0.5"))
    with pytest.raises(stages.StageError, match="slew_derate_from_library is 0.5"):
        block_slew.thresholds([path])


# DECK
def test_net_deck_ramps_loads_and_thresholds(tmp_path):
    parasitics = block_slew.read_parasitics(SPEF.read_text(), "add3_0_req")
    limits = block_slew.thresholds([THRESHOLDS])
    body, names = block_slew.net_deck("tt", parasitics, netlists(tmp_path), {"rise": 40.0, "fall": 30.0}, limits)
    lines = body.splitlines()
    assert "VIN in 0 PWL(0 0 1e-09 0 1.05e-09 {vdd} 3e-09 {vdd} 3.05e-09 0)" in lines  # 40 ps over 80%, 30 ps over 60%
    assert "Xadd3_0_req_buffer add3_0_req_buffer_x in vdd 0 sg13g2_buf_4" in lines
    assert "Xadd3_0_sbd_pc add3_0_sbd_pc_req 0 rn add3_0_sbd_pc_pc vdd 0 sbd_pc_1" in lines
    assert "Cadd3_0_mdelay_z add3_0_mdelay_z 0 10f" in lines
    assert "R2 add3_0_req_7 add3_0_mdelay_a 40" in lines
    assert "CW4 add3_0_mdelay_a 0 1e-16" in lines
    assert (".meas tran add3_0_mdelay_a_rise TRIG v(add3_0_mdelay_a) VAL=0.12 RISE=1 "
            "TARG v(add3_0_mdelay_a) VAL=1.08 RISE=1") in lines
    assert (".meas tran add3_0_mdelay_a_fall TRIG v(add3_0_mdelay_a) VAL=0.96 FALL=1 "
            "TARG v(add3_0_mdelay_a) VAL=0.24 FALL=1") in lines
    assert len(names) == 8


def test_net_with_two_drivers_fails(tmp_path):
    parasitics = block_slew.read_parasitics(SPEF.read_text().replace("*5:REQ I *D", "*5:REQ O *D"), "add3_0_req")
    with pytest.raises(stages.StageError, match="has 2 drivers"):
        block_slew.net_deck("tt", parasitics, netlists(tmp_path), {"rise": 40.0, "fall": 30.0},
                            block_slew.thresholds([THRESHOLDS]))


def test_kit_buffer_near_its_table_point(tmp_path):
    lib = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    point = block_slew.table_point(lib, "sg13g2_buf_4", "A", "X")
    limits = block_slew.thresholds([lib])
    body, names = block_slew.alone_deck("tt", "sg13g2_buf_4", "X", "A", KIT / "spice" / "sg13g2_stdcell.spice",
                                        {edge: point[edge][0] * 1e3 for edge in block_slew.EDGES},
                                        point["rise"][1] * 1e-12, limits)
    measured = stages.run("table", "* sg13g2_buf_4 table point", body, "tt", tmp_path, names)
    assert measured["in_rise"] == pytest.approx(point["rise"][0] * 1e-9, rel=0.01)
    for edge in block_slew.EDGES:
        assert abs(measured[f"x_{edge}"] / (point[edge][2] * 1e-9) - 1) <= block_slew.TOLERANCE


# VERDICTS
@pytest.mark.parametrize("ratio, outside", [(0.81, False), (0.79, True), (1.19, False), (1.21, True),
                                            (0.5, True), (2.0, True)])
def test_ratio_limits(ratio, outside):
    found, _ = block_slew.verdicts([row("rise", ratio), row("fall", ratio)])
    assert bool(found) is outside


@pytest.mark.parametrize("rise, fall, parted", [(0.85, 0.90, False), (0.90, 0.85, False), (0.85, 0.92, True),
                                                (0.92, 0.85, True), (1.03, 0.72, True)])
def test_rise_and_fall_ratios_apart(rise, fall, parted):
    _, found = block_slew.verdicts([row("rise", rise), row("fall", fall)])
    assert (found == [("ss", "net", "add3_0_mdelay/A")]) is parted


def test_main_fails_on_missing_block(tmp_path, capsys):
    assert block_slew.main(["--net", "add3_0_req", "--block", str(tmp_path), "--work", str(tmp_path)]) == 1
    assert "6_final.spef: not found" in capsys.readouterr().err
