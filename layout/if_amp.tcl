set root [file dirname [file normalize [info script]]]
source [file join $root devices.tcl]

# Every x is taken from the axis and every y from the bottom edge of the cell.
axis_helpers if_amp 44.0

namespace eval if_amp {
    variable half_width 44.0
    variable input_plate 31.6       ;# side of each C_if plate, um
    variable hold_plate 31.6
    variable sense_plate 5.8

    # SIZES
    # Finger width and length (um) and finger count of each group as drawn
    variable pair_width 2.4
    variable pair_length 0.18
    variable pair_unit_fingers 2
    # left half of the pair row from its end to the axis, XM1 (A) and XM2 (B); the right half is
    # its mirror image with A and B exchanged
    variable pair_units {A B B A A B B A A B B A A B B A A B B A A B B A}
    variable replica_fingers 6                  ;# XMPR
    variable boost_replica_fingers 36           ;# XBPR
    variable switch_width 3.0
    variable switch_length 0.13
    variable tail_switch_fingers 32             ;# XTSW
    variable replica_switch_fingers 2           ;# XRSW
    variable tail_width 2.0
    variable tail_length 0.5
    variable tail_fingers 61                    ;# XMT
    variable cmfb_tail_fingers 16               ;# XMCT
    variable bleed_width 1.0
    variable bleed_length 0.5
    variable fixed_bleed_fingers 5              ;# XPBP, XPBN on PBIAS
    variable trimmed_bleed_fingers 24           ;# XPCP, XPCN on CTRL

    # resistor width and length of one segment (um), and segments in series
    variable load_resistor {2 13 2}
    variable input_resistor {0.5 24.5 4}
    variable sense_resistor {0.5 17.5 2}
    variable degeneration_resistor {4 2.4 1}    ;# XRDP, XRDN
    variable replica_degeneration {0.5 2.4 1}   ;# XRDR
    variable boost_degeneration {3 2.4 1}       ;# XBRD
    variable replica_resistor {1 15 2}
    variable boost_resistor {2 4.9 2}
    # reference chain in equal segments, from VSS: XRVB, XRVM, XRVT
    variable reference_segment {0.5 15}
    variable reference_segments {4 4 5}

    # FLOOR PLAN
    variable resistor_bottom 37.0
    variable pair_bottom 23.6
    variable degeneration_bottom 28.3
    variable upper_bottom 28.8                  ;# error pair and XBPR, above the pair's gate tracks
    variable switch_bottom 32.1                 ;# XTSW, above XRDP and XRDN
    variable vdd_plane {0.4 10.9}               ;# Metal4 to TopMetal1 over the PMOS rows
    variable vss_plane {12.6 27.4}              ;# the same over the NMOS rows
    variable vdd_rails {{0.4 1.4} {6.45 7.45}}
    variable vss_rails {{18.6 19.6}}
}

foreach part {if_bleed if_logic if_pair if_cmfb if_input} {
    source [file join $root $part.tcl]
}

# RESISTORS
# Every resistor lies under the C_if plates in series segments at the x given in PLACES, all with
# their lower heads on resistor_bottom. Neighbours are joined alternately at the top and at the
# bottom, so both ends of an even chain face down and the last end of an odd one faces up. The
# two end heads are covered in Metal1. SIZE is {width length segments}, and a chain may hold
# several resistors of that size.
proc if_amp::resistor_chain {cell name size places} {
    variable resistor_bottom
    lassign $size width length segments
    if {[llength $places] % $segments != 0} {
        error "$name: [llength $places] places for resistors of $segments segments"
    }
    set head [expr {$resistor_bottom + 0.15}]
    set top [expr {$resistor_bottom + $length + 0.71}]
    set half [expr {$width / 2.0}]
    set index 0
    foreach x $places {
        centre $cell ${name}_$index $x $resistor_bottom
        incr index
    }
    set y $top
    foreach x1 [lrange $places 0 end-1] x2 [lrange $places 1 end] {
        rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y - 0.175}] \
            [expr {max($x1, $x2) + $half}] [expr {$y + 0.175}]
        set y [expr {$y == $top ? $head : $top}]
    }
    set cover [expr {max(0.23, $half)}]
    set last [expr {[llength $places] % 2 ? $top : $head}]
    foreach x [list [lindex $places 0] [lindex $places end]] y [list $head $last] {
        rect metal1 [expr {$x - $cover}] [expr {$y - 0.175}] [expr {$x + $cover}] [expr {$y + 0.175}]
    }
}

# Via of LEVEL as a bar of cuts centred on (x, y), LENGTH um of cut area along x, with its metal
# pads. Used where a path carries the pair's or the tail's current.
proc if_amp::via_bar {level x y length} {
    set half [expr {$length / 2.0}]
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - $half - 0.08}] [expr {$y - 0.15}] [expr {$x + $half + 0.08}] [expr {$y + 0.15}]
    }
    rect via$level [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
}

# SUPPLIES
# Each Metal1 rail carries a Metal2 strap joined along its whole length. Once the signals are
# drawn, Metal3 pads join the strap to the planes wherever no signal crosses the rail.
proc if_amp::rail {x1 x2 y1 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc if_amp::rail_taps {x1 x2 y1 y2} {
    set clearance 0.3
    set crossings [taken {metal3 via2 via3} [expr {$y1 - $clearance}] [expr {$y2 + $clearance}]]
    foreach span [free_spans $x1 $x2 $crossings $clearance] {
        lassign $span left right
        if {$right - $left < 0.8} {
            continue
        }
        rect metal3 $left $y1 $right $y2
        foreach via {via2 via3} {
            rect $via [expr {$left + 0.06}] [expr {$y1 + 0.06}] [expr {$right - 0.06}] [expr {$y2 - 0.06}]
        }
    }
}

# Metal4, Metal5 and TopMetal1 over y1..y2, joined by rows of Via4 and TopVia1 every 3 um
proc if_amp::plane {y1 y2} {
    variable half_width
    foreach layer {metal4 metal5 metal6} {
        rect $layer -$half_width $y1 $half_width $y2
    }
    set inner [expr {$half_width - 0.5}]
    for {set y [expr {$y1 + 0.5}]} {$y + 1.0 <= $y2 - 0.5} {set y [expr {$y + 3.0}]} {
        rect via4 -$inner $y $inner [expr {$y + 1.0}]
        if {$y + 2.5 <= $y2 - 0.5} {
            rect via5 -$inner [expr {$y + 1.5}] $inner [expr {$y + 2.5}]
        }
    }
}

proc draw_if_amp {} {
    set half $if_amp::half_width
    cellname create if_amp
    load if_amp

    # WELL, TAPS AND RAILS
    # Two VDD rails in the well, joined at both edges, and one VSS rail between the logic NMOS
    # row and the mirror row.
    if_amp::rect nwell -$half 0.0 $half 11.2
    foreach rail $if_amp::vdd_rails {
        lassign $rail y1 y2
        if_amp::tap n -43.6 $y1 43.6 $y2
        if_amp::rail -43.8 43.8 $y1 $y2
    }
    if_amp::pair metal1 -$half 0.4 -43.0 7.45
    foreach rail $if_amp::vss_rails {
        lassign $rail y1 y2
        if_amp::tap p -43.6 $y1 43.6 $y2
        if_amp::rect metal1 -$half $y1 $half $y2
        if_amp::rail -43.8 43.8 $y1 $y2
    }

    # ROWS, from the bottom edge up
    if_amp::draw_bleeds
    if_amp::draw_pbias_row
    if_amp::draw_logic
    if_amp::draw_mirror_row
    if_amp::draw_pair
    if_amp::draw_replicas
    if_amp::draw_error_amplifier

    # PASSIVES AND THEIR NETS
    if_amp::draw_loads
    if_amp::draw_degeneration
    if_amp::draw_replica_resistors
    if_amp::draw_input
    if_amp::draw_cmfb_passives

    # SUPPLY PLANES
    # The VSS plane lies over the tail, whose current leaves the cell through it at the right
    # edge, so no Metal1 rail carries the tail current sideways.
    foreach rail [concat $if_amp::vdd_rails $if_amp::vss_rails] {
        if_amp::rail_taps -43.8 43.8 {*}$rail
    }
    if_amp::plane {*}$if_amp::vdd_plane
    if_amp::plane {*}$if_amp::vss_plane

    # PORTS, in the order of the schematic
    lassign $if_amp::vdd_plane vdd_low vdd_high
    lassign $if_amp::vss_plane vss_low vss_high
    if_amp::pin XP 1 metal3 -1.65 103.3 -1.35 103.6
    if_amp::pin XN 2 metal3 1.35 103.3 1.65 103.6
    if_amp::pin IFP 3 metal3 -20.15 0.0 -19.85 0.3
    if_amp::pin IFN 4 metal3 19.85 0.0 20.15 0.3
    if_amp::pin NBIAS 5 metal2 43.6 14.67 $half 14.97
    if_amp::pin EN 6 metal2 43.6 13.65 $half 13.95
    if_amp::pin FAST 7 metal2 43.6 11.61 $half 11.91
    if_amp::pin BOOST 8 metal2 43.6 12.63 $half 12.93
    if_amp::pin VDD 9 metal6 [expr {$half - 2.0}] $vdd_low $half $vdd_high
    if_amp::pin VSS 10 metal6 [expr {$half - 2.0}] $vss_low $half $vss_high
}
