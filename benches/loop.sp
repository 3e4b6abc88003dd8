* loop: loop gain around the amplifier, tian probe at the core's xi pin

.include ../cells/hipxo_core.sp
.include ../cells/hipxo_bias.sp
.include ../cells/hipxo_fastbias.sp
.include ../cells/hipxo_cload.sp
.include ../cells/hipxo_squarer.sp
.include crystal.sp

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
vfb fb 0 0
vfbb fbb 0 {vdd}
.param range=0
vrange range 0 {range*vdd}

xbias vdd 0 on onb pbias hipxo_bias
xcore vdd 0 xicore xo pbias on on hipxo_core
xfast vdd 0 xi xo pbias fb fbb onb hipxo_fastbias
xcload vdd 0 xi xo range on hipxo_cload
xsquarer vdd 0 xi on onb on clk_raw hipxo_squarer
xflop q qn clk_raw 0 on vdd 0 sg13g2_dfrbp_1
xwxi xi 0 cparasitic c=60f
xwxo xo 0 cparasitic c=60f
xxtal xi xo hipxo_crystal fs={xtal_fs} cm={xtal_cm} c0={xtal_c0}

* probe: voltage injection in series, current injection into the break node
vinject probe xi dc 0 ac 1
vsense xicore probe 0
iinject 0 probe dc 0 ac 0

* from 0.6 of the crystal's frequency, 30 mhz in range 0
.csparam f_start = {0.6*xtal_fs}

.control
ac dec 100 $&f_start 1g
write loop_voltage.raw v(probe) i(vinject)
alter vinject acmag=0
alter iinject acmag=1
ac dec 100 $&f_start 1g
write loop_current.raw v(probe) i(vinject)
rusage time
.endc

.end
