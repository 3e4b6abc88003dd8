* crystal values of the run's range
.include crystal.sp

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
vfb fb 0 0
vfbb fbb 0 {vdd}
.param range=0
vrange range 0 {range*vdd}

* pads and their esd devices, when cpad is set
.param cpad=0
cpadxi xi 0 {cpad}
cpadxo xo 0 {cpad}

* the crystal's shunt capacitance is the range's own unless crystal_c0 is set
.param crystal_c0=0

* crystal network, ac current in place of the motional arm
xbias vdd 0 on onb pbias hipxo_bias
xcore vddcore 0 xi xo pbias on on hipxo_core
xfast vdd 0 xi xo pbias fb fbb onb hipxo_fastbias
xcload vdd 0 xi xo range on hipxo_cload
xsquarer vdd 0 xi on onb on clk_raw hipxo_squarer
xflop q qn clk_raw 0 on vdd 0 sg13g2_dfrbp_1
xwxi xi 0 cparasitic c=60f
xwxo xo 0 cparasitic c=60f
c0 xi e {crystal_c0 > 0 ? crystal_c0 : xtal_c0}
llead xo e 25n
iarm xi e dc 0 ac 1
