max_transition = 0.5
slews = [0.0186, 0.0966, 0.213, 0.3294, 0.5]
max_capacitance = 0.108
loads = [0.001, 0.0234, 0.0648, 0.108]

[pin.D]
direction = "input"

[pin.CK]
direction = "input"
clock = true

[pin.Q]
direction = "output"
function = "IQ"

[pin.LACK]
direction = "output"
function = "CK & !(D ^ IQ)"

[ff]
node = "IQ"
clocked_on = "CK"
next_state = "D"

[[arc]]
from = "CK"
to = "Q"
sense = "non_unate"
type = "rising_edge"
edges = ["rise", "fall"]

[[arc]]
from = "CK"
to = "LACK"
sense = "positive_unate"
edges = ["rise", "fall"]

[[arc]]
from = "D"
to = "LACK"
sense = "positive_unate"
edges = ["rise", "fall"]
when = "CK & Q"

[[arc]]
from = "D"
to = "LACK"
sense = "negative_unate"
edges = ["rise", "fall"]
when = "CK & !Q"

[[constraint]]
pin = "D"
related = "CK"
types = ["setup_rising", "hold_rising"]
