Oshmix conversion gain in both modes
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* LOW-POWER MODE
tran 1p 40n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata conversion_lp.txt vrf vif

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 40n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata conversion_hl.txt vrf vif
.endc
.end
