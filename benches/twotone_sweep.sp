Oshmix two-tone levels in the high-linearity mode
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=1 quad0=1 gm1=1 quad1=1 tsw=1
.param tone_dbm = -40
Venv rf_env 0 {rf_emf(tone_dbm)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)
alterparam rf_tone2=1

* Each record ends in 100 ns of whole 10 MHz periods, as in the two-tone bench.
foreach level -40 -35 -30 -25 -20 -15 -10 -5 0
  alterparam tone_dbm=$level
  reset
  tran 1p 130n 28n 5p
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  wrdata twotone_{$level}.txt vrf vif
  destroy all
end
.endc
.end
