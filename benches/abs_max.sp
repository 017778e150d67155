Oshmix absolute maximum RF input
.include cells/oshmix.sp
.include benches/fixture.sp

* MODE
* hl = 1 runs the high-linearity mode and hl = 0 the low-power mode (signoff sim --at hl=0).
.param hl=1
.param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1

* RF STEPS
* Nineteen steps of 2 dB from -26 dBm to +10 dBm, each 15 ns long, the first one 30 ns for settling.
Venv rf_env 0 pwl(
+ 0 {rf_emf(-26)}
+ 30n {rf_emf(-26)} 30.1n {rf_emf(-24)}
+ 45n {rf_emf(-24)} 45.1n {rf_emf(-22)}
+ 60n {rf_emf(-22)} 60.1n {rf_emf(-20)}
+ 75n {rf_emf(-20)} 75.1n {rf_emf(-18)}
+ 90n {rf_emf(-18)} 90.1n {rf_emf(-16)}
+ 105n {rf_emf(-16)} 105.1n {rf_emf(-14)}
+ 120n {rf_emf(-14)} 120.1n {rf_emf(-12)}
+ 135n {rf_emf(-12)} 135.1n {rf_emf(-10)}
+ 150n {rf_emf(-10)} 150.1n {rf_emf(-8)}
+ 165n {rf_emf(-8)} 165.1n {rf_emf(-6)}
+ 180n {rf_emf(-6)} 180.1n {rf_emf(-4)}
+ 195n {rf_emf(-4)} 195.1n {rf_emf(-2)}
+ 210n {rf_emf(-2)} 210.1n {rf_emf(0)}
+ 225n {rf_emf(0)} 225.1n {rf_emf(2)}
+ 240n {rf_emf(2)} 240.1n {rf_emf(4)}
+ 255n {rf_emf(4)} 255.1n {rf_emf(6)}
+ 270n {rf_emf(6)} 270.1n {rf_emf(8)}
+ 285n {rf_emf(8)} 285.1n {rf_emf(10)}
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n)
.include benches/abs_max_nets.sp

tran 1p 300n 0 5p
let vrf = v(rf_p) - v(rf_n)
wrdata abs_max.txt all
.endc
.end
