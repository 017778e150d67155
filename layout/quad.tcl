# Metal is sized by the average current limits of the kit's technology LEF at Tj = 90 C
# (2.8 mA/um on m1 and m2, 6.8 mA/um on m3 and m4, 0.29 mA a via1 cut, 0.48 mA a via2 or
# via3 cut). Every DC path is drawn at least twice as wide as its current needs: the sink
# and collector runs carry up to 1.2 mA, the vss run 2.4 mA.

source [file join [file dirname [info script]] common.tcl]

# A via1 on a 0.23 um generator stripe, with the stripe widened round it.
proc stripe_via {x bottom top} {
    rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    via via1 [expr {$x - 0.23}] $bottom [expr {$x + 0.23}] $top
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc name {text layer x y} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $text c $layer
}

proc place {name x y} {
    select cell $name
    move to [grid $x] [grid $y]
    select clear
}

# Vertical m3 run between two m2 lines, with a via2 on each.
proc riser3 {x1 x2 y1 y2 lines} {
    rect metal3 $x1 $y1 $x2 $y2
    foreach {bottom top} $lines {
        rect metal2 $x1 $bottom $x2 $top
        via via2 $x1 $bottom $x2 $top
    }
}

# An x span given as offsets from the switch axis.
proc beside {offsets} {
    global ax
    return [list [expr {$ax + [lindex $offsets 0]}] [expr {$ax + [lindex $offsets 1]}]]
}

# CELL PARAMETERS
# A caller such as quad_half.tcl sets these before it sources this script.
default cell_name quad
default switch_rows 2                   ;# 2 for the full quad, 1 for the half quad

# Start from an empty cell: load would otherwise read the last build's .mag.
file delete -force $cell_name.mag
units microns
snap internal
load $cell_name -silent
set spare 0
box values 0 0 0 0

# FLOORPLAN
# Every switch row brings its own RF coupling column on the left and its own 24 sink fingers.
# The switch axis ax follows the RF columns, and the LO caps set the width and height.
set rows [lrange {-1 1} 0 [expr {$switch_rows - 1}]]
set rf_left 0.5
set rf_pitch 25.46
set ax [grid [expr {$rf_left + $switch_rows * $rf_pitch + 21.58}]]
set width [expr {$ax + 27.0}]
set height 80.8
set sink_fingers [expr {24 * $switch_rows}]
set sink_reach [expr {$sink_fingers * 0.79 / 2}]   ;# axis to the outer sink stripes

# SWITCHES
# Two generator halves of six 5 um fingers in one row or two, each row a dummy, two units of
# two fingers sharing their source, and a dummy. Units read, bottom row then top row:
#   sw_pp sw_pn | sw_np sw_nn
#   sw_nn sw_np | sw_pn sw_pp
# so in the full quad every switch, IF node and source node has one unit in each row and half.
# The half quad keeps the bottom row alone, at the same place.
set qy 30.0
set qlx [expr {$ax - 3.775}]
set qrx [expr {$ax + 3.775}]
foreach {half x} [list Qleft $qlx Qright $qrx] {
    generate sky130_fd_pr__nfet_01v8_lvt $half \
        w 5 l 0.15 nf 6 m $switch_rows guard 1 viagl 100 viagr 100
    place $half [expr {$x - 2.275}] [expr {$qy - 6.595}]
}

proc stripe {center index} {
    return [expr {$center + ($index - 3) * 0.48}]
}

# Row lines on m2 over each row's stripes, as offsets from qy (top row, mirrored below).
set line_src {0.75 1.85}
set line_s2 {2.45 3.55}
set line_s4 {4.15 5.25}
proc row_line {row line} {
    global qy
    lassign $line low high
    if {$row > 0} {
        return [list [expr {$qy + $low}] [expr {$qy + $high}]]
    }
    return [list [expr {$qy - $high}] [expr {$qy - $low}]]
}

foreach center [list $qlx $qrx] {
    foreach row $rows {
        foreach index {0 1 3 5 6} {
            stripe_via [stripe $center $index] {*}[row_line $row $line_src]
        }
    }
}

# Unit drains, by half, row and stripe. The s2 line is ifc_p in the bottom row and ifc_n in
# the top row, the s4 line the other way round.
foreach {center row index line} [list \
        $qlx -1 2 $line_s2  $qlx -1 4 $line_s4  $qrx -1 2 $line_s2  $qrx -1 4 $line_s4 \
        $qlx  1 2 $line_s2  $qlx  1 4 $line_s4  $qrx  1 2 $line_s2  $qrx  1 4 $line_s4] {
    if {$row in $rows} {
        stripe_via [stripe $center $index] {*}[row_line $row $line]
    }
}

# Source lines leave each half outwards, to the collectors at its side.
set collector_left_n [beside {-10.8 -9.6}]
set collector_left_p [beside {-9.0 -7.8}]
set collector_right_n [beside {7.8 9.0}]
set collector_right_p [beside {9.6 10.8}]
set left_end [expr {[stripe $qlx 6] + 0.13}]
set right_start [expr {[stripe $qrx 0] - 0.13}]
lassign [row_line -1 $line_src] bottom top
rect metal2 [lindex $collector_left_p 0] $bottom $left_end $top
rect metal2 $right_start $bottom [lindex $collector_right_n 1] $top
if {1 in $rows} {
    lassign [row_line 1 $line_src] bottom top
    rect metal2 [lindex $collector_left_n 0] $bottom $left_end $top
    rect metal2 $right_start $bottom [lindex $collector_right_p 1] $top
}

# IF lines cross both halves. In the full quad the s2 lines run out to the pins and the s4
# lines to the joins, in the half quad both lines of the one row run out to the pins.
set s2_start [expr {[stripe $qlx 2] - 0.13}]
set s4_start $s2_start
lassign [row_line -1 $line_s2] ifc_p_bottom ifc_p_top
if {1 in $rows} {
    lassign [row_line 1 $line_s2] ifc_n_bottom ifc_n_top
    set join_n [beside {11.6 12.4}]
    set join_p [beside {13.2 14.0}]
    lassign [row_line -1 $line_s4] bottom top
    rect metal2 $s4_start $bottom [lindex $join_n 1] $top
    riser3 {*}$join_n $bottom $ifc_n_top [list $bottom $top $ifc_n_bottom $ifc_n_top]
    lassign [row_line 1 $line_s4] bottom top
    rect metal2 $s4_start $bottom [lindex $join_p 1] $top
    riser3 {*}$join_p $ifc_p_bottom $top [list $bottom $top $ifc_p_bottom $ifc_p_top]
} else {
    lassign [row_line -1 $line_s4] ifc_n_bottom ifc_n_top
}

# GATES
# At L = 0.15 the generator alternates each finger's poly contact between the ends, so
# fingers 1, 3 and 5 meet in the channel between the rows and 0, 2 and 4 reach out top
# and bottom. Outer contacts rise on m1 to a gate_n line and a gate_p line beyond each
# ring; the channel contacts leave on m2 to three m3 runs that join those lines. The half
# quad's channel is the top of its one row, and it keeps the upper lines for the LO drops
# and the gate resistors.
set gate_n_line {7.0 7.6}
set gate_p_line {8.2 8.8}
set gate_p_left [beside {-7.2 -6.4}]
set gate_p_right [beside {6.4 7.2}]
set gate_n_center [beside {-0.4 0.4}]

proc gate_x {center finger} {
    return [expr {$center + ($finger - 2.5) * 0.48}]
}

# channel contacts of both rows joined on m1
foreach center [list $qlx $qrx] {
    foreach finger {1 3 5} {
        set x [gate_x $center $finger]
        rect metal1 [expr {$x - 0.145}] [expr {$qy - 0.385}] [expr {$x + 0.145}] [expr {$qy + 0.385}]
    }
}
foreach {center finger} [list $qlx 1 $qlx 3 $qrx 1 $qrx 3] {
    set x [gate_x $center $finger]
    via via1 [expr {$x - 0.23}] [expr {$qy - 0.23}] [expr {$x + 0.23}] [expr {$qy + 0.23}]
}
set channel [list [expr {$qy - 0.15}] [expr {$qy + 0.15}]]
rect metal2 [lindex $gate_p_left 0] [lindex $channel 0] [expr {[gate_x $qlx 1] + 0.23}] [lindex $channel 1]
rect metal2 [expr {[gate_x $qlx 3] - 0.23}] [lindex $channel 0] [expr {[gate_x $qrx 1] + 0.23}] [lindex $channel 1]
rect metal2 [expr {[gate_x $qrx 3] - 0.23}] [lindex $channel 0] [lindex $gate_p_right 1] [lindex $channel 1]

# dummy fingers to the ring sides
foreach center [list $qlx $qrx] {
    set x [gate_x $center 0]
    foreach row $rows {
        set low [expr {$row > 0 ? 5.705 : -5.935}]
        rect metal1 [expr {$center - 2.125}] [expr {$qy + $low}] [expr {$x + 0.145}] [expr {$qy + $low + 0.23}]
    }
    set x [gate_x $center 5]
    rect metal1 [expr {$x - 0.145}] [expr {$qy - 0.385}] [expr {$center + 2.125}] [expr {$qy + 0.385}]
}

# outer contacts rise to their lines
foreach {center finger line} [list $qlx 2 $gate_p_line $qlx 4 $gate_n_line \
                                   $qrx 2 $gate_n_line $qrx 4 $gate_p_line] {
    set x [gate_x $center $finger]
    lassign $line low high
    if {1 in $rows} {
        rect metal1 [expr {$x - 0.145}] [expr {$qy + 5.705}] [expr {$x + 0.145}] [expr {$qy + $high}]
        via via1 [expr {$x - 0.23}] [expr {$qy + $low}] [expr {$x + 0.23}] [expr {$qy + $high}]
    }
    rect metal1 [expr {$x - 0.145}] [expr {$qy - $high}] [expr {$x + 0.145}] [expr {$qy - 5.705}]
    via via1 [expr {$x - 0.23}] [expr {$qy - $high}] [expr {$x + 0.23}] [expr {$qy - $low}]
}

set gate_n_low [expr {$ax - 5.0}]
set gate_n_high [expr {$ax + 5.0}]
foreach sign {1 -1} {
    lassign $gate_n_line low high
    set y1 [expr {$qy + $sign * $low}]
    set y2 [expr {$qy + $sign * $high}]
    rect metal2 $gate_n_low [expr {min($y1, $y2)}] $gate_n_high [expr {max($y1, $y2)}]
    lassign $gate_p_line low high
    set y1 [expr {$qy + $sign * $low}]
    set y2 [expr {$qy + $sign * $high}]
    rect metal2 [lindex $gate_p_left 0] [expr {min($y1, $y2)}] [lindex $gate_p_right 1] [expr {max($y1, $y2)}]
}
lassign $gate_n_line low high
riser3 {*}$gate_n_center [expr {$qy - $high}] [expr {$qy + $high}] \
    [list [expr {$qy - $high}] [expr {$qy - $low}] [expr {$qy - 0.5}] [expr {$qy + 0.5}] \
          [expr {$qy + $low}] [expr {$qy + $high}]]
lassign $gate_p_line low high
foreach run [list $gate_p_left $gate_p_right] {
    riser3 {*}$run [expr {$qy - $high}] [expr {$qy + $high}] \
        [list [expr {$qy - $high}] [expr {$qy - $low}] [expr {$qy - 0.5}] [expr {$qy + 0.5}] \
              [expr {$qy + $low}] [expr {$qy + $high}]]
}
name gate_n metal3 $ax [expr {$qy + 2.0}]
name gate_p metal3 [expr {[lindex $gate_p_left 0] + 0.4}] [expr {$qy + 2.0}]

# SINKS
# One generator row of 10 um fingers at L = 0.5, 24 a switch row. Drains alternate p n n p,
# so both sinks share one centroid; the outer stripes and every other one are sources on vss.
set sy 14.45
generate sky130_fd_pr__nfet_01v8 Msink \
    w 10 l 0.5 nf $sink_fingers guard 1 viagl 90 viagr 90 viagt 100
place Msink [expr {$ax - $sink_reach - 0.835}] [expr {$sy - 6.05}]

set sink_p [list [expr {$sy - 4.7}] [expr {$sy - 2.1}]]
set sink_vss [list [expr {$sy - 1.3}] [expr {$sy + 1.3}]]
set sink_n [list [expr {$sy + 2.1}] [expr {$sy + 4.7}]]
for {set index 0} {$index <= $sink_fingers} {incr index} {
    set x [expr {$ax + ($index - $sink_fingers / 2) * 0.79}]
    if {$index % 2 == 0} {
        set line $sink_vss
    } elseif {(($index - 1) / 2) % 4 == 0 || (($index - 1) / 2) % 4 == 3} {
        set line $sink_p
    } else {
        set line $sink_n
    }
    stripe_via $x {*}$line
}
set line_reach [expr {$sink_reach + 0.24}]
rect metal2 [expr {$ax - $line_reach}] {*}[lindex $sink_p 0] [expr {$ax + $line_reach}] [lindex $sink_p 1]
rect metal2 [expr {$ax - $line_reach}] {*}[lindex $sink_n 0] [expr {$ax + $line_reach}] [lindex $sink_n 1]
name src_p metal2 $ax [expr {[lindex $sink_p 0] + 1.3}]
name src_n metal2 $ax [expr {[lindex $sink_n 0] + 1.3}]

# Source collectors from the row lines down to the sink lines. With no top row, the left
# src_n collector stops on its RF line.
lassign [row_line -1 $line_src] bottom top
riser3 {*}$collector_left_p {*}[lindex $sink_p 0] 31.6 [list {*}$sink_p $bottom $top]
riser3 {*}$collector_right_n {*}[lindex $sink_n 0] $top [list {*}$sink_n $bottom $top]
if {1 in $rows} {
    lassign [row_line 1 $line_src] bottom top
    riser3 {*}$collector_left_n {*}[lindex $sink_n 0] $top [list {*}$sink_n $bottom $top]
    riser3 {*}$collector_right_p {*}[lindex $sink_p 0] $top [list {*}$sink_p $bottom $top]
} else {
    riser3 {*}$collector_left_n {*}[lindex $sink_n 0] 29.6 $sink_n
}

# gates strapped along the bottom contacts, out to vb_sink
set strap_reach [expr {$sink_reach - 0.16}]
rect metal1 [expr {$ax - $strap_reach}] [expr {$sy - 5.39}] [expr {$ax + $strap_reach}] [expr {$sy - 5.16}]
set vb_sink_x [list [expr {$ax + 3.8}] [expr {$ax + 4.4}]]
rect metal1 {*}[lindex $vb_sink_x 0] 4.6 [lindex $vb_sink_x 1] [expr {$sy - 5.16}]
rect metal2 {*}[lindex $vb_sink_x 0] 4.6 [lindex $vb_sink_x 1] 5.6
via via1 {*}[lindex $vb_sink_x 0] 4.6 [lindex $vb_sink_x 1] 5.6

# VSS
# Sink sources and ring out to m3 runs at both ends, down to the rail along the bottom edge.
set vss_reach [expr {$sink_reach + 2.84}]
rect metal2 [expr {$ax - $vss_reach}] {*}[lindex $sink_vss 0] [expr {$ax + $vss_reach}] [lindex $sink_vss 1]
foreach sign {-1 1} {
    set ring_inner [expr {$ax + $sign * ($sink_reach + 0.455)}]
    set ring_outer [expr {$ax + $sign * ($sink_reach + 1.34)}]
    rect metal1 [expr {min($ring_inner, $ring_outer)}] {*}[lindex $sink_vss 0] \
        [expr {max($ring_inner, $ring_outer)}] [lindex $sink_vss 1]
    via via1 [expr {min($ring_inner, $ring_outer)}] {*}[lindex $sink_vss 0] \
        [expr {max($ring_inner, $ring_outer)}] [lindex $sink_vss 1]
    set x1 [expr {$ax + $sign * ($sink_reach + 1.64)}]
    set x2 [expr {$ax + $sign * $vss_reach}]
    riser3 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] 0 [lindex $sink_vss 1] $sink_vss
}

# switch rings down to the sink ring
rect metal1 [expr {$qlx - 2.125}] [expr {$sy + 5.6}] [expr {$qlx - 1.895}] [expr {$qy - 6.0}]
rect metal1 [expr {$qrx + 1.895}] [expr {$sy + 5.6}] [expr {$qrx + 2.125}] [expr {$qy - 6.0}]

# RF COUPLING
# A 1 pF unit a side for each switch row, n below p. The top plates join on m4 at the height
# of the switch channel.
set rf_x {}
for {set column 0} {$column < $switch_rows} {incr column} {
    lappend rf_x [expr {$rf_left + $column * $rf_pitch}]
}
set rf_n_y 4.7
set rf_p_y 32.5
foreach {side y} [list n $rf_n_y p $rf_p_y] {
    set unit 0
    foreach x $rf_x {
        incr unit
        generate sky130_fd_pr__cap_mim_m3_1 Crf_$side$unit w 22.4 l 22.4
        place Crf_$side$unit $x $y
    }
}
foreach y [list $rf_n_y $rf_p_y] {
    foreach x [lrange $rf_x 1 end] {
        rect metal3 [expr {$x - 1.26}] $y [expr {$x + 0.04}] [expr {$y + 22.8}]
    }
}
set rf_src_n {28.4 29.6}
set rf_src_p {30.4 31.6}
rect metal4 5.0 [lindex $rf_src_n 0] [lindex $collector_left_n 1] [lindex $rf_src_n 1]
rect metal4 5.0 [lindex $rf_src_p 0] [lindex $collector_left_p 1] [lindex $rf_src_p 1]
foreach x $rf_x {
    set x1 [expr {$x + 5.0}]
    set x2 [expr {$x + 7.0}]
    rect metal4 $x1 [expr {$rf_n_y + 21.4}] $x2 [lindex $rf_src_n 1]
    rect metal4 $x1 [lindex $rf_src_p 0] $x2 [expr {$rf_p_y + 1.4}]
}
foreach {collector line} [list $collector_left_n $rf_src_n $collector_left_p $rf_src_p] {
    rect metal3 {*}[lindex $collector 0] [lindex $line 0] [lindex $collector 1] [lindex $line 1]
    via via3 [lindex $collector 0] [lindex $line 0] [lindex $collector 1] [lindex $line 1]
}
pin tank_p metal3 0 [expr {$rf_p_y + 5.0}] 0.6 [expr {$rf_p_y + 17.8}]
pin tank_n metal3 0 [expr {$rf_n_y + 5.0}] 0.6 [expr {$rf_n_y + 17.8}]

# LO COUPLING AND BIAS
set lo_y 57.0
set lo_p_x [expr {$ax - 1.8 - 24.26}]
set lo_n_x [expr {$ax + 1.8}]
generate sky130_fd_pr__cap_mim_m3_1 Clo_p w 22.4 l 22.4
place Clo_p $lo_p_x $lo_y
generate sky130_fd_pr__cap_mim_m3_1 Clo_n w 22.4 l 22.4
place Clo_n $lo_n_x $lo_y
pin lo_p metal3 [expr {$lo_p_x + 6.0}] [expr {$lo_y + 22.0}] [expr {$lo_p_x + 18.0}] $height
pin lo_n metal3 [expr {$lo_n_x + 6.0}] [expr {$lo_y + 22.0}] [expr {$lo_n_x + 18.0}] $height

# top plates drop on m4 to their gate lines
lassign $gate_p_line low high
set drop_p [list [expr {$ax - 4.8}] [expr {$ax - 4.0}]]
rect metal4 {*}[lindex $drop_p 0] [expr {$qy + $low}] [lindex $drop_p 1] [expr {$lo_y + 1.4}]
rect metal3 {*}[lindex $drop_p 0] [expr {$qy + $low}] [lindex $drop_p 1] [expr {$qy + $high}]
via via3 {*}[lindex $drop_p 0] [expr {$qy + $low}] [lindex $drop_p 1] [expr {$qy + $high}]
via via2 {*}[lindex $drop_p 0] [expr {$qy + $low}] [lindex $drop_p 1] [expr {$qy + $high}]
lassign $gate_n_line low high
set drop_n [list [expr {$ax + 4.0}] [expr {$ax + 4.8}]]
rect metal4 {*}[lindex $drop_n 0] [expr {$qy + $low}] [lindex $drop_n 1] [expr {$lo_y + 1.4}]
rect metal3 {*}[lindex $drop_n 0] [expr {$qy + $low}] [lindex $drop_n 1] [expr {$qy + $high}]
via via3 {*}[lindex $drop_n 0] [expr {$qy + $low}] [lindex $drop_n 1] [expr {$qy + $high}]
via via2 {*}[lindex $drop_n 0] [expr {$qy + $low}] [lindex $drop_n 1] [expr {$qy + $high}]

# Gate resistors, rlo_p left and rlo_n right, gate ends down to their lines.
set ry 47.96
generate sky130_fd_pr__res_high_po_0p35 Rlo \
    w 0.35 l 9.1 nx 2 viagl 100 viagr 100
place Rlo [expr {$ax - 1.42}] [expr {$ry - 7.46}]
lassign $gate_p_line low high
rect metal1 [expr {$ax - 0.575}] [expr {$qy + $low}] [expr {$ax - 0.255}] [expr {$ry - 4.495}]
via via1 [expr {$ax - 0.645}] [expr {$qy + $low}] [expr {$ax - 0.185}] [expr {$qy + $high}]
lassign $gate_n_line low high
rect metal1 [expr {$ax + 0.255}] [expr {$qy + $low}] [expr {$ax + 0.575}] [expr {$ry - 4.495}]
via via1 [expr {$ax + 0.185}] [expr {$qy + $low}] [expr {$ax + 0.645}] [expr {$qy + $high}]

# vb_lo ends joined, then down the middle on m4 to the bottom edge
set vb_lo_x [list [expr {$ax - 0.3}] [expr {$ax + 0.3}]]
rect metal1 [expr {$ax - 0.54}] [expr {$ry + 5.0}] [expr {$ax + 0.54}] [expr {$ry + 6.5}]
rect metal2 [expr {$ax - 0.45}] [expr {$ry + 5.0}] [expr {$ax + 0.45}] [expr {$ry + 6.5}]
rect metal3 [expr {$ax - 0.45}] [expr {$ry + 5.0}] [expr {$ax + 0.45}] [expr {$ry + 6.5}]
via via1 [expr {$ax - 0.45}] [expr {$ry + 5.0}] [expr {$ax + 0.45}] [expr {$ry + 6.5}]
via via2 [expr {$ax - 0.45}] [expr {$ry + 5.0}] [expr {$ax + 0.45}] [expr {$ry + 6.5}]
via via3 [expr {$ax - 0.45}] [expr {$ry + 5.0}] [expr {$ax + 0.45}] [expr {$ry + 6.5}]
rect metal4 {*}[lindex $vb_lo_x 0] 3.6 [lindex $vb_lo_x 1] [expr {$ry + 6.5}]
rect metal4 [expr {$ax - 0.45}] [expr {$ry + 5.0}] [expr {$ax + 0.45}] [expr {$ry + 6.5}]
rect metal4 [expr {$ax - 0.45}] 3.6 [expr {$ax + 0.45}] 5.0
rect metal3 [expr {$ax - 0.45}] 3.6 [expr {$ax + 0.45}] 5.0
via via3 [expr {$ax - 0.45}] 3.6 [expr {$ax + 0.45}] 5.0
rect metal2 [expr {$ax - 0.45}] 3.6 [expr {$ax + 0.45}] 5.0
via via2 [expr {$ax - 0.45}] 3.6 [expr {$ax + 0.45}] 5.0

# GUARD RING
# One tap ring round the switches, sinks and gate resistors. Its right side runs on the sinks'
# own ring beside them, and so does its left side where the sink row reaches past it. The left
# side rises 14.5 um left of the switch axis and the bottom starts there, so that its metal
# stays out of the 8 um fringe halo of the RF coupling caps, whose bottom plates are the tank
# nodes.
proc ring_side {x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    rect psubdiff [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
    rect locali [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
    # Contacts stop 0.3 um short of each end, for the tap enclosure and to keep clear of the
    # contacts of the ring they join.
    if {$right - $left > $top - $bottom} {
        set contact [list [expr {$left + 0.3}] [expr {$bottom - 0.085}] [expr {$right - 0.3}] [expr {$top + 0.085}]]
    } else {
        set contact [list [expr {$left - 0.085}] [expr {$bottom + 0.3}] [expr {$right + 0.085}] [expr {$top - 0.3}]]
    }
    rect psubdiffcont {*}$contact
    rect viali {*}$contact
    rect metal1 [expr {$left - 0.15}] [expr {$bottom - 0.15}] [expr {$right + 0.15}] [expr {$top + 0.15}]
}

# sides on the contact centre lines, ending on the sink ring's corners and top
set ring_bottom 1.5
set ring_top [expr {$ry + 7.69}]
set ring_left [expr {$ax - 14.5}]
set sink_ring_side [expr {$sink_reach + 0.57}]
set ring_right [expr {$ax + $sink_ring_side}]
set sink_ring_bottom [expr {$sy - 5.785}]
set sink_ring_top [expr {$sy + 5.785}]
ring_side $ring_left $ring_bottom $ring_right $ring_bottom
if {$ring_left > $ax - $sink_ring_side} {
    ring_side $ring_left $ring_bottom $ring_left $sink_ring_bottom
    ring_side $ring_left $sink_ring_top $ring_left $ring_top
} else {
    ring_side $ring_left $ring_bottom $ring_left $ring_top
}
ring_side $ring_right $ring_bottom $ring_right $sink_ring_bottom
ring_side $ring_right $sink_ring_top $ring_right $ring_top
ring_side $ring_left $ring_top $ring_right $ring_top

# right stub's strap onto the sink ring's own
rect metal1 [expr {$ring_right - 0.115}] $sink_ring_bottom [expr {$ring_right + 0.115}] [expr {$sy - 5.0}]

# bottom side up to the vss rail between the bias pins
foreach offset {-13.5 -7.0 -2.5 7.0 13.0 19.0} {
    set x [expr {$ax + $offset}]
    if {$x > $ring_right} {
        continue
    }
    set x1 [expr {$x - 0.5}]
    set x2 [expr {$x + 0.5}]
    set y1 [expr {$ring_bottom - 0.5}]
    set y2 [expr {$ring_bottom + 0.5}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    via via1 $x1 $y1 $x2 $y2
    via via2 $x1 $y1 $x2 $y2
}

# gate resistor ring up to the top side on m1
foreach x [list [expr {$ax - 1.27}] [expr {$ax + 1.04}]] {
    rect metal1 $x [expr {$ry + 7.0}] [expr {$x + 0.23}] $ring_top
}

# PINS
pin ifc_p metal2 [expr {$width - 1.0}] $ifc_p_bottom $width $ifc_p_top
rect metal2 $s2_start $ifc_p_bottom $width $ifc_p_top
pin ifc_n metal2 [expr {$width - 1.0}] $ifc_n_bottom $width $ifc_n_top
rect metal2 $s2_start $ifc_n_bottom $width $ifc_n_top
pin vb_lo metal2 [expr {$ax - 0.45}] 0 [expr {$ax + 0.45}] 3.6
pin vb_sink metal2 {*}[lindex $vb_sink_x 0] 0 [lindex $vb_sink_x 1] 4.6
pin vss metal3 0 0 $width 3.0

# OUTPUT
select top cell
puts "$cell_name bounding box: [box values]"
cellname delete (UNNAMED)
writeall force
gds write $cell_name.gds
quit -noprompt
