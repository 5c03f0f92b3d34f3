# BLEED UNITS
# The drain stripe of every two bleed fingers, from the left end of the row to the right: P for
# IFP, N for IFN. Each side has an odd number of fingers, so the row ends on a drain stripe of
# one finger, IFP at the left end and IFN at the right. The units between are ABBA about the
# axis, as the pair's are. The PBIAS fingers fill the middle of the row, and its two outer units
# hold one PBIAS and one CTRL finger each, so the right one of them trades sides with the unit
# that best keeps the centroids of IFP and IFN together.
proc if_amp::bleed_units {} {
    variable fixed_bleed_fingers
    variable trimmed_bleed_fingers
    set side [expr {$fixed_bleed_fingers + $trimmed_bleed_fingers}]
    if {$side % 2 == 0} {
        error "the bleed row is drawn for an odd number of fingers a side, not $side"
    }
    set inner [expr {$side - 1}]

    # stripe k lies at k pitches from the axis; drains are the odd stripes
    set units [dict create [expr {-$side}] P $side N]
    for {set i 0} {$i < $inner} {incr i} {
        dict set units [expr {2 * $i - $inner + 1}] [expr {$i % 4 in {0 3} ? "P" : "N"}]
    }

    set outer $fixed_bleed_fingers
    if {$outer % 2 == 1 && [dict get $units -$outer] eq [dict get $units $outer]} {
        set moved [dict get $units $outer]
        set other [expr {$moved eq "P" ? "N" : "P"}]
        dict set units $outer $other
        set best ""
        dict for {k net} $units {
            if {$net ne $other || abs($k) <= $outer || abs($k) == $side} {
                continue
            }
            dict set units $k $moved
            set spread [bleed_spread $units]
            if {$best eq "" || $spread < [lindex $best 1]} {
                set best [list $k $spread]
            }
            dict set units $k $other
        }
        dict set units [lindex $best 0] $moved
    }
    return $units
}

# Distance between the finger centroids of IFP and IFN, in pitches
proc if_amp::bleed_spread {units} {
    set last [lindex [lsort -integer [dict keys $units]] end]
    set sum(P) 0.0
    set sum(N) 0.0
    set count(P) 0
    set count(N) 0
    dict for {k net} $units {
        foreach finger [list [expr {$k - 0.5}] [expr {$k + 0.5}]] {
            if {abs($finger) < $last} {
                set sum($net) [expr {$sum($net) + $finger}]
                incr count($net)
            }
        }
    }
    return [expr {abs($sum(P) / $count(P) - $sum(N) / $count(N))}]
}

# BLEED ROW
proc if_amp::draw_bleeds {} {
    variable bleed_width
    variable bleed_length
    variable fixed_bleed_fingers
    variable trimmed_bleed_fingers
    set side [expr {$fixed_bleed_fingers + $trimmed_bleed_fingers}]
    set pitch [stripe_pitch $bleed_length]
    set bottom 2.0
    set tracks {P 2.245 N 2.755}
    set bleed [mos_cell pmos $bleed_width $bleed_length [expr {2 * $side}] top]
    set dummy [mos_cell pmos $bleed_width $bleed_length 1 top]
    load if_amp

    set units [bleed_units]
    set x0 [expr {-$side * $pitch}]
    device $bleed XPB_XPC $x0 $bottom
    device $dummy XDUMMY_BLEED_LEFT [expr {$x0 - $pitch}] $bottom
    device $dummy XDUMMY_BLEED_RIGHT [expr {-$x0}] $bottom

    # Sources down to the rail, drains up to their Metal2 tracks
    set nets {}
    set fingers {}
    for {set k -$side} {$k <= $side} {incr k} {
        if {[dict exists $units $k]} {
            lappend nets [expr {[dict get $units $k] eq "P" ? "IFP" : "IFN"}]
        } else {
            lappend nets VDD
        }
        if {$k < $side} {
            lappend fingers [expr {abs($k + 0.5) < $fixed_bleed_fingers ? "PBIAS" : "CTRL"}]
        }
    }
    stripes $x0 $pitch $bottom $bleed_width $nets {VDD 1.4} \
        [list IFP [dict get $tracks P] IFN [dict get $tracks N]]
    gates $x0 $pitch $bleed_length $bottom $bleed_width top $fingers

    # Each dummy joins the drain stripe at its end of the row with its gate and outer stripe.
    set top [expr {$bottom + $bleed_width}]
    foreach sign {-1 1} {
        set end [expr {$sign * $side * $pitch}]
        set outer [expr {$end + $sign * $pitch}]
        rect metal1 [expr {$outer + $sign * 0.13}] [expr {$top - 0.2}] $end [expr {$top + 0.44}]
    }

    # CTRL on a Metal2 track above the gate bars; PBIAS up to the bar of the row above
    set gate_top [expr {$top + 0.44}]
    set reach 0.0
    for {set finger [expr {$fixed_bleed_fingers + 3}]} {$finger <= $side - 5} {incr finger 6} {
        foreach sign {-1 1} {
            set x [expr {$sign * ($finger - 0.5) * $pitch}]
            strap $x [expr {$top + 0.14}] 4.05
            via 1 $x 3.9
        }
        set reach [expr {($finger - 0.5) * $pitch}]
    }
    hline metal2 [expr {-$reach - 0.15}] [expr {$reach + 0.15}] 3.9
    for {set finger 2} {$finger <= $fixed_bleed_fingers - 3} {incr finger 4} {
        set x [expr {($finger - 0.5) * $pitch}]
        pair metal1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.13}] 4.61
    }

    # IFP AND IFN
    # Up from the pins at the bottom edge to their tracks, and up to the pair and the loads
    riser -20.0 0.15 [dict get $tracks P] 3 2
    riser 20.0 0.15 [dict get $tracks N] 3 2
    riser -7.2 [dict get $tracks P] 36.5 2 2
    riser 7.2 [dict get $tracks N] 36.5 2 2
}

# PBIAS ROW
# From the left: XQRP, XPR, XBPS about the axis, XPRS, all gates on one PBIAS bar below the row
proc if_amp::draw_pbias_row {} {
    set pbias_row [mos_cell pmos 1 0.5 51 bottom]
    set pbias_cascode [mos_cell pmos 1 0.5 8 bottom]
    load if_amp

    set x0 [expr {-23 * 0.88}]
    device $pbias_row XPR_XBPS_XPRS $x0 4.75
    set nets {}
    for {set k -23} {$k <= 28} {incr k} {
        if {$k == -22} {
            lappend nets PBIAS
        } elseif {$k % 2 != 0} {
            lappend nets VDD
        } else {
            lappend nets [expr {$k > 21 ? "CM" : "BTOP"}]
        }
    }
    stripes $x0 0.88 4.75 1.0 $nets {VDD 6.45 PBIAS 4.31} {BTOP 5.51 CM 5.51}
    device $pbias_cascode XQRP -29.04 4.75
    stripes -29.04 0.88 4.75 1.0 {PBIAS PBTOP PBIAS PBTOP PBIAS PBTOP PBIAS PBTOP PBIAS} \
        {PBIAS 4.31} {PBTOP 4.99}
    rect metal1 -29.17 4.31 33.15 4.61                 ;# PBIAS
    hline metal2 -28.31 13.15 4.99                     ;# PBTOP

    # PBIAS to XPU, XQRS and XMR. XPU's lands on the bar through a flat Metal2 pad, which keeps
    # clear of the PBTOP track just above.
    riser 10.71 4.46 10.26 3 2
    via 1 10.71 4.46
    rect metal2 10.46 4.31 10.96 4.61
    via 2 10.71 4.46
    riser 29.51 4.46 16.0 1 2
    riser 33.0 4.46 21.7 1 2

    # PBTOP to XQRT, BTOP to XBSW
    riser 12.7 4.99 9.74 2 2
    riser 17.0 5.51 9.23 2 2
}

# LOADS
# Each load is two segments under its C_if plate, with its VDD end on a riser from the middle
# rail and its IFP or IFN end on the spine that comes up from the bleed row.
proc if_amp::draw_loads {} {
    variable load_resistor
    variable resistor_bottom
    lassign $load_resistor width length
    set cell [make_device rppd w $width l $length bar 0 guard 0 vias 0 doports 0]
    load if_amp
    set places {13.2 15.55}
    resistor_chain $cell XRLP $load_resistor [lmap x $places {expr {-$x}}]
    resistor_chain $cell XRLN $load_resistor $places

    set head [expr {$resistor_bottom + 0.15}]
    riser -15.55 6.95 $head 2 1
    riser 15.55 6.95 $head 2 1

    # IFP AND IFN
    # The spines from the bleed row meet the lower heads of the loads and of the sense
    # resistors on Metal2, and the C_f top plates on TopMetal1.
    foreach x {13.2 18.3} {
        pair metal1 [expr {$x - 0.13}] 36.35 [expr {$x + 0.13}] [expr {$head - 0.1}]
        via 1 $x 36.5
        via 1 -$x 36.5
    }
    pair metal2 -18.45 36.35 -7.05 36.65
    foreach sign {-1 1} {
        stack [expr {$sign * 7.2}] 30.5 3 6
    }
    pair metal6 -14.5 29.6 -6.38 31.4
}
