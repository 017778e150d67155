Bias block alone, loaded by the gates it biases, with a quad half at the LO crossing
.include cells/bias.sp

.param tsw = 200n

Vsupply vdd 0 {vdd}
Iref vdd iref 50u
xdut vdd 0 iref mode_gm mode_quad vb_gm vb_cas vb_lo vb_sink vb_buf bias

* MODE PINS
* Both pins step from low power to high linearity at tsw through 1 kohm with 100 ps edges.
Vmode_gm mode_gm_src 0 pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
XRmode_gm mode_gm_src mode_gm 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vmode_quad mode_quad_src 0 pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
XRmode_quad mode_quad_src mode_quad 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* VB_GM LOAD
* gate resistors into the pair gates, drain and source grounded
XRg_p vb_gm gate_gm_p 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
XRg_n vb_gm gate_gm_n 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
XMpair_p 0 gate_gm_p 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3
XMpair_n 0 gate_gm_n 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3

* VB_CAS LOAD
XMcas_p 0 vb_cas 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3
XMcas_n 0 vb_cas 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3

* QUAD HALF AT THE LO CROSSING
* With no LO every switch gate sits at vb_lo through its 10 kohm resistor and 1 pF coupling
* capacitor, so each sink carries its current through two switches, as at the crossing.
XRlo_p vb_lo gate_lo_p 0 sky130_fd_pr__res_high_po w=0.35 l=9.1
XRlo_n vb_lo gate_lo_n 0 sky130_fd_pr__res_high_po w=0.35 l=9.1
XClo_p gate_lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XClo_n gate_lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMsw_pp ifc_p gate_lo_p src_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_pn ifc_n gate_lo_n src_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_np ifc_p gate_lo_n src_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_nn ifc_n gate_lo_p src_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsink_p src_p vb_sink 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMsink_n src_n vb_sink 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* IF loads, four 2.85 um units a side as in if_load
XRload_p1 vdd ifc_p 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p2 vdd ifc_p 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p3 vdd ifc_p 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p4 vdd ifc_p 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n1 vdd ifc_n 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n2 vdd ifc_n 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n3 vdd ifc_n 0 sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n4 vdd ifc_n 0 sky130_fd_pr__res_high_po w=2.85 l=7.8

* VB_BUF LOAD
XMfsink_p 0 vb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMfsink_n 0 vb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

.control
set num_threads=1
save v(vb_gm) v(vb_cas) v(vb_lo) v(vb_sink) v(vb_buf) v(src_p) v(src_n) v(ifc_p)
tran 100p 400n
meas tran src_p_lp find v(src_p) at=190n
meas tran src_n_lp find v(src_n) at=190n
meas tran src_p_hl find v(src_p) at=390n
meas tran src_n_hl find v(src_n) at=390n
meas tran vb_lo_lp_v find v(vb_lo) at=190n
meas tran vb_lo_hl_v find v(vb_lo) at=390n
meas tran vb_gm_hl_v find v(vb_gm) at=390n
meas tran vb_cas_hl_v find v(vb_cas) at=390n
meas tran vb_sink_hl_v find v(vb_sink) at=390n
meas tran vb_buf_hl_v find v(vb_buf) at=390n
let margin = min(min(src_p_lp, src_n_lp), min(src_p_hl, src_n_hl))
echo "sink_margin_v = $&margin"
.endc
.end
