* Typed out by tools/device_nets.py from cells/oshmix_iq.sp and benches/fixture_iq.sp. Edit the cells or the script, not this file.
* Every drain, gate and source net of the core's MOSFETs.
save v(if_i_n) v(if_i_p) v(if_q_n) v(if_q_p) v(iref) v(mode_gm) v(mode_quad) v(tank_n) v(tank_p)
+ v(vdd) v(xdut.ifc_i_n) v(xdut.ifc_i_p) v(xdut.ifc_q_n) v(xdut.ifc_q_p) v(xdut.vb_buf)
+ v(xdut.vb_cas) v(xdut.vb_gm) v(xdut.vb_lo) v(xdut.vb_sink) v(xdut.xbias.buf_drain)
+ v(xdut.xbias.cas_foot) v(xdut.xbias.gate_gm_step) v(xdut.xbias.gate_quad_step)
+ v(xdut.xbias.lo_gate) v(xdut.xbias.mode_gm_b) v(xdut.xbias.mode_gm_on) v(xdut.xbias.mode_quad_b)
+ v(xdut.xbias.mode_quad_on) v(xdut.xbias.pgate) v(xdut.xbias.pgate_step) v(xdut.xbias.rep_drain)
+ v(xdut.xbias.sink_drain) v(xdut.xgm.drain_n) v(xdut.xgm.drain_p) v(xdut.xgm.gate_n)
+ v(xdut.xgm.gate_p) v(xdut.xquad_i.gate_n) v(xdut.xquad_i.gate_p) v(xdut.xquad_i.src_n)
+ v(xdut.xquad_i.src_p) v(xdut.xquad_q.gate_n) v(xdut.xquad_q.gate_p) v(xdut.xquad_q.src_n)
+ v(xdut.xquad_q.src_p)
