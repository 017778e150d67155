* Typed out by cells/if_buffer.py with 18 sink fingers. Edit the script, not this file.
.subckt if_buffer_iq vdd ifc_p ifc_n if_p if_n vb_buf vss

* FOLLOWERS
* the single core's 180 um / 0.15 um, at 0.9 mA with still less overdrive
XMfollow_p vdd ifc_p if_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMfollow_n vdd ifc_n if_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

* SINKS
* 180 um / 0.5 um for 0.9 mA from the same vb_buf. Two paths at 1.2 mA a side
* would take the I/Q core over 26 mW, and 0.9 mA still carries 1 kohm and 1 pF
* about 4 dB past the slow 1 dB point (Design review, IQ2).
XMsink_p if_p vb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMsink_n if_n vb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

.ends if_buffer_iq
