Oshmix I/Q IF offsets, sink margin and image rejection of one mismatch sample
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

* The RF stays on, so that the balance of the same sample is read from the same run. The
* mean over one whole IF period leaves the IF tone out of the offset.
.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
+ v(xdut.xquad_i.src_p) v(xdut.xquad_i.src_n) v(xdut.xquad_q.src_p) v(xdut.xquad_q.src_n)

* LOW-POWER MODE
tran 1p 90n 69n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
let vsink_i_p = v(xdut.xquad_i.src_p)
let vsink_i_n = v(xdut.xquad_i.src_n)
let vsink_q_p = v(xdut.xquad_q.src_p)
let vsink_q_n = v(xdut.xquad_q.src_n)
wrdata iq_offset_lp.txt vrf vif_i vif_q vsink_i_p vsink_i_n vsink_q_p vsink_q_n

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 90n 69n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
let vsink_i_p = v(xdut.xquad_i.src_p)
let vsink_i_n = v(xdut.xquad_i.src_n)
let vsink_q_p = v(xdut.xquad_q.src_p)
let vsink_q_n = v(xdut.xquad_q.src_n)
wrdata iq_offset_hl.txt vrf vif_i vif_q vsink_i_p vsink_i_n vsink_q_p vsink_q_n
.endc
.end
