import sys

from sbd.draw import Cell, Row


def draw(stages, rules=None):
    if stages < 2:
        raise ValueError("MDelay needs at least two stages")
    cell = Cell(f"sbd_mdelay{stages}_1", rules)
    row = Row(cell)

    # INNER STAGES, NAND2 OF A AND THE PREVIOUS STAGE, THEN AN INVERTER
    chain = []
    for index in range(1, stages):
        stage = {}
        stage["c0"] = row.diff("NB", "VDD")
        stage["input"] = row.gate("I", 0.50, 0.50)
        stage["c1"] = row.diff(None, "NB")
        stage["reset"] = row.gate("A", 0.50, 0.50)
        stage["c2"] = row.diff("VSS", "VDD")
        stage["inverter"] = row.gate("NB", 0.42, 0.64)
        stage["c3"] = row.diff("O", "O")
        row.gap()
        chain.append(stage)

    # LAST STAGE, SKEWED FOR A FAST FALL OF Z
    # The second A gate carries a PMOS finger only, over a break in the NMOS row.
    last = {}
    last["c0"] = row.diff("NB", "NB")
    last["reset"] = row.gate("A", 0.50, 0.75)
    last["c1"] = row.diff(None, "VDD")
    last["input"] = row.gate("I", 0.50, 0.50)
    last["c2"] = row.diff("VSS", "NB")
    last["reset2"] = row.gate("A", 0.0, 0.75)
    last["c3"] = row.diff("VSS", "VDD")
    last["out0"] = row.gate("NB", 0.37, 0.30)
    last["c4"] = row.diff("Z", "Z")
    last["out1"] = row.gate("NB", 0.37, 0.30)
    last["c5"] = row.diff("VSS", "VDD")
    last["out2"] = row.gate("NB", 0.37, 0.30)
    last["c6"] = row.diff("Z", "Z")
    last["out3"] = row.gate("NB", 0.37, 0.30)
    last["c7"] = row.diff("VSS", "VDD")

    first = chain[0]
    right = row.place(align=(first["input"], last["c4"]))
    sites = -(-round(right / cell.rules.site_width, 6) // 1)
    cell.frame(int(sites))
    row.draw_devices()

    for stage in chain:
        # supplies
        row.strap(stage["c2"], "nmos", "rail")
        row.strap(stage["c0"], "pmos", "rail")
        row.strap(stage["c2"], "pmos", "rail")

        # NAND output to the inverter
        row.strap(stage["c0"], "nmos", "L")
        row.wire("L", stage["c0"], stage["c1"])
        row.vertical(stage["c1"], "L", stage["c1"].pmos_strap[1])
        row.wire("H", stage["c1"], stage["inverter"])
        row.poly_contact(stage["inverter"], "H")

        # stage output
        c3 = stage["c3"]
        row.vertical(c3, c3.nmos_strap[0], c3.pmos_strap[1])

        # reset input from the A bus
        row.poly_contact(stage["reset"], "M")
        row.via(stage["reset"], "M")
        row.landing(stage["reset"], "M", "down")

    # INNER OUTPUTS TO THE NEXT INPUT
    for stage, following in zip(chain, chain[1:]):
        row.poly_contact(following["input"], "M")
        row.wire("M", stage["c3"], following["input"])

    # LAST STAGE
    for column in ("c2", "c3", "c5", "c7"):
        row.strap(last[column], "nmos", "rail")
    for column in ("c1", "c3", "c5", "c7"):
        row.strap(last[column], "pmos", "rail")
    row.vertical(last["c0"], last["c0"].nmos_strap[0], last["c0"].pmos_strap[1])
    row.strap(last["c2"], "pmos", "H")
    row.wire("H", last["c0"], last["out0"])
    row.poly_contact(last["out0"], "H")
    row.poly_bridge(last["out0"], last["out3"], "H")
    for column in ("reset", "reset2"):
        row.poly_contact(last[column], "M")
        row.via(last[column], "M")
        row.landing(last[column], "M", "down")

    # The previous output crosses the NB column of the last stage on Metal2.
    previous = chain[-1]["c3"]
    row.via(previous, "L")
    row.poly_contact(last["input"], "L")
    row.via(last["input"], "L")
    row.landing(last["input"], "L", "up")
    row.metal2("L", previous, last["input"])

    # Z
    for column in ("c4", "c6"):
        row.vertical(last[column], last[column].nmos_strap[0], last[column].pmos_strap[1])
    row.wire("L", last["c4"], last["c6"])
    row.pin_bar("Z", last["c4"], "L", "M")

    # A PIN AND BUS
    row.poly_contact(first["input"], "M")
    row.pin_bar("A", first["input"], "M", "H")
    row.via(first["input"], "M")
    # The bus is part of pin A, so that a router can land on it as well as on the Metal1 bar.
    row.metal2("M", first["input"], last["reset2"], pin="A")
    return cell


if __name__ == "__main__":
    draw(int(sys.argv[1])).write(sys.argv[2])
