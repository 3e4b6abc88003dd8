* model: noise of the amplifier seen by the motional arm, the core's input noise, and the kit resistors' noise

.include ../cells/hipxo_core.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp

* supplies, and the crystal network of the rneg bench at its range, whose ac current source
* leaves the arm open
.include pierce_network.sp

* core alone, input through 1 f, output open
xbiasn vdd 0 on onb pbiasn hipxo_bias
xcoren vdd 0 xin xon pbiasn on on hipxo_core
cin xin drive 1
vin drive 0 dc 0 ac 1

* rf's and rb's resistors alone, at their sizes in the core, each fed by a test current
xrppd rp 0 0 rppd w=1u l=15u b=0
irppd 0 rp dc 0 ac 1
xrhigh rh 0 0 rhigh w=0.5u l=150u b=0
irhigh 0 rh dc 0 ac 1

* .noise is run with the sparse solver, since klu breaks it
.control
let freq = 50e6
let low = 0.9998*freq
let high = 1.0002*freq
option
op
let idd_core_ma = -i(vddcore)*1e3
print idd_core_ma
ac lin 1 $&freq $&freq
write model_noise_ac.raw v(rp) v(rh)
noise v(xi,e) iarm lin 3 $&low $&high
setplot noise1
write model_noise_arm.raw onoise_spectrum
noise v(xon) vin dec 10 100 1g
setplot noise3
write model_noise_core.raw inoise_spectrum onoise_spectrum
noise v(rp) irppd lin 3 $&low $&high
setplot noise5
write model_noise_rppd.raw onoise_spectrum
noise v(rh) irhigh lin 3 $&low $&high
setplot noise7
write model_noise_rhigh.raw onoise_spectrum
rusage time
.endc

.end
