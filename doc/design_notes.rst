Design notes
============

These notes hold the budgets of the drawn core. The device figures come from the gm/ID sweep in
``doc/gmid/`` (``make gmid``, written by ``tools/gmid.py``). The circuit figures come from the
extracted layout of the top. Those of the low-power mode and the bias repair that came with it
are from ``signoff sim signoff/oshmix.toml`` runs of the conversion, power, headroom,
compression and mode benches at tt, slow and fast on 2026-12-25, called the LP runs below,
and the whole run of the clean-clone ``.ci/run`` of commit 186f127 on the same day gave the same
figures to the printed digits. The others are from the whole ``signoff run signoff/oshmix.toml`` of 2026-12-24 that first signed
off the drawn core, unless a figure says it is from the schematic.

Every RF level in these notes and in the decks is the power at the pins, the differential pin
voltage referred to 100 ohm, as the specification defines input power. The pins see 94% of the
source EMF, so the available power of the 100 ohm source is 5.5 dB below the pin level.

Device operating points
-----------------------

The sweep runs one 10 um finger at the lengths the cells use, with Vds of 0.4 V for the lvt
device and 0.3 V for the nfet_01v8 sinks. The plan's hand estimate of gm/ID near 8.5 at
25 uA/um was low. The kit gives 11.3 there at tt.

.. list-table::
   :header-rows: 1

   * - Device, density
     - tt gm/ID
     - slow gm/ID
     - fast gm/ID
     - tt Vgs
   * - pair, nfet_01v8_lvt, 8.3 uA/um (LP)
     - 16.9 /V
     - 20.0 /V
     - 14.6 /V
     - 0.67 V
   * - pair, nfet_01v8_lvt, 14.6 uA/um (HL)
     - 14.3 /V
     - 16.4 /V
     - 12.6 /V
     - 0.70 V
   * - follower, nfet_01v8_lvt, 6.7 uA/um (HL)
     - 17.8 /V
     - 21.2 /V
     - 15.3 /V
     - 0.66 V
   * - follower, nfet_01v8_lvt, 3.3 uA/um (LP)
     - 19.9 /V
     - 24.4 /V
     - 16.8 /V
     - 0.62 V
   * - I/Q follower, nfet_01v8_lvt, 2.5 uA/um (LP)
     - 20.6 /V
     - 25.4 /V
     - 17.2 /V
     - 0.61 V
   * - quad and follower sinks, nfet_01v8 L = 0.5 um, 5 uA/um (HL)
     - 12.4 /V
     - 14.4 /V
     - 11.2 /V
     - 0.75 V
   * - quad and follower sinks, nfet_01v8 L = 0.5 um, 2.5 uA/um (LP)
     - 15.7 /V
     - 18.1 /V
     - 14.1 /V
     - 0.70 V

The LP figures are read from ``doc/gmid/gmid.csv`` at the densities the mirror ratios set.
Until the low-power mode was cut back, the LP pair ran at 12.5 uA/um (15.1 /V at tt) and the
LP followers at the HL density.
The slow corner's lvt figures are for the ss models at -40 C.

Current
-------

The mirror ratios set 2.0 mA a side in the pair in LP and 3.5 mA in HL, 0.6 and 1.2 mA in the
quad sinks, and 0.6 and 1.2 mA in the followers. mode_gm steps the pair and mode_quad steps the
quad sinks, vb_lo and the followers. The power bench measures 12.36 mW in LP and 22.18 mW in HL
at tt and 1.8 V, coils included (LP runs), against the own 13 mW row and the specification's
26 mW. At fast and 1.95 V the HL power is 25.31 mW, but the limit applies at tt only.

.. list-table::
   :header-rows: 1

   * - Block, tt, 1.8 V
     - LP
     - HL
   * - pair, both sides
     - 3.97 mA
     - 6.80 mA
   * - IF loads, both sides (the quad sink current)
     - 1.21 mA
     - 2.43 mA
   * - followers, both sides
     - 1.28 mA
     - 2.51 mA
   * - bias mirror and reference
     - 0.41 mA
     - 0.58 mA
   * - supply
     - 6.87 mA, 12.36 mW
     - 12.32 mA, 22.18 mW

The block currents are from ``make block-currents`` on 2026-12-25 (schematic, tt), which sums
each block's device currents and closes on the supply current within 1%.

The pair current is set by a replica stack of one pair finger under a cascode, so the pair's
drain sits within a few tens of mV of the replica's. The pair draws between 0.93 and 1.07 times
its mirror ratio over the three corners in both modes (LP runs). On the schematic it draws 1.05
(LP) and 1.01 (HL) at the crossing that was worst before the LP change (ff, 1.95 V, 85 C with
high resistors).

Low-power mode
--------------

The receiver spends most of its time waiting in LP, so LP spends the gain that HL does not
need. The levers were each tried alone at tt with the conversion and power benches
(``signoff sim --schematic``) on copies of the project whose bias netlist had the leg fingers
changed and whose fixture carried 170 fF a tank node for the extracted wiring, on 2026-12-25.
Those copies are not kept. Without the LP change the same set-up read 12.50 dB and 18.43 mW
against the extracted 12.54 dB and 18.44 mW.

- Followers. Halving their LP current from 1.2 to 0.6 mA a side saves 2.3 mW for 0.5 dB. At
  the LP 1 dB point the IF is about 0.2 V differential peak, which 1 kohm with 1 pF at 100 MHz
  turns into about 0.23 mA a side, so 0.6 mA still carries the load. In HL the step leg on
  mode_quad restores 1.2 mA for the HL 1 dB point.
- Pair. 2.0 mA a side in place of 3.0 mA saves 3.6 mW for 2.3 dB. gm/ID rises only from 15.1 to
  16.9 /V at the lower density, so the gain follows the current closely.
- Quad sinks. 0.4 mA a side in place of 0.6 mA would save 0.8 mW for 0.3 dB (0.45 dB at fast).
  That costs less gain per mW than the pair, but it moves the vb_lo replica's density and the
  LP compression point with it. The followers and the pair alone meet the 13 mW row with
  0.6 mW to spare, so we kept 0.6 mA.

Together the first two take LP from 18.44 to 12.36 mW on the single core and from 20.74 to
13.53 mW on the I/Q core at tt, and leave the lowest LP gain at 6.97 dB (single core, fast)
against the own 6 dB row. HL keeps its currents, so its rows move only with the replica
cascode (below).

The replica cascode had to follow. At 8.3 uA/um the LP pair is more sensitive to its drain
voltage, and with the four-finger replica cascode it drew 1.11 times its ratio at fast. Eight
fingers bring that to 1.07 and move the HL pair current at tt from 3.49 to 3.40 mA a side,
which costs HL 0.14 dB of gain at tt.

The LP input 1 dB point and intercept move the other way, because less RF current reaches the
quad for the same sinks:

.. list-table::
   :header-rows: 1

   * - LP at tt, extracted
     - 3.0 mA pair, 1.2 mA followers
     - 2.0 mA pair, 0.6 mA followers
   * - conversion gain
     - 12.54 dB
     - 9.55 dB
   * - input P1dB at the pins
     - -16.83 dBm
     - -14.34 dBm
   * - IIP3 at the pins, tones of -34 dBm
     - -6.07 dBm
     - -3.43 dBm
   * - IIP3 at the pins, tones of -28 dBm
     - -6.24 dBm
     - -3.30 dBm

The P1dB comes from ``make gain-power`` and the IIP3 from ``make twotone-lp``
(``signoff sim sweeps/twotone.toml twotone --corner tt --at hl=0``), both on 2026-12-25, the
first column on the tree before the change with its own layout.

Bias
----

- vb_cas comes from a 4 um cascode copy standing on a diode of eight pair fingers at
  0.8 uA/um. The pair drain then sits about 0.1 V under vb_gm, between 0.48 and 0.67 V over the
  sign-off corners and crossings before the LP change (operating points of the extracted cells),
  and between 0.52 and 0.65 V over the three corners and both modes after it (extracted, runs
  of the model bench on 2026-12-25), and follows the pair's threshold. This keeps the cascode under 1.95 V at 1.95 V and
  cold, where a resistor foot held the drain at 0.42 V and the cascode reached 2.07 V.
- vb_lo comes from a Vgs multiplier on a 5 um switch replica: its gate sits on a tap of seven
  equal res_high_po units, two above and five below, so vb_lo is 1.4 times the replica's Vgs
  in both modes. The quad sink margin then follows the switch threshold and not the sheet
  resistance. vb_lo reads 0.95 V (LP) and 1.03 V (HL) at tt. The multiplier is one transistor
  in a shunt loop fed from the mirror, not an amplifier, and has one operating point. A hand
  estimate puts its phase margin near 80 degrees, and the mode bench sees no ringing, so no
  stability row is kept for it.
- The sink replicas' cascodes share vb_cas, whose wider range now holds the quad sink replica's
  drain at 0.27 to 0.51 V against the real sinks' 0.25 to 0.30 V (same operating points). At ss,
  1.95 V, -40 C in HL vb_sink fell by 4.5 mV, which we estimate as about 6% less sink current. A separate gate for those cascodes would restore the current; it
  is not built, because P1dB keeps more than 5 dB of margin.

Gain
----

The gain is (2/pi) gm R_L times the losses of the input divider, the current lost in the tank
and in the quad's output resistance, the ripple pole and the follower. The first two factors
come from the sweep and from the load's resistance at each corner.

.. list-table::
   :header-rows: 1

   * - LP
     - tt
     - slow
     - fast
   * - gm of one pair device at 2.0 mA
     - 34 mS
     - 40 mS
     - 29 mS
   * - R_L, one side
     - 258 ohm
     - 285 ohm
     - 228 ohm
   * - (2/pi) gm R_L
     - 14.9 dB
     - 17.2 dB
     - 12.5 dB
   * - measured conversion gain, extracted (LP runs)
     - 9.55 dB
     - 11.44 dB
     - 6.97 dB
   * - lumped losses
     - 5.3 dB
     - 5.8 dB
     - 5.6 dB

The losses grew by about 0.4 dB from the 3.0 mA design, most of it in the follower at half its
current.

The tanks now peak at 2.40 GHz (LP) and 2.42 GHz (HL) on the extracted top, where first light
peaked near 2.1 GHz, and that returned about 1.5 dB. The 8.5 um tank MIMs are sized on the
extraction, which puts about 170 fF on each tank node besides the MIM. ``doc/tuning.rst`` has
the sweep. At ff, 1.5 V, 85 C, the crossing with the lowest LP gain before the LP change, the
LP gain is 7.31 dB, above the fast corner's 6.97 dB (``signoff run
signoff/oshmix_crossings.toml``, 2026-12-25, extracted). The other crossings have not been run
since the LP change.

Headroom
--------

The slow corner in HL is the worst case. The load drops about 0.4 V at 1.5 V, so the follower
outputs sit near 0.43 V. vb_lo sits at 1.11 V in HL, which keeps the quad sinks clear at the LO
crossing and the on switch saturated at the LO peak. The lowest sink drain seen with the LO on
and -20 dBm at the pins in HL is 0.274 V (quad sink, slow, LP runs), and was 0.244 V over every crossing
(sf, 1.5 V, -40 C).

Compression
-----------

The input 1 dB point in HL is -12.7 dBm at tt, -14.1 dBm at slow and -11.3 dBm at fast,
against the -20 dBm limit, and -14.4 dBm at the worst crossing. The cascodes take the tank's
swing. The highest drain-source voltage on the pair and cascodes up to the 1 dB step is
1.89 V at fast and 1.87 V at ff, 1.95 V, 85 C with high resistors, against 1.95 V. These two
are the tightest own margins of the design.

Offset
------

Each load is four parallel units of 2.85 um by 7.8 um, interleaved with end dummies, and every
switch unit, sink and follower is its own instance with its own mismatch draw. The worst of 30
samples at slow, -40 and 85 C, over both modes, is 3.78 mV against 30 mV on the extracted top
(whole run of commit 186f127), where it was 6.30 mV before the LP change.
The 300-sample run on the schematic (``doc/offset.rst``) gives 2.8 mV sigma in HL and 8.5 mV
worst, on the core before the LP change.

Mode settling
-------------

A mode step moves vb_gm, vb_lo, vb_sink and vb_buf. The pair gate sees 5 kohm into 4 pF, and
the step legs run from their own mirror gate line so that the other bias lines stay put. Between
LP and HL the gain now moves by about 4 dB, where it moved 1 dB before the LP change, so the
same time constants take longer to bring it within 0.5 dB. It settles in 80 ns at tt, 90 ns at
slow and 70 ns at fast (LP runs), against 200 ns, where the 3.0 mA design took 30 to 40 ns. The
mode deck records 230 ns after the edge, and an edge that has not settled by the end of its
record fails.

Layout
------

- Metal is sized by the average current limits in the kit's technology LEF at 90 C
  (2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3, 0.29 mA a via1 cut, 0.48 mA a via2
  cut), at least twice as wide as the current needs. The tank routes carry 3.5 mA on 1.6 um of
  metal2 with nine via2 cuts, and the vss rail of the top 13 mA on 5 um of metal1.
- Extraction is capacitance only, so the IR drop of the rails is not simulated. The follower
  current runs about 300 um along the vss rail to its pin, about 20 mV by hand.
- The quad's ifc_p pin sits below its ifc_n pin, while the load and buffer have ifc_p above, so
  the two IF routes of the top cross, and their capacitances differ by 0.7 fF.
- The quad's LO routes sit about 0.26 um off mirror, and its gate runs are symmetric about the
  array's centre but not p/n mirror images, which the 2 by 4 common centroid forces.

I/Q core
--------

The I/Q figures below come from the whole ``signoff run signoff/oshmix_iq.toml`` of the
clean-clone ``.ci/run`` of commit 186f127 on 2026-12-25, on the extracted I/Q core, unless a
figure says otherwise. The balance figures are from the run of commit 732a5b2, the same day,
which reads the balance settled and gave the same gains, power and margins as that run to
within 0.05 dB.

- Split. Each half quad takes the full quad's bottom switch row, half its sink and one 1 pF
  coupling unit a side. Two 1 pF branches, each in series with twice the source impedance, load
  the tank as one 2 pF branch does, so the tank tuning stays that of the single core. The source
  ripples of the two quads at twice the LO are in antiphase and cancel on the tank, which lifts
  the per-path gain above the single core's (gain comparison below). The LO coupling capacitors
  stay at the full quad's 1 pF rather than half, because against half the gate capacitance the
  gate then sees a little more of the LO.
- Load. The doubled load is four 16.85 um units a side (about 520 ohm a side where the single
  load is about 260 ohm), so half the current gives the same drop, 0.309 V at tt in its cell bench
  against the single load's 0.309 V (both extracted, ``signoff run`` of each cell's configuration
  in the clean-clone CI run of 2026-12-24). Its ripple MIMs are 16.6 um, half the single load's
  capacitance, which keeps the ripple pole in place.
- Current. The design currents at tt and 1.8 V are 2.0 or 3.5 mA a side in the pair, 0.3 or
  0.6 mA a side in each half quad's sink, 0.45 or 0.9 mA a side in each I/Q follower and 0.41
  or 0.58 mA in the bias with iref (the single core's block currents, schematic), 7.4 mA in LP
  and 13.5 mA in HL by hand. The power bench measures 13.53 mW in LP and 24.46 mW in HL, coils
  included, so LP sits 1.47 mW under its own 15 mW row and HL 1.54 mW under the 26 mW limit.
  The followers' sinks are 18 fingers where the single buffer has 24, so they take three
  quarters of the single core's follower current from the shared vb_buf in both modes, and the
  single core's bias serves both cores.
- Buffer headroom. At the slow HL 1 dB point 1 kohm with 1 pF draws about 0.54 mA a side of
  the 0.9 mA. The lowest buffer sink drain up to -20 dBm is 0.291 V at slow, the I/Q core's
  lowest sink margin, against 0.15 V.
- Balance. Read over 80 to 90 ns, once the window before gives the same balance, the two paths
  differ by at most 0.0002 dB and 0.004 degrees at the three corners, so the rejection sits at
  the projection's floor of 69.46 dB at every corner. Mismatch dominates. Over the 60 runs at
  slow the worst is 49.1 dB (-40 C, sample 22) against 40 dB, with a median of 60.6 dB. A hand estimate put the
  switch timing error near 0.7 ps a switch. We have not split the measured spread into its
  sources. Read over 30 to 40 ns, the earlier runs gave 57.9 dB at tt, 50.7 dB at slow and
  42.6 dB worst of 60, which was the switch gates' bias still settling (Design failures, I/Q
  balance read before it had settled).
- Offset. Each path keeps the single core's offset budget, and the doubled load's units match
  as well as the single load's over their larger area. The worst of 60 runs is 9.57 mV and the
  sigma over both paths and modes 3.17 mV, against 30 mV (9.68 and 3.16 mV read over 30 to
  40 ns). Before the LP change they were 10.38 and 3.11 mV.
- Layout. The tank routes of each path add up to 108.1 um of 1.6 um metal2 and metal3, and the
  p routes of the two paths differ by 2.5 um (about 0.2 ohm), the spacing of gm_pair's tank
  pins. The channel's vss line carries both quads' sinks and all four followers, 6 mA at most,
  on 4.5 um of metal1. Read settled, the extracted paths differ by under 0.0002 dB in gain at
  every corner.
- CPU. In the whole run, on the extracted core with the eight cores shared, iq_conversion took
  about 50 s a corner, iq_compression about 150 s, power about 45 s, iq_mode 286 s at slow and
  each iq_offset sample 72 s on average (file times of the run folders).

Each I/Q path has more gain than the single core: 10.51 against 9.55 dB in LP and 14.14 against
13.47 dB in HL at tt (``gain_i_lp_db`` and ``gain_i_hl_db`` of ``signoff sim
signoff/oshmix_iq.toml iq_conversion --corner tt`` against ``gain_lp_db`` and ``gain_hl_db`` of
``signoff sim signoff/oshmix.toml conversion --corner tt``, extracted, 2026-12-25). The gain
comes from the quadrature. A single quad's sources move at twice the LO as its switches cross,
which puts a 2.2 GHz product of the RF on the sources and the tank, and the quad then gives less
IF for the same tank voltage. The I and Q quads move in antiphase, so the product cancels on the
tank and is 10 dB (LP) and 4 dB (HL) lower on each quad's sources. The product is larger in LP,
where the switches carry half the HL current, and LP gains more. With the Q LO driven in phase
with the I LO the product comes back and the I/Q core falls to 0.41 dB (LP) and 0.23 dB (HL)
under the single core. The followers, at three quarters of the single core's current, lose most
of that (0.31 and 0.17 dB). The LO coupling plays no part. The half quad's gates swing 2% more
than the full quad's, and halving the half quad's LO coupling capacitors moves the gain by 0.003
dB in LP and -0.02 dB in HL.

.. list-table::
   :header-rows: 1

   * - tt, extracted
     - oshmix LP
     - oshmix_iq LP
     - Q LO in phase, LP
     - oshmix HL
     - oshmix_iq HL
     - Q LO in phase, HL
   * - RF pins to tank, 2.4 GHz
     - 14.39 dB
     - 14.07 dB
     - 14.51 dB
     - 15.04 dB
     - 15.38 dB
     - 15.12 dB
   * - tank to ifc, 2.4 GHz to 100 MHz
     - -2.60 dB
     - -1.00 dB
     - -2.84 dB
     - 0.22 dB
     - 0.73 dB
     - 0.07 dB
   * - ifc to IF pins (followers)
     - -2.24 dB
     - -2.55 dB
     - -2.54 dB
     - -1.80 dB
     - -1.97 dB
     - -1.95 dB
   * - conversion gain, one path
     - 9.55 dB
     - 10.51 dB
     - 9.14 dB
     - 13.47 dB
     - 14.14 dB
     - 13.24 dB
   * - 2.2 GHz on the tank, below the 2.4 GHz
     - 13.0 dB
     - 91.9 dB
     - 12.7 dB
     - 21.5 dB
     - 90.5 dB
     - 20.6 dB
   * - 2.2 GHz on the switch sources, below the 2.4 GHz
     - 13.8 dB
     - 23.8 dB
     - 13.4 dB
     - 22.2 dB
     - 26.6 dB
     - 21.3 dB
   * - LO at the switch gates, differential peak
     - 0.841 V
     - 0.858 V
     - 0.858 V
     - 0.839 V
     - 0.857 V
     - 0.857 V

The stages come from ``signoff sim sweeps/gain_stages.toml gain_stages iq_gain_stages --corner tt
--at hl=0,1 -j 2`` (extracted, 2026-12-25), with the RF at -30 dBm at the pins and each tone
projected over 10 ns (30 to 40 ns on the single core, 50 to 60 ns on the I/Q core). The LO
reaches the pins at 0.889 V differential peak on both cores. The in-phase columns are the same
command on a scratch copy of the project whose I/Q fixture drove the Q LO sources without their
-90 degree phase (and from 0 V at t = 0). The LO coupling test ran ``iq_gain_stages`` with
``--schematic`` on the project and on a scratch copy whose half quad had XClo_p and XClo_n at
w = l = 15.8 um (0.51 pF where 22.4 um gives 1.02 pF), both schematic at tt, so like is compared
with like. Halving them took the gate swing from 0.872 to 0.856 V and the gain from 9.455 to
9.458 dB in LP and from 13.686 to 13.666 dB in HL. The schematic reads 1.06 dB (LP) and 0.45 dB
(HL) under the extraction, mostly in the tank stage, which lacks the extracted wiring
capacitance. Neither scratch copy is kept. The extracted runs took 28 to 68 s each, two at a
time, and the schematic runs 7 to 15 s. Slow and fast were not run. Each stage figure is read
from that one window, with no second window to show it settled. On the I/Q core at tt the
two paths' gains differ by under 0.004 dB from 40 ns on (Design failures, I/Q balance read
before it had settled), but no second window shows each stage's own figure settled.
