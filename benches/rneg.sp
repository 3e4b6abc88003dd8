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

* hipxo_cload alone at the run's range, one instance driven at each pin at the amplifier's bias
xcloadi vdd 0 xic xicg range on hipxo_cload
vxic xic 0 dc 0.4 ac 1
vxicg xicg 0 dc 0.4
xcloado vdd 0 xocg xoc range on hipxo_cload
vxoc xoc 0 dc 0.4 ac 1
vxocg xocg 0 dc 0.4

* xo's bias at each range, since a leak at xi in range 1 would move it through rb
.csparam own = {range}
.csparam supply = {vdd}

.control
alter vrange dc = 0
op
let xo_dc = v(xo)
set range0 = $&xo_dc
if own < 0.5
  print v(xi) v(xo) v(pbias)
  let idd_core_ma = -i(vddcore)*1e3
  print idd_core_ma
end
alter vrange dc = $&supply
op
let xo_dc = v(xo)
set range1 = $&xo_dc
let switch_c1b_ohm = 1/@n.xcload.xs1.nsg13_lv_nmos[gds]
let switch_c2b_ohm = 1/@n.xcload.xs2.nsg13_lv_nmos[gds]
print switch_c1b_ohm switch_c2b_ohm
if own > 0.5
  print v(xi) v(xo) v(pbias)
  let idd_core_ma = -i(vddcore)*1e3
  print idd_core_ma
end
let xo_range0_mv = $range0*1e3
let xo_range1_mv = $range1*1e3
let xo_shift_mv = abs(xo_range1_mv - xo_range0_mv)
print xo_range0_mv xo_range1_mv xo_shift_mv

* the run's own range
let own_volts = own*supply
alter vrange dc = $&own_volts
ac lin 81 20meg 60meg
write rneg.raw v(xi) v(e) i(vsense) v(drive) v(xor) i(vxic) i(vxoc)
rusage time
.endc

.end
