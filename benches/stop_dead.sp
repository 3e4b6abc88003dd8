* stop_dead: the crystal cut off while clk is released, then en falls with clk_raw still

.include ../cells/hipxo.sp
.include ../cells/hipxo_ctrl.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_core.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include ../build/hipxo_qual_gates.sp
.include crystal.sp

* trapezoidal integration, as the other crystal transients; at reltol 3e-3 the run at ff_hot
* stopped on a timestep too small at a clk_raw edge 47 ns in
.options method=trap reltol=1e-3

.param kick = {range == 1 ? 390 : 152}
.param kick_cold = {range == 1 ? 390 : 152}

.include macro_drive.sp

* the counter as kit cells, as in the idle bench, so that its leakage is in the supply current;
* it starts released, with release and both synchroniser flops (master and slave) holding 1
.ic v(xdut.xqual.x42.net5)={vdd} v(xdut.xqual.x42.net4)={vdd} v(xdut.xqual.x42.net6)=0
.ic v(xdut.xqual.x43.net5)={vdd} v(xdut.xqual.x43.net4)={vdd} v(xdut.xqual.x43.net6)=0
.ic v(xdut.xqual.x44.net5)={vdd} v(xdut.xqual.x44.net4)={vdd} v(xdut.xqual.x44.net6)=0

* the crystal's xi lead opens at 150 ns; the crystal is the bench's, so a switch may cut it
xxtal xlead xo hipxo_crystal fs={xtal_fs} cm={xtal_cm} c0={xtal_c0} kick={kick} kick_cold={kick_cold}
scut xi xlead cut 0 lead
vcut cut 0 pwl(0 1 150n 1 151n 0)
.model lead sw vt=0.5 vh=0.1 ron=0.1 roff=1t

* en falls at 200 ns
venin enin 0 pwl(0 {vdd} 200n {vdd} 200.05n 0)

* en is high at the operating point, where the stop latch of hipxo_ctrl can hold either state;
* the nodeset starts it running. Without it the operating point failed for two mismatch samples
* at ss_cold, and other samples stopped on a time step too small at the latch's node.
.nodeset v(xdut.xctrl.stop)=0 v(xdut.xctrl.hold)={vdd}
.csparam half = {vdd/2}

* The run pauses when done rises, once the stop timer has run out, and goes on for 500 ns; the
* supply current is taken over the last 400 ns. release must fall after en, or its measure fails
* and voids the run: a counter that never started released would stop through the clock.
.control
save v(en) v(clk) v(xdut.clk_raw) v(xdut.release) v(xdut.on) v(xdut.xctrl.done) i(vdd)
stop when v(xdut.xctrl.done) > $&half
tran 100p 5u 0 0.5n
meas tran t_done when v(xdut.xctrl.done)=$&half rise=1
let t_from = t_done + 100n
let t_to = t_done + 500n
delete all
stop when time > $&t_to
resume
meas tran t_en when v(en)=$&half fall=1
meas tran t_off when v(xdut.on)=$&half fall=1
meas tran t_release when v(xdut.release)=$&half fall=1
meas tran t_edge when v(xdut.clk_raw)=$&half rise=last
meas tran idd_dead avg i(vdd) from=$&t_from to=$&t_to
let dead_on_ns = (t_off - t_en)*1e9
let dead_release_ns = (t_release - t_en)*1e9
let dead_still_ns = (t_en - t_edge)*1e9
let dead_ipd_ua = -idd_dead*1e6
print dead_on_ns dead_release_ns dead_still_ns dead_ipd_ua
rusage time
.endc

.end
