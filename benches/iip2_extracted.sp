Oshmix second-order intercept and LO isolation, extracted core
.include cells/oshmix.sp
.include benches/fixture.sp
.include benches/iip2_run.sp
.end
