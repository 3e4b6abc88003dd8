Design review
=============

The findings of the plan's review, the cases of its second review, those of the review of the
whole circuit, those met while building the model, the counter's benches and its flow, and
those of the reviews of the specification as built (R10 to R12), of the plan for the second
crystal range (P1 to P5), of the second range as built (R14 to R19) and of the plan for the
restart (P6 to P12), in the terms of this design. Each row names the case that failed on paper, the answer in the circuit or logic, and the
bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A squarer that toggles at about 1 mV releases the clock after 1024 cycles while xi is
       still a few millivolts, so the first clk pulses have 38% to 43% duty.
     - serious
     - hipxo_squarer has a hysteresis stage after its self-biased gain stage: no edge at 25 mV
       peak, full swing from 50 mV.
     - grow bench (rows grow_amplitude, grow_glitches, grow_duty_min, grow_duty_max),
       squarer_start row
   * - 2
     - release cleared asynchronously reaches the clock gate's latch inside its setup window and
       makes a runt clk pulse.
     - serious
     - hipxo_qual sets and clears release on rising edges of clk_raw after a two-flop
       synchroniser; the asynchronous clear comes from on, 100 ns or more after en falls.
     - disable bench (row disable_glitches), glitch_free row
   * - 3
     - A one-unit replica cannot charge C1 and C2 to VM within the fast-bias pulse, and the
       wake row fails.
     - serious
     - hipxo_fastbias drives about 0.5 mA from two stage-1 units (the stage-1 unit of this
       design carries 0.24 mA); fb lasts 400 ns to 1 us; RB is 490 kΩ.
     - wake row at every corner
   * - 4
     - release_cycles counted from enable can never meet 1024 to 1028.
     - serious
     - The figure counts full-swing clk_raw edges from the first one, 1027 by design.
     - qualify row
   * - 5
     - A Gm floor of 25 mS leaves Rneg short of −480 Ω with wcs capacitance, pin capacitance
       and a 3 kΩ stage-3 Rout.
     - serious
     - Gm is sized for 35 mS or more at every corner; the rneg bench prints Gm, its lag and
       stage-3 Rout beside rneg_ohm.
     - rneg row at every corner
   * - 6
     - A header that limits only at some corners makes a Gm cliff.
     - serious
     - Headers are mirrors of a constant-gm reference on rppd at every corner. At 1.08 V the
       header leaves saturation (see the failure notes); Gm then rises with the PMOS input
       device instead of falling.
     - rneg and parasitic rows at every corner, bias_start row
   * - 7
     - Rows of kind models are not judged on the extracted core.
     - serious, accepted in part
     - The core is drawn (layout/hipxo_core.tcl). The main configuration simulates its
       extraction through its layout key, and signoff/hipxo_core.toml, of kind analog, holds its
       DRC, LVS and rneg on the drawn core alone. The other blocks stay schematics with
       estimated wire loads until they are drawn, and the pending list names each of them.
     - rneg and parasitic rows on the extracted core; the hipxo_core configuration
   * - 8
     - CI time over budget.
     - serious
     - Rejected at first on a tally of 110 CPU-minutes, since duty_mismatch runs 20 samples at
       the typical corner only. The first clean-clone CI took about 220 ngspice core-minutes,
       so the finding stood (R3.9, R4.7, P5). The transient benches were made cheaper and
       .ci/run prints the sum, which is still not reliably under 120 core-minutes.
     - .ci/run prints the ngspice CPU sum; ci_cpu_time in the pending list
   * - 9
     - A phase-lag budget of 15° is out of reach.
     - moderate
     - Budget of 35°; the rneg bench prints the lag.
     - rneg bench
   * - 10
     - A supply ramp with en high leaves the logic unreset.
     - moderate
     - No power-on reset; en must be low while vdd ramps (datasheet). hipxo_ctrl starts
       stopped whenever en is low.
     - datasheet
   * - R2.1
     - A 10 ns low pulse on en, missed by the synchroniser, restarts fb under a running
       oscillator; a 70 ns pulse clears release but never resets the count.
     - serious
     - hipxo_ctrl latches any low level of en as a full stop: run (the counter's enable) falls
       at once, on falls once release and clk_raw are low (or when the stop timer runs out) and
       stays low until the timer's second threshold, and fb starts from the rising edge of on.
     - disable bench, short pulses of 10 ns and 70 ns
   * - R2.2
     - The loop sweep can step over the lead-inductance resonance and read a mode at the edge
       of oscillation as −15 dB.
     - serious
     - The loop figure refines the sweep around every phase or gain step until neighbours
       differ by less than 5°, and fails otherwise.
     - tests of loop refinement on a Q = 2,500 tank, loop bench
   * - R2.3
     - Duty under mismatch is held only at the typical corner, where the amplitude is largest.
     - moderate
     - ``make duty-mismatch`` runs 20 fixed-seed samples of the duty bench at all five corners,
       each held to 45% to 55%.
     - duty-mismatch target, log in runs/duty-mismatch.log
   * - R3.1
     - Nothing limits the crystal's drive: 2.24 mA to 2.42 mA peak in the motional arm, 200 uW to
       234 uW in Rm, at tt and ff_cold.
     - serious (no row)
     - None in the circuit. The duty bench prints drive_uw at every corner from a settled run,
       and the README and failure notes state the drive level that the crystal must take.
     - duty bench (drive_uw, rneg_large_ohm)
   * - R3.2
     - gear at a 0.1 ns ceiling adds 16 Ω to Rm and at 1 ns 13 kΩ, so the transients ran a
       weaker crystal, and the duty run had not settled.
     - moderate
     - Trapezoidal integration in every crystal transient, within 2% of Rm; the duty bench starts
       each corner at its settled motional current and prints rneg_large_ohm.
     - failure notes "Numerical damping of the crystal" and "Duty run started away from its
       settled amplitude"
   * - R3.3
     - The squarer makes a runt on clk_raw at enable, counted as the first edge at 0.85 mV.
     - serious
     - The trip stage's footer and the holds of its output and of the driver's input take on3,
       which rises when fb ends, and the driver follows the hysteresis loop's own output, so
       clk_raw moves only once the loop has switched. First edge at 35.3 mV to 35.4 mV on xi.
     - grow_amplitude row
   * - R3.4
     - The squarer's trip stage is not self-biased; its 0.5 um by 0.5 um NMOS moves the duty by
       several points per 10 mV of offset at a 50 mV input.
     - moderate
     - Both NMOS of the gain and trip stages at L = 1 um (3 um and 1 um wide), larger divider
       capacitors, and a trip PMOS that centers the hysteresis: offset sigma of 2.3 mV at the
       trip point against 4.3 mV (40 seeds of DC sweeps).
     - squarer_start_mismatch row (20 samples)
   * - R3.5
     - Stage headers out of saturation at 1.08 V (99.5 mV against 145 mV at ss_cold), carrying
       6 times the bias branch, not 8.
     - moderate
     - Kept, since four times the header would load pbias with four times the gate. No Gm cliff:
       rneg −1108 Ω to −1255 Ω from 1.08 V to 1.2 V at ss_cold and ss_hot. Stated in the cell
       and the failure notes.
     - rneg row at every corner; supply sweep in the failure note
   * - R3.6
     - pbias carries the oscillation: the bias branch swings 26.7 uA to 39.4 uA at tt.
     - moderate
     - 10 kΩ rppd and 1.5 pF cap_cmim at the headers, inside the core.
     - ibias_ripple_pct of the duty bench
   * - R3.7
     - Reasons beside device sizes that are false (leakage of short PMOS, "100 Ω" pin switches,
       a driver that drives one inverter).
     - low
     - Every cell read and its reasons corrected; the PMOS halves of the pin switches removed.
       A later reading against an operating-point run of the kit's rhigh at tt (about 1620 Ω a
       square at 0.5 um width) corrected three resistances in the squarer, given at 1360 Ω a
       square.
     - reading of each cell
   * - R3.8
     - The benches repeat the same supply, enable, crystal and load lines.
     - low
     - One included deck, benches/macro_bench.sp, holds the supplies, the enable driver, the
       macro, the crystal and the pin loads, and each macro bench sets only its parameters
       (kick, enable time, step).
     - the disable, duty, idle, run and wake benches
   * - R3.9
     - CI takes 36 to 40 minutes and about 220 ngspice core-minutes.
     - serious
     - The crystal transients at reltol 3e-3, the core simulated from its extraction with
       Magic's fingers merged back into multi-finger devices, the squarer deck at 2.3 us and a
       0.2 ns ceiling, and the grow runs stopped 1.1 us after ready rises. The clean-clone CI
       of a145b6c took 21 minutes on 8 cores and 113.2 ngspice core-minutes.
     - .ci/run prints its time and the ngspice CPU sum
   * - R3.10
     - The drawn core's xi-to-xo capacitance adds to C0, about 500 Ω of Rneg per pF.
     - moderate (layout)
     - xi enters at the left edge of the core and xo at the right.
     - xi_xo_ff beside rneg on the extracted core
   * - R4.1
     - A model with a real Gm bounds \|Rneg\| at 1/(2ωC0(1 + C0/CL)), about 893 Ω, while the
       transistors reach −1245 Ω at tt with Gm lagging by 19.5° to 28.4° (rneg bench, CI of
       9e0a56f), so model_agreement fails.
     - serious
     - The model takes the admittances of the drawn core at xi, a, b and xo at 50 MHz, so its
       Gm carries CF's pole and the stages' own poles (equations 4, 9 and 10 of A Novel Triple
       Inverter Design for CMOS Clocks and Oscillators, written with admittances). It agrees
       within 2.5% at every corner in the CI of 9e0a56f.
     - model_agreement row
   * - R4.2
     - A describing function taken with xo held at its bias never limits: \|Rneg\| stays above Rm
       up to 600 mV at xi, and the steady amplitude lies outside the drive's range (a signoff sim
       run of the first model bench at tt).
     - serious
     - The model bench drives xo at the ratio and phase to xi that the network gives at
       \|Rneg\| = Rm.
     - xi_steady_mv of the model bench beside xi_peak_mv of the duty bench
   * - R4.3
     - A dead amplifier gives no start-up time, and a bench that stops there reports no figure
       that a fault could fail.
     - moderate
     - With \|Rneg\| at or under Rm the model bench prints the rows it can and an infinite
       enable-to-clock time, which signoff reads as no value and fails.
     - fault bias_resistor_decade on the enable_to_clock row
   * - R4.4
     - The Leeson estimate at 1 kHz is −85 dBc/Hz to −92 dBc/Hz against the stretch row's
       −135 dBc/Hz: the TICF's input noise gives a noise factor of 31 dB to 33 dB, and its
       flicker corner lies at 7.5 MHz to 20 MHz (CI of 9e0a56f).
     - low (stretch row)
     - None in this design. Gm comes from the gain of stages one and two, so the input noise is
       that of a 2.5 mS inverter and RF, not of a 72 mS one. The estimate takes the flicker
       term in full, as Leeson's formula does, and the white-noise figure is printed beside it.
     - leeson row, printed; leeson_estimate in the pending list
   * - R4.5
     - The transistor benches read the frequency 250 ppm to 320 ppm below the model's (CI of
       9e0a56f), near the (ωh)²/12 of 330 ppm that trapezoidal integration at a 0.2 ns ceiling
       gives, so a datasheet frequency or pulling figure from them would be the integrator's.
     - low
     - The datasheet gives the model's frequency and pulling beside the duty bench's frequency.
       The clock row keeps the transistor figure, which errs towards its lower limit.
     - f_model_mhz, pulling_c1_ppm_per_pf and pulling_c2_ppm_per_pf of the model bench
   * - R4.6
     - The counter's en and rst_n are asynchronous to clk, and released drives the gate's
       latch on the same clk. Unconstrained, the flow times en as data and may miss the latch's
       hold.
     - moderate
     - en and rst_n are bounded to one period with no hold check, since en passes two flops
       and the release of rst_n changes only the first. released has half a period for the
       latch's setup and must hold 0.2 ns past the clock edge.
     - flow_setup and flow_hold rows
   * - R4.7
     - The model bench, its fault and the flow push the ngspice CPU time of CI past 120
       core-minutes (116.2 in the clean-clone CI of e82c334 before them, 122.1 in that of
       445f291 with them).
     - serious
     - The idle bench reads the power-down current at a 20 ns step ceiling, the same figure
       within 0.1% in a tenth of the time at tt. The model bench runs in 18 s to 22 s a corner
       (CI of a6d60ad), and its fault stops after the small-signal runs. CI leaves two cores to
       the flow and the post scripts. The clean-clone CIs of 9e0a56f, 37ea76e, a6d60ad and
       48723e9 took 118.7, 112.3, 117.4 and 126.2 core-minutes with the same benches, so the
       limit is not met reliably and stays in the pending list. Looser tolerances in the grow
       bench, gear or trapezoidal, stopped on a time step too small, and a 0.25 ns ceiling in
       the duty bench saved no time.
     - .ci/run prints the ngspice CPU sum
   * - R10
     - release clears on the third or fourth rising clk_raw edge after en falls. At ff_hot the
       last clk pulse ended 50 ns to 70 ns after en and on fell about 110 ns after en, a margin
       of 52 ns that a 40 ns period barely keeps.
     - moderate
     - on falls only once release is low and clk_raw is low (a NOR in hipxo_ctrl), so the clock
       gate's latch already holds release low when the squarer stops. If clk_raw has stopped
       with release high, the stop timer ends the stop 480 ns (ff_hot) to 1.6 us (ss_cold)
       after en.
     - disable_glitches at tt and ff_hot at both ranges; power_down_dead_crystal with the
       crystal cut off while clk is released
   * - R11
     - Pads and ESD devices add 1 pF to 2 pF at xi and xo, which no bench held, so a user
       cannot tell how much of C1 and C2 they may take.
     - moderate
     - rneg with 2 pF more from each pin to vss at both ranges and every corner. make pad-sweep
       runs 0 pF to 8 pF, and the datasheet gives the pins' allowance and the model's pulling
       per pF at each pin.
     - rneg_pads row; runs/pad-sweep.log
   * - R12
     - Rows 7 and 8 of this table still said that the core was not drawn and that the CI time
       finding was rejected.
     - low
     - Both rows restated.
     - this table
   * - P1
     - At 25 MHz release clears up to 190 ns after en falls, later than on at ff_hot (about
       110 ns), so the squarer cuts the last passed pulse at every stop in range 1.
     - serious
     - As R10.
     - disable_glitches at range 1, tt and ff_hot, with en at 0.3 ns before, at and 0.3 ns after
       a rising clk_raw edge and at a quarter, half and three quarters of a period
   * - P2
     - A resistor from C1b's bottom plate to xi is a DC load from xi to vss in range 1 and pulls
       xo off VM through RB; a 5 Ω switch leaks 0.1 uA to 0.3 uA at ff_hot.
     - serious
     - Switches of 20 um (C1b) and 10 um (C2b) at minimum length, 33 Ω and 67 Ω at ss_cold. The
       off plates are held at mid-supply through 1 MΩ of rhigh from a divider of their own,
       which range 1 cuts, so nothing of the switched units touches a pin at DC.
     - xo_bias_range1 row (xo at range 1 against range 0), power_down and power_down_range1
       rows, switch resistances and plate swing printed by the rneg and duty benches
   * - P3
     - The macro's area budget left out the counter's flow die of 19,070 um².
     - moderate
     - 0.1 mm², with the counter's die shrunk to what its cells and grid need.
     - the assembled macro's area, once the macro is drawn (pending list)
   * - P4
     - A drive target of 200 uW needs about 0.7 V peak at xo in range 1, and ss_cold gives only
       91 uW at range 0, so a regulator set there would never act.
     - moderate
     - Regulation is later work, with targets as xi amplitudes. The duty bench prints the drive
       at each range and corner. Range 1 drives the crystal with 126 uW (ss_cold) to 322 uW
       (ff_hot), above the plan's 130 uW to 170 uW, since xo swings from rail to rail at both
       ranges.
     - drive_uw of the duty bench at both ranges; the datasheet
   * - P5
     - The range-1 rows add about 35 core-minutes to a CI that takes 111 to 126.
     - moderate
     - The loop bench's refinement starts from one operating point (twelve times faster) and
       the wake bench runs at trtol 7 (half the time). The duty bench at range 1 needs the
       0.2 ns ceiling of range 0 rather than 0.4 ns. In the clean-clone CI of 2cfa3f7 its five
       runs took 15.8 core-minutes and the range-1 rows 24.1, against the 20 planned, and the
       whole CI 118.8. With the duty bench's charge tolerance back at its default, and its
       trtol raised to 3 at range 0 alone, the clean-clone CI of 8568533 took 126.7, of which
       the runs at range 1 took 29.0 (duty 19.5). Not met.
     - .ci/run prints the ngspice CPU sum and each bench's share; ci_cpu_time in the pending
       list
   * - R14
     - With the oscillator running, a 10 ns low pulse on en restarts the macro only once the stop
       timer has run out, 0.82 us to 1.97 us after en fell. The pull-downs meanwhile take the
       pins to vss with the crystal ringing, and fb's switches leave xi's mean 34% (tt) to 88%
       (ss_cold) from its bias 2 us after en returns.
     - serious
     - The stop latch clears once on has fallen and the fb timer is precharged, so on rises 10 ns
       to 33 ns after on's fall (77 ns to 151 ns after en fell). The pull-downs are long and weak
       and keep most of the pins' charge through a stop of a few us. fb ties xi to the
       replica through 7.8 kΩ of rppd, so the ringing crystal's current stays in C1, with stage
       three running, for 1.2 us to 1.75 us. Every low level of en is still a full stop.
     - restart, restart_long and restart_range1 rows (xi's mean 2 us after stops of 10 ns,
       400 ns and 5 us); restart_time row; make restart-long (20 us, 200 us and 600 us at tt,
       runs/restart-long.log); disable bench pulses of 10 ns and 70 ns
   * - R15
     - The divider that holds the off units' plates at mid is gated by range alone, so at
       range 0 it draws with en low: power_down 0.978 uA at range 0 against 0.647 uA at range 1
       (ff_hot).
     - moderate
     - The divider's switch is driven by a NAND of on and not range, so it is cut in power-down
       at either range. The plates start from vss at enable and charge through 1 MΩ.
     - power_down and power_down_range1 rows; the plates' levels at release printed by the run
       bench
   * - R16
     - CI's ngspice CPU grew to 160.7 core-minutes, the duty bench 95.0 of it.
     - moderate
     - The duty bench runs at trtol 3 at range 0, which saves about 27% a run there; range 1
       keeps trtol 1, since trtol 3 stopped two mismatch samples (doc/failures.rst). .ci/run
       prints each bench's core-minutes. The clean-clone CI of de8560f took 148.8 core-minutes, the
       restart rows 15.1 of them. Not met.
     - the per-bench table of .ci/run; ci_cpu_time in the pending list
   * - R17
     - The model settles at 229 mV (range 0) and 247 mV (range 1) on xi, against 263 mV and
       375 mV in the duty bench.
     - moderate
     - Carried by the work on amplitude regulation, which is designed on this model.
     - the issue on amplitude regulation
   * - R18
     - The README's results named a CI that ended in SIGNOFF FAIL, and the mismatch log held
       range 0 only.
     - low
     - The README's results and the datasheet come from green clean-clone CIs, each named by
       its commit, and runs/duty-mismatch.log holds both ranges (tree of a74f007).
     - README, runs/duty-mismatch.log
   * - R19
     - A larger crystal C0 lowers Rneg steeply, and the datasheet did not give the largest C0.
     - moderate
     - make c0-sweep runs rneg against C0 at ff_cold, the corner with the smallest Rneg at both
       ranges, and the datasheet plots it and states the largest C0 for −400 Ω.
     - runs/c0-sweep.log; the datasheet
   * - P6
     - A stop just beyond the stop timer still finds the crystal ringing at 96% of its
       amplitude, so a boundary set by that timer fails just beyond it.
     - serious
     - No boundary: every restart runs the same soft fb, which sets xi's mean against the
       ringing crystal whatever the pins kept, from the whole charge after a short stop to none
       after a long one.
     - restart_long row (400 ns and 5 us at ss_cold and ff_hot); make restart-long
   * - P7 to P10
     - The plan for amplitude regulation.
     - serious to moderate
     - Carried by the work on amplitude regulation.
     - the issue on amplitude regulation
   * - P11
     - A 10 ns pulse between two clk_raw edges would never reach the counter through its
       two-flop synchroniser.
     - checked, no fault
     - hipxo_ctrl latches any low level of en asynchronously and drops run at once, and the
       counter is reset while on is low at every restart.
     - disable bench pulses of 10 ns and 70 ns; the restart bench checks that release is low
       after the restart
   * - P12
     - With the pins floating on their charge through a stop, changing range moves C1b's plate
       and xi by about 190 mV.
     - moderate
     - range may change only while en is low and the macro is at rest, after a stop longer than
       the ring-down. The datasheet states it.
     - the datasheet

The crossings of the specification's ranges (slow transistors at 1.08 V with bcs passives at
−40 C and 85 C, fast transistors at 1.08 V and 85 C with bcs passives, fast transistors at
1.32 V with wcs passives at −40 C and 85 C, and the fb one-shot at bcs resistance and
capacitance) ran the rneg, loop, wake, squarer and idle benches once each, and every block
worked and met its rows there, so they add no row to this table. The figures are in
runs/crossings.log.
