Oshmix input compression in the high-linearity mode
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=1 quad0=1 gm1=1 quad1=1 tsw=1

* RF STEPS
* Sixteen steps of 2 dB from -35 dBm, each 15 ns long, the first one 30 ns for settling.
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
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(tank_p) v(tank_n) v(xdut.xgm.DRAIN_P) v(xdut.xgm.DRAIN_N)

tran 1p 255n 0 5p
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
let vds_pair_p = v(xdut.xgm.DRAIN_P)
let vds_pair_n = v(xdut.xgm.DRAIN_N)
let vds_cas_p = v(tank_p) - v(xdut.xgm.DRAIN_P)
let vds_cas_n = v(tank_n) - v(xdut.xgm.DRAIN_N)
wrdata compression.txt vrf vif vds_pair_p vds_pair_n vds_cas_p vds_cas_n
.endc
.end
