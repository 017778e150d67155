Tank tuning
===========

Each tank is an off-core 6 nH coil with Q = 6 against the tank MIM in gm_pair, the cascode
drain, the wiring and the quad's coupling path. The quad's path counts for most of the load,
because each 2 pF coupling MIM sees the sink drain and switch sources behind it, and the drawn
quad adds about 92 fF of fringe from each tank node to its source node. First light carried a
16 um tank MIM (0.51 pF), and its gain peaked near 2.1 GHz. With its four RF cells extracted the core
peaked at 2.15 GHz with the 12 um MIM that tuned the schematic, so the MIM is now 8.5 um (about 0.15 pF)
a side, sized on the extracted top.

``make tuning`` sweeps the RF from 2.0 to 2.8 GHz in 50 MHz steps, with the LO 100 MHz below
it, at -30 dBm at the pins, and projects each gain over a 20 ns window that holds whole periods
of every tone. The peak is the vertex of the parabola through the highest point and its two
neighbours.

Results
-------

From ``make tuning`` on 2026-12-25, extracted layout of the drawn top, tt (1.8 V, 27 C), with the
LP currents of the present core.

.. list-table::
   :header-rows: 1

   * - Mode
     - Peak
     - Gain at the peak
     - Gain at 2.4 GHz
   * - LP
     - 2393 MHz
     - 9.55 dB
     - 9.55 dB
   * - HL
     - 2420 MHz
     - 13.47 dB
     - 13.47 dB

Both peaks lie within 50 MHz of 2.4 GHz. The response is broad, because the coil's Q of 6 and
the quad's input load keep the tank's own Q low: the gain falls by about 1.1 dB at 2.8 GHz and
1.5 dB at 2.0 GHz in LP.

.. list-table::
   :header-rows: 1

   * - RF (MHz)
     - LP gain (dB)
     - HL gain (dB)
   * - 2000
     - 8.06
     - 12.35
   * - 2050
     - 8.38
     - 12.60
   * - 2100
     - 8.67
     - 12.82
   * - 2150
     - 8.93
     - 13.01
   * - 2200
     - 9.15
     - 13.16
   * - 2250
     - 9.33
     - 13.29
   * - 2300
     - 9.45
     - 13.38
   * - 2350
     - 9.53
     - 13.44
   * - 2400
     - 9.55
     - 13.47
   * - 2450
     - 9.51
     - 13.46
   * - 2500
     - 9.43
     - 13.43
   * - 2550
     - 9.30
     - 13.38
   * - 2600
     - 9.15
     - 13.30
   * - 2650
     - 8.97
     - 13.21
   * - 2700
     - 8.78
     - 13.09
   * - 2750
     - 8.59
     - 12.97
   * - 2800
     - 8.41
     - 12.84
