# mat::pair: two matched MOS devices whose fingers follow a pattern

namespace eval mat::pair {
    # Layout choices of this primitive, in microns
    variable group_gap 0.5
    variable rail_height 0.40
    variable rail_space 0.30
    variable rail_clear 0.50
    variable tap_height 0.41
    # A 11.45 um finger failed Magic's latch-up check, so keep 0.3 um in hand
    variable latchup_margin 0.3
}

proc mat::pair {args} {
    set cmd mat::pair
    set o [parse_options $cmd $args {
        {-name name required}
        {-dev dev required}
        {-w length required}
        {-l length required}
        {-nf count required}
        {-pattern pattern ABBA}
        {-dummies count0 1}
    }]
    set name [dict get $o -name]
    set dev [device_name [dict get $o -dev]]
    lassign [check_mos $cmd $dev [dict get $o -w] [dict get $o -l]] w l
    set nf [dict get $o -nf]
    set pattern [dict get $o -pattern]
    set dummies [dict get $o -dummies]

    # Pattern: only A and B, each giving its device whole fingers
    set stray [string map {A {} B {}} $pattern]
    if {$stray ne {}} {
        error "$cmd: -pattern $pattern holds letters other than A and B ([lsort -unique [split $stray {}]])"
    }
    foreach letter {A B} {
        if {[string first $letter $pattern] < 0} {
            error "$cmd: -pattern $pattern has no $letter"
        }
    }
    # Every diffusion must lie within the latch-up distance of the tap below the rails
    set stack [expr {2 * $pair::rail_clear + 4 * $pair::rail_height + 3 * $pair::rail_space}]
    set wmax [expr {[rules::get latchup.tap_distance] - $stack - $pair::latchup_margin}]
    if {$w > $wmax + 1e-9} {
        error "$cmd: -w $w is wider than [fmt $wmax] um, which would leave diffusion more than [fmt [rules::get latchup.tap_distance]] um from the body tap"
    }
    check_w_step $cmd $w [lindex [rules::mos_min $dev] 0] $wmax

    set per [dict create]
    foreach letter {A B} {
        set count [llength [lsearch -all [split $pattern {}] $letter]]
        if {$nf % $count != 0} {
            error "$cmd: -pattern $pattern splits -nf $nf fingers of device $letter into $count groups, which is not a whole number of fingers each"
        }
        dict set per $letter [expr {$nf / $count}]
    }

    begin_cell $cmd $name
    set result [pair::draw $name $dev $w $l $nf $pattern $dummies $per]
    end_cell $name
    return $result
}

proc mat::pair::draw {name dev w l nf pattern dummies per} {
    variable group_gap
    variable rail_height
    variable rail_space
    variable rail_clear
    variable tap_height
    set pol [mat::polarity $dev]
    set base [list w [mat::fmt $w] l [mat::fmt $l] m 1 guard 0 topc 1 botc 0 min_allc 0]

    # One generated device a group size
    set cells [dict create]
    set units {}
    if {$dummies > 0} {
        lappend units [list dummy $dummies]
    }
    foreach letter [split $pattern {}] {
        lappend units [list $letter [dict get $per $letter]]
    }
    if {$dummies > 0} {
        lappend units [list dummy $dummies]
    }
    foreach unit $units {
        set k [lindex $unit 1]
        if {![dict exists $cells $k]} {
            dict set cells $k [mat::mos_cell $dev [concat $base [list nf $k]]]
        }
    }

    # Units left to right with equal gaps
    set row [lmap unit $units {
        list [lindex $unit 0] [dict get $cells [lindex $unit 1]]
    }]
    lassign [mat::place_row $row [mat::u $group_gap] 0] placed xl xr

    # Rails below the devices, top to bottom, and the tap below them
    set g0 [lindex [lindex $placed 0] 1]
    lassign [dict get $g0 diff] dy1 dy2
    set rh [mat::u $rail_height]
    set rs [mat::u $rail_space]
    lassign [mat::rail_stack {DA DB SA SB} $xl $xr [expr {$dy1 - [mat::u $rail_clear]}] \
        -1 $rh $rs] rails rails_bottom
    set tap_top [expr {$rails_bottom - [mat::u $rail_clear]}]
    set tap [list $xl [expr {$tap_top - [mat::u $tap_height]}] $xr $tap_top]
    set tap_m1 [mat::tap_strip $pol {*}$tap]

    # Gate rails above the devices
    set bar_top -1000000
    set bars {}
    foreach p $placed {
        lassign $p letter g ox
        set bar [mat::gate_bar $g $ox 0 top]
        lappend bars $bar
        set bar_top [expr {max($bar_top, [lindex $bar 3])}]
    }
    lassign [mat::rail_stack {GA GB} $xl $xr [expr {$bar_top + [mat::u $rail_clear]}] \
        1 $rh $rs] grails grails_top

    # Source and drain columns down to their rails, gates up to theirs
    set fingers [dict create A {} B {}]
    foreach p $placed bar $bars {
        lassign $p letter g ox
        if {$letter eq "dummy"} {
            mat::tie_dummy $g $ox 0 $bar $tap_m1
            continue
        }
        foreach gate [dict get $g gates] {
            dict lappend fingers $letter [mat::rect_center [mat::shift $gate $ox 0]]
        }
        set j 0
        foreach c [dict get $g columns] {
            set net [expr {$j % 2 == 0 ? "D" : "S"}]$letter
            mat::column_to_rail [mat::shift $c $ox 0] [dict get $rails $net]
            incr j
        }
        mat::bar_to_rail $bar [dict get $grails G$letter]
    }

    # The n-well of a PMOS pair holds its devices and its tap
    if {$pol eq "p"} {
        set over [mat::u 0.30]
        mat::paint nwell [expr {$xl - $over}] [expr {[lindex $tap 1] - $over}] \
            [expr {$xr + $over}] [expr {$bar_top + $over}]
    }

    # Ports in the order of the SPICE view
    set ports [dict create]
    foreach net {DA GA SA DB GB SB} {
        if {[dict exists $rails $net]} {
            set r [dict get $rails $net]
        } else {
            set r [dict get $grails $net]
        }
        dict set ports $net [mat::port $net metal2 {*}$r]
    }
    dict set ports B [mat::port B metal1 {*}$tap_m1]

    set devices [list \
        [list A DA GA SA B $dev $w $l $nf] \
        [list B DB GB SB B $dev $w $l $nf]]
    if {$dummies > 0} {
        lappend devices [list DUM B B B B $dev $w $l [expr {2 * $dummies}]]
    }
    set spice [mat::write_spice $name [dict keys $ports] $devices \
        " (mat::pair -dev $dev -w $w -l $l -nf $nf -pattern $pattern -dummies $dummies)"]

    set centroids [dict create]
    foreach letter {A B} {
        dict set centroids $letter [mat::centroid [dict get $fingers $letter]]
    }
    lassign [mat::bbox_of [list [list $xl [lindex $tap 1] $xr $grails_top]]] bx1 by1 bx2 by2
    return [dict create cell $name command mat::pair dev $dev w $w l $l nf $nf \
        pattern $pattern dummies $dummies fingers_per_group $per \
        symmetric [expr {$pattern eq [string reverse $pattern]}] \
        common_centroid [expr {$pattern eq [string reverse $pattern]}] \
        bbox [mat::rect_um [list $bx1 $by1 $bx2 $by2]] \
        ports $ports centroids $centroids spice $spice]
}
