# HELPERS SHARED BY THE CELL SCRIPTS

# Coordinates are in um and snap to the 5 nm grid.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# Contacts sit 0.1 um inside the metal they join, for the enclosure rules.
proc via {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1) + 0.1}] [expr {min($y0, $y1) + 0.1}] \
        [expr {max($x0, $x1) - 0.1}] [expr {max($y0, $y1) - 0.1}]
}

# Each new instance starts clear of the others, so that no two copies coincide.
proc generate {gencell name args} {
    global spare
    incr spare
    box values [expr {-200.0 * $spare}]um -200um [expr {-200.0 * $spare}]um -200um
    magic::gencell sky130::$gencell $name {*}$args
}

# A cell parameter that a calling script may have set before it sourced the cell's script.
proc default {name value} {
    upvar #0 $name variable
    if {![info exists variable]} {
        set variable $value
    }
}

# Generator instance placed by the centre of its bounding box.
proc centre {name cx cy} {
    select cell $name
    set bounds [box values]
    set width [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
    set height [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    move to [grid [expr {$cx - $width / 2.0}]]um [grid [expr {$cy - $height / 2.0}]]um
    select clear
}
