set cell_name if_buffer_iq
set sink_nf 18
source [file join [file dirname [info script]] if_buffer.tcl]
