# mat::guardring sweep.  Each case is a small block that places cells drawn
# by the other primitives, rings them, and labels every port at the block
# level.  The rings each block needs are listed apart from this script, in
# tests/cases/guardring.rings, for tools/ringcheck.

namespace eval ringsweep {
    variable block {}
    variable ports {}
    variable lines {}
    variable views {}
}

# A block cell built by a script of place and ring calls
proc ring_block {args} {
    if {[llength $args] != 4 || [lindex $args 0] ne "-name" || [lindex $args 2] ne "-body"} {
        error "ring_block: give -name NAME -body SCRIPT"
    }
    set o [dict create {*}$args]
    set name [dict get $o -name]
    set ringsweep::block $name
    set ringsweep::ports {}
    set ringsweep::lines {}
    set ringsweep::views {}
    mat::begin_cell ring_block $name
    uplevel #0 [dict get $o -body]
    load $name -silent
    mat::end_cell $name

    # The block's view holds the views of the cells it places
    set text {}
    foreach view $ringsweep::views {
        append text [mat::read_text $view] \n
    }
    append text "* $name, written by the ring sweep\n"
    append text ".subckt $name [join $ringsweep::ports { }]\n"
    append text [join $ringsweep::lines \n] \n
    append text ".ends\n"
    set spice [file join [mat::outdir spice] $name.spice]
    set f [open $spice w]
    puts -nonewline $f $text
    close $f
    return [dict create cell $name command ring_block ports $ringsweep::ports \
        centroids {} common_centroid 0 spice $spice]
}

# Place a drawn cell with its origin at x y, and label each of its ports
# in the block, as ID_PORT or under the name the map gives
proc place {id result x y {map {}}} {
    set cell [dict get $result cell]
    load $ringsweep::block -silent
    mat::instance $cell -name $id -at [list $x $y]
    set nets {}
    dict for {port info} [dict get $result ports] {
        set net ${id}_$port
        if {[dict exists $map $port]} {
            set net [dict get $map $port]
        }
        export $net $info $x $y
        lappend nets $net
    }
    lappend ringsweep::lines "X$id [join $nets { }] $cell"
    if {[dict get $result spice] ni $ringsweep::views} {
        lappend ringsweep::views [dict get $result spice]
    }
    return $result
}

# Label a ring's net in the block.  The ring holds no devices, so the
# block's view does not place it.
proc ring {result} {
    dict for {net info} [dict get $result ports] {
        export $net $info 0 0
    }
    return $result
}

proc export {net info x y} {
    lassign [dict get $info rect] x1 y1 x2 y2
    set rect [lmap v [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]] {mat::u $v}]
    mat::paint [dict get $info layer] {*}$rect
    mat::port $net [dict get $info layer] {*}$rect
    if {$net ni $ringsweep::ports} {
        lappend ringsweep::ports $net
    }
}

# The right edge of a drawn cell plus a gap, as the origin of the next one
proc right_of {result gap} {
    return [expr {[lindex [dict get $result bbox] 2] + $gap}]
}

proc left_edge {result} {
    return [lindex [dict get $result bbox] 0]
}

# A ptap ring around one NMOS pair on the substrate
case ring_block -name gr_pair -body {
    place inp [mat::pair -name gr_pair_inp -dev nfet_01v8 -w 2 -l 1 -nf 4 -pattern ABBA -dummies 1] 0 0 {B VSS}
    ring [mat::guardring -around inp -type ptap -name gr_pair_ring]
}

# One ptap ring around a pair and its load mirror together
case ring_block -name gr_two -body {
    set pair [place inp [mat::pair -name gr_two_inp -dev nfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1] 0 0 {B VSS}]
    set mirror [mat::mirror -name gr_two_ld -dev nfet_01v8 -ratio {1 2} -l 1 -w 1 -centroid]
    place ld $mirror [expr {[right_of $pair 1.0] - [left_edge $mirror]}] 0 {B VSS}
    ring [mat::guardring -around {inp ld} -type ptap -name gr_two_ring]
}

# An ntap ring in its own n-well around a PMOS pair in another
case ring_block -name gr_ntap -body {
    place inp [mat::pair -name gr_ntap_inp -dev pfet_01v8_lvt -w 2 -l 1 -nf 4 -pattern ABBA -dummies 1] 0 0
    ring [mat::guardring -around inp -type ntap -name gr_ntap_ring -net VIN]
}

# An ntap ring as a collector around NMOS devices
case ring_block -name gr_ntap_n -body {
    place ld [mat::mirror -name gr_ntap_n_ld -dev nfet_01v8 -ratio {1 1} -l 0.5 -w 1] 0 0
    ring [mat::guardring -around ld -type ntap -name gr_ntap_n_ring]
}

# The smallest ring, around the smallest pair
case ring_block -name gr_min -body {
    place inp [mat::pair -name gr_min_inp -dev nfet_01v8 -w 0.42 -l 0.15 -nf 1 -pattern AB -dummies 0] 0 0 {B VSS}
    ring [mat::guardring -around inp -type ptap -name gr_min_ring]
}

# A ring around a row several times longer than wide
case ring_block -name gr_long -body {
    place ld [mat::mirror -name gr_long_ld -dev nfet_01v8 -ratio {1 15} -l 0.5 -w 1] 0 0 {B VSS}
    ring [mat::guardring -around ld -type ptap -name gr_long_ring]
}

# A double ring, ptap inside ntap, around the LDO's input pair
case ring_block -name gr_double -body {
    place inp [mat::pair -name gr_double_inp -dev pfet_01v8_lvt -w 4 -l 1 -nf 4 -pattern ABBA -dummies 2] 0 0
    ring [mat::guardring -around inp -type ptap -name gr_double_inner]
    ring [mat::guardring -around {inp gr_double_inner} -type ntap -name gr_double_outer -net VIN]
}
