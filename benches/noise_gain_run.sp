* MODE AND LEVEL
* The tone is the conversion bench's -30 dBm at the pins. The LO stays at 2.3 GHz while f_rf
* moves to the image, so both tones land on the 100 MHz IF.
.param hl=0
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1
.param lo_on=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_src_p) v(rf_src_n) v(if_p) v(if_n)

* LOW-POWER MODE
tran 1p 40n 25n 5p
let vemf = v(rf_src_p) - v(rf_src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_gain_lp_rf.txt vemf vif
alterparam f_rf=2.2e9
reset
tran 1p 40n 25n 5p
let vemf = v(rf_src_p) - v(rf_src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_gain_lp_image.txt vemf vif

* HIGH-LINEARITY MODE
alterparam hl=1
alterparam f_rf=2.4e9
reset
tran 1p 40n 25n 5p
let vemf = v(rf_src_p) - v(rf_src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_gain_hl_rf.txt vemf vif
alterparam f_rf=2.2e9
reset
tran 1p 40n 25n 5p
let vemf = v(rf_src_p) - v(rf_src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_gain_hl_image.txt vemf vif
.endc
