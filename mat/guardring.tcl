# mat::guardring: a closed tap ring, in a cell of its own, around instances
# of the edit cell.  A ptap ring lies in the substrate and an ntap ring in an
# n-well of its own, each with local interconnect and metal1 over contacts
# all the way round.  Because a ring with a gap still extracts as one net,
# every ring leaves a closure record that tools/ringcheck holds against the
# block's list of required rings and the block's GDS.

namespace eval mat::guardring {
    # Layout choices of this primitive, in microns
    variable tap_width 0.41
    variable default_net [dict create ptap VSS ntap VDD]
}

proc mat::guardring {args} {
    set cmd mat::guardring
    set o [parse_options $cmd $args {
        {-around names required}
        {-type {choice ptap ntap} required}
        {-name name {}}
        {-net name {}}
    }]
    set around [dict get $o -around]
    set type [dict get $o -type]
    set net [dict get $o -net]
    if {$net eq {}} {
        set net [dict get $guardring::default_net $type]
    }

    # Instances to enclose and the others, which the ring must keep clear of
    set parent [edit_cell $cmd]
    set present [cellname list childinst $parent]
    foreach id $around {
        if {$id ni $present} {
            error "$cmd: -around names $id, which is not an instance of $parent (it holds: [join [lsort $present] {, }])"
        }
    }
    set name [dict get $o -name]
    if {$name eq {}} {
        set name [guardring::free_name $parent]
    }
    if {[cellname list exists $name] ni {0 {}}} {
        error "$cmd: -name $name is taken by a cell that exists already"
    }
    if {$name in $present} {
        error "$cmd: -name $name is taken by an instance of $parent"
    }

    set boxes {}
    foreach id $around {
        lappend boxes [instance_bbox $id]
    }
    set plan [guardring::plan $type [bbox_of $boxes]]
    foreach id $present {
        if {$id in $around} continue
        set why [guardring::conflict $plan [instance_bbox $id]]
        if {$why ne {}} {
            error "$cmd: the ring around [join $around {, }] would $why $id, which -around does not name"
        }
    }

    # The ring cell shares the parent's origin
    begin_cell $cmd $name
    set ports [guardring::draw $plan $net]
    end_cell $name
    load $parent -silent
    select clear
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    identify $name
    select clear

    set spice [write_subckt $name [list $net] {} ", a $type guard ring with no devices"]
    set record [guardring::record $name $parent $type $net $around]
    return [dict create cell $name command $cmd type $type net $net block $parent \
        around $around bbox [rect_um [dict get $plan outer]] \
        hole [rect_um [dict get $plan hole]] ports $ports \
        centroids {} common_centroid 0 record $record spice $spice]
}

# The first name of the form PARENT_ringN that no cell holds
proc mat::guardring::free_name {parent} {
    for {set i 0} {1} {incr i} {
        set name ${parent}_ring$i
        if {[cellname list exists $name] in {0 {}}} {
            return $name
        }
    }
}

# Rectangles of the ring around the union box, in grid units.  A ptap ring
# keeps the diffusion and wide-metal spacing to anything inside, and an ntap
# ring keeps its n-well at the well spacing from the box, so that it never
# merges with a well of the enclosed devices.
proc mat::guardring::plan {type box} {
    variable tap_width
    set tw [mat::u $tap_width]
    if {$type eq "ptap"} {
        set gap [mat::u [expr {max([mat::rules::get diff.space],
            [mat::rules::get m1.wide_space], [mat::rules::get ptap.to_nwell])}]]
        set well 0
    } else {
        set well [expr {max([mat::u [mat::rules::get nwell.over_tap]],
            ([mat::u [mat::rules::get nwell.width]] - $tw + 1) / 2)}]
        set gap [expr {[mat::u [mat::rules::get nwell.space]] + $well}]
    }
    lassign $box x1 y1 x2 y2
    set hole [list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
    lassign $hole hx1 hy1 hx2 hy2
    set tap [list [expr {$hx1 - $tw}] [expr {$hy1 - $tw}] [expr {$hx2 + $tw}] [expr {$hy2 + $tw}]]
    lassign $tap tx1 ty1 tx2 ty2
    set outer [list [expr {$tx1 - $well}] [expr {$ty1 - $well}] [expr {$tx2 + $well}] [expr {$ty2 + $well}]]
    return [dict create type $type box $box gap $gap tw $tw well $well \
        hole $hole tap $tap outer $outer]
}

# Why a box of another instance conflicts with the ring, or {} when it lies
# clear outside it or clear inside its hole
proc mat::guardring::conflict {plan box} {
    set gap [dict get $plan gap]
    lassign [dict get $plan outer] ox1 oy1 ox2 oy2
    lassign $box bx1 by1 bx2 by2
    if {$bx2 <= $ox1 - $gap || $bx1 >= $ox2 + $gap || $by2 <= $oy1 - $gap || $by1 >= $oy2 + $gap} {
        return {}
    }
    lassign [dict get $plan hole] hx1 hy1 hx2 hy2
    set well [dict get $plan well]
    if {$bx1 >= $hx1 + $gap - $well && $bx2 <= $hx2 - $gap + $well
            && $by1 >= $hy1 + $gap - $well && $by2 <= $hy2 - $gap + $well} {
        return {}
    }
    return "overlap or come too close to"
}

# Tap, local interconnect and metal1 all round, the n-well of an ntap ring,
# and the port label on the bottom strip's metal1
proc mat::guardring::draw {plan net} {
    lassign [dict get $plan tap] x1 y1 x2 y2
    set tw [dict get $plan tw]
    if {[dict get $plan type] eq "ptap"} {
        set strips [mat::tap_ring n $x1 $y1 $x2 $y2 $tw]
    } else {
        set strips [mat::tap_ring p $x1 $y1 $x2 $y2 $tw]
        set well [dict get $plan well]
        lassign [dict get $plan outer] ox1 oy1 ox2 oy2
        lassign [dict get $plan hole] hx1 hy1 hx2 hy2
        set hx1 [expr {$hx1 + $well}]
        set hy1 [expr {$hy1 + $well}]
        set hx2 [expr {$hx2 - $well}]
        set hy2 [expr {$hy2 - $well}]
        mat::paint nwell $ox1 $oy1 $ox2 $hy1
        mat::paint nwell $ox1 $hy2 $ox2 $oy2
        mat::paint nwell $ox1 $hy1 $hx1 $hy2
        mat::paint nwell $hx2 $hy1 $ox2 $hy2
    }
    set port [mat::port $net metal1 {*}[dict get $strips bot]]
    return [dict create $net $port]
}

# The closure record: a Tcl dict of the ring cell, the block it sits in,
# its type and net, and the instances it was drawn around
proc mat::guardring::record {name parent type net around} {
    set path [file join [mat::outdir rings] $name.ring]
    set f [open $path w]
    puts $f [list cell $name block $parent type $type net $net around $around]
    close $f
    return $path
}
