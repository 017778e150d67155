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
* 20 um for about 30 uA/um at the HL crossing, small enough to keep the LO load light
XMsw_pp ifc_p gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_pn ifc_n gate_n src_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_np ifc_p gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_nn ifc_n gate_p src_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* SINKS
* 240 um / 0.5 um runs 5 uA/um at 1.2 mA and stays saturated from 0.15 V
XMsink_p src_p vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMsink_n src_n vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* WIRE LOADS
Cw_tank_p tank_p vss 4f   $ tank stub
Cw_tank_n tank_n vss 4f
Cw_src_p src_p vss 8f     $ quad source bus
Cw_src_n src_n vss 8f
Cw_lo_p lo_p vss 3f       $ LO stub
Cw_lo_n lo_n vss 3f
Cw_gate_p gate_p vss 4f   $ switch gate runs
Cw_gate_n gate_n vss 4f
Cw_ifc_p ifc_p vss 5f     $ switch drains
Cw_ifc_n ifc_n vss 5f
Cw_vb_lo vb_lo vss 2f
Cw_vb_sink vb_sink vss 3f
.ends quad
