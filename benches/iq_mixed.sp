Oshmix I/Q gain, compression and supply power in the two mixed mode settings
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp
.include benches/mixed_steps.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) vdd i(Vsupply)

* HIGH GAIN
tran 1p 325n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
let idd = -i(Vsupply)
wrdata iq_mixed_hg.txt vrf vif_i vif_q vdd idd
destroy all

* LOW GAIN
alterparam hg=0
reset
tran 1p 325n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
let idd = -i(Vsupply)
wrdata iq_mixed_lg.txt vrf vif_i vif_q vdd idd
.endc
.end
