Design failures
===============

Failures met while building the macro, with their cause and fix.

Stage 3 carried the current of one unit
   With stage 3 drawn as 120 um of NMOS in four fingers, its current and Gm came out equal to
   those of stage 1 (40 um in four fingers). In the kit's models a finger wider than 10 um gave
   no more current than a 10 um finger in these runs. Every device now has fingers of 10 um or
   less (stage 3 has three times the fingers of stage 1).

Headers out of saturation at 1.08 V
   The first stage unit (header 40 um, PMOS input 40 um, both L = 0.5 um) left the header 0.1 V
   short of saturation at ss_cold, where VM, the PMOS input's source-gate voltage and the
   header's saturation voltage add up to more than the supply. Widening the header and the
   PMOS input to 80 um and tying the PMOS input's body to its source gained about 50 mV.

   The headers were then kept at 80 um, because widening them four times would load pbias
   with four times the gate and the gate-drain charge that the bias branch already carried
   (see "pbias carried the oscillation"). At 1.08 V they work below saturation. Operating points
   of the rneg deck give, for the header of stage 1:

   ========  ==========  =========  ======  =======================
   Corner    Vds         Vdsat      gm/gds  Current over bias branch
   ========  ==========  =========  ======  =======================
   tt        244 mV      200 mV     19      7.5
   ss_cold   99.5 mV     145 mV     3.2     6.3
   ss_hot    119 mV      222 mV     1.6     6.0
   ff_cold   417 mV      170 mV     51      7.9
   ff_hot    386 mV      253 mV     33      7.8
   ========  ==========  =========  ======  =======================

   There is no Gm cliff, because the PMOS input then adds its own gm. A supply sweep of the rneg
   bench (``signoff sim signoff/hipxo.toml rneg --corner ss_cold,ss_hot --at vdd=1.08,1.10,1.15,1.20``)
   gave −1136, −1125, −1108 and −1136 Ω at ss_cold and −1221, −1237, −1255 and −1249 Ω at ss_hot,
   with Gm from 58.0 mS to 62.0 mS.

pbias carried the oscillation
   In oscillation the stage drains swing at 50 MHz and couple through the gate-drain capacitance
   of 400 um of header gate into pbias. In the duty run at tt the bias branch current swung from
   26.7 uA to 39.4 uA. A 10 kΩ rppd from pbias to the header gates with 1.5 pF of cap_cmim to vdd
   at the headers now filters it. Scratch runs of the core, bias, load and kicked crystal over
   2 us with trapezoidal integration gave a swing of 40% of the branch current with nothing added,
   22% with 2.4 pF at pbias alone, and 7.3% with the filter. The duty bench prints the swing as
   ibias_ripple_pct.

Squarer edge at enable
   The grow bench found a full-swing clk_raw edge 1.6 ns after enable, with xi at about 2 mV,
   which the counter would count. In power-down the gain stage's input and output sat at vss,
   so at enable the stage drove its output to vdd and set the hysteresis stage. The input is now
   held at vdd in power-down, so the output settles to its bias from below and the hysteresis
   stage keeps its reset state. A footer on the feedback inverter removes the path from the
   raised input through the divider. Start-up under 50 mV was then 0.22 us to 0.68 us over the
   corners, and the power-down current did not change.

   With the input held high, the divider node that drives the hysteresis stage also sat at vdd
   in power-down, and at enable that stage's footer turned on as fast as the gain stage pulled
   the node down. clk_raw showed a 0.5 ns runt to 1.05 V at enable, with xi at 0.85 mV (grow
   bench at tt, CI run of commit 8dde3fe). The trip stage's footer and the holds of its output
   and of the driver's input now take on3, which rises when the fast-bias pulse ends, 400 ns to
   1 us after on, so that the divider has settled before the trip stage can switch. With 1 mV or
   25 mV on xi, clk_raw stays under 2 mV at enable and under 1 mV at on3 at every corner
   (scratch copies of the squarer deck). The grow bench
   (``signoff sim signoff/hipxo.toml grow --corner tt``, on3 400 ns after on) puts the first
   clk_raw edge at 35.4 mV and 35.3 mV on xi for time constants of 13 us and 21 us, with no clk
   glitch and a duty of 49.7% to 50.9% over the first 50 clk periods. The squarer bench
   (``signoff sim signoff/hipxo.toml squarer``, on3 1 us after on) reaches full swing 1.017 us to
   1.019 us after enable over the five corners.

Squarer runts below its threshold
   The output driver took the trip stage's output y, and its wide PMOS put its threshold at
   0.65 V, above the 0.61 V at which the feedback inverter switched (tt). With xi just under the
   threshold, y dipped without the hysteresis loop switching, and one period before the first
   edge clk_raw rose to 0.46 V at tt, 0.57 V at ff_hot and 0.63 V at ff_cold (xi ramped from
   8 mV to 48 mV over 5 us in scratch copies of the squarer deck), which a counter flop could
   take for an edge. The driver now takes w, an inverter on z, so clk_raw moves only once the
   loop has switched, and it stays under 2 mV before the first edge at every corner. Taking the
   output from z lost about 0.7 points of duty at full amplitude, and a feedback inverter with a
   threshold of 0.68 V (a 4 um PMOS against a 0.7 um NMOS) wins it back. With 260 mV on xi
   clk_raw has a duty of 49.4% at tt, 49.6% at ss_cold and 49.6% at ff_hot, against 49.5%, 49.1%
   and 49.8% before.

Squarer threshold under mismatch
   The trip stage's NMOS was 0.5 um by 0.5 um (Vt sigma 7.8 mV) and the gain stage's 1 um by
   0.5 um, and the trip point has to match the gain stage's self-bias. DC sweeps of the
   hysteresis loop with the kit's mismatch models over 40 seeds (scratch decks) put the sigma
   of its center at 4.3 mV at x. The threshold on xi moved by 0.43 mV per mV of offset at x, so
   one sigma moved it by about 1.9 mV, and the first edge came at 31 mV to 40 mV over the
   corners, 6 mV from the 25 mV floor at ff_cold. Both NMOS now have L = 1 um, 3 um by 1 um in
   the gain stage and 1 um by 1 um in the trip stage, and 40 seeds give a sigma of 2.3 mV. The
   larger trip NMOS first made things worse on one side: in triode while y is low, its
   gate-drain charge fed the rise of y back onto x, and +10 mV of offset moved the threshold by
   8 mV where -10 mV moved it by 4 mV. C1 and C2 are now 150 fF and 26 fF (80 fF and 10 fF
   before), so the trip stage's gates are a smaller part of x, and the gain stage is 1.5 times
   wider to drive them, for a gain of 2.4 to 2.7 from xi to x over the corners. A trip PMOS 5%
   wider than a third of the gain stage's centers the hysteresis. In the ramp runs the first
   edge now comes at 35.3 mV to 38.1 mV over the corners, and offsets of +10 mV and -10 mV at x
   raise it by 5.3 mV and 3.8 mV at tt. The 20 samples of squarer_start_mismatch
   (``signoff sim signoff/hipxo.toml squarer --samples 20``) reach full swing 1.0173 us to
   1.0176 us after enable, with a duty of 50.4% to 54.3% under 50 mV.

Squarer bench drove 40 mV
   The squarer bench set 50 mV peak on the source behind the 100 Ω and 24 pF that stand for the
   crystal node, which pass 0.80 of it at 50 MHz, so squarer_start was judged with 40 mV on xi.
   The source is now 62.7 mV, and the post script prints the amplitude on xi, 49.8 mV to 49.9 mV
   over the corners.

Squarer start lost at the end of the run
   The settling check needs every edge after the start to be full swing. An edge in the last
   fraction of a nanosecond of the run had not yet reached 0.9 vdd, and in scratch runs this
   voided the start at ss_hot. The post script now leaves out the edges of the last half period.

Squarer and grow benches too costly
   One squarer run took 2.8 CPU minutes at tt (a 20 ps step ceiling over 3 us) and each grow run
   about 13, against the CI limit of 120 core-minutes, and the squarer bench now runs 25 times.
   The squarer deck now runs 2.3 us at a 0.2 ns ceiling and reltol 1e-3, 15 s to 19 s of
   analysis time a run; the threshold moved by 0.03 mV against a 50 ps ceiling. The grow deck
   runs at reltol 3e-4 and a 2 ns ceiling, and stops 1.1 us after ready rises instead of at a
   fixed 3.8 τ + 24 us. Its runs take 629 s and 687 s of analysis time for 13 us and 21 us, and
   their figures moved by less than 0.2 mV and 0.03 points from runs at reltol 1e-4 and 1 ns
   over the fixed window.

Negative resistance read as positive
   The AC current source of the rneg bench was first placed from ground to the arm node rather
   than across the motional arm, which read +135 Ω. It now drives from xi to the crystal
   electrode, in place of the arm.

Released logic view never released
   The bench-side view loaded its released state on a rising edge of rst_n. In the duty bench
   rst_n is high from time zero, which makes no edge, so release stayed low. The view now also
   loads the state at time zero when rst_n is already high, and only once, so a restart after a
   stop counts from zero as in the product.

Reset from time zero lost in the cosimulation
   d_cosim sets the Icarus ports before the flops wait on them, so a reset held low from time
   zero never reached them and the count stayed unknown. The cosimulation top replays the level
   of rst_n once at time zero.

Cosimulation lost on a second analysis
   The wake, grow and disable decks first ran several analyses in one ngspice process, with
   alterparam and reset between them. After a reset, d_cosim reported 0 inputs and 0 outputs
   for Icarus and the run failed. Each deck now runs one transient; the operating point of
   wake, the second time constant of grow and the stop runs of disable are separate ngspice
   runs of the same deck, started by the post script or by the row's parameter list.

Fast-bias pulse out of range with rhigh
   An rhigh and cap_cmim timer spans about 2.7 times from ss_cold to ff_hot (±25% process,
   −2300 ppm/K), more than the 2.5 times between 400 ns and 1 us. The fb timer uses rppd
   (±10%, +170 ppm/K) and spans 491 ns to 765 ns.

Clock frequency read low
   The first duty run read 49.92 MHz, below the clock row, although the crystal sets the
   frequency 158 ppm above its series resonance. An LC tank alone (a scratch deck outside the
   repository), simulated with gear integration, read 1300 ppm low at a 0.2 ns step ceiling and
   330 ppm low at 0.1 ns, so the error was numerical. The duty bench then used gear at 0.1 ns and
   read 49.992 MHz. It now uses trapezoidal integration at 0.2 ns (next note).

Numerical damping of the crystal
   The transient benches integrated with gear, which damps an LC resonator. The crystal's arm
   alone (Lm, Cm and Rm, ringing freely from a charged Cm) was run at each bench's method and
   step ceiling, and its series resistance taken from the decay of the stored energy over 18 us
   (scratch decks outside the repository):

   ===========================  ===========  ===================
   Method and ceiling           Resistance   Used by
   ===========================  ===========  ===================
   gear, 1 ns                   13.3 kΩ      run, disable, wake, idle (before)
   gear, 0.1 ns                 96.3 Ω       duty (before)
   gear, 0.05 ns                82.0 Ω
   gear, 0.03 ns                80.4 Ω
   trapezoidal, 1 ns            78.1 Ω
   trapezoidal, 0.5 ns          79.5 Ω       run, disable, wake, idle
   trapezoidal, 0.2 ns          79.9 Ω       duty
   trapezoidal, 0.1 ns          80.0 Ω
   ===========================  ===========  ===================

   The figures did not move with reltol between 1e-4 and 1e-2. Every crystal transient now uses
   trapezoidal integration within 2% of Rm. Trapezoidal integration reads the frequency of an LC
   low by about (ωh)²/12, 330 ppm at 0.2 ns, so the duty bench keeps that ceiling for the clock
   row. reltol went from 1e-3 to 3e-3 in the transient benches, which halved the duty run's
   CPU time (240 s to 132 s at tt) and moved its duty by 0.01 percentage points. A charge
   tolerance of 0.1 pC in the duty deck then took it to 99 s and moved the duty by 0.04 points
   and the frequency by 32 ppm (scratch copies of the deck at tt).

Duty run started away from its settled amplitude
   One kick in the crystal's arm started every corner at the same motional current. The power
   that the macro feeds into the arm over whole cycles gives its large-signal negative
   resistance, −<v i>/<i²>, which equals −Rm once the amplitude has settled. Runs of 1.5 us of
   the duty deck at each corner (scratch copies, two to four kicks each) put the settled peak
   motional current at 2.26 mA at tt, 1.52 mA at ss_cold, 2.09 mA at ss_hot, 2.26 mA at ff_cold
   and 2.96 mA at ff_hot, where the first cut started all of them near 2.2 mA. With the envelope's
   time constant near 80 us, an amplitude off by 40% at ss_cold stays off for the whole run. The
   duty deck now sets the kick for each corner and prints rneg_large_ohm beside the duty, so a
   run that is not settled shows.

Crystal overdriven
   Nothing in the macro limits the amplitude, so the crystal takes whatever drive balances Rm
   against the amplifier's large-signal negative resistance. The duty bench prints the power in
   Rm as drive_uw at every corner: 202 uW at tt, from 91 uW at ss_cold to 354 uW at ff_hot (CI
   run of commit a145b6c), above the plan's budget of 300 uW at ff_hot. The crystal must be rated
   for that drive level, which is more than many small 50 MHz crystals allow. Limiting the
   amplitude is later work.

Cosimulation ran ahead of a rejected step
   With trapezoidal integration the run bench at tt stopped being judged at 20.95 us: ngspice
   rejected a step 38 ps after Icarus had advanced, and the Icarus shim reported a time
   reversal as an error. The shim tolerates a step back of one Icarus tick, which was 1 ps. The
   counter and its cosimulation tops now have a precision of 100 ps, and the run bench passes
   (1026 edges, no glitch). Every input event of the counter then lands on a 100 ps grid, far
   finer than the 20 ns period.

Trapezoidal ringing through the clock gate
   A stop run of the disable bench (en low for 70 ns) read a 0.9 ns clk pulse 670 ns after the
   restart, when its reruns used a 1 ns step ceiling with trapezoidal integration at reltol
   3e-3. The same run at 0.5 ns, with more vectors saved, showed no pulse and a gate output that
   stayed under 0.1 mV, and scratch grow runs at reltol 3e-3 passed pulses through the gate
   before release in the same way. The transient benches with the clock gate keep a 0.5 ns
   ceiling or finer, and a glitch that run, disable or grow reports is rerun at reltol 1e-3
   before it is taken for a fault of the circuit.

Extracted core doubled the cost of the transients
   Magic writes each finger of the drawn core as a device of its own, 207 MOS against 22 in
   the schematic, and the wake bench at tt went from 28 s to 67 s of analysis time. The main
   configuration now simulates the extraction with the parallel fingers merged back into
   multi-finger devices (scripts/merge_fingers.py, make extract), which brings wake back to
   28 s. rneg reads −1244 Ω on the merged netlist and −1330 Ω on the per-finger one at tt
   (−986 Ω and −1040 Ω at ff_cold). With the extracted capacitors left out they read −1187 Ω
   and −1268 Ω, with operating points equal to 0.01%, so the difference lies in the device
   model's capacitances for one multi-finger device against separate fingers, not in the
   wiring. The merged netlist is the less favourable of the two. The core's own configuration
   keeps Magic's per-finger netlist.

Operating point lost at ss_cold with the drawn core
   The idle bench's operating point failed at ss_cold once the core was extracted ("timestep
   too small" after gmin stepping), with the supply at 1.08 V, −40 C and every block off. The
   bench now runs at reltol 1e-3, which converges and reads 0.58 nA there.

Transient benches too slow
   The duty bench with a 20 ps step ceiling simulated 0.3 us in 76 s (a shortened copy of the
   deck, run outside the repository), so 4.6 us would have taken about 20 minutes and the
   counting run several hours. Nearly all of the time is the evaluation of about 220
   transistors, not the solver. The transient benches then set a 1 ns step ceiling and reltol
   of 1e-3, which lets the step follow the edges, until the crystal's damping set the ceilings
   that they have now.

Model without limiting at the output
   The model's first large-signal bench drove xi alone and held xo at its bias through 1 F.
   Its describing function then kept \|Rneg\| above Rm up to 600 mV at xi (a signoff sim run at
   tt), where the transistors settle at 264 mV at tt, because in oscillation xo swings about 1.8
   times as far as xi and stage three limits there. The bench now drives xo too, at the ratio and phase to xi that the
   crystal network gives where \|Rneg\| has fallen to Rm, and takes the small-signal output
   admittance out of the current into xo. The model's steady amplitude is 195 mV to 258 mV, and
   the ratio of xo to xi 1.76 to 1.91, in the CI of 9e0a56f.

Output drive through 1 F slowed the model bench
   Driving xo through 10 Ω and a 1 F coupling capacitor needed gmin stepping at the operating
   point, and one transient of 120 ns ran for over 100 s in a standalone run. xo is now driven
   directly through 10 Ω from a source whose DC level is the core's bias from the model's AC
   deck, and the seven amplitudes took 6.7 s to 8.4 s a corner in the CI of a6d60ad.

Noise plots renumbered by one-point sweeps
   A .noise run over a single frequency writes a spectrum plot and no integrated plot, so the
   plots after it were named one off and the deck wrote the wrong spectrum. Every noise run in
   the model's deck now sweeps three points, and the bench checks the solver and the resistor
   noise before it reads a figure.

Pulling read from a coarse describing function
   The first pulling figures came from the model's small-signal Gm, and then from its
   describing function interpolated linearly on log amplitude. Both gave C1 pulling of either
   sign, which moved by 1.5 ppm per pF when the amplitude grid changed from eight to seven
   points (signoff sim runs at the five corners while the model was built). The steady amplitude is now found again for each added capacitance, the describing
   function is interpolated by monotone cubics, and the steps are 1 pF, which give −0.4 to
   −1.3 ppm per pF of C1 and −4.4 to −5.3 ppm per pF of C2 over the corners in the CI of
   9e0a56f.

Flow core off the row grid
   The counter's first core area in the OpenROAD flow started at y = 17.01 um, off the 3.78 um
   row grid. The floorplan only warned and moved it to 18.9 um, which left 98.28 um of core
   under the 100 um that the power grid needs (make flow, run by hand). The core now starts on the grid, with 27 rows.

Grow bench at looser tolerances
   To bring the ngspice CPU time of CI under 120 core-minutes, the grow bench was run at
   reltol 1e-3 and 5e-4 in place of 3e-4, on copies of the CI decks of 445f291 run by hand
   outside the repository. Both stopped on a time step too small at the first
   counted edges (50 us with τ = 13 us, 80 us with τ = 21 us), as the bench's comment records
   for 1e-3. reltol 1e-3 with a 0.2 ns ceiling ran through 8 us from just below the threshold,
   in 115 s against 104 s at the bench's own setting. Duty runs at a 0.25 ns ceiling took 147 s
   to 176 s against 145 s to 175 s at 0.2 ns. Trapezoidal integration at reltol 3e-3 and a
   0.5 ns ceiling, the run bench's setting, ran those 8 us in 45 s against 104 s, but both
   whole grow runs then stopped on a time step too small, at 60.8 us and 80.4 us (signoff sim at
   tt). Both benches keep their settings, and the CI's CPU time stays in the pending list.

Drive level from the small-signal network
   The model first turned its steady amplitude at xi into motional current with the network's
   small-signal ratio of xi to arm current. At the steady amplitude Gm is far smaller, and the
   drive read 427 uW at ff_cold against 202 uW in the duty bench (signoff sim runs of the model
   at the five corners). The ratio is now that of the network with the steady Gm, which gives
   134 uW there in the CI of 9e0a56f; the model's drive still reads under the duty bench's at the
   ff corners, where its steady amplitude is lower.

White noise floor outside the noise sweep
   The core's input noise was first swept to 100 MHz, where it was still falling, so the
   flicker corner was read against a floor that had not been reached. The sweep now runs to
   1 GHz, where the noise rises again as the gain falls, and the bench fails when the minimum
   lies at either end of the sweep.

Shared network include lost its supply
   When the rneg deck's crystal network moved into benches/pierce_network.sp, the model bench's
   first inlining of it dropped the file's first line as a title, which was the vdd source. The
   noise deck still ran with the macro unpowered, and only the flicker-corner check failed (a
   signoff sim run at tt). Included files are now inlined whole, and the AC and noise decks print
   the core's supply current, which the bench holds above 0.1 mA.

Runt clk pulse at every stop in range 1
   release clears on the third or fourth rising clk_raw edge after en falls, and on used to fall
   a fixed delay after en, about 110 ns at ff_hot. At 25 MHz release clears up to 190 ns after
   en, so the squarer would have stopped while the gate still passed the last pulse. on now
   falls only once release and clk_raw are both low, or when the stop timer runs out after
   480 ns (ff_hot) to 1.6 us (ss_cold) if the clock has stopped. The stop timer's resistor grew
   from 380 kΩ to 1.5 MΩ for that bound, so a restart after a short low pulse on en now comes
   0.82 us (ff_hot) to 1.97 us (ss_cold) after en fell, where it came 0.21 us to 0.50 us.

Stop timer drew current for microseconds
   With the four times slower timer, its node stayed between the two thresholds for 0.4 us to
   1 us, and the inverter of the first threshold drew up to 47 uA at ff_hot, with a tail that
   took 2 us more to fall under 0.1 uA (runs of hipxo_ctrl alone). An NMOS gated by done now
   empties the timer once it has run out, and the block draws 67 nA at ff_hot 100 ns later.

Short first clk pulse in the disable bench at range 1
   At range 1 the operating point left clk_raw high at time zero, and the first low interval
   lasted 10.8 ns, so every stop case counted one glitch (signoff sim disable at tt, range 1,
   first form of the bench). That pulse is the bench's start, not the stop. Glitches are now
   counted from the end of the kick at 100 ns, and the reference edge lies 20 ns later or more.

Counter leakage missing from the dead-crystal current
   The first stop_dead bench used the released counter under Icarus and read 0.33 uA at ff_hot,
   range 1, against 0.647 uA in the idle bench, whose counter is kit cells at transistor level.
   stop_dead now uses the kit cells too, started released through .ic on the latch nodes of
   three flops, and reads 0.656 uA. A run whose counter does not start released fails, since
   release must then fall after en.

Time step too small in the dead-crystal run
   With the counter as kit cells, trapezoidal integration at reltol 3e-3 stopped 47 ns into the
   run at ff_hot, range 0, at a clk_raw edge. stop_dead runs at reltol 1e-3, which passes at tt
   and ff_hot at both ranges.

Clock gate dropped pulses at 25 MHz with a 0.4 ns ceiling
   The duty bench at range 1 first kept 100 steps a period, a 0.4 ns ceiling. At ff_hot and
   ff_cold with the settled amplitude the clock gate's latch flipped on a rising clk_raw edge and
   dropped one or two clk pulses in 200, which read as 24.506 MHz and 24.873 MHz, while clk_raw
   toggled every period; other kicks stopped on a time step too small. The same run at reltol
   1e-3 passed every pulse (scratch reruns of the ff_hot deck with the gate's nodes saved), so
   the flip is the integration's, as in "Trapezoidal ringing through the clock gate". Range 1
   now keeps the 0.2 ns ceiling of range 0, which passes at every corner and costs 212 s to
   260 s a run at tt against about 300 s at reltol 1e-3.

Range-1 kicks left the oscillation growing
   The first kick at range 1 was scaled from range 0 by the motional inductance and gave
   rneg_large_ohm of −117 Ω at tt, so the amplitude was still growing through the 200 cycles.
   Runs at two kicks per corner (signoff sim duty at range 1) put the settled motional current at
   2.42 mA at tt, 1.78 mA at ss_cold, 2.20 mA at ss_hot, 2.59 mA at ff_cold and 2.84 mA at
   ff_hot, where rneg_large_ohm reads −75 Ω to −80 Ω. Range 1 drives the crystal harder than the
   plan's 130 uW to 170 uW, 126 uW to 322 uW, because xo swings from rail to rail at both ranges.

Model bench stopped on the parametrised crystal
   The model read Lm from the crystal subcircuit's lm line, which became an expression once the
   crystal took its values from parameters, and the bench stopped on "not a SPICE number". It
   now reads xtal_fs, xtal_cm and xtal_c0 at the run's range and works out Lm from them.

A command bench's own range overrode the run's
   ngspice takes the last .param of a name wherever it stands, and the model bench writes the
   corner's header at the top of its decks, so a deck's own range=0 would have overridden the
   header's range=1. The bench writes the run's range into every .param range line, and a test
   covers it. Plain decks are safe, because signoff appends the parameters at the end.

Seven amplitudes were too few for the steady point
   The model's large-signal drive had seven amplitudes, with none between 0.15 V and 0.3 V where
   the steady amplitude lies. At ff_cold, range 1, pulling by C2 read −0.0095 ppm per pF against
   −3.9 on a 17-point sweep, and the steady amplitude read 4% to 9% high (signoff sim runs of the
   model at both ranges and five corners). The drive now has twelve amplitudes, six of them
   between 0.15 V and 0.3 V, at 100 points a period.

Model's amplitude low at range 1
   The model drives xo as a sine at the small-signal ratio to xi, which at large amplitude takes
   xo past the rails, where the transistors' xo clips. Its steady amplitude at xi reads 247 mV at
   tt, range 1, against 375 mV in the duty bench (229 mV against 263 mV at range 0), and its drive
   level about half the duty bench's. The rows of the model (agreement at small signal and the
   start-up to the squarer's threshold) do not depend on it. The datasheet gives the duty
   bench's drive and amplitude, and the Leeson estimate, which takes the model's drive, is
   pessimistic by up to 3 dB at range 1. Not fixed.

Off plates recover slowly after a stop
   After a stop at range 0, the off units' plates and the divider's mid node recover through
   1 MΩ over more than 10 us, and the macro draws about 0.16 uA more than the idle bench shows:
   1.134 uA just after the stop at ff_hot against 0.978 uA settled (stop_dead at ff_hot). The
   power_down limit of 2 uA holds throughout.

Cosimulation blamed for the grow bench's cost
   Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit. A window of the
   grow deck took the same 41,848 accepted and 20,804 rejected steps with the counter under
   Icarus and with the bridges alone (160 s and 164 s), so the cosimulation itself costs nothing
   measurable. At trtol 7 the squarer fired later and on only some cycles, and the grow and run
   benches stopped on a time step too small (scratch copies of the CI decks at tt). The benches
   that count keep trtol 1. The wake bench, in which the squarer does not switch, runs at trtol
   7 in half the time with the same figures. The duty bench at trtol 7 ran 8% to 31% faster but
   moved the duty by up to 0.09 points, and keeps trtol 1.

Loop refinement solved the operating point again
   Each single-frequency ac run of the loop bench's refinement solved the operating point again
   through gmin stepping, 22 to 82 times a deck, 56 s to 78 s a corner. The reruns now carry a
   nodeset on every node from one operating point of the same netlist, and the loop bench takes
   4 s to 6 s a corner with the same figures to the last digit (signoff sim loop at the five
   corners).

Decade fault stopped the model bench
   With the reference's resistor a decade long, the model's AC deck found the core drawing
   18.6 uA at tt with xi near vdd, where the old deck had found 88 uA, and the bench's check
   for an unpowered deck, a core current of 0.1 mA, stopped it at every corner (clean-clone CI
   of 2cfa3f7). A stopped bench is no catch, so the fault went uncaught. The check now holds
   1 uA, which an unpowered deck's leakage stays far below, and the weak core is the model's to
   judge: its Rneg lies within ±60 Ω of zero at every corner and range, under Rm, and the
   enable-to-clock time reads infinite.

Stop latch undecided at the operating point
   The first make duty-mismatch at both ranges (on the tree of c201203) lost 8 of 200 runs: the
   operating point failed for two samples at ss_cold at both ranges, and four more stopped on a
   time step too small, two of them naming the stop latch's node or the clock gate. With en high
   at the operating point the stop latch of hipxo_ctrl can hold either state, and the new clock
   quiet gate and the switched load made that point harder to find; either block alone with the
   old other converged. The decks that start with en high (duty, disable, stop_dead) now set a
   nodeset on the latch in its running state, and the eight runs then passed (their decks rerun
   by hand with the nodeset).

Charge tolerance left the clock gate without step control
   With the nodeset in place, the second make duty-mismatch (on the tree of 8b0717a) still lost
   4 of 200 runs, one of them a sample at tt that CI runs, each stopped on a time step too small
   at a rising clk_raw edge. The duty deck's charge tolerance of 0.1 pC, chosen to save time,
   exceeds the charge of the few-fF latch nodes in the clock gate, so nothing held the step at
   their edges. The four decks passed with the default tolerance, which costs 38% more at tt,
   range 0 (157 s against 114 s) and 17% at range 1. A 0.4 ns ceiling at range 1 without the
   loose tolerance still stopped at ff_hot and ff_cold, so range 1 keeps 0.2 ns.

Duty bench at a looser truncation tolerance
   With the default charge tolerance the duty bench took 95.0 of the 160.7 ngspice core-minutes
   of the clean-clone CI of 8025ca5, about 3 core-minutes a run. The counter's bridges lower
   trtol to 1 for the whole circuit, so the deck was rerun at trtol 3, 5 and 7 at tt, ss_cold and
   ff_hot at both ranges, and against a reference at reltol 1e-3 and a 0.1 ns ceiling (run decks
   of signoff sim duty, copied and rerun by hand). Duty in %, and analysis time of six runs
   sharing eight cores:

   ===================  ============  ============  ============  ============  ==========
   Corner and range     trtol 1       trtol 3       trtol 5       trtol 7       reference
   ===================  ============  ============  ============  ============  ==========
   tt, range 0          49.697 152 s  49.577 110 s  49.681 97 s   49.701 97 s   49.658
   ss_cold, range 0     50.571 161 s  50.458 125 s  50.456 117 s  50.444 113 s  50.517
   ff_hot, range 0      49.881 161 s  49.793 120 s  49.501 101 s  49.675 103 s  49.833
   tt, range 1          48.796 223 s  48.728 183 s  48.709 174 s  48.763 169 s  48.778
   ss_cold, range 1     48.882 261 s  48.804 215 s  48.831 214 s  stopped       48.854
   ff_hot, range 1      49.230 225 s  49.142 187 s  49.182 169 s  49.124 168 s  49.199
   ===================  ============  ============  ============  ============  ==========

   trtol 7 stopped on a time step too small at ss_cold, range 1, and trtol 5 moved the duty at
   ff_hot, range 0, by 0.38 points. trtol 3 stayed within 0.12 points of trtol 1 and 0.09 points
   of the reference, and moved the clock by 36 ppm at most (the reference reads the frequency
   higher, since its ceiling is half as long). The first make duty-mismatch at trtol 3 (on the
   tree of c8f06e1, stopped part way) then lost two samples at range 1 on a time step too small,
   tt sample 1 at the clock gate's latch node and ss_hot sample 16 with no node named. tt sample
   1 passed at trtol 1. The deck now sets trtol 3 at range 0 and keeps 1 at range 1, which saves
   about 27% of each of the 25 runs at range 0 in CI, and make duty-mismatch on the tree of
   a74f007 ran all 200 samples to the end, with duty from 48.55% to 51.24%.

Datasheet stopped on a figure that every mismatch sample shared
   make datasheet on the CI of 8568533 stopped on runs/duty-mismatch.log, whose line for
   ff_cold, range 1, gave freq_mhz as one number: signoff prints a figure that every sample
   gives to the shown digits without a range or sigma. The generator now reads such a figure
   as its own least and greatest value, and a test covers both forms.

Restart after a short stop lost xi's bias
   With the oscillator running, a 10 ns low pulse on en restarted the macro only when the stop
   timer had run out, 0.82 us to 1.97 us after en fell. Meanwhile the pull-downs held xi and xo
   at vss with the crystal still ringing, and the fast-bias pulse then tied both pins to the
   replica through 10 um switches against about 2 mA of motional current. When fb ended at an
   arbitrary phase of the crystal, the pins' charge set a mean up to the swing away from vm. A
   scratch copy of the restart run at tt (run folders of the disable bench of the CI of 1c1269c,
   rerun by hand) read xi's mean 2 us after en returned at 539 mV against 409 mV. The fix has four
   parts. The stop latch is now cleared once on has fallen and the fb timer is precharged, which
   restarts the macro 77 ns to 151 ns after en fell. The pull-downs are long and weak, so a stop
   of a few microseconds keeps most of the pins' charge. xi is tied to the replica through
   7.8 kΩ of rppd during fb, so the crystal's current stays in C1 and the replica sets only the
   mean. Stage three runs with on, so that xo is driven throughout and no step reaches xi through
   C0 when fb ends, and fb lasts 1.2 us to 1.75 us. Variants tried on the way, each rerun by hand
   at the corners named:

   - Hard switches with the restart moved earlier: 2.6% at tt, since the pins had hardly moved,
     but the same release error as before for longer stops.
   - 1 kΩ to 8 kΩ between switch and vm, switch on the pin: xi's mean rose to 488 mV during fb
     at ss_cold. The NMOS switch, with its gate at 1.08 V, turns off on the pin's high half cycle
     and conducts on the low one, so it rectified. The switch now sits on the replica's side.
   - 0.5 kΩ to 4 kΩ on the pin with stage three off during fb: up to 6.0% (ff_hot, 5 us stop)
     with the 3 pF timer, and up to 7.8% (range 1, ff_hot) with a 4.5 pF one. A small resistor
     steps xi's mean by up to A/(ωRC1) when fb ends, a large one does not settle in the fb time,
     and stage three turning on moved xo's mean by 100 mV to 180 mV, 6% of which reaches xi
     through C0.
   - 5.2 kΩ to 10 kΩ with stage three on and a 7 pF timer at the old mid threshold: range 1 at
     ff_hot read 4.1% to 5.0%, since after fb ends xi drifts toward its mean in oscillation at
     about 9 mV/us through RB, and fb ran from 1.14 us (ff_hot) to 1.71 us (ss_cold), too close
     to the 2 us mark at the slow corner to be lengthened. The fb threshold is now a
     low-threshold inverter, which follows the NMOS threshold and halves the spread, so fb ends
     later at the fast corners.

Restart bench at a looser truncation tolerance
   The restart deck runs the released counter's bridges, which lower trtol to 1. At tt, 10 ns,
   bias_err_pct read 1.19% at trtol 1 (106 s), 2.34% at trtol 3 (47 s), 1.92% at trtol 7 (28 s)
   and 1.05% in a reference at reltol 1e-3 and a 0.25 ns ceiling (157 s). The looser settings
   moved the figure by up to 1.3 points, so the deck keeps trtol 1.

Fast bias left two nodes that stopped transients
   The first stop_dead runs with the new fast bias stopped on a time step too small at 107 ns
   (tt, range 0) and 136 ns (ff_hot, range 0), naming the bench's range driver, and one restart
   run at ff_cold, range 1, at 411 ns. Two nodes of hipxo_fastbias were the cause: si, a few fF of
   switch junction behind 7.8 kΩ from xi, and vm, which floated once fb ended. Disconnecting the
   resistor let the run pass. Each node now has a device of its own: 54 fF of cap_cmim on si,
   and an NMOS that holds vm at vss outside fb.

A node floating between two off switches in hipxo_cload
   The off-plate divider was first cut by a second PMOS in series with the one gated by range.
   At range 1 with on low both were off, and the node between them floated on a few fF. The
   stop_dead run at tt, range 1, stopped on a time step too small at 1.09 us, when on fell. The
   divider's switch is now driven by a NAND of on and not range.

Weak pull-downs raised the power-down current
   With the long pull-downs (0.15 um by 50 um), leakage holds xi and xo at about 40 mV in
   power-down, and the core's stacks leak more: power_down at ff_hot read 0.76 uA at both
   ranges against 0.65 uA at range 1 with the old 1 um pull-downs (idle bench at ff_hot, range 1,
   rerun by hand with each). It stays far under 2 uA, and the pull-downs keep most of the pins'
   charge through a stop of a few microseconds, so they stay.

Long restart runs stopped by the bench's time-out
   The first make restart-long ran the stops of 200 us and 600 us into the restart bench's
   20-minute time-out, while other simulations shared the machine (about 8 s of analysis for each
   microsecond of stop at the 0.5 ns ceiling). The bench's time-out is now 180 minutes, and the
   target runs the two stops that the ring-down asks for at each range, 200 us at range 0 and
   600 us at range 1, beside 20 us at both.

Two mismatch samples stopped on the tree of the restart
   make duty-mismatch on the tree of 7eb56f2 ran 198 of its 200 samples to the end, with duty from
   48.45% to 50.98%. Two stopped on a time step too small during the 215 periods: ff_cold, range 0,
   sample 12 at 3.61 us, at the clock gate's output gclk, and ss_cold, range 1, sample 18 at
   5.77 us, with no node named. Both are the failure of the clock gate's few-fF nodes met before
   (see the two notes on the duty bench's tolerances), now at other samples, since the fast bias's
   changes moved every time point. They stay as misses in runs/duty-mismatch.log, and the
   datasheet generator, which needs every sample, was not rerun on it.

Squarer bench modelled the old fast-bias pulse
   The squarer bench released on3 1 us after enable, the latest end of fb that the plan allowed.
   With fb now lasting up to 1.75 us (ss_hot), the squarer in the macro starts later than the
   bench showed, so squarer_start read 1.02 us where the macro gives 1.82 us. The bench now
   releases on3 1.8 us after enable, and squarer_start reads 1.817 us to 1.819 us against 2 us.

C0 sweep ran at two pad capacitances
   The first make c0-sweep also ran every point with 2 pF of pad capacitance, because the
   rneg_pads row brings cpad=2e-12 with it, and the datasheet's reader refused the log. The
   target now sets cpad=0, and the reader refuses a log with pad capacitance.

Kit generator's gate contact on long narrow devices
   For a MOS of 0.15 um width and a long gate (the control's restart-delay PMOS of 1 um, the
   bias's start-up pull-up of 20 um, the fast bias's pin pull-downs of 50 um), the kit's generator
   runs the gate contact along the whole gate, and its end comes 0.09 um to 0.15 um from the
   narrow source and drain pads (M1.b). The control draws that device's gate contact itself, and
   the bias and the fast bias call the generator with the contact shortened (polycov 80 and 90).
   Their pads are also grown to the minimum Metal1 area (M1.d).

Metal under the minimum area on small devices
   The generator's source and drain columns on devices of 0.3 um to 0.7 um width, and short
   Metal2 lanes, fall under the minimum Metal1 and Metal2 areas (M1.d, M2.d of 0.144 um²) where
   no wire lands on them. The control, squarer and fast bias extend each such column or lane to at
   least 0.72 um.

Vias and wires too close
   The switch of C1b had a gate via on each of its two fingers, whose Metal2 pads came 0.11 um
   apart (M2.b); one via now serves both. A via on the squarer's rhigh guard ring sat 0.11 um from
   the ring's inner side, and the fast bias's rppd ring tie 0.1 um from the vss trunk (M1.b); both
   moved. The control's vdd and vss trunks on Metal4 came 0.2 um apart with the primitives'
   default width of 0.5 um (M4.b), and its Metal4 wires are 0.3 um wide. A via landing in the
   fast bias had no Metal4 (M4.d) and got a pad.

Wide Metal5 under the load capacitors
   The vss plane on Metal5 filled the 42 um by 83 um corner of hipxo_cload that holds no MIM,
   and Metal5 wider than 30 um needs slits (Slt.c.M5). It is drawn as a frame of arms under 30 um
   wide.

Fast-bias pull-downs drawn mirrored
   Magic's getcell with a rotation of 90 turns a cell clockwise, and the first draft of
   hipxo_fastbias placed the pull-downs as if it turned them the other way, so the drain pads and
   gate strip came out on the wrong sides. It was seen in the GDS before DRC, and the offsets were
   mended.

xi and xo coupled in the fast bias
   With xi's and xo's wires running the full height of hipxo_fastbias side by side, the
   extraction gave 5.4 fF between them, which adds to the crystal's C0. Both pins now leave at
   the top edge by short wires, and the coupling is 0.49 fF.

Extraction refused before its merged copy existed
   Each block's configuration simulates the merged extraction, and signoff refuses a
   configuration whose extracted file is not there, so `make` could not extract a block for the
   first time. The configurations name the merged file through [vars] merged, and the make rule
   extracts with that entry emptied.

Benches lost their probes on the extractions
   Magic names the devices of an extraction X0, X1 and on, so the wake and duty benches' probe of
   the bias reference's current (xbias.xmp2) and the rneg bench's on-resistance of C1b's and
   C2b's switches (xcload.xs1, xs2) had no device to read once those blocks were drawn. The
   finger merging now gives each merged device the name of its one schematic device with the
   same model, nets, length and width.

Extracted resistors tripled the cost of the transients
   The first CI with every block extracted (a clean clone of d1cda07, stopped) ran each duty run
   for about 770 s, against about 145 s with the schematic blocks. Two things in the
   extractions caused it. Magic extracts the body of each resistor segment as a net that only
   capacitors reach, which signoff ties to ground through 1e15 Ω (112 in hipxo_cload alone), and
   each of the blocks' 190 resistor segments is an instance of the kit's resistor model with
   nodes of its own, so the duty deck had 2163 equations against 1195. Scratch copies of the
   duty deck at tt cut to 80 periods, run with ngspice's statistics, took 193 s with the bodies
   folded away against 135 s with the schematic blocks, at the same 8,990 time points. The
   finger merging now folds the bodies by the star-mesh transform, which keeps the capacitance
   between the other nets, and writes each chain of segments as one resistor, as LVS merges
   them. The same copy then took 125 s with 1127 equations. The squarer's bodies are not
   folded: its folded extraction would hold 78.3 fF of Magic's 158.3 fF, under the half that
   signoff asks of an extraction of one's own.

rneg post stopped on a configuration without the core
   The rneg post read the core's xi-to-xo capacitance whenever the netlist held an extraction,
   and raised when the core was not in it, as in the load capacitors' configuration. It now sums
   that capacitance over the drawn blocks that hold both pins.

Duty mismatch sample stopped with every block extracted
   In the clean-clone CI of 34711a7, the first with every block extracted, duty_mismatch's tt
   sample 15 stopped on a time step too small at 0.878 us, at range 0, where the duty deck ran at
   trtol 3, with no node named. Its deck, copied and rerun by hand while that CI shared the
   machine, ran to the end at trtol 2 (298 s) and at trtol 1 (418 s). The duty deck now keeps
   trtol 1 at both ranges, as range 1 did since its two samples stopped the same way, at about
   30% more time for each run at range 0.

Grow runs stopped with the squarer extracted
   In the clean-clone CI of 34711a7 both grow runs stopped on a time step too small, at 52.0 us
   (τ = 13 us) and 82.5 us (τ = 21 us), both at an xi amplitude of about 50 mV, a few
   microseconds after the squarer's first edges, with no node named. Copies of the τ = 13 us deck
   rerun by hand stopped the same way with trapezoidal integration (54.8 us) and with the
   squarer's resistor bodies folded away (60.5 us), ran to the end with the squarer's schematic
   (1285 s) and ran to the end at reltol 1e-4 (1763 s, first edge at 39.5 mV, no glitch, duty
   49.86% to 49.87%). The main configuration now judges the squarer from its schematic (see
   "Transients with every block extracted"), and the grow deck keeps reltol 3e-4.

Transients with every block extracted
   With the duty deck at trtol 1 and the grow deck at reltol 1e-4, the clean-clone CI of fab251a
   still lost two runs of the main configuration on a time step too small: duty at ss_cold,
   range 0, at 1.99 us with no node named, and stop_dead at tt, range 0, at 57.5 ns at the node
   range, which only the load capacitors' inverter loads. The stop_dead deck, copied and rerun by
   hand, stopped the same way with all six extractions and ran past that point with the bias,
   fast bias, control and squarer as schematics. Each fix so far moved the failure to another
   run, so the main configuration now simulates the core and the load capacitors from their
   extractions and the other four blocks from their schematics, and the item is in the pending
   list. The four blocks are judged drawn in their own configurations, on their locked rows.

Load capacitor fault missed on their extraction
   The project's CI of ef79f27 failed on the faults check alone: the cload_switch_on_pin fault
   patched only the load capacitors' schematic, while the main configuration now simulates their
   extraction, so every rneg run at range 1 refused the unpatched extraction as not one of the
   patched cell, gave no value, and the fault was not caught. The patch now plants the same slip
   in the layout script too (the switch's drain rail run on to a via stack up to the top plate
   xi), and the fault's build remakes the extraction. Its LVS matches, and signoff sim of the
   rneg bench at tt on a patched copy gave +150 Ohm at range 1 against at most -400, and the
   clean-clone CI of f042a0a caught all four faults of the main configuration.

Numeric settings tried with every block extracted
   Copies of the main configuration's decks from the clean-clone CI of 1734070, with the four
   schematic blocks swapped for their extractions, were rerun by hand with one setting changed at
   a time. With cshunt=1e-18 (1 aF from every node to ground) stop_dead stopped at tt and ff_hot,
   range 0, and the grow run of τ = 13 us at 53.0 us. With vntol=1e-5 all four stop_dead runs
   ran, and 14 of the first 15 duty runs, but duty at ss_cold, range 1 stopped at 3.65 us and the
   grow run of τ = 21 us at 85.2 us, both with no node named. With vntol=1e-5 and the squarer from
   its schematic, stop_dead at ff_hot, range 0 stopped at 27.0 ns. There, in a copy that saved
   every node, the squarer's hysteresis loop switches inside one 500 ps step (z falls 0.45 V and y
   rises 0.37 V) while the kick drives the crystal; the run stopped at the same time point with
   the klu solver, with pivrel 1e-2 and with the bench's range and en buffers replaced by sources,
   where the node named moved from the range buffer to fb, so the node that ngspice names is only
   the first one that did not converge. Gear integration ran the stop_dead and duty copies that
   were tried to the end, but it damps the crystal (16 Ohm added to rm at 0.1 ns, the duty deck's
   own note) and took 36% longer in the duty copy at ss_cold, range 0 (822 s against 603 s),
   so it was not taken. The main configuration keeps the bias, fast bias, control and squarer
   from their schematics (pending list).
