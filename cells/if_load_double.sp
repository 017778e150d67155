* Typed out by cells/if_load.py at 2 times the single core's resistance. Edit the script, not this file.
.subckt if_load_double vdd ifc_p ifc_n

* LOAD RESISTORS
* The resistors sit over an n-well tied to vdd, so their body terminal is vdd.
* The cell has no vss pin, and the body capacitance lands where the ripple capacitors go.
* Four 2.85 um by 16.85 um units a side give about 520 ohm, twice the single core's load,
* for the half quad's half current. The heads weigh less in a longer unit.
* Row order is dummy, p, n, p, n, p, n, p, n, dummy.
XRdummy_left vdd vdd vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_p1 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_n1 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_p2 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_n2 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_p3 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_n3 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_p4 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRload_n4 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=16.85
XRdummy_right vdd vdd vdd sky130_fd_pr__res_high_po w=2.85 l=16.85

* RIPPLE CAPACITORS
* half the single core's 1.1 pF on twice its resistance keeps the pole near 500 MHz
XCripple_p ifc_p vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XCripple_n ifc_n vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
.ends if_load_double
