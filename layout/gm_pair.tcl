# tank MIM side in um (XCtank_p, XCtank_n)
set tank_cap_um 8.5

# HELPERS

source [file join [file dirname [info script]] common.tcl]

# Square cut of the given size at a centre point.
proc cut {layer cx cy size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}

proc note {name layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
}

# Start from an empty cell, because loading the last run's cell would also load its devices.
file delete -force gm_pair.mag
load gm_pair -silent
box values 0 0 0 0

# FLOORPLAN
# The cell is mirrored about y_mid, the line between the two tank buses.
set y_pair 14.6                         ;# pair row centre
set row_step 10.4                       ;# pair row centre to cascode row centre
set y_cas [expr {$y_pair + $row_step}]
set t [expr {$y_pair + 4.0}]            ;# pair diffusion top
set u [expr {$y_cas + 4.0}]             ;# cascode diffusion top
set y_mid [expr {$u + 2.8}]
set height [expr {2.0 * $y_mid}]
set rail_top 3.0

# INPUT CAPACITORS
# Three 25.7 um units a side in a row, p above y_mid and n below.
set cin_side 25.7
set cin_width [expr {$cin_side + 1.86}]
set cin_height [expr {$cin_side + 0.4}]
set cin_left 3.0
set cin_gap 1.2
set cin_right [expr {$cin_left + 3 * $cin_width + 2 * $cin_gap}]
foreach side {p n} sign {1 -1} {
    set cy [expr {$y_mid + $sign * (0.6 + $cin_height / 2.0)}]
    for {set unit 1} {$unit <= 3} {incr unit} {
        set cx [expr {$cin_left + $cin_width / 2.0 + ($unit - 1) * ($cin_width + $cin_gap)}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCin_${side}$unit w $cin_side l $cin_side
        centre XCin_${side}$unit $cx $cy

        # top plate stub out past the bottom plate's m4 strip
        set plate_x [expr {$cx - 0.73}]
        set plate_edge [expr {$cy + $sign * ($cin_side / 2.0 - 2.0)}]
        set bus_edge [expr {$y_mid + $sign * 28.0}]
        rect m4 [expr {$plate_x - 1.5}] [expr {min($plate_edge, $bus_edge)}] \
            [expr {$plate_x + 1.5}] [expr {max($plate_edge, $bus_edge)}]

        # bottom plates joined
        if {$unit < 3} {
            rect m3 [expr {$cx + $cin_width / 2.0 - 0.1}] [expr {$cy - $cin_height / 2.0}] \
                [expr {$cx + $cin_width / 2.0 + $cin_gap + 0.1}] [expr {$cy + $cin_height / 2.0}]
        }
    }

    # rf bus on m4 with its pin on m3 at the left edge
    set y0 [expr {$y_mid + $sign * 27.0}]
    set y1 [expr {$y_mid + $sign * 28.0}]
    rect m4 0.1 [expr {min($y0, $y1)}] [expr {$cin_right - 14.0}] [expr {max($y0, $y1)}]
    rect m3 0 [expr {min($y0, $y1)}] 1.0 [expr {max($y0, $y1)}]
    cut via3 0.55 [expr {($y0 + $y1) / 2.0}] 0.6
    pin rf_$side metal3 0 [expr {min($y0, $y1)}] 1.0 [expr {max($y0, $y1)}] [expr {$side eq "p" ? 1 : 2}]
}

# PAIR AND CASCODE ARRAY
# Groups of five 8 um fingers, p n n p p n n p p n n p, the cascode groups above the pair
# groups. Every group has a same-side neighbour or an array end, and the gate runner sits in
# that gap. The drain regions of pair and cascode line up, so each drain strap is a straight
# 2.4 um of metal1 and the drain buses carry only the mismatch between groups.
set pitch 0.48
set nf 5
set span [expr {$nf * $pitch}]
set sides {p n n p p n n p p n n p}
set ring_left [expr {$cin_right + 9.0}]
set first_region [expr {$ring_left + 0.7 + $pitch}]

set left {}
set x $first_region
set previous ""
foreach side $sides {
    if {$previous ne ""} {
        set x [expr {$x + $span + ($side eq $previous ? 2 * $pitch : 1.5 * $pitch)}]
    }
    lappend left $x
    set previous $side
}
set last [expr {[llength $sides] - 1}]
set ring_right [expr {[lindex $left $last] + $span + $pitch + 0.7}]

# Gate runner of each group: array ends and same-side gaps.
set runner {}
set count [dict create p 0 n 0]
for {set group 0} {$group <= $last} {incr group} {
    set xl [lindex $left $group]
    set side [lindex $sides $group]
    if {$group == 0} {
        lappend runner [expr {$xl - $pitch}]
    } elseif {$group == $last} {
        lappend runner [expr {$xl + $span + $pitch}]
    } elseif {[lindex $sides [expr {$group - 1}]] eq $side} {
        lappend runner [expr {$xl - $pitch}]
    } else {
        lappend runner [expr {$xl + $span + $pitch}]
    }
}

# Buses on metal2. The gate buses run under the pair row, the drain and vb_cas buses between
# the rows, the tank buses above the cascode row.
set bus_gate_p [expr {$y_pair - 4.9}]
set bus_gate_n [expr {$y_pair - 5.4}]
set bus_drain_p [expr {$t + 0.70}]
set bus_drain_n [expr {$t + 1.20}]
set bus_cas [expr {$t + 1.70}]
set array_right [expr {$ring_right - 0.3}]

# tank buses 1.5 um wide for 3.5 mA at the kit's 2.8 mA/um (met1 and met2 at 90 C)
set tank_n_bus [list [expr {$u + 0.8}] [expr {$u + 2.3}]]
set tank_p_bus [list [expr {$u + 3.3}] [expr {$u + 4.8}]]

for {set group 0} {$group <= $last} {incr group} {
    set xl [lindex $left $group]
    set xc [expr {$xl + $span / 2.0}]
    set side [lindex $sides $group]
    set xr [lindex $runner $group]
    dict incr count $side
    set index $side[dict get $count $side]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMpair_$index w 8 l 0.15 nf $nf guard 0 viagate 0 \
        viasrc -30
    centre XMpair_$index $xc $y_pair
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMcas_$index w 8 l 0.15 nf $nf guard 0 viagate 0 \
        viasrc +30
    centre XMcas_$index $xc $y_cas

    # gate straps on li over the poly contacts, out to the runner
    foreach row [list $y_pair $y_cas] {
        set top0 [expr {$xc - 0.645}]
        set top1 [expr {$xc + 0.645}]
        set bottom0 [expr {$xc - 1.125}]
        set bottom1 [expr {$xc + 1.125}]
        rect li [expr {min($top0, $xr - 0.085)}] [expr {$row + 4.19}] \
            [expr {max($top1, $xr + 0.085)}] [expr {$row + 4.36}]
        rect li [expr {min($bottom0, $xr - 0.085)}] [expr {$row - 4.36}] \
            [expr {max($bottom1, $xr + 0.085)}] [expr {$row - 4.19}]
        rect mcon [expr {$xr - 0.085}] [expr {$row + 4.19}] [expr {$xr + 0.085}] [expr {$row + 4.36}]
        rect mcon [expr {$xr - 0.085}] [expr {$row - 4.36}] [expr {$xr + 0.085}] [expr {$row - 4.19}]
    }

    # runners on metal1 and their vias to the gate buses
    set bus [expr {$side eq "p" ? $bus_gate_p : $bus_gate_n}]
    rect m1 [expr {$xr - 0.13}] [expr {$bus - 0.16}] [expr {$xr + 0.13}] [expr {$y_pair + 4.42}]
    cut via1 $xr $bus 0.26
    rect m1 [expr {$xr - 0.13}] [expr {$bus_cas - 0.16}] [expr {$xr + 0.13}] [expr {$y_cas + 4.42}]
    cut via1 $xr $bus_cas 0.26

    # Regions 1, 3 and 5 are the drain between pair and cascode, 0, 2 and 4 are vss below and
    # the tank above.
    for {set region 0} {$region <= $nf} {incr region} {
        set xd [expr {$xl + $region * $pitch}]
        if {$region % 2} {
            rect m1 [expr {$xd - 0.13}] [expr {$t - 0.1}] [expr {$xd + 0.13}] [expr {$y_cas - 3.9}]
            cut via1 $xd [expr {$side eq "p" ? $bus_drain_p : $bus_drain_n}] 0.26
        } else {
            rect m1 [expr {$xd - 0.115}] [expr {$y_pair - 6.2}] [expr {$xd + 0.115}] [expr {$y_pair - 3.9}]
            # tank_p straps narrow where they pass under the tank_n bus
            set bus [expr {$side eq "p" ? $tank_p_bus : $tank_n_bus}]
            if {$side eq "p"} {
                set neck [expr {[lindex $tank_n_bus 0] - 0.2}]
                rect m1 [expr {$xd - 0.16}] [expr {$u - 0.5}] [expr {$xd + 0.16}] $neck
                rect m1 [expr {$xd - 0.1}] $neck [expr {$xd + 0.1}] [lindex $bus 0]
            }
            rect m1 [expr {$xd - 0.16}] [expr {$side eq "p" ? [lindex $bus 0] : $u - 0.5}] \
                [expr {$xd + 0.16}] [lindex $bus 1]
            rect via1 [expr {$xd - 0.13}] [expr {[lindex $bus 0] + 0.1}] \
                [expr {$xd + 0.13}] [expr {[lindex $bus 1] - 0.1}]
        }
    }
}

set array_left [expr {$ring_left + 0.9}]
rect m2 $array_left [expr {$bus_drain_p - 0.15}] $array_right [expr {$bus_drain_p + 0.15}]
rect m2 $array_left [expr {$bus_drain_n - 0.15}] $array_right [expr {$bus_drain_n + 0.15}]
note drain_p metal2 $array_left [expr {$bus_drain_p - 0.15}] [expr {$array_left + 0.3}] [expr {$bus_drain_p + 0.15}]
note drain_n metal2 $array_left [expr {$bus_drain_n - 0.15}] [expr {$array_left + 0.3}] [expr {$bus_drain_n + 0.15}]
rect m2 [expr {$cin_right + 0.5}] [expr {$bus_gate_p - 0.15}] $array_right [expr {$bus_gate_p + 0.15}]
rect m2 [expr {$cin_right - 1.5}] [expr {$bus_gate_n - 0.15}] $array_right [expr {$bus_gate_n + 0.15}]
rect m2 [expr {$cin_right + 7.2}] [expr {$bus_cas - 0.15}] $array_right [expr {$bus_cas + 0.15}]
note gate_p metal2 [expr {$ring_left + 0.2}] [expr {$bus_gate_p - 0.15}] [expr {$ring_left + 0.5}] [expr {$bus_gate_p + 0.15}]
note gate_n metal2 [expr {$ring_left + 0.2}] [expr {$bus_gate_n - 0.15}] [expr {$ring_left + 0.5}] [expr {$bus_gate_n + 0.15}]

# GUARD RING
# p+ ring round both rows, strapped on metal1 into the vss bus along its bottom side
set ring_bottom [expr {$y_pair - 6.5}]
set ring_top [expr {$u + 5.4}]
box values [grid $ring_left]um [grid $ring_bottom]um [grid $ring_right]um [grid $ring_top]um
sky130::subconn_guard_draw
rect mcon [expr {$ring_left + 0.4}] [expr {$ring_bottom - 0.085}] [expr {$ring_right - 0.4}] [expr {$ring_bottom + 0.085}]

# VSS
# Rail along the bottom edge and the array's vss bus, 3 um for 7 mA at 2.8 mA/um.
set tank_width [expr {$tank_cap_um + 1.86}]
set tank_height [expr {$tank_cap_um + 0.4}]
set tank_left [expr {$ring_right + 1.0}]
set tank_right [expr {$tank_left + $tank_width}]
set cell_right [expr {$tank_right + 1.0}]
rect m1 0 0 $cell_right $rail_top
rect m1 [expr {$ring_left - 0.3}] 0 [expr {$ring_right + 0.3}] [expr {$y_pair - 6.12}]
pin vss metal1 0 0 $cell_right $rail_top 7

# GATE NETWORK
# gate_p comes down from the upper capacitor row on metal3, gate_n meets the lower row with via2
set gate_p_x [expr {$cin_right + 0.9}]
rect m3 [expr {$cin_right - 0.5}] [expr {$y_mid + 1.0}] [expr {$gate_p_x + 0.4}] [expr {$y_mid + 3.0}]
rect m3 [expr {$gate_p_x - 0.4}] [expr {$bus_gate_p - 0.25}] [expr {$gate_p_x + 0.4}] [expr {$y_mid + 3.0}]
cut via2 $gate_p_x $bus_gate_p 0.28
cut via2 [expr {$cin_right - 1.0}] $bus_gate_n 0.28

# Gate resistors, gate head down to the buses, vb_gm head up.
set y_res [expr {$y_pair + 2.3}]
set res_p_x [expr {$cin_right + 2.8}]
set res_n_x [expr {$cin_right + 5.6}]
foreach side {p n} x [list $res_p_x $res_n_x] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRg_$side l 9.5
    centre XRg_$side $x $y_res
    cut via1 $x [expr {$y_res - 5.1}] 0.26
}
rect m2 [expr {$res_p_x - 0.2}] [expr {$bus_gate_p - 0.15}] [expr {$res_p_x + 0.2}] [expr {$y_res - 4.9}]
rect m2 [expr {$res_n_x - 0.2}] [expr {$y_res - 6.65}] [expr {$res_n_x + 0.2}] [expr {$y_res - 4.9}]
cut via2 $res_n_x [expr {$y_res - 6.4}] 0.28
rect m3 [expr {$res_n_x - 0.3}] [expr {$bus_gate_n - 0.25}] [expr {$res_n_x + 0.3}] [expr {$y_res - 6.15}]
cut via2 $res_n_x $bus_gate_n 0.28

# vb_gm joins the upper heads and leaves on metal3 through the bottom edge
set vb_gm_x [expr {($res_p_x + $res_n_x) / 2.0}]
rect m1 [expr {$res_p_x - 0.295}] [expr {$y_res + 5.0}] [expr {$res_n_x + 0.295}] [expr {$y_res + 6.5}]
cut via1 $vb_gm_x [expr {$y_res + 5.3}] 0.26
rect m2 [expr {$vb_gm_x - 0.2}] [expr {$y_res + 5.1}] [expr {$vb_gm_x + 0.2}] [expr {$y_res + 6.5}]
cut via2 $vb_gm_x [expr {$y_res + 6.25}] 0.28
rect m3 [expr {$vb_gm_x - 0.3}] 0 [expr {$vb_gm_x + 0.3}] [expr {$y_res + 6.45}]
pin vb_gm metal3 [expr {$vb_gm_x - 0.3}] 0 [expr {$vb_gm_x + 0.3}] 0.6 5

# vb_cas leaves on metal3 through the bottom edge
set vb_cas_x [expr {$cin_right + 7.5}]
cut via2 $vb_cas_x $bus_cas 0.28
rect m3 [expr {$vb_cas_x - 0.3}] 0 [expr {$vb_cas_x + 0.3}] [expr {$bus_cas + 0.25}]
pin vb_cas metal3 [expr {$vb_cas_x - 0.3}] 0 [expr {$vb_cas_x + 0.3}] 0.6 6

# TANK
# The buses run straight to the right edge. Each tank MIM hangs off its bus by the same via
# stack, tank_p above y_mid and tank_n below, so both tank routes are equal.
foreach side {p n} sign {1 -1} bus [list $tank_p_bus $tank_n_bus] {
    set y0 [lindex $bus 0]
    set y1 [lindex $bus 1]
    rect m2 [expr {$ring_left + 0.2}] $y0 $cell_right $y1
    pin tank_$side metal2 [expr {$cell_right - 0.5}] $y0 $cell_right $y1 [expr {$side eq "p" ? 3 : 4}]

    set cx [expr {$tank_left + $tank_width / 2.0}]
    set cy [expr {$y_mid + $sign * (3.5 + $tank_height / 2.0)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCtank_$side w $tank_cap_um l $tank_cap_um
    centre XCtank_$side $cx $cy

    set plate_x [expr {$cx - 0.73}]
    rect m3 [expr {$plate_x - 1.0}] $y0 [expr {$plate_x + 1.0}] $y1
    cut via2 [expr {$plate_x - 0.5}] [expr {($y0 + $y1) / 2.0}] 0.28
    cut via3 [expr {$plate_x + 0.5}] [expr {($y0 + $y1) / 2.0}] 0.32
    set reach [expr {$y_mid + $sign * 5.0}]
    rect m4 [expr {$plate_x - 1.0}] [expr {min($y0, $reach)}] [expr {$plate_x + 1.0}] [expr {max($y1, $reach)}]
}

# bottom plates of both tank MIMs to the rail
set vss_x0 [expr {$tank_right - 0.1}]
set vss_x1 [expr {$tank_right + 0.7}]
rect m3 $vss_x0 1.0 $vss_x1 [expr {$y_mid + 3.5 + $tank_height}]
rect m2 $vss_x0 1.0 $vss_x1 2.6
rect via2 [expr {$vss_x0 + 0.1}] 1.9 [expr {$vss_x1 - 0.1}] 2.4
rect via1 [expr {$vss_x0 + 0.1}] 1.2 [expr {$vss_x1 - 0.1}] 1.6

# SAVE
select top cell
writeall force
gds write gm_pair
quit -noprompt
