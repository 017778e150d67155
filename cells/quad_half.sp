* Typed out by cells/quad.py with 1 switch row. Edit the script, not this file.
.subckt quad_half tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink vss

* RF COUPLING
* One 1 pF unit a side. Two half quads on one tank then load it as one full quad does.
XCrf_p1 src_p tank_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_n1 src_n tank_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LO COUPLING
* The full quad's 1 pF against half its gate, so the gate swing is a little larger
XClo_p gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XClo_n gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LO GATE BIAS
* 10 kohm into 1 pF puts the LO coupling corner near 16 MHz
XRlo_p gate_p vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.1
XRlo_n gate_n vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* SWITCHES
* ifc_p takes lo_p from the rf_p side and lo_n from the rf_n side
* One 10 um unit a switch, the full quad's bottom row, at the full quad's current density.
XMsw_pp_1 ifc_p gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_pn_1 ifc_n gate_n src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_np_1 ifc_p gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsw_nn_1 ifc_n gate_p src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* SWITCH DUMMIES
* One finger at each end of every half row, gate on vss, both diffusions on that row's source.
XMdummy_p1 src_p vss src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_p2 src_p vss src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_n1 src_n vss src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy_n2 src_n vss src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SINKS
* 120 um / 0.5 um runs 5 uA/um at 0.6 mA and stays saturated from 0.15 V.
* Both sinks are drawn as one row of 24 fingers whose drains alternate p n n p.
XMsink_p src_p vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMsink_n src_n vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

.ends quad_half
