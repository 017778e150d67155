Oshmix I/Q supply power and pair current in both modes
.include cells/oshmix_iq.sp
.include benches/fixture_iq.sp
.include benches/power_run.sp
.end
