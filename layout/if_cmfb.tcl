# ERROR AMPLIFIER
# XPCH in the PBIAS row, XMVS and the diodes at the left of the logic PMOS row, XMCS (A) and
# XMCR (B) above the pair's left half, in units ABBA ABBA on CTAIL. XMCT is drawn with the tail.
proc if_amp::draw_error_amplifier {} {
    variable channel
    variable upper_bottom
    set diode_header [mos_cell pmos 1 0.13 16 bottom]
    set reference_switch [mos_cell pmos 2 0.25 1 top]
    set diodes [mos_cell pmos 1 0.5 32 top]
    set error_pair [mos_cell nmos 2 0.25 16 top]
    set error_dummy [mos_cell nmos 2 0.25 1 bottom]
    load if_amp

    # HEADER
    device $diode_header XPCH -38.5 4.75
    set nets {}
    for {set j 0} {$j <= 16} {incr j} {
        lappend nets [expr {$j % 2 ? "DIODES" : "VDD"}]
    }
    stripes -38.5 0.51 4.75 1.0 $nets {VDD 6.45} {DIODES 5.51}
    gates -38.5 0.51 0.13 4.75 1.0 bottom [lrepeat 16 ENB]
    rect metal1 -39.35 4.31 -38.2 4.61                 ;# ENB
    riser -39.2 4.46 [dict get $channel ENB] 1 2

    # REFERENCE SWITCH
    device $reference_switch XMVS -42.0 8.5
    stripes -42.0 0.63 8.5 2.0 {VDD VTOP} {VDD 7.45} {}
    gates -42.0 0.63 0.25 8.5 2.0 top {ENB}
    stack -41.37 10.26 1 3
    strap -41.685 10.64 [expr {[dict get $channel ENB] + 0.15}]
    via 1 -41.685 [dict get $channel ENB]

    # DIODES
    device $diodes XPCS_XPCD -40.0 9.5
    set nets {}
    set fingers {}
    for {set j 0} {$j <= 32} {incr j} {
        if {$j % 2 == 0} {
            lappend nets DIODES
        } else {
            lappend nets [expr {$j < 16 ? "SDIODE" : "CTRL"}]
        }
        if {$j < 32} {
            lappend fingers [expr {$j < 16 ? "SDIODE" : "CTRL"}]
        }
    }
    stripes -40.0 0.88 9.5 1.0 $nets {DIODES 9.0 SDIODE 10.64 CTRL 10.64} {}
    gates -40.0 0.88 0.5 9.5 1.0 top $fingers
    rect metal1 -40.13 9.0 -11.71 9.36                 ;# DIODES
    riser -33.0 5.51 9.18 2 1

    # ERROR PAIR
    set x -33.5
    set y $upper_bottom
    set pitch 0.63
    device $error_dummy XDUMMY_ERROR_LEFT $x $y
    device $error_pair XMCS_XMCR [expr {$x + $pitch}] $y
    device $error_dummy XDUMMY_ERROR_RIGHT [expr {$x + 17 * $pitch}] $y
    set nets {}
    for {set m 0} {$m <= 18} {incr m} {
        if {$m % 2 == 1 || $m == 0 || $m == 18} {
            lappend nets CTAIL
        } else {
            set unit [lindex {A B B A A B B A} [expr {$m / 2 - 1}]]
            lappend nets [expr {$unit eq "A" ? "SDIODE" : "CTRL"}]
        }
    }
    set tracks [dict create SDIODE [expr {$y + 0.5}] CTRL [expr {$y + 1.5}] SENSE [expr {$y + 2.8}] \
        VREF [expr {$y + 3.31}]]
    set tail [expr {$y - 0.44}]
    stripes $x $pitch $y 2.0 $nets [list CTAIL $tail] \
        [dict filter $tracks key SDIODE CTRL]
    set fingers {}
    foreach unit {SENSE VREF VREF SENSE SENSE VREF VREF SENSE} {
        lappend fingers $unit $unit
    }
    gates [expr {$x + $pitch}] $pitch 0.25 $y 2.0 top $fingers
    rect metal1 [expr {$x - 0.13}] $tail [expr {$x + 18 * $pitch + 0.13}] [expr {$tail + 0.3}]  ;# CTAIL
    riser -27.0 21.7 [expr {$tail + 0.15}] 2 1

    # Gates on two tracks above the bar
    foreach {net columns} {SENSE {2 9 16} VREF {5 13}} {
        set track [dict get $tracks $net]
        foreach column $columns {
            set gate [expr {$x + $column * $pitch}]
            strap $gate [expr {$y + 2.14}] [expr {$track + 0.15}]
            via 1 $gate $track
        }
    }
    hline metal2 [expr {$x + 2 * $pitch - 0.15}] -19.0 [dict get $tracks SENSE]
    hline metal2 [expr {$x + 5 * $pitch - 0.15}] [expr {$x + 13 * $pitch + 0.15}] [dict get $tracks VREF]

    # SDIODE AND CTRL
    # Both run down to the diodes, and CTRL on to the bleeds' track and XPCU.
    hline metal2 -30.35 -19.35 11.76                   ;# SDIODE, beside FAST in the channel
    riser -29.5 11.76 [dict get $tracks SDIODE] 2 2
    riser -30.2 10.79 11.76 1 2
    hline metal2 [expr {$x + 14 * $pitch}] -12.25 [dict get $tracks CTRL]
    riser -12.4 3.9 [dict get $tracks CTRL] 2 2
    stack -12.4 10.79 1 3
    riser 9.41 3.9 10.26 2 2
}

# SENSE AND REFERENCE
# Both sense resistors and C_f mirrored about the axis; the reference chain under the left C_if
# plate, VREF taken from a bottom jumper to the XMCR gates and VTOP from its upper end down to
# the channel and along it to XMVS.
proc if_amp::draw_cmfb_passives {} {
    variable sense_resistor
    variable reference_segment
    variable reference_segments
    variable sense_plate
    variable resistor_bottom
    variable upper_bottom
    set head [expr {$resistor_bottom + 0.15}]
    lassign $sense_resistor width length
    set sense [make_device rhigh w $width l $length bar 0 guard 0 vias 0 doports 0]
    lassign $reference_segment reference_width reference_length
    set reference [make_device rppd w $reference_width l $reference_length bar 0 guard 0 vias 0 doports 0]
    set cap [make_device cap_cmim w $sense_plate l $sense_plate doports 0]
    load if_amp

    resistor_chain $sense XRSP $sense_resistor {-18.3 -19.15}
    resistor_chain $sense XRSN $sense_resistor {18.3 19.15}
    centre $cap XCFP -17.0 28.4
    centre $cap XCFN 17.0 28.4

    # SENSE
    # Both sense resistors, both C_f bottom plates and the XMCS gates
    set joint 32.0
    riser -19.15 [expr {$upper_bottom + 2.8}] $head 2 1
    riser 19.15 $joint $head 3 1
    via 3 -19.15 $joint
    via 3 19.15 $joint
    hline metal4 -19.3 19.3 $joint
    via 4 -17.0 $joint
    via 4 17.0 $joint

    # REFERENCE
    # Equal segments from VSS at the right end: XRVB and XRVM, an even number, end on a bottom
    # jumper, which carries VREF; XRVT's last head is VTOP.
    lassign $reference_segments bottom middle upper
    if {($bottom + $middle) % 2} {
        error "VREF must fall on a bottom jumper of the reference chain"
    }
    set count [expr {$bottom + $middle + $upper}]
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [expr {-21.5 - 0.85 * $i}]
    }
    resistor_chain $reference XRV [list $reference_width $reference_length 1] $places
    riser -21.5 19.1 $head 2 1                         ;# VSS
    set tap [expr {[lindex $places [expr {$bottom + $middle - 1}]] - 0.425}]
    strap $tap 36.35 [expr {$head - 0.1}]
    riser $tap [expr {$upper_bottom + 3.31}] 36.5 2 1
    set vtop [lindex $places end]
    set upper_head [expr {$resistor_bottom + $reference_length + 0.71}]
    if {$count % 2 == 0} {
        set upper_head $head
    }
    riser $vtop 12.27 $upper_head 2 1
    hline metal2 -41.52 [expr {$vtop + 0.15}] 12.27   ;# VTOP
    riser -41.37 10.26 12.27 2 2
}
