* Each deck sets the mode levels gm0 and quad0 before tsw and gm1 and quad1 after it (0 or 1),
* and drives node rf_env with the RF EMF, peak differential.

* RF LEVELS
* A deck names its RF level as the power at the pins, the differential pin voltage referred to
* 100 ohm, as the figures are measured. The pins are nearly open (they see 94% of the EMF at
* 2.4 GHz), so rf_emf(dbm) is the EMF that gives that pin voltage into an open circuit. The
* available power of the 100 ohm source is 5.5 dB below the pin level.
.func rf_emf(dbm) {sqrt(2*100*1e-3*pow(10, dbm/10))}
.param lo_emf = 0.894
.param f_rf = 2.4e9
.param f_if = 100e6
.param f_lo = {f_rf - f_if}
.param rf_tone2 = 0
.param f_rf2 = 2.41e9

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 50u

* TANK COILS
* 6 nH with 15 ohm for Q = 6 at 2.4 GHz. The zero-volt sources read the pair current.
Vcoil_p vdd coil_p 0
Lcoil_p coil_p coil_pr 6n
Rcoil_p coil_pr tank_p 15
Vcoil_n vdd coil_n 0
Lcoil_n coil_n coil_nr 6n
Rcoil_n coil_nr tank_n 15

* RF SOURCE
* A two-tone deck sets rf_tone2 = 1 by alterparam, which adds a second tone of the same EMF at f_rf2.
Brf_p rf_src_p 0 v = v(rf_env)/2*(sin(2*pi*f_rf*time) + rf_tone2*sin(2*pi*f_rf2*time))
Brf_n rf_src_n 0 v = -v(rf_env)/2*(sin(2*pi*f_rf*time) + rf_tone2*sin(2*pi*f_rf2*time))
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* MODE PINS
Vmode_gm mode_gm_src 0 pwl(0 {gm0*vdd} {tsw} {gm0*vdd} {tsw+100p} {gm1*vdd})
Rmode_gm mode_gm_src mode_gm 1k
Vmode_quad mode_quad_src 0 pwl(0 {quad0*vdd} {tsw} {quad0*vdd} {tsw+100p} {quad1*vdd})
Rmode_quad mode_quad_src mode_quad 1k

