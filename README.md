# HIPXO

HIPXO is a 50 MHz Pierce crystal oscillator hard macro for IHP SG13G2 (sg13_lv devices, 1.08 V to
1.32 V, −40 C to 85 C). It is the reference clock of a chip that powers its clock down between
bursts. With `en` low it draws leakage only. After `en` rises it restores its bias within 2 us and
releases a glitch-free clock after 1024 oscillator cycles. The sustaining amplifier is a triple
inverter with center feedback (TICF) whose stage currents follow a constant-gm reference. The
reference manual is [doc/datasheet.rst](doc/datasheet.rst).

```
 en --> hipxo_ctrl --> on, onb, on3, fb, fbb, run
        hipxo_bias --> pbias (constant gm on rppd)

             +------------------ hipxo_core ------------------+
 xi --+------| stage 1 --> stage 2 (RF || CF) --> stage 3     |------+-- xo
      |      | RB from xo to xi, pbias filtered at the headers |      |
      |      +------------------------------------------------+      |
      +----- hipxo_fastbias (replica, pin switches, pull-downs) -----+
      +----- hipxo_cload: C1 24 pF                  C2 12 pF --------+
      |
      +--> hipxo_squarer (on, on3) --> clk_raw --+--> hipxo_qual (run, rst_n = on) --> release
                                                 +--> sg13g2_lgcp_1 --> sg13g2_buf_4 --> clk
                                                          release --> sg13g2_buf_2 --> ready
```

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | input | high runs the oscillator, low powers the macro down; asynchronous, and any low level is a full stop. Must be low while vdd ramps |
| xi, xo | analog | crystal; xi is the amplifier input and C1, xo the output and C2 |
| clk | output | qualified clock, low until released |
| ready | output | high while clk is released |

hipxo_core is drawn (layout/hipxo_core.tcl, picture in doc/hipxo_core_layout.png). Every bench
of the macro simulates the core from its extraction, with Magic's fingers merged back into the
schematic's multi-finger devices. The other blocks are schematics with junction areas and
estimated wire loads.

## Crystal

The benches use a 50 MHz fundamental crystal with Rm = 80 Ω, C0 = 1.5 pF and a load of 8 pF
(C1 24 pF and C2 12 pF in series). The amplifier does not limit the amplitude, so the crystal
sees the drive power in Rm of the table below (duty bench, settled amplitude, CI of 9e0a56f).
The crystal must therefore be rated for a drive level of at least 360 uW, more than many small
50 MHz crystals allow and more than the 300 uW budget of the plan.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Drive power in Rm | 202 uW | 91 uW | 174 uW | 202 uW | 354 uW |
| Supply current in oscillation | 1.07 mA | 0.63 mA | 0.88 mA | 1.29 mA | 1.58 mA |

## Results

The figures below come from `bash .ci/run` on a clean clone of commit 9e0a56f (2026-12-25),
unless a row names another run. It ran `signoff run signoff/hipxo.toml`, in which the core is
simulated from its extraction with the fingers merged and the other blocks from their
schematics with junction areas and estimated wire loads, and `signoff run
signoff/hipxo_core.toml`, which judges the drawn core alone. Both ended in SIGNOFF PASS. The
worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot. The datasheet's
characteristics table (doc/characteristics.rst) is made from the same run by `make datasheet`.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| rneg, extracted core, fingers merged | ≤ −400 Ω | −1245 Ω | −986 Ω (ff_cold) |
| rneg, extracted core, per finger (hipxo_core configuration) | ≤ −400 Ω | −1331 Ω | −1040 Ω (ff_cold) |
| rneg, schematic (CI of 51639e0) | ≤ −400 Ω | −1315 Ω | −992 Ω (ff_cold) |
| parasitic, extracted core | ≤ −6 dB | −16.2 dB at 225 MHz | −13.1 dB at 261 MHz (ff_cold) |
| parasitic, schematic (CI of 51639e0) | ≤ −6 dB | −16.7 dB at 222 MHz | −13.6 dB (ff_cold) |
| duty | 45% to 55% | 49.65% | 49.44% (ff_cold), 50.35% (ss_cold) |
| duty_mismatch | 45% to 55%, 20 samples at tt | 49.24% to 49.92% | tt only |
| duty under mismatch at every corner (own, runs/duty-mismatch.log from `make duty-mismatch` on the tree of a145b6c) | 45% to 55%, 20 samples a corner | 49.24% to 49.92% | 49.11% (ff_cold), 50.86% (ss_cold) |
| clock | 49.95 MHz to 50.05 MHz | 49.990 MHz | 49.989 MHz (ss_hot) |
| power | ≤ 3 mW at tt | 1.29 mW | (2.09 mW at ff_hot, not a row) |
| wake | ≤ 5% | 0.11% | 0.12% (ff_hot) |
| bias_start | ≤ 5% | 0.09% | 3.99% (ss_cold) |
| power_down | ≤ 2 uA | 0.012 uA | 0.63 uA (ff_hot) |
| squarer_start | ≤ 2 us | 1.017 us | 1.019 us (ss_hot) |
| squarer_start_mismatch (own) | ≤ 2 us, 20 samples at tt | 1.0173 us to 1.0176 us | tt only |
| qualify | 1024 to 1028 cycles, tt | 1027 | tt only |
| glitch_free | 0 pulses, tt | 0 | tt only |
| disable_glitches (own) | 0 pulses, tt | 0 | tt only |
| grow_glitches (own) | 0 pulses, tt | 0 and 0 (τ = 13 us, 21 us) | tt only |
| grow_duty_min, grow_duty_max (own) | 45% to 55%, tt | 49.68% to 50.90% | tt only |
| grow_amplitude (own) | ≥ 25 mV, tt | 35.4 mV and 35.3 mV (τ = 13 us, 21 us) | tt only |
| xi-to-xo capacitance of the drawn core | no limit | 0.0011 fF | |
| model_agreement (model against transistors) | ≤ 10% | 1.1% | 2.5% (ff_cold) |
| enable_to_clock (model) | ≤ 1000 us | 93.3 us | 121.2 us (ff_cold) |
| leeson (model, an estimate, stretch row) | ≤ −135 dBc/Hz | −87.3 dBc/Hz | −85.2 dBc/Hz (ff_hot), not met |
| counter_bench (Icarus) | 0 failures | 0 | |
| counter_reset (Icarus, RTL and gate netlist) | 0 unknown outputs | 0 | |
| flow_setup (OpenROAD, slow and fast, 5% derate) | ≥ 0 ns | | 8.63 ns |
| flow_hold (OpenROAD, slow and fast, 5% derate) | ≥ 0 ns | | 0.12 ns |
| flow_route | 0 violations | | 0 |

The drawn core passes DRC with zero errors and LVS with a match in the same run. The project's
own measure of LU.b and the wide-metal spacing (`make rules`) found no violation.

bias_start has the thinnest margin of the rows. At ss_cold the bias current is 3.99% from its
final value 2 us after `en` rises, against the limit of 5%.

The rows of the shortest bench of each block were also run at the crossings of the supply,
temperature and passive-corner ranges (runs/crossings.log, from `make crossings` on the tree of a34ec54). All were met there.
The worst figures were rneg −1203 Ω, parasitic −12.5 dB, wake 0.38%, power_down 0.63 uA,
bias_start 1.73% and squarer_start 1.019 us.

Beside the rows, the benches print the budgets of the plan:

| Figure | Budget | tt | Range over corners |
|---|---|---|---|
| Gm at 50 MHz | 35 mS to 150 mS | 71.9 mS | 59.7 mS (ss_cold) to 102 mS (ff_cold) |
| Gm phase lag at 50 MHz | ≤ 35° | 23.6° | 19.5° (ff_cold) to 28.4° (ss_hot) |
| Stage-3 output resistance | ≥ 3 kΩ | 2.60 kΩ | 2.04 kΩ (ff_hot) to 3.91 kΩ (ss_cold) |
| xi amplitude in oscillation | ≥ 100 mV peak | 264 mV | 170 mV (ss_cold) to 368 mV (ff_hot) |
| Crystal drive level | ≤ 300 uW | 202 uW | 91 uW (ss_cold) to 354 uW (ff_hot) |
| Macro supply current in oscillation | 1.1 mA | 1.07 mA | 0.63 mA (ss_cold) to 1.58 mA (ff_hot) |
| Bias supply current | 0.05 mA | 0.064 mA | 0.039 mA (ss_cold) to 0.098 mA (ff_hot) |
| Squarer supply current | 0.15 mA | 0.050 mA | 0.022 mA (ss_cold) to 0.097 mA (ff_cold) |
| Ripple of the bias current at 50 MHz | no budget | 6.9% | 1.9% (ss_cold) to 7.7% (ff_hot) |
| fb pulse | 400 ns to 1 us | 616 ns | 491 ns (ff_cold) to 765 ns (ss_cold) |

Two budgets are missed, and neither is a row of the specification. The stage-3 output resistance
is under 3 kΩ at tt, ff_cold and ff_hot, where rneg still keeps more than 580 Ω of margin. The
drive level exceeds 300 uW at ff_hot, because nothing in the amplifier limits the amplitude
(see the Crystal section).

The model (hipxo/model.py, run by the model bench at every corner) reduces the drawn core to
the TICF's equations with the admittances of its stages, of RF and CF and of its pins at 50 MHz,
and places it in the crystal network with the other blocks' loads. Beside its rows it prints:

| Figure | tt | Range over corners |
|---|---|---|
| Gm, equation 12 at low frequency, with no phase | 71.4 mS | 64.1 mS to 96.5 mS |
| Gm with the stages' admittances at 50 MHz | 72.0 mS, lagging 23.5° | 59.9 mS to 102 mS |
| Steady amplitude at xi (model, against the duty bench's 170 mV to 368 mV) | 247 mV | 195 mV to 258 mV |
| Squarer threshold at xi (first full-swing edge under a growing sine) | 37.4 mV | 37.4 mV to 40.2 mV |
| Growth from the crystal's thermal amplitude to the threshold | 70.8 us | 69.9 us to 98.7 us |
| Oscillation frequency (model; the transistor benches read 250 ppm to 320 ppm below it) | 50.0054 MHz | 50.0048 MHz to 50.0054 MHz |
| Pulling by C1 | −1.16 ppm/pF | −0.36 ppm/pF to −1.34 ppm/pF |
| Pulling by C2 | −5.32 ppm/pF | −4.36 ppm/pF to −5.32 ppm/pF |
| Leeson estimate with white noise only | −129.4 dBc/Hz | −128.1 dBc/Hz to −131.2 dBc/Hz |

Four faults are planted, each a patch in tests/faults/ that signoff applies to a copy: the
reference's wide NMOS drawn as one unit (caught by rneg), the reference's resistor drawn a
decade long (caught by enable_to_clock, where the model reports that the clock is never
qualified), one stage-2 header finger wired to stage 1's rail in the core's layout (caught by the core's LVS),
and the counter releasing one edge early (caught by counter_bench). The reset test runs on the
RTL and on the synthesised netlist with the kit's cell models, whose timing paths Icarus skips,
so the gate-level run has no delays.

The pending list holds the stretch row leeson, printed and not met, and a tool row: the kit's
KLayout deck does not flag two wide Metal2 to Metal5 lines 0.21 um to 0.24 um apart, so the
project's rule script measures that spacing on the core.

## Use

Required tools: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic 8.3 and Netgen with
the kit's tech files, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, Python 3.11, KLayout's Python
module in the interpreter named by `PYTHON_EXE`, and `signoff`, the sign-off command of this
machine. The last line of `signoff run` decides, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The main job (Python environment, logic views from source, the core's layout and extraction, the
whole sign-off of both configurations):

    make

The tests, as `.ci/run` calls them:

    make test

| Target | Does |
|---|---|
| `make bench BENCH=duty CORNER=ss_cold` | one bench at one corner, while designing |
| `make layout` | build/gds/hipxo_core.gds from layout/hipxo_core.tcl in Magic |
| `make extract` | the core's extracted netlist, and its merged copy that the benches read |
| `make rules` | LU.b and the wide-metal spacing on the core's GDS, in KLayout |
| `make layout-png` | doc/hipxo_core_layout.png |
| `make counter` | the counter's testbench and reset test in Icarus |
| `make flow`, `make flow-report` | the counter through the stock OpenROAD flow in build/flow/, and its slack and violations |
| `make datasheet DATASHEET_RUN="CI of COMMIT"` | doc/characteristics.rst and the datasheet's plots, from the last sign-off in build/signoff/ |
| `make duty-mismatch` | the duty bench with 20 mismatch samples at each of the five corners (100 runs), log in runs/ |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, log in runs/ |

`.ci/run` prints both verdicts, the pending list, its time and the ngspice CPU time of the run. The
clean-clone CIs of 9e0a56f, 37ea76e, a6d60ad and 48723e9, with the same benches, took 25 to
28 minutes on 8 cores and 118.7, 112.3, 117.4 and 126.2 ngspice core-minutes. The limit of 120
core-minutes set for CI is therefore not met reliably, and the pending list says so; the duty
bench alone took 47.5 to 55.6 core-minutes across those runs.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top `hipxo.sp` |
| rtl/ | `hipxo_qual.sv`, the qualification counter |
| layout/ | `hipxo_core.tcl`, the core drawn with the kit's device generators in Magic |
| benches/ | ngspice decks, the shared macro deck, the crystal model and the logic's views for ngspice |
| hipxo/ | measurement code read by the benches' post scripts, the oscillator model and its bench |
| flow/ | the counter's OpenROAD flow settings and constraints |
| scripts/ | logic views, finger merging, the rule check, the layout picture, the flow report and the datasheet generator |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| runs/ | logs of the runs kept outside CI (mismatch at the corners, crossings) |
| tests/ | pytest tests, their own decks and rule cases in tests/cases/, planted faults in tests/faults/ |
| mk/ | make rules of the logic, the layout, the rule check, the flow and the datasheet |
| doc/ | datasheet, design review, design failures, the layout picture and the datasheet's plots |
