# mat::instance: places a drawn cell in the edit cell under an instance name

proc mat::instance {cell args} {
    set cmd mat::instance
    set o [parse_options $cmd $args {
        {-name name required}
        {-at point {0 0}}
    }]
    set id [dict get $o -name]
    lassign [dict get $o -at] x y
    set parent [edit_cell $cmd]
    if {[cellname list exists $cell] in {0 {}}} {
        error "$cmd: there is no cell named $cell"
    }
    if {$cell eq $parent} {
        error "$cmd: $cell cannot be placed inside itself"
    }
    if {$id in [cellname list childinst $parent]} {
        error "$cmd: -name $id is taken by another instance in $parent"
    }

    # The cell's origin goes to the point
    select clear
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $id
    select clear
    if {$id ni [cellname list childinst $parent]} {
        error "$cmd: Magic did not place $cell as $id in $parent"
    }
    return [dict create id $id cell $cell at [list $x $y] \
        bbox [rect_um [instance_bbox $id]]]
}

# The cell that is being edited, which must have a name
proc mat::edit_cell {cmd} {
    set parent [cellname list self]
    if {$parent eq {} || [string match "(UNNAMED)" $parent]} {
        error "$cmd: no named cell is being edited (load or create one first)"
    }
    return $parent
}

# Bounding box of an instance of the edit cell, in grid units
proc mat::instance_bbox {id} {
    select clear
    select cell $id
    set bbox [select bbox]
    select clear
    return $bbox
}
