.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd i(Vsupply) i(Vcoil_p) i(Vcoil_n)

* LOW-POWER MODE
tran 1p 40n 25n 5p
let idd = -i(Vsupply)
let icoil_p = i(Vcoil_p)
let icoil_n = i(Vcoil_n)
wrdata power_lp.txt vdd idd icoil_p icoil_n

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 40n 25n 5p
let idd = -i(Vsupply)
let icoil_p = i(Vcoil_p)
let icoil_n = i(Vcoil_n)
wrdata power_hl.txt vdd idd icoil_p icoil_n
.endc
