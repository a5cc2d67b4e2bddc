include = "tests/cases/characterise/split_limits.toml"

[[corner]]
name = "ss"
lib = ["build/lib/case_ss_1p08V_125C.lib"]
