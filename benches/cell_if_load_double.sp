Doubled IF load drop and transimpedance at the half quad's high-linearity current
.include cells/if_load_double.sp
.include benches/cell_if_load_fixture.sp

* one switch drain a side (about 20 fF) and the I/Q buffer's 0.9 mA sinks
.param i_quad = 0.6m
.param drain_side = 3.1
.param i_sink = 0.9m

Vsupply vdd 0 {vdd}
xdut vdd ifc_p ifc_n if_load_double
.end
