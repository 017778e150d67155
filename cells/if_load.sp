* Typed out by cells/if_load.py at 1 times the single core's resistance. Edit the script, not this file.
.subckt if_load vdd ifc_p ifc_n

* LOAD RESISTORS
* The resistors sit over an n-well tied to vdd, so their body terminal is vdd.
* The cell has no vss pin, and the body capacitance lands where the ripple capacitors go.
* Four 2.85 um by 7.8 um units a side keep the head mismatch near 0.3% and give about 260 ohm.
* Row order is dummy, p, n, p, n, p, n, p, n, dummy.
XRdummy_left vdd vdd vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p1 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n1 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p2 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n2 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p3 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n3 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p4 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n4 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRdummy_right vdd vdd vdd sky130_fd_pr__res_high_po w=2.85 l=7.8

* RIPPLE CAPACITORS
* 1.1 pF plus about 0.12 pF of switch drain and follower gate puts the pole near 500 MHz
XCripple_p ifc_p vdd sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCripple_n ifc_n vdd sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
.ends if_load
