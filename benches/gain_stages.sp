Oshmix gain by stage and the LO swing at the switch gates
.include cells/oshmix.sp
.include benches/fixture.sp

* MODE
* hl = 0 runs the low-power mode and hl = 1 the high-linearity mode (signoff sim --at hl=1).
.param hl=0
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(if_p) v(if_n)
+ v(xdut.xquad.src_p) v(xdut.xquad.src_n) v(xdut.xquad.gate_p) v(xdut.xquad.gate_n)
+ v(xdut.ifc_p) v(xdut.ifc_n)

tran 1p 40n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vtank = v(tank_p) - v(tank_n)
let vsrc = v(xdut.xquad.src_p) - v(xdut.xquad.src_n)
let vlo = v(lo_p) - v(lo_n)
let vgate = v(xdut.xquad.gate_p) - v(xdut.xquad.gate_n)
let vgate_cm = (v(xdut.xquad.gate_p) + v(xdut.xquad.gate_n)) / 2
let vifc = v(xdut.ifc_p) - v(xdut.ifc_n)
let vifc_cm = (v(xdut.ifc_p) + v(xdut.ifc_n)) / 2
let vif = v(if_p) - v(if_n)
let vif_cm = (v(if_p) + v(if_n)) / 2
wrdata gain_stages.txt vrf vtank vsrc vlo vgate vgate_cm vifc vifc_cm vif vif_cm
.endc
.end
