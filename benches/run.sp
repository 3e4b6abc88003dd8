* run: enable to released clock, with the counter running, crystal started near its final amplitude

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include hipxo_qual_cosim.sp
.include macro_bench.sp

* trapezoidal integration at a 0.5 ns ceiling moves the crystal's rm by -0.6%, where gear at
* 1 ns added 13 kohm to it. The edges tolerate reltol 3e-3.
.options method=trap reltol=3e-3

.param kick=152 kick_cold=152

* en rises at 100 ns, once the crystal has been set ringing
venin enin 0 pwl(0 0 100n 0 100.1n {vdd})

.control
save v(clk) v(xi) v(xdut.clk_raw) v(en) v(xdut.xcload.p1) v(xdut.xcload.p2) v(xdut.xcload.mid)
tran 100p 24u 0 0.5n
write run.raw
rusage time
.endc

.end
