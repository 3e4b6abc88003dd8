.subckt hipxo_fastbias vdd vss xi xo pbias fb fbb onb

* replica of two stage-1 units, input tied to output
xmh vm_s pbiasf vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=30.6p ad=30.6p ps=186u pd=186u $ 2 units, about 0.5 ma
xmp vm vm vm_s vm_s sg13_lv_pmos w=160u l=0.5u ng=32 as=28.9p ad=28.9p ps=182u pd=182u $ 2 units
xmn vm vm f vss sg13_lv_nmos w=80u l=0.65u ng=16 as=15.3p ad=15.3p ps=96.1u pd=96.1u $ 2 units, same density so same vm
xmf f fb vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.2p ad=10.2p ps=62u pd=62u $ on during fb only

* header gate, pbias during fb, vdd otherwise
xmtp pbiasf fbb pbias vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ transmission gate
xmtn pbiasf fb pbias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
xmpu pbiasf fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica off outside fb
xmvd vm fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds vm at vss outside fb, where it would float and stop transients on a time step too small

* xi to vm through rppd, so that the crystal's current at the pin stays in c1 and the replica sets
* only the pin's mean. The switch sits on the replica's side, where it sees no swing. xo needs no
* path, since stage 3 drives it during fb.
xrsi xi si vss rppd w=1u l=30u b=0 $ 7.8 k, 190 ns against 24 pf; it carries under 2.3% of the crystal's current, so the end of fb moves xi's mean little
xmsin si fb vm vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 164 ohm at tt, 523 ohm at ss_cold
xcsi si vss cap_cmim w=6u l=6u $ 54 ff; si alone, a few ff behind 7.8 k, stopped transients on a time step too small

* pins pulled to vss in power-down, slowly, so that a stop of a few us keeps most of their charge;
* with the crystal ringing, xi's mean falls with a time constant of about 30 us at tt
xmdi xi onb vss vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow
xmdo xo onb vss vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow

.ends
