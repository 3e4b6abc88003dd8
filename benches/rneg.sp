* rneg: negative resistance seen by the motional arm, gm and stage-3 rout beside it

.include ../cells/hipxo_core.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp

* supplies, and the crystal network with an ac current in place of the motional arm
.include pierce_network.sp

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
