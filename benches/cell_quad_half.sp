Half quad conversion gain, two half quads on one tank, each from the tank to its own IF nodes, high-linearity mode
.include cells/quad_half.sp
.include benches/quad_stimulus.sp

* I AND Q HALF QUADS
* The Q half quad takes its own LO, lagging the shared one by 90 degrees as in the I/Q core.
* The tank's share of RF current into each quad moves with the other's LO crossings, so a
* second quad on the same LO would not load the tank as the I/Q core does.
xquad_i tank_p tank_n lo_p lo_n ifc_i_p ifc_i_n vb_lo vb_sink 0 quad_half
xquad_q tank_p tank_n lo_q_p lo_q_n ifc_q_p ifc_q_n vb_lo vb_sink 0 quad_half
Vlo_q_p lo_q_src_p 0 dc {-lo_emf/2} sin(0 {lo_emf/2} {f_lo} 0 0 -90)
Vlo_q_n lo_q_src_n 0 dc {lo_emf/2} sin(0 {-lo_emf/2} {f_lo} 0 0 -90)
Rlo_q_p lo_q_src_p lo_q_p 50
Rlo_q_n lo_q_src_n lo_q_n 50

* IF LOADS AND FOLLOWERS
* Each path has four 2.85 um by 16.85 um units a side to vdd with the smaller ripple MIM of
* the doubled load, then the buffer's input devices near 0.9 mA on resistive sinks.
XRload_i_p1 vdd ifc_i_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_p2 vdd ifc_i_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_p3 vdd ifc_i_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_p4 vdd ifc_i_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_n1 vdd ifc_i_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_n2 vdd ifc_i_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_n3 vdd ifc_i_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_i_n4 vdd ifc_i_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XCripple_i_p ifc_i_p vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XCripple_i_n ifc_i_n vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XMfollow_i_p vdd ifc_i_p if_i_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMfollow_i_n vdd ifc_i_n if_i_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XRfollow_i_p if_i_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=6.5
XRfollow_i_n if_i_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=6.5

XRload_q_p1 vdd ifc_q_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_p2 vdd ifc_q_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_p3 vdd ifc_q_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_p4 vdd ifc_q_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_n1 vdd ifc_q_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_n2 vdd ifc_q_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_n3 vdd ifc_q_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_q_n4 vdd ifc_q_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XCripple_q_p ifc_q_p vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XCripple_q_n ifc_q_n vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XMfollow_q_p vdd ifc_q_p if_q_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMfollow_q_n vdd ifc_q_n if_q_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XRfollow_q_p if_q_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=6.5
XRfollow_q_n if_q_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=6.5

.control
set num_threads=1
save v(tank_p) v(tank_n) v(ifc_i_p) v(ifc_i_n) v(ifc_q_p) v(ifc_q_n)
tran 2p 40n 30n 2p
let f_rf = 2.4e9
let f_if = 100e6
let vtank = v(tank_p) - v(tank_n)
let vif_i = v(ifc_i_p) - v(ifc_i_n)
let vif_q = v(ifc_q_p) - v(ifc_q_n)

* PROJECTIONS OVER ONE 10 NS WINDOW
* The window holds whole periods of the IF, the LO and the RF.
let tank_c = vtank * cos(2 * pi * f_rf * time)
let tank_s = vtank * sin(2 * pi * f_rf * time)
let if_i_c = vif_i * cos(2 * pi * f_if * time)
let if_i_s = vif_i * sin(2 * pi * f_if * time)
let if_q_c = vif_q * cos(2 * pi * f_if * time)
let if_q_s = vif_q * sin(2 * pi * f_if * time)
meas tran tank_ci integ tank_c from=30n to=40n
meas tran tank_si integ tank_s from=30n to=40n
meas tran if_i_ci integ if_i_c from=30n to=40n
meas tran if_i_si integ if_i_s from=30n to=40n
meas tran if_q_ci integ if_q_c from=30n to=40n
meas tran if_q_si integ if_q_s from=30n to=40n
let tank_amp = 2 / 10n * sqrt(tank_ci^2 + tank_si^2)
let if_i_amp = 2 / 10n * sqrt(if_i_ci^2 + if_i_si^2)
let if_q_amp = 2 / 10n * sqrt(if_q_ci^2 + if_q_si^2)
let gain_i = 20 * log10(if_i_amp / tank_amp)
let gain_q = 20 * log10(if_q_amp / tank_amp)

* The row holds the weaker path.
let gain = (gain_i + gain_q - abs(gain_i - gain_q)) / 2
let tank_mv = 1000 * tank_amp
echo "tank_mv = $&tank_mv"
echo "gain_i_db = $&gain_i"
echo "gain_q_db = $&gain_q"
echo "gain_db = $&gain"
.endc
.end
