namespace eval if_amp {
    # Metal2 tracks of the channel between the logic rows
    variable channel [dict create FASTB 11.25 FAST 11.76 BOOSTB 12.27 BOOST 12.78 ENB 13.29 \
        EN 13.80 CM 14.31 NBIAS 14.82]
}

# LOGIC ROWS
# Local inverters, the FAST bypass switches, the boost and pre-charge switches and the mirror
# gate switches. PMOS diffusion tops sit at y = 10.5 and NMOS bottoms at 15.5, with their gate
# pads facing the channel between them.
proc if_amp::draw_logic {} {
    variable channel
    set bypass_p [mos_cell pmos 2 0.13 1 top]
    set small_p [mos_cell pmos 0.5 0.13 1 top]
    set inverter_p [mos_cell pmos 1 0.13 1 top]
    set boost_top [mos_cell pmos 2 0.13 4 top]
    set boost_switch [mos_cell pmos 2.5 0.13 4 top]
    set bypass_n [mos_cell nmos 2 0.13 1 bottom]
    set small_n [mos_cell nmos 0.5 0.13 1 bottom]
    set gate_switch [mos_cell nmos 1 0.13 1 bottom]
    set boost_return [mos_cell nmos 2 0.13 2 bottom]
    set boost_sink [mos_cell nmos 2.5 0.13 4 bottom]
    load if_amp

    # PMOS ROW
    device $bypass_p XFPP -5.0 8.5
    device $bypass_p XFPN 4.49 8.5
    stripes -5.0 0.51 8.5 2.0 {GP CM} {} {GP 10.26 CM 9.23}
    stripes 4.49 0.51 8.5 2.0 {CM GN} {} {GN 10.26 CM 9.23}
    gates -5.0 0.51 0.13 8.5 2.0 top {FASTB}
    gates 4.49 0.51 0.13 8.5 2.0 top {FASTB}
    device $small_p XPCU 8.9 10.0
    stripes 8.9 0.51 10.0 0.5 {VDD CTRL} {VDD 7.45} {CTRL 10.26}
    gates 8.9 0.51 0.13 10.0 0.5 top {EN}
    device $small_p XPU 10.2 10.0
    stripes 10.2 0.51 10.0 0.5 {VDD PBIAS} {VDD 7.45} {PBIAS 10.26}
    gates 10.2 0.51 0.13 10.0 0.5 top {EN}
    device $boost_top XQRT 11.7 8.5
    stripes 11.7 0.51 8.5 2.0 {VDD PBTOP VDD PBTOP VDD} {VDD 7.45} {PBTOP 9.74}
    gates 11.7 0.51 0.13 8.5 2.0 top [lrepeat 4 BOOSTB]
    device $boost_switch XBSW 16.2 8.0
    stripes 16.2 0.51 8.0 2.5 {BTOP CM BTOP CM BTOP} {} {BTOP 9.23 CM 10.26}
    gates 16.2 0.51 0.13 8.0 2.5 top [lrepeat 4 BOOSTB]
    device $inverter_p XSGP 34.0 9.5
    stripes 34.0 0.51 9.5 1.0 {NGATE NBIAS} {} {NGATE 10.26 NBIAS 10.26}
    gates 34.0 0.51 0.13 9.5 1.0 top {ENB}
    foreach {name x in out} {XIEP 36.0 EN ENB XIFP 38.0 FAST FASTB XIBP 40.0 BOOST BOOSTB} {
        device $inverter_p $name $x 9.5
        stripes $x 0.51 9.5 1.0 [list VDD $out] {VDD 7.45} [list $out 10.26]
        gates $x 0.51 0.13 9.5 1.0 top [list $in]
    }

    # CHANNEL
    # Wherever a PMOS and an NMOS gate share an x, the PMOS gate's net runs on the lower track.
    hline metal2 -4.9 38.66 11.25                      ;# FASTB
    hline metal2 -4.9 44.0 11.76                       ;# FAST
    hline metal2 12.31 40.66 12.27                     ;# BOOSTB
    hline metal2 25.4 44.0 12.78                       ;# BOOST
    hline metal2 -41.83 36.66 13.29                    ;# ENB
    hline metal2 7.85 44.0 13.80                       ;# EN
    hline metal2 -10.7 24.65 14.31                     ;# CM
    hline metal2 34.36 44.0 14.82                      ;# NBIAS
    foreach {x net} {-4.745 FASTB 4.745 FASTB 9.155 EN 10.455 EN 12.465 BOOSTB 16.965 BOOSTB
            34.255 ENB} {
        set y [dict get $channel $net]
        strap $x 10.64 [expr {$y + 0.15}]
        via 1 $x $y
    }

    # NMOS ROW
    device $bypass_n XFNP -5.0 15.5
    device $bypass_n XFNN 4.49 15.5
    stripes -5.0 0.51 15.5 2.0 {GP CM} {} {GP 17.0 CM 16.0}
    stripes 4.49 0.51 15.5 2.0 {CM GN} {} {GN 17.0 CM 16.0}
    gates -5.0 0.51 0.13 15.5 2.0 bottom {FAST}
    gates 4.49 0.51 0.13 15.5 2.0 bottom {FAST}
    device $small_n XCMD 8.3 15.5
    stripes 8.3 0.51 15.5 0.5 {VSS CM} {VSS 18.6} {CM 15.75}
    gates 8.3 0.51 0.13 15.5 0.5 bottom {ENB}
    device $boost_sink XBNS 24.8 15.5
    stripes 24.8 0.51 15.5 2.5 {VSS BRET VSS BRET VSS} {VSS 18.6} {BRET 17.5}
    gates 24.8 0.51 0.13 15.5 2.5 bottom [lrepeat 4 BOOST]
    device $boost_return XQRS 29.0 15.5
    stripes 29.0 0.51 15.5 2.0 {PBRET PBIAS PBRET} {} {PBRET 17.0 PBIAS 16.0}
    gates 29.0 0.51 0.13 15.5 2.0 bottom {BOOST BOOST}
    device $small_n XSGD 31.0 15.5
    stripes 31.0 0.51 15.5 0.5 {VSS NGATE} {VSS 18.6} {NGATE 15.75}
    gates 31.0 0.51 0.13 15.5 0.5 bottom {ENB}
    device $gate_switch XSGN 34.0 15.5
    stripes 34.0 0.51 15.5 1.0 {NGATE NBIAS} {} {NGATE 15.75 NBIAS 15.75}
    gates 34.0 0.51 0.13 15.5 1.0 bottom {EN}
    foreach {name x in out} {XIEN 36.0 EN ENB XIFN 38.0 FAST FASTB XIBN 40.0 BOOST BOOSTB} {
        device $small_n $name $x 15.5
        stripes $x 0.51 15.5 0.5 [list VSS $out] {VSS 18.6} [list $out 15.75]
        gates $x 0.51 0.13 15.5 0.5 bottom [list $in]
    }
    foreach {x net} {-4.745 FAST 4.745 FAST 8.555 ENB 25.565 BOOST 29.51 BOOST 31.255 ENB 34.255 EN} {
        set y [dict get $channel $net]
        strap $x [expr {$y - 0.15}] 15.36
        via 1 $x $y
    }

    # INVERTERS
    # One gate strap through the channel and the output on Metal3
    foreach {x in out} {36.0 EN ENB 38.0 FAST FASTB 40.0 BOOST BOOSTB} {
        set gate [expr {$x + 0.255}]
        strap $gate 10.64 15.36
        via 1 $gate [dict get $channel $in]
        set drain [expr {$x + 0.51}]
        riser $drain 10.26 15.75 2 2
        stack $drain [dict get $channel $out] 2 3
    }

    # BOOST LEGS
    # PBRET from XQRS to XQRN, BRET from XBNS to XBRS
    riser 29.8 17.0 21.7 2 2
    riser 28.1 17.5 [expr {$if_amp::resistor_bottom + 0.15}] 2 1
    hline metal2 26.33 28.25 17.5
}
