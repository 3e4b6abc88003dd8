[[cell]]
name = "hipxo_core"
layout = "build/gds/{cell}.gds"
extracted = "build/extracted/{cell}_merged.spice"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "rneg"
figure = "rneg.rneg_ohm"
max = -400
unit = "Ohm"
about = "Negative resistance at 50 MHz (transistors)"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 45
max = 55
unit = "%"

[[spec]]
name = "duty_mismatch"
figure = "duty.duty_pct"
min = 45
max = 55
unit = "%"
samples = 4

[[spec]]
name = "power_down"
figure = "idle.ipd_ua"
max = 2
unit = "uA"

[[spec]]
name = "model_agreement"
figure = "model.rneg_agree_pct"
max = 10
unit = "%"

[[spec]]
name = "disable_glitches"
figure = "disable.glitches"
max = 0
unit = "pulses"
corners = ["tt", "fast"]
at = {range = [0, 1]}

[[spec]]
name = "rneg_range1"
figure = "rneg.rneg_ohm"
max = -400
unit = "Ohm"
at = {range = 1}
about = "Range 1: negative resistance at 25 MHz (transistors)"

[[spec]]
name = "duty_range1"
figure = "duty.duty_pct"
min = 45
max = 55
unit = "%"
at = {range = 1}

[[spec]]
name = "power_down_range1"
figure = "idle.ipd_ua"
max = 2
unit = "uA"
at = {range = 1}

[[spec]]
name = "model_agreement_range1"
figure = "model.rneg_agree_pct"
max = 10
unit = "%"
at = {range = 1}

# written with range first: signoff sorts the conditions by name
[[spec]]
name = "rneg_pads"
figure = "rneg.rneg_ohm"
max = -400
unit = "Ohm"
at = {range = [0, 1], cpad = 2e-12}
