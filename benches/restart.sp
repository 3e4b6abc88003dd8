* restart: en low for t_low with the crystal ringing at its settled amplitude, then high again

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include hipxo_qual_released.sp
.include macro_bench.sp
.include settled_kick.sp

* as the disable deck. The counter's bridges lower trtol to 1, and the deck keeps it: trtol 3 and
* 7 moved the bias figure by up to 1.3 points against a reference at reltol 1e-3
.options method=trap reltol=3e-3

.param t_fall=300n t_low=10n

* en falls at t_fall and returns t_low later
venin enin 0 pulse({vdd} 0 {t_fall} 50p 50p {t_low} 1)

* en is high at the operating point, where the stop latch of hipxo_ctrl can hold either state;
* the nodeset starts it running
.nodeset v(xdut.xctrl.stop)=0 v(xdut.xctrl.hold)={vdd}

* xi's mean is read over the period that starts 2 us after en returns
.csparam t_stop = {t_fall + t_low + 2u + 1.5/xtal_fs + 20n}

.control
save v(clk) v(en) v(xi) v(xdut.on) v(xdut.fb) v(xdut.release) v(xdut.xctrl.stop)
tran 100p $&t_stop 0 0.5n
write restart.raw
rusage time
.endc

.end
