# HELPERS

# The quad is drawn about its mirror axis at x = 0, and every shape is shifted by (axis, base)
# so that the lower-left corner of the cell lands on (0, 0).
axis_helpers quad 0

proc quad::cut {layer x y} {
    set half [expr {[dict get $sg13g2::ruleset via_size] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc quad::pitch {} {
    return [stripe_pitch 0.13]
}

proc quad::swap {names} {
    return [string map {P N N P} $names]
}

proc quad::pin {name index layer x y} {
    variable axis
    variable base
    set x [expr {$x + $axis}]
    set y [expr {$y + $base}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Places a generator cell by the x of its centre and the bottom of its diffusion.
# A cell with gate contacts on top has gate_extension of poly below the
# diffusion, and one with contacts at the bottom has the contact stack there.
proc quad::device {cell instance center fingers diffusion_bottom contact_side} {
    variable axis
    variable base
    set rules $sg13g2::ruleset
    set end [expr {[dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    if {$contact_side eq "top"} {
        set below [dict get $rules gate_extension]
    } else {
        set below [expr {[dict get $rules gate_to_polycont] + [dict get $rules poly_surround] \
            + [dict get $rules contact_size] / 2.0}]
    }
    set x [expr {$center - $fingers * [pitch] / 2.0 - $end + $axis}]
    set y [expr {$diffusion_bottom - $below + $base}]
    place quad $cell $instance [format %.3f $x] [format %.3f $y]
}

# QUAD

proc draw_quad {} {
    set pitch [quad::pitch]             ;# 0.51 um between diffusion strips
    set width 2.5                       ;# one finger
    set row_b 0.0                       ;# diffusion bottoms
    set row_a 3.5
    set pad_near 0.075                  ;# Metal2 gate pads, measured from the diffusion edge
    set pad_far 0.365
    set track 0.3                       ;# Metal3 tracks
    set lane 0.2                        ;# crossover lanes
    set column 0.3                      ;# vertical Metal2 and Metal4 lines
    set column_pitch 0.51
    set reach 0.4                       ;# crossover vias at x = +-reach
    set gp_column 4.65
    set ring_outer_x 6.3
    set ring_width 0.44
    set resistor_x 7.1
    set resistor_width 0.5
    set resistor_length 10.36           ;# rppd l = 9.5 poly with both heads
    set implant 0.18                    ;# pSD beyond the resistor ends
    set salicide_block 0.2              ;# SalBlock beside the resistor body

    # DEVICE CELLS
    set common {w 2.5 l 0.13}
    set dummy_off {viasrc 0 viadrn 0 viagate 0}
    set part_top [make_device sg13_lv_nmos {*}$common nf 2 topc 1 botc 0 conn_gates 1]
    set part_bottom [make_device sg13_lv_nmos {*}$common nf 2 topc 0 botc 1 conn_gates 1]
    set end_dummy_top [make_device sg13_lv_nmos {*}$common nf 1 topc 1 botc 0 {*}$dummy_off]
    set end_dummy_bottom [make_device sg13_lv_nmos {*}$common nf 1 topc 0 botc 1 {*}$dummy_off]
    set centre_dummy_top [make_device sg13_lv_nmos {*}$common nf 2 topc 1 botc 0 conn_gates 1 {*}$dummy_off]
    set centre_dummy_bottom [make_device sg13_lv_nmos {*}$common nf 2 topc 0 botc 1 conn_gates 1 {*}$dummy_off]
    set resistor [make_device rppd w $resistor_width l 9.5 bar 0 guard 0 vias 0]

    # OUTLINE
    set ring_inner_bottom [expr {$row_b - 0.55}]
    set ring_inner_top [expr {$row_a + $width + 0.55}]
    set ring_bottom [expr {$ring_inner_bottom - $ring_width}]
    set ring_top [expr {$ring_inner_top + $ring_width}]
    set ring_inner_x [expr {$ring_outer_x - $ring_width}]
    set band_bottom [expr {$ring_top + 0.06}]
    set top_edge [expr {$band_bottom + 0.45}]
    set bottom_edge [expr {$top_edge - $resistor_length - 2 * $implant}]
    set side_edge [expr {$resistor_x + $resistor_width / 2.0 + $salicide_block}]
    set quad::axis $side_edge
    set quad::base [expr {-$bottom_edge}]

    if {[cellname list exists quad] == 0} {
        cellname create quad
    }
    load quad

    # SWITCH ARRAY
    # Each switch is two parts of two fingers. In every row and half the GP part
    # sits outside and the GN part inside, sharing the strip between them, with
    # a dummy finger beyond each end. GP gate contacts face away from the
    # channel between the rows and GN contacts face it.
    # Left half, strips -6 to -2 (x = strip * pitch):
    #   row A  XN RFN XN RFP XN   MNN (GP) | MPN (GN)
    #   row B  XP RFP XP RFN XP   MPP (GP) | MNP (GN)
    # The right half is the mirror image with P and N swapped, so each switch has
    # one part in each row and half, and all four share the centroid.
    set outer [expr {5 * $pitch}]
    set inner [expr {3 * $pitch}]
    set end_dummy [expr {7.5 * $pitch}]
    foreach side {1 -1} {
        set names {MNN MPN MPP MNP}
        set half left
        if {$side == -1} {
            set names [quad::swap $names]
            set half right
        }
        lassign $names a_outer a_inner b_outer b_inner
        quad::device $part_top ${a_outer}_A [expr {-$side * $outer}] 2 $row_a top
        quad::device $part_bottom ${a_inner}_A [expr {-$side * $inner}] 2 $row_a bottom
        quad::device $part_bottom ${b_outer}_B [expr {-$side * $outer}] 2 $row_b bottom
        quad::device $part_top ${b_inner}_B [expr {-$side * $inner}] 2 $row_b top
        quad::device $end_dummy_top dummy_A_$half [expr {-$side * $end_dummy}] 1 $row_a top
        quad::device $end_dummy_bottom dummy_B_$half [expr {-$side * $end_dummy}] 1 $row_b bottom
    }
    quad::device $centre_dummy_top dummy_A_centre 0 2 $row_a top
    quad::device $centre_dummy_bottom dummy_B_centre 0 2 $row_b bottom

    # DUMMY TIES
    # Gate, source and drain of every dummy are joined on Metal1 and run to the ring.
    foreach {center fingers} [list -$end_dummy 1 0 2 $end_dummy 1] {
        set half [expr {$fingers * $pitch / 2.0 + 0.13}]
        set x1 [expr {$center - $half}]
        set x2 [expr {$center + $half}]
        quad::rect metal1 $x1 [expr {$row_a + $width - 0.2}] $x2 [expr {$ring_inner_top + 0.15}]
        quad::rect metal1 $x1 [expr {$ring_inner_bottom - 0.15}] $x2 [expr {$row_b + 0.2}]
    }

    # SUBSTRATE RING
    # Metal1 is kept 0.05 um beyond the contacts on every side (M1.c1).
    set margin [dict get $sg13g2::ruleset diff_surround]
    foreach {layer inset} [list psd 0 metal1 [expr {$margin - 0.05}] psc $margin] {
        quad::rect $layer [expr {-$ring_outer_x + $inset}] [expr {$ring_bottom + $inset}] \
            [expr {$ring_outer_x - $inset}] [expr {$ring_inner_bottom - $inset}]
        quad::rect $layer [expr {-$ring_outer_x + $inset}] [expr {$ring_inner_top + $inset}] \
            [expr {$ring_outer_x - $inset}] [expr {$ring_top - $inset}]
        foreach side {1 -1} {
            quad::rect $layer [expr {-$side * ($ring_outer_x - $inset)}] [expr {$ring_bottom + $inset}] \
                [expr {-$side * ($ring_inner_x + $inset)}] [expr {$ring_top - $inset}]
        }
    }

    # GATE BUSES
    # GN: the channel contacts of both rows are joined by one Metal2 plate and
    # leave upwards on Metal3 along the axis, where row A has no tracks.
    set plate_edge [expr {4 * $pitch}]
    set plate_bottom [expr {$row_b + $width + $pad_near}]
    set plate_top [expr {$row_a - $pad_near}]
    set plate_middle [expr {($plate_bottom + $plate_top) / 2.0}]
    quad::rect metal2 -$plate_edge $plate_bottom $plate_edge $plate_top
    quad::cut via2 0 $plate_middle
    quad::rect metal3 [expr {-$track / 2.0}] [expr {$plate_middle - 0.15}] [expr {$track / 2.0}] $top_edge

    # GP: the outer contact bars are extended on Metal2 to a column at each side,
    # which runs up to a band along the top edge.
    foreach side {1 -1} {
        set x1 [expr {-$side * $plate_edge}]
        set x2 [expr {-$side * ($gp_column + $column / 2.0)}]
        quad::rect metal2 $x1 [expr {$row_a + $width + $pad_near}] $x2 [expr {$row_a + $width + $pad_far}]
        quad::rect metal2 $x1 [expr {$row_b - $pad_far}] $x2 [expr {$row_b - $pad_near}]
        quad::rect metal2 [expr {-$side * ($gp_column - $column / 2.0)}] [expr {$row_b - $pad_far}] \
            $x2 $top_edge
    }
    quad::rect metal2 [expr {-$gp_column - $column / 2.0}] $band_bottom \
        [expr {$gp_column + $column / 2.0}] $top_edge

    # SOURCE AND DRAIN TRACKS
    # Metal3 tracks run over each row and take the Metal2 stripes of the strips
    # through Via2. Nets are named for the left half, and the right half carries
    # the swapped net on the mirrored track.
    set strips {-6 -5 -4 -3 -2}
    set strip_nets(A) {XN RFN XN RFP XN}
    set strip_nets(B) {XP RFP XP RFN XP}
    set tracks(A) {RFP 1.76 RFN 1.25 XN 0.74}
    set tracks(B) {RFP 2.015 RFN 1.505 XN 0.995 XP 0.485}
    set bottom(A) $row_a
    set bottom(B) $row_b
    set columns(RFN) [expr {$gp_column + $column_pitch}]
    set columns(XN) [expr {$gp_column + 2 * $column_pitch}]
    set columns(RFP) $resistor_x

    foreach side {1 -1} {
        foreach row {A B} {
            foreach {net offset} $tracks($row) {
                set y [expr {$bottom($row) + $offset}]
                set taps {}
                foreach strip $strips strip_net $strip_nets($row) {
                    if {$strip_net eq $net} {
                        set x [expr {$side * $strip * $pitch}]
                        quad::cut via2 $x $y
                        lappend taps [expr {abs($x)}]
                    }
                }
                # Row B tracks go on to the crossovers on the axis.
                if {$row eq "B"} {
                    set near [expr {$reach - 0.15}]
                } else {
                    set near [expr {[tcl::mathfunc::min {*}$taps] - 0.15}]
                }
                if {[info exists columns($net)]} {
                    set far [expr {$columns($net) + 0.15}]
                    quad::cut via3 [expr {-$side * $columns($net)}] $y
                } else {
                    set far [expr {[tcl::mathfunc::max {*}$taps] + 0.15}]
                }
                # The lower RF track also forms the RF port stub.
                if {$row eq "B" && $net eq "RFP"} {
                    set far $side_edge
                }
                quad::rect metal3 [expr {-$side * $near}] [expr {$y - $track / 2.0}] \
                    [expr {-$side * $far}] [expr {$y + $track / 2.0}]
            }
        }

        # Columns from row B to row A
        set offset_a [dict create {*}$tracks(A)]
        set offset_b [dict create {*}$tracks(B)]
        foreach net {RFN XN RFP} {
            set x [expr {-$side * $columns($net)}]
            set low [expr {$row_b + [dict get $offset_b $net] - 0.15}]
            if {$net eq "RFP"} {
                set low [expr {$bottom_edge + $implant}]
            }
            quad::rect metal4 [expr {$x - $column / 2.0}] $low \
                [expr {$x + $column / 2.0}] [expr {$row_a + [dict get $offset_a $net] + 0.15}]
        }
    }

    # CROSSOVERS
    # Each pair of row B tracks changes sides on the axis. A crossing of two nets
    # cannot be its own mirror image, so both nets take the same Z path, the
    # upper-left one on Metal4 and the lower-left one on Metal2.
    set half_lane [expr {$lane / 2.0}]
    set end [expr {$reach + $half_lane + 0.05}]
    foreach {upper lower} [list [lindex $tracks(B) 1] [lindex $tracks(B) 3] \
            [lindex $tracks(B) 5] [lindex $tracks(B) 7]] {
        foreach {layer via from to} [list metal4 via3 $upper $lower metal2 via2 $lower $upper] {
            set y_from [expr {$row_b + $from}]
            set y_to [expr {$row_b + $to}]
            quad::cut $via -$reach $y_from
            quad::cut $via $reach $y_to
            quad::rect $layer -$end [expr {$y_from - $half_lane}] $half_lane [expr {$y_from + $half_lane}]
            quad::rect $layer -$half_lane [expr {min($y_from, $y_to) - $half_lane}] \
                $half_lane [expr {max($y_from, $y_to) + $half_lane}]
            quad::rect $layer -$half_lane [expr {$y_to - $half_lane}] $end [expr {$y_to + $half_lane}]
        }
    }

    # IF PORT STUBS
    set if_stub [expr {4 * $pitch}]
    foreach side {1 -1} {
        set x [expr {-$side * $if_stub}]
        quad::rect metal3 [expr {$x - $track / 2.0}] $bottom_edge [expr {$x + $track / 2.0}] \
            [expr {$row_b + [lindex $tracks(B) 7]}]
    }

    # CHANNEL HOLD RESISTORS
    # Each rppd lies outside the ring. Its upper head is tied to the ring, and its
    # lower head is taken up to the RF column through a via stack.
    set poly_bottom [expr {$bottom_edge + $implant}]
    set lower_head [expr {$poly_bottom + 0.15}]
    set upper_head [expr {$top_edge - $implant - 0.15}]
    set pad 0.2
    foreach side {1 -1} {
        set x [expr {-$side * $resistor_x}]
        set name XRP
        if {$side == -1} {
            set name XRN
        }
        place quad $resistor $name [format %.3f [expr {$x - $resistor_width / 2.0 + $quad::axis}]] \
            [format %.3f [expr {$poly_bottom + $quad::base}]]

        quad::rect metal1 [expr {$x - 0.23}] [expr {$lower_head - 0.145}] \
            [expr {$x + 0.23}] [expr {$lower_head + 0.145}]
        quad::cut via1 $x $lower_head
        foreach {layer via} {metal2 via2 metal3 via3} {
            quad::rect $layer [expr {$x - $pad}] [expr {$lower_head - $pad}] \
                [expr {$x + $pad}] [expr {$lower_head + $pad}]
            quad::cut $via $x $lower_head
        }

        quad::rect metal1 [expr {-$side * ($resistor_x - 0.1)}] [expr {$upper_head - 0.145}] \
            [expr {-$side * ($ring_inner_x + $margin)}] [expr {$upper_head + 0.145}]
        quad::rect metal1 [expr {-$side * ($ring_outer_x + 0.2)}] [expr {$ring_inner_top + $margin}] \
            [expr {-$side * ($ring_inner_x + $margin)}] [expr {$upper_head + 0.145}]
    }

    # PORTS
    quad::pin RFP 1 metal3 [expr {-$side_edge + 0.1}] [expr {$row_b + [lindex $tracks(B) 1]}]
    quad::pin RFN 2 metal3 [expr {$side_edge - 0.1}] [expr {$row_b + [lindex $tracks(B) 1]}]
    quad::pin XP 3 metal3 -$if_stub [expr {$bottom_edge + 0.1}]
    quad::pin XN 4 metal3 $if_stub [expr {$bottom_edge + 0.1}]
    quad::pin GP 5 metal2 [expr {-$outer}] [expr {($band_bottom + $top_edge) / 2.0}]
    quad::pin GN 6 metal3 0 [expr {$top_edge - 0.1}]
    quad::pin VSS 7 metal1 [expr {-$ring_outer_x - 0.1}] $upper_head
}
