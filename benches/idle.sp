* idle: supply current with en low, logic as kit cells at transistor level

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include ../build/hipxo_qual_gates.sp
.include macro_bench.sp

* en low and the crystal at rest: nothing rings, so gear's damping plays no part here. The
* operating point of the drawn core at ss_cold converges with reltol 1e-3, not 1e-4.
.options reltol=1e-3
.param kick=0 kick_cold=0

venin enin 0 0

* nothing switches with en low, so a 20 ns step ceiling reads the current of a 1 ns one within
* 0.1% at every corner, in a tenth of the time at tt
.control
save i(vdd)
tran 1n 2u 0 20n
meas tran idd_avg avg i(vdd) from=1u to=2u
let ipd_ua = -idd_avg*1e6
print ipd_ua
rusage time
.endc

.end
