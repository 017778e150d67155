* MODE
* hl = 1 runs the high-linearity mode and hl = 0 the low-power mode (signoff sim --at hl=0).
.param hl=1
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1

* RF LEVELS
* The gain is taken from a single tone at the conversion bench's -30 dBm, because two tones of
* -25 dBm each already compress it by about 0.1 dB. rf_on = 0 leaves the LO alone, which shows
* what the 10 MHz bin holds without a product (measure.iip2 --rf-off).
.param single_dbm=-30 tone_dbm=-25 two=0 rf_on=1
Venv rf_env 0 {rf_on*rf_emf(two ? tone_dbm : single_dbm)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* SINGLE TONE
tran 1p 40n 25n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata iip2_single.txt vrf vif
destroy all

* TWO TONES
* Every tone is a multiple of 10 MHz, so 100 ns windows hold whole periods of each. The record
* starts at 65 ns and holds the window from 80 ns and a check window from 70 ns, which must give
* the same 10 MHz phasor.
alterparam two=1
alterparam rf_tone2=1
reset
tran 1p 180n 65n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata iip2_two.txt vrf vif
.endc
