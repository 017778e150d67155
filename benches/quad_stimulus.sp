.param f_rf = 2.4e9
.param f_lo = 2.3e9
.param f_if = 100e6
.param lo_emf = 0.894
.param i_pair = 3.5m
.param i_rf = 0.2m

Vsupply vdd 0 {vdd}

* TANK
* The off-chip coils, the pair's tuning MIMs, and the cascode drains as the pair current
* with a 2.4 GHz differential part.
Lcoil_p vdd coil_p 6n
Rcoil_p coil_p tank_p 15
Lcoil_n vdd coil_n 6n
Rcoil_n coil_n tank_n 15
XCtank_p tank_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCtank_n tank_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Ipair_p tank_p 0 dc {i_pair} sin({i_pair} {i_rf} {f_rf})
Ipair_n tank_n 0 dc {i_pair} sin({i_pair} {-i_rf} {f_rf})

* LO SOURCE
Vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
Vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* BIAS
* A sink finger at 50 uA, which every sink finger mirrors as in the bias block (1.2 mA a side
* in the quad, 0.6 mA in the half quad). A switch finger at 30 uA/um on a res_high_po foot of about 0.25 V stands in for the bias block's vb_lo.
Isink_ref vdd vb_sink 50u
XMsink_ref vb_sink vb_sink 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ilo_ref vdd vb_lo 150u
XMlo_ref vb_lo vb_lo lo_foot 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRlo_foot lo_foot 0 0 sky130_fd_pr__res_high_po w=1.41 l=5.3
