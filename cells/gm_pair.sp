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
* 30 fingers of 8 um a side, 12.5 uA/um at 3.0 mA, the bias replica is one finger.
* Each side is six groups of five fingers, interdigitated p n n p p n n p p n n p.
XMpair_p1 drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_p2 drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_p3 drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_p4 drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_p5 drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_p6 drain_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_n1 drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_n2 drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_n3 drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_n4 drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_n5 drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMpair_n6 drain_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* CASCODES
* same groups as the pair, so the replica cascode runs at the same density
XMcas_p1 tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_p2 tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_p3 tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_p4 tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_p5 tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_p6 tank_p vb_cas drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_n1 tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_n2 tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_n3 tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_n4 tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_n5 tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMcas_n6 tank_n vb_cas drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* TANK TUNING
* Tunes 6 nH to 2.4 GHz with the cascode drain and the quad's coupling path. The size is set
* on the extracted top, whose wiring adds about 170 fF a tank node (make tuning).
XCtank_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCtank_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.ends gm_pair
