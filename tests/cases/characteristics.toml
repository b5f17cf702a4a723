[[cell]]
name = "dartrim_core"
layout = "build/gds/dartrim_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.7
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "main_corners"
figure = "main.iout_ua"
min = 0.95
max = 1.05
unit = "uA"
at = {temp = 27}
about = "Each output at 27 C after trim"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50
unit = "us"
at = {temp = [-40, 125]}

[[spec]]
name = "centre_code_mismatch"
figure = "trim.centre_code"
min = 2
max = 29
at = {temp = 27}
samples = 2
corners = ["tt", "fast_hot"]

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 1.5
unit = "%"
