# ERROR AMPLIFIER
# XPCH in the PBIAS row, XMVS and the diodes at the left of the logic PMOS row, XMCS (A) and
# XMCR (B) in the pair row left of the pair, in the pair's pattern on CTAIL. XMCT is drawn with
# the tail.
proc if_amp::draw_error_amplifier {} {
    variable channel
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
    device $error_dummy XDUMMY_ERROR_LEFT -20.5 23.6
    device $error_pair XMCS_XMCR -19.87 23.6
    device $error_dummy XDUMMY_ERROR_RIGHT -9.79 23.6
    set nets {}
    for {set m 0} {$m <= 18} {incr m} {
        if {$m % 2 == 1 || $m == 0 || $m == 18} {
            lappend nets CTAIL
        } else {
            set unit [lindex {A B B A A B B A} [expr {$m / 2 - 1}]]
            lappend nets [expr {$unit eq "A" ? "SDIODE" : "CTRL"}]
        }
    }
    stripes -20.5 0.63 23.6 2.0 $nets {CTAIL 23.16} {SDIODE 24.1 CTRL 25.1}
    set fingers {}
    foreach unit {SENSE VREF VREF SENSE SENSE VREF VREF SENSE} {
        lappend fingers $unit $unit
    }
    gates -19.87 0.63 0.25 23.6 2.0 top $fingers
    rect metal1 -20.63 23.16 -9.03 23.46               ;# CTAIL
    hline metal2 -19.65 -19.0 24.1                     ;# SDIODE to its riser
    via 1 -14.0 23.31
    vline metal2 -14.0 21.55 23.46

    # Gates on the pair's two gate tracks, left of the pair
    foreach x {-19.24 -14.83 -10.42} {
        strap $x 25.74 26.45
        via 1 $x 26.3
    }
    foreach x {-17.35 -12.31} {
        strap $x 25.74 26.96
        via 1 $x 26.81
    }
    hline metal2 -19.39 -10.27 26.3                    ;# SENSE
    hline metal2 -24.625 -12.16 26.81                  ;# VREF

    # SDIODE AND CTRL
    # Both run down to the diodes, and CTRL on to the bleeds' track and XPCU.
    hline metal2 -30.35 -19.35 11.76                   ;# SDIODE, beside FAST in the channel
    riser -19.5 11.76 24.1 2 2
    riser -30.2 10.79 11.76 1 2
    riser -12.4 3.9 25.1 2 2
    stack -12.4 10.79 1 3
    riser 9.41 3.9 10.26 2 2
}

# SENSE AND REFERENCE
# Both sense resistors and C_f mirrored about the axis; the reference chain under the left C_if
# plate, VREF taken from its bottom jumper to the XMCR gates and VTOP along the channel to XMVS.
proc if_amp::draw_cmfb_passives {} {
    variable sense_resistor
    variable reference_resistor
    variable sense_plate
    variable resistor_bottom
    set head [expr {$resistor_bottom + 0.15}]
    lassign $sense_resistor width length
    set sense [make_device rhigh w $width l $length bar 0 guard 0 vias 0 doports 0]
    lassign $reference_resistor reference_width reference_length
    set reference [make_device rppd w $reference_width l $reference_length bar 0 guard 0 vias 0 doports 0]
    set cap [make_device cap_cmim w $sense_plate l $sense_plate doports 0]
    load if_amp

    resistor_chain $sense XRSP $sense_resistor {-18.3 -19.15}
    resistor_chain $sense XRSN $sense_resistor {18.3 19.15}
    centre $cap XCFP -17.0 28.4
    centre $cap XCFN 17.0 28.4

    # SENSE
    # Both sense resistors, both C_f bottom plates and the XMCS gates
    riser -19.15 26.3 $head 2 1
    riser 19.15 29.0 $head 3 1
    via 3 -19.15 29.0
    via 3 19.15 29.0
    hline metal4 -19.3 19.3 29.0
    via 4 -17.0 29.0
    via 4 17.0 29.0

    # REFERENCE
    resistor_chain $reference XRV $reference_resistor {-21.5 -22.35 -23.2 -24.05 -24.9 -25.75}
    riser -21.5 19.1 $head 2 1                         ;# VSS
    strap -24.475 36.35 [expr {$head - 0.1}]
    riser -24.475 26.81 36.5 2 1
    riser -25.75 12.27 $head 2 1
    hline metal2 -41.52 -25.6 12.27                    ;# VTOP
    riser -41.37 10.26 12.27 2 2
}
