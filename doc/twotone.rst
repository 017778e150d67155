Two-tone intercept
==================

The third-order intercept of the core is taken from a two-tone testbench in the high-linearity
mode (HL). Two tones of equal EMF at 2400 and 2410 MHz drive the RF pins, and the LO stays at
2300 MHz, so the IF fundamentals fall at 100 and 110 MHz and the third-order products
(2f1 - f2 and 2f2 - f1) at 90 and 120 MHz. ``benches/twotone.sp`` runs the tones at two levels,
each for 30 ns of settling and a 100 ns window, and ``measure/twotone.py`` projects the RF pin
voltage on both tones and the differential IF on all four IF tones over that window. Every tone
is a multiple of 10 MHz, so the 100 ns window holds whole periods of each.

For each level we take:

- the tone power, the mean of the two tones in dBm at the pins, referred to 100 ohm
  differential like every RF level in the project
- the IM3 ratio, the mean IF fundamental over the mean IF IM3 in dB
- the intercept, IIP3 = tone power + IM3 ratio / 2
- the conversion gain, the mean IF fundamental over the mean RF tone

The extrapolation only holds where the IM3 grows 3 dB per dB of tone power, so the measurement
also prints the slope of the IM3 between the two levels and fails when it lies outside 2.5 to
3.5. The levels are -34 and -28 dBm a tone. The IM3 at -34 dBm is more than 40 dB above the
numerical floor of the projection. The upper level sits 15 dB below the single-tone P1dB, a
wide margin because the peak of two equal tones is 6 dB above either tone. On the schematic at
tt, with the same tones, the slope between neighbouring levels was 3.1 from -40 to -37 dBm and
reached 3.5 from -25 to -19 dBm, where the IM5 products were at -47 dBc.

Results
-------

From ``signoff sim sweeps/twotone.toml twotone --corner tt`` on 2026-12-25, extracted layout
of the drawn top (``build/layout/oshmix.gds``), tt (1.8 V, 27 C), HL. The schematic column is the
same bench with ``--schematic`` on 2026-12-24, on the core before its replica cascode was widened
(HL pair 3.49 against 3.40 mA a side at tt), and is kept for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted, tt
     - Schematic, tt
   * - Tone power, low level
     - -34.52 dBm
     - -34.35 dBm
   * - Tone power, high level
     - -28.52 dBm
     - -28.35 dBm
   * - IM3 ratio, low level
     - 63.50 dBc
     - 64.38 dBc
   * - IM3 ratio, high level
     - 51.62 dBc
     - 51.39 dBc
   * - IIP3, low level
     - -2.77 dBm
     - -2.15 dBm
   * - IIP3, high level
     - -2.71 dBm
     - -2.65 dBm
   * - Gain, low level
     - 13.45 dB
     - 13.37 dB
   * - IM3 slope
     - 2.98 dB/dB
     - 3.16 dB/dB
   * - Fundamental slope
     - 0.994 dB/dB
     - 0.995 dB/dB

The two extracted intercepts agree within 0.1 dB and the slopes are close to 3 and 1, so we
take -2.8 dBm as the IIP3 of the extracted core at tt in HL. Before the replica cascode was
widened the same run gave -2.93 and -2.87 dBm.

Low-power mode
--------------

``make twotone-lp`` runs the same deck in LP (``--at hl=0``) with the same tone levels, on the
extracted top at tt. The first column is the tree before the LP currents were cut back (pair
3.0 mA and followers 1.2 mA a side), run from that tree with its own layout, and the second the
present core (pair 2.0 mA and followers 0.6 mA a side). Both runs are of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Figure, LP, tt, extracted
     - 3.0 mA pair
     - 2.0 mA pair
   * - Tone power, low level
     - -34.52 dBm
     - -34.52 dBm
   * - IM3 ratio, low level
     - 56.91 dBc
     - 62.18 dBc
   * - IM3 ratio, high level
     - 44.57 dBc
     - 50.45 dBc
   * - IIP3, low level
     - -6.07 dBm
     - -3.43 dBm
   * - IIP3, high level
     - -6.24 dBm
     - -3.30 dBm
   * - Gain, low level
     - 12.54 dB
     - 9.54 dB
   * - IM3 slope
     - 3.04 dB/dB
     - 2.95 dB/dB

With the smaller pair the same input drives less RF current into the quad, whose sinks are
unchanged, so LP gains 2.6 dB of IIP3 for the 3 dB of gain it gives up. Tones of -40 and
-34 dBm gave -6.59 and -6.07 dBm before and -4.35 and -3.43 dBm after, with IM3 slopes of 2.82
and 2.69. We have not traced why the slope falls at the lower levels, and quote the -34 and
-28 dBm levels, whose slopes lie within 0.05 of 3.

Model against transistors
-------------------------

The model bench imports ``intercept()`` from ``measure/twotone.py`` and runs the low level of the
same deck on the fitted model, so its IIP3 goes beside the extracted one here. The model column
is from ``signoff sim signoff/oshmix.toml model --corner tt`` on 2026-12-25, whose fit came from
its own extracted transistor sweeps at tt. The level sweep is ``tools/plot_model_twotone.py`` on
that fit (tones from -40 to 0 dBm, 5 dB apart), which draws ``doc/datasheet/model_twotone.png``.
``make twotone`` runs both benches and prints the comparison (``tools/iip3_table.py``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted, tt
     - Model, tt
   * - IIP3, -34 dBm a tone
     - -2.77 dBm
     - -2.60 dBm
   * - IIP3, -28 dBm a tone
     - -2.71 dBm
     - -2.61 dBm at -25.5 dBm a tone (level sweep)
   * - IIP3 of the fitted cubic alone
     -
     - -2.55 dBm
   * - IM3 slope
     - 2.98 dB/dB
     - 3.00 dB/dB from -35.5 to -30.5 dBm (level sweep)

The model's third-order term lands within 0.2 dB of the transistors' intercept at tt. The cubic
alone gives -2.55 dBm, so the tanh commutation and the output pole move the model's intercept by
only 0.05 dB. On the core before the LP change and the wider replica cascode the model read
-2.86 dBm against the transistors' -2.93 dBm. Above about -15 dBm a tone the model's IM3 flattens where the cubic is clamped past
its peak, so the model is not meant for two-tone levels near compression.
