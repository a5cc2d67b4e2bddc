from pathlib import Path

import pytest

from sbd import block, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
SMALL = CASES / "small_generated.v"
BLOCK = ROOT / "build" / "block"
ROUTED = BLOCK / "results" / "ihp-sg13g2" / "sbd_adder12" / "base" / "6_final.v"


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    macros, _ = block.read_library()
    path = tmp_path_factory.mktemp("block") / "sbd_adder12.v"
    path.write_text(block.adder(macros).verilog())
    return path


def differences(generated, routed):
    _, _, found = netlist.compare(netlist.read(generated), netlist.read(routed))
    return found


def edited(tmp_path, old, new, path=SMALL):
    text = path.read_text()
    assert text.count(old) == 1, old
    edited = tmp_path / path.name
    edited.write_text(text.replace(old, new))
    return edited


# REAL NETLISTS
# The routed copy differs from the generated netlist by the one removed instance alone, so every other
# instance and net of the flow's output is matched here too.
def test_missing_instance_is_named(generated, capsys):
    routed = CASES / "sbd_adder12_missing_instance.v"
    assert differences(generated, routed) == ["instance add3_2_mdelay (sbd_mdelay4_1) missing from routed"]
    assert differences(routed, generated) == ["instance add3_2_mdelay (sbd_mdelay4_1) added in routed"]
    assert netlist.main(["--generated", str(generated), "--routed", str(routed)]) == 1
    output = capsys.readouterr().out
    assert "generated: 22 ports, 16 instances, 26 nets" in output
    assert "routed: 22 ports, 15 instances, 26 nets" in output
    assert output.endswith("1 difference:\n  instance add3_2_mdelay (sbd_mdelay4_1) missing from routed\n")


@pytest.mark.block
def test_routed_block_equals_its_generated_netlist():
    generated = BLOCK / "sbd_adder12.v"
    missing = [str(path.relative_to(ROOT)) for path in (generated, ROUTED) if not path.is_file()]
    if missing:
        pytest.fail(f"run 'make block' first, {' and '.join(missing)} not built", pytrace=False)
    assert differences(generated, ROUTED) == []


# SMALL CASES
@pytest.mark.parametrize("case", ["small_renamed_net.v", "small_fill_cell.v"])
def test_renamed_nets_and_fill_cells_pass(case, capsys):
    assert netlist.main(["--generated", str(SMALL), "--routed", str(CASES / case)]) == 0
    assert capsys.readouterr().out.endswith("no differences\n")


def test_fill_cells_only_in_generated_are_missing():
    assert differences(CASES / "small_fill_cell.v", SMALL) == [
        "instance FILLER_0_0 (sg13g2_fill_1) missing from routed",
        "instance FILLER_0_2 (sg13g2_fill_2) missing from routed",
        "instance FILLER_1_0 (sg13g2_decap_4) missing from routed",
        "instance FILLER_1_8 (sg13g2_decap_8) missing from routed",
    ]


def test_added_buffer_in_both_orders():
    routed = CASES / "small_added_buffer.v"
    moved = ("connection add3_0_mdelay/A on net {} in routed, on net {} in generated")
    near = "add3_0_req with add3_0_req_buffer/X, add3_0_sbd_pc/REQ"
    far = "net1 with rebuffer1/X"
    assert differences(SMALL, routed) == ["instance rebuffer1 (sg13g2_buf_1) added in routed", moved.format(far, near)]
    assert differences(routed, SMALL) == ["instance rebuffer1 (sg13g2_buf_1) missing from routed",
                                          moved.format(near, far)]


def test_changed_cell_in_both_orders():
    routed = CASES / "small_changed_cell.v"
    line = "instance add3_1_req_buffer is {} in routed, {} in generated"
    assert differences(SMALL, routed) == [line.format("sg13g2_buf_2", "sg13g2_buf_4")]
    assert differences(routed, SMALL) == [line.format("sg13g2_buf_4", "sg13g2_buf_2")]


def test_moved_connection_in_both_orders():
    routed = CASES / "small_moved_connection.v"
    shared = "add3_0_ack with add3_0_sbd_pc/ACK, port add3_0_ack"
    alone = "add3_1_ack with port add3_1_ack"
    line = "connection add3_1_sbd_pc/ACK on net {} in routed, on net {} in generated"
    assert differences(SMALL, routed) == [line.format(shared, alone)]
    assert differences(routed, SMALL) == [line.format(alone, shared)]


def test_swapped_outputs_name_both_pins(tmp_path):
    routed = edited(tmp_path, ".Z(add3_0_ck));\n  sg13g2_buf_4 add3_1", ".Z(add3_1_ck));\n  sg13g2_buf_4 add3_1")
    routed = edited(tmp_path, ".Z(add3_1_ck));\nendmodule", ".Z(add3_0_ck));\nendmodule", routed)
    found = differences(SMALL, routed)
    assert [line.split(" on ")[0] for line in found] == ["connection add3_0_mdelay/Z", "connection add3_1_mdelay/Z"]


def test_merged_nets_are_found(tmp_path):
    routed = edited(tmp_path, ".ACK(add3_1_ack)", ".ACK(add3_0_ack)")
    routed = edited(tmp_path, "  wire add3_1_req;\n", "  wire add3_1_req;\n  assign add3_1_ack = add3_0_ack;\n", routed)
    named = ["connection add3_1_sbd_pc/ACK", "connection port add3_1_ack"]
    assert [line.split(" on ")[0] for line in differences(SMALL, routed)] == named
    assert [line.split(" on ")[0] for line in differences(routed, SMALL)] == named


@pytest.mark.parametrize("empty", ["(.A(add3_1_req), .Z())", "(.A(add3_1_req))"])
def test_missing_connection_in_both_orders(tmp_path, empty):
    routed = edited(tmp_path, "(.A(add3_1_req), .Z(add3_1_ck))", empty)
    assert differences(SMALL, routed) == [
        "connection add3_1_mdelay/Z on net add3_1_ck with port add3_1_ck in generated, not connected in routed"]
    assert differences(routed, SMALL) == [
        "connection add3_1_mdelay/Z on net add3_1_ck with port add3_1_ck in routed, not connected in generated"]


def test_port_differences_in_both_orders(tmp_path):
    routed = edited(tmp_path, "  output add3_1_ck;", "  inout add3_1_ck;")
    assert differences(SMALL, routed) == ["port add3_1_ck is inout in routed, output in generated"]
    assert differences(routed, SMALL) == ["port add3_1_ck is output in routed, inout in generated"]

    extra = edited(tmp_path, "rn, add3_0_ack", "rn, spare, add3_0_ack")
    extra = edited(tmp_path, "  input rn;\n", "  input rn;\n  input spare;\n", extra)
    assert differences(SMALL, extra) == ["port spare (input) added in routed"]
    assert differences(extra, SMALL) == ["port spare (input) missing from routed"]


def test_antenna_diode_on_a_signal_net_passes(tmp_path):
    routed = edited(tmp_path, "endmodule", "  sg13g2_antennanp ANTENNA_1 (.A(add3_0_req), .VDD(), .VSS());\nendmodule")
    assert differences(SMALL, routed) == []


def test_physical_cell_on_the_supplies_passes(tmp_path):
    routed = edited(tmp_path, "  wire add3_1_req;", "  wire add3_1_req;\n  wire VDD, VSS;")
    routed = edited(tmp_path, "endmodule", "  sg13g2_decap_8 FILLER_9 (.VDD(VDD), .VSS(VSS));\nendmodule", routed)
    assert differences(SMALL, routed) == []


@pytest.mark.parametrize("cell, pins", [
    ("sg13g2_fill_2", ".A(add3_0_req)"),
    ("sg13g2_decap_4", ".X(req)"),
    ("sg13g2_antennanp", ".A(add3_0_req), .Y(rn)"),
    ("sg13g2_fill_1", ".VDD(req)"),
])
def test_physical_cell_on_a_signal_fails(tmp_path, cell, pins):
    routed = edited(tmp_path, "endmodule", f"  {cell} FILLER_9 ({pins});\nendmodule")
    found = differences(SMALL, routed)
    assert len(found) == 1 and found[0].startswith(f"physical cell FILLER_9 ({cell}) connects")


def test_kit_cell_off_the_physical_list_is_added(tmp_path):
    routed = edited(tmp_path, "endmodule", "  sg13g2_fill_4 FILLER_9 ();\nendmodule")
    assert differences(SMALL, routed) == ["instance FILLER_9 (sg13g2_fill_4) added in routed"]


def test_physical_cells_are_kit_cells():
    macros, _ = block.read_library()
    assert set(netlist.PHYSICAL) <= set(macros)


# BAD INPUT
def test_garbled_line_fails_on_its_line(capsys):
    case = CASES / "small_garbled_line.v"
    with pytest.raises(netlist.NetlistError, match=r"small_garbled_line\.v:33: expected '\)', found ';'"):
        netlist.read(case)
    assert netlist.main(["--generated", str(SMALL), "--routed", str(case)]) == 1
    assert "small_garbled_line.v:33" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("  wire add3_1_req;\n", "", r":\d+: net add3_1_req is not declared"),
    (".A(req), .X(add3_0_req)", "req, add3_0_req", r":13: instance add3_0_req_buffer: expected a named connection"),
    (".A(req), .X(add3_0_req)", ".A(req), .A(add3_0_req)", r":13: instance add3_0_req_buffer connects pin A twice"),
    (".A(req), .X(add3_0_req)", ".A(1'b0), .X(add3_0_req)", r":13: unexpected '''"),
    ("  wire add3_1_req;", "  wire [1:0] add3_1_req;", r":\d+: add3_1_req is a bus, so a pin needs one bit of it"),
    ("  wire add3_1_req;", "  wire add3_1_req;\n  wire add3_1_req;", r":13: wire add3_1_req declared twice"),
    ("  wire add3_1_req;", "  reg add3_1_req;", r":12: 'reg' is not structural Verilog"),
    ("rn, add3_0_ack", "rn, spare, add3_0_ack", r":2: port spare has no direction"),
    ("  input rn;", "  input rn;\n  input rn;", r":5: port rn has two directions"),
    ("  input rn;", "  input rn, spare;", r":4: input spare is not in the port list"),
    ("  input rn;", "  input rn;\n  wire [1:0] rn;", r":5: rn is declared with two widths"),
    (".X(add3_0_req));", ".X(add3_0_req[0]));", r":13: add3_0_req is not a bus"),
    ("endmodule\n", "", r":\d+: no endmodule"),
    ("endmodule\n", "endmodule\nmodule other;\nendmodule\n", r":20: a second module"),
    ("  wire add3_0_req;", "  wire add3_0_req; /* open", r":11: comment is not closed"),
    ("  sg13g2_buf_4 add3_1_req_buffer", "  sg13g2_buf_4 add3_0_req_buffer",
     r":16: instance add3_0_req_buffer appears twice"),
])
def test_input_outside_the_subset_fails(tmp_path, old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(edited(tmp_path, old, new))


def test_bit_outside_its_bus_fails():
    text = ("module m (a);\n  input [3:0] a;\n  wire [3:0] a;\n  wire [0:1] b;\n"
            "  buffer u (.A(a[3]), .X(b[2]));\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match=r"<text>:5: bit 2 is outside b\[0:1\]"):
        netlist.parse(text)
    module = netlist.parse(text.replace("b[2]", "b[1]"))
    assert list(module.ports) == ["a[3]", "a[2]", "a[1]", "a[0]"]
    assert module.instances["u"] == ("buffer", {"A": "a[3]", "X": "b[1]"})


@pytest.mark.parametrize("which", ["--generated", "--routed"])
def test_missing_or_unreadable_file_fails(tmp_path, capsys, which):
    other = "--routed" if which == "--generated" else "--generated"
    assert netlist.main([which, str(tmp_path / "none.v"), other, str(SMALL)]) == 1
    assert "none.v: can't be read" in capsys.readouterr().err

    binary = tmp_path / "binary.v"
    binary.write_bytes(b"module \xff\xfe;\n")
    assert netlist.main([which, str(binary), other, str(SMALL)]) == 1
    assert "binary.v: can't be read" in capsys.readouterr().err

    assert netlist.main([which, str(tmp_path), other, str(SMALL)]) == 1
    assert "can't be read" in capsys.readouterr().err
