import math
import sys

from sbd.draw import Cell, Row

NAME = "sbd_ack_1"


def draw(rules=None):
    cell = Cell(NAME, rules)
    row = Row(cell)
    r = cell.rules
    wire_pitch = r.metal1_width + r.metal1_space

    # OUTPUT INVERTER
    # Y climbs between the supply and ACK columns to its gate contact, so they stand two wire pitches apart.
    ground = row.diff("VSS", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=2, pmos_contacts=2)
    output = row.gate("Y", 0.74, 1.12)
    row.space(r.snap_up(2 * wire_pitch - 2 * row.contact_step))
    ack_out = row.diff("ACK", "ACK", nmos_place="high", pmos_place="low", nmos_contacts=1, pmos_contacts=1)
    row.gap()

    # SET, HOLD AND CLEAR NETWORK, Y = !ACK
    y_end = row.diff("Y", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1, pmos_contacts=1)
    clear = row.gate("RN", 0.74, 0.74)
    n1_left = row.diff("N1", "Y", nmos_place="high", pmos_place="low", nmos_contacts=1, pmos_contacts=1)
    set_gate = row.gate("LACK", 0.74, 1.12)
    m_left = row.diff("VSS", "M", nmos_place="low", pmos_place="high", nmos_contacts=1, pmos_contacts=1)
    hold = row.gate("ACK", 0.30, 0.30)
    n2_left = row.diff("N2", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1, pmos_contacts=1)
    request = row.gate("REQ", 0.74, 1.12)
    n1_right = row.diff("N1", None, nmos_place="high", nmos_contacts=1)
    done = row.gate("PCDN", 0.74, 1.12)
    n2_right = row.diff("N2", "M", nmos_place="low", pmos_place="centre", nmos_contacts=1, pmos_contacts=1)
    row.gap()

    # PCDONE INVERTER
    pcdn = row.diff("PCDN", "PCDN", nmos_place="high", pmos_place="low", nmos_contacts=1, pmos_contacts=1)
    precharged = row.gate("PCDONE", 0.74, 1.12)
    supply = row.diff("VSS", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=2, pmos_contacts=2)

    right = row.place()
    cell.frame(row.sites(right))
    row.draw_devices()

    # HEIGHTS
    middle = row.track(4)  # gate contacts
    high = row.track(5)  # RN and LACK pins
    low_wire = sum(y_end.nmos_strap) / 2  # Y under the ACK column, N2
    high_contact = sum(n1_left.nmos_strap) / 2  # N1, PCDN
    pmos_low = sum(pcdn.pmos_strap) / 2  # PCDN
    ack_level = r.snap_up(n1_left.nmos_strap[1] + r.metal1_space + r.metal1_width / 2)  # ACK, clear of N1
    y_level = r.snap_up(max(sum(n1_left.pmos_strap) / 2,
                            ack_out.pmos_strap[1] + r.metal1_space + r.metal1_width / 2))  # Y over the ACK column
    m_level = sum(n2_right.pmos_strap) / 2
    # LACK's contact as high as its own PMOS allows, far enough over the ACK wire
    lack_level = r.snap(row.pmos_top - set_gate.widths[1] - r.poly_contact_to_activ - r.contact_size / 2)

    # SUPPLIES
    for column in (ground, m_left, supply):
        row.strap(column, "nmos", "rail")
    for column in (ground, y_end, n2_left, supply):
        row.strap(column, "pmos", "rail")

    # Y
    # The NMOS and PMOS halves of Y leave the stack under and over the ACK column and meet at the gate.
    y_x = row.poly_contact(output, middle, row.clear_offset)
    row.vertical(y_x, low_wire, y_level)
    row.wire(low_wire, y_x, y_end)
    row.wire(y_level, y_x, n1_left)

    # ACK
    row.join(ack_out)
    hold_x = row.poly_contact(hold, ack_level)
    row.wire(ack_level, ack_out, hold_x)
    # The pin lies on the ACK wire, because a landing on the output column would come too close to Y.
    pin_x = _grid_after(ack_out.x + r.metal1_width / 2 + r.metal1_space + row.pin_end, r.track_pitch_x)
    row.pin_block("ACK", pin_x, row.track(3), row.track(4))

    # N1, N2 AND M
    row.wire(high_contact, n1_left, n1_right)
    row.wire(low_wire, n2_left, n2_right)
    row.strap(m_left, "pmos", m_level)
    row.wire(m_level, m_left, n2_right)

    # PCDN
    # The inverter's halves meet at the PCDN gate, so the PCDONE pin can cross its column.
    pcdn_x = row.poly_contact(done, middle, row.clear_offset)
    row.vertical(pcdn_x, high_contact, pmos_low)
    row.wire(high_contact, pcdn_x, pcdn)
    row.wire(pmos_low, pcdn_x, pcdn)

    # INPUT PINS
    clear_x = row.poly_contact(clear, high, -row.clear_offset)
    clear_pin = _grid_before(clear_x, r.track_pitch_x)
    row.pin_bus("RN", high, clear_pin, clear_pin + r.track_pitch_x)
    set_x = row.poly_contact(set_gate, lack_level, row.reach_offset)
    set_pin = _grid_after(set_x, r.track_pitch_x)
    row.pin_bus("LACK", high, set_pin, set_pin + r.track_pitch_x)
    request_x = row.poly_contact(request, middle, row.clear_offset)
    row.pin_bar("REQ", _grid_after(request_x, r.track_pitch_x), middle, high)
    done_x = row.poly_contact(precharged, middle)
    done_pin = _grid_after(done_x, r.track_pitch_x)
    row.pin_bus("PCDONE", middle, done_pin - r.track_pitch_x, done_pin)
    return cell


def _grid_after(x, pitch):
    return math.ceil(round(x / pitch, 6)) * pitch


def _grid_before(x, pitch):
    return math.floor(round(x / pitch, 6)) * pitch


if __name__ == "__main__":
    draw().write(sys.argv[1])
