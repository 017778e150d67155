Oshmix two-tone intermodulation
.include cells/oshmix.sp
.include benches/fixture.sp

* MODE
* hl = 1 runs the high-linearity mode and hl = 0 the low-power mode (signoff sim --at hl=0).
.param hl=1
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1

* RF LEVEL
* Both tones have the same EMF, so each has this level at the pins. Both levels stay 15 dB or more
* under the single-tone P1dB, because the peak of two tones is 6 dB above either and the IM3
* slope climbs past 3.5 by -19 dBm. The high level is 6 dB above the low one.
.param tone_dbm = -34 high = 0
Venv rf_env 0 {rf_emf(tone_dbm + 6*high)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* Tones at 2400 and 2410 MHz and the LO at 2300 MHz are all multiples of 10 MHz, so the
* last 100 ns of each record holds whole periods of every RF, IF and IM3 tone.
alterparam rf_tone2=1
reset

* LOW LEVEL
tran 1p 130n 28n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata twotone_low.txt vrf vif
destroy all

* HIGH LEVEL
alterparam high=1
reset
tran 1p 130n 28n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata twotone_high.txt vrf vif
.endc
.end
