Oshmix I/Q second-order intercept and LO isolation of the I path, schematic with tank wire loads
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

.include benches/tank_wire_loads_iq.sp

* MODE
.param hl=1
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1

* RF LEVELS
.param single_dbm=-30 tone_dbm=-25 two=0 rf_on=1
Venv rf_env 0 {rf_on*rf_emf(two ? tone_dbm : single_dbm)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* At tt the two paths' gains differ by under 0.004 dB from 40 ns on, so the single tone is read
* from 50 ns. The 10 MHz product settles later. In a 400 ns run of sample 1 its phasor moved
* by 25% from the window at 60 ns to the one at 70 ns and by under 1% after 110 ns, so the
* two-tone windows start at 110 and 120 ns.

* SINGLE TONE
tran 1p 60n 45n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_iip2_single.txt vrf vif_i vif_q
destroy all

* TWO TONES
alterparam two=1
alterparam rf_tone2=1
reset
tran 1p 220n 105n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_iip2_two.txt vrf vif_i vif_q
.endc
.end
