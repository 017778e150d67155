# Metal is sized by the average current limits of the kit's technology LEF at Tj = 90 C:
# 2.8 mA/um on met1 and met2, 6.8 mA/um on met3, 0.29 mA a via1 cut and 0.48 mA a via2 cut.
# vss carries up to 13 mA (5 um of met1), vdd about 5.4 mA, because the pair's 7 mA comes in
# through the off-core coils (3 um of met1, 1.6 um of met3), and each tank route 3.5 mA
# (1.6 um of met2, nine via2 cuts).

# HELPERS

source [file join [file dirname [info script]] top.tcl]

# Instance with its bounding box's lower-left corner at (x, y). Its labels move with it.
proc place {cell instance x y} {
    global bounds label at origin
    lassign $bounds($cell) x0 y0 x1 y1
    set ox [grid [expr {$x - $x0}]]
    set oy [grid [expr {$y - $y0}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    identify $instance
    select clear
    set origin($cell) [list $ox $oy]
    set at($cell) [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    foreach key [array names label $cell,*] {
        lassign $label($key) a b c d
        set at($key) [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
    }
}

# LEAF CELLS
read_leaves {gm_pair quad if_load if_buffer bias}

# Start from an empty cell: load would otherwise read the last build's oshmix.mag. A run
# that stops on an error leaves no GDS behind, because Magic still exits with 0.
file delete -force oshmix.mag oshmix.gds
load oshmix -silent
box values 0 0 0 0

# FLOORPLAN
set tank_gap 2.4                        ;# gm_pair to quad
set column_gap 7.0                      ;# quad to the if_load and if_buffer column
set stack_gap 1.5                       ;# if_buffer to if_load
set strap_room 8.0                      ;# supply straps left of the bias
set channel 15.5                        ;# bias top to the bottom of gm_pair

# The bias sits under gm_pair's vb_gm pin, so that line runs straight up.
set gm_x 0.0
set bias_x [expr {$gm_x + [own_offset gm_pair vb_gm x] - [own_offset bias vb_gm x]}]
if {$bias_x < $strap_room} {
    set gm_x [expr {$gm_x + $strap_room - $bias_x}]
    set bias_x $strap_room
}
set row_y [expr {[height_of bias] + $channel}]
place bias xbias $bias_x 0
place gm_pair xgm $gm_x $row_y

set quad_x [expr {[lindex $at(gm_pair) 2] + $tank_gap}]
set quad_y [expr {$row_y + [pin_axis gm_pair tank_p tank_n] - [pin_axis quad tank_p tank_n]}]
place quad xquad $quad_x $quad_y

# The buffer's IF inputs are centred on the quad's IF outputs, the load sits above it.
set column_x [expr {[lindex $at(quad) 2] + $column_gap}]
set buffer_y [expr {[lindex $at(quad) 1] + [pin_axis quad ifc_p ifc_n] - [pin_axis if_buffer ifc_p ifc_n]}]
place if_buffer xbuffer $column_x $buffer_y
place if_load xload $column_x [expr {[lindex $at(if_buffer) 3] + $stack_gap}]

foreach {cell name side} {
    gm_pair rf_p left  gm_pair rf_n left  gm_pair tank_p right  gm_pair tank_n right
    gm_pair vb_gm bottom  gm_pair vb_cas bottom
    quad tank_p left  quad tank_n left  quad lo_p top  quad lo_n top
    quad ifc_p right  quad ifc_n right  quad vb_lo bottom  quad vb_sink bottom  quad vss bottom
    if_buffer ifc_p left  if_buffer ifc_n left  if_buffer if_p right  if_buffer if_n right
    if_buffer vb_buf bottom  if_buffer vss right
    if_load ifc_p left  if_load ifc_n left  if_load vdd left
    bias vdd left  bias vss left  bias iref bottom  bias mode_gm bottom  bias mode_quad bottom
    bias vb_gm top  bias vb_cas top  bias vb_lo top  bias vb_sink top  bias vb_buf top
} {
    edge $cell $name $side
}

set bias_top [lindex $at(bias) 3]
set vss_rail [list [expr {[lindex $at(gm_pair,vss) 1] - 4.5}] [expr {[lindex $at(gm_pair,vss) 1] + 0.5}]]
set vdd_rail [list [expr {$bias_top + 1.5}] [expr {$bias_top + 4.5}]]
set lane_first [expr {$bias_top + 6.2}]
set lane_pitch 1.2
foreach cell {quad if_buffer} {
    if {[lindex $at($cell) 1] < [lindex $vss_rail 1] + 1.0} {
        error "$cell reaches down to the vss rail under the row"
    }
}
set right [expr {max([lindex $at(if_load) 2], [lindex $at(if_buffer) 2] + 4.5, [lindex $at(bias) 2])}]

# TANK
# Each bus runs on from gm_pair on met2 and climbs or drops beside the quad's pin, then
# reaches into it with a column of via2. The quad's capacitor sits 0.7 um inside its edge, so
# no met3 of the top may come near that pin.
foreach side {p n} index {7 8} {
    lassign $at(gm_pair,tank_$side) gx0 gy0 gx1 gy1
    lassign $at(quad,tank_$side) qx0 qy0 qx1 qy1
    if {$qx1 - $qx0 < 0.595} {
        error "the quad's tank_$side pin is too narrow for a via2 column"
    }
    if {($qy0 + $qy1) > ($gy0 + $gy1)} {
        set reach [list $qy0 [expr {$qy0 + 4.0}]]
        set run [list $gy0 [expr {$qy0 + 4.0}]]
    } else {
        set reach [list [expr {$qy1 - 4.0}] $qy1]
        set run [list [expr {$qy1 - 4.0}] $gy1]
    }
    set rx0 [expr {$qx0 - 1.6}]
    rect metal2 $gx0 $gy0 $qx0 $gy1
    rect metal2 $rx0 [lindex $run 0] $qx0 [lindex $run 1]
    rect metal2 $rx0 [lindex $reach 0] $qx1 [lindex $reach 1]
    rect via2 [expr {$qx0 + 0.16}] [expr {[lindex $reach 0] + 0.1}] [expr {$qx1 - 0.16}] [expr {[lindex $reach 1] - 0.1}]
    pin tank_$side metal2 [list $rx0 $gy0 $qx0 $gy1] $index
    puts "oshmix: tank_$side route [format %.2f [expr {$qx0 - $gx1 + [lindex $run 1] - [lindex $run 0]}]] um of met2"
}

# IF NODES
if_risers quad if_buffer if_load "oshmix: ifc_"

# BIAS LINES
# A line whose pins line up runs straight up on met3. The others take a met2 lane in the
# channel, met3 up from the bias and met3 up to the cell, or met2 from a met2 pin.
set lane $lane_first
set verticals {}
foreach {net cell} {vb_gm gm_pair vb_cas gm_pair vb_lo quad vb_sink quad vb_buf if_buffer} {
    lassign $at(bias,$net) bx0 by0 bx1 by1
    lassign $at($cell,$net) cx0 cy0 cx1 cy1
    set bx [centre_x $at(bias,$net)]
    set cx [centre_x $at($cell,$net)]
    set layer [expr {$cell eq "quad" ? "metal2" : "metal3"}]
    if {abs($bx - $cx) < 0.05 && $layer eq "metal3"} {
        rect metal3 [expr {$bx - 0.25}] $by0 [expr {$bx + 0.25}] $cy1
        lappend verticals [list $net $bx $by0 $cy1]
        continue
    }
    rect metal3 [expr {$bx - 0.25}] $by0 [expr {$bx + 0.25}] [expr {$lane + 0.25}]
    via2_at $bx $lane
    rect metal2 [expr {min($bx, $cx) - 0.25}] [expr {$lane - 0.25}] [expr {max($bx, $cx) + 0.25}] [expr {$lane + 0.25}]
    via2_at $cx $lane
    if {$layer eq "metal2"} {
        set landing [expr {$cy0 - 1.0}]
        rect metal2 [expr {min($cx0, $cx - 0.25)}] [expr {$landing - 0.25}] [expr {max($cx1, $cx + 0.25)}] $cy1
        via2_at $cx $landing
        set top [expr {$landing + 0.25}]
    } else {
        set top $cy1
    }
    rect metal3 [expr {$cx - 0.25}] [expr {$lane - 0.25}] [expr {$cx + 0.25}] $top
    lappend verticals [list $net $bx $by0 [expr {$lane + 0.25}]] [list $net $cx [expr {$lane - 0.25}] $top]
    if {$net eq "vb_lo"} {
        note vb_lo metal2 [list [expr {$cx - 0.25}] [expr {$lane - 0.25}] [expr {$cx + 0.25}] [expr {$lane + 0.25}]]
    }
    set lane [expr {$lane + $lane_pitch}]
}
if {$lane - $lane_pitch + 0.25 > [lindex $vss_rail 0] - 0.5} {
    error "the bias lanes run into the vss rail"
}

# VSS
# One rail under the row, the pin at its left end. The bias comes up a strap at its left, the
# quad's met3 rail down two tabs, the buffer's rail out of its right end and down.
lassign $vss_rail rail0 rail1
lassign $at(if_buffer,vss) vx0 vy0 vx1 vy1
set buffer_strap [list [expr {$vx1 + 1.1}] [expr {$vx1 + 3.1}]]
rect metal1 0 $rail0 [lindex $buffer_strap 1] $rail1
rect metal1 $vx0 $vy0 [lindex $buffer_strap 1] $vy1
rect metal1 [lindex $buffer_strap 0] $rail0 [lindex $buffer_strap 1] $vy1
pin vss metal1 [list 0 $rail0 2.0 $rail1] 2

lassign $at(bias,vss) sx0 sy0 sx1 sy1
set bias_left [lindex $at(bias) 0]
rect metal1 [expr {$bias_left - 8.0}] $sy0 $sx1 $sy1
rect metal1 [expr {$bias_left - 8.0}] $sy0 [expr {$bias_left - 5.0}] $rail1

lassign $at(quad,vss) qx0 qy0 qx1 qy1
foreach start {5.0 35.0} {
    set tx0 [expr {$qx0 + $start}]
    set tx1 [expr {$tx0 + 6.0}]
    foreach vertical $verticals {
        lassign $vertical net x y0 y1
        if {$x > $tx0 - 1.0 && $x < $tx1 + 1.0 && $y1 > $rail0} {
            error "the quad's vss tab at x = $tx0 meets the $net line"
        }
    }
    rect metal3 $tx0 [expr {$rail0 + 0.3}] $tx1 [expr {$qy0 + 1.5}]
    rect metal2 $tx0 [expr {$rail0 + 0.3}] $tx1 [expr {$rail1 - 0.3}]
    via via2 $tx0 [expr {$rail0 + 0.4}] [expr {$tx0 + 2.9}] [expr {$rail1 - 0.4}]
    via via1 [expr {$tx0 + 3.1}] [expr {$rail0 + 0.4}] $tx1 [expr {$rail1 - 0.4}]
}

# VDD
# A rail along the bottom of the channel, the pin at its right end. The bias comes up a strap
# at its left. A met3 riser left of the column feeds the buffer's top rail and the load's.
lassign $vdd_rail rail0 rail1
rect metal1 [expr {$bias_left - 4.0}] $rail0 $right $rail1
pin vdd metal1 [list [expr {$right - 2.0}] $rail0 $right $rail1] 1

lassign $at(bias,vdd) dx0 dy0 dx1 dy1
rect metal1 [expr {$bias_left - 4.0}] $dy0 $dx1 $dy1
rect metal1 [expr {$bias_left - 4.0}] $dy0 [expr {$bias_left - 1.0}] $rail1

set riser [list [expr {$column_x - 2.0}] [expr {$column_x - 0.4}]]
lassign $at(if_load,vdd) lx0 ly0 lx1 ly1
rect metal3 [lindex $riser 0] $rail0 [lindex $riser 1] $ly1
rect metal3 [lindex $riser 0] $ly0 [expr {$lx0 + 1.0}] $ly1
rect metal2 [lindex $riser 0] $rail0 [expr {$column_x + 2.0}] $rail1
via via2 [lindex $riser 0] $rail0 [lindex $riser 1] $rail1
via via1 [expr {$column_x + 0.2}] $rail0 [expr {$column_x + 2.0}] $rail1

lassign $at(if_buffer,vdd) ex0 ey0 ex1 ey1
rect metal3 [lindex $riser 0] $ey0 $ex1 $ey1
rect metal2 $ex0 $ey0 $ex1 $ey1
via via1 $ex0 $ey0 [expr {$ex0 + 1.0}] $ey1
via via2 [expr {$ex0 + 1.0}] $ey0 $ex1 $ey1

# IF OUTPUTS
foreach side {p n} index {9 10} {
    lassign $at(if_buffer,if_$side) x0 y0 x1 y1
    rect metal2 $x0 $y0 $right $y1
    pin if_$side metal2 [list [expr {$right - 0.5}] $y0 $right $y1] $index
}

# PORTS ON THE LEAVES
foreach {cell name layer index} {
    gm_pair rf_p metal3 3  gm_pair rf_n metal3 4  quad lo_p metal3 5  quad lo_n metal3 6
    bias iref metal2 11  bias mode_gm metal2 12  bias mode_quad metal2 13
} {
    pin $name $layer $at($cell,$name) $index
}

# Inner nets that the benches probe, named as the flat extraction names them.
foreach {cell name text} {
    gm_pair drain_p xgm_drain_p  gm_pair drain_n xgm_drain_n
    quad src_p xquad_src_p  quad src_n xquad_src_n
} {
    note $text metal2 $at($cell,$name)
}

# SAVE
select top cell
puts "oshmix: box [box_um]"
save oshmix
gds write oshmix
quit -noprompt
