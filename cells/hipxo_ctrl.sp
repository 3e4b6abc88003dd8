.subckt hipxo_ctrl vdd vss en release clk_raw run on onb on3 fb fbb

* stop latch, set while en is low and cleared by en high once on has fallen and the fb timer is
* precharged, which is also long enough to reset the counter
xpa stop en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xpb stop hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xna stop en sa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnb sa hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xpc hold rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xpd hold stop vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xnc hold rb sb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnd sb stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xpe rb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xpf rb dead vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xpf2 rb primed vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xne rb en sc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnf sc dead sc2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnf2 sc2 primed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage

* run = en and not stop
xpg stopb stop vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xng stopb stop vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, raises the threshold of its inverter
xph runb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xpi runb stopb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device
xnh runb en sd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xni sd stopb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xpj run runb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives run to the counter, twice the nmos for equal edges
xnj run runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage

* stop timer, precharged while running and run down through rhigh once stopped
xpk ta stop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharges the stop timer, two in series so it leaks less once stopped
xpl ts stop ta vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharges the stop timer, two in series so it leaks less once stopped
xrs ts tm vss rhigh w=0.5u l=472u b=0 $ stop timer, 1.5 m against the 1 pf cap: the first threshold comes 480 ns after en at ff_hot, 2.5 times the longest stop by the clock (4.5 periods at 24 mhz), and 1.6 us after en at ss_cold
xnk tm stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ connects the timer resistor once stopped
xnl ts done tm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties the timer once done rises, which ends the threshold inverters' crossbar current
xcs ts vss cap_cmim w=25.8u l=25.8u $ stop timer capacitor, 1 pf

* first threshold, high, ends a stop whose clock never goes quiet
xpm late ts vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 6.7 times its nmos, puts the first threshold high
xnm late ts vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, puts the first threshold high

* second threshold, low, empties the stop timer
xpn done ts vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, puts the second threshold low
xnn done ts vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.3 times its pmos, puts the second threshold low

* clock quiet: release low and clk_raw low, so the clock gate's latch already holds release low
xpqa qa release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor, series pair at twice the minimum width
xpqb quiet clk_raw qa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor, series pair at twice the minimum width
xnqa quiet release vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnqb quiet clk_raw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage

* live = not (stop and (quiet or late or dead)). dead holds live low once it has fallen, so a stop
* that meets a rising clk_raw edge either completes or waits for the next low phase.
xpo live stop vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, raises live at restart
xpoa lq quiet vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, the series stack only holds live high
xpob ll late lq vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, the series stack only holds live high
xpoc live dead ll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, the series stack only holds live high
xno live stop sg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in series with each pull-down, twice the minimum width
xnoa sg quiet vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnob sg late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xnoc sg dead vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage

* on and onb
xpp dead live vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for equal edges
xnp dead live vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xpq on dead vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives on to the footers of the core, bias and squarer
xnq on dead vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half its pmos for equal edges
xpr onb live vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives onb to the bias, fast bias and squarer
xnr onb live vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half its pmos for equal edges

* fast-bias timer, precharged while on is low and run down through rppd from the rising edge of on
xps tf on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ precharges the fb timer while on is low, within a few ns
xrf tf fm vss rppd w=0.5u l=600u b=0 $ fb timer, rppd for its narrow spread, 305 k
xns fm on fn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges the fb timer, two in series so it leaks less in power-down
xnt fn on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges the fb timer, two in series so it leaks less in power-down
xcf tf vss cap_cmim w=58.3u l=58.3u $ fb timer capacitor, 5.1 pf: fb lasts 1.2 us to 1.75 us, so that xi settles on vm against a ringing crystal

* fb timer precharged, with a high threshold and a delay so that a restart finds tf at vdd and fb runs
* its full length
xpw1 primedb tf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 6.7 times its nmos, puts the threshold high
xnw1 primedb tf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, puts the threshold high
xpw2 primed primedb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, with xcp delays the restart by 10 ns to 30 ns
xcp primed vss cap_cmim w=8u l=8u $ 96 ff, which xpw2's few ua charge in 10 ns to 30 ns, several times the 4 um precharge of tf
xnw2 primed primedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage

* fast-bias threshold
xpu over tf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, puts the threshold low
xnu over tf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 6.7 times its pmos. The threshold then follows the nmos threshold, highest at ss_cold where the rc is longest, which halves fb's spread
xpv fresh over vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for equal edges
xnv fresh over vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage

* fb = on and fresh, on3 = on and over
xpw fbn on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, twice the width of a minimum pmos
xpx fbn fresh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, twice the width of a minimum pmos
xnw fbn on se vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, series pair at twice the minimum width
xnx se fresh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, series pair at twice the minimum width
xpy fbx fbn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for equal edges
xny fbx fbn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic device, short channel for low leakage
xpz fb fbn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives fb to the fast-bias footer and pin switches
xnz fb fbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half its pmos for equal edges
xp1 fbb fbx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives fbb to the fast-bias transmission gate
xn1 fbb fbx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half its pmos for equal edges
xp2 on3n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, twice the width of a minimum pmos
xp3 on3n over vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, twice the width of a minimum pmos
xn2 on3n on sf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, series pair at twice the minimum width
xn3 sf over vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, series pair at twice the minimum width
xp4 on3 on3n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives on3 to the stage-3 footers and header switch
xn4 on3 on3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half its pmos for equal edges

.ends hipxo_ctrl
