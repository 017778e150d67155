.include application.sp

* LO SOURCE
Vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
Vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* IF LOAD
Rif if_p if_n 1k
Cif if_p if_n 1p

* CORE
xdut vdd 0 rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n iref mode_gm mode_quad oshmix
