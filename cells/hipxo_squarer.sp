.subckt hipxo_squarer vdd vss in on onb on3 out

* input coupling and charge gain
xcc in a cap_cmim w=11u l=11u $ 181 ff coupling, keeps the load on xi small
xcf b a cap_cmim w=4.5u l=4.5u $ 30 ff, cc/cf of 6 gives a gain of 3.4 to 4.0 from xi to b at 50 mhz
xrb b a vss rhigh w=0.5u l=338u b=0 $ about 1.1 mohm self-bias, with cf a high-pass corner near 5 mhz
xpa a on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum device, holds a at vdd in power-down so that b starts low at enable and settles from below

* gain stage
xps1a h1a onb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ power-down header as wide as xp1, two in series as in the trip stage so that both stages drop alike
xps1b h1 onb h1a vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ power-down header as wide as xp1, two in series as in the trip stage so that both stages drop alike
xp1 b a h1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ l = 0.5u at vm, w/l four times xn1's for vm of 0.48 v to 0.60 v over the corners
xn1 b a f1 vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 um2 for a vt sigma of 2.3 mv; 15 ua to 77 ua over the corners, enough to hold the gain at ss_hot
xns1 f1 on vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ power-down footer, as wide as xn1

* hysteresis divider, c2/c1 equal to r1/r2 (0.17)
xc1 b x cap_cmim w=10u l=10u $ 150 ff, large against the trip stage's gates so that x keeps about 0.7 of b at 50 mhz
xr1 b x vss rhigh w=0.5u l=51u b=0 $ about 165 kohm, with r2 sets the hysteresis for a first edge at 35 mv to 38 mv on xi
xc2 z x cap_cmim w=4.15u l=4.15u $ 26 ff, hysteresis feedback at 50 mhz
xr2 z x vss rhigh w=0.5u l=294u b=0 $ about 950 kohm, hysteresis feedback at dc

* trip stage, a third of the gain stage so that its threshold tracks vm
xps2a h2a onb vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u $ power-down header as wide as xp2, two in series as in the gain stage
xps2b h2 onb h2a vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u $ power-down header as wide as xp2, two in series as in the gain stage
xp2 y x h2 vdd sg13_lv_pmos w=2.1u l=0.5u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u $ a third of xp1 and 5% more, which raises the trip point 3.7 mv and centers the dc hysteresis at 84 mv each way
xn2 y x f2 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a third of xn1 at the same l, 1 um2 for a vt sigma of 3.9 mv
xns2 f2 on3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ footer as wide as xn2, released by on3 once x has settled after enable
xpy y on3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum device, holds y high until on3 so that z and the divider start in the low state

* feedback inverter
xps3 h3 onb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ power-down header, as wide as xp3
xp3 z y h3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against xn3, so z switches while y is still high and out keeps its duty at full amplitude
xn3 z y f3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ weak pull-down, raises the threshold of the feedback inverter to 0.68 v at tt
xns3 f3 on vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ footer as wide as xn3, no path from the raised input through the divider in power-down

* out follows z, so it moves only once the hysteresis loop has switched
xps5 h5 onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down header, as wide as xp5
xp5 w z h5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, loads z lightly
xn5 w z f5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, loads z lightly
xns5 f5 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ footer as wide as xn5, released by on3 with the trip stage
xpw w on3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum device, holds w high and out low until on3

* output driver
xps4 h4 onb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ power-down header of the driver, as wide as xp4
xp4 out w h4 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ drives the clock gate, the counter's clock and the wire, 160 ps rise at tt
xn4 out w vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ a fifth of xp4, 200 ps fall at tt; the slower fall adds 0.4% to the duty

.ends hipxo_squarer
