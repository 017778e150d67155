Design notes
============

These notes hold the budgets of the first working circuit. The device figures come from the
gm/ID sweep in ``doc/gmid/`` (``make gmid``, written by ``tools/gmid.py``), and the circuit
figures from the whole ``signoff run signoff/oshmix.toml`` that the README quotes. Every circuit
figure here is from the schematic netlists. Nothing is drawn or extracted yet.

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
   * - pair, nfet_01v8_lvt, 12.5 uA/um (LP)
     - 15.1 /V
     - 17.4 /V
     - 13.2 /V
     - 0.69 V
   * - pair, nfet_01v8_lvt, 14.6 uA/um (HL)
     - 14.3 /V
     - 16.4 /V
     - 12.6 /V
     - 0.70 V
   * - follower, nfet_01v8_lvt, 6.7 uA/um
     - 17.8 /V
     - 21.2 /V
     - 15.3 /V
     - 0.66 V
   * - quad and follower sinks, nfet_01v8 L = 0.5 um, 5 uA/um
     - 12.4 /V
     - 14.4 /V
     - 11.2 /V
     - 0.75 V

The slow corner's lvt figures are for the ss models at -40 C.

Current
-------

The pair runs 3.0 mA a side in LP and 3.5 mA in HL, the quad sinks 0.6 and 1.2 mA, and the
followers 1.2 mA in both modes. The bias block takes about 0.4 mA in LP and 0.5 mA in HL besides
the reference. The power bench measures 10.3 mA (18.55 mW) in LP and 12.6 mA (22.75 mW) in HL at
tt and 1.8 V, coils included, against the 26 mW limit. At fast and 1.95 V the HL power is
25.8 mW, but the limit applies at tt only.

The pair current is set by a replica stack of one pair finger under a cascode, so the pair's
drain sits within a few tens of mV of the replica's. The pair draws between 0.96 and 1.05 times
its mirror ratio over the three corners.

Gain
----

The gain is (2/pi) gm R_L times the losses of the input divider, the current lost in the tank
and in the quad's output resistance, the ripple pole and the follower. The first two factors
come from the sweep and from the load's resistance at each corner. The measured gain then puts
the lumped losses at about 6.5 dB at every corner.

.. list-table::
   :header-rows: 1

   * - LP
     - tt
     - slow
     - fast
   * - gm of one pair device at 3.0 mA
     - 45 mS
     - 52 mS
     - 40 mS
   * - R_L, one side
     - 258 ohm
     - 285 ohm
     - 228 ohm
   * - (2/pi) gm R_L
     - 17.4 dB
     - 19.5 dB
     - 15.2 dB
   * - measured conversion gain
     - 10.95 dB
     - 12.39 dB
     - 8.96 dB
   * - lumped losses
     - 6.5 dB
     - 7.1 dB
     - 6.2 dB

The fast corner is the tightest at 8.96 dB, which leaves about 5 dB for extraction against the
4 dB floor.

Headroom
--------

The slow corner in HL is the worst case. The load drops about 0.34 V, so the IF nodes sit near
1.16 V and the follower outputs at 0.42 V. vb_lo sits at 1.11 V, which keeps the quad sinks
clear at the LO crossing and the on switch saturated at the LO peak. The lowest sink drain seen
with the LO on and -20 dBm in HL is 0.206 V (follower sink, IF trough). The pair's drain sits
near 0.43 V under its cascode at every corner.

Compression
-----------

The input 1 dB point in HL is -11.5 dBm at tt, -13.2 dBm at slow and -10.3 dBm at fast, against
the -20 dBm limit. The cascodes take the tank's swing, so the highest drain-source voltage on the
pair and cascodes up to the 1 dB step is 1.85 V at fast.

Offset
------

Each load is four parallel units of 2.85 um by 7.8 um, interleaved with end dummies, and every
switch, sink and follower is its own instance with its own mismatch draw. The worst of 30
samples at slow, -40 and 85 C, over both modes, is 5.85 mV against 30 mV.

Mode settling
-------------

A mode step moves vb_gm, vb_lo and vb_sink. The pair gate sees 5 kohm into 4 pF, and the step
legs run from their own mirror gate line so that the other bias lines stay put. The gain settles
within 0.5 dB in 40 ns at tt and slow and 30 ns at fast, against 200 ns.
