Oshmix gain, compression and supply power in the two mixed mode settings
.include cells/oshmix.sp
.include benches/fixture.sp
.include benches/mixed_steps.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) vdd i(Vsupply)

* HIGH GAIN
tran 1p 325n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
let idd = -i(Vsupply)
wrdata mixed_hg.txt vrf vif vdd idd
destroy all

* LOW GAIN
alterparam hg=0
reset
tran 1p 325n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
let idd = -i(Vsupply)
wrdata mixed_lg.txt vrf vif vdd idd
.endc
.end
