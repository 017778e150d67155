IF offset over mismatch
=======================

The differential IF offset comes from mismatch between the two load units, the followers and
their sinks, and from the quad's duty error. Each load is four interleaved res_high_po units a
side, and every switch unit, sink and follower is an instance of its own, so every device draws
its own mismatch. The specification's row takes 30 fixed-seed samples at the slow corner
(ss, 1.5 V, high resistors and MIMs) at -40 and 85 C. CI runs those 30 on the extracted top.
``make offset300`` runs 300 samples at both temperatures on the schematic netlists, to show the
distribution behind the 30.

Results
-------

This run is of the core before the LP currents were cut back (followers at 1.2 mA in LP, now
0.6 mA) and has not been repeated. In CI's 30 samples of the present core the worst is 3.78 mV
(clean-clone ``.ci/run`` of commit 186f127, 2026-12-25, extracted), where the 30 samples of the
earlier core gave 6.30 mV.

From ``make offset300`` on 2026-12-24 (600 runs, schematic netlists, RF source at 0 V, LO on,
mean of the differential IF over the last 10 ns of each mode's record).

.. list-table::
   :header-rows: 1

   * - Temperature
     - Mode
     - Worst
     - Mean
     - Sigma
   * - -40 C
     - LP
     - 6.83 mV
     - +0.03 mV
     - 2.26 mV
   * - -40 C
     - HL
     - 8.46 mV
     - +0.09 mV
     - 2.83 mV
   * - 85 C
     - LP
     - 6.65 mV
     - +0.03 mV
     - 2.20 mV
   * - 85 C
     - HL
     - 8.48 mV
     - +0.10 mV
     - 2.83 mV

The worst of the 600 runs is 8.48 mV against the 30 mV limit, about three sigma in HL. The plan
budgeted 3.1 mV sigma. The lowest quad sink drain over the same runs is 0.313 V against the own
row's 0.15 V. The two temperatures give nearly the same spread because each sample number draws
the same mismatch at both.

.. image:: offset/offset300.png

The histogram is drawn by ``tools/offset_histogram.py`` from the run folders of
``make offset300``.
