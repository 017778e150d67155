Oshmix IF output offset with the LO on and no RF
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(xdut.xquad.src_p) v(xdut.xquad.src_n)

* LOW-POWER MODE
tran 1p 40n 25n 5p
let vif = v(if_p) - v(if_n)
let vsink_p = v(xdut.xquad.src_p)
let vsink_n = v(xdut.xquad.src_n)
wrdata offset_lp.txt vif vsink_p vsink_n

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 40n 25n 5p
let vif = v(if_p) - v(if_n)
let vsink_p = v(xdut.xquad.src_p)
let vsink_n = v(xdut.xquad.src_n)
wrdata offset_hl.txt vif vsink_p vsink_n
.endc
.end
