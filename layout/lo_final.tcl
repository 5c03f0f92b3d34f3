axis_helpers lo_final 6.8

proc draw_lo_final {} {
    # DEVICES
    # Gate contacts of the PMOS row face down and those of the NMOS row face up.
    # Each input then meets its two gates in the gap between the rows.
    set final_p [make_device sg13_lv_pmos w 2.0 l 0.13 nf 4 topc 0 botc 1 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set header [make_device sg13_lv_pmos w 4.0 l 0.13 nf 4 topc 0 botc 1 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set enable_p [make_device sg13_lv_pmos w 1.0 l 0.13 nf 1 topc 0 botc 1 \
        viagate 0 viasrc 0 viadrn 0 doports 0]
    set final_n [make_device sg13_lv_nmos w 2.0 l 0.13 nf 2 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set clamp [make_device sg13_lv_nmos w 1.0 l 0.13 nf 1 topc 1 botc 0 \
        viagate 0 viasrc 0 viadrn 0 doports 0]
    set enable_n [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 \
        viagate 0 viasrc 0 viadrn 0 doports 0]

    cellname create lo_final
    load lo_final

    # PLACEMENT
    # The header is split into two halves of four fingers that sit either side
    # of the enable PMOS, which keeps the row a mirror image about the axis.
    lo_final::put $final_p Xop_p -5.0 6.305
    lo_final::put $final_p Xon_p 5.0 6.305 h
    lo_final::put $header Xhead_left -2.0 7.305
    lo_final::put $header Xhead_right 2.0 7.305 h
    lo_final::put $enable_p Xenp 0.0 5.805
    lo_final::put $final_n Xop_n -5.0 2.495
    lo_final::put $final_n Xon_n 5.0 2.495 h
    lo_final::put $clamp Xclp -2.0 2.995
    lo_final::put $clamp Xcln 2.0 2.995 h
    lo_final::put $enable_n Xenn 0.0 3.245
    load lo_final

    # SUBSTRATE TIE AND VSS RAIL
    lo_final::rect metal1 -6.8 0.0 6.8 1.0
    lo_final::rect psd -6.5 0.15 6.5 0.85
    lo_final::rect psc -6.43 0.22 6.43 0.78

    # WELL TIE AND VDD RAIL
    lo_final::rect nwell -6.8 4.9 6.8 11.2
    lo_final::rect metal1 -6.8 9.75 6.8 10.95
    lo_final::rect nsd -6.5 9.85 6.5 10.85
    lo_final::rect nsc -6.43 9.92 6.43 10.78

    # NMOS SOURCES
    lo_final::pair metal1 -5.13 0.9 -4.87 1.6
    lo_final::pair metal1 -1.875 0.9 -1.615 2.6
    lo_final::rect metal1 0.125 0.9 0.385 3.1

    # PMOS SOURCES TO VDD
    lo_final::pair metal1 -2.64 9.2 -2.38 9.85
    lo_final::pair metal1 -1.62 9.2 -1.36 9.85
    lo_final::rect metal1 0.125 6.2 0.385 9.85

    # GATE STRAPS
    # DP and DN, then ENB to the header halves and clamps, then EN on the axis
    lo_final::pair metal1 -5.13 3.54 -4.87 5.26
    lo_final::pair metal1 -2.13 3.54 -1.87 5.26
    lo_final::rect metal1 -0.13 3.54 0.13 5.26

    # ENB
    # Both enable drains are reached by a Metal1 line beside the gate pads,
    # because the drain stripes sit right above and below those pads.
    lo_final::rect metal1 -0.53 3.0 -0.31 5.9
    lo_final::rect metal1 -2.13 3.87 -0.31 4.13
    lo_final::rect metal1 0.31 3.87 2.13 4.13
    lo_final::rect metal1 0.31 3.84 0.53 4.16
    lo_final::rect metal2 -0.53 3.85 0.53 4.15
    lo_final::pair via1 -0.52 3.9 -0.32 4.1

    # INPUTS AND EN TO THE TOP EDGE
    lo_final::pair metal2 -5.2 4.45 -4.8 4.85
    lo_final::pair via1 -5.1 4.55 -4.9 4.75
    lo_final::pair via2 -5.1 4.55 -4.9 4.75
    lo_final::pair metal3 -5.15 4.45 -4.85 11.2
    lo_final::rect metal2 -0.2 4.45 0.2 4.85
    lo_final::rect via1 -0.1 4.55 0.1 4.75
    lo_final::rect via2 -0.1 4.55 0.1 4.75
    lo_final::rect metal3 -0.15 4.45 0.15 11.2

    # OUTPUTS
    lo_final::pair metal2 -6.2 5.6 -3.8 5.95
    foreach x {-6.02 -5.0 -3.98} {
        lo_final::pair via1 [expr {$x - 0.1}] 5.675 [expr {$x + 0.1}] 5.875
    }
    lo_final::pair metal2 -6.2 2.65 -2.1 3.0
    foreach x {-5.51 -4.49 -2.255} {
        lo_final::pair via1 [expr {$x - 0.1}] 2.725 [expr {$x + 0.1}] 2.925
    }
    lo_final::pair metal2 -6.2 0.0 -5.9 5.95

    # HEAD
    lo_final::rect metal2 -5.7 6.55 5.7 7.3
    foreach x {-5.51 -4.49 -3.02 -2.0 -0.98} {
        lo_final::pair via1 [expr {$x - 0.1}] 6.6 [expr {$x + 0.1}] 7.25
    }

    # PORTS
    lo_final::label_port DP metal3 -5.15 10.9 -4.85 11.2 1
    lo_final::label_port DN metal3 4.85 10.9 5.15 11.2 2
    lo_final::label_port EN metal3 -0.15 10.9 0.15 11.2 3
    lo_final::label_port OP metal2 -6.2 0.0 -5.9 0.3 4
    lo_final::label_port ON metal2 5.9 0.0 6.2 0.3 5
    lo_final::label_port VDD metal1 -6.8 9.75 6.8 10.95 6
    lo_final::label_port VSS metal1 -6.8 0.0 6.8 1.0 7
}
