.subckt hipxo_cload vdd vss xi xo range on

* c1, 24 pf
xc1a xi vss cap_cmim w=40u l=40u $ 2.4 pf unit
xc1b xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1c xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1d xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1e xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1f xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1g xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1h xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1i xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1j xi vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square

* c2, 12 pf
xc2a xo vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc2b xo vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc2c xo vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc2d xo vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc2e xo vss cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square

* c1b, 12 pf on xi, bottom plate p1 switched to vss in range 1
xc1ba xi p1 cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1bb xi p1 cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1bc xi p1 cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1bd xi p1 cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xc1be xi p1 cap_cmim w=40u l=40u $ 2.4 pf unit, 40 um square
xs1 p1 sw vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ 33 ohm at ss_cold, 41 at ss_hot; minimum l, which leaks least in this kit

* c2b, 6 pf on xo, bottom plate p2 switched to vss in range 1
xc2ba xo p2 cap_cmim w=36.5u l=36.5u $ 2 pf unit
xc2bb xo p2 cap_cmim w=36.5u l=36.5u $ 2 pf unit
xc2bc xo p2 cap_cmim w=36.5u l=36.5u $ 2 pf unit
xs2 p2 sw vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 67 ohm at ss_cold, 82 at ss_hot

* switch gates from range
xpi rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local inverter
xni rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ local inverter
xpd sw rangeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 30 um of switch gates
xnd sw rangeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 30 um of switch gates

* cut = not (on and not range), a nand, so that no node floats between two off switches
xpc1 cut rangeb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xpc2 cut on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xnc1 cut rangeb nc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnc2 nc on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
* off plates held at mid-supply from their own divider, never from a pin, so that an off
* plate swinging with xo stays clear of the switch junction and of vdd. The divider is cut
* in range 1, where the switches hold the plates, and in power-down.
xpm top cut vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum device; the divider draws only 0.37 ua, so its switch needs no width

xrt top mid vss rhigh w=0.5u l=1000u b=0 $ 2.7 m, 0.37 ua at ff_hot
xrm mid vss vss rhigh w=0.5u l=1000u b=0 $ as xrt; 0.9 m source, which the switches' 65 na off-current at ff_hot pulls down by 60 mv
xcm mid vss cap_cmim w=10u l=10u $ 150 ff, holds mid against the plates' swing through xrp1 and xrp2
xrp1 p1 mid vss rhigh w=0.5u l=368u b=0 $ 1 m, far above 1/(w cpar) of the plate, so the off unit adds no loss
xrp2 p2 mid vss rhigh w=0.5u l=368u b=0 $ as xrp1

.ends
