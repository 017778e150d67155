set cell_name quad_half
set switch_rows 1
source [file join [file dirname [info script]] quad.tcl]
