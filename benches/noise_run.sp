Oshmix noise transient with seeded generators, schematic with tank wire loads
.include cells/oshmix.sp
.include benches/noise_fixture.sp
.include benches/tank_wire_loads.sp

Venv rf_env 0 0

* RUN SETUP
* Written by measure.noise_bench into the run folder: the mode, the LO state, the generators and
* the record in the variables ts, record_start and record_stop.
.include noise_setup.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(tank_p) v(tank_n)

* The step is capped at the generators' step, and linearize puts the record on that grid, whose
* points are all breakpoints of the generators.
tran $ts $record_stop $record_start $ts
linearize v(if_p) v(if_n) v(tank_p) v(tank_n)
let vif = v(if_p) - v(if_n)
let vtank = v(tank_p) - v(tank_n)
wrdata noise_run.txt vif vtank
.endc
.end
