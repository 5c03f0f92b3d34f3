source [file join [file dirname [file normalize [info script]]] devices.tcl]

axis_helpers lo_buffer 15.57

# HELPERS

# Via of one cut centred at (x, y), and its mirror image.
proc lo_buffer::cut {via x y} {
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc lo_buffer::cut_pair {via x y} {
    pair $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cuts from Metal FROM up to Metal TO at (x, y), with 0.4 um pads on the
# metals above FROM for the minimum area. The lower metal is already drawn.
proc lo_buffer::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
        rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc lo_buffer::stack_pair {x y from to} {
    stack $x $y $from $to
    stack [expr {-$x}] $y $from $to
}

# Places a MOS generator cell by its x from the axis and the bottom of its
# diffusion. The diffusion sits 0.095 um off the cell centre, away from the
# side that carries the gate contacts.
proc lo_buffer::device {cell instance x bottom width contacts {orient 0}} {
    set shift [expr {$contacts eq "top" ? 0.095 : -0.095}]
    put $cell $instance $x [expr {$bottom + $width / 2.0 + $shift}] $orient
}

proc lo_buffer::device_pair {cell instance x bottom width contacts} {
    device $cell ${instance}_left [expr {-$x}] $bottom $width $contacts
    device $cell ${instance}_right $x $bottom $width $contacts h
}

# Metal1 line 0.26 um wide along a diffusion strip or gate strap at x
proc lo_buffer::strap {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc lo_buffer::strap_pair {x y1 y2} {
    strap $x $y1 $y2
    strap [expr {-$x}] $y1 $y2
}

# Metal2 track 0.3 um wide centred on y
proc lo_buffer::track {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc lo_buffer::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label_port $name $layer $x1 $y1 $x2 $y2 $index
}

proc draw_lo_buffer {} {
    set plain {viasrc 0 viadrn 0 viagate 0 doports 0}

    # DEVICES
    # One row pair, gate contacts facing the gap between the rows.
    set latch_n [make_device sg13_lv_nmos w 0.3 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set taper1_n [make_device sg13_lv_nmos w 0.6 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set taper2_n [make_device sg13_lv_nmos w 0.8 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set stage_n [make_device sg13_lv_nmos w 1.6 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set enable_n [make_device sg13_lv_nmos w 1.0 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set footer_n [make_device sg13_lv_nmos w 1.2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set clamp_n [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set footer2_n [make_device sg13_lv_nmos w 1.6 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set latch_p [make_device sg13_lv_pmos w 0.6 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set taper1_p [make_device sg13_lv_pmos w 1.2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set taper2_p [make_device sg13_lv_pmos w 1.6 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set stage_p [make_device sg13_lv_pmos w 3.2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set reference_head [make_device sg13_lv_pmos w 2.0 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set enable_p [make_device sg13_lv_pmos w 2.0 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set header_p [make_device sg13_lv_pmos w 2.4 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set stage_head [make_device sg13_lv_pmos w 3.2 l 0.13 nf 4 topc 0 botc 1 conn_gates 1 {*}$plain]
    set header2_p [make_device sg13_lv_pmos w 3.2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 {*}$plain]
    set capacitor [make_device cap_cmim w 10 l 10 doports 0]
    set resistor [make_device rhigh w 0.5 l 15 bar 0 guard 0 vias 0 doports 0]
    set reference_resistor [make_device rppd w 0.5 l 12.5 bar 0 guard 0 vias 0 doports 0]

    cellname create lo_buffer
    load lo_buffer

    # PLACEMENT
    # The LO path of each side is packed against the axis: latch, taper 1,
    # taper 2 and the self-biased stage, with R_f and the stage's clamp just
    # outside it. The shared footers and headers and the stage's header sit
    # beyond R_f, then the enable inverter and the bias reference at the right
    # end. Every two-finger LO device has its drain in the middle, and taper 2
    # stands right above the DP and DN stubs.
    lo_buffer::device $footer_n Xfx 0.0 2.4 1.2 top
    lo_buffer::device_pair $latch_n Xlatch_n 1.68 3.3 0.3 top
    lo_buffer::device_pair $taper1_n Xt1_n 3.34 3.0 0.6 top
    lo_buffer::device_pair $taper2_n Xt2_n 5.0 2.8 0.8 top
    lo_buffer::device_pair $stage_n Xn 6.66 2.0 1.6 top
    lo_buffer::device_pair $clamp_n Xpd 8.4 3.1 0.5 top
    lo_buffer::device_pair $footer_n Xf1 10.26 2.4 1.2 top
    lo_buffer::device_pair $footer2_n Xf2 14.52 2.0 1.6 top
    lo_buffer::device $enable_n Xenn 15.89 2.6 1.0 top
    lo_buffer::device $enable_n Xreference_foot 17.6 2.6 1.0 top
    lo_buffer::device $clamp_n Xreference_down 20.255 3.1 0.5 top
    lo_buffer::device $header_p Xhx 0.0 6.5 2.4 bottom
    lo_buffer::device_pair $latch_p Xlatch_p 1.68 6.5 0.6 bottom
    lo_buffer::device_pair $taper1_p Xt1_p 3.34 6.5 1.2 bottom
    lo_buffer::device_pair $taper2_p Xt2_p 5.0 6.5 1.6 bottom
    lo_buffer::device_pair $stage_p Xp 6.66 6.5 3.2 bottom
    lo_buffer::device_pair $header_p Xh1 10.26 6.5 2.4 bottom
    lo_buffer::device_pair $stage_head Xhead 12.39 6.5 3.2 bottom
    lo_buffer::device_pair $header2_p Xh2 14.52 6.5 3.2 bottom
    lo_buffer::device $enable_p Xenp 15.89 6.5 2.0 bottom
    lo_buffer::device $reference_head Xreference_head 17.6 6.5 2.0 bottom
    lo_buffer::device $enable_p Xreference_diode 19.3 6.5 2.0 bottom

    # R_f stands in the gap with its lower end (S1) and rises to C_in, whose
    # bottom plate (IN) on Metal5 lies over the upper part of the cell. C_p
    # stands above C_in on the same LO plate, 1 um away for the wide-metal
    # space, with R_b outside both. The two sides' plates are kept 1.6 um apart
    # to limit the coupling between the sides. The reference resistor is four
    # segments in series at the right end.
    lo_buffer::put $resistor Xrf_left -8.42 12.98
    lo_buffer::put $resistor Xrf_right 8.42 12.98 h
    lo_buffer::put $resistor Xrb_left -13.0 20.11
    lo_buffer::put $resistor Xrb_right 13.0 20.11 h
    lo_buffer::put $capacitor Xcin_left -6.4 15.4
    lo_buffer::put $capacitor Xcin_right 6.4 15.4 h
    lo_buffer::put $capacitor Xcp_left -6.4 27.6
    lo_buffer::put $capacitor Xcp_right 6.4 27.6 h
    foreach {index x} {1 14.5 2 15.35 3 16.2 4 17.05} {
        lo_buffer::put $reference_resistor Xreference_r$index $x 19.0
    }
    load lo_buffer
    select clear

    # RAILS, TIES AND WELLS
    # The well is cut where R_f passes, and each part has its own tap.
    lo_buffer::rect metal1 -15.57 0.0 21.2 1.0
    lo_buffer::rect psd -15.42 0.15 21.05 0.85
    lo_buffer::rect psc -15.35 0.22 20.98 0.78
    lo_buffer::rect metal1 -15.57 10.1 21.2 11.3
    lo_buffer::rect nwell -7.63 6.15 7.63 11.55
    lo_buffer::rect nwell -15.52 6.15 -9.27 11.55
    lo_buffer::rect nwell 9.27 6.15 21.1 11.55
    lo_buffer::rect nsd -7.33 10.2 7.33 11.2
    lo_buffer::rect nsc -7.26 10.27 7.26 11.13
    lo_buffer::rect nsd -15.17 10.2 -9.57 11.2
    lo_buffer::rect nsc -15.1 10.27 -9.64 11.13
    lo_buffer::rect nsd 9.57 10.2 20.8 11.2
    lo_buffer::rect nsc 9.64 10.27 20.73 11.13

    # NMOS SOURCES
    # To the rail, or down to their Metal2 track below the row.
    lo_buffer::strap_pair 0.51 1.0 2.5
    foreach x {9.75 10.77} {
        lo_buffer::strap_pair $x 1.0 2.5
    }
    foreach x {6.15 7.17} {
        lo_buffer::strap_pair $x 1.0 2.7
    }
    lo_buffer::strap_pair 8.655 1.0 3.2
    foreach x {14.01 15.03} {
        lo_buffer::strap_pair $x 1.0 2.1
    }
    lo_buffer::strap 15.635 1.0 2.7
    lo_buffer::strap 17.855 1.0 2.7
    lo_buffer::strap 20.51 1.0 3.2
    lo_buffer::strap 0.0 2.35 2.5
    foreach {x y1 y2} {1.17 2.35 3.5 2.19 2.35 3.5 2.83 1.8 3.1 3.85 1.8 3.1 4.49 1.25 2.9 5.51 1.25 2.9
            10.26 1.8 2.5 14.52 1.25 2.1} {
        lo_buffer::strap_pair $x $y1 $y2
    }
    lo_buffer::track -14.52 14.52 1.4            ;# F2
    foreach x {4.49 5.51 14.52} {
        lo_buffer::cut_pair via1 $x 1.4
    }
    lo_buffer::track -10.26 10.26 1.95           ;# F1
    foreach x {2.83 3.85 10.26} {
        lo_buffer::cut_pair via1 $x 1.95
    }
    lo_buffer::track -2.19 2.19 2.5              ;# FX
    lo_buffer::cut via1 0.0 2.5
    foreach x {1.17 2.19} {
        lo_buffer::cut_pair via1 $x 2.5
    }

    # PMOS SOURCES
    lo_buffer::strap_pair 0.51 8.8 10.1
    foreach x {9.75 10.77} {
        lo_buffer::strap_pair $x 8.8 10.1
    }
    foreach x {11.37 12.39 13.41} {
        lo_buffer::strap_pair $x 8.4 10.1
    }
    foreach x {14.01 15.03} {
        lo_buffer::strap_pair $x 9.6 10.1
    }
    lo_buffer::strap 15.635 8.4 10.1
    foreach x {17.09 18.11} {
        lo_buffer::strap $x 8.4 10.1
    }
    foreach {x y1 y2} {1.17 7.0 7.5 2.19 7.0 7.5 2.83 7.6 8.05 3.85 7.6 8.05 4.49 8.0 8.6 5.51 8.0 8.6} {
        lo_buffer::strap_pair $x $y1 $y2
    }
    lo_buffer::track -2.19 2.19 7.35             ;# HX
    lo_buffer::cut via1 0.0 7.35
    foreach x {1.17 2.19} {
        lo_buffer::cut_pair via1 $x 7.35
    }
    lo_buffer::track -12.9 -6.15 7.35            ;# HEAD
    lo_buffer::track 6.15 12.9 7.35
    foreach x {6.15 7.17 11.88 12.9} {
        lo_buffer::cut_pair via1 $x 7.35
    }
    lo_buffer::track -10.26 10.26 7.9            ;# H1
    foreach x {2.83 3.85 10.26} {
        lo_buffer::cut_pair via1 $x 7.9
    }
    lo_buffer::track -14.52 14.52 8.45           ;# H2
    foreach x {4.49 5.51 14.52} {
        lo_buffer::cut_pair via1 $x 8.45
    }

    # DRAINS
    # The latch and taper 1 drains (T1P) share a Metal2 bar in each row and one
    # Metal3 link. The self-biased stage (S1P) and the enable inverter (ENB)
    # have a link each, and S1P reaches the clamp's drain on Metal2 below the
    # gate tracks. Taper 2 joins its drains (DP) on Metal5, well above the T1P
    # straps and links around it.
    lo_buffer::strap_pair 1.68 2.95 3.5
    lo_buffer::strap_pair 3.34 2.95 3.1
    foreach y {3.1 6.75} {
        lo_buffer::pair metal2 1.53 [expr {$y - 0.15}] 3.49 [expr {$y + 0.15}]
        lo_buffer::cut_pair via1 1.68 $y
        lo_buffer::cut_pair via1 3.34 $y
        lo_buffer::cut_pair via2 2.51 $y
        lo_buffer::stack_pair 6.66 $y 1 2
        lo_buffer::cut_pair via2 6.66 $y
        lo_buffer::stack_pair 5.0 $y 1 5
        lo_buffer::stack 16.145 $y 1 2
        lo_buffer::cut via2 16.145 $y
    }
    lo_buffer::pair metal3 2.36 2.95 2.66 6.9
    lo_buffer::pair metal3 6.51 2.9 6.81 6.95
    lo_buffer::rect metal3 15.995 2.9 16.295 7.9
    lo_buffer::pair metal5 4.85 2.9 5.15 6.95
    lo_buffer::pair metal1 8.015 2.9 8.275 3.5
    lo_buffer::pair metal2 6.66 2.95 8.3 3.25
    lo_buffer::cut_pair via1 8.145 3.1

    # DP AND DN
    lo_buffer::pair metal3 4.85 0.0 5.15 3.3

    # GATES
    # Straps join each inverter's gates across the gap, where the crossed
    # tracks a (5.35) and b (4.5) carry T1P, T1N, S1P and S1N. The latch and
    # taper 2 straps sit at the inner ends of their gate bars, so that T1P stays
    # short. Taper 1's sits in the middle of its bar, to keep S1P off taper 2's.
    # The self-biased stage's two gates stay apart.
    foreach x {1.17 3.34 4.49} {
        lo_buffer::strap_pair $x 3.74 6.36
    }
    lo_buffer::strap 15.89 3.74 6.36
    lo_buffer::track -4.49 1.17 5.35             ;# T1P
    lo_buffer::track -1.17 4.49 4.5              ;# T1N
    lo_buffer::track -8.42 -3.34 4.5             ;# S1P
    lo_buffer::track 3.34 8.42 5.35              ;# S1N
    foreach {x y} {-4.49 5.35 1.17 5.35 -1.17 4.5 4.49 4.5 -3.34 4.5 3.34 5.35} {
        lo_buffer::cut via1 $x $y
    }
    foreach {x y} {-2.51 5.35 2.51 4.5 -6.66 4.5 6.66 5.35} {
        lo_buffer::cut via2 $x $y
    }

    # R_f LOWER ENDS
    lo_buffer::pair metal1 8.19 5.02 8.65 5.38
    lo_buffer::cut_pair via1 8.42 5.2
    lo_buffer::rect metal2 -8.57 4.35 -8.27 5.35
    lo_buffer::rect metal2 8.27 5.05 8.57 5.5

    # INP AND INN
    # The NMOS gate rises on Metal3 beside its drain link, clear of the
    # crossed tracks, to C_in's bottom plate. R_f's upper end reaches the
    # plate through a stack.
    lo_buffer::pair metal1 7.04 3.74 7.61 4.06
    lo_buffer::cut_pair via1 7.41 3.9
    lo_buffer::pair metal2 7.21 3.7 7.61 4.1
    lo_buffer::cut_pair via2 7.41 3.9
    lo_buffer::pair metal3 7.26 3.7 7.56 9.7
    lo_buffer::stack_pair 7.41 9.5 3 5
    lo_buffer::pair metal5 7.16 9.3 7.66 10.2
    lo_buffer::pair metal1 8.19 20.61 8.65 20.91
    lo_buffer::stack_pair 8.42 20.76 1 5

    # PGP AND PGN
    # The PMOS gate turns out under the NMOS gate's riser on Metal2 and rises
    # on Metal3 outside R_f, under C_in, to C_p's bottom plate. R_b's upper end
    # reaches the plate on Metal5 from outside.
    lo_buffer::pair metal1 7.04 5.81 7.61 6.36
    lo_buffer::cut_pair via1 7.41 5.96
    lo_buffer::pair metal2 7.21 5.76 9.6 6.16
    lo_buffer::cut_pair via2 9.45 5.96
    lo_buffer::pair metal3 9.3 5.76 9.6 22.7
    lo_buffer::stack_pair 9.45 22.5 3 5
    lo_buffer::pair metal1 12.77 27.74 13.23 28.04
    lo_buffer::stack_pair 13.0 27.89 1 5
    lo_buffer::pair metal5 11.9 27.69 13.2 28.09

    # VBP
    # One Metal1 line above the VDD rail joins both R_b lower ends to the
    # reference, under the C_in plates, where the two sides' LO cancels.
    lo_buffer::pair metal1 12.77 11.6 13.23 12.48
    lo_buffer::rect metal1 -13.23 11.6 20.15 11.9

    # REFERENCE
    # The header's drain (HEAD) reaches the diode's source on Metal2. VBP runs
    # on Metal2 from the pull-down's drain past the diode, where the diode's
    # gate and drain join it, up past the rail. The resistor's far end (RB)
    # comes down to the footer on Metal3.
    lo_buffer::cut via1 17.6 7.35
    lo_buffer::cut via1 19.045 7.35
    lo_buffer::rect metal2 17.45 7.2 19.2 7.5
    lo_buffer::rect metal1 19.17 6.2 19.685 6.36
    lo_buffer::rect metal1 19.425 6.2 19.685 6.9
    lo_buffer::rect metal1 19.425 6.6 20.2 6.9
    lo_buffer::stack 20.0 6.75 1 2
    lo_buffer::rect metal2 19.85 3.15 20.15 11.9
    lo_buffer::cut via1 20.0 3.35
    lo_buffer::cut via1 20.0 11.75
    lo_buffer::rect metal1 17.215 2.9 17.475 3.5
    lo_buffer::cut via1 17.345 3.1
    lo_buffer::rect metal2 16.6 2.95 17.5 3.25
    lo_buffer::cut via2 16.75 3.1
    lo_buffer::rect metal3 16.6 2.95 16.9 12.67
    lo_buffer::rect metal1 14.27 11.6 14.73 12.55
    lo_buffer::rect metal1 14.27 25.4 15.58 25.66
    lo_buffer::rect metal1 15.12 12.34 16.43 12.6
    lo_buffer::rect metal1 15.97 25.4 17.28 25.66
    lo_buffer::rect metal1 16.82 12.3 17.28 12.65
    lo_buffer::stack 17.05 12.47 1 3
    lo_buffer::rect metal3 16.6 12.27 17.25 12.67

    # EN AND ENB
    # Both run on Metal4 over the rows, away from the LO tracks in the gap,
    # and reach each footer and header gate through a short spur. The clamps
    # and the reference's pull-down take ENB down to their gates. EN leaves at
    # the right edge.
    foreach x {0.0 -10.26 10.26 -14.52 14.52 17.6} {
        lo_buffer::rect metal1 [expr {$x - 0.15}] 3.74 [expr {$x + 0.15}] 4.07
        lo_buffer::stack $x 3.92 1 4
        lo_buffer::rect metal4 [expr {$x - 0.15}] 2.0 [expr {$x + 0.15}] 4.12
    }
    foreach x {0.0 -10.26 10.26 -12.39 12.39 -14.52 14.52 17.6} {
        lo_buffer::rect metal1 [expr {$x - 0.15}] 5.79 [expr {$x + 0.15}] 6.36
        lo_buffer::stack $x 5.94 1 4
        lo_buffer::rect metal4 [expr {$x - 0.15}] 5.74 [expr {$x + 0.15}] 7.9
    }
    foreach x {-8.4 8.4} {
        lo_buffer::rect metal1 [expr {$x - 0.15}] 3.74 [expr {$x + 0.15}] 4.07
        lo_buffer::stack $x 3.92 1 4
        lo_buffer::rect metal4 [expr {$x - 0.15}] 3.72 [expr {$x + 0.15}] 7.9
    }
    lo_buffer::rect metal1 20.105 3.74 20.9 4.07
    lo_buffer::stack 20.75 3.92 1 4
    lo_buffer::rect metal4 20.6 3.72 20.9 7.9
    lo_buffer::rect metal4 -14.72 2.0 21.2 2.3        ;# EN
    lo_buffer::rect metal4 -14.72 7.6 20.9 7.9        ;# ENB
    lo_buffer::cut via3 16.145 7.75
    lo_buffer::cut via1 15.89 3.92
    lo_buffer::rect metal2 14.52 3.77 16.04 4.07

    # LO INPUTS
    # One TopMetal1 plate per side over C_in and C_p
    lo_buffer::pair metal6 5.4 20.1 7.4 23.2
    lo_buffer::pair metal6 5.4 32.2 7.4 33.2

    # PORTS, in the order of the schematic
    lo_buffer::pin LOP 1 metal6 -7.4 32.8 -5.4 33.2
    lo_buffer::pin LON 2 metal6 5.4 32.8 7.4 33.2
    lo_buffer::pin EN 3 metal4 20.8 2.0 21.2 2.3
    lo_buffer::pin DP 4 metal3 -5.15 0.0 -4.85 0.3
    lo_buffer::pin DN 5 metal3 4.85 0.0 5.15 0.3
    lo_buffer::pin VDD 6 metal1 20.8 10.1 21.2 11.3
    lo_buffer::pin VSS 7 metal1 20.8 0.0 21.2 1.0
}
