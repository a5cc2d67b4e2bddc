import math
import sys

from sbd.draw import Cell, Row


def draw(stages, rules=None):
    if stages < 2:
        raise ValueError("MDelay needs at least two stages")
    cell = Cell(f"sbd_mdelay{stages}_1", rules)
    row = Row(cell)

    # INNER STAGES, NAND2 OF A AND THE PREVIOUS STAGE, THEN AN INVERTER
    def nand(reset_pmos):
        return {
            "nand_n": row.diff("NB", "VDD", pmos_place="high", pmos_contacts=1),
            "input": row.gate("I", 0.50, 0.50),
            "nand_p": row.diff(None, "NB"),
            "reset": row.gate("A", 0.50, reset_pmos),
            "supply": row.diff("VSS", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1,
                               pmos_contacts=1),
        }

    chain = []
    for index in range(1, stages):
        stage = nand(0.50)
        stage["inverter"] = row.gate("NB", 0.42, 0.56)
        stage["output"] = row.diff("O", "O")
        row.gap()
        chain.append(stage)

    # LAST STAGE, SKEWED FOR A FAST FALL OF Z
    # A second A gate, PMOS only, doubles the reset pull-up of the last NAND.
    last = nand(0.75)
    last["reset2"] = row.gate("A", 0.0, 0.75)
    last["nand_p2"] = row.diff(None, "NB")
    row.gap()
    last["left"] = row.diff("VSS", "VDD", nmos_place="low", pmos_place="high", nmos_contacts=1,
                            pmos_contacts=1)
    last["out0"] = row.gate("NB", 0.50, 0.56)
    last["z"] = row.diff("Z", "Z")
    last["out1"] = row.gate("NB", 0.74, 0.56)
    last["right"] = row.diff("VSS", "VDD")

    right = row.place(align={last["z"]: 0.0})
    cell.frame(row.sites(right))
    row.draw_devices()

    # HEIGHTS
    nb_low = row.track(3)  # NAND output from the NMOS side
    o_low = row.track(4)  # stage output from the NMOS side
    bus = row.track(5)  # A
    r = cell.rules
    upper = r.snap_up(bus + row.pin_width / 2 + r.metal1_space + row.contact_pad / 2)  # both from the PMOS side

    # SUPPLIES
    for stage in chain + [last]:
        row.strap(stage["supply"], "nmos", "rail")
        row.strap(stage["supply"], "pmos", "rail")
        row.strap(stage["nand_n"], "pmos", "rail")
    for column in ("left", "right"):
        row.strap(last[column], "nmos", "rail")
        row.strap(last[column], "pmos", "rail")

    # The NMOS and PMOS halves of each NAND and stage output meet only in the poly of the gate they
    # drive, because the A bus runs between them.
    def nand_output(stage, gate, offset):
        row.strap(stage["nand_n"], "nmos", nb_low)
        row.strap(stage["nand_p"], "pmos", upper)
        low_x = row.poly_contact(gate, nb_low, offset)
        high_x = row.poly_contact(gate, upper, offset)
        row.wire(nb_low, stage["nand_n"], low_x)
        row.wire(upper, stage["nand_p"], high_x)

    for stage in chain:
        nand_output(stage, stage["inverter"], -row.clear_offset)
        row.strap(stage["output"], "nmos", o_low)
        row.strap(stage["output"], "pmos", upper)

    # STAGE OUTPUTS TO THE NEXT INPUT
    for stage, following in zip(chain, chain[1:] + [last]):
        low_x = row.poly_contact(following["input"], o_low)
        high_x = row.poly_contact(following["input"], upper, -row.clear_offset)
        row.wire(o_low, stage["output"], low_x)
        row.wire(upper, stage["output"], high_x)

    # LAST STAGE NAND TO THE OUTPUT FINGERS
    nand_output(last, last["out0"], -row.pin_offset)
    row.strap(last["nand_p2"], "pmos", upper)
    row.poly_bridge(last["out0"], last["out1"], o_low)
    # The output pin grows toward its free side, to 0.30 um, near the kit's pin widths.
    row.pin_strap("Z", last["z"], grow=r.metal1_space / 2)

    # A BUS AND PIN
    # Each A contact leans toward its input gate, so that its pad clears the inverter's upper pad corner to
    # corner (Gat.b).
    rise = upper - bus - row.poly_pad
    apart = 2 * row.contact_step - row.clear_offset - row.poly_pad
    lean = -r.snap_up(max(0.0, math.sqrt(r.gate_space ** 2 - rise ** 2) - apart))
    first = chain[0]["input"]
    row.poly_contact(first, bus)
    for stage in chain + [last]:
        row.poly_contact(stage["reset"], bus, lean)
    row.poly_contact(last["reset2"], bus, lean)
    row.pin_bus("A", bus, first, last["reset2"])
    return cell


if __name__ == "__main__":
    draw(int(sys.argv[1])).write(sys.argv[2])
