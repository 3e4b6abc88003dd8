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

.param kick=152 kick_cold=152 t_fall=1 t_low=1

* en falls at t_fall and stays low for t_low
venin enin 0 pulse({vdd} 0 {t_fall} 50p 50p {t_low} 1)

* the runs with en falling are this deck with t_fall and t_low set, run by the post
.control
save v(clk) v(en) v(xdut.clk_raw)
tran 100p 340n 0 0.5n
write disable_reference.raw
rusage time
.endc

.end
