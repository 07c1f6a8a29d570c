# mat::mirror: a current mirror of equal unit devices at a ratio

namespace eval mat::mirror {
    # Layout choices of this primitive, in microns
    variable default_w 1.0
    variable unit_gap 0.5
    variable rail_height 0.40
    variable rail_space 0.30
    variable rail_clear 0.50
    variable tap_height 0.41
    variable strap_gap 0.5
    variable nwell_over 0.30

    # Height of the generator's gate contact row above the diffusion, and
    # what we keep in hand for the latch-up distance to the tap
    variable pad_height 0.60
    variable latchup_margin 0.3
}

proc mat::mirror {args} {
    set cmd mat::mirror
    set o [parse_options $cmd $args [list \
        {-name name required} \
        {-dev dev required} \
        {-ratio counts required} \
        {-l length required} \
        [list -w length $mirror::default_w] \
        {-centroid flag 0}]]
    set name [dict get $o -name]
    set dev [device_name [dict get $o -dev]]
    lassign [check_mos $cmd $dev [dict get $o -w] [dict get $o -l]] w l
    set ratio [dict get $o -ratio]
    set centroid [dict get $o -centroid]
    if {[llength $ratio] < 2} {
        error "$cmd: -ratio {$ratio} needs a reference and at least one output, such as {1 4}"
    }

    # Every diffusion must lie within the latch-up distance of its row's tap
    set stack [expr {2 * $mirror::rail_clear + $mirror::rail_height + $mirror::pad_height}]
    set wmax [expr {[rules::get latchup.tap_distance] - $stack - $mirror::latchup_margin}]
    if {$w > $wmax + 1e-9} {
        error "$cmd: -w $w is wider than [fmt $wmax] um, which would leave diffusion more than [fmt [rules::get latchup.tap_distance]] um from the body tap"
    }

    # Two rows share a centroid only with an even unit count for every
    # device, so odd counts split every unit into two half-width fingers
    set split 0
    set fw $w
    set counts $ratio
    set wmin [lindex [rules::mos_min $dev] 0]
    set step [u $mat::mos_step]
    if {$centroid && [llength [lsearch -all -not [lmap n $ratio {expr {$n % 2}}] 0]]} {
        if {[u $w] % 2} {
            error "$cmd: -ratio {$ratio} has odd counts, so each unit would split into two fingers of half of -w $w um, which is off the [fmt $rules::grid] um grid, [nearest_on_step -w $w [expr {2 * $step}] [expr {2 * $wmin}] $wmax]"
        }
        set fw [um [expr {[u $w] / 2}]]
        if {$fw < $wmin - 1e-9} {
            error "$cmd: -ratio {$ratio} has odd counts, which a two-row centroid can only take by splitting each unit into two fingers of [fmt $fw] um, below the kit minimum of $wmin um for $dev"
        }
        if {[u $fw] % $step} {
            error "$cmd: -ratio {$ratio} has odd counts, so each unit would split into two fingers of [fmt $fw] um, which is off the [fmt $mat::mos_step] um step of the kit's device generator, [nearest_on_step -w $w [expr {2 * $step}] [expr {2 * $wmin}] $wmax]"
        }
        set split 1
        set counts [lmap n $ratio {expr {2 * $n}}]
    }

    # Whole units on the generator's step
    if {!$split} {
        check_w_step $cmd $w $wmin $wmax
    }

    # Units along each row
    if {$centroid} {
        set top [row_spread [lmap n $counts {expr {$n / 2}}]]
        set rows [list $top [lreverse $top]]
    } else {
        set row [row_symmetric $counts]
        if {$row eq {}} {
            set row [row_spread $counts]
        }
        set rows [list $row]
    }

    begin_cell $cmd $name
    set result [mirror::draw $name $dev $w $l $fw $ratio $rows $split $centroid]
    end_cell $name
    return $result
}

proc mat::mirror::draw {name dev w l fw ratio rows split centroid} {
    variable unit_gap
    variable rail_height
    variable rail_space
    variable rail_clear
    variable tap_height
    variable strap_gap
    variable nwell_over
    set pol [mat::polarity $dev]
    set ndev [llength $ratio]
    set drains {}
    for {set k 0} {$k < $ndev} {incr k} {
        lappend drains D$k
    }
    set rh [mat::u $rail_height]
    set rs [mat::u $rail_space]
    set clear [mat::u $rail_clear]
    set va [mat::u [mat::rules::get via1.area]]

    # Unit cells, gate contacts facing away from the rails
    set base [list w [mat::fmt $fw] l [mat::fmt $l] m 1 nf 1 guard 0 min_allc 0]
    set cells [list \
        [mat::mos_cell $dev [concat $base {topc 1 botc 0}]] \
        [mat::mos_cell $dev [concat $base {topc 0 botc 1}]]]

    # Straps beside the array join what the rows split: the drains
    # nearest, then the gate, then the two taps
    set straps {}
    if {$centroid} {
        set straps [concat $drains G B]
    }
    set pitch [expr {$va + [mat::u $strap_gap]}]
    set margin [expr {[mat::u $unit_gap] + [llength $straps] * $pitch}]

    # The first row and the rails below it: drains, then the sources
    set g [lindex $cells 0]
    lassign [mat::place_row [row_units [lindex $rows 0] $g] [mat::u $unit_gap] 0] row_placed xl xr
    set placed [list $row_placed]
    set x1 [expr {$xl - $margin}]
    set x2 [expr {$xr + $margin}]
    lassign [dict get $g diff] dy1 dy2
    lassign [mat::rail_stack [concat $drains S] $x1 $x2 [expr {$dy1 - $clear}] -1 $rh $rs] \
        rails rails_bottom

    # The second row below a mirror image of those drain rails, so that
    # sources meet on one rail and no two drain columns share a track
    if {$centroid} {
        lassign [mat::rail_stack [lreverse $drains] $x1 $x2 [expr {$rails_bottom - $rs}] \
            -1 $rh $rs] lower rails_bottom
        set g [lindex $cells 1]
        lassign [dict get $g diff] dy1 dy2
        set oy [expr {$rails_bottom - $clear - $dy2}]
        lassign [mat::place_row [row_units [lindex $rows 1] $g] [mat::u $unit_gap] $oy] \
            row_placed xl xr
        lappend placed $row_placed
    }

    # Gate bars, gate rails and taps, outwards from each row
    set bars {}
    set grails {}
    set taps {}
    set tapdiff {}
    set r 0
    foreach row_placed $placed {
        set side [expr {$r == 0 ? "top" : "bot"}]
        set row_bars {}
        set edge [expr {$r == 0 ? -1000000 : 1000000}]
        foreach p $row_placed {
            lassign $p label g ox oy
            set bar [mat::gate_bar $g $ox $oy $side]
            lappend row_bars $bar
            if {$r == 0} {
                set edge [expr {max($edge, [lindex $bar 3])}]
            } else {
                set edge [expr {min($edge, [lindex $bar 1])}]
            }
        }
        lappend bars $row_bars
        set dir [expr {$r == 0 ? 1 : -1}]
        lassign [mat::rail_stack {G} $x1 $x2 [expr {$edge + $dir * $clear}] $dir $rh $rs] \
            grail far
        lappend grails [dict get $grail G]
        set near [expr {$far + $dir * $clear}]
        set beyond [expr {$near + $dir * [mat::u $tap_height]}]
        set tap [list $x1 [expr {min($near, $beyond)}] $x2 [expr {max($near, $beyond)}]]
        lappend tapdiff $tap
        lappend taps [mat::tap_strip $pol {*}$tap]
        incr r
    }

    # Columns to their rails, gates to their rail, dummies to the tap
    set fingers [dict create]
    set r 0
    foreach row_placed $placed row_bars $bars {
        set tap_m1 [lindex $taps $r]
        set row_rails $rails
        if {$r == 1} {
            set row_rails [dict merge $rails $lower]
        }
        foreach p $row_placed bar $row_bars {
            lassign $p label g ox oy
            if {$label eq "dummy"} {
                mat::tie_dummy $g $ox $oy $bar $tap_m1
                continue
            }
            foreach gate [dict get $g gates] {
                dict lappend fingers $label [mat::rect_center [mat::shift $gate $ox $oy]]
            }
            lassign [dict get $g columns] dcol scol
            mat::column_to_rail [mat::shift $dcol $ox $oy] [dict get $row_rails D$label]
            mat::column_to_rail [mat::shift $scol $ox $oy] [dict get $row_rails S]
            mat::bar_to_rail $bar [lindex $grails $r]
        }
        incr r
    }

    # Straps at both ends: the two rails of each drain, the gate rails,
    # the two taps
    foreach side {left right} {
        set i 0
        foreach net $straps {
            set off [expr {[mat::u $unit_gap] + $i * $pitch}]
            if {$side eq "left"} {
                set sx1 [expr {$xl - $off - $va}]
            } else {
                set sx1 [expr {$xr + $off}]
            }
            set sx2 [expr {$sx1 + $va}]
            switch -- $net {
                G {
                    set stops $grails
                }
                B {
                    set stops {}
                    lassign [lindex $taps 0] tx1 ty1 tx2 ty2
                    lassign [lindex $taps 1] ux1 uy1 ux2 uy2
                    mat::paint m1 $sx1 $uy1 $sx2 $ty2
                }
                default {
                    set stops [list [dict get $rails $net] [dict get $lower $net]]
                }
            }
            if {[llength $stops]} {
                set ys [lmap rail $stops {expr {([lindex $rail 1] + [lindex $rail 3]) / 2}}]
                set ylo [expr {[tcl::mathfunc::min {*}$ys] - $va / 2}]
                set yhi [expr {[tcl::mathfunc::max {*}$ys] + $va / 2}]
                mat::paint m1 $sx1 $ylo $sx2 $yhi
                foreach y $ys {
                    mat::via1 $sx1 [expr {$y - $va / 2}] $sx2 [expr {$y + $va / 2}]
                }
            }
            incr i
        }
    }

    # The n-well of a PMOS mirror holds its devices and its taps
    set edges [list $rails_bottom]
    foreach t $tapdiff {
        lappend edges [lindex $t 1] [lindex $t 3]
    }
    foreach row_placed $placed {
        foreach p $row_placed {
            lassign $p label g ox oy
            lassign [dict get $g bbox] bx1 by1 bx2 by2
            lappend edges [expr {$oy + $by1}] [expr {$oy + $by2}]
        }
    }
    set ylo [tcl::mathfunc::min {*}$edges]
    set yhi [tcl::mathfunc::max {*}$edges]
    if {$pol eq "p"} {
        set over [mat::u $nwell_over]
        mat::paint nwell [expr {$x1 - $over}] [expr {$ylo - $over}] \
            [expr {$x2 + $over}] [expr {$yhi + $over}]
    }

    # Ports in the order of the SPICE view
    set ports [dict create]
    foreach net $drains {
        dict set ports $net [mat::port $net metal2 {*}[dict get $rails $net]]
    }
    dict set ports G [mat::port G metal2 {*}[lindex $grails 0]]
    dict set ports S [mat::port S metal2 {*}[dict get $rails S]]
    dict set ports B [mat::port B metal1 {*}[lindex $taps 0]]

    # SPICE view
    set mult [expr {$split ? 2 : 1}]
    set devices {}
    set centroids [dict create]
    set k 0
    foreach n $ratio {
        lappend devices [list M$k D$k G S B $dev $fw $l [expr {$n * $mult}]]
        dict set centroids M$k [mat::centroid [dict get $fingers $k]]
        incr k
    }
    lappend devices [list DUM B B B B $dev $fw $l [expr {2 * [llength $rows]}]]
    set spice [mat::write_spice $name [dict keys $ports] $devices \
        " (mat::mirror -dev $dev -ratio {$ratio} -l $l -w $w[expr {$centroid ? { -centroid} : {}}])"]

    return [dict create cell $name command mat::mirror dev $dev w $w l $l \
        ratio $ratio centroid $centroid split $split finger_w $fw rows $rows \
        common_centroid $centroid \
        bbox [mat::rect_um [list $x1 $ylo $x2 $yhi]] \
        ports $ports centroids $centroids spice $spice]
}

# A row's units: a dummy at each end
proc mat::mirror::row_units {row g} {
    set units [list [list dummy $g]]
    foreach k $row {
        lappend units [list $k $g]
    }
    lappend units [list dummy $g]
    return $units
}
