HIPXO datasheet
===============

HIPXO is a 50 MHz Pierce crystal oscillator hard macro for IHP SG13G2 on sg13_lv devices. It is
the reference clock of a chip that powers its clock down between bursts. A second range, selected
by ``range``, switches more load capacitance onto the pins for 24 MHz to 27 MHz crystals. With ``en`` low it draws
leakage only. After ``en`` rises it restores its bias within 2 us, lets the crystal's oscillation
grow from rest, counts 1024 oscillator cycles and then releases a glitch-free clock on ``clk``.

The sustaining amplifier is a triple inverter with center feedback (TICF), as described in A Novel
Triple Inverter Design for CMOS Clocks and Oscillators. Stage two is wrapped by RF (rppd) with a
small CF (cap_cmim) across it, which gives a transconductance of about (gm2·RF − 1)·gm3 and keeps
the lead inductance from starting a parasitic mode. The stage currents follow a constant-gm
reference on rppd, so gm2·RF holds over process and temperature.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - en
     - input
     - High runs the oscillator, low powers the whole macro down. It is asynchronous, and any low
       level is a full stop. It must be low while vdd ramps, because the macro has no power-on
       reset.
   * - range
     - input
     - Crystal range: 0 for a 50 MHz crystal (C1 24 pF, C2 12 pF), 1 for a 24 MHz to 27 MHz
       crystal (C1 36 pF, C2 18 pF). Static. It may change only while ``en`` is low and the
       crystal has rung down, 200 us after ``en`` fell at range 0 and 600 us at range 1.
   * - xi
     - analog
     - Crystal, amplifier input and C1.
   * - xo
     - analog
     - Crystal, amplifier output and C2.
   * - clk
     - output
     - Qualified clock. Low until released, and low again after ``en`` falls, with no short
       pulse at either end.
   * - ready
     - output
     - High while ``clk`` is released.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.08 V to 1.32 V
     - sg13_lv devices
   * - Temperature
     - −40 C to 85 C
     -
   * - Crystal, range 0
     - 50 MHz fundamental, motional resistance up to 80 Ω
     - C0 1.5 pF, load 8 pF, lead up to 25 nH
   * - Crystal, range 1
     - 24 MHz to 27 MHz fundamental, motional resistance up to 80 Ω
     - C0 2 pF, load 12 pF, lead up to 25 nH
   * - Crystal drive level rating
     - at least 360 uW (range 0), 330 uW (range 1)
     - the amplifier does not limit the amplitude
   * - Pad and ESD capacitance
     - up to 8 pF from each of xi and xo to vss
     - see "Pad capacitance"
   * - Crystal shunt capacitance C0
     - up to 2.5 pF (range 0), 3.5 pF (range 1)
     - rneg at −400 Ω or below at ff_cold (make c0-sweep, runs/c0-sweep.log)

The characteristics below were simulated with two bench crystals, each with Rm = 80 Ω and a
25 nH lead: at range 0, Cm = 3 fF, Lm = 3.377 mH and C0 = 1.5 pF, whose series resonance is
50.000 MHz, and at range 1, Cm = 4 fF, Lm = 10.13 mH and C0 = 2 pF, whose series resonance is
25.000 MHz.

Operation
---------

While ``en`` is low, every block is off, pbias sits at vdd and the counter is reset. Two long,
weak NMOS pull xi and xo toward vss, slowly, so that a stop of a few microseconds keeps most of
the pins' charge. With the crystal ringing, xi's mean falls with a time constant of about 30 us
at tt (read from the waveform of the 200 us stop of make restart-long on the tree of 7eb56f2). The supply current is leakage only.

When ``en`` rises, the constant-gm reference starts and the fast-bias pulse (fb) ties xi to a
replica of the amplifier's trip point through 7.8 kΩ of rppd, while the whole amplifier runs.
The resistor sets only xi's mean: the current of a crystal that is still ringing stays in C1.
When fb ends, the self-bias resistor RB holds the bias and the squarer starts. From rest, the
crystal then grows from its thermal motion with a time constant of 2·Lm/(\|Rneg\| − Rm). The
squarer gives no edge below its threshold at xi, so the counter starts only on an oscillation
that has grown past that level. In the CI of 123d277, fb lasted 1.20 us (ff_cold) to 1.75 us
(ss_hot), and in the CI of 9e0a56f the time constant was 5.7 us at tt and the threshold 37 mV
to 40 mV (model bench). After 1024 counted rising edges of ``clk_raw`` and its synchroniser,
``release`` rises and the clock gate passes whole pulses to ``clk``.

When ``en`` falls, ``release`` is cleared on a rising edge of ``clk_raw`` after the synchroniser,
so the gate closes between pulses. ``on`` falls once ``release`` and ``clk_raw`` are both low,
within 4.5 oscillator periods, and the analog blocks stop. The clock gate's latch then already
holds ``release`` low, so the last clk pulse is whole. If ``clk_raw`` has stopped, for example
with a failed or missing crystal, the stop timer of hipxo_ctrl ends the stop 0.48 us (ff_hot) to
1.6 us (ss_cold) after ``en`` falls.

Any low level of ``en`` is a full stop: the counter is reset, and ``release`` stays low for 1024
new cycles. The macro starts again as soon as ``on`` has fallen and ``en`` is back, after a
minimum off time of 10 ns to 33 ns in which the fb timer is precharged, and then runs a whole fb
pulse. A restart finds the crystal still ringing after any stop shorter than its ring-down, and
xi's mean 2 us after ``en`` returns lies within the wake row's 5% of its operating point:

.. list-table:: Restart after a stop
   :header-rows: 1
   :widths: 14 12 22 22 30

   * - Stop (``en`` low)
     - Range
     - ``on`` rises after ``en`` falls
     - xi's mean 2 us after ``en`` returns, from its operating point
     - Run
   * - 10 ns
     - 0
     - 77 ns (ff_cold) to 103 ns (ss_hot)
     - 0.2% to 2.2% (ss_cold)
     - CI of 123d277, five corners
   * - 10 ns
     - 1
     - 125 ns (ff_hot), 141 ns (ss_cold)
     - 4.2% (ff_hot), 1.9% (ss_cold)
     - CI of 123d277
   * - 400 ns
     - 0
     - as ``en`` returns
     - 1.1% (ff_hot), 2.2% (ss_cold)
     - CI of 123d277
   * - 5 us
     - 0
     - as ``en`` returns
     - 1.0% (ff_hot), 2.8% (ss_cold)
     - CI of 123d277
   * - 20 us
     - 0
     - as ``en`` returns
     - 2.4% (tt)
     - runs/restart-long.log, tree of 7eb56f2
   * - 200 us
     - 0
     - as ``en`` returns
     - 1.7% (tt)
     - runs/restart-long.log, tree of 7eb56f2
   * - 20 us
     - 1
     - as ``en`` returns
     - 0.4% (tt)
     - runs/restart-long.log, tree of 7eb56f2
   * - 600 us
     - 1
     - as ``en`` returns
     - 1.6% (tt)
     - runs/restart-long.log, tree of 7eb56f2

A short pulse on ``en`` therefore costs the stop (up to 4.5 periods), the minimum off time, the
fb pulse and the 1024 counted cycles. The crystal's amplitude decays with a time constant of
2·Lm/Rm, 84 us at range 0 and 253 us at range 1, so it keeps 96% of its amplitude through a 3 us
stop and a tenth of it after about 195 us (range 0) and 580 us (range 1).

``range`` selects the load. At range 1 an NMOS switch ties the bottom plate of C1b (12 pF) on xi
and of C2b (6 pF) on xo to vss. At range 0 the switches are off, and the bottom plates are held
at mid-supply from a divider of their own through 1 MΩ, so the off units add about 0.18 pF on xi
and 0.10 pF on xo and no DC path reaches a pin. The divider is cut while ``on`` is low, so the
plates start from vss at enable and charge through their 1 MΩ with a time constant of about
12 us. ``range`` may change only while ``en`` is low and the crystal has rung down (200 us after
``en`` fell at range 0, 600 us at range 1): through a shorter stop the pins keep their charge,
and a switched unit's plate moving under a floating pin shifts xi by about 190 mV.

Electrical characteristics
--------------------------

Each row of the specification is judged at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C,
worst-case passives), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, −40 C, best-case passives) and
ff_hot (1.32 V, 85 C), unless its row names fewer. The source column says where a figure comes
from:

- extracted core with schematic blocks: the drawn core from its extraction, every other block as
  a schematic with junction areas and estimated wire loads, in ngspice;
- extracted core: the drawn core alone, from its extraction;
- schematic blocks: benches of the squarer and the logic, which do not contain the core;
- model: the Python model of the oscillator (hipxo/model.py), whose parameters come from block
  simulations at the same corner;
- logic: the counter in Icarus, and in the OpenROAD flow.

.. include:: characteristics.rst

Notes on the figures
--------------------

The figures in these notes come from the clean-clone CI of 123d277. The characteristics table and
the plots above still come from the CI of 8568533, before the restart was built, because the
mismatch run that the generator needs lost two samples on the new tree (see the pending list). The tables above name the
run that they come from.

The model's negative resistance at the crystal's frequency is that of the TICF's equations with
the admittances of the drawn core's stages, of RF and CF and of its pins, in the crystal network
with the loads of the other blocks. It agrees with the transistors' own figure within 2.5% at
every corner at range 0 and within 1.6% at range 1. Below 40 mV to 80 mV at xi the
transconductance grows slightly with amplitude before it limits, so the largest negative
resistance lies there. At 25 MHz the amplifier's phase lag is about half that at 50 MHz (8.6° to
16° against 19° to 28°), and range 1 sees −1061 Ω to −1566 Ω.

The start-up time is the model's. The crystal starts from its thermal motional current,
sqrt(kT/Lm), which puts a fraction of a microvolt on xi. The growth to the squarer's threshold
takes 70 us to 98 us at range 0 and 170 us to 280 us at range 1, where Lm is three times larger
and the envelope's time constant 2·Lm/(\|Rneg\| − Rm) grows with it. The bias's 2 us of wake
come before it, and the 1024 counted cycles with four more for the synchroniser and the clock
gate add 20.6 us at 50 MHz and 41.1 us at 25 MHz.

The transistor benches read the oscillation frequency 236 ppm to 322 ppm below the model's at
range 0 and 76 ppm to 84 ppm below it at range 1. Trapezoidal integration at the 0.2 ns step ceiling that the crystal's damping
requires lengthens the period by about (ωh)²/12, 330 ppm at 50 MHz and 82 ppm at 25 MHz. The
model gives the frequency of the network itself, 74 ppm to 86 ppm above series resonance at
range 0 and 104 ppm to 124 ppm at range 1, and its pulling figures. The amplifier's phase lag
adds an inductive part to the network, so pulling is smaller than the series-resonance formula
gives for the loads alone.

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so Leeson's formula is fed from a .noise run: the amplifier's noise seen by
the motional arm gives a noise factor of 31 dB to 35 dB, the core's input noise has a flicker
corner of 7.5 MHz to 20 MHz, and the loaded Q is that of the crystal. The flicker term, taken in
full as Leeson's formula does, sets the estimate at 1 kHz, 39 dB to 43 dB above the
white-noise-only figure beside it. The estimate misses the stretch row of −135 dBc/Hz at both ranges. It takes
the model's drive level, which lies under the duty bench's (the model drives xo as a sine past
the rails, where the transistors' xo clips), so at range 1 it is pessimistic by up to 3 dB.

The drive level in the crystal reaches 354 uW at ff_hot at range 0 and 322 uW at range 1,
because nothing in the amplifier limits the amplitude: xo swings from rail to rail at both
ranges. The crystal must be rated for it. The duty bench's figures at each corner are in the
tables above.

Pad capacitance
---------------

Pads and ESD devices at xi and xo add to C1 and C2. The rneg_pads row holds the negative
resistance with 2 pF more from each pin to vss at every corner and both ranges (−1022 Ω at
ss_cold, range 0, at worst, CI of 123d277), and ``make pad-sweep`` ran 0 pF to 8 pF (runs/pad-sweep.log, on the
tree of 2cfa3f7):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Added at each pin
     - Worst rneg, range 0
     - Worst rneg, range 1
   * - 0 pF
     - −992 Ω (ff_cold)
     - −1061 Ω (ff_cold)
   * - 2 pF
     - −1024 Ω (ss_cold)
     - −1185 Ω (ff_cold)
   * - 4 pF
     - −897 Ω (ss_cold)
     - −1289 Ω (ff_cold)
   * - 6 pF
     - −781 Ω (ss_cold)
     - −1347 Ω (ss_cold)
   * - 8 pF
     - −681 Ω (ss_cold)
     - −1271 Ω (ss_cold)

Each pin may take up to 8 pF. The pads also pull the frequency: each pF at xo moves it by −3.4 to
−4.3 ppm at range 0 and −2.9 to −4.0 ppm at range 1, and each pF at xi by −0.7 to +0.5 ppm at
range 0 and −0.5 to −0.9 ppm at range 1 (the model's pulling at the five corners), so the
crystal's load must be specified with the pads counted. The tables above give the pulling at
each corner.

Layout
------

The TICF core with RF, CF, RB and the bias filter is drawn in Magic from the kit's device
generators (layout/hipxo_core.tcl). The GDS that make layout builds from it measures 52.25 um
by 57.0 um. Stages one and two are interdigitated,
stage three has three units as fingers, xi enters at the left edge and xo at the right. It passes
the kit's DRC and LVS, and its extraction is simulated by every bench of the macro.

.. image:: hipxo_core_layout.png
   :alt: drawn hipxo_core
