# INPUT
# C_h, C_if and R_if, XP and XN from the top edge, GP and GN down to the pair and the bypass
# switches, and the common-mode node CM.
proc if_amp::draw_input {} {
    variable hold_plate
    variable input_plate
    variable input_resistor
    variable resistor_bottom
    variable gate_tracks
    variable upper_bottom
    variable pair_width
    set head [expr {$resistor_bottom + 0.15}]
    set hold [make_device cap_cmim w $hold_plate l $hold_plate wmax $hold_plate lmax $hold_plate doports 0]
    set input [make_device cap_cmim w $input_plate l $input_plate wmax $input_plate lmax $input_plate doports 0]
    lassign $input_resistor width length
    set resistor [make_device rppd w $width l $length bar 0 guard 0 vias 0 doports 0]
    load if_amp

    # CAPACITORS
    # XCH1 (top plate XP) sits left of the axis and XCH2 (top plate XN) right. XCIP and XCIN are
    # held by their inner lower corners at x = -3 and 3, y = 36.5, where both plates are
    # contacted, so the plate size can change without moving a contact.
    centre $hold XCH1 -19.4 70.3
    centre $hold XCH2 19.4 70.3
    set side [expr {$input_plate + 1.2}]
    centre $input XCIP [expr {-3.0 - $side / 2.0}] 36.5
    centre $input XCIN [expr {3.0 + $side / 2.0}] 36.5

    # R_IF
    set places {8.0 8.85 9.7 10.55}
    resistor_chain $resistor XRIP $input_resistor [lmap x $places {expr {-$x}}]
    resistor_chain $resistor XRIN $input_resistor $places

    # XP AND XN
    # Both come down the gap between the plates on Metal3. Each joins its C_h top plate on
    # TopMetal1, the other C_h's bottom plate on a Metal5 strip across the axis at its own
    # height, and its C_if bottom plate near the inner corner.
    vline metal3 -1.5 37.35 103.6
    vline metal3 1.5 37.35 103.6
    stack -1.5 90.0 3 6
    rect metal6 -4.0 89.1 -0.68 90.9
    rect metal5 -2.1 89.5 3.05 90.5
    stack 1.5 84.0 3 6
    rect metal6 0.68 83.1 4.0 84.9
    rect metal5 -3.05 83.5 2.1 84.5
    pair metal4 -4.15 37.35 -1.35 37.65
    foreach sign {-1 1} {
        via 3 [expr {$sign * 1.5}] 37.5
        via 4 [expr {$sign * 4.0}] 37.5
    }

    # GP AND GN
    # The C_if top plate leaves on a TopMetal1 tab below its inner corner and drops to Metal3,
    # which runs down to the pair's gate track and on to the bypass switches.
    pair metal6 -5.44 33.45 -3.8 38.0
    foreach sign {-1 1} {
        set x [expr {$sign * 4.62}]
        via 5 $x 34.3
        stack $x 34.3 3 5
    }
    pair metal5 -5.22 33.7 -4.02 34.9
    set gp [dict get $gate_tracks GP]
    set gn [dict get $gate_tracks GN]
    riser -4.62 $gp 37.15 2 2
    riser 4.62 $gn 37.15 2 2
    pair metal2 -8.15 37.0 -4.47 37.3
    via 1 -8.0 $head
    via 1 8.0 $head
    riser -5.8 10.26 $gp 2 2
    riser 5.8 10.26 $gn 2 2
    pair metal2 -5.95 10.11 -4.85 10.41
    pair metal2 -5.95 16.85 -4.85 17.15
    via 2 -5.8 17.0
    via 2 5.8 17.0

    # CM
    # The ends of R_if, the bypass switches, XCMD, XBSW, the replicas and XPRS meet on the CM
    # track of the channel.
    riser -10.55 14.31 $head 2 1
    riser 10.55 14.31 $head 2 1
    via 2 10.55 15.75
    hline metal2 8.66 10.7 15.75
    foreach sign {-1 1} {
        set x [expr {$sign * 4.49}]
        riser $x 9.23 16.0 2 2
        stack $x 14.31 2 3
    }
    riser 17.5 10.26 14.31 2 2
    riser 24.5 5.51 [expr {$upper_bottom + $pair_width + 0.29}] 2 1
    stack 24.5 14.31 2 3
}
