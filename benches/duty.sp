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
* frequency about 330 ppm low. gear at 0.1 ns added 16 ohm to rm. reltol 3e-3 and a charge
* tolerance of 0.1 pc move the duty by 0.05 points against 1e-3 and the default, and take a
* third of the time.
.options method=trap reltol=3e-3 chgtol=1e-13

* kicks that start the crystal at its settled motional current at each corner (tt 2.26 ma,
* ss_cold 1.52, ss_hot 2.09, ff_cold 2.26, ff_hot 2.96 ma); rneg_large_ohm reads -80 ohm when settled
.param kick = {vdd < 1.14 ? 141 : (vdd > 1.26 ? 201 : 152)}
.param kick_cold = {vdd < 1.14 ? 102 : (vdd > 1.26 ? 152 : 152)}

venin enin 0 {vdd}

.control
save v(clk) v(xi) v(xxtal.e) i(l.xxtal.lm) i(vdd)
save @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
tran 200p 4.3u 0 0.2n
write duty.raw
rusage time
.endc

.end
