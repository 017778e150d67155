* Each deck sets the quad current i_quad, the drain MIM side drain_side and the follower sink
* current i_sink of its core.

.param i_if = 0.1m
.param f_if = 100e6

* QUAD DRAINS
* The DC current with a 100 MHz differential part, and the switch drains' junction and wiring.
Iquad_p ifc_p 0 dc {i_quad} sin({i_quad} {i_if} {f_if})
Iquad_n ifc_n 0 dc {i_quad} sin({i_quad} {-i_if} {f_if})
XCdrain_p ifc_p 0 sky130_fd_pr__cap_mim_m3_1 w={drain_side} l={drain_side}
XCdrain_n ifc_n 0 sky130_fd_pr__cap_mim_m3_1 w={drain_side} l={drain_side}

* FOLLOWERS
* The buffer's input devices on their sinks load the IF nodes as in the core.
XMfollow_p vdd ifc_p if_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMfollow_n vdd ifc_n if_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
Isink_p if_p 0 {i_sink}
Isink_n if_n 0 {i_sink}

.control
set num_threads=1
save v(vdd) v(ifc_p) v(ifc_n)
tran 10p 30n
meas tran ifc_p_v avg v(ifc_p) from=20n to=30n
meas tran ifc_n_v avg v(ifc_n) from=20n to=30n
meas tran supply_v avg v(vdd) from=20n to=30n
let vif = v(ifc_p) - v(ifc_n)
meas tran swing_v pp vif from=20n to=30n
let drop = max(supply_v - ifc_p_v, supply_v - ifc_n_v)
let transimpedance = swing_v / (4 * 0.1m)
echo "drop_v = $&drop"
echo "transimpedance_ohm = $&transimpedance"
.endc
