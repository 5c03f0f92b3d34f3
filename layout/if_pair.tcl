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
    hline metal2 -27.87 -13.85 21.7                    ;# CTAIL on to the error pair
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
# XM1 (A) and XM2 (B) in two-finger units about the axis, sharing the TAIL stripes. The dummy
# finger at each end has its gate, source and drain on TAIL, so it stays off and LVS drops it.
proc if_amp::draw_pair {} {
    variable pair_width
    variable pair_length
    variable pair_units
    set pitch [stripe_pitch $pair_length]
    set bottom 23.6
    set count [llength $pair_units]
    set pair [mos_cell nmos $pair_width $pair_length [expr {2 * $count}] top]
    set pair_dummy [mos_cell nmos $pair_width $pair_length 1 bottom]
    set replica [mos_cell nmos 1.2 0.18 7 top]
    load if_amp

    # stripe i lies at i pitches from the axis
    set end [expr {$count + 1}]
    device $pair_dummy XDUMMY_LEFT [expr {-$end * $pitch}] $bottom
    device $pair XM1_XM2 [expr {-$count * $pitch}] $bottom
    device $pair_dummy XDUMMY_RIGHT [expr {$count * $pitch}] $bottom
    set nets {}
    for {set i -$end} {$i <= $end} {incr i} {
        if {$i % 2 == 0 || abs($i) == $end} {
            lappend nets TAIL
        } else {
            set unit [lindex $pair_units [expr {($i + $count - 1) / 2}]]
            lappend nets [expr {$unit eq "A" ? "IFN" : "IFP"}]
        }
    }
    stripes [expr {-$end * $pitch}] $pitch $bottom $pair_width $nets {TAIL 23.16} {IFN 23.93 IFP 24.47}
    set fingers {}
    foreach unit $pair_units {
        set gate [expr {$unit eq "A" ? "GP" : "GN"}]
        lappend fingers $gate $gate
    }
    gates [expr {-$count * $pitch}] $pitch $pair_length $bottom $pair_width top $fingers
    set edge [expr {$end * $pitch + 0.13}]
    rect metal1 -$edge 23.16 $edge 23.46              ;# TAIL

    # TAIL down to the mirror row's track
    foreach i {-4 0 4} {
        set x [expr {$i * $pitch}]
        via 1 $x 23.31
        vline metal2 $x 21.04 23.46
    }

    # IFP and IFN out to their spines
    hline metal2 -7.35 -2.95 24.47
    hline metal2 2.95 7.35 23.93
    stack -7.2 24.47 2 3
    stack 7.2 23.93 2 3

    # GATE TRACKS
    # A strap from the middle of each run of gates, GP to the lower track and GN to the upper
    set runs {}
    set index 0
    foreach gate $fingers {
        if {[llength $runs] && [lindex $runs end 0] eq $gate} {
            lset runs end 2 $index
        } else {
            lappend runs [list $gate $index $index]
        }
        incr index
    }
    foreach run $runs {
        lassign $run net first last
        set x [expr {-$count * $pitch + ($first + $last + 1) / 2.0 * $pitch}]
        set y [expr {$net eq "GP" ? 26.3 : 26.81}]
        strap $x 24.94 [expr {$y + 0.15}]
        via 1 $x $y
    }
    hline metal2 -5.95 4.07 26.3                       ;# GP
    hline metal2 -2.39 5.95 26.81                      ;# GN

    # CM REPLICAS
    # XMPR and XBPR are diodes on CM, so their drains are drawn up into the gate bar.
    device $replica XMPR_XBPR 19.6 $bottom
    stripes 19.6 0.56 $bottom 1.2 {SREP CM SBST CM SBST CM SBST CM} {SREP 23.16 SBST 23.16 CM 24.94} {}
    gates 19.6 0.56 0.18 $bottom 1.2 top [lrepeat 7 CM]
    rect metal1 19.75 24.94 24.65 25.24                ;# CM
    rect metal1 20.59 23.16 23.09 23.46                ;# SBST
    via 1 19.6 23.31
    hline metal2 19.45 21.65 23.31                     ;# SREP
    via 1 22.96 23.31
    hline metal2 22.81 25.9 23.31                      ;# SBST
}

# Source resistors of the replicas, under the right C_if plate
proc if_amp::draw_replica_resistors {} {
    variable replica_resistor
    variable boost_resistor
    variable resistor_bottom
    set head [expr {$resistor_bottom + 0.15}]
    foreach {name size places} [list XRS $replica_resistor {21.5 22.85} XBRS $boost_resistor {25.75 28.1}] {
        lassign $size width length
        set cell [make_device rppd w $width l $length bar 0 guard 0 vias 0 doports 0]
        load if_amp
        resistor_chain $cell $name $size $places
    }
    riser 21.5 23.31 $head 2 1                         ;# SREP
    riser 25.75 23.31 $head 2 1                        ;# SBST
    riser 22.85 19.1 $head 2 1                         ;# VSS
}
