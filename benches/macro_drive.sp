* the macro on its own supply, with the en and range drivers and the output loads on the bench's

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

.param range=0
vrangein rangein 0 {range*vdd}
xrangedrive range rangein vbench 0 sg13g2_buf_2
xendrive en enin vbench 0 sg13g2_buf_2
xdut vdd 0 en range xi xo clk ready hipxo

* clk and ready loads
xclkflop clkq clkqn clk 0 vbench vbench 0 sg13g2_dfrbp_1
xwclk clk 0 cparasitic c=50f
xreadyload readyb ready vbench 0 sg13g2_inv_1
