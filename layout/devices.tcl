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

# Places a use with its lower-left corner at (x, y) um in the cell top.
# The box is set with all four values, since 'box position' keeps the old root cell.
proc place {top cell inst x y {orient 0}} {
    load $top
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient
    identify $inst
    return [box values]
}

# Helpers of a group drawn about a vertical axis at x = axis um, created in the
# group's namespace: rect, pair (a box and its mirror image), put and label_port.
# put takes a cell's x from the axis, and orient h mirrors the cell about it.
proc axis_helpers {group axis} {
    namespace eval $group [list variable axis $axis]

    proc ${group}::rect {layer x1 y1 x2 y2} {
        variable axis
        box [expr {$axis + $x1}]um ${y1}um [expr {$axis + $x2}]um ${y2}um
        paint $layer
    }

    proc ${group}::pair {layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }

    proc ${group}::put {cell instance x y {orient 0}} {
        variable axis
        load $cell
        select top cell
        lassign [box values] llx lly urx ury
        if {$orient eq "h"} {
            set llx [expr {-$urx}]
        }
        place [namespace tail [namespace current]] $cell $instance \
            [expr {$axis + $x + $llx}] [expr {$y + $lly}] $orient
    }

    proc ${group}::label_port {name layer x1 y1 x2 y2 index} {
        variable axis
        box [expr {$axis + $x1}]um ${y1}um [expr {$axis + $x2}]um ${y2}um
        label $name c $layer
        port make $index
    }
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
