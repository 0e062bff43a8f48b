kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "ring_low"
figure = "ring.low_ghz"
max = 2.0
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "ring_high"
figure = "ring.high_ghz"
min = 4.0
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "ring_overlap"
figure = "ring.overlap_pct"
min = 10
unit = "%"
at = {temp = [-40, 125]}

[[spec]]
name = "lock"
figure = "loop.hold_phase_ps"
max = 20
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
