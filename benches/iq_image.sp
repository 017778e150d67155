Oshmix I/Q direct image rejection, RF at 2.4 GHz against its image at 2.2 GHz
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 {rf_emf(-30)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* WANTED TONE, LOW-POWER MODE
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_image_wanted_lp.txt vrf vif_i vif_q
destroy all

* IMAGE TONE, LOW-POWER MODE
* The fixture sets the LO at f_rf - f_if, so a negative IF keeps it at 2.3 GHz.
alterparam f_rf=2.2e9
alterparam f_if=-100e6
reset
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_image_image_lp.txt vrf vif_i vif_q
destroy all

* WANTED TONE, HIGH-LINEARITY MODE
alterparam f_rf=2.4e9
alterparam f_if=100e6
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
reset
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_image_wanted_hl.txt vrf vif_i vif_q
destroy all

* IMAGE TONE, HIGH-LINEARITY MODE
* The fixture sets the LO at f_rf - f_if, so a negative IF keeps it at 2.3 GHz.
alterparam f_rf=2.2e9
alterparam f_if=-100e6
reset
tran 1p 70n 49n 5p
let vrf = v(rf_p) - v(rf_n)
let vif_i = v(if_i_p) - v(if_i_n)
let vif_q = v(if_q_p) - v(if_q_n)
wrdata iq_image_image_hl.txt vrf vif_i vif_q
.endc
.end
