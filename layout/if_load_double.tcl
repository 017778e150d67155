set cell_name if_load_double
set unit_length 16.85
set ripple_side 16.6
source [file join [file dirname [info script]] if_load.tcl]
