Oshmix conversion gain against RF input power in both modes
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1

* RF STEPS
* Nineteen steps of 2 dB from -35 to +1 dBm, each 15 ns long, the first one 30 ns for settling.
* The sweep runs 6 dB past the compression bench's to show the HL curve well into compression.
Venv rf_env 0 pwl(
+ 0 {rf_emf(-35)}
+ 30n {rf_emf(-35)} 30.1n {rf_emf(-33)}
+ 45n {rf_emf(-33)} 45.1n {rf_emf(-31)}
+ 60n {rf_emf(-31)} 60.1n {rf_emf(-29)}
+ 75n {rf_emf(-29)} 75.1n {rf_emf(-27)}
+ 90n {rf_emf(-27)} 90.1n {rf_emf(-25)}
+ 105n {rf_emf(-25)} 105.1n {rf_emf(-23)}
+ 120n {rf_emf(-23)} 120.1n {rf_emf(-21)}
+ 135n {rf_emf(-21)} 135.1n {rf_emf(-19)}
+ 150n {rf_emf(-19)} 150.1n {rf_emf(-17)}
+ 165n {rf_emf(-17)} 165.1n {rf_emf(-15)}
+ 180n {rf_emf(-15)} 180.1n {rf_emf(-13)}
+ 195n {rf_emf(-13)} 195.1n {rf_emf(-11)}
+ 210n {rf_emf(-11)} 210.1n {rf_emf(-9)}
+ 225n {rf_emf(-9)} 225.1n {rf_emf(-7)}
+ 240n {rf_emf(-7)} 240.1n {rf_emf(-5)}
+ 255n {rf_emf(-5)} 255.1n {rf_emf(-3)}
+ 270n {rf_emf(-3)} 270.1n {rf_emf(-1)}
+ 285n {rf_emf(-1)} 285.1n {rf_emf(1)}
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* LOW-POWER MODE
tran 1p 300n 0 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata gain_power_lp.txt vrf vif
destroy all

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 300n 0 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata gain_power_hl.txt vrf vif
.endc
.end
