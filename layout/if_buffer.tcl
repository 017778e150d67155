# HELPERS

source [file join [file dirname [info script]] common.tcl]

proc pin {name layer x0 y0 x1 y1 index} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    label $name c $layer
    port make $index
}

# Each side is drawn in distances from the vss rail's centre line, upward for p and
# downward for n.
proc at {offset} {
    global y_mid sign
    return [expr {$y_mid + $sign * $offset}]
}

proc side_rect {layer x0 offset0 x1 offset1} {
    rect $layer $x0 [at $offset0] $x1 [at $offset1]
}

# Diffusion straps of one device: odd regions drop a via onto the output bus at 1.6 to
# 2.2, even regions run a metal1 strap between the two given offsets.
proc straps {first pitch count even_bottom even_top} {
    for {set region 0} {$region <= $count} {incr region} {
        set x [expr {$first + $region * $pitch}]
        if {$region % 2} {
            side_rect m1 [expr {$x - 0.13}] 1.4 [expr {$x + 0.13}] 3.4
            side_rect via1 [expr {$x - 0.13}] 1.6 [expr {$x + 0.13}] 2.2
        } else {
            side_rect m1 [expr {$x - 0.115}] $even_bottom [expr {$x + 0.115}] $even_top
        }
    }
}

# CELL PARAMETERS
# A caller such as if_buffer_iq.tcl sets these before it sources this script.
default cell_name if_buffer
default sink_nf 24                      ;# 10 um sink fingers a side

# Start from an empty cell, because loading the last run's cell would also load its devices.
file delete -force $cell_name.mag
load $cell_name -silent
box values 0 0 0 0

# FLOORPLAN
# vss runs along the middle, vdd along the top and bottom edges, both rails 2 um wide for
# 2.4 mA at the kit's 2.8 mA/um (met1 at 90 C).
# The sink's finger count sets the cell width.
set y_mid 16.2
set follower_runner 1.6
set follower_first 2.08
set follower_pitch 0.48
set follower_nf 18
set sink_first 12.22
set sink_pitch 0.79
set sink_runner [grid [expr {$sink_first + $sink_nf * $sink_pitch + 0.6}]]
set vb_buf_x [grid [expr {$sink_runner + 0.62}]]
set cell_right [grid [expr {$vb_buf_x + 1.0}]]
set diffusion_bottom 3.2                ;# offset of both diffusions from the centre line
set if_bus {1.5 2.3}

rect m1 0 [expr {$y_mid - 1.0}] $cell_right [expr {$y_mid + 1.0}]
pin vss metal1 [expr {$cell_right - 1.0}] [expr {$y_mid - 1.0}] $cell_right [expr {$y_mid + 1.0}] 7

# substrate taps under the vss rail
box values 0.5um [grid [expr {$y_mid - 0.3}]]um [grid [expr {$cell_right - 0.5}]]um [grid [expr {$y_mid + 0.3}]]um
sky130::subconn_guard_draw
foreach offset {-0.3 0.3} {
    rect mcon 0.9 [expr {$y_mid + $offset - 0.085}] [expr {$cell_right - 0.9}] [expr {$y_mid + $offset + 0.085}]
}

# SIDES
foreach side {p n} sign {1 -1} {
    set follower_x [expr {$follower_first + $follower_nf * $follower_pitch / 2.0}]
    set sink_x [expr {$sink_first + $sink_nf * $sink_pitch / 2.0}]

    # The sink's gate contacts face the vdd rail, away from its straps to vss.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMfollow_$side w 10 l 0.15 nf $follower_nf \
        guard 0 viagate 0
    centre XMfollow_$side $follower_x [at [expr {$diffusion_bottom + 5.0}]]
    box values 0 0 0 0
    if {$side eq "p"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMsink_$side w 10 l 0.5 nf $sink_nf \
            guard 0 viagate 0 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMsink_$side w 10 l 0.5 nf $sink_nf \
            guard 0 viagate 0 topc 0 botc 1
    }
    centre XMsink_$side $sink_x [at [expr {$diffusion_bottom + 5.155}]]

    # VDD RAIL
    side_rect m1 0 14.2 $cell_right 16.2
    side_rect m2 0 14.2 0.8 16.2
    side_rect via1 0.1 14.3 0.7 15.1
    side_rect via2 0.1 15.3 0.7 16.1

    # FOLLOWER GATE
    # li straps over both rows of poly contacts, joined by a runner at the left end. Odd
    # fingers have their contact at the device's top, even fingers at its bottom.
    set strap_left [expr {$follower_runner - 0.085}]
    set odd_right [expr {$follower_first + ($follower_nf - 0.5) * $follower_pitch + 0.165}]
    set even_right [expr {$follower_first + ($follower_nf - 1.5) * $follower_pitch + 0.165}]
    set outer_right [expr {$side eq "p" ? $odd_right : $even_right}]
    set inner_right [expr {$side eq "p" ? $even_right : $odd_right}]
    side_rect li $strap_left 13.39 $outer_right 13.56
    side_rect li $strap_left 2.84 $inner_right 3.01
    side_rect mcon $strap_left 13.39 [expr {$follower_runner + 0.085}] 13.56
    side_rect mcon $strap_left 2.84 [expr {$follower_runner + 0.085}] 3.01
    side_rect m1 [expr {$follower_runner - 0.13}] 2.78 [expr {$follower_runner + 0.13}] 13.62
    side_rect via1 [expr {$follower_runner - 0.13}] 7.9 [expr {$follower_runner + 0.13}] 8.5
    side_rect m2 0 7.9 [expr {$follower_runner + 0.16}] 8.5
    pin ifc_$side metal2 0 [at 7.9] 0.5 [at 8.5] [expr {$side eq "p" ? 2 : 3}]

    # FOLLOWER STRAPS
    # even regions to vdd, odd regions to the output bus
    straps $follower_first $follower_pitch $follower_nf 13.0 14.4

    # SINK STRAPS
    # even regions to vss, odd regions to the output bus
    straps $sink_first $sink_pitch $sink_nf 0.8 3.4

    # OUTPUT BUS
    # 0.8 um of metal2 for 1.2 mA
    side_rect m2 [expr {$follower_first + $follower_pitch - 0.2}] [lindex $if_bus 0] \
        $cell_right [lindex $if_bus 1]
    pin if_$side metal2 [expr {$cell_right - 0.5}] [at [lindex $if_bus 0]] $cell_right \
        [at [lindex $if_bus 1]] [expr {$side eq "p" ? 4 : 5}]

    # SINK GATE
    set strap_left [expr {$sink_first + 0.5 * $sink_pitch - 0.25}]
    side_rect li $strap_left 13.39 [expr {$sink_runner + 0.085}] 13.56
    side_rect mcon [expr {$sink_runner - 0.085}] 13.39 [expr {$sink_runner + 0.085}] 13.56
    side_rect m1 [expr {$sink_runner - 0.16}] 12.4 [expr {$sink_runner + 0.16}] 13.62
    side_rect via1 [expr {$sink_runner - 0.13}] 12.55 [expr {$sink_runner + 0.13}] 12.81
    side_rect m2 [expr {$sink_runner - 0.2}] 12.45 [expr {$vb_buf_x + 0.24}] 12.95
    side_rect via2 [expr {$vb_buf_x - 0.14}] 12.56 [expr {$vb_buf_x + 0.14}] 12.84
}

# VB_BUF
# one metal3 line joins both sink gates and leaves through the bottom edge
rect m3 [expr {$vb_buf_x - 0.3}] 0 [expr {$vb_buf_x + 0.3}] [expr {$y_mid + 13.0}]
pin vb_buf metal3 [expr {$vb_buf_x - 0.3}] 0 [expr {$vb_buf_x + 0.3}] 0.6 6

# VDD
# The two rails are joined on metal3 along the left edge.
rect m3 0 0 0.8 [expr {2.0 * $y_mid}]
pin vdd metal1 1.0 [expr {2.0 * $y_mid - 2.0}] 3.0 [expr {2.0 * $y_mid}] 1

# SAVE
select top cell
writeall force
puts "$cell_name bounding box: [lmap value [box values] {magic::i2u $value}] um"
gds write $cell_name
quit -noprompt
