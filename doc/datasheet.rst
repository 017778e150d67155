Oshmix datasheet
================

Oshmix is a 2.4 GHz doubly balanced down-conversion mixer core for SKY130. It is an LC-tank
folded Gilbert cell: a grounded-source NMOS pair draws its current through two off-core coils,
coupling capacitors carry the RF current into an NMOS switching quad on its own current sinks,
res_high_po loads set the IF gain and NMOS source followers drive the IF load. A mirror bias
block turns a 50 uA reference into every bias voltage. The only stack between the rails is one
load, one switch and one sink, so the core works from 1.5 V. With the RF at 2.4 GHz and the LO
at 2.3 GHz the IF is 100 MHz.

- Conversion gain 12.5 dB (LP) and 13.6 dB (HL) at tt, at least 10.0 dB at every corner (whole
  run, extracted)
- Input 1 dB compression -12.7 dBm at the pins in HL at tt, -14.1 dBm at the worst corner (whole
  run, extracted)
- IIP3 -2.9 dBm at the pins in HL at tt (``make twotone``, extracted, and the whole run's model)
- Supply 1.5 to 1.95 V, 18.4 mW (LP) and 22.5 mW (HL) at 1.8 V, coils included (whole run,
  extracted)
- Two static mode pins, no trim
- Drawn core 313.1 um by 215.3 um (67,415 um2, ``make layout``)
- I/Q core ``oshmix_iq`` on the same transconductor: 13.6 dB (LP) and 14.3 dB (HL) at tt, image
  rejection from the I/Q balance 58.2 dB at tt and 43.3 dB worst of 60 mismatch runs, 24.8 mW in
  HL at tt (I/Q whole run, extracted)

Every figure below names its run and says whether it comes from the extracted layout of the
drawn core, the schematic netlists or the Verilog-A model. Runs named "whole run" are one
``signoff run signoff/oshmix.toml`` on 2026-12-24 of the tree that adds this datasheet, which
extracts the drawn top from ``build/layout/oshmix.gds`` and simulates that netlist at every
corner. It ended SIGNOFF PASS, with both planted faults caught. The crossing rows come from
``signoff run signoff/oshmix_crossings.toml`` of the same tree and day.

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
     - static CMOS levels, 1 raises the transconductor or the quad current

The pin capacitances are the fitted model's ``cin`` and ``clo`` at tt (model bench, below).
The tank pins sit between gm_pair and the quad because a route to the core's edge would add
tank capacitance, so the coils must reach them from above.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode_gm
     - mode_quad
     - Mode
     - Pair, a side
     - Quad sink, a side
     - Follower, a side
     - Supply power, tt, 1.8 V (whole run, extracted)
   * - 0
     - 0
     - low power (LP)
     - 3.0 mA
     - 0.6 mA
     - 1.2 mA
     - 18.44 mW
   * - 1
     - 1
     - high linearity (HL)
     - 3.5 mA
     - 1.2 mA
     - 1.2 mA
     - 22.51 mW
   * - 1
     - 0
     - mixed
     - 3.5 mA
     - 0.6 mA
     - 1.2 mA
     - not measured
   * - 0
     - 1
     - mixed
     - 3.0 mA
     - 1.2 mA
     - 1.2 mA
     - not measured

The currents a side are the values the mirror ratios set. ``make block-currents`` (schematic, tt)
measures 3.01 and 3.49 mA a side in the pair, 0.61 and 1.22 mA in each quad sink, and 1.28 and
1.26 mA in each follower. mode_gm switches the pair's bias step and mode_quad switches the steps
of the quad sink and the LO bias. The two mixed settings are not characterised on the transistors. The model covers them
by taking its transconductance terms from mode_gm and its commutation, output and supply terms
from mode_quad. After a change between LP and HL the gain settles within 0.5 dB in at most
40 ns (whole run, extracted, slow corner).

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
     - 2.4 GHz, the tanks peak at 2395 MHz (LP) and 2421 MHz (HL) at tt (``make tuning``, extracted)
   * - LO
     - 2.3 GHz, 0 dBm available from 100 ohm differential (0.894 V EMF), about 0.45 V peak a gate
   * - Reference current
     - 50 uA
   * - Process corners
     - tt, ss and ff, with resistors and MIMs at their low and high corners

The corners in the tables are tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C, high sheet resistance and
MIM density) and fast (ff, 1.95 V, 85 C, low sheet resistance and MIM density).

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
     - 12.54 dB
     - tt
     - whole run
     - extracted
   * - Conversion gain, lower mode (function)
     - at least 4 dB
     - 10.00 dB
     - fast
     - whole run
     - extracted
   * - Conversion gain, LP (gain_lp)
     - at least 4 dB
     - 10.00 dB
     - fast
     - whole run
     - extracted
   * - Input P1dB, HL (p1db_hl)
     - at least -20 dBm at the pins
     - -14.13 dBm (-19.6 dBm available)
     - slow
     - whole run
     - extracted
   * - IF offset, 30 samples, -40 and 85 C, both modes (offset)
     - at most 30 mV
     - 6.30 mV
     - slow
     - whole run
     - extracted
   * - Mode settling, worse edge (mode_settling)
     - at most 200 ns
     - 40 ns
     - slow
     - whole run
     - extracted
   * - Supply power, HL (power_hl)
     - at most 26 mW
     - 22.51 mW
     - tt
     - whole run
     - extracted
   * - Model gain against transistors, LP (model_gain_lp)
     - at most 1 dB
     - 0.159 dB
     - tt
     - whole run
     - model and extracted
   * - Model gain against transistors, HL (model_gain_hl)
     - at most 1 dB
     - 0.209 dB
     - fast
     - whole run
     - model and extracted
   * - IIP3, HL, stretch (iip3_hl)
     - at least -8 dBm at the pins
     - -2.86 dBm (-8.4 dBm available)
     - tt
     - whole run
     - model
   * - Pair current over its mirror ratio (pair_ratio)
     - at most 1.10
     - 1.080
     - fast
     - whole run
     - extracted
   * - Lowest sink drain, LO on, -20 dBm in HL (sink_margin)
     - at least 0.15 V
     - 0.273 V
     - slow
     - whole run
     - extracted
   * - Lowest quad sink drain, offset samples (sink_margin_mismatch)
     - at least 0.15 V
     - 0.341 V
     - slow
     - whole run
     - extracted
   * - Peak drain-source voltage, pair and cascodes (vds_peak)
     - at most 1.95 V
     - 1.89 V
     - fast
     - whole run
     - extracted
   * - Model gain, LP (model_gain_floor)
     - at least 4 dB
     - 10.01 dB
     - fast
     - whole run
     - model
   * - Conversion gain, LP, crossing (gain_lp)
     - at least 4 dB
     - 10.47 dB
     - ff, 1.5 V, 85 C
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted
   * - Lowest sink drain, crossing (sink_margin)
     - at least 0.15 V
     - 0.271 V
     - ss, 1.5 V, -40 C, low passives
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted
   * - Peak drain-source voltage, crossing (vds_peak)
     - at most 1.95 V
     - 1.69 V
     - ss, 1.95 V, -40 C
     - ``signoff run signoff/oshmix_crossings.toml``
     - extracted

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
     - 12.54 dB
     - 14.32 dB
     - 10.00 dB
     - whole run
     - extracted
   * - Conversion gain, HL
     - 13.61 dB
     - 15.39 dB
     - 11.10 dB
     - whole run
     - extracted
   * - Input P1dB, HL, at the pins
     - -12.70 dBm
     - -14.13 dBm
     - -11.28 dBm
     - whole run
     - extracted
   * - Input P1dB, HL, available
     - -18.2 dBm
     - -19.6 dBm
     - -16.8 dBm
     - whole run
     - extracted
   * - Input P1dB, LP, at the pins
     - -16.83 dBm
     - -17.98 dBm
     - -15.54 dBm
     - ``make gain-power``
     - extracted
   * - Input P1dB, LP, available
     - -22.3 dBm
     - -23.5 dBm
     - -21.0 dBm
     - ``make gain-power``
     - extracted
   * - IIP3, HL, at the pins
     - -2.86 dBm
     - -5.00 dBm
     - -2.20 dBm
     - whole run
     - model
   * - IIP3, HL, available
     - -8.4 dBm
     - -10.5 dBm
     - -7.7 dBm
     - whole run
     - model
   * - IIP3, HL, at the pins
     - -2.93 dBm
     -
     -
     - ``make twotone``
     - extracted
   * - Supply power, LP
     - 18.44 mW
     - 14.27 mW
     - 21.27 mW
     - whole run
     - extracted
   * - Supply power, HL
     - 22.51 mW
     - 17.45 mW
     - 25.90 mW
     - whole run
     - extracted
   * - Mode settling, worse edge
     - 30 ns
     - 40 ns
     - 30 ns
     - whole run
     - extracted

The extracted two-tone of ``make twotone`` takes -34 and -28 dBm a tone, and its intercepts
agree within 0.1 dB with an IM3 slope of 2.97 (``doc/twotone.rst``). The model's IIP3 at tt is
0.07 dB above the extracted transistors', so its third-order term stands for the transistors'
at small signal.

Plots
-----

Each plot is drawn by the tool named under it from the run of its make target.

.. image:: datasheet/gain_power.png

Gain against input power in both modes at the three corners, with each input P1dB circled
(extracted, ``make gain-power``, ``tools/plot_gain_power.py``). At every corner HL compresses
about 4 dB later than LP.

.. image:: datasheet/model_twotone.png

The model's two-tone output in HL at tt against the power of each tone, with slope-1 and
slope-3 lines through the -30 dBm level (model fitted by the model bench at tt,
``make model-twotone``, ``tools/plot_model_twotone.py``). The intercept from -35 to -20 dBm a
tone lies between -2.83 and -3.01 dBm. Above about -15 dBm a tone the model's cubic is clamped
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
``tools/plot_supply.py``). Across the operating range the gain moves by 0.6 dB. Below 1.5 V
it falls faster, by 1.1 dB in LP from 1.5 to 1.3 V.

.. image:: datasheet/mode.png

Gain in 10 ns windows after each mode-pin change, tt (extracted, ``make mode-windows``,
``tools/plot_mode.py``). LP to HL settles in 30 ns and HL to LP in 20 ns.

.. image:: offset/offset300.png

IF offset of 300 mismatch samples at slow, -40 and 85 C, both modes (schematic,
``make offset300``, ``tools/offset_histogram.py``). The worst of the 600 runs is 8.48 mV and the
HL sigma is 2.83 mV (``doc/offset.rst``).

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
     - 6.015 mA
     - 6.984 mA
   * - if_load, quad and its sinks, both sides
     - 1.211 mA
     - 2.431 mA
   * - if_buffer, both followers
     - 2.550 mA
     - 2.511 mA
   * - bias, mirror legs and replicas
     - 0.413 mA
     - 0.528 mA
   * - iref
     - 0.050 mA
     - 0.050 mA
   * - Supply current
     - 10.239 mA
     - 12.504 mA
   * - Supply power
     - 18.43 mW
     - 22.51 mW

The extracted power bench of the whole run gives 18.44 and 22.51 mW at tt, within 0.01 mW of the
schematic sum.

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
     - 22,519 um2
   * - Core (oshmix), with wiring
     - 67,415 um2 (313.1 um by 215.3 um)

The cells are drawn from the kit's device generators by the Magic scripts in ``layout/``. The
bias block is the largest cell. It holds five 30 um decoupling MIMs and about 1 mm of 1 um long
PMOS mirror fingers.

I/Q core
--------

``oshmix_iq`` gives I and Q outputs from one RF input. gm_pair and the bias block are those of
``oshmix``, and two half quads share the tank nodes, each with its own IF load (twice the
single core's resistance) and its own IF buffer (sinks of 0.9 mA a side). The ports are those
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

The figures come from one whole ``signoff run signoff/oshmix_iq.toml`` on 2026-12-24, on the
extracted layout of the drawn I/Q core at every corner. It ended SIGNOFF PASS, and the planted
lo_q swap failed the row ``irr``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - Conversion gain, lowest path and mode (function)
     - at least 4 dB
     - 13.64 dB
     - 15.69 dB
     - 10.88 dB
   * - Conversion gain, LP, lower path (gain_lp)
     - at least 4 dB
     - 13.64 dB
     - 15.69 dB
     - 10.88 dB
   * - Conversion gain, HL, I / Q
     -
     - 14.28 / 14.27 dB
     - 16.26 / 16.24 dB
     - 11.61 / 11.60 dB
   * - Gain imbalance Q over I, LP / HL
     -
     - -0.021 / -0.011 dB
     - -0.050 / -0.024 dB
     - -0.006 / -0.003 dB
   * - Q minus I phase, LP / HL
     -
     - 90.02 / 90.02 deg
     - 90.02 / 90.01 deg
     - 90.01 / 90.02 deg
   * - Image rejection from the I/Q balance, lower mode (irr)
     - at least 40 dB
     - 58.2 dB
     - 50.7 dB
     - 68.7 dB
   * - Input P1dB, HL, lower path (p1db_hl)
     - at least -20 dBm
     - -12.88 dBm
     - -14.45 dBm
     - -11.50 dBm
   * - Supply power, HL, coils included (power_hl, tt only)
     - at most 26 mW
     - 24.79 mW
     - 19.15 mW
     - 28.53 mW
   * - Supply power, LP, coils included
     -
     - 20.74 mW
     - 16.01 mW
     - 23.91 mW
   * - Pair current over its mirror ratio (pair_ratio)
     - at most 1.10
     - 1.003
     - 0.938
     - 1.080
   * - Peak drain-source voltage, pair and cascodes, up to the later P1dB (vds_peak)
     - at most 1.95 V
     - 1.52 V
     - 1.27 V
     - 1.75 V
   * - Lowest quad or buffer sink drain, HL, up to -20 dBm (sink_margin)
     - at least 0.15 V
     - 0.336 V
     - 0.290 V
     - 0.341 V
   * - Mode settling, worse edge and path (mode_settling, slow only)
     - at most 200 ns
     -
     - 20 ns
     -

The mismatch rows run one deck a sample at slow, -40 and 85 C, 30 samples at each, with the RF
on at -30 dBm at the pins, both modes in each deck.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of 60 runs
   * - IF offset, both paths and modes (offset)
     - at most 30 mV
     - 10.38 mV (-40 C, sample 4)
   * - Image rejection from the I/Q balance, lower mode (irr_mismatch)
     - at least 35 dB
     - 43.3 dB (-40 C, sample 3)
   * - Lowest quad sink drain (sink_margin_mismatch)
     - at least 0.15 V
     - 0.362 V (85 C, sample 1)

.. image:: datasheet/iq_mismatch.png

IF offset of both paths and image rejection of the 60 mismatch runs of the whole run (extracted,
``tools/iq_histogram.py``, or ``make iq-mismatch`` for a fresh run of the same samples). The
offsets have a sigma of 3.11 mV over both paths and modes, and the median rejection is 51.9 dB.

Direct image
~~~~~~~~~~~~

The rejection above is computed from the balance of I and Q at the wanted tone. The direct run
puts the RF at 2.2 GHz, the LO minus the IF, and compares the wanted sideband I - jQ per volt of
RF input against that of the wanted tone at 2.4 GHz, -30 dBm at the pins in both cases. It ran
as ``make iq-image`` on 2026-12-24 on the extracted I/Q core at tt.

.. list-table::
   :header-rows: 1

   * - Mode
     - Direct image rejection
     - From the balance (whole run)
     - Image conversion gain into the I path alone
   * - LP
     - 60.1 dB
     - 58.2 dB
     - 12.78 dB
   * - HL
     - 63.8 dB
     - 63.8 dB
     - 13.78 dB

The image converts into each path at about the wanted tone's gain, so the rejection holds only
where I and Q are combined in quadrature after the core.

Crossings
~~~~~~~~~

``make iq-crossings`` runs the I/Q conversion and compression benches on the extracted I/Q core
at four of the single core's worst crossings. No figure came within 1 dB or 0.05 V of its
limit, so no crossing row was added. The lowest image rejection of the crossings is 44.5 dB,
at ff, 1.95 V, 85 C with high resistors and MIMs, and the lowest LP gain 11.43 dB at ff,
1.5 V, 85 C (Corner crossings, section I/Q core).

Layout
~~~~~~

.. image:: layout/oshmix_iq.png

The drawn I/Q core, 328.3 um by 295.9 um (97,156 um2, ``make layout``, ``make pictures``). The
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
     - 97,156 um2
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
supply, tank and iref pins draw the currents of the transistors. Each mode has its own set of
parameters, and the mode pins blend them through smooth thresholds at half the supply.

The model bench (``python3 -m model.bench``, bench ``model`` of ``signoff/oshmix.toml``) runs at
each corner thirteen 3 dB RF steps from -33.5 to +2.5 dBm at the pins in both modes on the
extracted transistors, and two runs with the LO 6 and 12 dB down. It fits a1, a3 and the knee with
scipy, writes ``oshmix_fit.lib`` into its run folder, compiles the model and runs it in the same
fixture. The gain error is the largest difference between model and transistors at any step up
to the transistors' 1 dB point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, LP
     - Gain error, HL
     - Model gain, LP
     - Model gain, HL
     - IIP3, HL
   * - tt
     - 0.159 dB
     - 0.110 dB
     - 12.58 dB
     - 13.62 dB
     - -2.86 dBm
   * - slow
     - 0.089 dB
     - 0.182 dB
     - 14.33 dB
     - 15.43 dB
     - -5.00 dBm
   * - fast
     - 0.090 dB
     - 0.209 dB
     - 10.01 dB
     - 11.14 dB
     - -2.20 dBm

The fitted parameters at tt, from ``oshmix_fit.lib`` of ``make model-twotone``'s model bench run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - LP
     - HL
   * - a1
     - 6.04 mA/V
     - 7.16 mA/V
   * - a3
     - 0.230 A/V^3
     - 0.091 A/V^3
   * - knee
     - 0.193 V
     - 0.342 V
   * - cin
     - 473 fF
     - 472 fF
   * - clo
     - 143 fF
     - 143 fF
   * - vcm
     - 0.940 V
     - 0.802 V
   * - itank
     - 3.01 mA
     - 3.49 mA
   * - idd
     - 4.19 mA
     - 5.48 mA

``rload`` (1.3 kohm), ``fpole`` (250 MHz) and ``rout`` (30 ohm) are fixed, so a1 carries the
load's corner spread. The model does not hold past the 1 dB point, for two-tone levels near
compression, for noise, or for the mixed mode settings, which no transistor run has checked.

Not covered
-----------

- Noise is not characterised. ngspice has no periodic noise analysis, and the specification
  sets no noise row.
- The mixed mode settings are not characterised on the transistors.
- The behavioural model covers the single core near 2.4 GHz only, and the I/Q core has none.
