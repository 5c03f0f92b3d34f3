set root [file dirname [file normalize [info script]]]
foreach part {mixer_core lo_buffer if_amp} {
    source [file join $root $part.tcl]
}

namespace eval macro {
    variable axis 18.2              ;# mixer_core's axis, which the macro shares
    variable top_gap 2.0            ;# mixer_core's top edge to lo_buffer's bottom edge
    variable channel 7.0            ;# mixer_core's bottom edge to if_amp's top edge
    variable offsets
}

# HELPERS
# Coordinates are those of mixer_core's own frame.

proc macro::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc macro::hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc macro::vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# One 0.2 um cut of Via LEVEL centred on (x, y) with square pads on both metals. The 0.4 um
# default meets the minimum metal area on its own; a cut inside a 0.3 um line takes 0.3 um pads.
proc macro::via {level x y {pad 0.4}} {
    set half [expr {$pad / 2.0}]
    rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal[expr {$level + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc macro::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# A Metal1 rail joined to a Metal3 strap where they cross: a Metal2 plate over the crossing and
# Via1 and Via2 cuts on a 0.5 um grid inside it
proc macro::strap_tap {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    for {set x [expr {$x1 + 0.35}]} {$x <= $x2 - 0.35 + 1e-9} {set x [expr {$x + 0.5}]} {
        for {set y [expr {$y1 + 0.35}]} {$y <= $y2 - 0.35 + 1e-9} {set y [expr {$y + 0.5}]} {
            foreach level {1 2} {
                rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
        }
    }
}

# Places a cell with its own origin at (dx, dy)
proc macro::put {cell instance dx dy} {
    variable offsets
    load $cell
    select top cell
    lassign [box values] llx lly
    place makring_analog $cell $instance [expr {$llx + $dx}] [expr {$lly + $dy}]
    set offsets($cell) [list $dx $dy]
}

# A port's box of a placed cell, in the macro's coordinates
proc macro::port_box {cell name} {
    variable offsets
    # findlabel misses in a cell just loaded unless a selection is made there first
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    lassign $offsets($cell) dx dy
    load makring_analog
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc macro::centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc macro::centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

# Bottom and top of a cell in its own frame, and its axis: the middle of its mirrored pair of ports
proc macro::frame {cell plus minus} {
    load $cell
    select top cell
    lassign [box values] - bottom - top
    variable offsets
    set offsets($cell) {0 0}
    set axis [expr {([centre_x [port_box $cell $plus]] + [centre_x [port_box $cell $minus]]) / 2.0}]
    return [list $bottom $top $axis]
}

proc draw_makring_analog {} {
    set axis $macro::axis
    draw_mixer_core
    draw_lo_buffer
    draw_if_amp

    # PLACEMENT
    # lo_buffer above the core and if_amp below it, both centred on the core's axis. The axis of
    # each block is the middle of its mirrored pair of ports.
    cellname create makring_analog
    macro::put mixer_core Xcore 0 0
    lassign [macro::frame lo_buffer DP DN] buffer_bottom buffer_top buffer_axis
    macro::put lo_buffer Xbuffer [expr {$axis - $buffer_axis}] [expr {48.6 + $macro::top_gap - $buffer_bottom}]
    lassign [macro::frame if_amp XP XN] amplifier_bottom amplifier_top amplifier_axis
    set amplifier_dy [expr {-$macro::channel - $amplifier_top}]
    macro::put if_amp Xif [expr {$axis - $amplifier_axis}] $amplifier_dy
    set bottom [expr {$amplifier_bottom + $amplifier_dy}]
    set top [expr {48.6 + $macro::top_gap + $buffer_top - $buffer_bottom}]
    load makring_analog
    select clear

    # OUTLINE
    # Supply straps, then the control columns, right of the core. The left edge is if_amp's, so
    # RFN runs 32 um further than RFP, which adds about 2 fF to its 40 fF of pad wiring.
    set vss_strap 83.5
    set vdd_strap 87.0
    set strap_width 3.0
    set columns [dict create FAST 90.0 BOOST 91.0 EN 92.0 IBIAS 93.0]
    set right 94.5
    load if_amp
    select top cell
    set left [expr {[lindex [box values] 0] + [lindex $macro::offsets(if_amp) 0]}]
    load makring_analog

    # DP AND DN
    foreach net {DP DN} {
        set lower [macro::port_box mixer_core $net]
        set upper [macro::port_box lo_buffer $net]
        macro::vline metal3 [macro::centre_x $lower] [lindex $lower 1] [lindex $upper 3] 0.3
    }

    # XP AND XN
    # Each leaves the core on its stub, jogs to the amplifier's port in the middle of the channel
    # and drops to it, so the two routes are mirror images.
    set jog [expr {-$macro::channel / 2.0 - 1.5}]
    foreach net {XP XN} {
        set from [macro::port_box mixer_core $net]
        set to [macro::port_box if_amp $net]
        set x_from [macro::centre_x $from]
        set x_to [macro::centre_x $to]
        macro::vline metal3 $x_from $jog [lindex $from 3] 0.3
        macro::hline metal3 [expr {min($x_from, $x_to) - 0.15}] [expr {max($x_from, $x_to) + 0.15}] $jog 0.3
        macro::vline metal3 $x_to [lindex $to 1] $jog 0.3
    }

    # RF
    # Down from the core's stubs and out to the side edges on Metal5, clear of the control
    # columns and the supply straps that they cross.
    set rf_y -1.5
    foreach {net edge} [list RFP $left RFN $right] {
        set stub [macro::port_box mixer_core $net]
        set x [macro::centre_x $stub]
        macro::vline metal3 $x [expr {$rf_y - 0.2}] [lindex $stub 3] 0.3
        macro::stack $x $rf_y 3 5
        macro::hline metal5 $x $edge $rf_y 1.0
    }

    # FAST
    # Down the core's Metal4 stub's column on Metal3 under the RFP route, then right on Metal4
    # over XP, XN and the straps to its column.
    set fast_y -3.4
    set stub [macro::port_box mixer_core FAST]
    set x [macro::centre_x $stub]
    macro::via 3 $x 0.2
    macro::vline metal3 $x $fast_y 0.4 0.3
    macro::via 3 $x $fast_y
    macro::hline metal4 $x [dict get $columns FAST] $fast_y 0.3
    macro::via 3 [dict get $columns FAST] $fast_y

    # CONTROL COLUMNS
    foreach {net x} $columns {
        macro::vline metal3 $x $bottom $top 0.3
    }

    # CONTROLS OF THE CORE
    # The core's Metal3 pins turn down to Metal2 just outside its edge and run under the
    # straps to their columns.
    set turn 81.5
    foreach net {IBIAS BOOST EN} {
        set pin [macro::port_box mixer_core $net]
        set y [macro::centre_y $pin]
        macro::hline metal3 [lindex $pin 0] [expr {$turn + 0.15}] $y 0.3
        macro::via 2 $turn $y 0.3
        macro::hline metal2 $turn [dict get $columns $net] $y 0.3
        macro::via 2 [dict get $columns $net] $y 0.3
    }

    # CONTROLS OF THE AMPLIFIER
    foreach {net pin_name} {IBIAS NBIAS EN EN FAST FAST BOOST BOOST} {
        set pin [macro::port_box if_amp $pin_name]
        set y [macro::centre_y $pin]
        macro::hline metal2 [lindex $pin 0] [dict get $columns $net] $y 0.3
        macro::via 2 [dict get $columns $net] $y 0.3
    }

    # ENABLE OF THE BUFFER
    set pin [macro::port_box lo_buffer EN]
    set y [macro::centre_y $pin]
    macro::hline metal4 [lindex $pin 0] [dict get $columns EN] $y 0.3
    macro::via 3 [dict get $columns EN] $y

    # SUPPLY GRID
    # Two Metal3 straps joined to each block's Metal1 rails through via columns.
    macro::vline metal3 $vss_strap $bottom $top $strap_width
    macro::vline metal3 $vdd_strap $bottom $top $strap_width
    foreach cell {mixer_core lo_buffer} {
        foreach {net strap} [list VSS $vss_strap VDD $vdd_strap] {
            # a rail thinner than 1 um widens to 1 um once it has left its cell
            set pin [macro::port_box $cell $net]
            lassign $pin x1 y1 x2 y2
            set middle [macro::centre_y $pin]
            set low [expr {min($y1, $middle - 0.5)}]
            set high [expr {max($y2, $middle + 0.5)}]
            set strap_left [expr {$strap - $strap_width / 2.0}]
            set strap_right [expr {$strap + $strap_width / 2.0}]
            macro::rect metal1 $x1 $y1 [expr {$x2 + 0.6}] $y2
            macro::rect metal1 [expr {$x2 + 0.4}] $low $strap_right $high
            macro::strap_tap $strap_left $low $strap_right $high
        }
    }

    # The amplifier's supply pins are the edges of its TopMetal1 planes, which run on over the
    # straps, so that the tail current meets no thin rail. VDD drops to its strap right there.
    # VSS climbs on a wide TopMetal1 trunk beside the amplifier and meets its strap where the
    # core is tapped: gate_bias's input diode is the tail mirror's reference, and the core's and
    # buffer's currents in the strap below would otherwise put about 5 mV between the two.
    set trunk_left 64.0
    set core_tap [macro::port_box mixer_core VSS]
    set joint_low [expr {[macro::centre_y $core_tap] - 0.95}]
    set joint_high [expr {[macro::centre_y $core_tap] + 7.05}]     ;# room for about 90 cuts a level
    foreach {net strap} [list VSS $vss_strap VDD $vdd_strap] {
        lassign [macro::port_box if_amp $net] x1 y1 x2 y2
        set strap_left [expr {$strap - $strap_width / 2.0}]
        set strap_right [expr {$strap + $strap_width / 2.0}]
        macro::rect metal6 $x1 $y1 $strap_right $y2
        if {$net eq "VSS"} {
            macro::rect metal6 $trunk_left $y1 $strap_right [expr {-$macro::channel / 2.0}]
            macro::rect metal6 [expr {$strap_left - 2.5}] $y1 $strap_right [expr {$joint_high + 0.5}]
            set y1 $joint_low
            set y2 $joint_high
        }
        foreach layer {metal4 metal5} {
            macro::rect $layer $strap_left $y1 $strap_right $y2
        }
        foreach via {via3 via4 via5} {
            macro::rect $via [expr {$strap_left + 0.5}] [expr {$y1 + 0.4}] \
                [expr {$strap_right - 0.5}] [expr {$y2 - 0.4}]
        }
    }

    # PORTS, in the order of the schematic
    set rf_low [expr {$rf_y - 0.5}]
    set rf_high [expr {$rf_y + 0.5}]
    top_pin RFP 1 metal5 $left $rf_low [expr {$left + 0.5}] $rf_high
    top_pin RFN 2 metal5 [expr {$right - 0.5}] $rf_low $right $rf_high
    set index 3
    foreach {net cell layer} {LOP lo_buffer metal6 LON lo_buffer metal6 IFP if_amp metal3 IFN if_amp metal3} {
        top_pin $net $index $layer {*}[macro::port_box $cell $net]
        incr index
    }
    foreach net {IBIAS EN FAST BOOST} {
        set x [dict get $columns $net]
        top_pin $net $index metal3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
        incr index
    }
    top_pin VDD 11 metal3 [expr {$vdd_strap - 1.5}] $bottom [expr {$vdd_strap + 1.5}] [expr {$bottom + 0.5}]
    top_pin VSS 12 metal3 [expr {$vss_strap - 1.5}] $bottom [expr {$vss_strap + 1.5}] [expr {$bottom + 0.5}]
}
