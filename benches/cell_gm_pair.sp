Transconductance of the pair into the quad's coupling path at low-power bias
.include cells/gm_pair.sp

Vsupply vdd 0 {vdd}
xdut rf_p rf_n tank_p tank_n vb_gm vb_cas 0 gm_pair

* TANK COILS
* 6 nH with 15 ohm for Q = 6 at 2.4 GHz, as in the application fixture
Vcoil_p vdd coil_p 0
Lcoil_p coil_p coil_pr 6n
Rcoil_p coil_pr tank_p 15
Vcoil_n vdd coil_n 0
Lcoil_n coil_n coil_nr 6n
Rcoil_n coil_nr tank_n 15

* RF SOURCE
* 100 ohm differential, 1 V differential EMF for the AC run
Vrf_p rf_src_p 0 dc 0 ac 0.5
Vrf_n rf_src_n 0 dc 0 ac 0.5 180
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* PAIR BIAS
* The bias block's replica stack: one pair finger under four cascode fingers at 100 uA,
* which sets 3.0 mA a side through the mirror ratio of 30.
Igm vdd vb_gm 100u
XMpair_rep rep_drain vb_gm 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcas_rep vb_gm vb_cas rep_drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XCd_gm vb_gm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODE BIAS
* 4 um cascode copy at 50 uA on a diode of eight pair fingers, as in the bias block
Icas vdd vb_cas 50u
XMcas_gen vb_cas vb_cas cas_foot 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcas_foot cas_foot cas_foot 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XCd_cas vb_cas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* QUAD INPUT
* Two 1 pF units a side into the switch sources. At the LO crossing both switches of a side
* conduct, which is the lowest and most common load the pair sees. Sinks at 0.6 mA (LP).
Vprobe_p tank_p quad_p 0
Vprobe_n tank_n quad_n 0
XCrf_p1 src_p quad_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_p2 src_p quad_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_n1 src_n quad_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCrf_n2 src_n quad_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMsw_pp ifc_p vb_lo src_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_pn ifc_n vb_lo src_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_np ifc_p vb_lo src_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_nn ifc_n vb_lo src_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsink_p src_p vb_sink 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMsink_n src_n vb_sink 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XRload_p1 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p2 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p3 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_p4 vdd ifc_p vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n1 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n2 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n3 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8
XRload_n4 vdd ifc_n vdd sky130_fd_pr__res_high_po w=2.85 l=7.8

* QUAD BIAS
* A switch replica at the switches' density on about 3.3 kohm stands in for the bias block's
* vb_lo, and a sink replica runs at 25 uA.
Ilo vdd vb_lo 75u
XMlo_rep vb_lo vb_lo lo_foot 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRlo lo_foot 0 0 sky130_fd_pr__res_high_po w=0.69 l=5.3
XCd_lo vb_lo 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Isink vdd vb_sink 25u
XMsink_rep vb_sink vb_sink 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd_sink vb_sink 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
set num_threads=1
op
let pair = (i(vcoil_p) + i(vcoil_n)) / 2 * 1000
echo "pair_ma = $&pair"

* TRANSCONDUCTANCE AT THE RF
ac lin 1 2.4e9 2.4e9
let gm = mag((i(vprobe_p) - i(vprobe_n)) / (v(rf_p) - v(rf_n))) * 1000
echo "gm_ms = $&gm"

* TANK PEAK
ac lin 201 1.5e9 3.5e9
let tank = mag(v(tank_p) - v(tank_n))
let best = 0
let index = 0
while index < length(tank)
  if tank[index] > tank[best]
    let best = index
  end
  let index = index + 1
end
let peak = frequency[best] / 1e9
echo "tank_peak_ghz = $&peak"
.endc
.end
