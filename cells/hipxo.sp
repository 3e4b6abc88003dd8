.subckt hipxo vdd vss en range xi xo clk ready

xctrl vdd vss en release clk_raw run on onb on3 fb fbb hipxo_ctrl
xbias vdd vss on onb pbias hipxo_bias
* stage 3 runs with on, so that the amplifier drives the crystal while fb sets xi
xcore vdd vss xi xo pbias on on hipxo_core
xfast vdd vss xi xo pbias fb fbb onb hipxo_fastbias
xcload vdd vss xi xo range on hipxo_cload
xsquarer vdd vss xi on onb on3 clk_raw hipxo_squarer

* logic, reset by on
xqual clk_raw run on release vdd vss hipxo_qual
xgate gclk clk_raw release vdd vss sg13g2_lgcp_1
xbclk clk gclk vdd vss sg13g2_buf_4
xbready ready release vdd vss sg13g2_buf_2

* wire loads of the nets between blocks; the core's own wiring comes from its extraction
xwxi xi vss cparasitic c=60f
xwxo xo vss cparasitic c=60f
xwpbias pbias vss cparasitic c=40f
xwon on vss cparasitic c=40f
xwonb onb vss cparasitic c=40f
xwon3 on3 vss cparasitic c=20f
xwfb fb vss cparasitic c=20f
xwfbb fbb vss cparasitic c=20f
xwrun run vss cparasitic c=10f
xwclkraw clk_raw vss cparasitic c=20f
xwgclk gclk vss cparasitic c=10f
xwrelease release vss cparasitic c=10f

.ends
