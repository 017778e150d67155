.include application.sp

* LO SOURCES
* As the I/Q fixture, with lo_on = 0 for the balanced state and noiseless source resistors.
.param lo_hz = 2.3e9
Vlo_i_p lo_i_src_p 0 dc 0 sin(0 {lo_on*lo_emf/2} {lo_hz})
Vlo_i_n lo_i_src_n 0 dc 0 sin(0 {-lo_on*lo_emf/2} {lo_hz})
Rlo_i_p lo_i_src_p lo_i_p 50 noisy=0
Rlo_i_n lo_i_src_n lo_i_n 50 noisy=0
Vlo_q_p lo_q_src_p 0 dc {-lo_on*lo_emf/2} sin(0 {lo_on*lo_emf/2} {lo_hz} 0 0 -90)
Vlo_q_n lo_q_src_n 0 dc {lo_on*lo_emf/2} sin(0 {-lo_on*lo_emf/2} {lo_hz} 0 0 -90)
Rlo_q_p lo_q_src_p lo_q_p 50 noisy=0
Rlo_q_n lo_q_src_n lo_q_n 50 noisy=0

* IF LOADS
* The I path's outputs are named if_p and if_n here, so that the single core's noise decks serve.
Rif_i if_p if_n 1k noisy=0
Cif_i if_p if_n 1p
Rif_q if_q_p if_q_n 1k noisy=0
Cif_q if_q_p if_q_n 1p

* CORE
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n tank_p tank_n if_p if_n if_q_p if_q_n
+ iref mode_gm mode_quad oshmix_iq
