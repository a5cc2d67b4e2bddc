kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["build/lib/case_tt_1p20V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["build/lib/case_ss_1p08V_125C.lib"]
