axis_helpers lo_coupling 18.2

# Via of one cut between two metals, centred at (x, y), with its mirror image.
proc lo_coupling::via_pair {via x y} {
    pair $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw_lo_coupling {} {
    # DEVICES
    # Resistors go without guard ring and end vias, since the vias leave
    # Metal2 pads below the minimum area. The rail at the bottom ties the substrate.
    set capacitor [make_device cap_cmim w 13.4 l 13.4 doports 0]
    set resistor [make_device rppd w 0.5 l 21 bar 0 guard 0 vias 0 doports 0]
    set switch [make_device sg13_lv_nmos w 2.0 l 0.13 nf 1 topc 1 botc 0 \
        viagate 0 viasrc 0 viadrn 0 doports 0]

    cellname create lo_coupling
    load lo_coupling

    # PLACEMENT
    lo_coupling::put $capacitor Xccp -10.9 11.2
    lo_coupling::put $capacitor Xccn 10.9 11.2 h
    lo_coupling::put $resistor Xrbp -2.4 12.34
    lo_coupling::put $resistor Xrbn 2.4 12.34 h
    lo_coupling::put $switch Xfastp -1.0 2.325
    lo_coupling::put $switch Xfastn 1.0 2.325 h
    load lo_coupling

    # SUBSTRATE TIE AND VSS RAIL
    lo_coupling::rect metal1 -18.2 0.0 18.2 0.8
    lo_coupling::rect psd -18.05 0.1 18.05 0.7
    lo_coupling::rect psc -17.98 0.17 17.98 0.63

    # VB
    # Both resistor heads and both switch sources meet on the axis, where VB
    # runs down to the bottom edge.
    lo_coupling::rect metal1 -2.63 22.93 2.63 23.23
    lo_coupling::rect metal1 -0.875 1.9 0.875 2.16
    lo_coupling::rect metal2 -0.19 0.0 0.19 23.23
    lo_coupling::rect via1 -0.1 22.98 0.1 23.18
    lo_coupling::rect via1 -0.1 1.93 0.1 2.13

    # FAST
    lo_coupling::rect metal1 -1.13 3.37 1.13 3.63
    lo_coupling::rect via1 0.5 3.4 0.7 3.6
    lo_coupling::rect metal2 0.45 0.0 0.75 3.65

    # GP AND GN
    # The top plate leaves the capacitor on a TopMetal1 tab below its inner
    # corner and drops to Metal1 through a stack beside the port line.
    lo_coupling::pair metal1 -5.4 1.45 -1.125 1.75
    lo_coupling::pair metal2 -5.42 1.4 -5.02 1.8
    lo_coupling::via_pair via1 -5.22 1.6
    lo_coupling::via_pair via2 -5.22 1.6
    lo_coupling::pair metal3 -5.37 0.0 -5.07 3.2
    lo_coupling::pair metal4 -5.42 2.78 -5.02 3.18
    lo_coupling::via_pair via3 -5.22 2.98
    lo_coupling::via_pair via4 -5.22 2.98
    lo_coupling::pair via5 -5.53 2.67 -4.91 3.29
    lo_coupling::pair metal6 -6.04 2.28 -4.4 5.0

    # OP AND ON
    lo_coupling::pair metal5 -6.35 18.4 -5.75 19.4
    lo_coupling::pair metal4 -6.25 18.85 -5.85 19.25
    lo_coupling::via_pair via4 -6.05 19.05
    lo_coupling::via_pair via3 -6.05 19.05
    lo_coupling::pair metal3 -6.25 18.85 -5.85 19.25
    lo_coupling::via_pair via2 -6.05 19.05
    lo_coupling::pair metal2 -6.2 18.85 -5.9 23.8

    # PORTS
    lo_coupling::label_port OP metal2 -6.2 23.5 -5.9 23.8 1
    lo_coupling::label_port ON metal2 5.9 23.5 6.2 23.8 2
    lo_coupling::label_port GP metal3 -5.37 0.0 -5.07 0.3 3
    lo_coupling::label_port GN metal3 5.07 0.0 5.37 0.3 4
    lo_coupling::label_port VB metal2 -0.19 0.0 0.19 0.3 5
    lo_coupling::label_port FAST metal2 0.45 0.0 0.75 0.3 6
    lo_coupling::label_port VSS metal1 -18.2 0.0 18.2 0.8 7
}
