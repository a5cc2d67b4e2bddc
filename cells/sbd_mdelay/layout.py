import sys

from sbd.draw import Cell, Row


def draw(stages, rules=None):
    if stages < 2:
        raise ValueError("MDelay needs at least two stages")
    cell = Cell(f"sbd_mdelay{stages}_1", rules)
    row = Row(cell)

    # STAGES, NAND2 OF A AND THE PREVIOUS STAGE, THEN AN INVERTER
    chain = []
    for index in range(1, stages + 1):
        last = index == stages
        stage = {}
        stage["c0"] = row.diff("NB", "VDD")
        stage["input"] = row.gate("I", 0.50, 0.50)
        stage["c1"] = row.diff(None, "NB")
        stage["reset"] = row.gate("A", 0.50, 0.50)
        stage["c2"] = row.diff("VSS", "VDD")
        if last:
            stage["inverter"] = row.gate("NB", 0.37, 0.56)
            stage["c3"] = row.diff("Z", "Z")
            stage["finger"] = row.gate("NB", 0.37, 0.56)
            stage["c4"] = row.diff("VSS", "VDD")
        else:
            stage["inverter"] = row.gate("NB", 0.42, 0.64)
            stage["c3"] = row.diff("O", "O")
            row.gap()
        chain.append(stage)

    first, final = chain[0], chain[-1]
    right = row.place(align=(first["input"], final["c3"]))
    sites = -(-round(right / cell.rules.site_width, 6) // 1)
    cell.frame(int(sites))
    row.draw_devices()

    for index, stage in enumerate(chain):
        # supplies
        row.strap(stage["c2"], "nmos", "rail")
        row.strap(stage["c0"], "pmos", "rail")
        row.strap(stage["c2"], "pmos", "rail")
        if "c4" in stage:
            row.strap(stage["c4"], "nmos", "rail")
            row.strap(stage["c4"], "pmos", "rail")

        # NAND output to the inverter
        row.strap(stage["c0"], "nmos", "L")
        row.wire("L", stage["c0"], stage["c1"])
        row.vertical(stage["c1"], "L", stage["c1"].pmos_strap[1])
        row.wire("H", stage["c1"], stage["inverter"])
        row.poly_contact(stage["inverter"], "H")
        if "finger" in stage:
            row.poly_bridge(stage["inverter"], stage["finger"], "H")

        # stage output
        c3 = stage["c3"]
        row.vertical(c3, c3.nmos_strap[0], c3.pmos_strap[1])
        if index + 1 < len(chain):
            following = chain[index + 1]
            row.poly_contact(following["input"], "M")
            row.wire("M", c3, following["input"])

        # reset input from the A bus
        row.poly_contact(stage["reset"], "M")
        row.via(stage["reset"], "M")
        row.landing(stage["reset"], "M", "down")

    # A PIN AND BUS
    row.poly_contact(first["input"], "M")
    row.pin_bar("A", first["input"], "M", "H")
    row.via(first["input"], "M")
    row.metal2("M", first["input"], final["reset"])

    # Z PIN
    row.pin_bar("Z", final["c3"], "L", "H")
    return cell


if __name__ == "__main__":
    draw(int(sys.argv[1])).write(sys.argv[2])
