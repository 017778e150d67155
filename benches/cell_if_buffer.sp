IF buffer gain into the IF load at the high-linearity quad current
.include cells/if_buffer.sp
.include benches/cell_if_buffer_fixture.sp

* if_load's 2.85 um by 7.8 um units and 23.5 um MIMs, 1.2 mA a side, 24 sink fingers
.param unit_length = 7.8
.param ripple_side = 23.5
.param i_quad = 1.2m

Vsupply vdd 0 {vdd}
xdut vdd ifc_p ifc_n if_p if_n vb_buf 0 if_buffer
.end
