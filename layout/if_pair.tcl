# MIRROR ROW
# XMCT on the left and XMT with its middle finger on the axis, then XQRN and XMR, whose
# sources share the rail with the tail's, all on one NGATE bar. The switches that pass NBIAS to
# NGATE sit in the logic rows right below XMR.
proc if_amp::draw_mirror_row {} {
    variable tail_width
    variable tail_length
    variable tail_fingers
    variable cmfb_tail_fingers
    set pitch [stripe_pitch $tail_length]
    set bottom 20.2
    set total [expr {$cmfb_tail_fingers + $tail_fingers}]
    set mirror [mos_cell nmos $tail_width $tail_length $total top]
    set mirror_short [mos_cell nmos $tail_width $tail_length 5 top]
    load if_amp

    set x0 [expr {-($cmfb_tail_fingers + $tail_fingers / 2.0) * $pitch}]
    set short 28.6
    if {$x0 + ($total + 2) * $pitch > $short + 1e-6} {
        error "the mirror row runs into XQRN and XMR at x = $short"
    }
    device $mirror XMCT_XMT $x0 $bottom
    set nets {}
    for {set s 0} {$s <= $total} {incr s} {
        if {$s % 2 == 0} {
            lappend nets VSS
        } else {
            lappend nets [expr {$s < $cmfb_tail_fingers ? "CTAIL" : "TAIL"}]
        }
    }
    stripes $x0 $pitch $bottom $tail_width $nets {VSS 19.6} {CTAIL 21.7 TAIL 21.19}
    hline metal2 -27.87 -26.85 21.7                    ;# CTAIL on to the error pair
    device $mirror_short XQRN_XMR $short $bottom
    stripes $short $pitch $bottom $tail_width {VSS PBRET VSS PBRET VSS PBIAS} {VSS 19.6} \
        {PBRET 21.7 PBIAS 21.7}
    rect metal1 [expr {$x0 + 0.21}] 22.34 34.2 22.64  ;# NGATE

    # NGATE AND NBIAS
    # NGATE from the bar down to XSGD, XSGN and XSGP, NBIAS from XSGN and XSGP to its track
    riser 31.51 15.75 22.49 2 1
    riser 34.0 10.26 22.49 2 1
    stack 34.0 15.75 2 3
    riser 34.51 10.26 15.75 2 2
    stack 34.51 14.82 2 3
}

# PAIR ROW
# XM1 (A) and XM2 (B) in units of two fingers, each with its drain in the middle. Their sources
# differ, so every change from A to B breaks the diffusion, and units of one device that meet
# share a source stripe. The axis falls on such a break. Metal2 tracks over the diffusion carry
# the sources and drains along the whole row.
namespace eval if_amp {
    # offset from the diffusion's bottom and width (um); the sources lie between the drains, so
    # that IFP and IFN meet no long parallel run
    variable pair_tracks [dict create IFN {0.155 0.3} SP {0.79 0.48} SN {1.53 0.48} IFP {2.18 0.3}]
    # GP and GN 0.7 um apart, since their coupling costs gain
    variable gate_tracks [dict create GP 26.8 GN 27.8]
    variable diffusion_break 0.51               ;# stripe to stripe across a break
}

# y and width of a track of the pair row
proc if_amp::pair_track {net} {
    variable pair_tracks
    variable pair_bottom
    lassign [dict get $pair_tracks $net] offset width
    return [list [expr {$pair_bottom + $offset}] $width]
}

# Islands of the pair row from left to right: device, x of the first stripe, fingers
proc if_amp::pair_islands {} {
    variable pair_units
    variable pair_unit_fingers
    variable pair_length
    variable diffusion_break
    set pitch [stripe_pitch $pair_length]
    set runs {}
    foreach unit $pair_units {
        if {[llength $runs] && [lindex $runs end 0] eq $unit} {
            lset runs end 1 [expr {[lindex $runs end 1] + $pair_unit_fingers}]
        } else {
            lappend runs [list $unit $pair_unit_fingers]
        }
    }
    set islands {}
    set sum(A) 0.0
    set sum(B) 0.0
    set right [expr {-$diffusion_break / 2.0}]
    foreach run [lreverse $runs] {
        lassign $run unit fingers
        set left [expr {$right - $fingers * $pitch}]
        set other [expr {$unit eq "A" ? "B" : "A"}]
        lappend islands [list $unit $left $fingers] [list $other [expr {-$right}] $fingers]
        set sum($unit) [expr {$sum($unit) + $fingers * ($left + $right) / 2.0}]
        set sum($other) [expr {$sum($other) - $fingers * ($left + $right) / 2.0}]
        set right [expr {$left - $diffusion_break}]
    }
    if {abs($sum(A) - $sum(B)) > 1e-6} {
        error "the pair units {$pair_units} do not put XM1 and XM2 on one centroid"
    }
    return [lsort -real -index 1 $islands]
}

proc if_amp::draw_pair {} {
    variable pair_width
    variable pair_length
    variable pair_bottom
    variable gate_tracks
    set pitch [stripe_pitch $pair_length]
    set bottom $pair_bottom
    set islands [pair_islands]
    set dummy [mos_cell nmos $pair_width $pair_length 1 bottom]
    set nets [dict create A {SP IFN GP} B {SN IFP GN}]

    set index 0
    set spans [dict create]
    foreach island $islands {
        lassign $island unit x fingers
        lassign [dict get $nets $unit] source drain gate
        set cell [mos_cell nmos $pair_width $pair_length $fingers top]
        load if_amp
        device $cell XPAIR_$index $x $bottom
        incr index
        for {set s 0} {$s <= $fingers} {incr s} {
            set net [expr {$s % 2 ? $drain : $source}]
            set stripe [expr {$x + $s * $pitch}]
            via 1 $stripe [lindex [pair_track $net] 0]
            dict lappend spans $net $stripe
        }
        gates $x $pitch $pair_length $bottom $pair_width top [lrepeat $fingers $gate]
        set centre [expr {$x + $fingers * $pitch / 2.0}]
        set y [dict get $gate_tracks $gate]
        strap $centre [expr {$bottom + $pair_width + 0.14}] [expr {$y + 0.15}]
        via 1 $centre $y
        dict lappend spans $gate $centre
    }
    dict for {net places} $spans {
        set low [expr {[tcl::mathfunc::min {*}$places] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$places] + 0.15}]
        if {[dict exists $gate_tracks $net]} {
            hline metal2 $low $high [dict get $gate_tracks $net]
        } else {
            lassign [pair_track $net] y width
            rect metal2 $low [expr {$y - $width / 2.0}] $high [expr {$y + $width / 2.0}]
        }
    }

    # DUMMIES
    # One finger beyond each end with gate, source and drain on the end unit's source, so it
    # stays off and LVS drops it
    set first [lindex $islands 0 1]
    lassign [lindex $islands end] - last fingers
    set last [expr {$last + $fingers * $pitch}]
    device $dummy XDUMMY_LEFT [expr {$first - $pitch}] $bottom
    device $dummy XDUMMY_RIGHT $last $bottom
    foreach {inner outer} [list $first [expr {$first - $pitch}] $last [expr {$last + $pitch}]] {
        foreach x [list $inner $outer] {
            strap $x [expr {$bottom - 0.44}] [expr {$bottom + 0.07}]
        }
        rect metal1 [expr {min($inner, $outer) - 0.13}] [expr {$bottom - 0.44}] \
            [expr {max($inner, $outer) + 0.13}] [expr {$bottom - 0.14}]
    }

    # IFP and IFN on to their spines
    via 2 -7.2 [lindex [pair_track IFP] 0]
    via 2 7.2 [lindex [pair_track IFN] 0]
}

# x of the outer stripe of the pair's right dummy
proc if_amp::pair_end {} {
    variable pair_length
    lassign [lindex [pair_islands] end] - last fingers
    return [expr {$last + ($fingers + 1) * [stripe_pitch $pair_length]}]
}

# SOURCE DEGENERATION AND TAIL SWITCH
# XRDP and XRDN lie side by side about the axis above the pair. SP and SN come up to the lower
# heads, and the upper heads meet on the axis as COMMON. XTSW lies above them, centred on the
# axis, with COMMON stripes dropping to that bar, and TAIL rises to it from the mirror row's track.
proc if_amp::draw_degeneration {} {
    variable degeneration_resistor
    variable degeneration_bottom
    variable switch_width
    variable switch_length
    variable tail_switch_fingers
    variable switch_bottom
    lassign $degeneration_resistor width length
    set cell [make_device rppd w $width l $length bar 0 guard 0 vias 0 doports 0]
    set switch [mos_cell nmos $switch_width $switch_length $tail_switch_fingers top]
    load if_amp
    set x [expr {$width / 2.0 + 0.6}]
    centre $cell XRDP -$x $degeneration_bottom
    centre $cell XRDN $x $degeneration_bottom
    set low [expr {$degeneration_bottom + 0.15}]
    set high [expr {$degeneration_bottom + $length + 0.71}]

    foreach {net sign} {SP -1 SN 1} {
        set column [expr {$sign * $x}]
        set y [lindex [pair_track $net] 0]
        rect metal3 [expr {$column - 0.4}] [expr {$y - 0.15}] [expr {$column + 0.4}] [expr {$low + 0.15}]
        via_bar 2 $column $y 0.65
        via_bar 1 $column $low 0.65
        via_bar 2 $column $low 0.65
    }
    set edge [expr {$x + $width / 2.0 - 0.02}]
    rect metal1 -$edge [expr {$high - 0.175}] $edge [expr {$high + 0.175}]   ;# COMMON

    # TAIL SWITCH
    set pitch [stripe_pitch $switch_length]
    set first [expr {-$tail_switch_fingers / 2.0 * $pitch}]
    device $switch XTSW $first $switch_bottom
    set tail [expr {$switch_bottom + 0.6}]
    set common [expr {$switch_bottom + $switch_width - 0.8}]
    set spans {}
    for {set s 0} {$s <= $tail_switch_fingers} {incr s} {
        set stripe [expr {$first + $s * $pitch}]
        if {$s % 2} {
            via 1 $stripe $tail
        } else {
            via 1 $stripe $common
            if {abs($stripe) < $edge - 0.2} {
                strap $stripe [expr {$high - 0.1}] [expr {$switch_bottom + 0.07}]
            }
        }
    }
    foreach y [list $tail $common] {
        rect metal2 [expr {$first - 0.15}] [expr {$y - 0.25}] [expr {-$first + 0.15}] [expr {$y + 0.25}]
    }
    gates $first $pitch $switch_length $switch_bottom $switch_width top [lrepeat $tail_switch_fingers EN]
    rect metal3 -1.0 21.04 1.0 [expr {$tail + 0.15}]
    via_bar 2 0 21.19 1.6
    via_bar 2 0 $tail 1.6

    # EN from the channel up to the gate bar
    set bar [expr {$switch_bottom + $switch_width + 0.29}]
    riser 8.0 [dict get $if_amp::channel EN] $bar 2 1
}

# CM REPLICAS
# XMPR continues the pair's row beyond its right dummy, with the pair's fingers. XBPR lies above
# the pair's right half. Both are diodes on CM, so their drains are drawn up into the gate bar,
# and one XBPR drain runs on down to XMPR's bar.
proc if_amp::draw_replicas {} {
    variable pair_width
    variable pair_length
    variable pair_bottom
    variable upper_bottom
    variable replica_fingers
    variable boost_replica_fingers
    variable diffusion_break
    set pitch [stripe_pitch $pair_length]
    set replica [mos_cell nmos $pair_width $pair_length $replica_fingers top]
    set boost [mos_cell nmos $pair_width $pair_length $boost_replica_fingers top]
    load if_amp

    set x [expr {[pair_end] + $diffusion_break}]
    device $replica XMPR $x $pair_bottom
    set nets {}
    for {set s 0} {$s <= $replica_fingers} {incr s} {
        lappend nets [expr {$s % 2 ? "CM" : "SDEG"}]
    }
    set bar [expr {$pair_bottom + $pair_width + 0.14}]
    stripes $x $pitch $pair_bottom $pair_width $nets [list CM $bar] \
        [list SDEG [lindex [pair_track SP] 0]]
    gates $x $pitch $pair_length $pair_bottom $pair_width top [lrepeat $replica_fingers CM]

    set boost_x 21.2
    device $boost XBPR $boost_x $upper_bottom
    set nets {}
    for {set s 0} {$s <= $boost_replica_fingers} {incr s} {
        lappend nets [expr {$s % 2 ? "CM" : "SBDEG"}]
    }
    set upper_bar [expr {$upper_bottom + $pair_width + 0.14}]
    stripes $boost_x $pitch $upper_bottom $pair_width $nets [list CM $upper_bar] \
        [list SBDEG [expr {$upper_bottom + 0.25}]]
    gates $boost_x $pitch $pair_length $upper_bottom $pair_width top [lrepeat $boost_replica_fingers CM]

    # an XBPR drain over XMPR's gate bar
    for {set s 1} {$s <= $boost_replica_fingers} {incr s 2} {
        set drain [expr {$boost_x + $s * $pitch}]
        if {$drain > $x + $pitch / 2.0 && $drain < $x + ($replica_fingers - 0.5) * $pitch} {
            strap $drain $bar [expr {$upper_bottom + 0.07}]
            return
        }
    }
    error "no drain of XBPR lies over XMPR's gate bar"
}

# Source resistors and switch of the replicas: XRDR beside XMPR, XRSW above XBPR and XRS above
# them past the right C_if plate, XBRD and XBRS under that plate
proc if_amp::draw_replica_resistors {} {
    variable replica_degeneration
    variable boost_degeneration
    variable replica_resistor
    variable boost_resistor
    variable resistor_bottom
    variable upper_bottom
    variable switch_width
    variable switch_length
    variable replica_switch_fingers
    variable switch_bottom
    set head [expr {$resistor_bottom + 0.15}]
    set cells {}
    foreach size [list $replica_degeneration $boost_degeneration $replica_resistor $boost_resistor] {
        lassign $size width length
        lappend cells [make_device rppd w $width l $length bar 0 guard 0 vias 0 doports 0]
    }
    lassign $cells replica_degeneration_cell boost_degeneration_cell replica_cell boost_cell
    set switch [mos_cell nmos $switch_width $switch_length $replica_switch_fingers top]
    load if_amp

    # SDEG, SSW
    set x 38.9
    set source [lindex [pair_track SP] 0]
    centre $replica_degeneration_cell XRDR $x [expr {$source - 0.15}]
    set upper [expr {$source - 0.15 + [lindex $replica_degeneration 1] + 0.71}]
    hline metal2 [expr {[pair_end] + 0.4}] [expr {$x + 0.15}] $source
    via 1 $x $source

    # XRSW, SREP
    set pitch [stripe_pitch $switch_length]
    set first [expr {$x - $pitch}]
    set y [expr {$switch_bottom + 0.3}]
    device $switch XRSW $first $y
    set nets {}
    for {set s 0} {$s <= $replica_switch_fingers} {incr s} {
        lappend nets [expr {$s % 2 ? "SSW" : "SREP"}]
    }
    set ssw [expr {$y + 0.6}]
    set srep [expr {$y + 1.6}]
    stripes $first $pitch $y $switch_width $nets {} [list SSW $ssw SREP $srep]
    gates $first $pitch $switch_length $y $switch_width top [lrepeat $replica_switch_fingers EN]
    riser $x $upper $ssw 1 2
    set resistor [expr {$x + 1.0}]
    hline metal2 [expr {$first + $replica_switch_fingers * $pitch}] [expr {$resistor + 0.15}] $srep
    resistor_chain $replica_cell XRS $replica_resistor [list $resistor [expr {$resistor + 1.35}]]
    riser $resistor $srep $head 2 1
    riser [expr {$resistor + 1.35}] 19.1 $head 2 1     ;# VSS
    set bar [expr {$y + $switch_width + 0.29}]
    set en [expr {$resistor + 2.4}]                   ;# clear of the BOOSTB riser in the channel
    rect metal1 [expr {$first + $replica_switch_fingers * $pitch - 0.2}] [expr {$bar - 0.15}] \
        [expr {$en + 0.13}] [expr {$bar + 0.15}]
    riser $en [dict get $if_amp::channel EN] $bar 2 1

    # SBDEG, SBST
    set x 22.5
    centre $boost_degeneration_cell XBRD $x $resistor_bottom
    resistor_chain $boost_cell XBRS $boost_resistor {25.75 28.1}
    rect metal1 [expr {$x - 1.48}] [expr {$head - 0.175}] 26.73 [expr {$head + 0.175}]
    riser $x [expr {$upper_bottom + 0.25}] [expr {$resistor_bottom + [lindex $boost_degeneration 1] + 0.71}] 2 1
}
