include = "tests/cases/characterise/split_limits.toml"

[[corner]]
name = "tt"
vdd = 1.1
lib = ["build/lib/case_tt_1p20V_25C.lib"]

[[corner]]
name = "ss"
lib = ["build/lib/case_ss_1p08V_125C.lib"]
