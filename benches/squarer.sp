* squarer: start-up from enable under a 50 mv sine

.include ../cells/hipxo_squarer.sp

* the edges tolerate reltol 1e-3, and a 0.2 ns step ceiling reads the squarer's threshold within
* 0.1 mv of a 50 ps one
.options reltol=1e-3

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* on, onb and on3 from kit cells on the bench supply. en rises at 20 ns, and on3 1.8 us later,
* after the latest end of the fast-bias pulse (1.75 us at ss_hot).
venin enin 0 pwl(0 0 20n 0 20.1n {vdd})
venin3 enin3 0 pwl(0 0 1.82u 0 1.8201u {vdd})
xon on enin vbench 0 sg13g2_buf_2
xonb onb enin vbench 0 sg13g2_inv_1
xon3 on3 enin3 vbench 0 sg13g2_buf_2

* 50 mv peak at 50 mhz on xi around the amplifier's bias, through the crystal node's impedance
* (100 ohm and 24 pf pass 0.797 of sig)
vsig sig 0 dc 0.4 sin(0.4 62.7m 50meg)
rsig sig xi 100
cxi xi 0 24p

xdut vdd 0 xi on onb on3 clk_raw hipxo_squarer

* clock gate and a flop, as in the macro
xgate gclk clk_raw gate vbench 0 sg13g2_lgcp_1
vgate gate 0 0
xflop q qn clk_raw 0 vbench vbench 0 sg13g2_dfrbp_1
xwclkraw clk_raw 0 cparasitic c=20f

* 2 us from enable and ten periods more for the settling check
.control
save v(clk_raw) v(on) v(xi) i(vdd)
tran 200p 2.3u 0 0.2n
write squarer.raw
rusage time
.endc

.end
