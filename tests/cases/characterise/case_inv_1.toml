max_transition = 1.263
max_capacitance = 0.18

[pin.A]
direction = "input"

[pin.Y]
direction = "output"
function = "!A"

[[arc]]
from = "A"
to = "Y"
sense = "negative_unate"
edges = ["rise", "fall"]
