* rneg: negative resistance seen by the motional arm, gm and stage-3 rout beside it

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

* crystal network, ac current in place of the motional arm
xbias vdd 0 on onb pbias hipxo_bias
xcore vddcore 0 xi xo pbias on on hipxo_core
xfast vdd 0 xi xo pbias fb fbb onb hipxo_fastbias
xcload xi xo 0 hipxo_cload
xsquarer vdd 0 xi on onb on clk_raw hipxo_squarer
xflop q qn clk_raw 0 on vdd 0 sg13g2_dfrbp_1
xwxi xi 0 cparasitic c=60f
xwxo xo 0 cparasitic c=60f
c0 xi e 1.5p
llead xo e 25n
iarm xi e dc 0 ac 1

* gm: unit ac on xi, xo at ac ground
xbiasg vdd 0 on onb pbiasg hipxo_bias
xcoreg vdd 0 xig xog pbiasg on on hipxo_core
cinject xig drive 1
vdrive drive 0 dc 0 ac 1
cshort xog sense 1
vsense sense 0 0

* stage-3 output resistance, xi at ac ground
xbiasr vdd 0 on onb pbiasr hipxo_bias
xcorer vdd 0 xir xor pbiasr on on hipxo_core
cground xir 0 1
iout 0 xor dc 0 ac 1

.control
op
print v(xi) v(xo) v(pbias)
let idd_core_ma = -i(vddcore)*1e3
print idd_core_ma
ac lin 41 40meg 60meg
write rneg.raw v(xi) v(e) i(vsense) v(drive) v(xor)
rusage time
.endc

.end
