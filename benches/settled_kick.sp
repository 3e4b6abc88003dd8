* kicks that start the crystal at its settled motional current at each corner, range 0 (tt
* 2.26 ma, ss_cold 1.52, ss_hot 2.09, ff_cold 2.26, ff_hot 2.96 ma) and range 1 (tt 2.42 ma,
* ss_cold 1.78, ss_hot 2.20, ff_cold 2.59, ff_hot 2.84 ma); rneg_large_ohm reads -80 ohm when settled
.param kick0 = {vdd < 1.14 ? 141 : (vdd > 1.26 ? 201 : 152)}
.param kick0_cold = {vdd < 1.14 ? 102 : (vdd > 1.26 ? 152 : 152)}
.param kick1 = {vdd < 1.14 ? 445 : (vdd > 1.26 ? 575 : 490)}
.param kick1_cold = {vdd < 1.14 ? 360 : (vdd > 1.26 ? 505 : 490)}
.param kick = {range == 1 ? kick1 : kick0}
.param kick_cold = {range == 1 ? kick1_cold : kick0_cold}
