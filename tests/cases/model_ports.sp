* four-port of known admittances at xi, a, b and xo, and a two-port load, read as the model bench reads the core

* each port through 1 f to a source that drives it or holds it at ac ground
gm1 a 0 xi 0 2.5m
gm2 b 0 a 0 2.4m
gm3 xo 0 b 0 7.5m
ra a 0 10k
rb b 0 8k
rf a b 4k
cf a b 150f
ca a 0 200f
cb b 0 600f
rbias xo xi 500k
cin xi 0 250f
cout xo 0 190f
rout xo 0 3k

cxil xil 0 24p
cxol xol 0 12p
rxil xil 0 100k

cxi xi pxi 1
vxi pxi 0 dc 0 ac 0
ca2 a pa 1
va pa 0 dc 0 ac 0
cb2 b pb 1
vb pb 0 dc 0 ac 0
cxo xo pxo 1
vxo pxo 0 dc 0 ac 0
cxil2 xil pxil 1
vxil pxil 0 dc 0 ac 0
cxol2 xol pxol 1
vxol pxol 0 dc 0 ac 0

.control
set appendwrite
alter vxi acmag=1
alter vxil acmag=1
ac lin 3 49meg 51meg
write out.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
alter vxi acmag=0
alter vxil acmag=0
alter va acmag=1
ac lin 3 49meg 51meg
write out.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
alter va acmag=0
alter vb acmag=1
ac lin 3 49meg 51meg
write out.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
alter vb acmag=0
alter vxo acmag=1
alter vxol acmag=1
ac lin 3 49meg 51meg
write out.raw i(vxi) i(va) i(vb) i(vxo) i(vxil) i(vxol)
.endc

.end
