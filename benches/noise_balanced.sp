Oshmix .noise at the balanced state, LO off, schematic with tank wire loads
.include cells/oshmix.sp
.include benches/noise_fixture.sp
.include benches/tank_wire_loads.sp

Venv rf_env 0 0

* NOISE INPUT
* .noise needs an input source, and this one drives nothing of the core.
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1k noisy=0

* RUN SETUP
* Written by measure.noise_bench into the run folder: the mode, with lo_on = 0.
.include noise_setup.sp

.control
set num_threads=1
set filetype=ascii

* One summary point asks for each device's share in the noise1 plot.
noise v(if_p, if_n) Vnoise_input lin 281 20e6 300e6 1
setplot noise1
write noise_balanced_if.raw
noise v(tank_p, tank_n) Vnoise_input lin 201 2.2e9 2.4e9 1
setplot noise3
write noise_balanced_tank.raw
.endc
.end
