import sys

from sbd.draw import Cell, Row

NAME = "sbd_pc_1"


def draw(rules=None):
    cell = Cell(NAME, rules)
    row = Row(cell)

    # ACK INVERTER
    c0 = row.diff("ACKN", "ACKN")
    ack = row.gate("ACK", 0.42, 0.64)
    c1 = row.diff("VSS", "VDD")
    row.gap()

    # SET AND CLEAR NETWORK
    c2 = row.diff("N2", "VDD")
    req = row.gate("REQ", 0.50, 0.84)
    c3 = row.diff("VSS", None)
    feedback = row.gate("PC", 0.50, 0.84)
    c4 = row.diff("N2", "Y")
    ackn = row.gate("ACKN", 0.50, 0.64)
    c5 = row.diff(None, "VDD")
    clear = row.gate("RN", 0.50, 0.64)
    c6 = row.diff("Y", "Y")
    row.gap()

    # OUTPUT, TWO FINGERS
    c7 = row.diff("VSS", "VDD")
    out0 = row.gate("Y", 0.37, 0.56)
    c8 = row.diff("PC", "PC")
    out1 = row.gate("Y", 0.37, 0.56)
    c9 = row.diff("VSS", "VDD")

    right = row.place(align=(ack, req, clear, c8))
    sites = -(-round(right / cell.rules.site_width, 6) // 1)
    cell.frame(int(sites))
    row.draw_devices()

    # SUPPLIES
    for column in (c1, c3, c7, c9):
        row.strap(column, "nmos", "rail")
    for column in (c1, c2, c5, c7, c9):
        row.strap(column, "pmos", "rail")

    # ACKN
    row.vertical(c0, c0.nmos_strap[0], c0.pmos_strap[1])
    row.via(c0, "L")
    row.poly_contact(ackn, "L")
    row.via(ackn, "L")
    row.landing(ackn, "L", "up")
    row.metal2("L", c0, ackn)

    # N2
    row.strap(c2, "nmos", "L")
    row.strap(c4, "nmos", "L")
    row.wire("L", c2, c4)

    # Y
    row.strap(c4, "pmos", "H")
    row.vertical(c6, c6.nmos_strap[0], c6.pmos_strap[1])
    row.wire("H", c4, c6)
    row.poly_contact(out0, "L")
    row.poly_bridge(out0, out1, "L")
    row.wire("L", c6, out0)

    # PC
    row.vertical(c8, c8.nmos_strap[0], c8.pmos_strap[1])
    row.pin_bar("PC", c8, "L", "H")
    row.via(c8, "H")
    row.poly_contact(feedback, "H")
    row.via(feedback, "H")
    row.landing(feedback, "H", "down")
    row.metal2("H", feedback, c8)

    # INPUTS
    row.poly_contact(ack, "M")
    row.pin_bar("ACK", ack, "M", "H")
    row.poly_contact(req, "M")
    row.pin_bar("REQ", req, "M", "H")
    row.poly_contact(clear, "M")
    row.pin_bar("RN", clear, "L", "M")
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
