* model: amplitude at xi of the squarer's first full-swing edge, under a growing sine

.include ../cells/hipxo_squarer.sp

.options reltol=1e-3

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

* squarer running, and a 50 mhz sine at xi that starts at 20 mv and grows by 2 mv a period,
* through the crystal node's impedance
bsig sig 0 v=0.4 + (20m + 2m*time/20n)*sin(2*pi*50meg*time)
rsig sig xi 100
cxi xi 0 24p
xdut vdd 0 xi on onb on clk_raw hipxo_squarer

* clock gate and a flop, as in the macro
xgate gclk clk_raw gate vdd 0 sg13g2_lgcp_1
vgate gate 0 0
xflop q qn clk_raw 0 vdd vdd 0 sg13g2_dfrbp_1
xwclkraw clk_raw 0 cparasitic c=20f

.control
save v(clk_raw) v(xi)
tran 200p 0.5u 0 0.2n
write model_threshold.raw
rusage time
.endc

.end
