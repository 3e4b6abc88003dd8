* model: transconductance at the fundamental against the amplitude at xi

.include ../cells/hipxo_core.sp
.include ../cells/hipxo_bias.sp

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

* sines at the crystal's frequency on xi and xo, through 100 ohm and 10 ohm, around the core's
* bias. xo swings at the ratio and phase to xi that the crystal network gives in steady
* oscillation, its phase set by a delay so that neither source steps at the start.
.param freq=50e6
xbias vdd 0 on onb pbias hipxo_bias
xcore vdd 0 xi xo pbias on on hipxo_core
vsig sig 0 dc 0 sin(0 10m {freq})
rsig sig drive 100
cdrive drive xi 1
.param xo_bias=0.4
vsigo sigo 0 dc {xo_bias} sin({xo_bias} 20m {freq} 10n)
rsigo sigo xo 10

* 5 periods a step at 100 points a period, of which the last 2 are read. The steady amplitude
* lies between 0.15 v and 0.3 v at every corner, so the steps are dense there.
.control
let freq = 50e6
let xo_bias = 0.4
let ratio = 2
let delay = 10n
let step = 1/(100*freq)
let stop = 5/freq
let start = 2.9/freq
set appendwrite
foreach amplitude 0.01 0.02 0.04 0.08 0.15 0.18 0.2 0.22 0.24 0.26 0.3 0.6
  let xo_amplitude = $amplitude * ratio
  alter @vsig[sin] = [ 0 $amplitude $&freq ]
  alter @vsigo[sin] = [ $&xo_bias $&xo_amplitude $&freq $&delay ]
  tran $&step $&stop $&start $&step
  write model_gm.raw v(xi) v(xo) i(vsigo)
end
rusage time
.endc

.end
