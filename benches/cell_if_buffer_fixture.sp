* Each deck sets the load unit length unit_length, the ripple MIM side ripple_side and the
* quad current i_quad of its core.

* IF NODES
* The load cell's four 2.85 um units and ripple MIM on each side, with the quad current and a
* 1 mA differential AC part.
XRload_p1 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_p2 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_p3 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_p4 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_n1 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_n2 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_n3 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XRload_n4 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l={unit_length}
XCripple_p ifc_p vdd sky130_fd_pr__cap_mim_m3_1 w={ripple_side} l={ripple_side}
XCripple_n ifc_n vdd sky130_fd_pr__cap_mim_m3_1 w={ripple_side} l={ripple_side}
Iquad_p ifc_p 0 dc {i_quad} ac 0.5m
Iquad_n ifc_n 0 dc {i_quad} ac 0.5m 180

* SINK BIAS
* the bias block's replica, one 10 um finger at 50 uA, which every sink finger mirrors
Ibuf vdd vb_buf 50u
XMbuf_rep vb_buf vb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd_buf vb_buf 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* IF LOAD
* 1 kohm and 1 pF differential, as in the application fixture
Rif if_p if_n 1k
Cif if_p if_n 1p

.control
set num_threads=1
op
let low = min(v(if_p), v(if_n))
echo "sink_drain_v = $&low"
ac lin 1 100e6 100e6
let gain = mag((v(if_p) - v(if_n)) / (v(ifc_p) - v(ifc_n)))
echo "gain = $&gain"
.endc
