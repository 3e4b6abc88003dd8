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
