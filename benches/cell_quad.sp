Switching quad conversion gain from the tank to the IF nodes, high-linearity mode
.include cells/quad.sp
.include benches/quad_stimulus.sp

xdut tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink 0 quad

* IF LOAD AND FOLLOWERS
* Four 2.85 um units a side to vdd with the ripple MIM, then the buffer's input devices
* on resistive sinks.
XRload_p1 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p2 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p3 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p4 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n1 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n2 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n3 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n4 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XCripple_p ifc_p vdd sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCripple_n ifc_n vdd sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XMfollow_p vdd ifc_p if_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMfollow_n vdd ifc_n if_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XRfollow_p if_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.8
XRfollow_n if_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.8

.control
set num_threads=1
save v(tank_p) v(tank_n) v(ifc_p) v(ifc_n)
tran 2p 40n 30n 2p
let f_rf = 2.4e9
let f_if = 100e6
let vtank = v(tank_p) - v(tank_n)
let vif = v(ifc_p) - v(ifc_n)

* PROJECTIONS OVER ONE 10 NS WINDOW
* The window holds whole periods of the IF, the LO and the RF.
let tank_c = vtank * cos(2 * pi * f_rf * time)
let tank_s = vtank * sin(2 * pi * f_rf * time)
let if_c = vif * cos(2 * pi * f_if * time)
let if_s = vif * sin(2 * pi * f_if * time)
meas tran tank_ci integ tank_c from=30n to=40n
meas tran tank_si integ tank_s from=30n to=40n
meas tran if_ci integ if_c from=30n to=40n
meas tran if_si integ if_s from=30n to=40n
let tank_amp = 2 / 10n * sqrt(tank_ci^2 + tank_si^2)
let if_amp = 2 / 10n * sqrt(if_ci^2 + if_si^2)
let gain = 20 * log10(if_amp / tank_amp)
let tank_mv = 1000 * tank_amp
echo "tank_mv = $&tank_mv"
echo "gain_db = $&gain"
.endc
.end
