# Metal is sized by the average current limits of the kit's technology LEF at Tj = 90 C:
# 2.8 mA/um on met1 and met2, 6.8 mA/um on met3, 0.29 mA a via1 cut and 0.48 mA a via2 cut.
# vss carries up to 14 mA (6 um of met1 under gm_pair), 6 mA of it from both quads and both
# buffers along the channel (4.5 um of met1). vdd carries about 6.5 mA (4 um of met1, 2 um of
# met3), because the pair's 7 mA comes in through the off-core coils, and each tank trunk
# 3.5 mA (1.6 um of met2 and met3, nine via2 cuts at each end).

# HELPERS

source [file join [file dirname [info script]] top.tcl]

# Instance with its bounding box's lower-left corner at (x, y), flipped top to bottom when
# mirrored is 1. Its labels move with it.
proc place {cell instance x y {mirrored 0}} {
    global bounds label at flipped
    lassign $bounds($cell) x0 y0 x1 y1
    set ox [grid [expr {$x - $x0}]]
    set oy [grid [expr {$y - $y0}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    identify $instance
    if {$mirrored} {
        select cell $instance
        upsidedown
    }
    select clear
    set bottom [expr {$y0 + $oy}]
    set top [expr {$y1 + $oy}]
    set flipped($instance) $mirrored
    set at($instance) [list [expr {$x0 + $ox}] $bottom [expr {$x1 + $ox}] $top]
    foreach key [array names label $cell,*] {
        set name [lindex [split $key ,] 1]
        lassign $label($key) a b c d
        set b [expr {$b + $oy}]
        set d [expr {$d + $oy}]
        if {$mirrored} {
            lassign [list [expr {$bottom + $top - $d}] [expr {$bottom + $top - $b}]] b d
        }
        set at($instance,$name) [list [expr {$a + $ox}] $b [expr {$c + $ox}] $d]
    }
}

# LEAF CELLS
read_leaves {gm_pair quad_half if_load_double if_buffer_iq bias}

# Start from an empty cell: load would otherwise read the last build's oshmix_iq.mag. A run
# that stops on an error leaves no GDS behind, because Magic still exits with 0.
file delete -force oshmix_iq.mag oshmix_iq.gds
load oshmix_iq -silent
box values 0 0 0 0

# FLOORPLAN
# gm_pair sits on the axis of its tank pins. The I path is above the axis, the Q path is the
# same cells mirrored below it, and the channel between the quads carries their bias and vss.
# The bias sits under gm_pair and the Q quad, clear of the Q quad's LO pins.
set strap_room 8.0                      ;# supply straps left of the bias
set trunk_room 18.4                     ;# gm_pair to the quads: tank trunks, vss and feeds
set column_gap 7.0                      ;# quad to the if_load and if_buffer column
set stack_gap 1.5                       ;# if_buffer to if_load
set lo_clearance 4.0                    ;# bias to the Q quad's LO pins
set channel 11.3                        ;# Q quad top to I quad bottom

set bias_x $strap_room
place bias xbias $bias_x 0
set bias_top [lindex $at(xbias) 3]
set bias_right [lindex $at(xbias) 2]
set vdd_rail [list [expr {$bias_top + 1.5}] [expr {$bias_top + 5.5}]]

set gm_x 0.0
set quad_x [expr {$gm_x + [lindex $bounds(gm_pair) 2] - [lindex $bounds(gm_pair) 0] + $trunk_room}]
set lo_reach [expr {$bias_right + $lo_clearance - ([lindex $label(quad_half,lo_p) 0] - [lindex $bounds(quad_half) 0])}]
set quad_x [expr {max($quad_x, $lo_reach)}]

set quad_height [height_of quad_half]
set q_bottom [expr {[lindex $vdd_rail 1] + 2.0}]
set q_top [expr {$q_bottom + $quad_height}]
set i_bottom [expr {$q_top + $channel}]
set axis [expr {($q_top + $i_bottom) / 2.0}]
place quad_half xquad_q $quad_x $q_bottom 1
place quad_half xquad_i $quad_x $i_bottom

set gm_y [expr {$axis - [pin_axis gm_pair tank_p tank_n]}]
set gm_x [expr {$quad_x - $trunk_room - ([lindex $bounds(gm_pair) 2] - [lindex $bounds(gm_pair) 0])}]
place gm_pair xgm $gm_x $gm_y

# Each buffer's IF inputs are centred on its quad's IF outputs, and its load sits beyond it.
set column_x [expr {[lindex $at(xquad_i) 2] + $column_gap}]
set buffer_height [height_of if_buffer_iq]
set load_height [height_of if_load_double]
set i_buffer_y [expr {$i_bottom + [pin_axis quad_half ifc_p ifc_n] - [pin_axis if_buffer_iq ifc_p ifc_n]}]
set q_buffer_y [expr {$q_top - [pin_axis quad_half ifc_p ifc_n] + [pin_axis if_buffer_iq ifc_p ifc_n] - $buffer_height}]
place if_buffer_iq xbuffer_i $column_x $i_buffer_y
place if_buffer_iq xbuffer_q $column_x $q_buffer_y 1
place if_load_double xload_i $column_x [expr {$i_buffer_y + $buffer_height + $stack_gap}]
place if_load_double xload_q $column_x [expr {$q_buffer_y - $stack_gap - $load_height}] 1

foreach path {i q} {
    foreach {instance name side} [list \
        xquad_$path tank_p left  xquad_$path tank_n left  xquad_$path lo_p top  xquad_$path lo_n top \
        xquad_$path ifc_p right  xquad_$path ifc_n right  xquad_$path vb_lo bottom \
        xquad_$path vb_sink bottom  xquad_$path vss bottom \
        xbuffer_$path ifc_p left  xbuffer_$path ifc_n left  xbuffer_$path if_p right \
        xbuffer_$path if_n right  xbuffer_$path vb_buf bottom  xbuffer_$path vss right \
        xbuffer_$path vdd top  xload_$path ifc_p left  xload_$path ifc_n left  xload_$path vdd top] {
        edge $instance $name $side
    }
}
foreach {instance name side} {
    xgm rf_p left  xgm rf_n left  xgm tank_p right  xgm tank_n right  xgm vb_gm bottom  xgm vb_cas bottom
    xbias vdd left  xbias vss left  xbias iref bottom  xbias mode_gm bottom  xbias mode_quad bottom
    xbias vb_gm top  xbias vb_cas top  xbias vb_lo top  xbias vb_sink top  xbias vb_buf top
} {
    edge $instance $name $side
}

set gm_bottom [lindex $at(xgm) 1]
set vss_rail [list [expr {[lindex $at(xgm,vss) 1] - 5.5}] [expr {[lindex $at(xgm,vss) 1] + 0.5}]]
set lane_first [expr {[lindex $vdd_rail 1] + 1.2}]
set lane_pitch 1.2
if {[lindex $at(xquad_q,lo_p) 0] < $bias_right + $lo_clearance - 0.01} {
    error "the Q quad's LO pins sit over the bias"
}
set right [expr {max([lindex $at(xload_i) 2], [lindex $at(xbuffer_i) 2] + 4.5)}]

# Channel lines, as heights above the Q quad's top edge.
set feed_rows {vb_lo 2.0 vb_sink 3.2 vb_buf 4.4}
set channel_vss [list [expr {$q_top + 5.2}] [expr {$q_top + 9.7}]]

# Gap columns, as distances right of gm_pair.
set gm_right [lindex $at(xgm) 2]
set trunk_x [dict create p [expr {$gm_right + 2.4}] n [expr {$gm_right + 5.2}]]
set vss_column [list [expr {$gm_right + 7.8}] [expr {$gm_right + 12.3}]]
set feed_x [dict create vb_lo [expr {$gm_right + 13.8}] vb_sink [expr {$gm_right + 15.0}] vb_buf [expr {$gm_right + 16.2}]]

# TANK
# Each gm_pair bus runs on met2 to its trunk, which climbs on met3 to the I quad's pin and
# drops to the Q quad's, so both quads see the same trunk from the axis out. The quads' pins
# are met3 0.7 um from a capacitor, so each is reached on met2 with a column of via2.
foreach side {p n} index {9 10} {
    lassign $at(xgm,tank_$side) gx0 gy0 gx1 gy1
    set tx0 [dict get $trunk_x $side]
    set tx1 [expr {$tx0 + 1.6}]
    rect metal2 $gx0 $gy0 $tx1 $gy1
    via via2 $tx0 $gy0 $tx1 $gy1
    pin tank_$side metal2 [list $gx1 $gy0 [expr {$gx1 + 1.0}] $gy1] $index

    set low $gy0
    set high $gy1
    foreach path {i q} {
        lassign $at(xquad_$path,tank_$side) qx0 qy0 qx1 qy1
        if {$qx1 - $qx0 < 0.595} {
            error "the $path quad's tank_$side pin is too narrow for a via2 column"
        }
        set mid [centre_y $at(xquad_$path,tank_$side)]
        set reach [list [expr {$mid - 2.0}] [expr {$mid + 2.0}]]
        rect metal2 $tx0 {*}[lindex $reach 0] $qx1 [lindex $reach 1]
        via via2 $tx0 [lindex $reach 0] $tx1 [lindex $reach 1]
        rect via2 [expr {$qx0 + 0.16}] [expr {[lindex $reach 0] + 0.1}] [expr {$qx1 - 0.16}] [expr {[lindex $reach 1] - 0.1}]
        set low [expr {min($low, [lindex $reach 0])}]
        set high [expr {max($high, [lindex $reach 1])}]
        puts "oshmix_iq: tank_$side to the $path quad [format %.2f [expr {$tx0 - $gx1 + abs($mid - [centre_y $at(xgm,tank_$side)]) + $qx0 - $tx0}]] um"
    }
    rect metal3 $tx0 $low $tx1 $high
}

# IF NODES
foreach path {i q} {
    if_risers xquad_$path xbuffer_$path xload_$path "oshmix_iq: ifc_${path}_"
}

# BIAS LINES
# Each line leaves the bias on met3 to a met2 lane under the row. vb_gm and vb_cas climb on
# met3 to gm_pair. The quad and buffer lines climb in the gap to their channel line, which
# meets a met3 strap joining the facing pins of the I and Q cells.
set lane $lane_first
set verticals {}
foreach {net target} {vb_gm xgm vb_cas xgm vb_lo channel vb_sink channel vb_buf channel} {
    lassign $at(xbias,$net) bx0 by0 bx1 by1
    set bx [centre_x $at(xbias,$net)]
    if {$target eq "xgm"} {
        set cx [centre_x $at(xgm,$net)]
        set top [lindex $at(xgm,$net) 3]
    } else {
        set cx [dict get $feed_x $net]
        set top [expr {$q_top + [dict get $feed_rows $net] + 0.25}]
    }
    rect metal3 [expr {$bx - 0.25}] $by0 [expr {$bx + 0.25}] [expr {$lane + 0.25}]
    via2_at $bx $lane
    rect metal2 [expr {min($bx, $cx) - 0.25}] [expr {$lane - 0.25}] [expr {max($bx, $cx) + 0.25}] [expr {$lane + 0.25}]
    via2_at $cx $lane
    rect metal3 [expr {$cx - 0.25}] [expr {$lane - 0.25}] [expr {$cx + 0.25}] $top
    lappend verticals [list $net $bx $by0 [expr {$lane + 0.25}]] [list $net $cx [expr {$lane - 0.25}] $top]
    set lane [expr {$lane + $lane_pitch}]
}
if {$lane - $lane_pitch + 0.25 > [lindex $vss_rail 0] - 0.5} {
    error "the bias lanes run into the vss rail under gm_pair"
}

# Channel lines, each from its feed to the strap of its pins.
foreach {net row} $feed_rows {
    set y [expr {$q_top + $row}]
    set x0 [dict get $feed_x $net]
    via2_at $x0 $y
    set straps {}
    if {$net eq "vb_buf"} {
        lappend straps [centre_x $at(xbuffer_i,vb_buf)] xbuffer_i xbuffer_q
    } else {
        lappend straps [centre_x $at(xquad_i,$net)] xquad_i xquad_q
    }
    lassign $straps sx upper lower
    rect metal2 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$sx + 0.25}] [expr {$y + 0.25}]
    via2_at $sx $y
    lassign $at($upper,$net) ux0 uy0 ux1 uy1
    lassign $at($lower,$net) lx0 ly0 lx1 ly1
    if {$net eq "vb_buf"} {
        # the buffers' vb_buf pins are met3 on their facing edges
        rect metal3 [expr {$sx - 0.25}] $ly0 [expr {$sx + 0.25}] $uy1
    } else {
        # the quads' pins are met2 just inside their facing edges
        set upper_landing [expr {$uy0 - 1.0}]
        set lower_landing [expr {$ly1 + 1.0}]
        rect metal2 [expr {min($ux0, $sx - 0.25)}] [expr {$upper_landing - 0.25}] [expr {max($ux1, $sx + 0.25)}] $uy1
        rect metal2 [expr {min($lx0, $sx - 0.25)}] $ly0 [expr {max($lx1, $sx + 0.25)}] [expr {$lower_landing + 0.25}]
        via2_at $sx $upper_landing
        via2_at $sx $lower_landing
        rect metal3 [expr {$sx - 0.25}] [expr {$lower_landing - 0.25}] [expr {$sx + 0.25}] [expr {$upper_landing + 0.25}]
    }
    lappend verticals [list $net $sx [expr {$q_top - 2.0}] [expr {$i_bottom + 2.0}]]
}

# VSS
# The quads' met3 rails face each other across the channel and are joined by two straps,
# which drop to a met1 line along the channel. That line also takes both buffers' vss, and
# runs down the gap to the rail under gm_pair. The rail's pin is at its left end.
lassign $channel_vss cv0 cv1
lassign $vss_column vc0 vc1
set buffer_strap [list [expr {[lindex $at(xbuffer_i,vss) 2] + 1.1}] [expr {[lindex $at(xbuffer_i,vss) 2] + 3.1}]]
rect metal1 $vc0 $cv0 [lindex $buffer_strap 1] $cv1
rect metal1 $vc0 [lindex $vss_rail 0] $vc1 $cv1
foreach path {i q} {
    lassign $at(xbuffer_$path,vss) vx0 vy0 vx1 vy1
    rect metal1 $vx0 $vy0 [lindex $buffer_strap 1] $vy1
    rect metal1 [lindex $buffer_strap 0] [expr {min($vy0, $cv0)}] [lindex $buffer_strap 1] [expr {max($vy1, $cv1)}]
}

lassign $at(xquad_i,vss) qx0 qy0 qx1 qy1
set quad_vss_x0 $qx0
foreach start {5.0 38.0} {
    set tx0 [expr {$quad_vss_x0 + $start}]
    set tx1 [expr {$tx0 + 6.0}]
    foreach vertical $verticals {
        lassign $vertical net x y0 y1
        if {$x > $tx0 - 1.0 && $x < $tx1 + 1.0 && $y1 > $q_top - 2.0 && $y0 < $i_bottom + 2.0} {
            error "the quads' vss strap at x = $tx0 meets the $net line"
        }
    }
    rect metal3 $tx0 [expr {$q_top - 1.5}] $tx1 [expr {$i_bottom + 1.5}]
    rect metal2 $tx0 [expr {$cv0 + 0.1}] $tx1 [expr {$cv1 - 0.1}]
    via via2 $tx0 [expr {$cv0 + 0.2}] [expr {$tx0 + 2.9}] [expr {$cv1 - 0.2}]
    via via1 [expr {$tx0 + 3.1}] [expr {$cv0 + 0.2}] $tx1 [expr {$cv1 - 0.2}]
}

lassign $vss_rail rail0 rail1
rect metal1 0 $rail0 $vc1 $rail1
pin vss metal1 [list 0 $rail0 2.0 $rail1] 2

lassign $at(xbias,vss) sx0 sy0 sx1 sy1
set bias_left [lindex $at(xbias) 0]
rect metal1 [expr {$bias_left - 8.0}] $sy0 $sx1 $sy1
rect metal1 [expr {$bias_left - 8.0}] $sy0 [expr {$bias_left - 5.0}] $rail1

# VDD
# A rail above the bias, its pin at the left end, feeds a met3 spine left of the IF column
# that runs from the Q load's rail to the I load's and taps both buffers' top rails.
lassign $vdd_rail rail0 rail1
set spine [list [expr {$column_x - 2.4}] [expr {$column_x - 0.4}]]
lassign $spine sp0 sp1
rect metal1 [expr {$bias_left - 4.0}] $rail0 $sp1 $rail1
pin vdd metal1 [list [expr {$bias_left - 4.0}] $rail0 [expr {$bias_left - 2.0}] $rail1] 1
rect metal2 $sp0 $rail0 $sp1 $rail1
via via1 $sp0 $rail0 $sp1 $rail1
via via2 $sp0 $rail0 $sp1 $rail1

lassign $at(xbias,vdd) dx0 dy0 dx1 dy1
rect metal1 [expr {$bias_left - 4.0}] $dy0 $dx1 $dy1
rect metal1 [expr {$bias_left - 4.0}] $dy0 [expr {$bias_left - 1.0}] $rail1

set spine_low $rail0
set spine_high $rail1
foreach path {i q} {
    lassign $at(xload_$path,vdd) lx0 ly0 lx1 ly1
    rect metal3 $sp0 $ly0 [expr {$lx0 + 1.0}] $ly1
    set spine_low [expr {min($spine_low, $ly0)}]
    set spine_high [expr {max($spine_high, $ly1)}]

    lassign $at(xbuffer_$path,vdd) ex0 ey0 ex1 ey1
    rect metal3 $sp0 $ey0 $ex1 $ey1
    rect metal2 $ex0 $ey0 $ex1 $ey1
    via via1 $ex0 $ey0 [expr {$ex0 + 1.0}] $ey1
    via via2 [expr {$ex0 + 1.0}] $ey0 $ex1 $ey1
}
rect metal3 $sp0 $spine_low $sp1 $spine_high

# IF OUTPUTS
foreach path {i q} first {11 13} {
    foreach side {p n} index [list $first [expr {$first + 1}]] {
        lassign $at(xbuffer_$path,if_$side) x0 y0 x1 y1
        rect metal2 $x0 $y0 $right $y1
        pin if_${path}_$side metal2 [list [expr {$right - 0.5}] $y0 $right $y1] $index
    }
}

# PORTS ON THE LEAVES
foreach {instance name port layer index} {
    xgm rf_p rf_p metal3 3  xgm rf_n rf_n metal3 4
    xquad_i lo_p lo_i_p metal3 5  xquad_i lo_n lo_i_n metal3 6
    xquad_q lo_p lo_q_p metal3 7  xquad_q lo_n lo_q_n metal3 8
    xbias iref iref metal2 15  xbias mode_gm mode_gm metal2 16  xbias mode_quad mode_quad metal2 17
} {
    pin $port $layer $at($instance,$name) $index
}

# Inner nets that the benches probe, named as the flat extraction names them.
foreach {instance name layer} {
    xgm drain_p metal2  xgm drain_n metal2
    xquad_i src_p metal2  xquad_i src_n metal2  xquad_q src_p metal2  xquad_q src_n metal2
} {
    note ${instance}_$name $layer $at($instance,$name)
}

# SAVE
select top cell
puts "oshmix_iq: box [box_um]"
save oshmix_iq
gds write oshmix_iq
quit -noprompt
