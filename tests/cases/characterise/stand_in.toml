kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["sbd_pc_1", "sbd_mdelay4_1"]
extracted = "tests/cases/characterise/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["build/lib/sg13g2_sbd_tt_1p20V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["build/lib/sg13g2_sbd_ss_1p08V_125C.lib"]
