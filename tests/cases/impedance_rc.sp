Known answer for the impedance bench: 400 ohm and 300 fF across the pins, both methods
.param f_rf = 2.4e9
Venv rf_env 0 0.0149

* FIXTURE SOURCE
Brf_p rf_src_p 0 v = v(rf_env)/2*sin(2*pi*f_rf*time)
Brf_n rf_src_n 0 v = -v(rf_env)/2*sin(2*pi*f_rf*time)
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* AC DRIVE
Idrive rf_n drive dc 0 ac 1
Vdrive drive rf_p 0

* LOAD
Rload rf_p rf_n 400
Cload rf_p rf_n 300f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(rf_src_p) v(rf_src_n) i(vdrive)

ac lin 1 2.4e9 2.4e9
let vpin_p = v(rf_p)
let vpin_n = v(rf_n)
let vsrc_p = v(rf_src_p)
let vsrc_n = v(rf_src_n)
let idrive = i(vdrive)
wrdata impedance_rc_ac_lp.txt vpin_p vpin_n vsrc_p vsrc_n idrive
wrdata impedance_rc_ac_hl.txt vpin_p vpin_n vsrc_p vsrc_n idrive
destroy all

tran 1p 40n 25n 5p
let vpin_p = v(rf_p)
let vpin_n = v(rf_n)
let vsrc_p = v(rf_src_p)
let vsrc_n = v(rf_src_n)
wrdata impedance_rc_tran_lp.txt vpin_p vpin_n vsrc_p vsrc_n
wrdata impedance_rc_tran_hl.txt vpin_p vpin_n vsrc_p vsrc_n
.endc
.end
