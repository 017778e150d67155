.subckt gm_pair rf_p rf_n tank_p tank_n vb_gm vb_cas vss

* INPUT COUPLING
* three 25.7 um units, 4.0 pF, so the gate divider loses under 1 dB
XCin_p1 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCin_p2 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCin_p3 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCin_n1 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCin_n2 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCin_n3 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7

* GATE BIAS
* about 5 kohm at the generator's 0.69 um width
XRg_p vb_gm gate_p vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRg_n vb_gm gate_n vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* PAIR
* 30 fingers of 8 um, 12.5 uA/um at 3.0 mA, the bias replica is one finger
XMpair_p drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3
XMpair_n drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3

* CASCODES
* same size as the pair, so the replica cascode runs at the same density
XMcas_p tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3
XMcas_n tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3

* TANK TUNING
* tunes 6 nH to 2.4 GHz with the cascode drain and the quad's coupling path (tuning sweep)
XCtank_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCtank_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* WIRE LOADS
Cw_rf_p rf_p vss 5f     $ input route
Cw_rf_n rf_n vss 5f     $ input route
Cw_gate_p gate_p vss 8f $ pair gate strap
Cw_gate_n gate_n vss 8f $ pair gate strap
Cw_drain_p drain_p vss 6f
Cw_drain_n drain_n vss 6f
Cw_tank_p tank_p vss 10f $ tank pin route
Cw_tank_n tank_n vss 10f $ tank pin route
Cw_vb_gm vb_gm vss 3f
Cw_vb_cas vb_cas vss 4f

.ends gm_pair
