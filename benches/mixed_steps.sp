* SETTING
* hg = 1 holds the pins at high gain (mode_gm high, mode_quad low) and hg = 0 at low gain
* (mode_gm low, mode_quad high).
.param hg=1
.param gm0={hg} quad0={1-hg} gm1={hg} quad1={1-hg} tsw=1

* RF STEPS
* The RF stays off for the first 40 ns, so the supply power is read over 30 to 40 ns as the power
* bench reads it. Nineteen steps of 2 dB from -36 to 0 dBm follow, each 15 ns long. The step at
* -30 dBm gives the conversion gain. The last step lies two steps or more past any 1 dB point up
* to -4 dBm.
Venv rf_env 0 pwl(
+ 0 0
+ 40n 0 40.1n {rf_emf(-36)}
+ 55n {rf_emf(-36)} 55.1n {rf_emf(-34)}
+ 70n {rf_emf(-34)} 70.1n {rf_emf(-32)}
+ 85n {rf_emf(-32)} 85.1n {rf_emf(-30)}
+ 100n {rf_emf(-30)} 100.1n {rf_emf(-28)}
+ 115n {rf_emf(-28)} 115.1n {rf_emf(-26)}
+ 130n {rf_emf(-26)} 130.1n {rf_emf(-24)}
+ 145n {rf_emf(-24)} 145.1n {rf_emf(-22)}
+ 160n {rf_emf(-22)} 160.1n {rf_emf(-20)}
+ 175n {rf_emf(-20)} 175.1n {rf_emf(-18)}
+ 190n {rf_emf(-18)} 190.1n {rf_emf(-16)}
+ 205n {rf_emf(-16)} 205.1n {rf_emf(-14)}
+ 220n {rf_emf(-14)} 220.1n {rf_emf(-12)}
+ 235n {rf_emf(-12)} 235.1n {rf_emf(-10)}
+ 250n {rf_emf(-10)} 250.1n {rf_emf(-8)}
+ 265n {rf_emf(-8)} 265.1n {rf_emf(-6)}
+ 280n {rf_emf(-6)} 280.1n {rf_emf(-4)}
+ 295n {rf_emf(-4)} 295.1n {rf_emf(-2)}
+ 310n {rf_emf(-2)} 310.1n {rf_emf(0)}
+ )
