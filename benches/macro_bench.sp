* the macro on its own supply, with the en driver and output loads on the bench's

.include crystal.sp

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

xendrive en enin vbench 0 sg13g2_buf_2
xdut vdd 0 en xi xo clk ready hipxo
xxtal xi xo hipxo_crystal kick={kick} kick_cold={kick_cold}

* clk and ready loads
xclkflop clkq clkqn clk 0 vbench vbench 0 sg13g2_dfrbp_1
xwclk clk 0 cparasitic c=50f
xreadyload readyb ready vbench 0 sg13g2_inv_1
