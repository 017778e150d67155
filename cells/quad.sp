* Typed out by cells/quad.py with 2 switch rows. Edit the script, not this file.
.subckt quad tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink vss

* RF COUPLING
* 2 pF a side in two 1 pF units, 33 ohm at 2.4 GHz against the switch sources
XCrf_p1 src_p tank_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_p2 src_p tank_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_n1 src_n tank_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_n2 src_n tank_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LO COUPLING
* 1 pF against about 60 fF of gate, so 0.42 V of the 0.45 V reaches the gate
XClo_p gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XClo_n gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LO GATE BIAS
* 10 kohm into 1 pF puts the LO coupling corner near 16 MHz
XRlo_p gate_p vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.1
XRlo_n gate_n vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* SWITCHES
* ifc_p takes lo_p from the rf_p side and lo_n from the rf_n side
* 20 um a switch for about 30 uA/um at the HL crossing, small enough to keep the LO load light.
* Each switch is two 10 um units of two 5 um fingers on a common centroid, one unit in each
* row and half of the array, so every unit has its own mismatch draw.
XMsw_pp_1 ifc_p gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_pp_2 ifc_p gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_pn_1 ifc_n gate_n src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_pn_2 ifc_n gate_n src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_np_1 ifc_p gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_np_2 ifc_p gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_nn_1 ifc_n gate_p src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_nn_2 ifc_n gate_p src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* SWITCH DUMMIES
* One finger at each end of every half row, gate on vss, both diffusions on that row's source.
XMdummy_p1 src_p vss src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_p2 src_p vss src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_p3 src_p vss src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_p4 src_p vss src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_n1 src_n vss src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_n2 src_n vss src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_n3 src_n vss src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_n4 src_n vss src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SINKS
* 240 um / 0.5 um runs 5 uA/um at 1.2 mA and stays saturated from 0.15 V.
* Both sinks are drawn as one row of 48 fingers whose drains alternate p n n p.
XMsink_p src_p vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMsink_n src_n vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

.ends quad
