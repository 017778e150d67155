Oshmix conversion gain against LO power in both modes, -3 to +3 dBm
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each LO level is the available power of the 100 ohm differential source, EMF^2 / (8 * 100 ohm).
* reset drops the save list, so it is given again after every reset.

* LOW-POWER MODE
foreach dbm -3 -2 -1 0 1 2 3
  let emf = sqrt(8 * 100 * 1e-3 * 10^($dbm / 10))
  alterparam lo_emf = $&emf
  reset
  save v(rf_p) v(rf_n) v(if_p) v(if_n)
  tran 1p 40n 25n 5p
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  wrdata gain_lo_lp_{$dbm}.txt vrf vif
  destroy all
end

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
foreach dbm -3 -2 -1 0 1 2 3
  let emf = sqrt(8 * 100 * 1e-3 * 10^($dbm / 10))
  alterparam lo_emf = $&emf
  reset
  save v(rf_p) v(rf_n) v(if_p) v(if_n)
  tran 1p 40n 25n 5p
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  wrdata gain_lo_hl_{$dbm}.txt vrf vif
  destroy all
end
.endc
.end
