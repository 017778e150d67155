.include application.sp

* LO SOURCES
* lo_q lags lo_i by 90 degrees (the sixth field of SIN is a phase in degrees). With the RF
* above the LO the Q IF then leads the I IF, and the wanted sideband is I - jQ.
* Each DC value is the source's value at t = 0, so the transient starts without a step.
* lo_q_sign = -1 turns the Q LO over, so that a second run separates the two LOs' leaks.
.param lo_q_sign = 1
Vlo_i_p lo_i_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
Vlo_i_n lo_i_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
Rlo_i_p lo_i_src_p lo_i_p 50
Rlo_i_n lo_i_src_n lo_i_n 50
Vlo_q_p lo_q_src_p 0 dc {-lo_q_sign*lo_emf/2} sin(0 {lo_q_sign*lo_emf/2} {f_lo} 0 0 -90)
Vlo_q_n lo_q_src_n 0 dc {lo_q_sign*lo_emf/2} sin(0 {-lo_q_sign*lo_emf/2} {f_lo} 0 0 -90)
Rlo_q_p lo_q_src_p lo_q_p 50
Rlo_q_n lo_q_src_n lo_q_n 50

* IF LOADS
Rif_i if_i_p if_i_n 1k
Cif_i if_i_p if_i_n 1p
Rif_q if_q_p if_q_n 1k
Cif_q if_q_p if_q_n 1p

* CORE
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n tank_p tank_n if_i_p if_i_n if_q_p if_q_n
+ iref mode_gm mode_quad oshmix_iq
