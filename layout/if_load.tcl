# Metal is sized by the average current limits of the kit's technology LEF at Tj = 90 C
# (2.8 mA/um on m1 and m2, 6.8 mA/um on m3 and m4, 0.29 mA a via1 cut, 0.48 mA a via2 or
# via3 cut), drawn at least twice as wide as the 1.5 mA a side that the load carries needs.

source [file join [file dirname [info script]] common.tcl]

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {name x y} {
    select cell $name
    move to $x $y
    select clear
}

# CELL PARAMETERS
# A caller such as if_load_double.tcl sets these before it sources this script.
default cell_name if_load
default unit_length 7.8                 ;# res_high_po unit, 2.85 um wide
default ripple_side 23.5                ;# square ripple MIM

# Start from an empty cell: load would otherwise read the last build's .mag.
file delete -force $cell_name.mag
units microns
snap internal
load $cell_name -silent
set spare 0

# FLOORPLAN
# The array's ring stays on the same bottom edge for every unit length, and the MIM pair
# sets the cell width.
set cap_gap 1.2
set cap_width [grid [expr {$ripple_side + 1.86}]]
set cap_height [grid [expr {$ripple_side + 0.4}]]
set ox [grid [expr {$cap_width + $cap_gap / 2 + 1.04}]]
set half [expr {$unit_length / 2.0}]
set oy [grid [expr {$half + 10.1}]]
set head_inner [grid [expr {$half - 0.025}]]   ;# inner edge of a head's m1 pad
set head_outer [grid [expr {$half + 2.02}]]
set bar_reach [grid [expr {$half + 2.805}]]
set ring_reach [grid [expr {$half + 2.955}]]

# LOAD RESISTORS
# One generator array of ten units in one n-well guard ring, left to right:
# dummy, p, n, p, n, p, n, p, n, dummy. The ring's m1 runs round the top and both sides.
set pitch 3.33
set pad 1.405
generate sky130_fd_pr__res_high_po_2p85 Rload \
    w 2.85 l $unit_length nx 10 n_guard 1 viagt 100 viagl 90 viagr 90
place Rload [expr {$ox - 17.285}] [expr {$oy - $ring_reach}]

proc unit_x {index} {
    global ox pitch
    return [expr {$ox + ($index - 4.5) * $pitch}]
}

# IF BUSES
set bus_p {3.0 5.0}
set bus_n {0.0 2.0}
set bus_right [expr {$ox + 17.285}]
pin ifc_n metal2 0 [lindex $bus_n 0] $bus_right [lindex $bus_n 1]
pin ifc_p metal2 0 [lindex $bus_p 0] $bus_right [lindex $bus_p 1]

# Bottom ends drop on m1 to their own bus: p units stop on the upper bus, n units pass under it.
set pad_bottom [expr {$oy - $head_outer}]
set pad_top [expr {$oy - $head_inner}]
foreach index {1 3 5 7} {
    set x [unit_x $index]
    rect metal1 [expr {$x - $pad}] [lindex $bus_p 0] [expr {$x + $pad}] $pad_top
    via via1 [expr {$x - $pad}] [lindex $bus_p 0] [expr {$x + $pad}] [lindex $bus_p 1]
}
foreach index {2 4 6 8} {
    set x [unit_x $index]
    rect metal1 [expr {$x - $pad}] [lindex $bus_n 0] [expr {$x + $pad}] $pad_top
    via via1 [expr {$x - $pad}] [lindex $bus_n 0] [expr {$x + $pad}] [lindex $bus_n 1]
}

# Dummy bottom ends join the ring's side m1.
set ring 17.135
rect metal1 [expr {$ox - $ring}] $pad_bottom [expr {[unit_x 0] + $pad}] $pad_top
rect metal1 [expr {[unit_x 9] - $pad}] $pad_bottom [expr {$ox + $ring}] $pad_top

# VDD
# The top ends, the dummies and the ring join on one m1 bar, stacked up to m3.
set bar_bottom [expr {$oy + $head_inner}]
set bar_top [expr {$oy + $bar_reach}]
rect metal1 [expr {$ox - $ring}] $bar_bottom [expr {$ox + $ring}] $bar_top
rect metal2 [expr {$ox - 16.3}] $bar_bottom [expr {$ox + 16.3}] $bar_top
via via1 [expr {$ox - 16.3}] $bar_bottom [expr {$ox + 16.3}] $bar_top
via via2 [expr {$ox - 16.3}] $bar_bottom [expr {$ox + 16.3}] $bar_top

# RIPPLE CAPACITORS
# Both bottom plates are vdd on m3 and join the bar below and the rail above.
set cap_bottom [grid [expr {$bar_top + 1.295}]]
set cap_left [expr {$ox - $cap_gap / 2 - $cap_width}]
set cap_right [expr {$ox + $cap_gap / 2}]
generate sky130_fd_pr__cap_mim_m3_1 Cripple_p w $ripple_side l $ripple_side
place Cripple_p $cap_left $cap_bottom
generate sky130_fd_pr__cap_mim_m3_1 Cripple_n w $ripple_side l $ripple_side
place Cripple_n $cap_right $cap_bottom

set width [expr {2 * $ox}]
set cap_top [expr {$cap_bottom + $cap_height}]
rect metal3 $cap_left $bar_bottom [expr {$cap_left + 2 * $cap_width + $cap_gap}] $cap_bottom
rect metal3 [expr {$cap_left + $cap_width}] $cap_bottom [expr {$cap_right}] $cap_top
pin vdd metal3 0 $cap_top $width [expr {$cap_top + 3.0}]
rect metal3 $cap_left [expr {$cap_top - 0.5}] [expr {$cap_left + 2 * $cap_width + $cap_gap}] $cap_top

# Top plates drop on m4 over the array to their buses.
set plate_inset 0.395
set drop 2.0
set drop_reach [grid [expr {$cap_gap / 2 + $cap_width / 2 + 0.72}]]
set drop_p [expr {$ox - $drop_reach}]
set drop_n [expr {$ox + $drop_reach}]
foreach {x bus} [list $drop_p $bus_p $drop_n $bus_n] {
    set x1 [expr {$x - $drop / 2}]
    set x2 [expr {$x + $drop / 2}]
    rect metal4 $x1 [lindex $bus 0] $x2 [expr {$cap_bottom + $plate_inset + 1.0}]
    rect metal3 $x1 [lindex $bus 0] $x2 [lindex $bus 1]
    via via3 $x1 [lindex $bus 0] $x2 [lindex $bus 1]
    via via2 $x1 [lindex $bus 0] $x2 [lindex $bus 1]
}

# OUTPUT
select top cell
puts "$cell_name bounding box: [box values]"
cellname delete (UNNAMED)
writeall force
gds write $cell_name.gds
quit -noprompt
