* disable: en falling at several phases of clk_raw, and short low pulses on en

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include hipxo_qual_released.sp
.include macro_bench.sp

* trapezoidal integration at a 0.5 ns ceiling moves the crystal's rm by -0.6%, where gear at
* 1 ns added 13 kohm to it. The edges tolerate reltol 3e-3.
.options method=trap reltol=3e-3

* about 2.2 ma and 1.9 ma of motional current, kick*100n/(2 lm) peak, near either range's settled one
.param kick = {range == 1 ? 390 : 152}
.param kick_cold = {range == 1 ? 390 : 152}
.param t_fall=200n t_low=1

* en falls at t_fall and stays low for t_low
venin enin 0 pulse({vdd} 0 {t_fall} 50p 50p {t_low} 1)

* en is high at the operating point, where the stop latch of hipxo_ctrl can hold either state;
* the nodeset starts it running. Without it the operating point failed for two mismatch samples
* at ss_cold, and other samples stopped on a time step too small at the latch's node.
.nodeset v(xdut.xctrl.stop)=0 v(xdut.xctrl.hold)={vdd}

* this run has en falling at 200 ns and ends 4.5 periods and 60 ns later, once on must have
* fallen; the post takes its clk_raw edges before 200 ns as the reference of the other runs
.csparam t_stop = {t_fall + 4.5/xtal_fs + 60n}

.control
save v(clk) v(en) v(xdut.clk_raw) v(xdut.release) v(xdut.on) v(xdut.fb)
tran 100p $&t_stop 0 0.5n
write disable_fixed.raw
rusage time
.endc

.end
