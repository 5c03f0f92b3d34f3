set root [file dirname [file normalize [info script]]]
foreach part {devices quad lo_final lo_coupling gate_bias} {
    source [file join $root $part.tcl]
}

axis_helpers core 0

proc draw_mixer_core {} {
    draw_quad
    draw_lo_final
    draw_lo_coupling
    draw_gate_bias

    # PLACEMENT
    # The LO path and the quad share the axis x = 18.2, and the 1.9 um gap between the quad and
    # lo_coupling carries GP, GN, VB and FAST.
    cellname create mixer_core
    place mixer_core quad Xquad 10.65 0.0
    place mixer_core lo_coupling Xcoupling 0.0 12.6
    place mixer_core lo_final Xfinal 11.4 36.4
    place mixer_core gate_bias Xbias 38.5 0.0
    load mixer_core
    select clear

    # GATE NETS
    # GP comes down on Metal3 beside the left end of the quad's Metal2 band and
    # joins it through one via; GN turns to the axis on Metal3 and meets the
    # quad's GN stub there. Both stay clear of the quad's own tracks.
    core::rect metal3 12.83 10.27 13.13 12.9
    core::rect metal2 12.83 10.27 13.5 10.72
    core::cut via2 12.98 10.495
    core::rect metal3 23.27 10.9 23.57 12.9
    core::rect metal3 18.05 10.9 23.57 11.2
    core::rect metal3 18.05 10.6 18.35 11.2

    # VB
    # From the centre of lo_coupling down into the gap, right on Metal2, and up
    # on Metal3 between lo_coupling and gate_bias to the replica's VB stub.
    core::rect metal2 18.01 11.0 18.39 12.9
    core::rect metal2 18.01 11.0 37.4 11.3
    core::cut via2 37.2 11.15
    core::rect metal3 37.0 11.0 37.4 35.9
    core::rect metal3 37.0 34.9 38.9 35.9

    # FAST
    # Down from lo_coupling, up to Metal4 and out to the bottom edge left of the
    # quad, crossing GP, VSS and RFP on other metals.
    core::rect metal2 18.65 11.85 18.95 12.9
    core::cut via2 18.8 12.0
    core::rect metal3 18.65 11.75 18.95 12.25
    core::cut via3 18.8 12.0
    core::rect metal4 8.0 11.85 18.95 12.15
    core::rect metal4 8.0 0.0 8.3 12.15

    # RF AND IF
    # RFP and RFN leave the quad at mirrored places and run down at 8.7 um
    # either side of the axis; XP and XN are the quad's own stubs.
    core::rect metal3 9.35 5.085 10.75 5.385
    core::rect metal3 9.35 0.0 9.65 5.385
    core::rect metal3 25.65 5.085 27.05 5.385
    core::rect metal3 26.75 0.0 27.05 5.385

    # VSS
    # The quad's ring meets lo_coupling's bottom rail through two mirrored straps.
    # lo_final's rail runs left and down outside lo_coupling; lo_coupling's rail
    # runs right and down into the replica's substrate-tie column.
    core::rect metal1 11.7 10.0 12.25 13.0
    core::rect metal1 24.15 10.0 24.7 13.0
    core::rect metal1 -1.2 36.4 11.5 37.4
    core::rect metal1 -1.2 12.6 -0.2 37.4
    core::rect metal1 -1.2 12.6 0.1 13.4
    core::rect metal1 36.3 12.6 39.0 13.4
    core::rect metal1 38.7 4.7 39.0 13.4
    core::rect metal1 78.0 0.2 81.2 0.5

    # VDD
    # lo_final's rail runs right above lo_coupling and down to the replica's rail.
    core::rect metal1 24.9 46.15 80.0 47.35
    core::rect metal1 79.0 10.9 80.0 47.35
    core::rect metal1 78.0 10.9 81.2 11.9

    # EN
    # lo_final's enable leaves upwards on Metal4 and comes down right of the
    # replica to its enable track, which runs on to the right edge.
    core::rect metal3 18.05 47.5 18.35 48.2
    core::cut via3 18.2 48.0
    core::rect metal4 18.05 47.85 80.8 48.15
    core::rect metal4 80.5 4.85 80.8 48.15
    core::rect metal3 78.0 4.85 81.2 5.15
    core::cut via3 80.65 5.0

    # IBIAS AND BOOST
    core::rect metal3 78.0 3.35 81.2 3.65
    core::rect metal3 78.0 3.95 81.2 4.25

    # DP AND DN
    core::rect metal3 13.05 47.5 13.35 48.6
    core::rect metal3 23.05 47.5 23.35 48.6

    # PORTS, in the order of the schematic
    top_pin RFP 1 metal3 9.35 0.0 9.65 0.3
    top_pin RFN 2 metal3 26.75 0.0 27.05 0.3
    top_pin DP 3 metal3 13.05 48.3 13.35 48.6
    top_pin DN 4 metal3 23.05 48.3 23.35 48.6
    top_pin XP 5 metal3 16.01 0.0 16.31 0.3
    top_pin XN 6 metal3 20.09 0.0 20.39 0.3
    top_pin IBIAS 7 metal3 80.8 3.35 81.2 3.65
    top_pin EN 8 metal3 80.8 4.85 81.2 5.15
    top_pin FAST 9 metal4 8.0 0.0 8.3 0.3
    top_pin BOOST 10 metal3 80.8 3.95 81.2 4.25
    top_pin VDD 11 metal1 80.8 10.9 81.2 11.9
    top_pin VSS 12 metal1 80.8 0.2 81.2 0.5
}
