Design failures
===============

Each failure met on the way to the first working circuit, with what showed it. Block benches
named here were scratch decks around one or two cells and are not kept in the project.

Buffer sink margin at the slow corner
-------------------------------------

- Symptom: the own row ``sink_margin`` read 0.131 V against 0.15 V at slow (ss, 1.5 V,
  -40 C) in HL. The other corners held 0.22 V or more.
- Cause: HL gain is about 14 dB at slow, so -20 dBm at the pins gives about 0.21 V of IF per
  side at the follower outputs, around a common mode of only 0.37 V. The trough of the IF, with
  the LO ripple on top, took the follower sink drain to 0.13 V.
- Fix: each load unit was shortened from 9.3 um to 7.8 um (300 to about 260 ohm a side), which
  raises the IF common mode by about 50 mV and lowers the swing by 1.3 dB. The ripple capacitor
  grew from 0.76 to 1.1 pF to keep the LO ripple down. The margin is now 0.206 V, and the lowest
  LP gain is 8.96 dB at fast.
- Run: the first whole ``signoff run signoff/oshmix.toml``, headroom bench at slow.

Pair current high at the typical corner
---------------------------------------

- Symptom: the pair drew 1.069 times its mirror ratio at tt and 1.083 at fast.
- Cause: the replica cascode was one finger and sat at about 0.2 V drain to source where the
  real cascode sees about 1.3 V. With less DIBL in the replica its source, and so the replica
  pair's drain, sat 63 mV low.
- Fix: the replica cascode is four fingers wide. Its lower Vgs stands in for the missing DIBL.
- Run: block bench of gm_pair and bias with a quad stand-in, 30 ns transient at tt and fast.

Reference copy low at the slow corner
-------------------------------------

- Symptom: the NMOS copy of the 50 uA reference delivered 4.6% less at slow.
- Cause: the PMOS diode needs 1.22 V at slow, which leaves 0.28 V on the NMOS copy's drain,
  and the L = 2 um copy lost current to channel-length modulation.
- Fix: L = 4 um for the reference diode and its copies. The copy is still 3.4% low at slow,
  and the quad sinks run 5% low there, inside every row.
- Run: block bench of bias at slow.

Sink replicas running low
-------------------------

- Symptom: the quad and follower sinks carried about 8% less than their replica ratio set.
- Cause: the plain diode replicas sat near 0.7 V drain to source while the real sinks sit
  near 0.3 V.
- Fix: each sink replica has an lvt cascode gated by vb_cas, which holds its drain between
  0.23 and 0.37 V.
- Run: block bench of bias with the quad stand-in at tt, slow and fast.

Cascode bias kicked by a mode step
----------------------------------

- Symptom: vb_cas took 95 ns to recover after a step into HL at slow.
- Cause: the step legs switched their gates onto the shared PMOS mirror line. The gate charge
  moved that line by 75 mV for about 20 ns and starved every leg. A 3.6 pF MIM on vb_cas made it
  slower (103 ns).
- Fix: the step legs have their own gate line fed from a second copy of the reference. vb_cas
  and vb_buf no longer move on a mode step.
- Run: block bench of bias at slow with mode-pin steps at 50 ns.

Quad sink margin following the sheet resistance
-----------------------------------------------

- Symptom: the quad sink margin (headroom bench, HL at -20 dBm at the pins) read 0.201 V at
  ss, 1.5 V, -40 C with res and cap low, against 0.275 V at tt. Before the RF levels were named
  at the pins, the same crossing read 0.150 V at -14 dBm.
- Cause: vb_lo stood a diode-connected switch replica on res_high_po, so its margin over the
  switch Vgs was the mirror current times a poly resistance. Low sheet resistance shrank it
  just where the cold ss switch needs the most.
- Fix: the replica is a Vgs multiplier. Its gate sits on a tap of seven equal res_high_po units
  between vb_lo and vss, two above and five below, so vb_lo is 1.4 times the replica's Vgs in
  both modes and the ratio is one of identical units. The worst margin over the crossings is
  now 0.239 V (sf, 1.5 V, -40 C), and its spread over them fell from 146 to 41 mV.
- Run: headroom bench at every corner of ``sweeps/crossings.toml``, schematic, before and
  after.

Cascode over 1.95 V at 1.95 V and cold
--------------------------------------

- Symptom: the own row ``vds_peak`` read 2.066 V at ss, 1.95 V, -40 C, and 1.934 V at the fast
  corner, once the tanks were tuned to 2.4 GHz.
- Cause: the vb_cas foot was an 8 kohm resistor, which held the pair drain near 0.42 V at every
  supply. At ss, 1.95 V, -40 C the cascode took 1.48 V DC and 0.585 V of tank swing at the 1 dB
  step. Raising vb_cas evenly was no cure, because the replica cascode over the replica pair
  had only 0.114 V left at ff, 85 C, 1.95 V with high resistors.
- Fix: the foot is a diode of eight 8 um pair fingers at 0.8 uA/um, so the pair drain sits
  about 0.1 V under vb_gm (0.48 to 0.67 V) and follows the pair's threshold. The worst is now
  1.889 V at the fast corner. A lengthened sink-replica cascode was tried against the side
  effect below and dropped, because its drain collapsed to 0.1 V at fast in HL.
- Side effect: vb_cas now spans 1.08 to 1.46 V, so the quad sink replica's drain sits at 0.27
  to 0.51 V against the real sinks' 0.25 to 0.30 V. The quad sinks run about 6% low in HL at
  ss and cold, and P1dB fell by 0.3 to 1.1 dB, still more than 5 dB clear of its limit.
- Run: compression bench at every crossing of ``sweeps/crossings.toml`` and at the sign-off
  corners, extracted cells, before and after.

Layout failures
---------------

These were met while drawing the leaf cells in Magic. Each run named is a ``make layout`` or a
``signoff run`` or ``signoff extract`` of the cell's own analog configuration.

Empty generator devices in gm_pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: every device of gm_pair came out empty, and the Magic log showed
  "wrong # args: should be snap value".
- Cause: a helper procedure of the script was named ``snap``, which replaced Magic's own
  ``snap`` command that the generators call.
- Fix: the procedure was renamed ``grid``.
- Run: ``make build/layout/gm_pair.gds``.

Stale cells read back
~~~~~~~~~~~~~~~~~~~~~

- Symptom: a corrected gm_pair script still wrote the empty devices of the run before. In the
  quad, the first run of the planted drain slip reported "the ports ifc_p and ifc_n are
  shorted", and rebuilds stopped with "Can't place a cell on an exact copy of itself".
- Cause: ``load CELL`` read the previous run's ``.mag`` and its device cells from
  ``build/layout``, so a new drawing was painted over the old one.
- Fix: each script deletes its own ``.mag`` before it loads the cell.
- Run: ``make build/layout/gm_pair.gds``, and ``signoff run signoff/quad.toml`` (faults).

Pair drains not joined
~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the first extraction of gm_pair gave 72 transistors against 4 and 45 nets against 11.
- Cause: each drain strap joined one pair column to one cascode column only, so the finger
  groups of one side stayed apart.
- Fix: metal2 buses for drain_p and drain_n between the pair and cascode rows, with the gate
  buses moved below the pair.
- Run: ``signoff extract signoff/gm_pair.toml gm_pair``.

MIM spacing in gm_pair
~~~~~~~~~~~~~~~~~~~~~~

- Symptom: DRC rule capm.11 (1.34 um from a MIM to other metal3).
- Cause: the rf pins and the tank via pads sat too close to the MIMs.
- Fix: the input MIM block and the tank MIMs were moved clear.
- Run: ``signoff run signoff/gm_pair.toml``.

Tank capacitance of the drawn pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the extracted tank nodes first carried 37.5 fF to the drain nodes and 43.5 fF from
  drain to vss, on top of the tuning MIM, and the tank peak fell by more than 100 MHz.
- Cause: the generator's full-height metal1 over every 8 um diffusion, and the tank buses run
  close together.
- Fix: partial via coverage on the drain diffusions, tank buses spaced 1 um apart and the
  tank_p straps necked where they pass under the tank_n bus. Drain to tank fell to 24.4 fF,
  drain to vss to 29.4 fF and tank to tank from 13.0 to 7.6 fF. Each tank node still carries
  about 55 fF more than its old wire-load estimate, and the tank MIMs were retuned for it.
- Run: ``signoff extract signoff/gm_pair.toml gm_pair``, and the cell bench's ``tank_peak_ghz``.

Dropped MIM in if_load
~~~~~~~~~~~~~~~~~~~~~~

- Symptom: LVS of if_load reported "cap_mim_m3_1: 1 in the layout, 2 in the schematic".
- Cause: the second ripple MIM was generated exactly on top of the first, and Magic refused to
  place it.
- Fix: each new instance is generated at a spot of its own off the cell before it is moved.
- Run: ``signoff run signoff/if_load.toml``.

Mirrored MIMs in the quad
~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: DRC found metal4 under 0.3 um from the LO drop to a MIM's bottom-plate contact strip.
- Cause: ``sideways`` on a MIM instance did not persist, so the mirrored capacitor kept its
  contact strip on the wrong side.
- Fix: the MIMs are placed unmirrored and the drops moved inside the top plates. The capacitor
  pairs are therefore not mirror images of each other.
- Run: ``signoff run signoff/quad.toml``.

Via1 on generator stripes
~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: 616 "Metal1 overlap of Via1" errors (via.5a) in the quad.
- Cause: a 0.26 um via1 is wider than the generator's 0.23 um metal1 stripes.
- Fix: the metal1 is widened round each via.
- Run: ``signoff run signoff/quad.toml``.

Guard-ring corner contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: mcon.1 and mcon.2 errors at the corners of the quad's guard rings.
- Cause: full via coverage on the top side and on the left and right sides of the same ring.
- Fix: the side vias are drawn at 90% coverage.
- Run: ``signoff run signoff/quad.toml``.

Bias block layout rules
~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: DRC of bias reported met1.6, capm.11 and capm.2b, via2 spacing, m1.2 and met3.6.
- Cause: the lone gate contacts of the single-finger 0.15 um devices were under the metal1
  area rule, the MIM pin stubs were within 1.34 um of capm, two via2 cuts of one net sat
  0.385 um apart, a gate link ran close to a source via pad, and a metal3 pad of the vss via
  stack was under the area rule.
- Fix: a strap bar on the far gate row, the MIM stubs moved up, one shared cut, the link moved
  and the pad grown.
- Run: ``signoff run signoff/bias.toml --only drawn``.

Tank route against the quad's coupling MIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: DRC of the top failed met3.2, met3.3d, m3.3cd and capm.11 at the quad's left edge.
- Cause: the tank routes came in on metal3 and abutted the quad's pin strip. The quad's RF
  coupling MIM sits 0.7 um inside that edge, so the extra metal3 made a 0.2 um notch with the
  MIM's bottom plate and came within 1.34 um of the capacitor.
- Fix: each tank route runs on metal2 and enters the pin strip through a column of nine via2
  cuts 0.26 um from the capacitor.
- Run: ``signoff run signoff/oshmix_top.toml --only drc,lvs,pex``.

Stale top GDS after a script error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: make reported success while the top script had stopped on an error.
- Cause: Magic exits with 0 after a Tcl error, so the old ``oshmix.gds`` stayed and the
  Makefile's size test passed.
- Fix: the script deletes its own GDS before it draws. The same slip came back once when a
  stray brace stopped the if_buffer script and a clean clone's CI failed on the missing GDS,
  while the working tree had kept its old one. The Makefile now removes every cell's GDS
  before its script runs.
- Run: ``make layout``, and ``.ci/run`` on a clean clone.

Top LVS against a changed leaf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: one whole run failed LVS on ``xbias/cas_foot``.
- Cause: ``cells/bias.sp`` changed after the top was built, and the top embeds copies of the
  leaf GDS files.
- Fix: the top's GDS depends on every leaf GDS in the Makefile, so ``make layout`` rebuilds it.
- Run: ``signoff run signoff/oshmix_top.toml``.

Crossing rows with no corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: a clean-clone CI run stopped with "the configuration has no corner" on
  ``signoff/oshmix_crossings.toml``.
- Cause: when the configuration moved to the drawn top, the text between its cell list and
  its benches was replaced, and the crossing corners sat in that span. ``signoff validate``
  accepts a configuration without corners, so the slip showed only in the run.
- Fix: the three crossing corners were put back, and the configuration was run whole before
  the next CI run.
- Run: ``.ci/run`` on a clean clone.

Model and fault failures
------------------------

A bias slip too weak to fail the model's floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: a planted slip that swapped the finger counts of the vb_gm base leg and its HL step
  in the bias block (24 and 4) left the LP gain at 8.90 dB at tt, well above the model's 4 dB
  floor, so the fault was not caught.
- Cause: the gain follows the pair current weakly. A sixth of the LP pair current cost only
  3.6 dB, which points to the pair's gm/ID rising as its current falls. We did not split the
  loss further.
- Fix: the planted slip is now the tank MIM drawn at the input coupling unit's 25.7 um side,
  which detunes the tank and brings the LP gain to 3.05 dB at tt and 1.54 dB at fast.
- Run: ``signoff sim signoff/oshmix.toml model --corner tt`` and ``conversion --corner tt`` on a
  patched copy with its layout rebuilt.

A load slip that opened the IF nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: a planted slip that drew the IF load units as generic poly resistors instead of
  res_high_po gave -228 dB of conversion gain in both modes, so the output was open rather than
  lower.
- Cause: not traced in the extraction. The generic poly generator draws its contacts and ends
  differently from the res_high_po generator, so the load script's fixed bus positions most
  likely missed the units' ends.
- Fix: that slip was dropped. A planted fault must keep the circuit working, so the tank MIM
  size slip, whose script sizes the cell from one parameter, took its place.
- Run: ``signoff sim signoff/oshmix.toml conversion --corner tt`` on a patched copy with its
  layout rebuilt.

Model fit on a core that compresses late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: on the detuned-tank copy the model bench stopped with "gain fell less than 2 dB over
  the sweep, so a3 is not bounded" at tt and fast, so the row read no value and the fault was
  no catch.
- Cause: the sweep ended at -6 dBm. With its gain 9 dB down the copy compressed by only 1.6 dB
  (LP) and 0.9 dB (HL) there.
- Fix: the sweep runs three more 3 dB steps, up to +3 dBm. The fit still keeps only the points
  within 2 dB of the small-signal gain, and the nominal core's figures did not move (gain error
  0.159 and 0.110 dB at tt before and after).
- Run: ``signoff sim signoff/oshmix.toml model --corner tt`` and ``--corner fast`` on the
  patched copy, and ``--corner tt`` on the nominal core.

I/Q core failures
-----------------

Supply spine against the Q load's MIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: 14 capm.11 errors (MIM spacing to unrelated metal3 under 1.34 um) along the left
  edge of the Q load in the I/Q top.
- Cause: the vdd spine was drawn 2 um wide right up to the IF column, where the single top
  stops its riser 0.4 um short. The mirrored load's ripple MIMs sit near that edge.
- Fix: the spine runs from 2.4 to 0.4 um left of the column, as in the single top.
- Run: ``signoff run signoff/oshmix_iq_top.toml``, drc.

Channel vss strap beside the half quad's inner metal3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: four met3.3c errors (spacing of metal3 attached to wide metal3) at x = 35 um into
  both half quads, just inside their vss rails.
- Cause: the second vss strap across the channel started 35 um into the quad's rail, where the
  single top puts it on the full quad. In the half quad a metal3 run leaves the rail at
  35.22 um, so the strap's edge stood 0.22 um from it.
- Fix: the strap starts 38 um in, still clear of the vb_lo line by more than 1 um.
- Run: ``signoff run signoff/oshmix_iq_top.toml --only drc``.

Main job ran every bench over the mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: ``make sim`` took 37 minutes on 8 cores where the longest bench takes about 10, and
  every bench folder held six sample runs beside its tt run.
- Cause: given ``--samples 6`` for the offset benches, ``signoff sim`` runs every bench of the
  call over the samples, including benches whose rows have none. ``signoff help spec`` gives
  the option as ``--samples 0|300`` and does not say which benches it applies to. The table
  printed the tt runs alone, so the extra runs were not seen there.
- Fix: each core's benches without mismatch rows run in their own call with ``--samples 0``,
  and the mismatch bench in a second call with six samples. ``tools/figure_table.py`` reads
  both run folders into one table. ``make sim`` then took 10.2 minutes.
- Run: ``make sim`` on 2026-12-24 and again on 2026-12-25.

I/Q balance read before it had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the I/Q benches projected over 30 to 40 ns and gave 57.9 dB of image rejection at
  tt and 50.7 dB at slow (extracted, CI run of 2026-12-25). In 10 ns windows of one 120 ns LP
  record at tt the gain imbalance reads -0.125 dB from 20 ns, -0.022 dB from 30 ns, -0.004 dB
  from 40 ns and under 0.001 dB from 50 ns, and the rejection climbs from 57.9 to 92 dB. At
  slow the same windows give 50.7 dB from 30 ns and 72.8 dB from 50 ns.
- Cause: the switch gates reach vb_lo through 10 kohm and the LO through 1 pF, so each gate's
  DC level relaxes with a time constant near 10 ns after the LO starts. The two quads start
  at different LO phases (I at a zero crossing, Q at a peak) and so relax from different
  states. With the bias resistors cut to 1 kohm in a scratch copy (schematic, tt, LP) the
  imbalance over 10 to 20 ns fell from -1.34 to -0.009 dB, while the IF common mode kept its
  slower tail, equal on both paths. Starting both LOs 45 degrees from a crossing left the
  tail about as long. The fixture also stepped the Q LO at t = 0, since its sources had
  ``dc 0`` and a -90 degree phase.
- Fix: every LO source starts at its own t = 0 value, the I/Q records run to 70 ns, and each
  balance figure is read over 60 to 70 ns only once the window over 50 to 60 ns gives the same
  gain imbalance within 0.005 dB and phase within 0.02 degrees, or the bench fails with that
  message. Those two steps set a floor of 69.46 dB, and a rejection above it is printed at
  the floor. The nominal rejection row rose from 40 to 60 dB and the mismatch row from 35 to
  40 dB.
- Single core: its gain and offset are not balance figures, but its quad's gates relax the same
  way. 80 ns copies of its conversion and offset decks, two mismatch samples each at tt and
  slow (extracted), read the gain over 30 to 40 ns within 0.004 dB (LP) and 0.001 dB (HL) of
  the settled value and the offset within 0.01 mV, so its benches keep their windows.
- Run: scratch ``signoff sim signoff/oshmix_iq.toml`` of a 120 ns LP record at tt and slow,
  extracted, and of 80 ns records on the schematic with 10 and 1 kohm, and the scratch 80 ns
  copies of the single core's decks, 2026-12-25.

I/Q balance still settling at the high-passive ff crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: with 70 ns records, ``make iq-crossings`` failed at ff, 1.95 V, 85 C with high
  resistors and MIMs. The LP gain imbalance moved by 0.0055 dB from the 50 to 60 ns window to
  the 60 to 70 ns one, against 0.005 dB, and the bench stopped with its settling message. The
  other three crossings passed.
- Cause: the same gate-bias tail as above, started from a larger imbalance. In 10 ns windows
  of a 130 ns record at that crossing the LP imbalance reads -0.0081, -0.0025, -0.0009 and
  -0.0004 dB from 50, 60, 70 and 80 ns (about 9 ns a decade of e), and the rejection is at
  the 69.46 dB floor from 80 ns on. The earlier 44.6 dB at that crossing was this tail.
- The mismatch samples showed the same. With the conversion deck already at 90 ns, the whole
  ``signoff run signoff/oshmix_iq.toml`` of a clean-clone ``.ci/run`` of commit 2096576 failed
  the three mismatch rows, because one of the 60 offset runs (slow, 85 C, sample 10) moved by
  0.0052 dB from 50 to 60 ns to 60 to 70 ns in LP.
- Fix: ``benches/iq_conversion.sp`` and ``benches/iq_offset.sp`` run to 90 ns and read over
  80 to 90 ns, checked against 70 to 80 ns. All four crossings then pass with the rejection at
  the floor.
- Run: ``make iq-crossings`` and a scratch 130 ns copy of ``iq_conversion`` at that crossing,
  extracted, and the clean-clone ``.ci/run`` above, 2026-12-25.

CI over its 70-minute aim
~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the clean-clone ``.ci/run`` of commit 732a5b2 took 75.7 minutes on 8 cores
  (431 CPU-minutes), against an aim of 70.
- Cause: the 90 ns records of the I/Q mismatch runs. The 60 runs took 177 CPU-minutes, and
  ``make signoff`` ran the I/Q configuration only after the single core's, whose mode and
  model benches leave cores idle near their ends.
- Fix: ``make signoff`` runs the I/Q configuration beside the others. The clean-clone run of
  commit 06ed22e then took 67.3 minutes (484 CPU-minutes), with the same figures. The CPU time
  grew, because sixteen runs shared the eight cores for most of the run.
- Run: both clean-clone ``.ci/run`` calls, 2026-12-25.

Low-power mode failures
-----------------------

LP pair over its ratio at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: with the LP pair cut from 3.0 to 2.0 mA a side, the pair drew 1.110 times its
  mirror ratio in LP at fast (I/Q core, extracted) and 1.089 on the single core's schematic,
  against the own row's 1.10. HL read 1.070 and 1.053.
- Cause: at 8.3 uA/um the pair sits deeper in moderate inversion, where gm/ID is 14.6 /V at
  fast against 13.2 /V at 12.5 uA/um, so the few tens of mV between its drain and the replica's
  move its current further. The four-finger replica cascode had been sized for 12.5 uA/um.
- Fix: the replica cascode is eight fingers. Its Vgs drops further, so the replica pair's
  drain rises towards the real pair's. The LP ratio is 1.069 at fast and 0.926 at slow, HL
  1.027 and 0.918 (extracted, single core).
- Run: ``signoff sim signoff/oshmix_iq.toml iq_conversion power --corner tt,fast`` and a
  schematic sweep of the replica cascode over 4, 5, 6 and 8 fingers at tt, slow, fast and two
  crossings, power bench, 2026-12-25.

Bias channel runs after the mirror change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: ``make layout`` printed "bias: ERROR runs of pgate and mode_quad_on meet" at
  x = 83.5 um.
- Cause: the vb_gm leg shrank from 24 to 16 fingers, which put its pgate gate run 0.3 um from
  the quad pass switch's mode_quad_on run below it.
- Fix: the mirror legs start 1 um further right.
- Run: ``make layout``, bias script, 2026-12-25.

Model blend missing the mixed settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: checked against transistor runs of HG and LG at -30 dBm, the model's gain missed by
  1.21, 1.09 and 1.44 dB at tt, slow and fast (extracted), over the 1 dB the model is held to in
  LP and HL.
- Cause: the model took the whole LP-to-HL change of a1 from mode_gm, although mode_quad's
  quad, load and follower currents carry part of it. No transistor run had checked the mixed
  settings.
- Fix: mode_gm takes the pair's own transconductance step, read at each corner from a DC sweep
  of one pair finger at the two measured tank currents, and mode_quad the rest; the pair keeps
  its a3/a1. The worst error is now 0.26 dB (fast, HG), held by the own row model_gain_mixed.
- Run: ``signoff sim signoff/oshmix.toml model`` at tt, slow and fast with the old and the new
  model source, 2026-12-25.

Swept parameter refused in the mode-edge deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: ``signoff sim sweeps/modes.toml mode_edges ... --at flip=1,2,3`` refused the deck
  with "never uses {flip}", although the end levels gm1 and quad1 were written in flip.
- Cause: signoff, checking that a deck uses each swept parameter, reads a ``.param`` value only
  up to its first space, and the expressions had spaces around their operators.
- Fix: the expressions are written without spaces, with a comment in the deck saying why.
- Run: ``make mode-edges`` on the schematic while the deck was written, 2026-12-25.

Second-order intercept failures
-------------------------------

Intercept under +40 dBm in two mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the own row ``iip2_hl`` read 38.70 dBm in sample 10 and 39.30 dBm in sample 8 of
  30, against +40 dBm. The median is 48.6 dBm and the next lowest samples read 40.44 and
  41.79 dBm.
- Cause: threshold mismatch of the quad switches. The two tones beat at 10 MHz, and the
  switches rectify the RF at their sources, which carry 5.6 to 7.0 mV of 10 MHz in common mode.
  Equal switches split the rectified current equally between ifc_p and ifc_n. In sample 8 the
  switches into ifc_n sit 8.4 mV above those into ifc_p (2.7 sigma), and because every switch
  passes through weak inversion at each LO crossing, that offset moves the split by several
  percent. The product is already at the quad outputs before the followers (90 uV against
  65 uV at the IF pins in sample 8, in phase). With the eight switch units' threshold offsets
  set to zero by ``alter`` after the parse, sample 8 reads 69.3 dBm and sample 10 54.9 dBm.
  With every other device's offset set to zero and the switches kept, sample 8 reads 39.8 dBm.
  The four lowest intercepts are also the four lowest LO-RF isolations (90.2 to 95.0 dB),
  since the same switch offsets let the LO through to the tank.
- Fix: none carried into the cells. Three attempts on scratch copies of the cells follow. The
  third holds +40 dBm in every sample and waits for a decision, because it needs the quad
  redrawn.
- Run: ``signoff sim signoff/oshmix_iip2.toml iip2 --corner tt -j 2``, then the sample 8 and
  10 decks rerun with inner nodes saved and with groups of devices made nominal, 2026-12-25.
  A deck that signoff wrote draws the same sample only with ``set ngbehavior=hsa`` in
  ``.spiceinit``, as signoff runs it. Without it sample 8 read 50.4 dBm.

Attempt 1, wider switches
~~~~~~~~~~~~~~~~~~~~~~~~~

- Tried: each switch 40 um wide in place of 20 um (two 20 um units of four fingers), L still
  0.15 um. Twice the gate area should cut the threshold offsets by 1.4.
- Result: samples 8 and 10 fell to 38.0 dBm each, and the HL gain rose by 0.87 dB. The wider
  switches run at half the current density, which we take to lengthen their time in weak
  inversion at each crossing by more than the smaller offsets gain. Not run on the other
  samples.
- Run: the sample 8 and 10 decks of the run above with the scratch quad, 2026-12-25.

Attempt 2, longer switches
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Tried: L = 0.3 um for the switches, their dummies and the vb_lo replica, widths unchanged.
  The gate area doubles and the switches run at a higher overdrive.
- Result: worst 45.6 dBm (sample 10), median 55.5 dBm over the 30 samples. The cost is gain.
  On the schematic LP gain falls by 1.30, 0.89 and 1.65 dB at tt, slow and fast (4.57 dB at
  fast, under the own row's 6 dB) and HL gain by 0.68 to 1.55 dB. P1dB improves by 0.1 to
  0.3 dB, and the sink margin falls by 13 to 34 mV. Rejected for the gain.
- Run: the 30 sample decks with the scratch cells (11.8 CPU-minutes), and
  ``signoff sim`` of a scratch copy of ``signoff/oshmix.toml`` on the scratch schematic,
  conversion, compression, power and headroom at tt, slow and fast, 2026-12-25.

Attempt 3, switches twice as wide and twice as long
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Tried: each switch 40 um by 0.3 um (two 20 um units of four 5 um fingers), so W/L and the
  overdrive stay as they were and the gate area is four times larger. The dummies are 0.3 um
  long, and the vb_lo replica is two 5 um fingers at 0.3 um, so it keeps the switches' current
  density.
- Result: worst 43.2 dBm (sample 10), median 53.0 dBm, every sample above +40 dBm. Sample 8
  reads 44.6 dBm. LO-RF isolation is 95.2 dB at worst and LO-IF 66.6 dB. Against the
  schematic of the present cells, LP gain rises by 0.65 to 0.68 dB and HL gain by 0.85 to
  0.88 dB at the three corners, and P1dB falls by 0.41 dB at tt and slow and by 0.69 dB at fast
  (-14.86 dBm at slow). Supply power moves by 0.04 mW. The sink margin falls by 28, 13 and 43 mV
  at tt, slow and fast (0.224 V at fast), and the offset over 10 samples at slow, -40 and 85 C,
  falls from 5.85 to 3.09 mV. Every row that was run still holds on the schematic, and mode
  settling and the model rows were not run. The quad layout would have to be redrawn, with four
  times the switch gate area on the LO pins and twice the source junctions on the tank, so the
  tank wire loads and tuning must be checked again on the extraction.
- Run: the 30 sample decks with the scratch cells (11.9 CPU-minutes), ``signoff sim`` of the
  scratch configuration as in attempt 2, and its offset bench at slow with 10 samples,
  2026-12-25.

Settling check blind to the product's phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: a planted 10 MHz residue of 0.27 mV at 70 ns, decaying with 10 ns, passed the
  intercept's settling check against a 0.68 uV product.
- Cause: the check compared the product's magnitude in the windows from 70 and 80 ns, and at
  that residue's phase both windows read about 12 uV.
- Fix: the check compares the two windows' 10 MHz phasors, which a settled core makes equal,
  and their difference must stay under 5% of the product. The 30 HL samples change by 0.51% at
  most. The extracted core's products of -120 to -141 dBm then failed at fast in LP (7.7%),
  although the phasor wandered without a trend from window to window by about -157 dBm. A
  difference under -150 dBm is now taken as the simulator's jitter.
- Run: ``python3 -m pytest -q tests/test_iip2.py``, and ``make iip2-more``, 2026-12-25.

I/Q intercept read before its product settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: ``make iip2-iq`` failed in 9 of 10 samples, the product moving by 5.6 to 76.6%
  between the windows from 50 and 60 ns.
- Cause: the I/Q core's 10 MHz product settles more slowly than its balance. In a 400 ns run of
  sample 1 it fell from -107.1 to -112.5 dBm between the windows from 50 and 110 ns and then
  stayed within 0.01 dB. The single core's worst sample holds its product within 0.01 dB from
  70 to 300 ns.
- Fix: the I/Q two-tone record runs to 220 ns, and the windows start at 110 and 120 ns.
- Run: ``make iip2-iq``, and sample 1 of it rerun to 400 ns, 2026-12-25.

Noise figure failures
---------------------

Generator corners beside the random steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the first noise transient of the core stopped at 20.4 ps with "timestep too small",
  and so did runs with only the two source generators.
- Cause: each generator's amplitude was a periodic PWL with a corner at every phase, on the same
  grid as the ``trrandom`` steps. ngspice 45 sets each random breakpoint a minimum break short of
  a whole step after the last one, so corner and step landed a hair apart. Moving the draws or
  the corners half a phase apart runs, but doubles the time points.
- Fix: each generator's B-source reads its amplitude from a table of the LO phase, taken from a
  node ``lo_phase`` that a B-source computes from the time. Only the random draws set
  breakpoints, and 1 us of record costs about 5 CPU-minutes a mode.
- Run: scratch decks of the core with 24 generators at tt, and the generator decks of
  ``tests/test_generators.py``, 2026-12-25.

Noise figure far over the plan's estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the first all-generator run gave F_DSB = 4.89 dB in LP at tt, where the plan's hand
  estimate is about 2.5 dB.
- Cause: the estimate took gm = 45 mS and gamma near 1.2 for the pair, and left out the
  followers. The LP pair now runs at 2.0 mA a side, with gm = 34.3 mS, and the kit's noise model
  gives S / (4kT gm) = 1.89 at that bias. One run a generator group (1 us each, LP, tt) shows the
  pair and cascodes adding 1.42 to the noise factor, the sinks 0.34, the followers 0.23 and the
  IF loads 0.20, and the groups add to 3.31 against 3.08 for the all-generator run. The 6 us
  runs of ``make noise-more`` confirm it (1.51, 0.34, 0.21 and 0.20 of 3.15). The estimate's
  arithmetic with the measured gm and gamma and the measured IF-side terms gives 4.9 dB.
- Fix: none to the circuit. The figure stands under the 8 dB row, and the datasheet gives the
  corrected estimate beside it.
- Run: ``signoff sim`` of the noise bench and of one bench a generator group in a scratch
  configuration, 1 us records, LP, tt, then ``make noise-more``, 2026-12-25.

Balanced check stopped on its own .noise plot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: the first ``signoff sim`` of the noise configuration measured the noise rows, and the
  balanced-state bench exited with a Python ValueError after its 2 us transient.
- Cause: the raw-file reader of the generator sizing had come to return every plot of a file,
  and the balanced bench still unpacked one.
- Fix: the bench takes the one plot that holds a noise spectrum, and fails unless there is
  exactly one (``tests/test_noise_bench.py``). Its figures were read again from that run's
  records.
- Run: ``signoff sim signoff/oshmix_noise.toml noise noise_balanced --corner tt``, 2026-12-25.

Balanced transient's setup overwritten by the .noise run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Symptom: two reruns of a balanced-state transient with other seeds, from a copy of its run
  folder, stopped at once with "TSTOP is invalid".
- Cause: the ``.noise`` deck of the same bench wrote its own setup include over the transient's
  in the same folder, so the folder no longer held what made its record.
- Fix: the ``.noise`` deck runs in a folder of its own (``ac``), and the seed runs were made
  through the bench's own function instead.
- Run: the seed 3 and 7 reruns of the balanced state, 2026-12-25.

