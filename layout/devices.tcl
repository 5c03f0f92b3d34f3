# Device generators of the kit, placed by script

proc make_device {type args} {
    set params [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $args]]
    set name ${type}_[magic::get_gencell_hash $params]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        load $name
        sg13g2::${type}_draw $params
        property library sg13g2
        property gencell $type
        property parameters $params
    }
    return $name
}

# MOS cell with its gate pads apart on SIDE (top or bottom), no vias and no labels
proc mos_cell {type w l nf side} {
    set top [expr {$side eq "top"}]
    return [make_device sg13_lv_$type w $w l $l nf $nf topc $top botc [expr {!$top}] \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}

# Centre-to-centre distance of the diffusion stripes of a MOS cell of gate length l
proc stripe_pitch {l} {
    return [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
}

# Places a use with its lower-left corner at (x, y) um in the cell top.
# The box is set with all four values, since 'box position' keeps the old root cell.
proc place {top cell inst x y {orient 0}} {
    load $top
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient
    identify $inst
    return [box values]
}

# Port label on metal painted in the cell being edited, at absolute um, so that the port stays
# on its net
proc top_pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Intervals of [low, high] left free by the intervals in TAKEN, each widened by clearance
proc free_spans {low high taken clearance} {
    set spans {}
    set start $low
    foreach interval [lsort -real -index 0 $taken] {
        lassign $interval left right
        set left [expr {$left - $clearance}]
        set right [expr {$right + $clearance}]
        if {$left > $start} {
            lappend spans [list $start [expr {min($left, $high)}]]
        }
        set start [expr {max($start, $right)}]
        if {$start >= $high} {
            break
        }
    }
    if {$start < $high} {
        lappend spans [list $start $high]
    }
    return [lmap span $spans {
        if {[lindex $span 1] - [lindex $span 0] <= 0} continue
        set span
    }]
}

# Helpers of a group drawn about a vertical axis at x = axis um, created in the group's
# namespace. Every x is taken from the axis and every y from base. rect records what it paints,
# so that supply taps can be fitted round the signal wiring afterwards.
proc axis_helpers {group axis {base 0}} {
    namespace eval $group [list variable axis $axis]
    namespace eval $group [list variable base $base]
    namespace eval $group {variable drawn [dict create]}

    proc ${group}::rect {layer x1 y1 x2 y2} {
        variable axis
        variable base
        variable drawn
        set left [expr {$axis + min($x1, $x2)}]
        set right [expr {$axis + max($x1, $x2)}]
        set bottom [expr {$base + min($y1, $y2)}]
        set top [expr {$base + max($y1, $y2)}]
        box ${left}um ${bottom}um ${right}um ${top}um
        paint $layer
        dict lappend drawn $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }

    # A box and its mirror image
    proc ${group}::pair {layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }

    proc ${group}::put {cell instance x y {orient 0}} {
        variable axis
        variable base
        load $cell
        select top cell
        lassign [box values] llx lly urx ury
        if {$orient eq "h"} {
            set llx [expr {-$urx}]
        }
        place [namespace tail [namespace current]] $cell $instance \
            [expr {$axis + $x + $llx}] [expr {$base + $y + $lly}] $orient
    }

    proc ${group}::label_port {name layer x1 y1 x2 y2 index} {
        variable axis
        variable base
        box [expr {$axis + $x1}]um [expr {$base + $y1}]um [expr {$axis + $x2}]um [expr {$base + $y2}]um
        label $name c $layer
        port make $index
    }

    # Port label on metal painted under it
    proc ${group}::pin {name index layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label_port $name $layer $x1 $y1 $x2 $y2 $index
        select clear
    }

    # WIRES
    proc ${group}::hline {layer x1 x2 y} {
        rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    proc ${group}::vline {layer x y1 y2} {
        rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    # Metal1 0.26 um wide along a diffusion stripe or gate strap at x
    proc ${group}::strap {x y1 y2} {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }

    # Via of one cut centred on (x, y), without pads
    proc ${group}::cut {via x y} {
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # One cut of Via LEVEL (TopVia1 for 5) centred on (x, y), with its two metal pads. The lower
    # pad of a Via1 is 0.26 um wide, so that it fits a diffusion strap without widening it.
    proc ${group}::via {level x y} {
        if {$level == 5} {
            rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.9}] [expr {$x + 0.82}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            return
        }
        set lower [expr {$level == 1 ? 0.13 : 0.15}]
        rect metal$level [expr {$x - $lower}] [expr {$y - 0.15}] [expr {$x + $lower}] [expr {$y + 0.15}]
        rect metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cut via$level $x $y
    }

    # Cuts from Metal FROM up to Metal TO. The inner pads are 0.4 um square for the minimum
    # metal area.
    proc ${group}::stack {x y from to} {
        for {set level $from} {$level < $to} {incr level} {
            via $level $x $y
            if {$level > $from && $level < 5} {
                rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
    }

    # Vertical Metal3 from (x, y1) to (x, y2), with a via stack down to Metal LOW1 and LOW2 at
    # its ends. A level of 3 leaves that end without a stack.
    proc ${group}::riser {x y1 y2 {low1 1} {low2 1}} {
        vline metal3 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
        if {$low1 < 3} {
            stack $x $y1 $low1 3
        }
        if {$low2 < 3} {
            stack $x $y2 $low2 3
        }
    }

    # Tap of KIND (p or n) over a diffusion box, contacted and covered in Metal1
    proc ${group}::tap {kind x1 y1 x2 y2} {
        rect ${kind}sd $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }

    # PLACEMENT
    # A MOS cell by the centre of its first stripe and the bottom of its diffusion
    proc ${group}::device {cell instance x y} {
        variable axis
        variable base
        set group [namespace tail [namespace current]]
        load $cell
        select top cell
        lassign [box values] left bottom
        select area ndiff,ndiffc,nmos,pdiff,pdiffc,pmos
        lassign [select bbox] diffusion_left diffusion_bottom
        select clear
        place $group $cell $instance [format %.3f [expr {$axis + $x - 0.15 - $diffusion_left + $left}]] \
            [format %.3f [expr {$base + $y - $diffusion_bottom + $bottom}]]
        load $group
    }

    # A resistor or capacitor cell by the x of its centre and the y of its lower edge
    proc ${group}::centre {cell instance x y} {
        variable axis
        variable base
        set group [namespace tail [namespace current]]
        load $cell
        select top cell
        lassign [box values] left bottom right
        place $group $cell $instance [format %.3f [expr {$axis + $x - ($right - $left) / 2.0}]] \
            [format %.3f [expr {$base + $y}]]
        load $group
    }

    # ROWS
    # Joins the stripes of a row (first at x, PITCH apart, diffusion from y up by w) to their
    # nets. A net in ENDS has its stripes drawn on in Metal1 to the y given there; a net in
    # TRACKS gets a Via1 on each stripe and a Metal2 track over them at the y given there.
    proc ${group}::stripes {x pitch y w nets ends tracks} {
        set spans {}
        foreach net $nets {
            if {[dict exists $ends $net]} {
                set end [dict get $ends $net]
                if {$end < $y} {
                    strap $x $end [expr {$y + 0.07}]
                } else {
                    strap $x [expr {$y + $w - 0.07}] $end
                }
            } elseif {[dict exists $tracks $net]} {
                via 1 $x [dict get $tracks $net]
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
                } else {
                    dict set spans $net [list $x $x]
                }
            }
            set x [expr {$x + $pitch}]
        }
        dict for {net span} $spans {
            lassign $span low high
            set y [dict get $tracks $net]
            if {$low == $high} {
                vline metal2 $low [expr {$y - 0.25}] [expr {$y + 0.25}]
            } else {
                hline metal2 [expr {$low - 0.15}] [expr {$high + 0.15}] $y
            }
        }
    }

    # Metal1 bars, 0.3 um high, over the gate pads on SIDE of a row, one for each run of
    # fingers with the same gate net in NETS ("" for none)
    proc ${group}::gates {x pitch l y w side nets} {
        set half [expr {max(0.13, ($l - 0.04) / 2.0)}]
        if {$side eq "top"} {
            set y1 [expr {$y + $w + 0.14}]
            set y2 [expr {$y + $w + 0.44}]
        } else {
            set y1 [expr {$y - 0.44}]
            set y2 [expr {$y - 0.14}]
        }
        set runs {}
        set previous ""
        set centre [expr {$x + $pitch / 2.0}]
        foreach net $nets {
            if {$net ne "" && $net eq $previous} {
                lset runs end 2 [expr {$centre + $half}]
            } elseif {$net ne ""} {
                lappend runs [list $net [expr {$centre - $half}] [expr {$centre + $half}]]
            }
            set previous $net
            set centre [expr {$centre + $pitch}]
        }
        foreach run $runs {
            lassign $run net left right
            rect metal1 $left $y1 $right $y2
        }
    }

    # x intervals of the shapes drawn so far on any of LAYERS that reach into y1..y2
    proc ${group}::taken {layers y1 y2} {
        variable drawn
        set found {}
        foreach layer $layers {
            if {![dict exists $drawn $layer]} {
                continue
            }
            foreach shape [dict get $drawn $layer] {
                lassign $shape left bottom right top
                if {$top > $y1 && $bottom < $y2} {
                    lappend found [list $left $right]
                }
            }
        }
        return $found
    }
}
