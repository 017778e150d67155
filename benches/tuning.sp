Oshmix conversion gain against RF frequency in both modes
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* The LO follows the RF 100 MHz below, and every RF frequency is a multiple of 50 MHz,
* so the 20 ns window holds whole periods of RF, LO and IF.
* LOW-POWER MODE
foreach mhz 2000 2050 2100 2150 2200 2250 2300 2350 2400 2450 2500 2550 2600 2650 2700 2750 2800
  let hz = $mhz * 1e6
  alterparam f_rf = $&hz
  reset
  tran 1p 50n 28n 5p
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  wrdata tuning_lp_{$mhz}.txt vrf vif
  destroy all
end

* HIGH-LINEARITY MODE
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
foreach mhz 2000 2050 2100 2150 2200 2250 2300 2350 2400 2450 2500 2550 2600 2650 2700 2750 2800
  let hz = $mhz * 1e6
  alterparam f_rf = $&hz
  reset
  tran 1p 50n 28n 5p
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  wrdata tuning_hl_{$mhz}.txt vrf vif
  destroy all
end
.endc
.end
