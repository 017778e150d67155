Oshmix I/Q differential RF input impedance at 2.4 GHz in both modes
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

* AC DRIVE
* The fixture's RF source is a B-source, which carries no AC, so the AC run drives a current
* across the pins beside it. The source is open in the transient, and Vdrive reads its current.
Idrive rf_n drive dc 0 ac 1
Vdrive drive rf_p 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(rf_src_p) v(rf_src_n) i(vdrive)

* LOW-POWER MODE
* The AC run linearises at the transient's starting point, where the LO sources sit at their DC
* value and every switch gate at vb_lo, so the quad is balanced.
ac lin 1 2.4e9 2.4e9
let vpin_p = v(rf_p)
let vpin_n = v(rf_n)
let vsrc_p = v(rf_src_p)
let vsrc_n = v(rf_src_n)
let idrive = i(vdrive)
wrdata iq_impedance_ac_lp.txt vpin_p vpin_n vsrc_p vsrc_n idrive
destroy all

tran 1p 70n 45n 5p
let vpin_p = v(rf_p)
let vpin_n = v(rf_n)
let vsrc_p = v(rf_src_p)
let vsrc_n = v(rf_src_n)
wrdata iq_impedance_tran_lp.txt vpin_p vpin_n vsrc_p vsrc_n
destroy all

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
ac lin 1 2.4e9 2.4e9
let vpin_p = v(rf_p)
let vpin_n = v(rf_n)
let vsrc_p = v(rf_src_p)
let vsrc_n = v(rf_src_n)
let idrive = i(vdrive)
wrdata iq_impedance_ac_hl.txt vpin_p vpin_n vsrc_p vsrc_n idrive
destroy all

tran 1p 70n 45n 5p
let vpin_p = v(rf_p)
let vpin_n = v(rf_n)
let vsrc_p = v(rf_src_p)
let vsrc_n = v(rf_src_n)
wrdata iq_impedance_tran_hl.txt vpin_p vpin_n vsrc_p vsrc_n
.endc
.end
