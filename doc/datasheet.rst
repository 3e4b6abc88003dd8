HIPXO datasheet
===============

HIPXO is a 50 MHz Pierce crystal oscillator hard macro for IHP SG13G2 on sg13_lv devices. It is
the reference clock of a chip that powers its clock down between bursts. With ``en`` low it draws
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
   * - Crystal
     - 50 MHz fundamental, motional resistance up to 80 Ω
     - C0 1.5 pF, load 8 pF, lead up to 25 nH
   * - Crystal drive level rating
     - at least 360 uW
     - the amplifier does not limit the amplitude

The characteristics below were simulated with a bench crystal of Rm = 80 Ω, Cm = 3 fF,
Lm = 3.377 mH, C0 = 1.5 pF and a 25 nH lead, whose series resonance is 50.000 MHz.

Operation
---------

While ``en`` is low, every block is off, pbias sits at vdd, xi and xo are held at vss and the
counter is reset. The supply current is leakage only.

When ``en`` rises, the constant-gm reference starts and the fast-bias pulse (fb) ties xi and xo
to a replica of the amplifier's trip point while stage three is off. When fb ends, stage three
turns on and the self-bias resistor RB takes over. The crystal then starts from its thermal
motion and its amplitude grows with a time constant of 2·Lm/(\|Rneg\| − Rm). The squarer gives
no edge below its threshold at xi, so the counter starts only on an oscillation that has grown
past that level. In the CI of 9e0a56f, fb lasted 491 ns to 765 ns over the corners (wake bench),
the time constant was 5.7 us at tt and the threshold 37 mV to 40 mV (model bench). After 1024 counted rising edges of ``clk_raw`` and
its synchroniser, ``release`` rises and the clock gate passes whole pulses to ``clk``.

When ``en`` falls, ``release`` is cleared on a rising edge of ``clk_raw`` after the synchroniser,
so the gate closes between pulses. ``on`` falls after a delay of 100 ns or more in hipxo_ctrl,
and the analog blocks stop.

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

The figures in these notes come from the CI of 9e0a56f, as do the tables above.

The model's negative resistance at 50 MHz is that of the TICF's equations with the admittances of
the drawn core's stages, of RF and CF and of its pins, in the crystal network with the loads of
the other blocks. It agrees with the transistors' own figure within 2.5% at every corner. Below
40 mV to 80 mV at xi the transconductance grows slightly with amplitude before it limits, so the
largest negative resistance lies there.

The start-up time is the model's. The crystal starts from its thermal motional current, sqrt(kT/Lm)
or about 1.1 nA rms, which puts 0.10 uV to 0.18 uV on xi. The growth to the squarer's threshold
takes 70 us to 99 us, the bias's 2 us of wake come before it, and the 1024 counted cycles with
four more for the synchroniser and the clock gate add 20.6 us.

The transistor benches read the oscillation frequency 250 ppm to 320 ppm below the model's, at
every corner. Trapezoidal integration at the 0.2 ns step ceiling that the crystal's damping
requires lengthens the period by about (ωh)²/12, 330 ppm at 50 MHz. The model gives the
frequency of the network itself, 96 ppm to 108 ppm above series resonance, and its pulling
figures. The amplifier's phase lag adds an inductive part to the network, so pulling
is smaller than the series-resonance formula gives for the loads alone (−1.8 ppm per pF of C1 and
−7.4 ppm per pF of C2).

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so Leeson's formula is fed from a .noise run: the amplifier's noise seen by
the motional arm gives a noise factor of 31 dB to 33 dB, the core's input noise has a flicker
corner of 7.5 MHz to 20 MHz, and the loaded Q is that of the crystal. The flicker term, taken in
full as Leeson's formula does, sets the estimate at 1 kHz, 39 dB to 43 dB above the
white-noise-only figure beside it. The estimate misses the stretch row of −135 dBc/Hz.

The drive level in the crystal reaches 354 uW at ff_hot, because nothing in the amplifier
limits the amplitude. The crystal must be rated for it.

Layout
------

The TICF core with RF, CF, RB and the bias filter is drawn in Magic from the kit's device
generators (layout/hipxo_core.tcl). The GDS that make layout builds from it measures 52.25 um
by 57.0 um. Stages one and two are interdigitated,
stage three has three units as fingers, xi enters at the left edge and xo at the right. It passes
the kit's DRC and LVS, and its extraction is simulated by every bench of the macro.

.. image:: hipxo_core_layout.png
   :alt: drawn hipxo_core
