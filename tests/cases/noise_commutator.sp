Known answer for the noise figure: ideal commutator by the sign of the LO, F_DSB = 1.233
.param ts = 6.7934783e-12
.param f_lo = {1/(64*ts)}
.param kt = {1.380649e-23*290}
.param noise = 1 emf = 0 f_emf = 2.4e9
.param a_src = {noise*sqrt(4*kt/50/(2*ts))}
.temp 16.85

* SOURCE
Vemf_p src_p 0 sin(0 {emf/2} {f_emf})
Vemf_n src_n 0 sin(0 {-emf/2} {f_emf})
Rsrc_p src_p rf_p 50 noisy=0
Rsrc_n src_n rf_n 50 noisy=0

Vrnd_src_p rnd_src_p 0 dc 0 trrandom(2 {ts} 0 1 0)
Bgen_src_p src_p rf_p i=v(rnd_src_p)*{a_src}

Vrnd_src_n rnd_src_n 0 dc 0 trrandom(2 {ts} 0 1 0)
Bgen_src_n src_n rf_n i=v(rnd_src_n)*{a_src}

* COMMUTATOR
* The sign changes at 16 and 48 steps of the LO period, on the generators' grid.
Bmix_p if_p 0 v = v(rf_p, rf_n)*sgn(cos(2*pi*{f_lo}*time))
Bmix_n if_n 0 v = -v(rf_p, rf_n)*sgn(cos(2*pi*{f_lo}*time))
Rload if_p if_n 1k noisy=0

.option seed=13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src_p) v(src_n) v(if_p) v(if_n)

* NOISE
* The record starts half a step off the generators' grid. Every value jumps on the grid, and a
* sample taken there may land on either side of the jump.
tran 6.7934783e-12 1.00043139163205e-6 4.3138587205e-10 6.7934783e-12
linearize
let vemf = v(src_p) - v(src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_commutator_noise.txt vemf vif
destroy all

* TONES AT THE RF AND THE IMAGE
alterparam noise = 0
alterparam emf = 0.01
reset
tran 6.7934783e-12 2.086616859845e-8 4.3138587205e-10 6.7934783e-12
linearize
let vemf = v(src_p) - v(src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_commutator_rf.txt vemf vif
destroy all

alterparam f_emf = 2.2e9
reset
tran 6.7934783e-12 2.086616859845e-8 4.3138587205e-10 6.7934783e-12
linearize
let vemf = v(src_p) - v(src_n)
let vif = v(if_p) - v(if_n)
wrdata noise_commutator_image.txt vemf vif
.endc
.end
