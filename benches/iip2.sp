Oshmix second-order intercept and LO isolation, schematic with tank wire loads
.include cells/oshmix.sp
.include benches/fixture.sp

.include benches/tank_wire_loads.sp

.include benches/iip2_run.sp
.end
