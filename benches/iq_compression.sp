Oshmix I/Q input compression in the high-linearity mode
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

.param gm0=1 quad0=1 gm1=1 quad1=1 tsw=1

* RF STEPS
* Sixteen steps of 2 dB from -36 dBm, each 15 ns long, the first one 30 ns for settling.
* The step at -20 dBm gives the sink margin at the single core's headroom level.
Venv rf_env 0 pwl(
+ 0 {rf_emf(-36)}
+ 30n {rf_emf(-36)} 30.1n {rf_emf(-34)}
+ 45n {rf_emf(-34)} 45.1n {rf_emf(-32)}
+ 60n {rf_emf(-32)} 60.1n {rf_emf(-30)}
+ 75n {rf_emf(-30)} 75.1n {rf_emf(-28)}
+ 90n {rf_emf(-28)} 90.1n {rf_emf(-26)}
+ 105n {rf_emf(-26)} 105.1n {rf_emf(-24)}
+ 120n {rf_emf(-24)} 120.1n {rf_emf(-22)}
+ 135n {rf_emf(-22)} 135.1n {rf_emf(-20)}
+ 150n {rf_emf(-20)} 150.1n {rf_emf(-18)}
+ 165n {rf_emf(-18)} 165.1n {rf_emf(-16)}
+ 180n {rf_emf(-16)} 180.1n {rf_emf(-14)}
+ 195n {rf_emf(-14)} 195.1n {rf_emf(-12)}
+ 210n {rf_emf(-12)} 210.1n {rf_emf(-10)}
+ 225n {rf_emf(-10)} 225.1n {rf_emf(-8)}
+ 240n {rf_emf(-8)} 240.1n {rf_emf(-6)}
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(tank_p) v(tank_n)
+ v(xdut.xgm.DRAIN_P) v(xdut.xgm.DRAIN_N) v(xdut.xquad_i.src_p) v(xdut.xquad_i.src_n)
+ v(xdut.xquad_q.src_p) v(xdut.xquad_q.src_n)

tran 1p 255n 0 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
let vds_pair_p = v(xdut.xgm.DRAIN_P)
let vds_pair_n = v(xdut.xgm.DRAIN_N)
let vds_cas_p = v(tank_p) - v(xdut.xgm.DRAIN_P)
let vds_cas_n = v(tank_n) - v(xdut.xgm.DRAIN_N)
let vsink_i_p = v(xdut.xquad_i.src_p)
let vsink_i_n = v(xdut.xquad_i.src_n)
let vsink_q_p = v(xdut.xquad_q.src_p)
let vsink_q_n = v(xdut.xquad_q.src_n)
let vbuf_i_p = v(if_i_p)
let vbuf_i_n = v(if_i_n)
let vbuf_q_p = v(if_q_p)
let vbuf_q_n = v(if_q_n)
wrdata iq_compression.txt vrf vif_i vif_q vds_pair_p vds_pair_n vds_cas_p vds_cas_n
+ vsink_i_p vsink_i_n vsink_q_p vsink_q_n vbuf_i_p vbuf_i_n vbuf_q_p vbuf_q_n
.endc
.end
