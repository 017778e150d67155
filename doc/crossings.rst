Corner crossings
================

The sign-off corners pair slow process with low supply and cold, and fast process with high
supply and hot. The specification's ranges allow other pairings, so we ran each block's
shortest benches (conversion, headroom, power and compression) once at every crossing below.
The crossings live in ``sweeps/crossings.toml``, outside ``signoff/``, so CI does not run
them. Three of them are kept as rows of ``signoff/oshmix_crossings.toml``, which CI does run.

The single core's tables below were run before the LP currents were cut back from 3.0 to
2.0 mA a side in the pair and 1.2 to 0.6 mA in the followers, and have not been repeated since.
The three crossing rows were, in the clean-clone CI run of commit 186f127 on 2026-12-25: LP gain
7.31 dB at ff_hot_low (now also held by the own 6 dB row), sink margin 0.272 V at
ss_cold_low_passives_low and drain-source peak 1.68 V at ss_cold_high, all extracted. HL keeps
its currents. The LP change lowered the LP gain by 2.9 to 3.2 dB at the three sign-off corners
and at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and MIMs
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot_low
     - ss
     - 1.5 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.5 V
     - 85 C
     - typical
   * - ff_cold_low
     - ff
     - 1.5 V
     - -40 C
     - typical
   * - ss_cold_high
     - ss
     - 1.95 V
     - -40 C
     - typical
   * - sf_cold_low
     - sf
     - 1.5 V
     - -40 C
     - typical
   * - fs_cold_low
     - fs
     - 1.5 V
     - -40 C
     - typical
   * - ss_cold_low_passives_low
     - ss
     - 1.5 V
     - -40 C
     - low
   * - ff_hot_high_passives_high
     - ff
     - 1.95 V
     - 85 C
     - high

Results
-------

Both runs below are from ``make crossings`` on 2026-12-24, on the committed circuit with the
tank MIMs at 8.5 um. The first run uses the schematic netlists (``--schematic``) and the second
the extracted layout of the drawn top. Every row held at every crossing in both runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, schematic
     - Worst, extracted
   * - Conversion gain, LP
     - at least 4 dB
     - 9.94 dB (ff_hot_low)
     - 10.47 dB (ff_hot_low)
   * - Input P1dB, HL
     - at least -20 dBm
     - -14.77 dBm (ss_cold_low_passives_low)
     - -14.41 dBm (sf_cold_low)
   * - Peak drain-source voltage of pair and cascodes
     - at most 1.95 V
     - 1.855 V (ff_hot_high_passives_high)
     - 1.873 V (ff_hot_high_passives_high)
   * - Pair current over its mirror ratio
     - at most 1.10
     - 1.062 (ff_hot_high_passives_high)
     - 1.080 (ff_hot_high_passives_high)
   * - Lowest sink drain voltage
     - at least 0.15 V
     - 0.234 V (sf_cold_low)
     - 0.244 V (sf_cold_low)

Three crossings needed a repair before these runs, and each repair is in the failure log:

- The lowest LP gain lies at ff_hot_low, not at the fast corner. No circuit change was needed,
  and the case is the row ``gain_lp`` of ``signoff/oshmix_crossings.toml``.
- The quad sink margin at ss_cold_low_passives_low sat on its limit while vb_lo's margin was an
  IR drop on res_high_po. vb_lo now comes from a Vgs multiplier, and the case is the row
  ``sink_margin`` of ``signoff/oshmix_crossings.toml``.
- The cascode's drain-source voltage reached 2.07 V at ss_cold_high once the tanks were tuned to
  2.4 GHz. The vb_cas foot is now a diode of pair fingers, so the pair drain follows the
  threshold, and the case is the row ``vds_peak`` of ``signoff/oshmix_crossings.toml``.

The ff_hot_high_passives_high crossing is the tightest for the cascode stress (77 mV of margin
on the extracted core) and for the pair ratio (1.080 against 1.10).

Every figure, schematic
-----------------------

The two tables were typed out by ``tools/figure_table.py`` from the run folders of
``make crossings``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_hot_low
     - ff_cold_low
     - ss_cold_high
     - sf_cold_low
     - fs_cold_low
     - ss_cold_low_passives_low
     - ff_hot_high_passives_high
   * - compression.gain_small_db
     - 13.38
     - 11.58
     - 11.09
     - 14.43
     - 15.24
     - 14.34
     - 14.92
     - 13.36
     - 12.89
   * - compression.p1db_hl_dbm
     - -12.93
     - -11.45
     - -11.16
     - -14.7
     - -14.63
     - -14.72
     - -14.73
     - -14.77
     - -11.24
   * - compression.steps_past
     - 4
     - 4
     - 3
     - 5
     - 5
     - 5
     - 5
     - 5
     - 3
   * - compression.vds_peak_v
     - 1.632
     - 1.278
     - 1.413
     - 1.267
     - 1.678
     - 1.297
     - 1.254
     - 1.258
     - 1.855
   * - conversion.gain_hl_db
     - 13.37
     - 11.58
     - 11.09
     - 14.42
     - 15.23
     - 14.33
     - 14.91
     - 13.36
     - 12.89
   * - conversion.gain_lp_db
     - 12.23
     - 10.49
     - 9.939
     - 13.32
     - 14.19
     - 13.18
     - 13.9
     - 12.21
     - 11.8
   * - conversion.gain_min_db
     - 12.23
     - 10.49
     - 9.939
     - 13.32
     - 14.19
     - 13.18
     - 13.9
     - 12.21
     - 11.8
   * - headroom.buffer_sink_margin_v
     - 0.6877
     - 0.3942
     - 0.5159
     - 0.4611
     - 0.7286
     - 0.4454
     - 0.3317
     - 0.3844
     - 0.8696
   * - headroom.if_cm_hl_v
     - 0.8036
     - 0.4903
     - 0.6076
     - 0.5883
     - 0.8683
     - 0.5706
     - 0.4657
     - 0.501
     - 0.9783
   * - headroom.if_cm_lp_v
     - 0.9412
     - 0.6292
     - 0.7459
     - 0.7119
     - 1.002
     - 0.6938
     - 0.5925
     - 0.608
     - 1.144
   * - headroom.quad_sink_margin_v
     - 0.2624
     - 0.2587
     - 0.2418
     - 0.2405
     - 0.2765
     - 0.2335
     - 0.2625
     - 0.2573
     - 0.2656
   * - headroom.sink_margin_v
     - 0.2624
     - 0.2587
     - 0.2418
     - 0.2405
     - 0.2765
     - 0.2335
     - 0.2625
     - 0.2573
     - 0.2656
   * - headroom.vb_lo_hl_v
     - 1.025
     - 1.07
     - 0.938
     - 0.979
     - 1.118
     - 0.9746
     - 1.12
     - 1.109
     - 0.9442
   * - headroom.vb_lo_lp_v
     - 0.9527
     - 0.9876
     - 0.8619
     - 0.9177
     - 1.05
     - 0.9111
     - 1.056
     - 1.042
     - 0.8676
   * - power.pair_ratio
     - 1.003
     - 0.9721
     - 0.9789
     - 0.9859
     - 1.024
     - 0.9181
     - 0.988
     - 0.9619
     - 1.062
   * - power.pair_ratio_hl
     - 0.9977
     - 0.9685
     - 0.9725
     - 0.9778
     - 1.019
     - 0.9149
     - 0.9826
     - 0.9579
     - 1.053
   * - power.pair_ratio_lp
     - 1.003
     - 0.9721
     - 0.9789
     - 0.9859
     - 1.024
     - 0.9181
     - 0.988
     - 0.9619
     - 1.062
   * - power.power_hl_mw
     - 22.51
     - 18.2
     - 18.38
     - 18.08
     - 24.65
     - 17.23
     - 18.15
     - 17.78
     - 25.56
   * - power.power_lp_mw
     - 18.43
     - 14.87
     - 15.04
     - 14.85
     - 20.22
     - 14.09
     - 14.87
     - 14.55
     - 20.98

Every figure, extracted
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_hot_low
     - ff_cold_low
     - ss_cold_high
     - sf_cold_low
     - fs_cold_low
     - ss_cold_low_passives_low
     - ff_hot_high_passives_high
   * - compression.gain_small_db
     - 13.62
     - 11.8
     - 11.51
     - 14.64
     - 15.22
     - 14.77
     - 14.68
     - 13.42
     - 13.19
   * - compression.p1db_hl_dbm
     - -12.7
     - -11.33
     - -11.05
     - -14.38
     - -14.22
     - -14.41
     - -14.31
     - -14.37
     - -11.15
   * - compression.steps_past
     - 4
     - 3
     - 3
     - 5
     - 5
     - 5
     - 5
     - 5
     - 3
   * - compression.vds_peak_v
     - 1.655
     - 1.447
     - 1.439
     - 1.279
     - 1.686
     - 1.326
     - 1.244
     - 1.278
     - 1.873
   * - conversion.gain_hl_db
     - 13.61
     - 11.79
     - 11.51
     - 14.63
     - 15.21
     - 14.76
     - 14.67
     - 13.41
     - 13.19
   * - conversion.gain_lp_db
     - 12.54
     - 10.75
     - 10.47
     - 13.58
     - 14.16
     - 13.75
     - 13.56
     - 12.34
     - 12.15
   * - conversion.gain_min_db
     - 12.54
     - 10.75
     - 10.47
     - 13.58
     - 14.16
     - 13.75
     - 13.56
     - 12.34
     - 12.15
   * - headroom.buffer_sink_margin_v
     - 0.6853
     - 0.3939
     - 0.5113
     - 0.4576
     - 0.7308
     - 0.4368
     - 0.3388
     - 0.3848
     - 0.8653
   * - headroom.if_cm_hl_v
     - 0.8035
     - 0.4913
     - 0.6064
     - 0.5868
     - 0.8695
     - 0.5674
     - 0.4688
     - 0.5019
     - 0.9767
   * - headroom.if_cm_lp_v
     - 0.9409
     - 0.6292
     - 0.7453
     - 0.7111
     - 1.002
     - 0.6919
     - 0.5938
     - 0.608
     - 1.143
   * - headroom.quad_sink_margin_v
     - 0.2764
     - 0.2722
     - 0.2556
     - 0.253
     - 0.2907
     - 0.2443
     - 0.2778
     - 0.2708
     - 0.2799
   * - headroom.sink_margin_v
     - 0.2764
     - 0.2722
     - 0.2556
     - 0.253
     - 0.2907
     - 0.2443
     - 0.2778
     - 0.2708
     - 0.2799
   * - headroom.vb_lo_hl_v
     - 1.026
     - 1.07
     - 0.938
     - 0.9791
     - 1.118
     - 0.9745
     - 1.12
     - 1.109
     - 0.9442
   * - headroom.vb_lo_lp_v
     - 0.9527
     - 0.9876
     - 0.862
     - 0.9178
     - 1.05
     - 0.911
     - 1.056
     - 1.042
     - 0.8677
   * - power.pair_ratio
     - 1.003
     - 0.9547
     - 0.9961
     - 1.01
     - 0.9994
     - 0.9501
     - 0.9542
     - 0.9381
     - 1.08
   * - power.pair_ratio_hl
     - 0.9977
     - 0.9521
     - 0.9887
     - 1.001
     - 0.9956
     - 0.9455
     - 0.9503
     - 0.9356
     - 1.07
   * - power.pair_ratio_lp
     - 1.003
     - 0.9547
     - 0.9961
     - 1.01
     - 0.9994
     - 0.9501
     - 0.9542
     - 0.9381
     - 1.08
   * - power.power_hl_mw
     - 22.51
     - 17.98
     - 18.61
     - 18.38
     - 24.25
     - 17.66
     - 17.7
     - 17.49
     - 25.86
   * - power.power_lp_mw
     - 18.44
     - 14.68
     - 15.24
     - 15.13
     - 19.87
     - 14.47
     - 14.49
     - 14.29
     - 21.25

I/Q core
--------

The I/Q core shares gm_pair and the bias with the single core, so we ran its conversion and
compression benches on the extracted I/Q core at the single core's three worst crossings
(ff_hot_low for LP gain, ss_cold_low_passives_low for the sink margin, ss_cold_high for the
drain-source peak) and at ff_hot_high_passives_high, its tightest for the cascode stress. The
corners are in ``sweeps/iq.toml``. The compression runs are from ``make iq-crossings`` on
2026-12-25. Its conversion run stopped at ff_hot_high_passives_high, where the LP balance was
still moving at 60 to 70 ns (Design failures, I/Q balance still settling at the high-passive
ff crossing), so the conversion figures below are from a second run of the four crossings with
the 90 ns records, ``signoff sim sweeps/iq.toml iq_conversion`` at the four corners, the same
day. The last column is the whole run, the clean-clone ``.ci/run`` of commit 732a5b2 on the same
day, at the three sign-off corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Whole run, worst corner
   * - LP gain, lower path
     - at least 4 dB, own row 6 dB
     - 8.12 dB (ff_hot_low)
     - 7.67 dB (fast)
   * - Image rejection from the I/Q balance, lower mode
     - at least 60 dB
     - 69.46 dB, the projection's floor, at all four
     - 69.46 dB, the floor, at all three
   * - LO-RF isolation
     - at least 40 dB
     - 122.9 dB (ff_hot_low)
     - 122.9 dB (fast)
   * - LO-IF isolation
     - at least 40 dB
     - 97.1 dB (ss_cold_high)
     - 98.0 dB (tt)
   * - Input P1dB, HL, lower path
     - at least -20 dBm
     - -14.40 dBm (ss_cold_low_passives_low)
     - -14.37 dBm (slow)
   * - Peak drain-source voltage, pair and cascodes
     - at most 1.95 V
     - 1.723 V (ff_hot_high_passives_high)
     - 1.736 V (fast)
   * - Lowest quad or buffer sink drain, HL, up to -20 dBm
     - at least 0.15 V
     - 0.318 V (ff_hot_low)
     - 0.291 V (slow)

The LP gain at ff_hot_low is kept as a row of ``signoff/oshmix_iq_crossings.toml`` beside the
single core's, for the own 6 dB margin. No other crossing came within 1 dB or 0.05 V of its
limit. Every crossing's balance, read settled over 80 to 90 ns, is within 0.0004 dB and
0.006 degrees, so the rejection is at the projection's floor at all four. The earlier runs,
read over 30 to 40 ns, gave 44.6 dB at ff_hot_high_passives_high, which was the settling tail.
The compression bench reads its small-signal gain from 15 ns, before the balance has settled,
so its I and Q gains differ by up to 0.11 dB there, and its 1 dB point is taken on the lower
path. Every figure of the runs, typed out by ``tools/figure_table.py`` from their run folders:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_low_passives_low
     - ss_cold_high
     - ff_hot_high_passives_high
   * - iq_compression.buffer_sink_margin_v
     - 0.5194
     - 0.3846
     - 0.727
     - 0.8716
   * - iq_compression.gain_small_i_db
     - 11.77
     - 14.08
     - 15.96
     - 13.52
   * - iq_compression.gain_small_q_db
     - 11.72
     - 14.07
     - 15.94
     - 13.41
   * - iq_compression.p1db_hl_dbm
     - -10.94
     - -14.4
     - -14.36
     - -11.16
   * - iq_compression.p1db_i_dbm
     - -10.94
     - -14.4
     - -14.36
     - -11.16
   * - iq_compression.p1db_q_dbm
     - -10.79
     - -14.4
     - -14.33
     - -10.84
   * - iq_compression.quad_sink_margin_v
     - 0.3176
     - 0.329
     - 0.3514
     - 0.3448
   * - iq_compression.sink_margin_v
     - 0.3176
     - 0.329
     - 0.3514
     - 0.3448
   * - iq_compression.steps_past
     - 3
     - 4
     - 4
     - 3
   * - iq_compression.vds_peak_v
     - 1.298
     - 1.286
     - 1.697
     - 1.723
   * - iq_conversion.gain_i_hl_db
     - 11.77
     - 14.07
     - 15.96
     - 13.53
   * - iq_conversion.gain_i_lp_db
     - 8.118
     - 10.44
     - 12.53
     - 10.03
   * - iq_conversion.gain_lp_db
     - 8.118
     - 10.44
     - 12.53
     - 10.03
   * - iq_conversion.gain_min_db
     - 8.118
     - 10.44
     - 12.53
     - 10.03
   * - iq_conversion.gain_q_hl_db
     - 11.77
     - 14.07
     - 15.96
     - 13.53
   * - iq_conversion.gain_q_lp_db
     - 8.118
     - 10.44
     - 12.53
     - 10.03
   * - iq_conversion.imbalance_db
     - 3.36e-05
     - 1.165e-05
     - 4.327e-05
     - 0.0003469
   * - iq_conversion.imbalance_hl_db
     - 1.2e-05
     - -1.165e-05
     - -4.327e-05
     - -0.0001809
   * - iq_conversion.imbalance_lp_db
     - -3.36e-05
     - 5.908e-06
     - -4.154e-05
     - -0.0003469
   * - iq_conversion.irr_db
     - 69.46
     - 69.46
     - 69.46
     - 69.46
   * - iq_conversion.irr_floor_db
     - 69.46
     - 69.46
     - 69.46
     - 69.46
   * - iq_conversion.irr_hl_db
     - 69.46
     - 69.46
     - 69.46
     - 69.46
   * - iq_conversion.irr_lp_db
     - 69.46
     - 69.46
     - 69.46
     - 69.46
   * - iq_conversion.lo_if_db
     - 99.09
     - 97.35
     - 97.14
     - 98.99
   * - iq_conversion.lo_if_i_hl_db
     - 99.09
     - 97.35
     - 97.14
     - 98.99
   * - iq_conversion.lo_if_i_lp_db
     - 102.5
     - 99.87
     - 99.73
     - 102.6
   * - iq_conversion.lo_if_q_hl_db
     - 99.93
     - 98.02
     - 97.91
     - 100.6
   * - iq_conversion.lo_if_q_lp_db
     - 103.1
     - 100.3
     - 100.3
     - 103.7
   * - iq_conversion.lo_rf_db
     - 122.9
     - 127.7
     - 128.7
     - 124.4
   * - iq_conversion.lo_rf_hl_db
     - 125.1
     - 130.1
     - 131.3
     - 126.9
   * - iq_conversion.lo_rf_lp_db
     - 122.9
     - 127.7
     - 128.7
     - 124.4
   * - iq_conversion.phase_error_deg
     - 0.004422
     - 0.003373
     - 0.003429
     - 0.005542
   * - iq_conversion.phase_hl_deg
     - 90
     - 90
     - 90
     - 90.01
   * - iq_conversion.phase_lp_deg
     - 90
     - 90
     - 90
     - 90.01
   * - iq_conversion.rf_if_db
     - 70.71
     - 63.29
     - 63.45
     - 70.23
   * - iq_conversion.rf_if_i_hl_db
     - 70.71
     - 63.29
     - 63.45
     - 73.17
   * - iq_conversion.rf_if_i_lp_db
     - 75.69
     - 68.32
     - 68.04
     - 77.45
   * - iq_conversion.rf_if_q_hl_db
     - 79.96
     - 75.18
     - 74.93
     - 70.23
   * - iq_conversion.rf_if_q_lp_db
     - 85.56
     - 80.43
     - 79.13
     - 79.29
