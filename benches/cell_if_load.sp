IF load drop and transimpedance at the high-linearity quad current
.include cells/if_load.sp
.include benches/cell_if_load_fixture.sp

* two switch drains a side (about 40 fF) and the buffer's 1.2 mA sinks
.param i_quad = 1.2m
.param drain_side = 4.4
.param i_sink = 1.2m

Vsupply vdd 0 {vdd}
xdut vdd ifc_p ifc_n if_load
.end
