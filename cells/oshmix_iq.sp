.include gm_pair.sp
.include quad_half.sp
.include if_load_double.sp
.include if_buffer_iq.sp
.include bias.sp

.subckt oshmix_iq vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n tank_p tank_n if_i_p if_i_n if_q_p if_q_n
+ iref mode_gm mode_quad

* TRANSCONDUCTOR
xgm rf_p rf_n tank_p tank_n vb_gm vb_cas vss gm_pair

* I PATH
xquad_i tank_p tank_n lo_i_p lo_i_n ifc_i_p ifc_i_n vb_lo vb_sink vss quad_half
xload_i vdd ifc_i_p ifc_i_n if_load_double
xbuffer_i vdd ifc_i_p ifc_i_n if_i_p if_i_n vb_buf vss if_buffer_iq

* Q PATH
xquad_q tank_p tank_n lo_q_p lo_q_n ifc_q_p ifc_q_n vb_lo vb_sink vss quad_half
xload_q vdd ifc_q_p ifc_q_n if_load_double
xbuffer_q vdd ifc_q_p ifc_q_n if_q_p if_q_n vb_buf vss if_buffer_iq

* BIAS
xbias vdd vss iref mode_gm mode_quad vb_gm vb_cas vb_lo vb_sink vb_buf bias

.ends oshmix_iq
