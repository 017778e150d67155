.subckt oshmix vdd vss rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n iref mode_gm mode_quad

* SIGNAL PATH
xgm rf_p rf_n tank_p tank_n vb_gm vb_cas vss gm_pair
xquad tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink vss quad
xload vdd ifc_p ifc_n if_load
xbuffer vdd ifc_p ifc_n if_p if_n vb_buf vss if_buffer

* BIAS
xbias vdd vss iref mode_gm mode_quad vb_gm vb_cas vb_lo vb_sink vb_buf bias

* ESTIMATED WIRE LOADS
* About 0.1 fF/um of metal 3 or 4 over substrate, by the route length of the floorplan.
Cw_rf_p rf_p vss 8f
Cw_rf_n rf_n vss 8f
Cw_lo_p lo_p vss 8f
Cw_lo_n lo_n vss 8f
Cw_tank_p tank_p vss 15f
Cw_tank_n tank_n vss 15f
Cw_ifc_p ifc_p vss 10f
Cw_ifc_n ifc_n vss 10f
Cw_if_p if_p vss 8f
Cw_if_n if_n vss 8f
Cw_vb_gm vb_gm vss 10f
Cw_vb_cas vb_cas vss 10f
Cw_vb_lo vb_lo vss 15f
Cw_vb_sink vb_sink vss 15f
Cw_vb_buf vb_buf vss 10f
.ends oshmix
