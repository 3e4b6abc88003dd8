* wake: enable with the crystal at rest, bias against the running operating point

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include hipxo_qual_cosim.sp
.include macro_bench.sp

* trapezoidal integration at a 0.5 ns ceiling, as the other crystal transients
.options method=trap reltol=3e-3

* the counter's bridges make ngspice lower trtol from 7 to 1 for the whole circuit. The squarer
* does not switch in this run, and trtol 7 halves its time with the same figures.
.options xtrtol=7

* the final bias is an operating point of this deck with enable_at_start=1, run by the post
.param kick=0 kick_cold=0 enable_at_start=0

* en rises at 100 ns
venin enin 0 pwl(0 {enable_at_start*vdd} 100n {enable_at_start*vdd} 100.1n {vdd})

.control
save v(xi) v(en) v(xdut.fb) v(xdut.on) @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
tran 1n 3.1u 0 0.5n
write wake.raw
rusage time
.endc

.end
