Oshmix periodic operating point for the noise generators, schematic with tank wire loads
.include cells/oshmix.sp
.include benches/noise_fixture.sp
.include benches/tank_wire_loads.sp

Venv rf_env 0 0

* RUN SETUP
* Written by measure.noise_bench into the run folder: the mode, the LO state, the saved device
* nodes and the record's length in the variables bias_stop and bias_nodes.
.include noise_setup.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $bias_stop 0 $ts
wrdata noise_bias.txt $bias_nodes
.endc
.end
