import sys

from sbd.draw import Cell, Row

NAME = "sbd_pc_1"


def draw(rules=None):
    cell = Cell(NAME, rules)
    row = Row(cell)
    r = cell.rules

    # ACK INVERTER
    ack_out = row.diff("ACKN", "ACKN")
    ack = row.gate("ACK", 0.74, 0.74)
    ground = row.diff("VSS", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1)

    # SET AND CLEAR STACK, REQ NEXT TO Y SO THAT ITS SOURCE STARTS DISCHARGED
    enable = row.gate("ACKN", 0.74, 0.60)
    row.space()
    y_upper = row.diff(None, "Y")
    clear = row.gate("RN", 0.74, 0.60)
    n1_left = row.diff("N1", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1)
    request = row.gate("REQ", 0.74, 0.30)
    y_lower = row.diff("Y", None, nmos_place="high", nmos_contacts=1)
    feedback = row.gate("PC", 0.74, 0.30)
    n1_right = row.diff("N1", "Y", nmos_place="low", nmos_contacts=1)
    row.gap()

    # OUTPUT INVERTER
    supply = row.diff("VSS", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1, pmos_contacts=2)
    output = row.gate("Y", 0.74, 1.12)
    pc = row.diff("PC", "PC")

    # The RN and REQ pins sit one track apart, so RN takes whatever offset that leaves it.
    request_offset = -row.pin_offset
    clear_offset = request_offset + 2 * row.contact_step - r.track_pitch_x
    right = row.place(align={ack: row.pin_offset, clear: clear_offset, request: request_offset, pc: 0.0})
    cell.frame(row.sites(right))
    row.draw_devices()

    # HEIGHTS
    low = row.track(3)  # PC back to its gate, and the lower pin landings
    middle = row.track(4)  # input contacts
    high = row.track(5)  # Y
    enable_level = r.snap_up(middle + row.poly_pad + r.gate_space)  # ACKN, clear of the ACK contact below it
    n1_level = sum(n1_left.nmos_strap) / 2

    # SUPPLIES
    for column in (ground, supply):
        row.strap(column, "nmos", "rail")
    for column in (ground, n1_left, supply):
        row.strap(column, "pmos", "rail")

    # ACKN
    row.join(ack_out)
    enable_x = row.poly_contact(enable, enable_level, -row.clear_offset)
    row.wire(enable_level, ack_out, enable_x)

    # N1
    row.wire(n1_level, n1_left, n1_right)

    # Y
    row.strap(y_upper, "pmos", high)
    row.strap(y_lower, "nmos", high)
    row.strap(n1_right, "pmos", high)
    row.wire(high, y_upper, supply)
    row.vertical(supply, middle, high)
    output_x = row.poly_contact(output, middle, -row.pin_offset)
    row.wire(middle, supply, output_x)

    # PC
    # The output pin grows toward its free side, to 0.30 um, near the kit's pin widths.
    row.pin_strap("PC", pc, grow=r.metal1_space / 2)
    feedback_x = row.poly_contact(feedback, middle, row.clear_offset)
    row.vertical(feedback_x, low, middle)
    row.wire(low, feedback_x, pc)

    # INPUT PINS
    for gate, offset in ((ack, row.pin_offset), (clear, clear_offset), (request, request_offset)):
        x = row.poly_contact(gate, middle, offset)
        row.pin_bar(gate.net, x, low, middle)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
