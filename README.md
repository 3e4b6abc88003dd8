# HIPXO

HIPXO is a 50 MHz Pierce crystal oscillator hard macro for IHP SG13G2 (sg13_lv devices, 1.08 V to
1.32 V, −40 C to 85 C). It is the reference clock of a chip that powers its clock down between
bursts. With `en` low it draws leakage only. After `en` rises it restores its bias within 2 us and
releases a glitch-free clock after 1024 oscillator cycles. A stop of any length, down to a 10 ns
pulse on `en`, restarts it as soon as the stop is complete, with xi's bias restored against a
crystal that still rings. The sustaining amplifier is a triple
inverter with center feedback (TICF) whose stage currents follow a constant-gm reference. A
second range, selected by `range`, switches more load capacitance onto the pins for 24 MHz to
27 MHz crystals. The reference manual is [doc/datasheet.rst](doc/datasheet.rst).

```
 en, release, clk_raw --> hipxo_ctrl --> on, onb, on3, fb, fbb, run
                          hipxo_bias --> pbias (constant gm on rppd)

             +------------------ hipxo_core ------------------+
 xi --+------| stage 1 --> stage 2 (RF || CF) --> stage 3     |------+-- xo
      |      | RB from xo to xi, pbias filtered at the headers |      |
      |      +------------------------------------------------+      |
      +----- hipxo_fastbias (replica, xi's path, weak pull-downs) ---+
      +----- hipxo_cload: C1 24 (36) pF        C2 12 (18) pF, range -+
      |
      +--> hipxo_squarer (on, on3) --> clk_raw --+--> hipxo_qual (run, rst_n = on) --> release
                                                 +--> sg13g2_lgcp_1 --> sg13g2_buf_4 --> clk
                                                          release --> sg13g2_buf_2 --> ready
```

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | input | high runs the oscillator, low powers the macro down; asynchronous, and any low level is a full stop. Must be low while vdd ramps |
| range | input | crystal range: 0 for 50 MHz (C1 24 pF, C2 12 pF), 1 for 24 MHz to 27 MHz (C1 36 pF, C2 18 pF); static, changed only while en is low and the crystal has rung down (200 us after en fell at range 0, 600 us at range 1) |
| xi, xo | analog | crystal; xi is the amplifier input and C1, xo the output and C2 |
| clk | output | qualified clock, low until released |
| ready | output | high while clk is released |

Every block is drawn, each by a Magic script in layout/ on the kit's device generators
(pictures in doc/hipxo_blocks_layout.png and doc/hipxo_core_layout.png), and each passes DRC,
LVS and its locked row on its extraction in a configuration of its own. The macro's benches
simulate the core and the load capacitors from their extractions, with Magic's fingers merged
back into the schematic's multi-finger devices, and the bias, fast bias, control and squarer
from their schematics, since with all six extracted some transients stopped on a time step too
small (see the pending list). The nets between the blocks carry estimated wire loads until the
macro is assembled.

![The drawn blocks, left to right: hipxo_core, hipxo_cload, hipxo_fastbias, hipxo_bias, hipxo_squarer and hipxo_ctrl](doc/hipxo_blocks_layout.png)

## Crystal

The benches use two crystals, each with Rm = 80 Ω and a 25 nH lead. At `range` 0 it is a 50 MHz
fundamental crystal with C0 = 1.5 pF and a load of 8 pF (C1 24 pF and C2 12 pF in series). At
`range` 1 it is a 25 MHz crystal with Cm = 4 fF, C0 = 2 pF and a load of 12 pF (C1 36 pF and
C2 18 pF); crystals from 24 MHz to 27 MHz fit that range. The amplifier does not limit the
amplitude, so the crystal sees the drive power in Rm of the table below (duty bench, settled
amplitude, clean-clone CI of 123d277). xo swings from rail to rail at both ranges. The crystal
must therefore be rated for a drive level of at least 360 uW at range 0 and 330 uW at range 1,
more than many small crystals allow and more than the 300 uW budget of the plan.

The crystal's shunt capacitance C0 lowers the negative resistance steeply. At ff_cold, the corner
with the smallest rneg at both ranges, rneg stays at −400 Ω or below up to a C0 of 2.5 pF at
range 0 and 3.5 pF at range 1 (`make c0-sweep`, runs/c0-sweep.log on the tree of bd37b9e), so a
25 MHz crystal in an HC-49 package, whose C0 is often 5 pF (−204 Ω), is outside the macro's
range.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Drive power in Rm, range 0 | 202 uW | 91 uW | 174 uW | 202 uW | 354 uW |
| Drive power in Rm, range 1 | 234 uW | 126 uW | 193 uW | 249 uW | 322 uW |
| Supply current in oscillation, range 0 | 1.07 mA | 0.63 mA | 0.89 mA | 1.29 mA | 1.58 mA |
| Supply current in oscillation, range 1 | 0.91 mA | 0.56 mA | 0.75 mA | 1.15 mA | 1.27 mA |

Pads and ESD devices at xi and xo add to C1 and C2. The rneg_pads row holds rneg with 2 pF more
from each pin to vss, and `make pad-sweep` (runs/pad-sweep.log, on the tree of 2cfa3f7) ran
0 pF to 8 pF at every corner and both ranges: the worst rneg was −1024, −897, −781 and −681 Ω at
range 0 with 2, 4, 6 and 8 pF at each pin (ss_cold), and −1185 Ω or better at range 1. The
pins may therefore take up to 8 pF each. Each pF at xo moves the frequency by −3.4 to −4.3 ppm
at range 0 and −2.9 to −4.0 ppm at range 1, each pF at xi by −0.9 to +0.5 ppm (the model's
pulling in the CI of 2cfa3f7), so the crystal's load must be specified with the pads counted.

## Results

The figures below come from `bash .ci/run` on a clean clone of commit 123d277 (2026-12-26),
unless a row names another run. It ran `signoff run signoff/hipxo.toml`, in which the core is
simulated from its extraction with the fingers merged and the other blocks from their
schematics with junction areas and estimated wire loads, and `signoff run
signoff/hipxo_core.toml`, which judges the drawn core alone. Every row was met, every planted
fault was caught, and both configurations ended in SIGNOFF PASS. The worst corner is the worst of tt, ss_cold,
ss_hot, ff_cold and ff_hot. The datasheet's characteristics table (doc/characteristics.rst) is
made from a sign-off run by `make datasheet`.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| rneg, extracted core, fingers merged | ≤ −400 Ω | −1244 Ω | −992 Ω (ff_cold) |
| rneg, extracted core, per finger (hipxo_core configuration) | ≤ −400 Ω | −1330 Ω | −1046 Ω (ff_cold) |
| rneg_pads (own), 2 pF more at each pin, range 0 | ≤ −400 Ω | −1208 Ω | −1022 Ω (ss_cold) |
| parasitic, extracted core | ≤ −6 dB | −16.2 dB at 225 MHz | −13.2 dB at 260 MHz (ff_cold) |
| duty | 45% to 55% | 49.58% | 49.28% (ff_cold), 50.45% (ss_cold) |
| duty_mismatch | 45% to 55%, 20 samples at tt | 49.15% to 49.83% | tt only |
| duty under mismatch at every corner and range (own, runs/duty-mismatch.log from `make duty-mismatch` on the tree of 7eb56f2; two of the 200 runs stopped on a time step too small, ss_cold range 1 sample 18 and ff_cold range 0 sample 12) | 45% to 55%, 20 samples a corner and range | 49.15% to 49.83% (range 0), 48.51% to 49.02% (range 1) | 48.45% (ff_cold, range 1) to 50.98% (ss_cold, range 0), 198 samples |
| clock | 49.95 MHz to 50.05 MHz | 49.990 MHz | 49.988 MHz (ss_cold) |
| power | ≤ 3 mW at tt | 1.29 mW | (2.09 mW at ff_hot, not a row) |
| wake | ≤ 5% | 0.13% | 0.24% (ss_cold) |
| bias_start | ≤ 5% | 1.36% | 1.36% (tt) |
| power_down | ≤ 2 uA | 0.026 uA | 0.76 uA (ff_hot) |
| power_down_dead_crystal (own), stopped by the timer with the crystal cut off | ≤ 2 uA, tt and ff_hot, both ranges | 0.025 uA | 0.74 uA (ff_hot, range 0) |
| squarer_start, from enable, with on3 after the longest fb | ≤ 2 us | 1.817 us | 1.819 us (ss_hot) |
| squarer_start_mismatch (own) | ≤ 2 us, 20 samples at tt | 1.8173 us to 1.8176 us | tt only |
| qualify | 1024 to 1028 cycles, tt | 1027 | tt only |
| glitch_free | 0 pulses, tt | 0 | tt only |
| disable_glitches (own) | 0 pulses, tt and ff_hot, both ranges | 0 | 0 at every corner and range |
| restart (own), xi's mean 2 us after a 10 ns low pulse on en, crystal ringing | ≤ 5% | 0.95% | 2.16% (ss_cold) |
| restart_long (own), stops of 400 ns and 5 us | ≤ 5%, ss_cold and ff_hot | | 2.84% (ss_cold, 5 us) |
| restart_time (own), on's rise after en's return or on's fall | ≤ 200 ns | 17.7 ns | 32.5 ns (ss_hot) |
| grow_glitches (own) | 0 pulses, tt | 0 and 0 (τ = 13 us, 21 us) | tt only |
| grow_duty_min, grow_duty_max (own) | 45% to 55%, tt | 49.68% to 50.90% | tt only |
| grow_amplitude (own) | ≥ 25 mV, tt | 35.4 mV and 35.3 mV (τ = 13 us, 21 us) | tt only |
| xi-to-xo capacitance of the drawn core | no limit | 0.0011 fF | |
| model_agreement (model against transistors) | ≤ 10% | 1.1% | 2.4% (ff_cold) |
| enable_to_clock (model) | ≤ 1000 us | 93.3 us | 120.5 us (ff_cold) |
| leeson (model, an estimate, stretch row) | ≤ −135 dBc/Hz | −86.5 dBc/Hz | −84.4 dBc/Hz (ff_hot), not met |
| counter_bench (Icarus) | 0 failures | 0 | |
| counter_reset (Icarus, RTL and gate netlist) | 0 unknown outputs | 0 | |
| flow_setup (OpenROAD, slow and fast, 5% derate) | ≥ 0 ns | | 8.63 ns |
| flow_hold (OpenROAD, slow and fast, 5% derate) | ≥ 0 ns | | 0.12 ns |
| flow_route | 0 violations | | 0 |

The rows of range 1 are the project's own, with the specification's limits at 25 MHz:

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| rneg_range1, extracted core | ≤ −400 Ω | −1409 Ω | −1061 Ω (ff_cold) |
| rneg_pads (own), 2 pF more at each pin, range 1 | ≤ −400 Ω | −1465 Ω | −1185 Ω (ff_cold) |
| xo_bias_range1, xo's bias against range 0's | ≤ 50 mV | 0 mV | 0 mV (to 1 uV) |
| parasitic_range1, 15 MHz to 1 GHz, extracted core | ≤ −6 dB | −21.3 dB at 268 MHz | −18.1 dB at 306 MHz (ff_cold) |
| duty_range1 | 45% to 55% | 48.78% | 48.68% (ff_cold) |
| clock_range1 | 24.975 MHz to 25.025 MHz | 25.001 MHz | 25.001 MHz |
| power_range1 | ≤ 3 mW at tt | 1.09 mW | (1.68 mW at ff_hot, not a row) |
| wake_range1 | ≤ 5% | 0.33% | 1.48% (ss_cold) |
| power_down_range1 | ≤ 2 uA | 0.027 uA | 0.76 uA (ff_hot) |
| restart_range1 (own), 10 ns low pulse on en | ≤ 5%, ss_cold and ff_hot | | 4.15% (ff_hot) |
| model_agreement_range1 | ≤ 10% | 0.3% | 1.5% (ff_cold) |
| enable_to_clock_range1 (model) | ≤ 1000 us | 237.6 us | 323.4 us (ff_cold) |
| leeson at range 1 (model, an estimate, printed) | | −88.4 dBc/Hz | −86.1 dBc/Hz (ff_hot) |

The clean-clone CI of f042a0a (2026-12-26), with the core and the load capacitors simulated from
their extractions and the other four blocks from their schematics, met every row, caught its four
faults and ended in SIGNOFF PASS for the main configuration and for each block's: rneg −992 Ω
and parasitic −13.2 dB at ff_cold, duty 49.42% (ff_cold) to 50.57% (ss_cold) at range 0 and
48.68% to 49.23% at range 1, duty_mismatch 49.26% to 50.04%, clock 49.990 MHz (ss_cold), power
1.29 mW, wake 0.24%, bias_start 1.35%, power_down 0.75 uA (ff_hot), squarer_start 1.819 us, the
grow rows' first edge at 35.3 mV with no glitch and duty 49.68% to 50.90%, restart 2.19%,
restart_long 2.84%, restart_range1 4.15%, power_down_dead_crystal 0.74 uA and rneg_range1
−1062 Ω, all at their worst corners. It took 76 minutes and 423.5 ngspice core-minutes (ci_cpu_time in
the pending list).

The drawn core passes DRC with zero errors and LVS with a match in the same run. The project's
own measure of LU.b and the wide-metal spacing (`make rules`) found no violation.

Each drawn block has a configuration of its own (signoff/CELL.toml), which runs DRC, LVS and the
block's locked row on its extraction at the five corners, with the other blocks as schematics.
The extracted figures below are from the clean-clone CI of 1734070; the schematic figures beside
them are the worst corners of the CI of 123d277, in which only the core was drawn.

| Block | Area | Wiring, as simulated | Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|---|---|
| hipxo_core | 2,978 µm² | 495.7 fF | rneg, per finger | ≤ −400 Ω | (drawn) −1046 Ω (ff_cold) | −1329 Ω | −1043 Ω (ff_cold) |
| hipxo_bias | 2,387 µm² | 124.8 fF | bias_start | ≤ 5% | 1.36% (tt) | 1.45% | 1.67% (ss_cold) |
| hipxo_fastbias | 1,586 µm² | 177.4 fF | wake | ≤ 5% | 0.24% (ss_cold) | 0.13% | 0.24% (ss_cold) |
| hipxo_ctrl | 5,443 µm² | 170.4 fF | wake | ≤ 5% | 0.24% (ss_cold) | 0.13% | 0.25% (ss_cold) |
| hipxo_squarer | 1,382 µm² | 157.9 fF | squarer_start | ≤ 2 us | 1.819 us (ss_hot) | 1.818 us | 1.821 us (ss_hot) |
| hipxo_cload | 44,392 µm² | 501.7 fF | rneg | ≤ −400 Ω | −992 Ω (ff_cold) | −1269 Ω | −1034 Ω (ff_cold) |

Every block passed DRC with zero errors, LVS with a match and `make rules` with no violation,
and each configuration ended in SIGNOFF PASS. The wiring is that of the netlist the benches
simulate, with the resistor bodies folded away; Magic's own extraction (build/extracted/CELL.spice
of `make extract` on the tree of 1734070, its capacitors summed by a scratch script) holds
127.3 fF, 183.0 fF, 296.5 fF and 823.6 fF for the bias, fast bias, control and load capacitors.

With all six blocks extracted in the main configuration (clean-clone CI of 34711a7, stopped
after its first benches), the rows that ran were met: rneg −996 Ω at ff_cold (−992 Ω with
schematic blocks), wake 0.26% at ss_cold (0.24%), bias_start 1.33% at tt (1.36%),
squarer_start 1.821 us at ss_hot (1.819 us), the restart rows at most 3.06% (4.15%), and duty from
49.14% to 50.73% over 24 of its 25 runs at range 0 (49.15% to 50.45%). The xi-to-xo capacitance
of the drawn blocks is 6.5 fF (0.0011 fF for the core alone), 5.9 fF of it in the load
capacitors. Some transients stopped on a time step too small there and in the next CI, and
copies of the decks rerun by hand with all six extracted stopped in other runs under each
numeric setting tried since (cshunt, vntol, the squarer alone from its schematic; see
"Transients with every block extracted" and "Numeric settings tried with every block extracted"
in the design failures), so the main configuration simulates the core and the load capacitors
from their extractions and the other four blocks from their schematics.

restart_range1 has the thinnest margin of the rows: at ff_hot, range 1, xi's mean 2 us after a
10 ns stop is 4.15% from its operating point, against 5%. After fb ends, xi drifts through RB,
at about 9 mV/us, toward its mean in oscillation, which the amplifier's large swing sets away
from the operating point (9% below it and still falling after 10 us at tt, range 0, in a copy of
the disable deck with en held high, run by hand). squarer_start follows the fast-bias pulse, since the squarer is
released when fb ends, and reads 1.82 us against 2 us.

The rows of the shortest bench of each block were also run at the crossings of the supply,
temperature and passive-corner ranges, and those that range 1 changes at range 1
(runs/crossings.log, from `make crossings` on the tree of 2cfa3f7). All were met there. The
worst figures were rneg −1205 Ω (−1236 Ω at range 1), parasitic −12.5 dB (−17.5 dB), wake
0.33% (0.55%), power_down 0.85 uA (0.65 uA), bias_start 1.77% and squarer_start 1.019 us.

Beside the rows, the benches print the budgets of the plan, at range 0 and, where it differs,
at range 1:

| Figure | Budget | tt | Range over corners |
|---|---|---|---|
| Gm at 50 MHz | 35 mS to 150 mS | 71.9 mS | 59.7 mS (ss_cold) to 102 mS (ff_cold) |
| Gm phase lag at 50 MHz (25 MHz) | ≤ 35° | 23.6° (11.5°) | 19.5° to 28.4° (8.7° to 15.9°) |
| Stage-3 output resistance | ≥ 3 kΩ | 2.60 kΩ | 2.04 kΩ (ff_hot) to 3.91 kΩ (ss_cold) |
| xi amplitude in oscillation, range 0 | ≥ 100 mV peak | 263 mV | 170 mV (ss_cold) to 367 mV (ff_hot) |
| xi amplitude in oscillation, range 1 | ≥ 100 mV peak | 375 mV | 258 mV (ss_cold) to 501 mV (ff_hot) |
| Crystal drive level | ≤ 300 uW | 202 uW (234 uW) | 91 uW to 354 uW (126 uW to 322 uW) |
| Macro supply current in oscillation | 1.1 mA | 1.07 mA (0.91 mA) | 0.64 mA to 1.58 mA (0.56 mA to 1.27 mA) |
| Bias supply current | 0.05 mA | 0.064 mA | 0.039 mA (ss_cold) to 0.098 mA (ff_hot) |
| Squarer supply current | 0.15 mA | 0.050 mA | 0.022 mA (ss_cold) to 0.097 mA (ff_cold) |
| Ripple of the bias current at the crystal's frequency | no budget | 6.9% (9.0%) | 1.9% to 7.7% (3.3% to 10.4%) |
| fb pulse | 400 ns to 1 us | 1468 ns | 1198 ns (ff_cold) to 1748 ns (ss_hot) |
| Switch of C1b, range 1 | ≤ 50 Ω at ss_cold | 29.8 Ω | 33.5 Ω at ss_cold, 40.8 Ω at ss_hot |
| Switch of C2b, range 1 | ≤ 100 Ω at ss_cold | 59.6 Ω | 66.9 Ω at ss_cold, 81.6 Ω at ss_hot |
| hipxo_cload at xi, range 0 (range 1) | 24 pF (36 pF), off units ≤ 0.5 pF | 24.18 pF (36.06 pF) | cap_cmim ±10% at the corners |
| hipxo_cload at xo, range 0 (range 1) | 12 pF (18 pF), off units ≤ 0.3 pF | 12.10 pF (18.03 pF) | cap_cmim ±10% at the corners |
| Off plates, range 0 (switch junctions reverse biased) | above vss | 205 mV to 946 mV | lowest 151 mV (ss_hot), highest 1090 mV (ff_hot) |

Three budgets are missed, and none is a row of the specification. The stage-3 output resistance
is under 3 kΩ at tt, ff_cold and ff_hot, where rneg still keeps more than 590 Ω of margin. The
drive level exceeds 300 uW at ff_hot at both ranges, because nothing in the amplifier limits the
amplitude (see the Crystal section). The fb pulse lasts 1.2 us to 1.75 us against the plan's 400
ns to 1 us, since it now sets xi's mean through 7.8 kΩ against a crystal that may still ring
(see "Restart after a short stop lost xi's bias" in doc/failures.rst).

The model (hipxo/model.py, run by the model bench at every corner and both ranges) reduces the
drawn core to the TICF's equations with the admittances of its stages, of RF and CF and of its
pins at the crystal's frequency, and places it in the crystal network with the other blocks'
loads. Beside its rows it prints, at range 0 and range 1:

| Figure | tt, range 0 | Corners, range 0 | tt, range 1 | Corners, range 1 |
|---|---|---|---|---|
| Gm, equation 12 at low frequency, with no phase | 71.4 mS | 64.1 mS to 96.5 mS | the same | the same |
| Gm with the stages' admittances at the crystal's frequency | 72.0 mS, lagging 23.5° | 59.9 mS to 102 mS | 75.1 mS, lagging 11.4° | 60.4 mS to 104 mS |
| Steady amplitude at xi (model; the duty bench reads 170 mV to 367 mV and 258 mV to 501 mV) | 229 mV | 184 mV to 240 mV | 247 mV | 231 mV to 254 mV |
| Squarer threshold at xi (first full-swing edge under a growing sine) | 37.4 mV | 37.4 mV to 40.2 mV | 33.0 mV | 30.4 mV to 36.5 mV |
| Growth from the crystal's thermal amplitude to the threshold | 70.7 us | 70.3 us to 98.0 us | 194 us | 170 us to 280 us |
| Oscillation frequency (model) | 50.0043 MHz | 50.0037 MHz to 50.0043 MHz | 25.0030 MHz | 25.0026 MHz to 25.0031 MHz |
| Pulling by C1 | −0.30 ppm/pF | −0.66 to +0.49 ppm/pF | −0.89 ppm/pF | −0.54 to −0.89 ppm/pF |
| Pulling by C2 | −4.16 ppm/pF | −3.37 to −4.28 ppm/pF | −3.75 ppm/pF | −2.93 to −4.04 ppm/pF |
| Leeson estimate with white noise only | −128.7 dBc/Hz | −127.3 dBc/Hz to −130.7 dBc/Hz | −130.5 dBc/Hz | −129.0 dBc/Hz to −133.8 dBc/Hz |

The model's steady amplitude lies below the duty bench's, by 13% at tt at range 0 and 34% at
range 1, because it drives xo as a sine past the rails where the transistors' xo clips (see
"Model's amplitude low at range 1" in doc/failures.rst). Its rows do not depend on it, and the
drive levels above are the duty bench's.

Six faults are planted, each a patch in tests/faults/ that signoff applies to a copy: the
reference's wide NMOS drawn as one unit (caught by rneg), the reference's resistor drawn a
decade long (caught by enable_to_clock, where the model reports that the clock is never
qualified), C1b's switch drawn on xi instead of C1b's bottom plate (caught by rneg_range1, since
range 1 then holds xi at vss), one stage-2 header finger wired to stage 1's rail in the core's
layout (caught by the core's LVS), the vss plane of the load capacitors' layout drawn onto C1b's
bottom plate (caught by their LVS), and the counter releasing one edge early (caught by
counter_bench). The reset test runs on the RTL and on the synthesised netlist with the kit's
cell models, whose timing paths Icarus skips, so the gate-level run has no delays.

The pending list holds the stretch row leeson, printed and not met; the CI's CPU time, which is
over 120 core-minutes; a tool row (the kit's KLayout deck does not flag two wide
Metal2 to Metal5 lines 0.21 um to 0.24 um apart, so the project's rule script measures that
spacing on every block); the counting, squarer and grow rows, which run at 50 MHz alone; the
datasheet's tables, not yet rerun; the bias, fast bias, control and squarer, which the macro's
benches simulate from their schematics since some transients stopped with all six extracted;
and the macro still to be assembled, whose limits are locked.

## Use

Required tools: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic 8.3 and Netgen with
the kit's tech files, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, Python 3.11, KLayout's Python
module in the interpreter named by `PYTHON_EXE`, and `signoff`, the sign-off command of this
machine. The last line of `signoff run` decides, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The main job (Python environment, logic views from source, every block's layout and extraction,
the whole sign-off of every configuration):

    make

The tests, as `.ci/run` calls them:

    make test

| Target | Does |
|---|---|
| `make bench BENCH=duty CORNER=ss_cold` | one bench at one corner, while designing |
| `make layout` | build/gds/CELL.gds of every block from layout/CELL.tcl in Magic |
| `make extract` | every block's extracted netlist, and its merged copy that the benches read |
| `make rules` | LU.b and the wide-metal spacing on every block's GDS, in KLayout |
| `make layout-png` | doc/hipxo_core_layout.png and doc/hipxo_blocks_layout.png |
| `make counter` | the counter's testbench and reset test in Icarus |
| `make flow`, `make flow-report` | the counter through the stock OpenROAD flow in build/flow/, and its slack and violations |
| `make datasheet DATASHEET_RUN="CI of COMMIT"` | doc/characteristics.rst and the datasheet's plots, from the last sign-off in build/signoff/ |
| `make duty-mismatch` | the duty bench with 20 mismatch samples at each of the five corners and both ranges (200 runs), log in runs/ |
| `make pad-sweep` | the rneg bench with 0 pF to 8 pF of pad capacitance at each pin, both ranges, log in runs/ |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, and those that range 1 changes at range 1, log in runs/ |
| `make c0-sweep` | the rneg bench at ff_cold against the crystal's C0 from 1 pF to 6 pF, both ranges, log in runs/ |
| `make restart-long` | the restart bench at tt after stops of 20 us and 200 us at range 0 and of 20 us and 600 us at range 1 (about an hour), log in runs/ |

`.ci/run` prints both verdicts, the pending list, its time, and the ngspice CPU time of the run
in all and of each bench. The clean-clone CIs of 9e0a56f, 37ea76e, a6d60ad and 48723e9, with
range 0 alone, took 25 to 28 minutes on 8 cores and 118.7, 112.3, 117.4 and 126.2 ngspice
core-minutes. With range 1 added, the clean-clone CI of 2cfa3f7 took 21 minutes and 118.8
core-minutes, and that of 8025ca5, once the duty bench's charge tolerance went back to its
default, 29 minutes and 160.7 core-minutes, 95.0 of them in the duty bench. With the duty bench at
trtol 3 at range 0 (see "Duty bench at a looser truncation tolerance" in doc/failures.rst), the
clean-clone CI of 8568533 took 24 minutes and 126.7 core-minutes: duty 64.3, grow 22.0, run 13.0,
disable 8.3, squarer 6.5, stop_dead 3.3, wake 3.1, model 2.9, and 3.4 for loop, rneg, idle, the
core's configuration and the faults. A second clean-clone CI with the same benches, of 1c1269c,
took 26 minutes and 140.3 core-minutes (duty 73.5), so the same runs vary by about 10% from one
CI to the next. With the restart rows, the clean-clone CI of de8560f, alone on the machine, took 26 minutes and
148.8 core-minutes: duty 72.3, grow 21.4, restart 15.1, run 14.5, disable 6.8, squarer 5.2, wake 3.9, stop_dead 3.4, model 3.0, and 3.2 for loop, rneg, idle, the core's configuration and the faults. The limit of 120 core-minutes set for CI is not met, and the
pending list says so.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top `hipxo.sp` |
| rtl/ | `hipxo_qual.sv`, the qualification counter |
| layout/ | one Magic script per block, drawn with the kit's device generators, and `draw.tcl`, the primitives that they share |
| benches/ | ngspice decks, the shared macro deck, the crystal model and the logic's views for ngspice |
| hipxo/ | measurement code read by the benches' post scripts, the oscillator model and its bench |
| flow/ | the counter's OpenROAD flow settings and constraints |
| scripts/ | logic views, finger merging, the rule check, the layout picture, the flow report and the datasheet generator |
| signoff/ | the macro's configuration, one for each drawn block, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| runs/ | logs of the runs kept outside CI (mismatch at the corners, pads, C0, long restarts, crossings) |
| tests/ | pytest tests, their own decks and rule cases in tests/cases/, planted faults in tests/faults/ |
| mk/ | make rules of the logic, the layout, the rule check, the flow and the datasheet |
| doc/ | datasheet, design review, design failures, the layout pictures and the datasheet's plots |
