.subckt hipxo_core vdd vss xi xo pbias on on3

* pbias filtered at the headers, so their gate-drain charge stays out of the bias branch
xrd pbias pbiasd vss rppd w=0.5u l=19u b=0 $ 10 k, pole near 10 mhz with cd and the header gates
xcd vdd pbiasd cap_cmim w=32u l=32u $ 1.5 pf, bias branch ripple from 40% to 7% pk-pk at tt

* stage 1
xmh1 s1 pbiasd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17p ad=17p ps=103u pd=103u $ 8x the bias mirror; below vdsat at 1.08 v, where it carries about 6x
xmp1 a xi s1 s1 sg13_lv_pmos w=80u l=0.5u ng=16 as=15.3p ad=15.3p ps=96.1u pd=96.1u $ body on source and wide, for headroom
xmn1 a xi f1 vss sg13_lv_nmos w=40u l=0.65u ng=8 as=8.5p ad=8.5p ps=53.4u pd=53.4u $ 8x the bias nmos, gm1 about 2.6 ms at 0.24 ma (tt)
xmf1 f1 on vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ power-down footer, 7 mv drop at tt

* stage 2, rf and cf across
xmh2 s2 pbiasd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17p ad=17p ps=103u pd=103u $ as stage 1
xmp2 b a s2 s2 sg13_lv_pmos w=80u l=0.5u ng=16 as=15.3p ad=15.3p ps=96.1u pd=96.1u $ as stage 1
xmn2 b a f2 vss sg13_lv_nmos w=40u l=0.65u ng=8 as=8.5p ad=8.5p ps=53.4u pd=53.4u $ matches stage 1, gm1 = gm2
xmf2 f2 on vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ as stage 1
xrf b a vss rppd w=1u l=15u b=0 $ 3.9 k, gm2*rf about 10, rppd like the bias resistor
xcf b a cap_cmim w=6u l=6u $ 54 ff, pole with rf near 750 mhz

* stage 3, three stage-1 units as fingers
xmh3 s3 pbias3 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=44.2p ad=44.2p ps=269u pd=269u $ 3 units
xmp3 xo b s3 s3 sg13_lv_pmos w=240u l=0.5u ng=48 as=42.5p ad=42.5p ps=267u pd=267u $ 3 units
xmn3 xo b f3 vss sg13_lv_nmos w=120u l=0.65u ng=24 as=22.1p ad=22.1p ps=139u pd=139u $ 3 units, gm3 about 8 ms
xmf3 f3 on3 vss vss sg13_lv_nmos w=60u l=0.13u ng=6 as=13.6p ad=13.6p ps=82.7u pd=82.7u $ 3 footers, opens stage 3 during fb

* stage-3 header gate, pbias while on3, vdd otherwise
xmip on3b on3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local inverter
xmin on3b on3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ local inverter
xmtp pbias3 on3b pbiasd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ transmission gate
xmtn pbias3 on3 pbiasd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
xmpu pbias3 on3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ header off while on3 low

* self-bias
xrb xo xi vss rhigh w=0.5u l=150u b=0 $ 490 k, holds xi and xo at vm

.ends
