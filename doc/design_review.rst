Design review
=============

The plan was read before any circuit work in three separate reviews by readers who had no part
in writing it. Each review hunted one kind of fault: ordinary operation, limits and mode
changes, and the budgets. The cases were worked from the kit's model cards and the
specification, and nothing was simulated. Only faults shown with a failing case were reported. A second reading of the plan followed later and
added the I/Q case (DR8). Each fault below is fixed in the first cut and names the run that
shows the fix. The checks listed against a row are the ones that hold it in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - HL at tt and 1.8 V. An uncascoded pair at L = 0.15 um sits about 1 V above its diode
       replica in drain voltage, so DIBL lowers its threshold by about 70 mV and it draws
       1.6 to 1.8 times its mirror ratio. Supply power reaches 27.5 to 29.7 mW against the
       26 mW limit.
     - blocking
     - Each pair drain is cascoded, and the pair gate bias comes from a replica stack of pair
       and cascode whose pair drain sits where the real pair's does.
     - ``power_hl`` at tt, and the own row ``pair_ratio`` (at most 1.10) at every corner.
   * - DR2
     - LP at tt and fast. The first gain budget left out the pair's output resistance, the
       input capacitor divider and the real gm/ID of the kit's device, which put typical LP
       gain near 3 dB and the fast corner under 2 dB.
     - blocking
     - The cascode restores the output resistance. The pair is about 220 um at 3.0 mA (LP) and
       3.5 mA (HL), the input capacitor is 4 pF, and the budget is rebuilt from the measured
       gm/ID sweep.
     - ``function_tt``, ``function`` and ``gain_lp`` at every corner, and ``make gmid``
       (recorded in ``doc/gmid/``).
   * - DR3
     - HL at slow. With the kit's real thresholds the follower output falls to 0.16 to
       0.27 V, at or under its sink's saturation voltage, and the IF troughs go lower.
     - major
     - Followers of about 180 um for little overdrive, sinks sized to stay saturated with
       0.15 V, and the HL quad current held to 1.2 mA a side so the IF common mode stays
       near 1.1 V at slow.
     - Own row ``sink_margin`` (every sink 0.15 V or more) at every corner, and ``p1db_hl``
       at slow.
   * - DR4
     - HL at slow. A vb_lo made by a switch replica stacked on a sink replica, with current
       sources at both ends, is set only by output conductances. Its source impedance was
       36 to 71 kohm, its mismatch spread about 0.12 V and its settling up to 0.8 us.
     - major
     - vb_lo comes from a diode-connected switch replica at the switches' current density in
       each mode, standing on a res_high_po that drops about 0.25 V, so it is a Vgs plus a
       margin from a few kohm.
     - Own row ``sink_margin_mismatch`` over the offset row's 30 samples at slow, -40 and
       85 C, and ``mode_settling`` at every corner.
   * - DR5
     - Offset at slow. One 2.85 um unit per load puts over a third of each resistor in its
       heads, so the loads differ by about 2.2% and the offset sigma is near 10 mV. The worst
       of 30 samples is near 24 mV, and one seed set in seven or eight fails 30 mV.
     - major
     - Each load is four parallel units of 2.85 um by about 9.3 um, interleaved with end
       dummies. The estimate is then about 3 mV sigma.
     - ``offset`` as written in the specification (30 samples, slow, -40 and 85 C).
   * - DR6
     - HL at fast during the compression sweep. The tank sits near 1.9 V and swings up to
       0.43 V at -5 dBm, so an uncascoded pair would see up to 2.3 V drain to source.
     - major
     - The cascodes take the tank swing and the pair stays near 0.4 V. The sweep stops two
       steps past the 1 dB point.
     - Own row ``vds_peak`` (at most 1.95 V on pair and cascodes up to the 1 dB step) at
       every corner.
   * - DR7
     - The planted fault meant to move the model was to be caught by the agreement rows, but
       the model is refitted from the same faulty circuit, so the difference stays near zero.
     - blocking as planned
     - An own row holds the model's own LP gain to 4 dB at every corner, and that fault names
       it.
     - Own row ``model_gain_floor`` of ``signoff/oshmix.toml`` at every corner, and the fault
       ``tests/cases/faults/gm_tank_cap_size.patch``, which brings the refitted model's LP gain to
       3.05 dB at tt and 1.54 dB at fast.
   * - DR8
     - The I/Q core. With the coupling capacitors inside gm_pair, a second quad would join
       the first at the switch sources. In HL, at the I LO crossing, a Q switch 0.45 V higher
       holds the shared source up, turns both I switches off and carries both sinks' current,
       so each quad's conduction depends on the other's LO.
     - major for the I/Q core
     - The 2 pF coupling capacitors are placed in the quad, whose RF ports are the tank
       nodes. Each quad has its own source nodes and sinks.
     - The port list of ``cells/quad.sp``. A one-off transient of the schematic at tt in HL, with a second
       quad on the tank nodes driven by a 90 degree LO, kept both quads' source nodes apart and
       the first quad's sink drain above 0.41 V. The I gain fell from 12.4 to 8.2 dB because the
       RF current splits between the quads. That deck is not kept. The I/Q core now puts two
       half quads, each with its own sources and sinks, on one tank, and its rows in
       ``signoff/oshmix_iq.toml`` (``sink_margin`` among them) simulate that case in CI.

Review of first light
---------------------

The first working circuit was read again from its committed netlists, decks and measurement
code, with runs of the committed circuit in decks kept outside the project. Three design cases
came out of it. Each is fixed and held by the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL1
     - LP at tt, RF swept with the LO 100 MHz below it. The gain was 11.9 dB at 2.1 GHz,
       11.0 dB at 2.4 GHz and 10.6 dB at 2.5 GHz, so the tanks peaked near 2.1 GHz. Each tank
       carried its 0.51 pF MIM plus the cascode drain and the quad's coupling path, and
       extraction adds more.
     - major
     - The tank MIMs were cut to suit the extracted core, so that its gain peaks within 50 MHz
       of 2.4 GHz at tt.
     - ``make tuning`` (gain against RF frequency from 2.0 to 2.8 GHz in both modes),
       recorded in ``doc/tuning.rst``.
   * - FL2
     - The lowest LP gain lies outside the sign-off corners. At ff, 1.5 V, 85 C with low
       resistors and MIMs it was 8.14 dB, against 8.96 dB at the fast corner (1.95 V).
     - minor
     - No circuit change was needed. The case is kept as a row so that it is judged on every
       landing.
     - Row ``gain_lp`` at corner ``ff_hot_low`` of ``signoff/oshmix_crossings.toml``.
   * - FL3
     - The quad sink margin at ss, 1.5 V, -40 C with low resistors and MIMs sat on the own
       row's 0.15 V. vb_lo's margin over the switch Vgs was an IR drop on res_high_po, which
       shrinks with the sheet resistance just where a cold ss switch needs the most.
     - major
     - vb_lo comes from a Vgs multiplier on the switch replica, a ratio of equal res_high_po
       units, so the margin follows the switch threshold.
     - Row ``sink_margin`` at corner ``ss_cold_low_passives_low`` of
       ``signoff/oshmix_crossings.toml``, and ``make crossings``.

Review of the layout plan
-------------------------

One reader checked the plan for the layout against Magic's device generators and the rules
signoff applies to drawn cells, with a device drawn and extracted to try each point.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - LR1
     - The LO swap fault patched ``cells/quad.sp`` only. Once the quad has a layout key the
       benches simulate its extraction, so the fault no longer failed ``function_tt``.
     - The fault patches the schematic and the layout script with the same slip, and rebuilds
       with ``make layout``. Every later circuit fault on a drawn cell does the same.
     - The faults check of ``signoff/oshmix.toml``.
   * - LR2
     - With the top drawn and listed alone, signoff stopped because ``cells/oshmix.sp``
       defined none of the leaf subcircuits it uses.
     - ``cells/oshmix.sp`` starts with ``.include`` lines for the five leaf files.
     - The lvs and spec checks of ``signoff/oshmix_top.toml``.
   * - LR3
     - The w = 1 res_high_po units (gm_pair gate bias, the vb_cas foot and the vb_lo units)
       were to move to a drawn width only after the crossing and offset runs, which would then
       describe a superseded circuit. The generators draw only 0.35, 0.69, 1.41, 2.85 and
       5.73 um.
     - The widths moved first, before any crossing or offset run.
     - The lvs check of each leaf cell's analog configuration.

Review of the I/Q plan
----------------------

One reader checked the I/Q section of the plan against the built single core, its measured
figures and the kit's model cards, by hand and without simulation. Three faults were shown
with a failing case, and each is fixed in the I/Q core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - IQ1
     - With lo_q lagging lo_i and the RF above the LO, the Q IF leads the I IF (Q = jI). An
       image rejection taken as \|I + jQ\|^2 over \|I* + jQ*\|^2 reads the wanted tone as the
       mirror, so a correct core reads about minus its rejection and fails, while the lo_q
       swap reads positive and passes. A larger-over-smaller ratio cannot see the swap at all.
     - blocking
     - The rejection is \|I - jQ\|^2 over \|I + jQ\|^2 and keeps its sign. The I/Q fixture and
       the datasheet state the convention.
     - ``tests/test_iq.py`` (Q = j gives at least 60 dB, Q = -j at most -60 dB, 0.7 degrees
       with 0.12 dB gives 40.7 dB, and a swapped pair fails a 40 dB limit), the rows ``irr``
       and ``irr_mismatch``, and the fault ``tests/cases/faults/iq_lo_q_swap.patch`` on
       ``irr``.
   * - IQ2
     - HL at tt and 1.8 V. The single core's 22.51 mW plus a second follower pair at 1.2 mA a
       side is 26.83 mW against 26 mW. Followers at 0.6 mA a side fail the other way, because
       at the slow HL 1 dB point 1 kohm and 1 pF draw 0.54 mA a side and the follower cuts off
       one step later.
     - major
     - The I/Q buffer's sinks are 18 fingers where the single buffer has 24, so they carry
       0.9 mA a side from the same vb_buf, and the I/Q core is held to 26 mW at tt.
     - Own row ``power_hl`` of ``signoff/oshmix_iq.toml`` at tt, and ``p1db_hl`` with the
       buffer sink drain of ``iq_compression`` at every corner.
   * - IQ3
     - The I/Q benches repeated at every corner, with 60 more mismatch runs that need the RF
       on, would bring CI near 50 to 60 minutes.
     - major
     - One mismatch deck a sample with the RF on at -30 dBm gives both offsets, the sink
       margin and the rejection. There is no I/Q headroom bench, because the compression deck
       gives the sink margin, and I/Q mode settling runs at slow only, since its bias lines
       carry the single core's gate loads.
     - The CI time in the README.

Review of the receiver-figures plan
-----------------------------------

One reader checked the plan for the receiver figures (noise figure, second-order intercept,
isolation and input impedance) against the built cores, with short runs of the schematic core
kept outside the project. The first row's intercept part bears on the intercept, isolation and
impedance benches, and the rows after it on the noise bench (Oshmix datasheet, Noise figure).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RF1
     - Cost. A transient with 110 noise generators ran 7.4 times slower than a plain one, and
       records long enough for 0.2 dB of noise figure would take 1 to 2 hours a run. Nine such
       runs a mode would not fit the CI time left on 8 cores, nor would 30 intercept samples on
       the extracted core.
     - blocking
     - The intercept samples run on the schematic with the tank nets' extracted wiring
       capacitance as wire loads, and the isolation figures come free from the conversion
       transients that already run. The impedance bench adds one AC run and one short
       transient a mode at tt. Every new bench records its CPU time, and what does not fit in
       CI runs as a make target.
     - The CPU time section of the README: in the clean-clone ``.ci/run`` of commit 732a5b2 the
       31 intercept runs took 955 s (131 s of wall time), the impedance benches 76 s and
       164 s, and the 90 ns I/Q records 227 to 237 s a corner. ``make iq-isolation`` takes
       about 3.4 CPU-minutes a corner and the extracted intercept runs of ``make iip2-more``
       about 160 s each, outside CI. That CI run took 75.7 minutes on 8 cores, and the run of
       commit 06ed22e, with the I/Q configuration beside the others, 67.3 minutes.
   * - RF1 (noise)
     - Cost of the noise transient. Each ``trrandom`` step is a breakpoint, and generator
       amplitudes with PWL corners of their own between the steps more than double the time
       points.
     - blocking
     - The generators step at T_LO/64 and read their amplitude from a table of the LO phase in
       their own B-source, which sets no breakpoint. The bias block has no generator. CI runs
       one all-generator run of 1 us a mode and the balanced-state check, and the contributors,
       the corners and the I/Q core's I path run as ``make noise-more`` and ``make noise-iq``.
     - The CPU time section of the README: in ``signoff run signoff/oshmix_noise.toml`` 1 us of
       record cost 333 and 340 CPU-seconds in LP and HL at tt, and the balanced state's 2 us
       545 CPU-seconds (361, 384 and 550 in the clean-clone ``.ci/run`` of commit 8b78950,
       which took 68.2 minutes on 8 cores with the noise configuration as a third stream). The
       6 us records of ``make noise-more`` take about 1,900 CPU-seconds each.
   * - RF2
     - Known answers. A denominator taken from a source-only run reads F = 1 for any circuit
       whose only generator is the source, so a commutator reads 0 dB where pi^2/8 is right,
       and a sine multiplier passes whatever the generator or periodogram scaling is.
     - blocking
     - The denominator is 4kT x 100 ohm times the EMF-to-IF power gains at 2.4 and 2.2 GHz,
       measured with tones on the same netlist. The source-only run is one row of the
       contributors' table.
     - ``tests/test_noise.py``: the series resistor (F = 2), the sine multiplier (0 and 3.01 dB)
       and the commutator switching on the generators' grid ((64 sin(pi/64))^2 / 8, 0.909 dB),
       each within three of its standard errors, and each failing with the generators sized
       without the 2, a doubled amplitude, a two-sided periodogram or a source-only
       denominator.
   * - RF3
     - Frozen LO. A DC level on the LO pins leaves every gate at vb_lo, so the quad is balanced
       and never one switch on. Noise entering the switch sources then splits equally to both
       IF nodes and is absent from v(if_p, if_n), so a pair generator on the wrong nodes or off
       by 2 passes an IF comparison alone.
     - major
     - The balanced state is named (LO off, high-linearity mode), and the transient with the
       same generators is compared with ``.noise`` of the whole core on v(if_p, if_n) over 20 to
       300 MHz and on v(tank_p, tank_n) over 2.2 to 2.4 GHz, where the pair, sink, coil and
       source generators show.
     - Rows balanced_if, balanced_tank and bias_share of ``signoff/oshmix_noise.toml`` (+0.04,
       -0.40 dB and 0.0%), with the planted fault ``noise_generator_scale.patch`` (generators
       without the 2), which balanced_if catches at 3.05 dB.
   * - RF5
     - Schematic noise configuration. The tank MIMs are sized for the extraction's 170 fF a
       node, so a leaf-only schematic peaks near 2.6 to 2.7 GHz, and its image-to-RF ratio and
       noise weights differ from the drawn core's.
     - minor
     - The noise decks load each tank net with its extracted wiring capacitance (173.3 fF and
       171.4 fF), and the tone gains at 2.4 and 2.2 GHz must stay within 0.3 dB of the
       extracted core's before the figure is quoted for the drawn core.
     - Rows gain_rf_lp_schematic to gain_image_hl_schematic of ``signoff/oshmix_noise.toml``,
       and ``make noise-wire-loads``, which prints both sets of gains.
