I/Q IF buffer gain into the doubled IF load at the half quad's high-linearity current
.include cells/if_buffer_iq.sp
.include benches/cell_if_buffer_fixture.sp

* if_load_double's 2.85 um by 16.85 um units and 16.6 um MIMs, 0.6 mA a side, 18 sink fingers
.param unit_length = 16.85
.param ripple_side = 16.6
.param i_quad = 0.6m

Vsupply vdd 0 {vdd}
xdut vdd ifc_p ifc_n if_p if_n vb_buf 0 if_buffer_iq
.end
