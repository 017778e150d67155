Oshmix gain settling after a change from one mode setting to another
.include cells/oshmix.sp
.include benches/fixture.sp

* SETTINGS
* gm0 and quad0 set the start, and flip names the pins that change at tsw: 1 mode_quad, 2 mode_gm,
* 3 both. signoff sim --at gm0=0,1 --at quad0=0,1 --at flip=1,2,3 runs all twelve changes. Keep the
* expressions free of spaces: signoff, checking that the deck uses each swept parameter, reads a
* .param value only up to its first space.
.param gm0=0 quad0=0 flip=3 tsw=50n
.param gm1={abs(gm0-floor(flip/2))} quad1={abs(quad0-flip+2*floor(flip/2))}
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(mode_gm) v(mode_quad) vdd

* The pin levels go into the record as fractions of the supply, so the measurement reads each
* run's settings from the pins and not from the parameters it was given.
tran 1p 280n 30n 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
let pin_gm = v(mode_gm) / v(vdd)
let pin_quad = v(mode_quad) / v(vdd)
wrdata mode_edge.txt vrf vif pin_gm pin_quad
.endc
.end
