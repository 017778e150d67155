.subckt bias vdd vss iref mode_gm mode_quad vb_gm vb_cas vb_lo vb_sink vb_buf

* REFERENCE INPUT
* long so the copy holds 50 uA with only 0.28 V on its drain at the slow corner
XMn_ref iref iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMn_copy pgate iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMn_copy_step pgate_step iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS MIRROR
* Every leg is built from the same 8 um by 1 um finger, 4.167 uA each (50 uA over
* the 12 reference fingers). The fingers run in weak inversion to keep the legs in
* saturation down to 0.25 V across them at 1.5 V.
XMp_ref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* The step legs hang on a gate line of their own. A step gate swings about 1.2 V when
* it switches on, and on the shared line that charge starved every leg for about 20 ns.
XMp_ref_step pgate_step pgate_step vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* vb_gm replica, 16 fingers, 66.7 uA, pair mirror ratio 30 so 2.0 mA. LP keeps about 7 dB of
* gain at fast for 12.5 mW, where 3.0 mA spent 18.4 mW on 10 dB.
XMp_gm vb_gm pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* vb_gm high-linearity step, 12 fingers, 50 uA, so 116.7 uA and 3.5 mA
XMp_gm_step vb_gm gate_gm_step vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* vb_cas generator, 12 fingers, 50 uA
XMp_cas vb_cas pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* vb_sink replica, 6 fingers, 25 uA, sink mirror ratio 24 so 0.6 mA
XMp_sink vb_sink pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* vb_sink high-linearity step, 6 fingers, so 50 uA and 1.2 mA
XMp_sink_step vb_sink gate_quad_step vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* vb_lo replica, 22 fingers, 75 uA for 15 uA/um in the 5 um replica and 17 uA for its divider
XMp_lo vb_lo pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=176 nf=22 ad=25.52 as=27.84 pd=182.38 ps=198.96
* vb_lo high-linearity step, 18 fingers, so 150 uA and 30 uA/um
XMp_lo_step vb_lo gate_quad_step vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=144 nf=18 ad=20.88 as=23.2 pd=149.2 ps=165.8
* vb_buf replica, 6 fingers, 25 uA, follower sink ratio 24 so 0.6 mA, twice the LP load current
* at the LP 1 dB point
XMp_buf vb_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* vb_buf step on mode_quad, 6 fingers, so 50 uA and 1.2 mA, which carries the load at the HL 1 dB point
XMp_buf_step vb_buf gate_quad_step vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* MODE INPUT GM
* near-minimum inverters, since the pin is static and drives two small gates
XMp_inv_gm1 mode_gm_b mode_gm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_inv_gm1 mode_gm_b mode_gm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp_inv_gm2 mode_gm_on mode_gm_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_inv_gm2 mode_gm_on mode_gm_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GM STEP GATE SWITCH
* The step leg gate follows pgate_step when on and is tied to vdd when off. The pass
* device is 2 um to keep its on-resistance small against the step legs' gates, and the
* pull-up only has to hold a gate.
XMn_pass_gm gate_gm_step mode_gm_on pgate_step vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp_off_gm gate_gm_step mode_gm_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE INPUT QUAD
* near-minimum inverters, as for mode_gm
XMp_inv_quad1 mode_quad_b mode_quad vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_inv_quad1 mode_quad_b mode_quad vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp_inv_quad2 mode_quad_on mode_quad_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_inv_quad2 mode_quad_on mode_quad_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* QUAD STEP GATE SWITCH
* sized as the gm step switch
XMn_pass_quad gate_quad_step mode_quad_on pgate_step vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp_off_quad gate_quad_step mode_quad_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB_GM REPLICA STACK
* one 8 um finger of the pair, pair mirror ratio 30
XMn_pair_rep rep_drain vb_gm vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Eight cascode fingers instead of one. The replica cascode sees only about 0.1 V where
* the real one sees 1 to 1.4 V, and its lower Vgs makes up for the missing DIBL. Four
* fingers left the LP pair 11% over its ratio at fast, where the 8.3 uA/um pair is more
* sensitive to its drain voltage than at 12.5 uA/um.
XMn_cas_rep vb_gm vb_cas rep_drain vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* VB_CAS GENERATOR
* 4 um cascode copy at 12.5 uA/um
XMn_cas_gen vb_cas vb_cas cas_foot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The foot is a diode of eight pair fingers at 0.8 uA/um, so the pair drain sits about
* 0.1 V under vb_gm (0.48 to 0.67 V) and follows the pair's threshold. A resistor foot
* would hold the drain near 0.43 V and leave the cascode over 1.95 V at 1.95 V and cold.
XMn_cas_foot cas_foot cas_foot vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* VB_SINK REPLICA
* one 10 um finger of the 24-finger quad sink
XMn_sink_rep sink_drain vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The cascode holds the replica drain between 0.27 and 0.51 V, closer to the real sinks'
* 0.25 to 0.3 V than a plain diode at 0.7 V, which ran the sinks about 8% low.
XMn_sink_cas vb_sink vb_cas sink_drain vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB_LO REPLICA
* One 5 um finger of the 20 um switch in a Vgs multiplier, so vb_lo is 1.4 times the switch
* Vgs in both modes. The sink margin then follows the switch threshold and not the sheet
* resistance. The divider is seven equal 9 kohm units, two above the gate and five below.
XMn_lo_rep vb_lo lo_gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRlo_top1 vb_lo lo_top vss sky130_fd_pr__res_high_po w=0.69 l=18
XRlo_top2 lo_top lo_gate vss sky130_fd_pr__res_high_po w=0.69 l=18
XRlo_bot1 lo_gate lo_bot1 vss sky130_fd_pr__res_high_po w=0.69 l=18
XRlo_bot2 lo_bot1 lo_bot2 vss sky130_fd_pr__res_high_po w=0.69 l=18
XRlo_bot3 lo_bot2 lo_bot3 vss sky130_fd_pr__res_high_po w=0.69 l=18
XRlo_bot4 lo_bot3 lo_bot4 vss sky130_fd_pr__res_high_po w=0.69 l=18
XRlo_bot5 lo_bot4 vss vss sky130_fd_pr__res_high_po w=0.69 l=18

* VB_BUF REPLICA
* one 10 um finger of the 24-finger follower sink
XMn_buf_rep buf_drain vb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode for the same reason as the sink replica
XMn_buf_cas vb_buf vb_cas buf_drain vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* one 30 um unit (1.8 pF) on each line against LO and mode-pin kicks
XCd_gm vb_gm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd_cas vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd_lo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd_sink vb_sink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd_buf vb_buf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
