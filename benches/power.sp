Oshmix supply power and pair current in both modes
.include cells/oshmix.sp
.include benches/fixture.sp
.include benches/power_run.sp
.end
