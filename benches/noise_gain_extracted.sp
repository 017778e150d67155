Oshmix EMF-to-IF gain at 2.4 and 2.2 GHz, extracted core
.include cells/oshmix.sp
.include benches/noise_fixture.sp
.include benches/noise_gain_run.sp
.end
