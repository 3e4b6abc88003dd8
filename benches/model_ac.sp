* model: admittances of the core at xi, a, b and xo, and of the loads on xi and xo, at 1 mhz and at the crystal's frequency

.include ../cells/hipxo_core.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
vfb fb 0 0
vfbb fbb 0 {vdd}
.param range=0
vrange range 0 {range*vdd}

* core, each port through 1 f to a source that drives it or holds it at ac ground
xbias vdd 0 on onb pbias hipxo_bias
xcore vddcore 0 xi xo pbias on on hipxo_core
cxi xi pxi 1
vxi pxi 0 dc 0 ac 0
ca xcore.a pa 1
va pa 0 dc 0 ac 0
cb xcore.b pb 1
vb pb 0 dc 0 ac 0
cxo xo pxo 1
vxo pxo 0 dc 0 ac 0

* the other blocks on xi and xo, as in the macro; 1 gohm holds their pins at the core's bias
xbiasl vdd 0 on onb pbiasl hipxo_bias
xfastl vdd 0 xil xol pbiasl fb fbb onb hipxo_fastbias
xcloadl vdd 0 xil xol range on hipxo_cload
xsquarerl vdd 0 xil on onb on clk_raw hipxo_squarer
xflopl q qn clk_raw 0 on vdd 0 sg13g2_dfrbp_1
xwxi xil 0 cparasitic c=60f
xwxo xol 0 cparasitic c=60f
rdcxi xil xi 1g
rdcxo xol xo 1g
cxil xil pxil 1
vxil pxil 0 dc 0 ac 0
cxol xol pxol 1
vxol pxol 0 dc 0 ac 0

.control
let freq = 50e6
let low = 0.98*freq
let high = 1.02*freq
op
print v(xi) v(xo) v(xcore.a) v(xcore.b) v(pbias)
let idd_core_ma = -i(vddcore)*1e3
print idd_core_ma
set appendwrite
alter vxi acmag=1
alter vxil acmag=1
ac lin 1 1meg 1meg
write model_ac_low.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
ac lin 3 $&low $&high
write model_ac.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
alter vxi acmag=0
alter vxil acmag=0
alter va acmag=1
ac lin 1 1meg 1meg
write model_ac_low.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
ac lin 3 $&low $&high
write model_ac.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
alter va acmag=0
alter vb acmag=1
ac lin 1 1meg 1meg
write model_ac_low.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
ac lin 3 $&low $&high
write model_ac.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
alter vb acmag=0
alter vxo acmag=1
alter vxol acmag=1
ac lin 1 1meg 1meg
write model_ac_low.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
ac lin 3 $&low $&high
write model_ac.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
rusage time
.endc

.end
