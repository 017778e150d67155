Oshmix conversion gain in the two mixed mode settings
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* HIGH GAIN, THEN LOW GAIN
* hg is mode_gm 1 with mode_quad 0, and lg the reverse.
foreach setting hg lg
  strcmp high $setting hg
  if $high = 0
    set gm = 1
    set quad = 0
  else
    set gm = 0
    set quad = 1
  end
  alterparam gm0=$gm
  alterparam gm1=$gm
  alterparam quad0=$quad
  alterparam quad1=$quad
  reset

  tran 1p 40n 25n 5p
  let vrf = v(rf_p) - v(rf_n)
  let vif = v(if_p) - v(if_n)
  wrdata model_mixed_{$setting}.txt vrf vif
  destroy all
end
.endc
.end
