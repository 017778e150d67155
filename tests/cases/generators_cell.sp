.subckt gm_pair gate drain vb vss
XCin gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRg_p vb gate vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XMpair_p1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
XMpair_p2 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
XMpair_p3 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
XMpair_p4 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
XMpair_p5 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
XMpair_p6 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
XMdummy_p1 drain vss drain vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=1.392 as=1.392 pd=9.948 ps=9.948
.ends gm_pair

.subckt bias vdd vb
XMp_ref vb vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias

.subckt stage vdd vss gate drain
xgm gate drain vb vss gm_pair
xbias vdd vb bias
.ends stage
