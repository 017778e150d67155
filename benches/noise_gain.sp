Oshmix EMF-to-IF gain at 2.4 and 2.2 GHz, schematic with tank wire loads
.include cells/oshmix.sp
.include benches/noise_fixture.sp
.include benches/tank_wire_loads.sp

.include benches/noise_gain_run.sp
.end
