include = "tests/cases/characterise/corners_limits.toml"
kind = "cells"

[library]
cells = ["case_inv_1"]
extracted = "tests/cases/characterise/{cell}.spice"

[[cell]]
name = "case_nand_1"
extracted = "build/own/{cell}.spice"
