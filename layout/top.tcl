# HELPERS SHARED BY THE TOP SCRIPTS

source [file join [file dirname [info script]] common.tcl]

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer area index} {
    rect $layer {*}$area
    label $name c $layer
    port make $index
}

proc note {name layer area} {
    rect $layer {*}$area
    label $name c $layer
}

proc box_um {} {
    return [lmap value [box values] {magic::i2u $value}]
}

proc centre_x {area} {
    return [expr {([lindex $area 0] + [lindex $area 2]) / 2.0}]
}

proc centre_y {area} {
    return [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}]
}

# Bounding box and labels of a leaf cell, in its own coordinates.
proc read_leaf {cell names} {
    global bounds label
    load $cell
    select top cell
    set bounds($cell) [box_um]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$cell has no label $name"
        }
        set label($cell,$name) [box_um]
    }
}

proc height_of {cell} {
    global bounds
    return [expr {[lindex $bounds($cell) 3] - [lindex $bounds($cell) 1]}]
}

proc own_offset {cell name axis} {
    global bounds label
    set index [expr {$axis eq "x" ? 0 : 1}]
    set area $label($cell,$name)
    set mid [expr {([lindex $area $index] + [lindex $area [expr {$index + 2}]]) / 2.0}]
    return [expr {$mid - [lindex $bounds($cell) $index]}]
}

proc pin_axis {cell a b} {
    return [expr {([own_offset $cell $a y] + [own_offset $cell $b y]) / 2.0}]
}

# The leaves are read from their GDS and written back unchanged, since bias.mag and others do
# not carry their generator cells. A variant drawn by its single-core script has its labels.
proc read_leaves {cells} {
    set labels {
        gm_pair {rf_p rf_n tank_p tank_n vb_gm vb_cas vss drain_p drain_n}
        quad {tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink vss src_p src_n}
        if_load {ifc_p ifc_n vdd}
        if_buffer {ifc_p ifc_n if_p if_n vb_buf vdd vss}
        bias {vdd vss iref mode_gm mode_quad vb_gm vb_cas vb_lo vb_sink vb_buf}
    }
    gds readonly true
    gds noduplicates true
    foreach cell $cells {
        gds read $cell.gds
    }
    foreach cell $cells {
        set script [regsub {_(half|double|iq)$} $cell ""]
        if {![dict exists $labels $script]} {
            error "no pin list for the leaf $cell"
        }
        read_leaf $cell [dict get $labels $script]
    }
}

# The side is the leaf's own, so an instance placed upside down finds its top pins at the
# bottom.
proc edge {instance name side} {
    global at flipped
    if {[info exists flipped($instance)] && $flipped($instance)} {
        set side [dict get {top bottom bottom top left left right right} $side]
    }
    lassign $at($instance) x0 y0 x1 y1
    lassign $at($instance,$name) a b c d
    set found [dict get [dict create left [expr {$a - $x0}] right [expr {$x1 - $c}] \
        bottom [expr {$b - $y0}] top [expr {$y1 - $d}]] $side]
    if {abs($found) > 0.01} {
        error "the $name pin of $instance is not on its $side edge, where the floorplan needs it"
    }
}

# One met3 riser a side in the gap joins the quad's output, the buffer's input and the load's
# bus. p rises next to the quad and n beyond it, so each crosses the other once.
proc if_risers {quad buffer load label} {
    global at
    set quad_right [lindex $at($quad) 2]
    foreach side {p n} offset {1.0 3.0} {
        set rx0 [expr {$quad_right + $offset}]
        set rx1 [expr {$rx0 + 1.2}]
        set low {}
        set high {}
        foreach {key reach} [list $quad $rx1 $buffer 0.25 $load 1.0] {
            lassign $at($key,ifc_$side) x0 y0 x1 y1
            if {$key eq $quad} {
                rect metal2 $x0 $y0 $reach $y1
            } else {
                rect metal2 $rx0 $y0 [expr {$x0 + $reach}] $y1
            }
            via via2 $rx0 $y0 $rx1 $y1
            lappend low $y0
            lappend high $y1
        }
        rect metal3 $rx0 [tcl::mathfunc::min {*}$low] $rx1 [tcl::mathfunc::max {*}$high]
        puts "$label${side} riser [format %.2f [expr {[tcl::mathfunc::max {*}$high] - [tcl::mathfunc::min {*}$low]}]] um"
    }
}
