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
