Oshmix datasheet
================

Oshmix is a 2.4 GHz doubly balanced down-conversion mixer core for SKY130. It is an LC-tank
folded Gilbert cell: a grounded-source NMOS pair draws its current through two off-core coils,
coupling capacitors carry the RF current into an NMOS switching quad on its own current sinks,
res_high_po loads set the IF gain and NMOS source followers drive the IF load. A mirror bias
block turns a 50 uA reference into every bias voltage. The only stack between the rails is one
load, one switch and one sink, so the core works from 1.5 V. With the RF at 2.4 GHz and the LO
at 2.3 GHz the IF is 100 MHz.

- Conversion gain 9.5 dB (LP) and 13.5 dB (HL) at tt, at least 6.9 dB at every corner (whole
  run, extracted)
- Input 1 dB compression -12.6 dBm at the pins in HL at tt, -14.0 dBm at the worst corner (whole
  run, extracted)
- IIP3 -2.8 dBm at the pins in HL at tt (``make twotone``, extracted, and the whole run's model)
- IIP2 38.7 dBm at worst and 48.6 dBm median over 30 mismatch samples in HL at tt
  (``make iip2-histogram``, schematic with tank wire loads)
- Supply 1.5 to 1.95 V, 12.4 mW (LP) and 22.2 mW (HL) at 1.8 V, coils included (whole run,
  extracted)
- Two static mode pins for four settings, no trim
- Drawn core 313.1 um by 215.3 um (67,415 um2, ``make layout``)
- Input impedance 6.2 kohm (LP) and 6.7 kohm (HL) in parallel with 203 to 205 fF at 2.4 GHz,
  differential, tt (``signoff sim``, extracted)
- LO-RF isolation more than 110 dB and LO-IF isolation 85.4 dB or more at every corner (whole
  run, extracted, no package)
- IIP2 +48.6 dBm median and +38.7 dBm worst of 30 mismatch samples in HL at tt, under the own
  +40 dBm row in two samples (``make iip2-histogram``, schematic with tank wire loads)
- Absolute maximum RF input -8.6 dBm at the pins at tt, slow and fast, where the first MOSFET
  passes 1.95 V (``make abs-max``, extracted, both cores); it fails at 1.95 V and -40 C, where
  the pair cascodes pass 1.95 V below this level
- Noise figure 4.89 dB DSB (LP) and 3.54 dB (HL) at tt, 7.29 and 6.32 dB SSB, each with a
  standard error of 0.45 dB (``signoff run signoff/oshmix_noise.toml``, schematic with tank wire
  loads), and 6.55 dB DSB at worst over three corners (``make noise-more``)
- I/Q core ``oshmix_iq`` on the same transconductor: 10.5 dB (LP) and 14.1 dB (HL) at tt, image
  rejection from the I/Q balance at the projection's 69.46 dB floor at every corner and 49.1 dB
  worst of 60 mismatch runs, 13.5 mW in LP and 24.5 mW in HL at tt (I/Q whole run, extracted)

Every figure below names its run and says whether it comes from the extracted layout of the
drawn core, the schematic netlists or the Verilog-A model. Runs named "whole run" are the
``signoff run signoff/oshmix.toml`` of ``.ci/run`` on a clean clone of commit 732a5b2 on
2026-12-25, which extracts the drawn top from ``build/layout/oshmix.gds`` and simulates that
netlist at every corner. It ended SIGNOFF PASS, with both planted faults caught. The crossing
rows come from ``signoff run signoff/oshmix_crossings.toml`` of the same run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - vdd, vss
     - supply
     - one supply, 1.5 to 1.95 V
   * - rf_p, rf_n
     - in
     - RF from the LNA, AC-coupled inside, about 0.47 pF a pin
   * - lo_p, lo_n
     - in
     - LO, 0 dBm from 100 ohm differential, AC-coupled inside, about 0.14 pF a pin
   * - tank_p, tank_n
     - inout
     - cascode drains, each to vdd through an off-core 6 nH coil, labelled inside the core
   * - if_p, if_n
     - out
     - buffered IF, DC-coupled follower outputs
   * - iref
     - in
     - 50 uA reference current into the pin
   * - mode_gm, mode_quad
     - in
     - static CMOS levels, 1 on mode_gm raises the transconductor current, 1 on mode_quad the quad
       and follower currents

The pin capacitances are the fitted model's ``cin`` and ``clo`` at tt (model bench, below).
The tank pins sit between gm_pair and the quad because a route to the core's edge would add
tank capacitance, so the coils must reach them from above.

Modes
-----

The two static mode pins give four settings. mode_gm steps the pair current, and mode_quad
steps the quad sinks, the LO bias and the followers. LP is the waiting mode and spends least,
HL holds the best compression at full gain, high gain (HG) puts the HL pair on the LP quad for
the most gain at the least added power, and low gain (LG) puts the LP pair on the HL quad for
the latest compression, for strong signals.

.. list-table::
   :header-rows: 1

   * - mode_gm
     - mode_quad
     - Setting
     - Pair, a side
     - Quad sink, a side
     - Follower, a side
     - Gain, tt
     - Input P1dB, tt
     - Supply power, tt
   * - 0
     - 0
     - low power (LP)
     - 2.0 mA
     - 0.6 mA
     - 0.6 mA
     - 9.55 dB
     - -14.34 dBm
     - 12.36 mW
   * - 1
     - 0
     - high gain (HG)
     - 3.5 mA
     - 0.6 mA
     - 0.6 mA
     - 12.72 dB
     - -17.69 dBm
     - 17.55 mW
   * - 0
     - 1
     - low gain (LG)
     - 2.0 mA
     - 1.2 mA
     - 1.2 mA
     - 10.26 dB
     - -8.86 dBm
     - 16.99 mW
   * - 1
     - 1
     - high linearity (HL)
     - 3.5 mA
     - 1.2 mA
     - 1.2 mA
     - 13.47 dB
     - -12.56 dBm
     - 22.18 mW

The currents a side are the values the mirror ratios set. The figures are extracted, at tt and
1.8 V, with the gain at -30 dBm and P1dB and power at the pins and coils included as in the
sign-off benches. LP and HL gain and power are from the whole run, their P1dB from
``make gain-power``, and HG and LG from ``make modes`` (``sweeps/modes.toml``, a gain sweep
after a power window in each mixed setting), all on 2026-12-25. In those records the supply
power over 25.5 to 30, 30 to 35 and 35 to 40 ns agrees within 0.01 mW, and the gain of the
steps from -36 to -30 dBm within 0.03 dB, the HG steps falling slowly into compression. The
three corners:

.. list-table::
   :header-rows: 1

   * - Figure, extracted
     - tt
     - slow
     - fast
     - Run
   * - Gain, LP
     - 9.55 dB
     - 11.44 dB
     - 6.97 dB
     - whole run
   * - Gain, HG
     - 12.72 dB
     - 14.56 dB
     - 10.02 dB
     - ``make modes``
   * - Gain, LG
     - 10.26 dB
     - 12.14 dB
     - 7.77 dB
     - ``make modes``
   * - Gain, HL
     - 13.47 dB
     - 15.29 dB
     - 10.88 dB
     - whole run
   * - Input P1dB, LP
     - -14.34 dBm
     - -15.47 dBm
     - -13.13 dBm
     - ``make gain-power``
   * - Input P1dB, HG
     - -17.69 dBm
     - -18.88 dBm
     - -16.30 dBm
     - ``make modes``
   * - Input P1dB, LG
     - -8.86 dBm
     - -10.32 dBm
     - -7.67 dBm
     - ``make modes``
   * - Input P1dB, HL
     - -12.56 dBm
     - -13.99 dBm
     - -11.10 dBm
     - whole run
   * - Supply power, LP
     - 12.36 mW
     - 9.58 mW
     - 14.23 mW
     - whole run
   * - Supply power, HG
     - 17.55 mW
     - 13.73 mW
     - 20.01 mW
     - ``make modes``
   * - Supply power, LG
     - 16.99 mW
     - 13.11 mW
     - 19.54 mW
     - ``make modes``
   * - Supply power, HL
     - 22.18 mW
     - 17.26 mW
     - 25.31 mW
     - whole run

``make block-currents`` (schematic, tt) measures 1.98 and 3.40 mA a side in the pair, 0.61 and
1.22 mA in each quad sink, and 0.64 and 1.26 mA in each follower.

Before the LP currents were cut back, LP drew 18.44 mW at tt with 3.0 mA a side in the pair and
1.2 mA in the followers, for 12.54 dB of gain, -16.83 dBm of input P1dB and -6.07 dBm of IIP3
(tones of -34 dBm). It now gives 9.55 dB, -14.34 dBm and -3.43 dBm for 12.36 mW (extracted, tt,
``make gain-power`` and ``make twotone-lp``, 2026-12-25, ``doc/twotone.rst``). The smaller
pair drives less RF current into the unchanged quad sinks, so LP gives up 3 dB of gain and
gains 2.5 dB of compression and 2.6 dB of intercept.

A change of mode setting settles within 0.5 dB, in 10 ns windows, in the times below
(``make mode-edges``, extracted, slow, 2026-12-25, 27 CPU minutes). The LP and HL edges are
the sign-off row at every corner, 90 ns at worst (whole run, slow).

.. list-table::
   :header-rows: 1

   * - From, to
     - LP
     - HG
     - LG
     - HL
   * - LP
     -
     - 70 ns
     - 20 ns
     - 90 ns
   * - HG
     - 80 ns
     -
     - 80 ns
     - 50 ns
   * - LG
     - 10 ns
     - 70 ns
     -
     - 70 ns
   * - HL
     - 80 ns
     - 10 ns
     - 80 ns
     -

The mixed settings are characterised by those runs and hold no sign-off row of their own except
the model's agreement (below).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.5 to 1.95 V
   * - Temperature
     - -40 to 85 C
   * - RF
     - 2.4 GHz, the tanks peak at 2393 MHz (LP) and 2421 MHz (HL) at tt (``make tuning``, extracted)
   * - LO
     - 2.3 GHz, 0 dBm available from 100 ohm differential (0.894 V EMF), about 0.45 V peak a gate
   * - Reference current
     - 50 uA
   * - Process corners
     - tt, ss and ff, with resistors and MIMs at their low and high corners

The corners in the tables are tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C, high sheet resistance and
MIM density) and fast (ff, 1.95 V, 85 C, low sheet resistance and MIM density).

Absolute maximum ratings
------------------------

Past these ratings a MOSFET of the core sees more than 1.95 V between drain and source or
between gate and source.

.. list-table::
   :header-rows: 1

   * - Rating
     - Value
   * - Supply, vdd to vss
     - 1.95 V, the top of the 1.5 to 1.95 V operating range
   * - RF input at the pins, referred to 100 ohm, either core, LP or HL, at tt, slow and fast
     - -8.6 dBm (-14.1 dBm available from the 100 ohm source)

At 1.95 V and -40 C the pair cascodes pass 1.95 V below this level, so the rating fails there.

The RF rating is the lowest of twelve runs on 2026-12-25, extracted: both cores in LP and HL at
tt, slow and fast. The six runs of ``oshmix`` come from ``make abs-max``. The six runs of
``oshmix_iq`` were repeated with the current I/Q fixture, whose Q LO sources start at their
t = 0 value, by the command below, and every level came out as in the first runs to 0.01 dB.

.. code-block:: sh

   signoff sim sweeps/abs_max.toml iq_abs_max --corner tt,slow,fast --at hl=0,1 -j 2

Each run steps the RF in 2 dB steps of 15 ns from -26 to +10 dBm at the pins and takes the peak
of every MOSFET's drain-source and gate-source voltage over the last 10 ns of each step. The
level is interpolated on that peak between the two steps around 1.95 V. A peak counts as over
once it passes 1.95 V by more than 1 mV, because at fast the mode inverters, which sit across
the 1.95 V supply, already read up to 0.45 mV over it at -26 dBm. Gate-drain and junction
voltages are not judged.

.. list-table::
   :header-rows: 1

   * - Core
     - Mode
     - Corner
     - Over 1.95 V at
     - First device
     - Run time
   * - oshmix
     - LP
     - tt / slow / fast
     - -7.78 / -7.93 / -7.77 dBm
     - cascode Vds / sink drain / cascode Vds
     - 190 / 186 / 151 s
   * - oshmix
     - HL
     - tt / slow / fast
     - -8.64 / -8.19 / -8.60 dBm
     - cascode Vds / sink drain / cascode Vds
     - 185 / 157 / 157 s
   * - oshmix_iq
     - LP
     - tt / slow / fast
     - -7.60 / -8.16 / -7.43 dBm
     - cascode Vds / Q sink drain / cascode Vds
     - 274 / 269 / 262 s
   * - oshmix_iq
     - HL
     - tt / slow / fast
     - -8.32 / -8.11 / -8.13 dBm
     - cascode Vds / Q sink drain / cascode Vds
     - 286 / 274 / 269 s

At tt and fast the cascodes of gm_pair go first, because their drains ride the tank swing above
the supply. At slow it is the quad's switch source node, which is the sink's drain and sits on
the gate of the dummy switch fingers, so the table's device is a dummy's gate-source voltage
and the sink's drain-source voltage is the same. The switch source nodes of the I and Q quads
cross within 0.1 dB of each other. In HL at tt the cascodes pass 1.95 V 4 dB above the single
core's 1 dB point. The run times are from each run's deck to its record on the shared eight
cores. The single core's runs went three at a time in a target that took 12.7 minutes
(34 CPU-minutes), and the I/Q runs two at a time in 14.0 minutes (27.5 CPU-minutes).

Application circuit
-------------------

Every bench drives the core through the same fixture (``benches/fixture.sp``), which is the
circuit the figures hold for.

::

    vdd --+-- 6 nH -- 15 ohm -- tank_p          if_p --+--------+
          +-- 6 nH -- 15 ohm -- tank_n                 |        |
                                                     1 kohm    1 pF
    RF source, 100 ohm differential -- rf_p/rf_n       |        |
    LO source, 100 ohm differential -- lo_p/lo_n    if_n --+--------+
    vdd -- 50 uA --> iref
    mode source -- 1 kohm -- mode_gm, mode_quad

- The coils are 6 nH with 15 ohm in series, a Q of 6 at 2.4 GHz. The on-core tank MIMs are sized
  for these coils and the extracted wiring.
- RF and LO each come from a 100 ohm differential source, 50 ohm a side.
- The IF load is 1 kohm differential with 1 pF across it.
- The mode pins are static. The fixture drives them through 1 kohm with 100 ps edges.

RF levels
~~~~~~~~~

Input power is the differential pin voltage referred to 100 ohm, as the specification defines
it. The RF pins are nearly open at 2.4 GHz and see 94% of the source EMF (0.52 dB below it at
every corner, from the model bench's transistor sweeps). The available power of the 100 ohm
source that drives them is therefore 5.5 dB below the pin level. The tables give P1dB and IIP3
both ways.

Input impedance
---------------

The RF pins drive the pair's gates through the 4 pF coupling MIMs, so the LNA sees a
capacitance with a small loss across it. We give the differential impedance at rf_p/rf_n at
2.4 GHz as a resistance and a capacitance in parallel, from two runs of the extracted core at
tt in the fixture:

- AC. The LO sources sit at their DC value, so every switch gate is at vb_lo and the quad is
  balanced, and the core is linearised at the operating point the transient starts from. A
  current is driven across the pins beside the fixture's 100 ohm source, and the pin current is
  the drive less what the two 50 ohm resistors take.
- Transient. The conversion run with the LO on and -30 dBm at the pins. The pin current is the
  drop across each 50 ohm source resistor, and both it and the pin voltage are projected at
  2.4 GHz over one 10 ns common period of RF and LO.

The single core's window is 30 to 40 ns and the I/Q core's 50 to 60 ns, after the I/Q balance
has settled. On the I/Q core the next window (60 to 70 ns) gives the same figures within 0.001%.
On an ideal 400 ohm and 300 fF across the pins, the same drive and projection read 400 ohm with
300.0 fF (AC) and 300.1 fF (transient) (``make impedance-rc``, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Core, mode
     - AC, R
     - AC, C
     - Transient, R
     - Transient, C
   * - oshmix, LP
     - 6.01 kohm
     - 199.6 fF
     - 6.22 kohm
     - 202.7 fF
   * - oshmix, HL
     - 6.38 kohm
     - 201.6 fF
     - 6.74 kohm
     - 204.9 fF
   * - oshmix_iq, LP
     - 5.91 kohm
     - 199.5 fF
     - 6.17 kohm
     - 202.4 fF
   * - oshmix_iq, HL
     - 6.30 kohm
     - 201.5 fF
     - 6.59 kohm
     - 205.2 fF

The figures are from ``signoff sim signoff/oshmix.toml impedance --corner tt`` and
``signoff sim signoff/oshmix_iq.toml iq_impedance --corner tt`` on 2026-12-25, extracted. The
row ``impedance_methods`` of each configuration holds the two methods within 10% of each other
at tt, and the largest difference is 5.6% on ``oshmix`` and 4.6% on ``oshmix_iq``, both in R in
HL.

The transient reads R 3.5 to 5.6% higher and C 1.4 to 1.9% higher than the AC run, and the
difference is the switching quad. With the LO held off, the transient gives the AC figures within
0.13%, and a 1 ps step limit in place of 5 ps moves the transient's figures by 0.2% (one-off
runs of the LP half of ``benches/impedance.sp`` on ``oshmix``). At the balanced state every
switch conducts, which loads the tank most. In the same runs with the LO on, the tank swings 55%
more at 2.4 GHz for the same gate voltage, and the pair's drains swing 1.11 rather than 0.99
times the gate voltage, so the Miller part of the pair's gate-drain capacitance grows and its
phase moves.

For the LNA designer:

- Design against the transient figures, about 6.2 to 6.7 kohm in parallel with 203 to 205 fF
  differential, because they hold with the LO running. The AC figures are what a small-signal
  run sees with the core at its balanced state.
- The capacitance is the larger part of the load (330 ohm of reactance at 2.4 GHz) and is best
  absorbed into the LNA's output tank. The resistance loads that tank in parallel.
- LP to HL moves C by 2 to 3 fF and R by 7 to 8%, so an LNA tuned with the core in one mode
  stays tuned in the other.
- Each pin carries twice the differential capacitance (about 0.41 pF) to the virtual ground.
  The Ports table's 0.47 pF a pin is the model's fit of the pin voltage to a pure capacitance,
  which folds the loss into C. Both give the pins 94% of the source EMF.
- The figures are at the core's pins. Pads, ESD and bond wires are the chip's and are not in
  them, and the slow and fast corners have not been run.

Second-order intercept
----------------------

We drive two tones of equal EMF at 2400 and 2410 MHz in HL. The IF then carries tones at 100
and 110 MHz and the second-order product at 10 MHz, all read differentially at if_p/if_n by
projection over 80 to 180 ns, which holds whole periods of every tone. The deck names each tone
-25 dBm at the pins, and the pins receive -25.4 dBm each, because they see 94% of the EMF (RF
levels, above). The intercept is IIP2 = P_in + (P_IF1 - P_IM2) in dBm at the pins, with P_in
the measured pin power of one tone and P_IF1 the IF power of the same tone, and we give the
lower of the two tones' figures. The gain beside it comes from a single tone of -30 dBm in the
same run, since the two tones compress it by about 0.1 dB. LO-RF isolation is the 2.3 GHz power
at the RF pins referred to 100 ohm, and LO-IF isolation the 2.3 GHz power at the IF outputs
referred to 1 kohm, both below the 0 dBm LO and read in the two-tone window.

Two checks guard the product:

- A second window from 70 ns must give the same 10 MHz phasor within 5% of the product, or
  within -150 dBm, the simulator's own jitter. In the HL samples the phasor moved by 0.51% at
  most, and a 400 ns run of the worst sample gives the same product within 0.01 dB in every
  window from 70 to 300 ns.
- A product under -140 dBm gives only a lower bound on the intercept, which no row accepts.

The product comes from mismatch, so the figures are over 30 fixed-seed mismatch samples at tt.
They run on the schematic, at a fifth of the extraction's cost, with each tank net's extracted
wiring capacitance as a load to ground (173.3 fF on tank_p and 171.4 fF on tank_n). With those
loads the nominal schematic gives 13.389 dB of HL gain at tt, 0.078 dB under the extracted
core's 13.466 dB (``make wire-load-gain``, 2026-12-25, 89 CPU-seconds).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Median
   * - IIP2, HL (iip2_hl)
     - at least +40 dBm in every sample
     - 38.7 dBm (sample 10)
     - 48.6 dBm
   * - LO-RF isolation (lo_rf_isolation)
     - at least 40 dB in every sample
     - 90.2 dB (sample 8)
     - 102.3 dB
   * - LO-IF isolation (lo_if_isolation)
     - at least 40 dB in every sample
     - 66.8 dB (sample 23)
     - 77.8 dB

The figures are from ``make iip2-histogram`` (``signoff sim signoff/oshmix_iip2.toml iip2
--corner tt -j 2``) on 2026-12-25, schematic with tank wire loads, tt. Its 31 runs, the 30
samples and the nominal, took 746 CPU-seconds, about 24 s each, and CI runs the same
configuration. The gain of the samples spans 12.71 to 13.97 dB.

.. image:: datasheet/iip2.png

IIP2 of the 30 HL samples at tt (schematic with tank wire loads, ``make iip2-histogram``,
``tools/iip2_histogram.py``, 2026-12-25). The dashed line is the row's limit.

.. list-table::
   :header-rows: 1

   * - Sample
     - IIP2
     - Sample
     - IIP2
     - Sample
     - IIP2
   * - 1
     - 54.8 dBm
     - 11
     - 44.6 dBm
     - 21
     - 46.1 dBm
   * - 2
     - 73.9 dBm
     - 12
     - 44.3 dBm
     - 22
     - 49.1 dBm
   * - 3
     - 47.5 dBm
     - 13
     - 53.7 dBm
     - 23
     - 48.8 dBm
   * - 4
     - 47.1 dBm
     - 14
     - 52.9 dBm
     - 24
     - 54.7 dBm
   * - 5
     - 62.2 dBm
     - 15
     - 63.0 dBm
     - 25
     - 57.9 dBm
   * - 6
     - 50.1 dBm
     - 16
     - 48.5 dBm
     - 26
     - 46.7 dBm
   * - 7
     - 73.4 dBm
     - 17
     - 58.2 dBm
     - 27
     - 46.8 dBm
   * - 8
     - 39.3 dBm
     - 18
     - 40.4 dBm
     - 28
     - 41.8 dBm
   * - 9
     - 47.5 dBm
     - 19
     - 44.8 dBm
     - 29
     - 53.3 dBm
   * - 10
     - 38.7 dBm
     - 20
     - 48.2 dBm
     - 30
     - 48.7 dBm

Two samples miss the row, and its key stands in the pending list. Their product is made in the
quad by the switches' threshold mismatch. The switches rectify the RF at their sources, and an
offset between the switches into ifc_p and those into ifc_n splits the rectified 10 MHz current
unequally. With the switch offsets of sample 8 set to zero it reads 69.3 dBm. The four lowest
intercepts are also the four lowest LO-RF isolations. Of three attempts on scratch copies of the
cells, switches of 40 um by 0.3 um in place of 20 um by 0.15 um hold every sample above the row
(worst 43.2 dBm, median 53.0 dBm) and raise the gain by 0.65 to 0.88 dB, at a cost of up to
0.69 dB of P1dB and 43 mV of sink margin (Design failures, Second-order intercept failures).
That change needs the quad redrawn and is not in the cells, so every figure here is of the
present quad.

Low-power mode and the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same 30 samples in LP give a worst IIP2 of 42.1 dBm (sample 8) and a median of 53.8 dBm,
with LO-RF isolation of 90.7 dB and LO-IF isolation of 73.3 dB at worst (schematic with tank
wire loads, tt, ``make iip2-more``, 2026-12-25). The 31 runs took 21 to 34 s each by their file
times. No row holds LP.

On the extracted core without mismatch only the layout's own asymmetry makes the product, and
the intercept is 70 dBm or more. These nominal runs say nothing about mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - LP IIP2
     - HL IIP2
     - LO-RF, worse mode
     - LO-IF, worse mode
   * - tt
     - 73.0 dBm
     - 84.3 dBm
     - 118.9 dB
     - 86.4 dB
   * - slow
     - 70.3 dBm
     - 75.2 dBm
     - 120.1 dB
     - 88.0 dB
   * - fast
     - 80.8 dBm
     - at least 89.8 dBm
     - 117.2 dB
     - 85.8 dB

The figures are from ``signoff sim sweeps/iip2.toml iip2 --corner tt,slow,fast --at hl=0,1 -j 2``
of ``make iip2-more`` on 2026-12-25, extracted. The six runs took 980 CPU-seconds, about 160 s
each. The product lies at -120 to -135 dBm, and at fast in HL it falls under -140 dBm, so only
a bound is given there. An extracted HL run at tt without RF (``make iip2-more``, 168
CPU-seconds) leaves -178.4 dBm in the 10 MHz bin, so none of these products is a residue of
the LO alone.

I path of the I/Q core
~~~~~~~~~~~~~~~~~~~~~~

The I path of ``oshmix_iq``, with both LOs running, on its schematic with its own tank wire
loads (192.1 fF on tank_p and 186.1 fF on tank_n), gives over 10 samples at tt a worst IIP2 of
40.8 dBm (sample 2) and a median of 48.0 dBm. LO-RF isolation is 96.1 dB and LO-IF isolation
66.6 dB at worst, and the gain spans 13.00 to 14.69 dB (``make iip2-iq``, 2026-12-25, 352
CPU-seconds for the 10 runs). Its product settles more slowly than the single core's, so its
windows start at 110 and 120 ns. No row holds the I path.

Not run:

- Mismatch samples at slow and fast, and at other temperatures.
- The I/Q core's wire-load gain against its extraction, and its Q path.
- The 30 samples on the extracted core, whose runs take about 160 s each against 24 s.
- The switch change of the third attempt on the drawn core, and in LP.

Noise figure
------------

The source is the fixture's 100 ohm differential source at 290 K, and the IF load (1 kohm, 1 pF)
is noiseless, since it stands for the next stage's input. We read the output noise PSD of
v(if_p, if_n) as its mean over 60 to 140 MHz and refer it to the source with the EMF-to-IF power
gains at 2.4 GHz (G_rf) and 2.2 GHz (G_img), measured with -30 dBm tones on the same netlist:

- F_DSB = PSD / (4kT x 100 ohm x (G_rf + G_img))
- F_SSB = PSD / (4kT x 100 ohm x G_rf)

Source noise that the LO's harmonics fold down stays in the numerator as excess noise.

ngspice has no periodic noise analysis and simulates no device noise in a transient, so the
noise bench (``measure/noise_bench.py``) adds every generator itself:

- A noiseless transient of 40 ns records the terminal voltages of every MOSFET and resistor of
  the signal path over its last LO period at 64 points. The bias block gets no generator.
- The kit's own ``.noise`` of each device alone, held at each of the 64 biases, gives its
  channel current PSD, less the flicker part (``measure/generators.py``). Parallel fingers on the
  same nets share one generator. The source resistors are sized at 290 K and the coil losses at
  the circuit's temperature.
- Each generator is a unit Gaussian ``trrandom`` stepped at TS = T_LO/64 (6.79 ps) times
  sqrt(S/(2 TS)), with S read at the LO phase from a periodic table, so the amplitude adds no
  breakpoints beside the random steps (Design failures, Noise figure failures).
- The noise transient runs 40 ns of warm-up and then the record, sampled half a step after the
  generators' steps. The mean of each LO phase is removed first, which takes out the LO
  feedthrough and touches no bin of the band. The standard error comes from the spread of the
  band's periodogram bins.

The method has these limits:

- It runs on the schematic with each tank net's extracted wiring capacitance as a load
  (173.3 fF and 171.4 fF), since signoff renumbers the devices of an extraction. Its tone gains
  must stay within 0.3 dB of the extracted core's (rows gain_*_schematic).
- Only white noise is modelled. Flicker noise is left out, since at a 100 MHz IF it lies under
  the white floor: at the balanced state ``.noise`` puts 1.1% of the IF output noise at 100 MHz
  and 0.1% of the tank's at 2.3 GHz in flicker terms.
- The generators are sized quasi-statically from the kit's noise model at each phase, and each
  one is a current between a device's drain and source (or a resistor's ends).

The tone gains of the schematic with its wire loads against the extracted core's, at tt
(``make noise-wire-loads``, 2026-12-25, 40 s and 272 s of wall time for the two runs while the
machine ran the noise transients of ``make noise-more``):

.. list-table::
   :header-rows: 1

   * - Gain, EMF to IF
     - Schematic with wire loads
     - Extracted core
     - Difference
   * - 2.4 GHz, LP
     - 9.131 dB
     - 9.031 dB
     - +0.099 dB
   * - 2.2 GHz, LP
     - 7.807 dB
     - 7.662 dB
     - +0.145 dB
   * - 2.4 GHz, HL
     - 13.021 dB
     - 12.953 dB
     - +0.068 dB
   * - 2.2 GHz, HL
     - 12.553 dB
     - 12.448 dB
     - +0.105 dB

The rows gain_*_schematic hold the schematic's gains within 0.3 dB of these extracted figures in
every CI run.

Known answers
~~~~~~~~~~~~~

Before any transistor figure, the same estimator reads three decks of ideal elements with
known noise figures (``tests/test_noise.py``, ``tests/cases/noise_*.sp``). Each runs 1 us of
noise and two tone runs, and is read over 20 to 2200 MHz, where the ideal circuits are white at
the IF. The expected figures include the projection's reading of the tones on the step grid
(0.006 to 0.008 dB). The commutator switches on the generators' own grid, so its product with
the held source noise is again a held white sequence, and only the first harmonic of the
64-point square wave differs from the continuous one. Its F_DSB is then (64 sin(pi/64))^2 / 8,
0.909 dB, against pi^2/8 (0.912 dB) for a continuous commutator.

.. list-table::
   :header-rows: 1

   * - Deck
     - F_DSB measured
     - F_DSB expected
     - F_SSB measured
     - F_SSB expected
     - Standard error
   * - 100 ohm source, 100 ohm in series, open load
     - 2.938 dB
     - 3.010 dB
     - 2.938 dB
     - 3.010 dB
     - 0.093 dB
   * - ideal sine multiplier
     - 0.155 dB
     - -0.007 dB
     - 3.164 dB
     - 3.003 dB
     - 0.092 dB
   * - ideal square-wave commutator
     - 1.010 dB
     - 0.902 dB
     - 4.019 dB
     - 3.911 dB
     - 0.092 dB

Every figure is within three of its standard errors. The same tests fail when the generators
are sized without the 2 of the held Gaussian's PSD, with a doubled amplitude, with a two-sided
periodogram, or with a denominator taken from a source-only run, which reads 0 dB for the
commutator. Each deck takes 3 to 5 CPU-seconds (``python3 -m pytest -q tests/test_noise.py``,
2026-12-25).

Balanced state
~~~~~~~~~~~~~~

With the LO pins held at 0 V the gates sit at vb_lo behind their 1 pF, the quad is balanced and
the core is time-invariant, so ngspice's ``.noise`` of the whole core is the reference. The noise
bench sizes the generators at that state (the source at the circuit's 27 C, as ``.noise`` has
it), runs 2 us of noise transient in HL, and compares the two PSDs bin by bin. The IF check
sees the switches, IF loads and followers. The tank check sees the source, pair, sinks and coils,
whose noise splits equally to both IF nodes at this state.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Transient against .noise
   * - balanced_if, v(if_p, if_n), 20 to 300 MHz
     - at most 0.5 dB
     - +0.04 dB, standard error 0.18 dB
   * - balanced_tank, v(tank_p, tank_n), 2.2 to 2.4 GHz
     - at most 0.5 dB
     - -0.40 dB, standard error 0.22 dB
   * - bias_share, the bias block in .noise
     - at most 2%
     - 0.0% (under 1e-6 %)

The bias block reaches both sides of the core alike, so its noise cancels in the differential
outputs of the nominal schematic, which is why it gets no generator. Two more 2 us runs with the
generators seeded 3 and 7 in place of signoff's 1 read -0.06 and -0.11 dB on the IF and +0.37
and -0.34 dB on the tank, with the same standard errors. The three tank figures average
-0.12 dB, so the tank's -0.40 dB in CI is the spread of a 2 us record and no bias of the method
(``measure.noise_bench.balanced_figures`` with the CI configuration's header and seed changed,
2026-12-25, 534 CPU-seconds each).

Figures
~~~~~~~

The rows run in CI (``signoff/oshmix_noise.toml``) with one 1 us record a mode at tt. The
source is at 290 K, the circuit at 27 C, the LO at 0 dBm, the IF band 60 to 140 MHz.

.. list-table::
   :header-rows: 1

   * - Mode
     - F_DSB
     - F_SSB
     - Standard error
     - Output noise
     - G_rf / G_img (EMF to IF)
   * - LP
     - 4.89 dB
     - 7.29 dB
     - 0.44 dB
     - 8.38 nV/sqrt(Hz)
     - 9.13 / 7.81 dB
   * - HL
     - 3.54 dB
     - 6.32 dB
     - 0.45 dB
     - 11.73 nV/sqrt(Hz)
     - 13.02 / 12.55 dB

The rows nf_dsb_lp and nf_dsb_hl hold F_DSB at most 8 dB. The figures are from ``signoff run
signoff/oshmix_noise.toml`` on 2026-12-25, schematic with tank wire loads, tt. Its transients
took 333 and 340 CPU-seconds in LP and HL.

With records six times longer (``make noise-more``, 2026-12-25, about 1,900 CPU-seconds a mode
and corner), the figures at the three corners are below. This run and those of ``make noise-iq``
and ``make noise-wire-loads`` were made at commit 007d958. The commits after it moved code and
comment lines, and left every simulated line of the noise decks and generators as it was.

.. list-table::
   :header-rows: 1

   * - Corner
     - F_DSB, LP
     - F_SSB, LP
     - F_DSB, HL
     - F_SSB, HL
     - G_rf, LP / HL
   * - tt (tt, 1.8 V, 27 C)
     - 4.99 dB
     - 7.39 dB
     - 3.70 dB
     - 6.48 dB
     - 9.13 / 13.02 dB
   * - slow (ss, 1.5 V, -40 C)
     - 3.44 dB
     - 5.91 dB
     - 2.53 dB
     - 5.35 dB
     - 11.25 / 15.00 dB
   * - fast (ff, 1.95 V, 85 C)
     - 6.55 dB
     - 8.93 dB
     - 4.90 dB
     - 7.67 dB
     - 6.45 / 10.37 dB

Each standard error is 0.21 to 0.22 dB. The warm-up is long enough: at every corner and mode no
terminal voltage of the bias record moves by more than 0.19 mV between the LO periods ending
at 35 and 40 ns, and the two halves of each 6 us record at tt give the same
band PSD within 0.17 dB, under their 0.28 dB errors. The noise figure follows the gain: the fast corner's
hot, low-gain pair refers more of the IF side's noise to the input and has less gm against its
own channel noise. The 6 us tt figures sit 0.10 and 0.16 dB over CI's 1 us figures, well within
the 1 us records' errors.

Contributors
~~~~~~~~~~~~

One run a generator group, LP, tt, 6 us each (``make noise-more``, 2026-12-25, about 1,850
CPU-seconds each). Each group's noise factor is its output PSD over the same denominator, so the
source's share is 1 plus the source noise that the LO's harmonics fold down.

.. list-table::
   :header-rows: 1

   * - Group
     - Share of F
     - Standard error
     - Of the total
   * - pair and cascodes (with the pair's gate resistors)
     - 1.509
     - 0.070
     - 47.8%
   * - source (100 ohm at 290 K)
     - 1.009
     - 0.044
     - 32.0%
   * - quad sinks
     - 0.339
     - 0.015
     - 10.7%
   * - followers and their sinks
     - 0.209
     - 0.010
     - 6.6%
   * - IF loads
     - 0.203
     - 0.009
     - 6.4%
   * - switches (with the LO gate resistors)
     - 0.066
     - 0.003
     - 2.1%
   * - coil losses (15 ohm each)
     - 0.049
     - 0.002
     - 1.5%

The groups add up to 3.383 (standard error 0.085) against 3.154 (0.155) for the all-generator
run of the same corner, 1.3 standard errors apart (``tools/noise_contributors.py`` allows 2).

The plan's hand estimate for LP at tt is about 2.5 dB. It took gm = 45 mS and gamma near 1.2 for
the pair and left out the followers. The LP pair now runs 2.0 mA a side (gm = 34.3 mS, six
fingers of 5.71 mS in an operating point of the schematic with its wire loads at tt, a scratch
deck), and the noise bench's sizing gives 1.075e-21 A^2/Hz a side at that bias, so
S / (4kT gm) = 1.89. With those
two numbers the estimate's pair term is 2 x 1.89 / 34.3 mS = 110 ohm against 100 ohm, about 1.25
referred to the EMF through the 0.94 of the pins, and its sink term about 0.35. With the
measured 0.41 of the followers and IF loads and 0.11 of the switches and coils, the estimate
becomes 1 + 1.25 + 0.35 + 0.41 + 0.11 = 3.12, or 4.9 dB, beside the measured 4.99 dB. The pair
group reads 1.51 rather than 1.25 in part because it also holds the cascodes and the pair's gate
resistors, which the estimate leaves out. We did not split the group further.

I path of the I/Q core
~~~~~~~~~~~~~~~~~~~~~~

The I/Q core's I path runs with the I/Q core's own tank wire loads (192.1 fF and 186.1 fF) and
the generators of both paths, since the Q half quad's devices also load and drive the shared
tank (``make noise-iq``, 6 us records, 2026-12-25, 2,293 and 2,333 CPU-seconds). The I path's
outputs carry the noise, and the Q path's IF load is noiseless as well.

.. list-table::
   :header-rows: 1

   * - Mode
     - F_DSB
     - F_SSB
     - Standard error
     - G_rf / G_img (EMF to I IF)
   * - LP
     - 5.68 dB
     - 8.31 dB
     - 0.20 dB
     - 10.12 / 9.33 dB
   * - HL
     - 4.42 dB
     - 7.23 dB
     - 0.19 dB
     - 13.74 / 13.32 dB

The I path reads 0.69 dB (LP) and 0.72 dB (HL) over the single core at tt. We have not run its
contributors, nor compared its tone gains with the extracted I/Q core's.

Port isolation
--------------

The isolation figures come from the conversion transients, with 0 dBm of LO at 2.3 GHz from
100 ohm and -30 dBm of RF at 2.4 GHz at the pins, each tone projected over a whole common
period of 10 ns (30 to 40 ns on ``oshmix``, 80 to 90 ns on ``oshmix_iq``):

- LO-RF. The 0 dBm LO over the 2.3 GHz power at rf_p/rf_n, referred to 100 ohm. This is the LO
  that the LNA sees at its output.
- LO-IF. The 0 dBm LO over the 2.3 GHz power at the IF outputs, referred to 1 kohm.
- RF-IF. The RF power at the pins over the 2.4 GHz power at the IF outputs, referred to 1 kohm.

The rows ``lo_rf_isolation`` and ``lo_if_isolation`` of both configurations hold LO-RF and
LO-IF at 40 dB or more at every corner, in the worse mode and, on ``oshmix_iq``, the worse
path. RF-IF has no row. Each cell gives LP / HL.

.. list-table::
   :header-rows: 1

   * - Core, figure (dB, LP / HL)
     - tt
     - slow
     - fast
   * - oshmix, LO-RF
     - 118.5 / 122.7
     - 119.8 / 124.1
     - 116.7 / 120.7
   * - oshmix, LO-IF
     - 93.4 / 85.6
     - 95.0 / 86.5
     - 92.8 / 85.4
   * - oshmix, RF-IF
     - 68.1 / 64.8
     - 66.3 / 63.3
     - 70.4 / 66.9
   * - oshmix_iq, LO-RF
     - 126.0 / 128.5
     - 129.1 / 131.8
     - 122.9 / 125.0
   * - oshmix_iq, LO-IF, I output
     - 101.1 / 98.0
     - 101.2 / 98.2
     - 101.4 / 98.3
   * - oshmix_iq, LO-IF, Q output
     - 101.7 / 98.8
     - 102.1 / 99.6
     - 101.9 / 99.0
   * - oshmix_iq, RF-IF, I output
     - 71.7 / 66.7
     - 72.0 / 67.2
     - 73.1 / 67.9
   * - oshmix_iq, RF-IF, Q output
     - 82.3 / 77.4
     - 78.3 / 72.8
     - 86.0 / 79.5

The figures are from the whole runs (``conversion`` and ``iq_conversion``, extracted). The
lowest LO-IF of either core, 85.4 dB on ``oshmix`` in HL at fast, is 45.4 dB above the row.
HL leaks 2 to 9 dB more LO to the IF than LP on both cores, and each I/Q output leaks 6 to
13 dB less than the single core's output. We have not traced either difference to a device.

The doubly balanced quad cancels its LO at the tank nodes and at the IF, so what is left is the
imbalance of the drawn core. On ``oshmix_iq`` the I and Q LOs run at once and their leaks add at
each port. ``make iq-isolation`` separates them with a second run in which the Q LO is turned
over. The leak of each LO at a port is then half the sum or half the difference of the two
runs' phasors (extracted, 2026-12-25, about 3.4 CPU-minutes a corner):

.. list-table::
   :header-rows: 1

   * - oshmix_iq, LP / HL
     - tt
     - slow
     - fast
   * - I LO at the RF pins
     - 127.3 / 129.2 dB
     - 130.8 / 132.9 dB
     - 124.2 / 125.9 dB
   * - Q LO at the RF pins
     - 126.4 / 128.2 dB
     - 128.3 / 130.2 dB
     - 124.0 / 125.7 dB
   * - I LO at the I output
     - 101.3 / 98.2 dB
     - 101.7 / 98.4 dB
     - 101.6 / 98.6 dB
   * - Q LO at the Q output
     - 102.3 / 99.8 dB
     - 104.6 / 103.5 dB
     - 101.9 / 99.0 dB
   * - I LO at the Q output
     - 125.7 / 120.5 dB
     - 120.8 / 115.5 dB
     - 130.3 / 125.2 dB
   * - Q LO at the I output
     - 131.3 / 127.1 dB
     - 131.0 / 127.5 dB
     - 132.0 / 127.0 dB

Each path's own LO dominates its output, and the other path's LO reads at least 15 dB lower.
The figures are from a capacitance-only extraction with ideal coils, no substrate and no
package. On a chip the coupling of the two coils, the LO routing and the pads will set the
isolation, so these figures are what the core itself leaves, not what a packaged part will
show. A figure above about 110 dB at the RF pins or 117 dB at the IF outputs is a tone under
1 uV, ngspice's default absolute voltage tolerance (vntol, which the decks leave at its
default). We have not shown that the transient resolves tones that small, so such a figure
says only that the isolation is more than about 110 dB.

Sign-off rows
-------------

The worst figure of each row over its corners. The specification's rows are in its locked
limits, the own rows hold the design's margins, and the crossing rows hold the worst crossings
of process, supply and temperature found by ``make crossings`` (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Run
     - Source
   * - Conversion gain, lower mode, tt (function_tt)
     - at least 4 dB
     - 9.55 dB
     - tt
     - whole run
     - extracted
   * - Conversion gain, lower mode (function)
     - at least 4 dB
     - 6.97 dB
     - fast
     - whole run
     - extracted
   * - Conversion gain, LP (gain_lp)
     - at least 4 dB
     - 6.97 dB
     - fast
     - whole run
     - extracted
   * - Conversion gain, LP, own margin (gain_lp_margin)
     - at least 6 dB
     - 6.97 dB
     - fast
     - whole run
     - extracted
   * - Input P1dB, HL (p1db_hl)
     - at least -20 dBm at the pins
     - -13.99 dBm (-19.5 dBm available)
     - slow
     - whole run
     - extracted
   * - IF offset, 30 samples, -40 and 85 C, both modes (offset)
     - at most 30 mV
     - 3.78 mV
     - slow
     - whole run
     - extracted
   * - Mode settling, worse edge (mode_settling)
     - at most 200 ns
     - 90 ns
     - slow
     - whole run
     - extracted
   * - Supply power, HL (power_hl)
     - at most 26 mW
     - 22.18 mW
     - tt
     - whole run
     - extracted
   * - Supply power, LP (power_lp)
     - at most 13 mW
     - 12.36 mW
     - tt
     - whole run
     - extracted
   * - Model gain against transistors, LP (model_gain_lp)
     - at most 1 dB
     - 0.180 dB
     - tt
     - whole run
     - model and extracted
   * - Model gain against transistors, HL (model_gain_hl)
     - at most 1 dB
     - 0.201 dB
     - fast
     - whole run
     - model and extracted
   * - Model gain against transistors, HG and LG (model_gain_mixed)
     - at most 1 dB
     - 0.261 dB
     - fast
     - whole run
     - model and extracted
   * - IIP3, HL, stretch (iip3_hl)
     - at least -8 dBm at the pins
     - -2.60 dBm (-8.1 dBm available)
     - tt
     - whole run
     - model
   * - Pair current over its mirror ratio (pair_ratio)
     - at most 1.10
     - 1.069
     - fast
     - whole run
     - extracted
   * - Lowest sink drain, LO on, -20 dBm in HL (sink_margin)
     - at least 0.15 V
     - 0.274 V
     - slow
     - whole run
     - extracted
   * - Lowest quad sink drain, offset samples (sink_margin_mismatch)
     - at least 0.15 V
     - 0.337 V
     - slow
     - whole run
     - extracted
   * - Peak drain-source voltage, pair and cascodes (vds_peak)
     - at most 1.95 V
     - 1.87 V
     - fast
     - whole run
     - extracted
   * - Model gain, LP (model_gain_floor)
     - at least 4 dB
     - 6.98 dB
     - fast
     - whole run
     - model
   * - LO-RF isolation, worse mode (lo_rf_isolation)
     - at least 40 dB
     - 116.7 dB
     - fast
     - whole run
     - extracted
   * - LO-IF isolation, worse mode (lo_if_isolation)
     - at least 40 dB
     - 85.4 dB
     - fast
     - whole run
     - extracted
   * - Input impedance, AC and transient apart (impedance_methods)
     - at most 10%
     - 5.6%
     - tt
     - whole run
     - extracted
   * - Conversion gain, LP, crossing (gain_lp)
     - at least 4 dB
     - 7.31 dB
     - ff, 1.5 V, 85 C
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted
   * - Conversion gain, LP, own margin, crossing (gain_lp_margin)
     - at least 6 dB
     - 7.31 dB
     - ff, 1.5 V, 85 C
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted
   * - Lowest sink drain, crossing (sink_margin)
     - at least 0.15 V
     - 0.272 V
     - ss, 1.5 V, -40 C, low passives
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted
   * - Peak drain-source voltage, crossing (vds_peak)
     - at most 1.95 V
     - 1.68 V
     - ss, 1.95 V, -40 C
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted
   * - IIP2, HL, every mismatch sample (iip2_hl), pending
     - at least +40 dBm
     - 38.7 dBm
     - tt, sample 10
     - ``make iip2-histogram``
     - schematic with tank wire loads
   * - LO-RF isolation, every IIP2 sample (lo_rf_isolation)
     - at least 40 dB
     - 90.2 dB
     - tt, sample 8
     - ``make iip2-histogram``
     - schematic with tank wire loads
   * - LO-IF isolation, every IIP2 sample (lo_if_isolation)
     - at least 40 dB
     - 66.8 dB
     - tt, sample 23
     - ``make iip2-histogram``
     - schematic with tank wire loads
   * - Noise figure DSB, LP (nf_dsb_lp)
     - at most 8 dB
     - 4.89 dB, standard error 0.44 dB
     - tt
     - ``signoff run signoff/oshmix_noise.toml``
     - schematic with tank wire loads
   * - Noise figure DSB, HL (nf_dsb_hl)
     - at most 8 dB
     - 3.54 dB, standard error 0.45 dB
     - tt
     - ``signoff run signoff/oshmix_noise.toml``
     - schematic with tank wire loads
   * - Noise tone gains against the extracted core's (gain_rf_lp_schematic and three more)
     - within 0.3 dB
     - +0.145 dB (image, LP)
     - tt
     - ``signoff run signoff/oshmix_noise.toml``
     - schematic with tank wire loads
   * - Balanced state, transient against .noise (balanced_if, balanced_tank)
     - at most 0.5 dB
     - 0.04 dB (IF), 0.40 dB (tank)
     - tt
     - ``signoff run signoff/oshmix_noise.toml``
     - schematic with tank wire loads
   * - Bias block's share of .noise at the balanced state (bias_share)
     - at most 2%
     - 0.0%
     - tt
     - ``signoff run signoff/oshmix_noise.toml``
     - schematic with tank wire loads

The specification holds mode settling on the schematic transistors. The whole run holds it on
the extracted core at every corner, which includes the wiring the schematic leaves out. The
power limit applies at tt and 1.8 V only. Each leaf cell also has its own configuration with
DRC, LVS and one bench on the cell alone, and every one of them ends SIGNOFF PASS.

Figures by corner
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
     - Source
   * - Conversion gain, LP
     - 9.55 dB
     - 11.44 dB
     - 6.97 dB
     - whole run
     - extracted
   * - Conversion gain, HL
     - 13.47 dB
     - 15.29 dB
     - 10.88 dB
     - whole run
     - extracted
   * - Input P1dB, HL, at the pins
     - -12.56 dBm
     - -13.99 dBm
     - -11.10 dBm
     - whole run
     - extracted
   * - Input P1dB, HL, available
     - -18.1 dBm
     - -19.5 dBm
     - -16.6 dBm
     - whole run
     - extracted
   * - Input P1dB, LP, at the pins
     - -14.34 dBm
     - -15.47 dBm
     - -13.13 dBm
     - ``make gain-power``
     - extracted
   * - Input P1dB, LP, available
     - -19.8 dBm
     - -21.0 dBm
     - -18.6 dBm
     - ``make gain-power``
     - extracted
   * - IIP3, HL, at the pins
     - -2.60 dBm
     - -4.86 dBm
     - -1.89 dBm
     - whole run
     - model
   * - IIP3, HL, available
     - -8.1 dBm
     - -10.4 dBm
     - -7.4 dBm
     - whole run
     - model
   * - IIP3, HL, at the pins
     - -2.77 dBm
     -
     -
     - ``make twotone``
     - extracted
   * - IIP3, LP, at the pins
     - -3.43 dBm
     -
     -
     - ``make twotone-lp``
     - extracted
   * - Supply power, LP
     - 12.36 mW
     - 9.58 mW
     - 14.23 mW
     - whole run
     - extracted
   * - Supply power, HL
     - 22.18 mW
     - 17.26 mW
     - 25.31 mW
     - whole run
     - extracted
   * - Mode settling, worse edge
     - 80 ns
     - 90 ns
     - 70 ns
     - whole run
     - extracted

The extracted two-tone of ``make twotone`` takes -34 and -28 dBm a tone, and its intercepts
agree within 0.1 dB with an IM3 slope of 2.98 (``doc/twotone.rst``). ``make twotone-lp`` runs the
same tones in LP. The model's IIP3 at tt is 0.17 dB above the extracted transistors', so its
third-order term stands for the transistors' at small signal. Both two-tone runs are of
2026-12-25.

Plots
-----

Each plot is drawn by the tool named under it from the run of its make target.

.. image:: datasheet/gain_power.png

Gain against input power in both modes at the three corners, with each input P1dB circled
(extracted, ``make gain-power``, ``tools/plot_gain_power.py``). At every corner HL compresses
1.5 to 2 dB later than LP, whose smaller pair drives the same quad sinks with less current.

.. image:: datasheet/model_twotone.png

The model's two-tone output in HL at tt against the power of each tone, with slope-1 and
slope-3 lines through the -30 dBm level (model fitted by the model bench at tt,
``make model-twotone``, ``tools/plot_model_twotone.py``). The intercept from -35 to -20 dBm a
tone lies between -2.57 and -2.74 dBm. Above about -15 dBm a tone the model's cubic is clamped
at its peak, so the curves bend away.

.. image:: datasheet/tuning.png

Gain against RF frequency with the LO 100 MHz below, -30 dBm at the pins, tt (extracted,
``make tuning``, ``tools/plot_tuning.py``). The gain stays within 1.5 dB of its peak from 2.0 to
2.8 GHz in LP and within 1.2 dB in HL.

.. image:: datasheet/lo_power.png

Gain against LO available power from -10 to +3 dBm, -30 dBm RF at the pins, tt (extracted,
``make lo-power``, ``tools/plot_lo_power.py``). The gain is 1 dB below its flat value at
-8.4 dBm of LO in LP and -5.5 dBm in HL, so the nominal 0 dBm LO has 5.5 dB of margin in HL.

.. image:: datasheet/supply.png

Gain against supply from 1.3 to 1.95 V, tt process and 27 C (extracted, ``make supply``,
``tools/plot_supply.py``). Across the operating range the gain moves by 0.7 dB. Below 1.5 V
it falls faster, by 1.3 dB in LP from 1.5 to 1.3 V.

.. image:: datasheet/mode.png

Gain in 10 ns windows after each mode-pin change, tt (extracted, ``make mode-windows``,
``tools/plot_mode.py``). LP to HL settles in 80 ns and HL to LP in 70 ns.

.. image:: offset/offset300.png

IF offset of 300 mismatch samples at slow, -40 and 85 C, both modes (schematic,
``make offset300``, ``tools/offset_histogram.py``). The worst of the 600 runs is 8.48 mV and the
HL sigma is 2.83 mV (``doc/offset.rst``). This run is of the core before the LP currents were cut
back and has not been repeated since. The whole run's 30 samples hold the present core.

.. image:: layout/oshmix.png

The drawn core (``make layout``, ``tools/layout_png.py``).

Power and block currents
------------------------

Supply current by block at tt and 1.8 V, from ``make block-currents`` (schematic, because the
device currents are read by instance name, which the extraction renumbers). The pair current
flows through the off-core coils, and the quad's current flows from the loads through the
switches into the sinks, so the loads and the sinks carry the same current.

.. list-table::
   :header-rows: 1

   * - Block
     - LP
     - HL
   * - gm_pair, both sides, through the coils
     - 3.970 mA
     - 6.800 mA
   * - if_load, quad and its sinks, both sides
     - 1.211 mA
     - 2.431 mA
   * - if_buffer, both followers
     - 1.280 mA
     - 2.511 mA
   * - bias, mirror legs and replicas
     - 0.355 mA
     - 0.528 mA
   * - iref
     - 0.050 mA
     - 0.050 mA
   * - Supply current
     - 6.866 mA
     - 12.320 mA
   * - Supply power
     - 12.36 mW
     - 22.18 mW

The run is of 2026-12-25. The extracted power bench of the whole run gives 12.36 and 22.18 mW
at tt, within 0.01 mW of the schematic sum.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - gm_pair
     - 8,953 um2
   * - quad
     - 8,080 um2
   * - if_load
     - 2,641 um2
   * - if_buffer
     - 1,082 um2
   * - bias
     - 22,952 um2
   * - Core (oshmix), with wiring
     - 67,415 um2 (313.1 um by 215.3 um)

The cells are drawn from the kit's device generators by the Magic scripts in ``layout/``. The
bias block is the largest cell. It holds five 30 um decoupling MIMs and about 1 mm of 1 um long
PMOS mirror fingers.

I/Q core
--------

``oshmix_iq`` gives I and Q outputs from one RF input. gm_pair and the bias block are those of
``oshmix``, and two half quads share the tank nodes, each with its own IF load (twice the
single core's resistance) and its own IF buffer (sinks of 0.45 mA a side in LP and HG, 0.9 mA in
LG and HL). The ports are those
of ``oshmix`` with the LO and IF pairs doubled.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - lo_i_p, lo_i_n
     - in
     - I LO, 0 dBm from 100 ohm differential, AC-coupled inside, labelled on the I quad's pins
   * - lo_q_p, lo_q_n
     - in
     - Q LO, as the I LO and lagging it by 90 degrees, labelled on the Q quad's pins
   * - if_i_p, if_i_n
     - out
     - buffered I output, DC-coupled follower outputs
   * - if_q_p, if_q_n
     - out
     - buffered Q output, DC-coupled follower outputs

The other ports (vdd, vss, rf_p, rf_n, tank_p, tank_n, iref, mode_gm, mode_quad) and the modes
are as on ``oshmix``. The I/Q fixture (``benches/fixture_iq.sp``) holds the same coils, RF
source and mode pins as the single core's, two LO sources of 0 dBm from 100 ohm differential at
2.3 GHz with lo_q lagging lo_i by 90 degrees, and 1 kohm with 1 pF on each IF output.

With lo_q lagging and the RF above the LO, the Q output leads the I output by 90 degrees. I and
Q are the complex IF amplitudes, projected over whole 10 ns periods, and the image rejection is
\|I - jQ\|^2 over \|I + jQ\|^2. It keeps its sign, so a core with its Q LO swapped reads about
minus its rejection and fails the row.

Rows
~~~~

The figures come from the whole ``signoff run signoff/oshmix_iq.toml`` of ``.ci/run`` on a
clean clone of commit 732a5b2 on 2026-12-25, on the extracted layout of the drawn I/Q core at
every corner. It ended SIGNOFF PASS, and the planted lo_q swap failed the row ``irr``. Each
balance figure is read over 80 to 90 ns, once the 70 to 80 ns window gives the same gain
imbalance within 0.005 dB and phase within 0.02 degrees. A rejection above 69.46 dB, what those
two limits can vouch for, is printed at that floor.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - Conversion gain, lowest path and mode (function)
     - at least 4 dB
     - 10.51 dB
     - 12.72 dB
     - 7.67 dB
   * - Conversion gain, LP, lower path (gain_lp, gain_lp_margin)
     - at least 4 dB, own row 6 dB
     - 10.51 dB
     - 12.72 dB
     - 7.67 dB
   * - Conversion gain, HL, I / Q
     -
     - 14.14 / 14.14 dB
     - 16.17 / 16.17 dB
     - 11.39 / 11.39 dB
   * - Gain imbalance Q over I, LP / HL
     -
     - -0.00004 / -0.00002 dB
     - -0.0002 / -0.0001 dB
     - 0.00001 / 0.00003 dB
   * - Q minus I phase, LP / HL
     -
     - 90.004 / 90.004 deg
     - 90.004 / 90.004 deg
     - 90.004 / 90.004 deg
   * - Image rejection from the I/Q balance, lower mode (irr)
     - at least 60 dB
     - 69.46 dB, the floor
     - 69.46 dB, the floor
     - 69.46 dB, the floor
   * - LO-RF isolation, worse mode (lo_rf_isolation)
     - at least 40 dB
     - 126.0 dB
     - 129.1 dB
     - 122.9 dB
   * - LO-IF isolation, worse mode and path (lo_if_isolation)
     - at least 40 dB
     - 98.0 dB
     - 98.2 dB
     - 98.3 dB
   * - Input P1dB, HL, lower path (p1db_hl)
     - at least -20 dBm
     - -12.66 dBm
     - -14.37 dBm
     - -11.24 dBm
   * - Supply power, HL, coils included (power_hl, tt only)
     - at most 26 mW
     - 24.46 mW
     - 18.96 mW
     - 27.94 mW
   * - Supply power, LP, coils included (power_lp, tt only)
     - at most 15 mW
     - 13.53 mW
     - 10.45 mW
     - 15.56 mW
   * - Pair current over its mirror ratio (pair_ratio)
     - at most 1.10
     - 0.993
     - 0.927
     - 1.069
   * - Peak drain-source voltage, pair and cascodes, up to the later P1dB (vds_peak)
     - at most 1.95 V
     - 1.51 V
     - 1.26 V
     - 1.74 V
   * - Lowest quad or buffer sink drain, HL, up to -20 dBm (sink_margin)
     - at least 0.15 V
     - 0.338 V
     - 0.291 V
     - 0.343 V
   * - Input impedance, AC and transient apart (impedance_methods, tt only)
     - at most 10%
     - 4.6%
     -
     -
   * - Mode settling, worse edge and path (mode_settling, slow only)
     - at most 200 ns
     -
     - 90 ns
     -

Read over 30 to 40 ns, before the fix of Design failures (I/Q balance read before it had
settled), the same core gave 57.9, 50.7 and 68.1 dB of rejection at tt, slow and fast. Those
figures were the tail of the gate bias settling, not the balance.

The mismatch rows run one deck a sample at slow, -40 and 85 C, 30 samples at each, with the RF
on at -30 dBm at the pins, both modes in each deck.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of 60 runs
   * - IF offset, both paths and modes (offset)
     - at most 30 mV
     - 9.57 mV (-40 C, sample 10)
   * - Image rejection from the I/Q balance, lower mode (irr_mismatch)
     - at least 40 dB
     - 49.1 dB (-40 C, sample 22)
   * - Lowest quad sink drain (sink_margin_mismatch)
     - at least 0.15 V
     - 0.373 V (85 C, sample 22)

.. image:: datasheet/iq_mismatch.png

IF offset of both paths and image rejection of the 60 mismatch runs of the whole run (extracted,
``tools/iq_histogram.py``, or ``make iq-mismatch`` for a fresh run of the same samples). The
offsets have a sigma of 3.17 mV over both paths and modes, and the median rejection is 60.6 dB.
13 of the 60 runs read the 69.46 dB floor. Each run is read over 80 to 90 ns, once the 70 to
80 ns window gives the same balance.

Direct image
~~~~~~~~~~~~

The rejection above is computed from the balance of I and Q at the wanted tone. The direct run
puts the RF at 2.2 GHz, the LO minus the IF, and compares the wanted sideband I - jQ per volt of
RF input against that of the wanted tone at 2.4 GHz, -30 dBm at the pins in both cases, each
read over 60 to 70 ns once the 50 to 60 ns window gives the same balance. It ran as ``make
iq-image`` on 2026-12-25 on the extracted I/Q core at tt, in 153 s.

.. list-table::
   :header-rows: 1

   * - Mode
     - Direct image rejection
     - From the balance (whole run)
     - Image conversion gain into the I path alone
   * - LP
     - 69.46 dB, the floor (91.3 dB unclipped)
     - 69.46 dB, the floor
     - 9.63 dB
   * - HL
     - 69.46 dB, the floor (90.2 dB unclipped)
     - 69.46 dB, the floor
     - 13.63 dB

Both methods reach the projection's floor of 69.46 dB, which is what two consecutive windows
with the settling limits of 0.005 dB and 0.02 degrees can vouch for. The unclipped figures
only say that the imbalance left is under what the check can see. The image converts into each
path at about the wanted tone's gain, so the rejection holds only where I and Q are combined in
quadrature after the core.

Crossings
~~~~~~~~~

``make iq-crossings`` runs the I/Q conversion and compression benches on the extracted I/Q core
at four of the single core's worst crossings, on 2026-12-25. The lowest LP gain, 8.12 dB at ff,
1.5 V, 85 C, is held by the own 6 dB row of ``signoff/oshmix_iq_crossings.toml``. The image
rejection is at the 69.46 dB floor at all four crossings, and the lowest isolation is 97.1 dB
LO-IF at ss, 1.95 V, -40 C. No other figure came within 1 dB or 0.05 V of its limit (Corner
crossings, section I/Q core).

Layout
~~~~~~

.. image:: layout/oshmix_iq.png

The drawn I/Q core, 332.6 um by 295.9 um (98,419 um2, ``make layout``, ``make pictures``). The
Q path is the I path mirrored about the axis of gm_pair's tank pins. The half quad, the doubled
load and the I/Q buffer are the single core's scripts run with one parameter changed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row of its own configuration
   * - quad_half
     - 6,023 um2
     - gain of two half quads on one tank, weaker path, at least -3 dB
   * - if_load_double
     - 2,052 um2
     - IF common-mode drop at the HL half-quad current, at most 0.40 V
   * - if_buffer_iq
     - 929 um2
     - follower gain into 1 kohm and 1 pF, at least 0.74
   * - oshmix_iq (top)
     - 98,419 um2
     - conversion gain, lowest path and mode, at least 4 dB

Behavioural model
-----------------

``model/oshmix.va`` is a Verilog-A model of the single core for OpenVAF, continuous in time.
It has no RF frequency response, because the tanks are not in it, so it holds near 2.4 GHz
only, where it was fitted. The I/Q core has no model. The RF pins
load the source with ``cin`` and the LO pins with ``clo``. The differential RF voltage v drives
a current a1 v - a3 v^3, held at its peak value past v = sqrt(a1 / 3 a3). The LO commutates it
by tanh(v_lo / knee). The IF current flows into a load of ``rload`` with a pole at ``fpole`` on
each side, and followers of ``rout`` hold the outputs at ``vcm`` above the load nodes. The
supply, tank and iref pins draw the currents of the transistors. LP and HL each have their own
set of parameters, and the mode pins blend them through smooth thresholds at half the supply.

The model covers HG and LG by that blend, without being fitted to them. a1 is the pair's
transconductance times the gain of the quad, load and follower path, so mode_gm takes
``gm_step``, the pair's own transconductance step between its LP and HL currents, and
mode_quad the rest of the LP-to-HL change of a1. The pair keeps its a3/a1, and the input
capacitance and tank current follow mode_gm, while the knee, LO capacitance, output common
mode and supply current follow mode_quad. The bench reads ``gm_step`` at each corner from a DC
sweep of one pair finger at the two tank currents its sweeps measure.

The model bench (``python3 -m model.bench``, bench ``model`` of ``signoff/oshmix.toml``) runs at
each corner thirteen 3 dB RF steps from -33.5 to +2.5 dBm at the pins in both modes on the
extracted transistors, and two runs with the LO 6 and 12 dB down. It fits a1, a3 and the knee with
scipy, writes ``oshmix_fit.lib`` into its run folder, compiles the model and runs it in the same
fixture. The gain error is the largest difference between model and transistors at any step up
to the transistors' 1 dB point. The same bench runs HG and LG at -30 dBm on the transistors and
on the model and prints the worse difference, which the own row model_gain_mixed holds to 1 dB.
Its transistor gains are read over 30 to 40 ns. The same deck run to 60 ns on the extracted core
at tt and fast gave the 40 to 50 and 50 to 60 ns windows within 0.004 dB of that one
(2026-12-25).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, LP
     - Gain error, HL
     - Gain error, HG
     - Gain error, LG
     - Model gain, LP
     - Model gain, HL
     - IIP3, HL
   * - tt
     - 0.180 dB
     - 0.101 dB
     - 0.179 dB
     - 0.090 dB
     - 9.59 dB
     - 13.47 dB
     - -2.60 dBm
   * - slow
     - 0.120 dB
     - 0.178 dB
     - 0.094 dB
     - 0.013 dB
     - 11.46 dB
     - 15.33 dB
     - -4.86 dBm
   * - fast
     - 0.116 dB
     - 0.201 dB
     - 0.261 dB
     - 0.159 dB
     - 6.99 dB
     - 10.91 dB
     - -1.89 dBm

The errors in HG and LG are at -30 dBm. ``gm_step`` reads 3.29, 3.20 and 3.30 dB at tt, slow and
fast. The blend that took all of a1's step from mode_gm missed HG and LG by 1.09 to 1.44 dB on
the same runs.

The fitted parameters at tt, from ``oshmix_fit.lib`` of ``make model-twotone``'s model bench run
on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Parameter
     - LP
     - HL
   * - a1
     - 4.27 mA/V
     - 7.04 mA/V
   * - a3
     - 0.093 A/V^3
     - 0.084 A/V^3
   * - knee
     - 0.193 V
     - 0.342 V
   * - cin
     - 472 fF
     - 472 fF
   * - clo
     - 143 fF
     - 143 fF
   * - vcm
     - 0.971 V
     - 0.802 V
   * - itank
     - 1.99 mA
     - 3.40 mA
   * - idd
     - 2.86 mA
     - 5.48 mA

``gm_step`` is 1.461 (3.29 dB) in the same fit.

``rload`` (1.3 kohm), ``fpole`` (250 MHz) and ``rout`` (30 ohm) are fixed, so a1 carries the
load's corner spread. The model does not hold past the 1 dB point, for two-tone levels near
compression or for noise. In HG and LG it is checked at -30 dBm only, not in compression.

Not covered
-----------

- The noise figure is taken on the schematic with estimated tank wire loads, white noise only,
  with generators sized quasi-statically from the kit's noise model (Noise figure). The I/Q core's
  I path has no contributors' table, and its tone gains are not compared with its extraction.
- The RF input impedance has been run at tt only (Input impedance).
- The second-order intercept is held over mismatch at tt only, on the schematic with estimated
  tank wire loads, and two of its 30 samples miss the own row (Second-order intercept).
- The isolation figures leave out the package, the substrate and the coupling of the two
  coils (Port isolation).
- The behavioural model covers the single core near 2.4 GHz only, and the I/Q core has none.
