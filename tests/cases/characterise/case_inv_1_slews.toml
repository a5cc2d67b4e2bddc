max_transition = 0.0966
slews = [0.0186, 0.0576, 0.0966]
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
