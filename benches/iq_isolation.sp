Oshmix I/Q LO leakage of each LO to the RF pins and to both IF outputs
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

* Both LOs run at 2.3 GHz, so one run sees only the sum of their leaks at each port. A second
* run with the Q LO turned over changes the sign of the Q LO's share alone.
.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* LOW-POWER MODE
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_isolation_lp_lagging.txt vrf vif_i vif_q
destroy all

alterparam lo_q_sign=-1
reset
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_isolation_lp_leading.txt vrf vif_i vif_q
destroy all

* HIGH-LINEARITY MODE
alterparam lo_q_sign=1
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_isolation_hl_lagging.txt vrf vif_i vif_q
destroy all

alterparam lo_q_sign=-1
reset
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_isolation_hl_leading.txt vrf vif_i vif_q
.endc
.end
