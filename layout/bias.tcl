# Metal carries at most 1 mA per um of width. The largest branch current (vb_lo in HL,
# 0.17 mA) runs on 0.26 um of metal2, and the rails are 3 um of metal1 for about 0.6 mA.

# HELPERS

source [file join [file dirname [info script]] common.tcl]

# Vias with their metal enclosures drawn around the centre point.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}

# Generator instance moved so that its bounding box starts at x0 and its bottom (or top) at y.
proc place {name gen x0 y edge args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set bounds [box values]
    set width [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
    set height [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    set y0 [expr {$edge eq "top" ? $y - $height : $y}]
    move to [grid $x0]um [grid $y0]um
    select clear
    return [list [grid $x0] [grid $y0] [grid [expr {$x0 + $width}]] [grid [expr {$y0 + $height}]]]
}

# Routing requests, drawn once the channel lanes are known.
set stubs {}       ;# net x y, a metal2 run from (x, y) to the net's lane
set risers {}      ;# net x, a metal4 run from the lane up to the net's MIM
proc stub {net x y} {
    global stubs
    lappend stubs [list $net [grid $x] [grid $y]]
}

# One MOS device. Stripe k is a source for even k and a drain for odd k. side is +1 for the
# NMOS row under the channel and -1 for the PMOS row above it.
proc mos {name gen w l nf x0 y edge source drain gate rail rail_y} {
    set side [expr {$edge eq "bottom" ? 1 : -1}]
    set guard [expr {$side > 0 ? "viagb" : "viagt"}]
    lassign [place $name $gen $x0 $y $edge w $w l $l nf $nf $guard 100] bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {($by0 + $by1) / 2.0}]
    set pitch [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]
    if {$nf > 1} {
        set y_source [expr {$cy - $side * $w / 4.0}]
        set y_drain [expr {$cy + $side * $w / 4.0}]
    } else {
        set y_source $cy
        set y_drain $cy
    }

    # guard ring to its rail
    set guard_edge [expr {$side > 0 ? $by0 + 0.3 : $by1 - 0.36}]
    rect metal1 [expr {$cx - 0.3}] $guard_edge [expr {$cx + 0.3}] $rail_y

    # drains
    for {set k 1} {$k <= $nf} {incr k 2} {
        via1 [expr {$first + $k * $pitch}] $y_drain
    }
    if {$nf > 1} {
        rect metal2 [expr {$first + $pitch - 0.13}] [expr {$y_drain - 0.165}] \
            [expr {$last - $pitch + 0.13}] [expr {$y_drain + 0.165}]
    }
    stub $drain [expr {$first + $pitch}] $y_drain

    # sources
    for {set k 0} {$k <= $nf} {incr k 2} {
        via1 [expr {$first + $k * $pitch}] $y_source
    }
    set source_end [expr {$nf % 2 == 0 ? $last : $last - $pitch}]
    if {$source eq $rail} {
        if {$nf > 1} {
            rect metal2 [expr {$first - 0.13}] [expr {$y_source - 0.165}] \
                [expr {$source_end + 0.13}] [expr {$y_source + 0.165}]
        }
        rect metal2 [expr {$first - 0.13}] $y_source [expr {$first + 0.13}] $rail_y
        via1 $first $rail_y
    } elseif {$nf > 1} {
        # A source bar that leaves for the channel passes the drain bar outside the device.
        set x_out [expr {$bx0 - 0.5}]
        rect metal2 [expr {$x_out - 0.13}] [expr {$y_source - 0.165}] \
            [expr {$source_end + 0.13}] [expr {$y_source + 0.165}]
        stub $source $x_out $y_source
    } else {
        stub $source $first $y_source
    }

    # gates: a bar on the channel side, taken out past the right edge
    set g0 [expr {$cy + $side * ($w / 2.0 + 0.16)}]
    set g1 [expr {$cy + $side * ($w / 2.0 + 0.435)}]
    rect metal1 [expr {$first - 0.1}] $g0 [expr {$bx1 + 0.65}] $g1
    set x_gate [expr {$bx1 + 0.4}]
    via1 $x_gate [expr {($g0 + $g1) / 2.0}]
    stub $gate $x_gate [expr {($g0 + $g1) / 2.0}]
    if {$l < 0.2} {
        # Short fingers alternate their gate contacts, and a lone contact is under the metal1
        # area rule, so the far row gets a bar and a link too.
        set h0 [expr {$cy - $side * ($w / 2.0 + 0.16)}]
        set h1 [expr {$cy - $side * ($w / 2.0 + 0.435)}]
        rect metal1 [expr {$first - 0.1}] $h0 [expr {$last + 0.49}] $h1
        rect metal1 [expr {$last + 0.29}] $h1 [expr {$last + 0.49}] $g1
    }
    return $bx1
}

# One res_high_po unit, standing, with a ptap guard ring. Returns the box and both pad centres.
proc resistor {name w l x0 y} {
    set gen [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format "%.2f" $w]]]
    lassign [place $name $gen $x0 $y bottom w $w l $l viagb 100] bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {($by0 + $by1) / 2.0}]
    rect metal1 [expr {$cx - 0.3}] [expr {$by0 + 0.3}] [expr {$cx + 0.3}] 1.5
    return [list $bx0 $bx1 $cx [expr {$cy + $l / 2.0 + 1.0}] [expr {$cy - $l / 2.0 - 1.0}]]
}

# Start from an empty cell, because loading the last run's cell would also load its devices.
file delete -force bias.mag
load bias -silent
box values 0 0 0 0

# FLOORPLAN
set vss_y 1.5                          ;# centre of the vss rail, 0 to 3 um
set nmos_y 5.0                         ;# bottom of the NMOS row
set lane_y0 19.0                       ;# lowest channel lane
set lane_pitch 1.0
set pmos_top 62.0                      ;# top of the PMOS row
set vdd_y [expr {$pmos_top + 2.5}]     ;# centre of the vdd rail
set mim_y [expr {$vdd_y + 3.0}]        ;# bottom of the MIM row
set gap 1.2                            ;# between NMOS instances
set pgap 1.6                           ;# between n-wells

# PMOS MIRROR ROW
# Every leg is 8 um by 1 um fingers, the reference diodes first and each leg above the
# replica it feeds.
set x 1.0
foreach {name nf drain gate} {
    XMp_ref 12 pgate pgate
    XMp_ref_step 12 pgate_step pgate_step
} {
    set x [expr {[mos $name sky130_fd_pr__pfet_01v8 8 1 $nf $x $pmos_top top vdd $drain $gate vdd $vdd_y] + $pgap}]
}
set p_logic $x
foreach {name drain gate} {
    XMp_inv_gm1 mode_gm_b mode_gm
    XMp_inv_gm2 mode_gm_on mode_gm_b
    XMp_off_gm gate_gm_step mode_gm_on
    XMp_inv_quad1 mode_quad_b mode_quad
    XMp_inv_quad2 mode_quad_on mode_quad_b
    XMp_off_quad gate_quad_step mode_quad_on
} {
    set x [expr {[mos $name sky130_fd_pr__pfet_01v8 1 0.15 1 $x $pmos_top top vdd $drain $gate vdd $vdd_y] + $pgap}]
}
# The legs start 1 um further right, so the pgate run of XMp_gm clears the mode_quad_on run
# of the pass switch below it.
set x [expr {$x + 1.0}]
set p_gm $x
foreach {name nf drain gate} {
    XMp_gm 16 vb_gm pgate
    XMp_gm_step 12 vb_gm gate_gm_step
    XMp_cas 12 vb_cas pgate
    XMp_sink 6 vb_sink pgate
    XMp_sink_step 6 vb_sink gate_quad_step
    XMp_lo 22 vb_lo pgate
    XMp_lo_step 18 vb_lo gate_quad_step
    XMp_buf 6 vb_buf pgate
    XMp_buf_step 6 vb_buf gate_quad_step
} {
    set p_start($name) $x
    set x [expr {[mos $name sky130_fd_pr__pfet_01v8 8 1 $nf $x $pmos_top top vdd $drain $gate vdd $vdd_y] + $pgap}]
}
set p_right $x

# NMOS ROW
# The pin runs for iref, mode_gm and mode_quad come up at its left end.
set pin_x(iref) 1.0
set pin_x(mode_gm) 1.8
set pin_x(mode_quad) 2.6
set x 4.0
foreach {name drain} {XMn_ref iref XMn_copy pgate XMn_copy_step pgate_step} {
    set x [expr {[mos $name sky130_fd_pr__nfet_01v8 5 4 4 $x $nmos_y bottom vss $drain iref vss $vss_y] + $gap}]
}
foreach {name w source drain gate} {
    XMn_inv_gm1 0.5 vss mode_gm_b mode_gm
    XMn_inv_gm2 0.5 vss mode_gm_on mode_gm_b
    XMn_pass_gm 2 pgate_step gate_gm_step mode_gm_on
    XMn_inv_quad1 0.5 vss mode_quad_b mode_quad
    XMn_inv_quad2 0.5 vss mode_quad_on mode_quad_b
    XMn_pass_quad 2 pgate_step gate_quad_step mode_quad_on
} {
    set x [expr {[mos $name sky130_fd_pr__nfet_01v8 $w 0.15 1 $x $nmos_y bottom $source $drain $gate vss $vss_y] + $gap}]
}

# pair and cascode replicas under the vb_gm legs
set x [expr {max($x, $p_start(XMp_gm))}]
set x [expr {[mos XMn_pair_rep sky130_fd_pr__nfet_01v8_lvt 8 0.15 1 $x $nmos_y bottom vss rep_drain vb_gm vss $vss_y] + $gap + 0.6}]
set x [expr {[mos XMn_cas_rep sky130_fd_pr__nfet_01v8_lvt 8 0.15 8 $x $nmos_y bottom rep_drain vb_gm vb_cas vss $vss_y] + $gap}]

# vb_cas generator and its diode foot
set x [expr {max($x, $p_start(XMp_cas))}]
set x [expr {[mos XMn_cas_gen sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 $x $nmos_y bottom cas_foot vb_cas vb_cas vss $vss_y] + $gap}]
set x [expr {[mos XMn_cas_foot sky130_fd_pr__nfet_01v8_lvt 8 0.15 8 $x $nmos_y bottom vss cas_foot cas_foot vss $vss_y] + $gap}]

# sink replica and its cascode
set x [expr {max($x, $p_start(XMp_sink))}]
set x [expr {[mos XMn_sink_rep sky130_fd_pr__nfet_01v8 10 0.5 1 $x $nmos_y bottom vss sink_drain vb_sink vss $vss_y] + $gap}]
set x [expr {[mos XMn_sink_cas sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 $x $nmos_y bottom sink_drain vb_sink vb_cas vss $vss_y] + $gap}]

# switch replica and its divider, seven units in a serpentine
set x [expr {max($x, $p_start(XMp_lo) + 1.0)}]
set x [expr {[mos XMn_lo_rep sky130_fd_pr__nfet_01v8_lvt 5 0.15 1 $x $nmos_y bottom vss vb_lo lo_gate vss $vss_y] + $gap}]
set units {XRlo_top1 XRlo_top2 XRlo_bot1 XRlo_bot2 XRlo_bot3 XRlo_bot4 XRlo_bot5}
set index 0
foreach unit $units {
    lassign [resistor $unit 0.69 18 $x $nmos_y] r0 r1 rx($index) top($index) bottom($index)
    set x [expr {$r1 + 0.4}]
    incr index
}
foreach {a b} {0 1 2 3 4 5} {
    rect metal1 [expr {$rx($a) - 0.29}] [expr {$bottom($a) - 0.25}] [expr {$rx($b) + 0.29}] [expr {$bottom($a) + 0.25}]
}
foreach {a b} {1 2 3 4 5 6} {
    rect metal1 [expr {$rx($a) - 0.29}] [expr {$top($a) - 0.25}] [expr {$rx($b) + 0.29}] [expr {$top($a) + 0.25}]
}
via1 $rx(0) $top(0)
stub vb_lo $rx(0) $top(0)
via1 $rx(1) $top(1)
stub lo_gate $rx(1) $top(1)
rect metal1 [expr {$rx(6) - 0.29}] $bottom(6) [expr {$rx(6) + 0.29}] $vss_y
set x [expr {$x + $gap}]

# follower sink replica and its cascode
set x [expr {max($x, $p_start(XMp_buf))}]
set x [expr {[mos XMn_buf_rep sky130_fd_pr__nfet_01v8 10 0.5 1 $x $nmos_y bottom vss buf_drain vb_buf vss $vss_y] + $gap}]
set x [expr {[mos XMn_buf_cas sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 $x $nmos_y bottom buf_drain vb_buf vb_cas vss $vss_y] + $gap}]
set n_right $x

# DECOUPLING
# Five 30 um units in a row with their bottom plates joined on metal3. Each top plate takes
# its line up from the channel on metal4 and goes on to a metal3 pin at the top edge.
set mim_pitch 32.5
set mim_x0 2.0
set index 0
foreach {name net} {XCd_gm vb_gm XCd_cas vb_cas XCd_lo vb_lo XCd_sink vb_sink XCd_buf vb_buf} {
    set mx [expr {$mim_x0 + $index * $mim_pitch}]
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $mx $mim_y bottom w 30 l 30] c0 c1 c2 c3
    set mcx [expr {($c0 + $c2) / 2.0}]
    set mcy [expr {($c1 + $c3) / 2.0}]
    set riser_x($net) [expr {$mcx - 1.0}]
    lappend risers [list $net $riser_x($net) [expr {$mcy - 14.0}]]
    set plate_top($net) [expr {$mcy + 14.0}]
    if {$index > 0} {
        rect metal3 [expr {$c0 - 0.7}] $c1 $c0 $c3
    }
    set mim_right $c2
    set strap_x [expr {$mcx + 15.67}]
    set strap_y [expr {$mcy - 15.14}]
    set mim_top $c3
    incr index
}

# CELL SIZE
set width [grid [expr {max($p_right, $n_right, $mim_right + 2.0) + 1.0}]]
set height [grid [expr {$mim_top + 3.5}]]

# RAILS
rect metal1 0 0 $width 3.0
rect metal1 0 [expr {$vdd_y - 1.5}] $width [expr {$vdd_y + 1.5}]

# vss up to the MIM bottom plates, down the last plate's metal4 strap
rect metal4 [expr {$strap_x - 0.24}] $vss_y [expr {$strap_x + 0.24}] [expr {$strap_y + 0.5}]
via3 $strap_x $vss_y
via2 $strap_x $vss_y
via1 $strap_x $vss_y
rect metal3 [expr {$strap_x - 0.35}] [expr {$vss_y - 0.35}] [expr {$strap_x + 0.35}] [expr {$vss_y + 0.35}]

# CHANNEL
# Each net gets a lane segment over the span of its connections. Segments share a lane where
# their spans are apart.
foreach entry $stubs {
    lassign $entry net ex
    lappend reach($net) $ex
}
foreach entry $risers {
    lassign $entry net ex
    lappend reach($net) $ex
}
foreach net {iref mode_gm mode_quad} {
    lappend reach($net) $pin_x($net)
}
set spans {}
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    lappend spans [list $net [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
}
set lane_end {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net sx0 sx1
    set chosen -1
    for {set k 0} {$k < [llength $lane_end]} {incr k} {
        if {[lindex $lane_end $k] < $sx0 - 0.8} {
            set chosen $k
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $lane_end]
        lappend lane_end $sx1
    } else {
        lset lane_end $chosen $sx1
    }
    set lane($net) [expr {$lane_y0 + $chosen * $lane_pitch}]
    rect metal3 $sx0 [expr {$lane($net) - 0.25}] $sx1 [expr {$lane($net) + 0.25}]
}
set lane_top [expr {$lane_y0 + ([llength $lane_end] - 1) * $lane_pitch}]
puts "bias: [llength $lane_end] lanes up to y = $lane_top"

# metal2 runs from every terminal to its lane
# Two runs of one net that land close together share one via2.
set runs {}
foreach entry $stubs {
    lassign $entry net ex ey
    set ly $lane($net)
    rect metal2 [expr {$ex - 0.13}] $ey [expr {$ex + 0.13}] $ly
    set shared ""
    foreach placed [array names landed] {
        lassign [split $placed ,] pnet px
        if {$pnet eq $net && abs($px - $ex) < 0.7} {set shared $px}
    }
    if {$shared eq ""} {
        via2 $ex $ly
        set landed($net,$ex) 1
    } else {
        rect metal2 $ex [expr {$ly - 0.19}] $shared [expr {$ly + 0.19}]
    }
    lappend runs [list $net $ex [expr {min($ey, $ly)}] [expr {max($ey, $ly)}]]
}
foreach net {iref mode_gm mode_quad} {
    set ex $pin_x($net)
    rect metal2 [expr {$ex - 0.2}] 0 [expr {$ex + 0.2}] $lane($net)
    via2 $ex $lane($net)
    lappend runs [list $net $ex 0 $lane($net)]
}

# Two runs of different nets side by side would short or break spacing, so name any.
set count [llength $runs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $runs $i] na xa ya0 ya1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $runs $j] nb xb yb0 yb1
        if {$na ne $nb && abs($xa - $xb) < 0.41 && $ya0 < $yb1 + 0.3 && $yb0 < $ya1 + 0.3} {
            puts "bias: ERROR runs of $na and $nb meet at x = $xa and $xb, y $ya0 to $ya1 and $yb0 to $yb1"
        }
    }
}

# metal4 risers to the MIM top plates, then the pins above
foreach entry $risers {
    lassign $entry net ex ey
    via3 $ex $lane($net)
    rect metal4 [expr {$ex - 0.25}] $lane($net) [expr {$ex + 0.25}] $ey
    set stub_top [expr {$plate_top($net) + 3.2}]
    rect metal4 [expr {$ex - 0.25}] $plate_top($net) [expr {$ex + 0.25}] $stub_top
    via3 $ex [expr {$stub_top - 0.2}]
    rect metal3 [expr {$ex - 0.25}] [expr {$stub_top - 0.4}] [expr {$ex + 0.25}] $height
}

# PORTS
pin vdd metal1 0 [expr {$vdd_y - 1.5}] 2.0 [expr {$vdd_y + 1.5}] 1
pin vss metal1 0 0 2.0 3.0 2
set index 3
foreach net {iref mode_gm mode_quad} {
    set ex $pin_x($net)
    pin $net metal2 [expr {$ex - 0.2}] 0 [expr {$ex + 0.2}] 0.4 $index
    incr index
}
foreach net {vb_gm vb_cas vb_lo vb_sink vb_buf} {
    set ex $riser_x($net)
    pin $net metal3 [expr {$ex - 0.25}] [expr {$height - 0.4}] [expr {$ex + 0.25}] $height $index
    incr index
}
puts "bias: box 0 0 $width $height"

# SAVE
select top cell
save bias
gds write bias
quit -noprompt
