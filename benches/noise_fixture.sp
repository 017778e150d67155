.include application.sp

* LO SOURCE
* lo_on = 0 holds both LO pins at 0 V. The gates then sit at vb_lo behind their 1 pF, so the
* quad is balanced and the core is time-invariant.
.param lo_hz = 2.3e9
Vlo_p lo_src_p 0 dc 0 sin(0 {lo_on*lo_emf/2} {lo_hz})
Vlo_n lo_src_n 0 dc 0 sin(0 {-lo_on*lo_emf/2} {lo_hz})
* The LO source is noiseless, since its noise is the LO's own figure and not the mixer's.
Rlo_p lo_src_p lo_p 50 noisy=0
Rlo_n lo_src_n lo_n 50 noisy=0

* IF LOAD
* the next stage's input, noiseless in every noise run
Rif if_p if_n 1k noisy=0
Cif if_p if_n 1p

* CORE
xdut vdd 0 rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n iref mode_gm mode_quad oshmix
