Oshmix I/Q gain by stage and the LO swing at the switch gates of both paths
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

* MODE
* hl = 0 runs the low-power mode and hl = 1 the high-linearity mode (signoff sim --at hl=1).
.param hl=0
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(tank_p) v(tank_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
+ v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
+ v(xdut.xquad_i.src_p) v(xdut.xquad_i.src_n) v(xdut.xquad_q.src_p) v(xdut.xquad_q.src_n)
+ v(xdut.xquad_i.gate_p) v(xdut.xquad_i.gate_n) v(xdut.xquad_q.gate_p) v(xdut.xquad_q.gate_n)
+ v(xdut.ifc_i_p) v(xdut.ifc_i_n) v(xdut.ifc_q_p) v(xdut.ifc_q_n)

* At tt the two paths' gains differ by under 0.004 dB from 40 ns on, so the record is taken from
* 45 ns.
* The balance itself settles later and is not read here.
tran 1p 60n 45n 5p
let vrf = v(rf_p) - v(rf_n)
let vtank = v(tank_p) - v(tank_n)
let vsrc_i = v(xdut.xquad_i.src_p) - v(xdut.xquad_i.src_n)
let vsrc_q = v(xdut.xquad_q.src_p) - v(xdut.xquad_q.src_n)
let vlo_i = v(lo_i_p) - v(lo_i_n)
let vlo_q = v(lo_q_p) - v(lo_q_n)
let vgate_i = v(xdut.xquad_i.gate_p) - v(xdut.xquad_i.gate_n)
let vgate_q = v(xdut.xquad_q.gate_p) - v(xdut.xquad_q.gate_n)
let vgate_cm_i = (v(xdut.xquad_i.gate_p) + v(xdut.xquad_i.gate_n)) / 2
let vgate_cm_q = (v(xdut.xquad_q.gate_p) + v(xdut.xquad_q.gate_n)) / 2
let vifc_i = v(xdut.ifc_i_p) - v(xdut.ifc_i_n)
let vifc_q = v(xdut.ifc_q_p) - v(xdut.ifc_q_n)
let vifc_cm_i = (v(xdut.ifc_i_p) + v(xdut.ifc_i_n)) / 2
let vifc_cm_q = (v(xdut.ifc_q_p) + v(xdut.ifc_q_n)) / 2
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
let vif_cm_i = (v(if_i_p) + v(if_i_n)) / 2
let vif_cm_q = (v(if_q_p) + v(if_q_n)) / 2
wrdata iq_gain_stages.txt vrf vtank vsrc_i vsrc_q vlo_i vlo_q vgate_i vgate_q vgate_cm_i vgate_cm_q
+ vifc_i vifc_q vifc_cm_i vifc_cm_q vif_i vif_q vif_cm_i vif_cm_q
.endc
.end
