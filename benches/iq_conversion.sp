Oshmix I/Q conversion gain and balance in both modes
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* LOW-POWER MODE
tran 1p 90n 69n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_conversion_lp.txt vrf vif_i vif_q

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
wrdata iq_conversion_hl.txt vrf vif_i vif_q
.endc
.end
