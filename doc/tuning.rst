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

From ``make tuning`` on 2026-12-24, extracted layout of the drawn top, tt (1.8 V, 27 C).

.. list-table::
   :header-rows: 1

   * - Mode
     - Peak
     - Gain at the peak
     - Gain at 2.4 GHz
   * - LP
     - 2395 MHz
     - 12.54 dB
     - 12.54 dB
   * - HL
     - 2421 MHz
     - 13.61 dB
     - 13.61 dB

Both peaks lie within 50 MHz of 2.4 GHz. The response is broad, because the coil's Q of 6 and
the quad's input load keep the tank's own Q low: the gain falls by about 1.1 dB at 2.8 GHz and
1.5 dB at 2.0 GHz in LP.

.. list-table::
   :header-rows: 1

   * - RF (MHz)
     - LP gain (dB)
     - HL gain (dB)
   * - 2000
     - 11.06
     - 12.49
   * - 2050
     - 11.38
     - 12.74
   * - 2100
     - 11.67
     - 12.96
   * - 2150
     - 11.93
     - 13.15
   * - 2200
     - 12.15
     - 13.31
   * - 2250
     - 12.32
     - 13.43
   * - 2300
     - 12.44
     - 13.52
   * - 2350
     - 12.52
     - 13.58
   * - 2400
     - 12.54
     - 13.61
   * - 2450
     - 12.51
     - 13.61
   * - 2500
     - 12.43
     - 13.58
   * - 2550
     - 12.31
     - 13.52
   * - 2600
     - 12.17
     - 13.45
   * - 2650
     - 12.00
     - 13.35
   * - 2700
     - 11.82
     - 13.24
   * - 2750
     - 11.64
     - 13.12
   * - 2800
     - 11.46
     - 12.98
