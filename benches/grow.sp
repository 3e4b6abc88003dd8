* grow: clock release while the crystal's oscillation is still growing

.include ../cells/hipxo_squarer.sp
.include hipxo_qual_cosim.sp

.param tau=13u

* macro supply, and a separate one for the bench's drivers and loads
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* en rises at 20 ns. on3 follows 400 ns later, earlier than the fast-bias pulse ever ends (1.2 us
* at ff_cold), which releases the trip stage on a less settled divider than in the macro.
venin enin 0 pwl(0 0 20n 0 20.1n {vdd})
venin3 enin3 0 pwl(0 0 420n 0 420.1n {vdd})
xen en enin vbench 0 sg13g2_buf_2
xon on enin vbench 0 sg13g2_buf_2
xonb onb enin vbench 0 sg13g2_inv_1
xon3 on3 enin3 vbench 0 sg13g2_buf_2

* 50 mhz on xi, growing from 1 mv with time constant tau up to 200 mv. As in the macro, xi is
* held at vss until enable and then brought to its bias of 0.4 v in 50 ns.
bsig sig 0 v=0.4*min(max((time - 20n)/50n, 0), 1) + min(1m*exp(time/tau), 0.2)*sin(2*pi*50.008e6*time)
rsig sig xi 100
cxi xi 0 24p

* squarer, counter, clock gate and output buffers as in the macro
xsquarer vdd 0 xi on onb on3 clk_raw hipxo_squarer
xqual clk_raw en on release vdd 0 hipxo_qual
xgate gclk clk_raw release vdd 0 sg13g2_lgcp_1
xbclk clk gclk vdd 0 sg13g2_buf_4
xbready ready release vdd 0 sg13g2_buf_2
xwclkraw clk_raw 0 cparasitic c=20f

* clk and ready loads
xclkflop clkq clkqn clk 0 vbench vbench 0 sg13g2_dfrbp_1
xwclk clk 0 cparasitic c=50f
xreadyload readyb ready vbench 0 sg13g2_inv_1

* reltol 3e-4 and a 2 ns step ceiling. At reltol 1e-3 the run stopped on a time step too small
* in a switching of the squarer's hysteresis loop once the counting had begun, and a 5 ns
* ceiling also stopped on a time step too small. The counter's bridges make ngspice lower trtol
* from 7 to 1, and the run needs it: with xtrtol=7, or with chgtol 1e-13, it stopped the same
* way, and at trtol 7 the first clk_raw edge came 0.7 us later.
.options reltol=3e-4

* 3.8 tau brings xi to about 36 mv, past the squarer's threshold, and 24 us more would hold 1027
* counted edges and 50 clk periods. The run stops 1.1 us after ready rises, once the 50 periods
* that the post script measures are in.
.tran 200p {3.8*tau + 24u} 0 2n

.control
save v(xi) v(clk_raw) v(clk) v(ready)
stop when v(ready) > 0.5
run
let t_end = time[length(time) - 1] + 1.1u
delete all
stop when time > $&t_end
resume
write grow.raw
rusage time
.endc

.end
