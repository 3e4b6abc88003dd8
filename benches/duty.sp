* duty: output clock of the released macro, crystal started at its settled amplitude

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include hipxo_qual_released.sp
.include macro_bench.sp

* trapezoidal integration adds no damping to the crystal, and at a 0.2 ns ceiling reads its
* frequency about 330 ppm low. gear at 0.1 ns added 16 ohm to rm. reltol 3e-3 moves the duty by
* 0.01 points against 1e-3 and halves the time. A charge tolerance of 0.1 pc saved another
* quarter, but left the few-ff nodes of the clock gate's latch without step control, and mismatch
* samples stopped on a time step too small at clk_raw edges, so chgtol keeps its default.
.options method=trap reltol=3e-3

* the counter's bridges lower trtol to 1 for the whole circuit, and it stays there. trtol 3
* takes about 27% less time, but stopped mismatch samples on a time step too small at both
* ranges, at range 0 a sample at tt with every block extracted.

.include settled_kick.sp

venin enin 0 {vdd}

* en is high at the operating point, where the stop latch of hipxo_ctrl can hold either state;
* the nodeset starts it running. Without it the operating point failed for two mismatch samples
* at ss_cold, and other samples stopped on a time step too small at the latch's node.
.nodeset v(xdut.xctrl.stop)=0 v(xdut.xctrl.hold)={vdd}

* 215 periods at a 0.2 ns ceiling at either range. At 0.4 ns and 25 mhz, with its longer steps
* into the edges, the clock gate's latch flipped on a rising clk_raw edge at ff_hot and dropped
* pulses, and the runs at ff_cold stopped on a time step too small.
.param t_stop = {215/xtal_fs}
.tran 200p {t_stop} 0 0.2n

.control
save v(clk) v(xi) v(xxtal.e) i(l.xxtal.lm) i(vdd)
save @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
save v(xdut.xcload.p1) v(xdut.xcload.p2)
run
write duty.raw
rusage time
.endc

.end
