* model: amplitude at xi of the squarer's first full-swing edge, under a growing sine

.include ../cells/hipxo_squarer.sp

.options reltol=1e-3

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

* squarer running, and a sine at the crystal's frequency at xi that starts at 20 mv and grows
* by 2 mv a period, through 100 ohm and the range's c1
.param range=0
.param freq=50e6
bsig sig 0 v=0.4 + (20m + 2m*time*{freq})*sin(2*pi*{freq}*time)
rsig sig xi 100
cxi xi 0 {range == 1 ? 36p : 24p}
xdut vdd 0 xi on onb on clk_raw hipxo_squarer

* clock gate and a flop, as in the macro
xgate gclk clk_raw gate vdd 0 sg13g2_lgcp_1
vgate gate 0 0
xflop q qn clk_raw 0 vdd vdd 0 sg13g2_dfrbp_1
xwclkraw clk_raw 0 cparasitic c=20f

* 25 periods at 100 points a period
.control
let freq = 50e6
let step = 1/(100*freq)
let stop = 25/freq
save v(clk_raw) v(xi)
tran $&step $&stop 0 $&step
write model_threshold.raw
rusage time
.endc

.end
