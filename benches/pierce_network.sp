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
