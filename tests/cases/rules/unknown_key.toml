[frame.grid]
value = 0.005
about = "manufacturing grid"

[rule.gate_width]
value = 0.13
rule = "Gat.a"
note = "wider"
