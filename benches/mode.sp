Oshmix gain settling after a mode-pin change
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=1 quad1=1 tsw=50n
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* LOW-POWER TO HIGH-LINEARITY
tran 1p 280n 30n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata mode_up.txt vrf vif
destroy all

* HIGH-LINEARITY TO LOW-POWER
alterparam gm0=1
alterparam quad0=1
alterparam gm1=0
alterparam quad1=0
reset
tran 1p 280n 30n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata mode_down.txt vrf vif
.endc
.end
