* Typed out by cells/if_buffer.py with 24 sink fingers. Edit the script, not this file.
.subckt if_buffer vdd ifc_p ifc_n if_p if_n vb_buf vss

* FOLLOWERS
* 180 um / 0.15 um needs only about 0.07 V of overdrive at 1.2 mA, so the output stays high at slow
XMfollow_p vdd ifc_p if_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMfollow_n vdd ifc_n if_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

* SINKS
* same 240 um / 0.5 um as the quad sinks, saturated from 0.15 V at 1.2 mA
XMsink_p if_p vb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMsink_n if_n vb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

.ends if_buffer
