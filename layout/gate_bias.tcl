axis_helpers gate_bias 0

proc draw_gate_bias {} {
    set cell gate_bias
    set plain {viasrc 0 viadrn 0 viagate 0 doports 0}

    # DEVICES
    # Gate contacts on the channel side: NMOS on top, PMOS at the bottom.
    set replica [make_device sg13_lv_nmos w 2.5 l 0.13 nf 4 topc 1 botc 0 conn_gates 1 {*}$plain]
    set dummy [make_device sg13_lv_nmos w 2.5 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set boost_replica [make_device sg13_lv_nmos w 2.5 l 0.13 nf 8 topc 1 botc 0 conn_gates 1 {*}$plain]
    set pulldown [make_device sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set mirror [make_device sg13_lv_nmos w 2 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain]
    set cut [make_device sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set inverter_nmos [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set pmos_mirror [make_device sg13_lv_pmos w 4 l 0.5 nf 7 topc 0 botc 1 conn_gates 1 {*}$plain]
    set boost_switch [make_device sg13_lv_pmos w 4 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set small_pmos [make_device sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set decap [make_device cap_cmim w 36 l 36 wmax 36 lmax 36 doports 0]

    if {[cellname list exists $cell] == 0} {
        cellname create $cell
    }

    # NMOS ROW
    # Replica of one quad switch part: four 2.5 um fingers with a dummy finger
    # abutted at each end, sharing the outer source diffusion.
    place $cell $dummy XMREP_DUMMY_LEFT 0.9 0.76
    place $cell $replica XMREP 1.41 0.95
    place $cell $dummy XMREP_DUMMY_RIGHT 3.45 0.76
    place $cell $boost_replica XMBREP 5.6 0.95
    place $cell $replica XMBCUT 10.6 0.95
    place $cell $pulldown XMPD 14.2 0.95
    place $cell $mirror XMIN_XMCOPY 16.4 0.95
    place $cell $cut XMCUT 19.0 0.95
    place $cell $inverter_nmos XMENN 21.0 0.95
    place $cell $inverter_nmos XMBON 23.0 0.95

    # PMOS ROW
    # Fingers of the mirror group from the left: XMBPM, XMBPM, XMPREP, XMPREP,
    # XMBPM, XMBPM, XMPDIO.
    place $cell $pmos_mirror XMPMIRROR 5.2 6.0
    place $cell $boost_switch XMBSW 13.5 6.0
    place $cell $small_pmos XMPOFF 18.69 9.0
    place $cell $small_pmos XMENP 20.69 9.0
    place $cell $small_pmos XMBOP 22.69 9.0

    # DECAP
    # The decap lies over the devices, its bottom plate on Metal5 shields them from VB.
    place $cell $decap XCVB 2.4 0.0

    load $cell
    select clear

    # SUBSTRATE TIES
    gate_bias::tap p 0.2 0.2 39.4 0.5
    gate_bias::rect metal1 39.4 0.2 39.6 0.5
    gate_bias::tap p 0.2 0.2 0.5 4.85
    gate_bias::tap p 4.66 0.2 4.96 4.85
    gate_bias::tap p 0.2 4.55 4.96 4.85

    # WELL AND WELL TIE
    gate_bias::rect nwell 4.9 5.7 24.4 12.3
    gate_bias::tap n 5.3 10.9 24.0 11.9
    gate_bias::rect metal1 24.0 10.9 39.6 11.9

    # REPLICA
    gate_bias::rect metal1 0.92 0.5 1.69 1.2
    gate_bias::strap 2.58 0.5 1.2
    gate_bias::rect metal1 3.47 0.5 4.24 1.2
    foreach x {2.07 3.09} {
        gate_bias::strap $x 3.5 3.93
    }
    gate_bias::rect metal1 2.43 3.77 2.73 4.3
    gate_bias::via 1 2.58 4.1
    gate_bias::rect metal2 2.43 4.1 2.73 7.35

    # BOOST REPLICAS AND CUT
    foreach x {6.26 7.28 8.30 9.32} {
        gate_bias::strap $x 3.5 3.93
    }
    gate_bias::rect metal1 7.64 3.77 7.94 4.3
    gate_bias::via 1 7.79 4.1
    gate_bias::rect metal2 7.64 4.1 7.94 7.35
    foreach x {10.75 11.77 12.79} {
        gate_bias::strap $x 0.5 1.2
    }
    foreach x {5.75 6.77 7.79 8.81 9.83 11.26 12.28} {
        gate_bias::via 1 $x 2.4
    }
    gate_bias::rect metal2 5.6 2.25 12.43 2.55          ;# BREP
    gate_bias::rect metal1 11.62 3.77 11.92 4.3
    gate_bias::stack 11.77 4.1 1 3

    # PULL-DOWN
    gate_bias::strap 14.86 0.5 1.2
    gate_bias::via 1 14.35 1.6
    gate_bias::rect metal1 14.475 2.27 14.735 2.9       ;# ENB
    gate_bias::rect metal1 14.475 2.6 15.53 2.9
    gate_bias::stack 15.4 2.75 1 3

    # INPUT DIODE AND MIRROR
    gate_bias::strap 17.43 0.5 1.2
    gate_bias::strap 16.55 3.0 3.43
    gate_bias::rect metal1 17.28 3.27 17.58 3.8
    gate_bias::stack 17.43 3.5 1 3
    gate_bias::rect metal1 18.18 1.3 19.28 1.6          ;# COPY

    # CUT SWITCH AND POWER-DOWN HOLD
    gate_bias::via 1 19.66 2.0
    gate_bias::via 1 19.66 9.9
    gate_bias::rect metal2 19.51 1.85 19.81 10.05       ;# PGATE
    gate_bias::via 2 19.66 6.15
    gate_bias::strap 19.15 10.3 10.9
    gate_bias::rect metal1 19.275 3.27 19.535 9.23      ;# EN

    # ENABLE INVERTERS
    gate_bias::strap 21.66 0.5 1.2
    gate_bias::strap 23.66 0.5 1.2
    gate_bias::strap 21.66 10.3 10.9
    gate_bias::strap 23.66 10.3 10.9
    foreach x {21.15 23.15} {
        gate_bias::via 1 $x 1.38
        gate_bias::via 1 $x 9.9
        gate_bias::rect metal2 [expr {$x - 0.15}] 1.23 [expr {$x + 0.15}] 10.05
    }
    gate_bias::rect metal1 21.275 1.77 21.535 9.23      ;# EN
    gate_bias::rect metal1 23.275 1.77 23.535 9.23      ;# BOOST
    gate_bias::via 2 21.15 2.75
    gate_bias::via 2 23.15 5.6

    # PMOS MIRROR GROUP
    foreach x {5.66 7.42 9.18 10.94} {
        gate_bias::strap $x 10.3 10.9
    }
    gate_bias::strap 11.82 6.07 6.5
    gate_bias::rect metal1 11.82 6.07 12.53 6.23
    gate_bias::stack 12.4 6.15 1 3
    gate_bias::via 1 8.30 7.2
    foreach x {6.54 10.06 13.96} {
        gate_bias::via 1 $x 9.0
    }
    gate_bias::rect metal2 6.39 8.85 14.11 9.15         ;# BDRAIN

    # BOOST SWITCH
    gate_bias::rect metal1 13.22 6.07 14.345 6.23
    gate_bias::via 1 13.35 6.1
    gate_bias::via 2 13.35 5.6
    gate_bias::rect metal2 13.2 5.45 13.5 6.25
    gate_bias::via 1 14.47 7.8
    gate_bias::rect metal2 14.22 1.45 14.60 7.95        ;# VB

    # VB
    gate_bias::rect metal2 0.95 7.05 14.60 7.35
    gate_bias::rect metal2 0.95 7.05 1.25 35.9

    # VB TO THE DECAP TOP PLATE
    # The Metal5 island stays 0.7 um clear of the bottom plate, which starts at x = 2.4.
    gate_bias::rect metal2 0.0 34.9 1.6 35.9
    gate_bias::rect metal3 0.0 34.9 1.6 35.9
    gate_bias::rect metal4 0.6 34.9 1.6 35.9
    gate_bias::rect metal5 0.5 34.8 1.7 36.0
    gate_bias::rect metal6 0.45 34.5 4.0 36.3
    gate_bias::rect via2 0.8 35.1 1.4 35.7
    gate_bias::rect via3 0.8 35.1 1.4 35.7
    gate_bias::rect via4 0.8 35.1 1.4 35.7
    gate_bias::rect via5 0.79 35.09 1.41 35.71

    # VSS TO THE DECAP BOTTOM PLATE
    gate_bias::rect metal1 36.0 0.2 37.0 1.4
    foreach level {2 3 4 5} {
        gate_bias::rect metal$level 36.0 0.3 37.0 1.3
    }
    foreach level {1 2 3 4} {
        gate_bias::rect via$level 36.1 0.4 36.9 1.2
    }

    # SIGNAL TRACKS
    gate_bias::rect metal3 15.25 2.6 21.3 2.9           ;# ENB
    gate_bias::rect metal3 17.28 3.35 39.6 3.65         ;# IBIAS
    gate_bias::rect metal3 11.62 3.95 39.6 4.25         ;# BOOST
    gate_bias::rect metal1 23.275 3.95 24.45 4.25
    gate_bias::stack 24.3 4.1 1 3
    gate_bias::rect metal1 19.275 4.85 21.535 5.15      ;# EN
    gate_bias::stack 20.4 5.0 1 3
    gate_bias::rect metal3 20.25 4.85 39.6 5.15
    gate_bias::rect metal3 13.2 5.45 23.3 5.75          ;# BOOSTB
    gate_bias::rect metal3 12.25 6.0 19.81 6.3          ;# PGATE

    # PORTS
    gate_bias::pin IBIAS 1 metal3 39.2 3.35 39.6 3.65
    gate_bias::pin EN 2 metal3 39.2 4.85 39.6 5.15
    gate_bias::pin BOOST 3 metal3 39.2 3.95 39.6 4.25
    gate_bias::pin VB 4 metal3 0.0 34.9 0.4 35.9
    gate_bias::pin VDD 5 metal1 39.2 10.9 39.6 11.9
    gate_bias::pin VSS 6 metal1 39.2 0.2 39.6 0.5

    return $cell
}
