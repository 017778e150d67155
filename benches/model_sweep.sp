Oshmix gain sweeps for the model fit in both modes
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1

* RF STEPS
* Thirteen steps of 3 dB from -33 dBm, each 15 ns long, the first one 30 ns for settling.
* The top steps reach +3 dBm, so a core with its gain well down still compresses by 2 dB.
Venv rf_env 0 pwl(
+ 0 {rf_emf(-33)}
+ 30n {rf_emf(-33)} 30.1n {rf_emf(-30)}
+ 45n {rf_emf(-30)} 45.1n {rf_emf(-27)}
+ 60n {rf_emf(-27)} 60.1n {rf_emf(-24)}
+ 75n {rf_emf(-24)} 75.1n {rf_emf(-21)}
+ 90n {rf_emf(-21)} 90.1n {rf_emf(-18)}
+ 105n {rf_emf(-18)} 105.1n {rf_emf(-15)}
+ 120n {rf_emf(-15)} 120.1n {rf_emf(-12)}
+ 135n {rf_emf(-12)} 135.1n {rf_emf(-9)}
+ 150n {rf_emf(-9)} 150.1n {rf_emf(-6)}
+ 165n {rf_emf(-6)} 165.1n {rf_emf(-3)}
+ 180n {rf_emf(-3)} 180.1n {rf_emf(0)}
+ 195n {rf_emf(0)} 195.1n {rf_emf(3)}
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_env) v(rf_p) v(rf_n) v(lo_src_p) v(lo_src_n) v(lo_p) v(lo_n) v(if_p) v(if_n) v(iref)
+ i(Vsupply) i(Vcoil_p) i(Vcoil_n)

* The bench runs the modes in parallel with -D modes=lp and -D modes=hl.
if $?modes = 0
  set modes = ( lp hl )
end
foreach mode $modes
  strcmp low $mode lp
  if $low = 0
    set level = 0
  else
    set level = 1
  end
  alterparam gm0=$level
  alterparam quad0=$level
  alterparam gm1=$level
  alterparam quad1=$level
  alterparam lo_emf=0.894
  reset

  * RF SWEEP AT THE NOMINAL LO
  tran 1p 210n 0 5p
  let emf = v(rf_env)
  let vrf = v(rf_p) - v(rf_n)
  let lo_emf = v(lo_src_p) - v(lo_src_n)
  let vlo = v(lo_p) - v(lo_n)
  let vif = v(if_p) - v(if_n)
  let vcm = (v(if_p) + v(if_n))/2
  let idd = -i(Vsupply)
  let icoil_p = i(Vcoil_p)
  let icoil_n = i(Vcoil_n)
  let viref = v(iref)
  wrdata model_sweep_{$mode}.txt emf vrf lo_emf vlo vif vcm idd icoil_p icoil_n viref
  destroy all

  * LO 6 AND 12 DB DOWN
  * The RF stays on its first step, so these points give the knee at small signal.
  foreach down 6 12
    let lo_level = 0.894*10^(-$down/20)
    alterparam lo_emf=$&lo_level
    reset
    tran 1p 30n 15n 5p
    let emf = v(rf_env)
    let vrf = v(rf_p) - v(rf_n)
    let lo_emf = v(lo_src_p) - v(lo_src_n)
    let vlo = v(lo_p) - v(lo_n)
    let vif = v(if_p) - v(if_n)
    wrdata model_lo{$down}_{$mode}.txt emf vrf lo_emf vlo vif
    destroy all
  end
end
.endc
.end
