.include gm_pair.sp
.include quad.sp
.include if_load.sp
.include if_buffer.sp
.include bias.sp

.subckt oshmix vdd vss rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n iref mode_gm mode_quad

* SIGNAL PATH
xgm rf_p rf_n tank_p tank_n vb_gm vb_cas vss gm_pair
xquad tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink vss quad
xload vdd ifc_p ifc_n if_load
xbuffer vdd ifc_p ifc_n if_p if_n vb_buf vss if_buffer

* BIAS
xbias vdd vss iref mode_gm mode_quad vb_gm vb_cas vb_lo vb_sink vb_buf bias

.ends oshmix
