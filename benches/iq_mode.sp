Oshmix I/Q gain settling of both paths after a mode-pin change
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

.param gm0=0 quad0=0 gm1=1 quad1=1 tsw=50n
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* LOW-POWER TO HIGH-LINEARITY
tran 1p 280n 30n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_mode_up.txt vrf vif_i vif_q
destroy all

* HIGH-LINEARITY TO LOW-POWER
alterparam gm0=1
alterparam quad0=1
alterparam gm1=0
alterparam quad1=0
reset
tran 1p 280n 30n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_mode_down.txt vrf vif_i vif_q
.endc
.end
