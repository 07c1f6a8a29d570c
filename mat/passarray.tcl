# mat::passarray: a pass device as rows of fingers with source and drain
# straps sized for its current.  Source and drain columns land on two
# metal2 straps laid over each row's diffusion (source over the top half,
# drain over the bottom half), metal3 stripes join each strap to a source
# bar above the array or a drain bar below it, and the gate is contacted
# on both sides of every row and joined by a metal1 bus on the left.

namespace eval mat::passarray {
    # Layout choices of this primitive, in microns
    variable row_gap 0.5
    variable bus_width 0.5
    variable bus_gap 0.4
    variable bar_gap 0.5
    variable tap_gap 0.5
    variable tap_width 0.41
    variable stripe_pitch 12.0
    variable max_row 25.0
}

proc mat::passarray {args} {
    set cmd mat::passarray
    set o [parse_options $cmd $args {
        {-name name required}
        {-dev dev required}
        {-w length required}
        {-nf count required}
        {-l length {}}
        {-imax current required}
    }]
    set name [dict get $o -name]
    set dev [device_name [dict get $o -dev]]
    set l [dict get $o -l]
    if {$l eq {}} {
        if {[info commands ::sky130::sky130_fd_pr__${dev}_defaults] ne {}} {
            set l [lindex [rules::mos_min $dev] 1]
        } else {
            set l 1
        }
    }
    lassign [check_mos $cmd $dev [dict get $o -w] $l] w l
    set nf [dict get $o -nf]
    set imax [dict get $o -imax]

    # Two straps with a via2 each must fit over a finger
    set wstrap [passarray::min_width]
    if {$w < $wstrap - 1e-9} {
        error "$cmd: -w $w is below [fmt $wstrap] um, the finger width that holds a source and a drain strap"
    }
    check_w_step $cmd $w $wstrap {}
    set plan [passarray::plan $cmd $dev $w $l $nf $imax]

    begin_cell $cmd $name
    set result [passarray::draw $name $dev $w $l $nf $imax $plan]
    end_cell $name
    return $result
}

proc mat::passarray::min_width {} {
    set strap [expr {[mat::rules::get via2.area] + 2 * [mat::rules::get via2.metal_grow]}]
    return [expr {2 * $strap + [mat::rules::get m2.wide_space]}]
}

# Row width that holds one source and one drain stripe
proc mat::passarray::stripe_room {} {
    set grow2 [expr {2 * [mat::rules::get via2.metal_grow]}]
    set slot [expr {max([mat::rules::get m3.width], [mat::rules::get via2.area] + $grow2) \
        + [mat::rules::get m3.wide_space]}]
    return [expr {2 * $slot}]
}

# Whether a row of k fingers holds both stripes and, past one finger,
# stays within the row width that taps on both ends keep latch-up safe
proc mat::passarray::row_fits {l k} {
    variable max_row
    set pitch [mat::rules::finger_pitch $l]
    if {$k > 1 && $k * $pitch > $max_row} {
        return 0
    }
    return [expr {$k * $pitch + [mat::rules::generator column_m1] >= [stripe_room]}]
}

# Fingers per row: the divisor of nf that fits a row and gives the
# squarest array, or nothing when no divisor fits
proc mat::passarray::row_fingers {w l nf} {
    variable row_gap
    set pitch [mat::rules::finger_pitch $l]
    set row_h [expr {$w + 1.3}]
    set best {}
    for {set k 1} {$k <= $nf} {incr k} {
        if {$nf % $k || ![row_fits $l $k]} continue
        set rows [expr {$nf / $k}]
        set score [expr {abs(log(($k * $pitch + 1.0) / ($rows * ($row_h + $row_gap))))}]
        if {$best eq {} || $score < [lindex $best 1]} {
            set best [list $k $score]
        }
    }
    return [lindex $best 0]
}

# Whether plan accepts nf fingers.  Only the refusals of plan count as a
# no, so a missing rule still fails loudly.
proc mat::passarray::accepts {cmd dev w l nf imax} {
    if {[row_fingers $w $l $nf] eq {}} {
        return 0
    }
    if {[catch {plan $cmd $dev $w $l $nf $imax} message options]} {
        if {![string match "$cmd: *" $message]} {
            return -options $options $message
        }
        return 0
    }
    return 1
}

# Refusal of a count with no divisor that fits a row, naming the nearest
# counts on either side that plan accepts.  The upward search stops at
# twice the count to stay finite when no count carries the current.
proc mat::passarray::no_arrangement {cmd dev w l nf imax} {
    variable max_row
    set fits {}
    for {set k 1} {$k <= $nf} {incr k} {
        if {[row_fits $l $k]} {
            lappend fits $k
        }
    }
    set message "$cmd: -nf $nf gives no usable row arrangement, as no divisor of $nf\
        gives a row of [lindex $fits 0] to [lindex $fits end] fingers (wide enough for a\
        source and a drain stripe and at most [mat::fmt $max_row] um long)"

    set below {}
    for {set n [expr {$nf - 1}]} {$n >= 1 && $below eq {}} {incr n -1} {
        if {[accepts $cmd $dev $w $l $n $imax]} {
            set below $n
        }
    }
    set above {}
    for {set n [expr {$nf + 1}]} {$n <= 2 * $nf && $above eq {}} {incr n} {
        if {[accepts $cmd $dev $w $l $n $imax]} {
            set above $n
        }
    }

    set where "at this -w, -l and -imax"
    if {$below ne {} && $above ne {}} {
        append message ". The nearest counts that draw $where are -nf $below and -nf $above"
    } elseif {$above ne {}} {
        append message ". The nearest count that draws $where is -nf $above, as no smaller count does"
    } elseif {$below ne {}} {
        append message ". The nearest count that draws $where is -nf $below,\
            as no larger count up to [expr {2 * $nf}] does"
    } else {
        append message ". No count from 1 to [expr {2 * $nf}] draws $where"
    }
    return $message
}

# Sizing before anything is drawn.  Refuses a finger count that no row
# arrangement fits and a current that the straps cannot carry.  The finger
# pitch follows the kit generator's rule that contacts sit
# gate_to_diffcont from a gate at least min_effl long.
proc mat::passarray::plan {cmd dev w l nf imax} {
    variable stripe_pitch
    set pitch [mat::rules::finger_pitch $l]
    set col_w [mat::rules::generator column_m1]
    set grow1 [expr {2 * [mat::rules::get via1.metal_grow]}]
    set grow2 [expr {2 * [mat::rules::get via2.metal_grow]}]

    # Fingers per row.  Stripe width is the cause only when even a single
    # row of every finger is too narrow.
    set k [row_fingers $w $l $nf]
    if {$k eq {}} {
        set room [stripe_room]
        if {$nf * $pitch + $col_w < $room} {
            error "$cmd: -nf $nf gives no row of fingers wide enough for a source and a drain stripe ([mat::fmt $room] um)"
        }
        error [no_arrangement $cmd $dev $w $l $nf $imax]
    }
    set rows [expr {$nf / $k}]

    # EM limits, derated to 125 C, in mA
    set j1 [mat::rules::em met1 limit]
    set j2 [mat::rules::em met2 limit]
    set j3 [mat::rules::em met3 limit]
    set iv1 [mat::rules::em via limit]
    set iv2 [mat::rules::em via2 limit]
    set ima [expr {$imax * 1e3}]

    # Column and strap extents over the finger
    set half [expr {$w / 2.0 - [mat::rules::get m2.wide_space] / 2.0}]
    set strap_h [mat::snap_um $half]
    set v1_area [expr {$strap_h - $grow1}]
    set v1_n [mat::cuts_across $v1_area [mat::rules::get via1.size] \
        [mat::rules::get via1.space] [mat::rules::get via1.border]]
    set icol [expr {($nf > 1 ? 2.0 : 1.0) * $ima / $nf}]

    # Current left in a column's metal1 where it reaches its via stack
    set m1_share [expr {($w - $strap_h) / $w}]
    set irow [expr {$ima / $rows}]

    # Finger-level limits: via1 stacks and metal1 columns
    set limits [dict create \
        via1 [expr {$v1_n * $iv1 * $nf / ($nf > 1 ? 2.0 : 1.0)}] \
        met1 [expr {$col_w * $j1 * $nf / (($nf > 1 ? 2.0 : 1.0) * $m1_share)}]]
    lassign [lsort -real -stride 2 -index 1 $limits] layer limit
    if {$ima > $limit * (1 + 1e-9)} {
        error "$cmd: -imax [mat::fmt $ima]m exceeds the [mat::fmt $limit]m that the $layer column straps of this array can carry at 125 C"
    }
    set v1_need [expr {int(ceil($icol / $iv1 - 1e-9))}]

    # Metal3 stripes.  With the stripes of a net evenly spaced, a strap
    # carries at most three quarters of its row's current over the number
    # of stripes, so take the fewest stripes whose straps hold that.
    set row_w [expr {$k * $pitch + $col_w}]
    set ns [expr {max(1, int(floor($row_w / $stripe_pitch)),
                      int(ceil(0.75 * $irow / ($strap_h * $j2) - 1e-9)))}]
    set v2_rows [mat::cuts_across [expr {$strap_h - $grow2}] [mat::rules::get via2.size] \
        [mat::rules::get via2.space] [mat::rules::get via2.border]]
    set icross [expr {$irow / $ns}]
    set v2_need [expr {max(1, int(ceil($icross / $iv2 - 1e-9)))}]
    set v2_cols [expr {int(ceil(double($v2_need) / $v2_rows))}]
    set v2_w [mat::cut_extent $v2_cols [mat::rules::get via2.size] \
        [mat::rules::get via2.space] [mat::rules::get via2.border]]
    set v2_w [expr {max($v2_w, [mat::rules::get via2.area])}]
    set stripe_w [expr {max([mat::rules::get m3.width], $ima / ($ns * $j3), $v2_w + $grow2)}]
    set stripe_w [mat::snap_um [expr {$stripe_w + 0.0049}]]
    set slot [expr {$row_w / (2.0 * $ns)}]
    if {$stripe_w + [mat::rules::get m3.wide_space] > $slot} {
        error "$cmd: -imax [mat::fmt $ima]m needs $ns metal3 stripes of [mat::fmt $stripe_w] um for each of source and drain, which do not fit a row of $k fingers"
    }
    set bar_h [mat::snap_um [expr {max([mat::rules::get m3.width], $ima / $j3) + 0.0049}]]

    return [dict create fingers_per_row $k rows $rows pitch $pitch \
        strap_h $strap_h via1_per_column $v1_n via1_needed $v1_need \
        column_ma $icol row_ma $irow stripes $ns stripe_w $stripe_w \
        via2_per_crossing [expr {$v2_rows * $v2_cols}] via2_needed $v2_need \
        via2_cols $v2_cols via2_w $v2_w bar_h $bar_h \
        limits $limits m1_share $m1_share]
}

# Largest current, in mA, that plan accepts for this geometry
proc mat::passarray::limit {dev w l nf} {
    set lo 0.0
    set hi 1.0
    while {![catch {plan limit $dev $w $l $nf [expr {$hi * 1e-3}]}]} {
        set lo $hi
        set hi [expr {$hi * 2}]
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[catch {plan limit $dev $w $l $nf [expr {$mid * 1e-3}]}]} {
            set hi $mid
        } else {
            set lo $mid
        }
    }
    return $lo
}

proc mat::passarray::draw {name dev w l nf imax plan} {
    variable row_gap
    variable bus_width
    variable bus_gap
    variable bar_gap
    variable tap_gap
    variable tap_width
    set pol [mat::polarity $dev]
    set k [dict get $plan fingers_per_row]
    set rows [dict get $plan rows]
    set g [mat::mos_cell $dev [list w [mat::fmt $w] l [mat::fmt $l] m 1 nf $k \
        guard 0 topc 1 botc 1 min_allc 0]]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    set cols [dict get $g columns]
    lassign [lindex $cols 0] cx1 cy1 cx2 cy2
    if {[mat::um [expr {$cy2 - $cy1}]] < [min_width] - 1e-9} {
        error "mat::passarray: the generated finger leaves [mat::um [expr {$cy2 - $cy1}]] um for the straps"
    }

    # Rows bottom to top, each with gate bars on both sides
    set pitch_y [expr {$by2 - $by1 + [mat::u $row_gap]}]
    set origins {}
    set bars {}
    for {set r 0} {$r < $rows} {incr r} {
        set oy [expr {$r * $pitch_y - $by1}]
        mat::place $g 0 $oy
        lappend origins $oy
        lappend bars [mat::gate_bar $g 0 $oy top] [mat::gate_bar $g 0 $oy bot]
    }
    set ytop [expr {[lindex $origins end] + $by2}]
    set ybot [expr {[lindex $origins 0] + $by1}]

    # Gate bus on the left, joined to every bar
    set gx2 [expr {$bx1 - [mat::u $bus_gap]}]
    set gx1 [expr {$gx2 - [mat::u $bus_width]}]
    set bus [list $gx1 [lindex [mat::bbox_of $bars] 1] $gx2 [lindex [mat::bbox_of $bars] 3]]
    mat::paint m1 {*}$bus
    foreach bar $bars {
        mat::paint m1 $gx1 [lindex $bar 1] [lindex $bar 2] [lindex $bar 3]
    }

    # Straps over each row: source on the top half, drain on the bottom half
    set sh [mat::u [dict get $plan strap_h]]
    set va [mat::u [mat::rules::get via1.area]]
    set g1 [mat::u [mat::rules::get via1.metal_grow]]
    set g2 [mat::u [mat::rules::get via2.metal_grow]]
    set xl [lindex [lindex $cols 0] 0]
    set xr [lindex [lindex $cols end] 2]
    set straps [dict create S {} D {}]
    foreach oy $origins {
        set s [list $xl [expr {$oy + $cy2 - $sh}] $xr [expr {$oy + $cy2}]]
        set d [list $xl [expr {$oy + $cy1}] $xr [expr {$oy + $cy1 + $sh}]]
        mat::paint m2 {*}$s
        mat::paint m2 {*}$d
        dict lappend straps S $s
        dict lappend straps D $d
        set j 0
        foreach c $cols {
            set net [expr {$j % 2 == 0 ? "D" : "S"}]
            set strap [expr {$net eq "S" ? $s : $d}]
            set cx [expr {([lindex $c 0] + [lindex $c 2]) / 2}]
            mat::via1 [expr {$cx - $va / 2}] [expr {[lindex $strap 1] + $g1}] \
                [expr {$cx + $va / 2}] [expr {[lindex $strap 3] - $g1}]
            incr j
        }
    }

    # Metal3 stripes, drain and source in turn, and the two bars
    set ns [dict get $plan stripes]
    set sw [mat::u [dict get $plan stripe_w]]
    set bh [mat::u [dict get $plan bar_h]]
    set sbar [list $xl [expr {$ytop + [mat::u $bar_gap]}] $xr [expr {$ytop + [mat::u $bar_gap] + $bh}]]
    set dbar [list $xl [expr {$ybot - [mat::u $bar_gap] - $bh}] $xr [expr {$ybot - [mat::u $bar_gap]}]]
    mat::paint m3 {*}$sbar
    mat::paint m3 {*}$dbar
    set v2w [mat::u [dict get $plan via2_w]]
    set slot [expr {double($xr - $xl) / (2 * $ns)}]
    for {set i 0} {$i < 2 * $ns} {incr i} {
        set net [expr {$i % 2 == 0 ? "D" : "S"}]
        set xc [expr {int(round($xl + ($i + 0.5) * $slot))}]
        set x1 [expr {$xc - $sw / 2}]
        set x2 [expr {$x1 + $sw}]
        set list [dict get $straps $net]
        if {$net eq "S"} {
            mat::paint m3 $x1 [lindex [lindex $list 0] 1] $x2 [lindex $sbar 3]
        } else {
            mat::paint m3 $x1 [lindex $dbar 1] $x2 [lindex [lindex $list end] 3]
        }
        foreach strap $list {
            mat::via2 [expr {$xc - $v2w / 2}] [expr {[lindex $strap 1] + $g2}] \
                [expr {$xc - $v2w / 2 + $v2w}] [expr {[lindex $strap 3] - $g2}]
        }
    }

    # Body taps at both ends of the rows, tied by metal2 above the array
    set tx1 [expr {$bx2 + [mat::u $tap_gap]}]
    set tie_top [expr {$ytop + [mat::u $bar_gap] - 10}]
    set tap [list $tx1 $ybot [expr {$tx1 + [mat::u $tap_width]}] $tie_top]
    set tap_m1 [mat::tap_strip $pol {*}$tap]
    set lx2 [expr {$gx1 - [mat::u $tap_gap]}]
    set ltap [list [expr {$lx2 - [mat::u $tap_width]}] $ybot $lx2 $tie_top]
    set ltap_m1 [mat::tap_strip $pol {*}$ltap]
    set ty2 [expr {[lindex $tap_m1 3] - $g1}]
    set ty1 [expr {$ty2 - $va}]
    foreach m1 [list $tap_m1 $ltap_m1] {
        set cx [expr {([lindex $m1 0] + [lindex $m1 2]) / 2}]
        mat::via1 [expr {$cx - $va / 2}] $ty1 [expr {$cx + $va / 2}] $ty2
    }
    set lcx [expr {([lindex $ltap_m1 0] + [lindex $ltap_m1 2]) / 2}]
    set rcx [expr {([lindex $tap_m1 0] + [lindex $tap_m1 2]) / 2}]
    mat::paint m2 [expr {$lcx - $va / 2}] [expr {$ty1 - $g1}] [expr {$rcx + $va / 2}] [expr {$ty2 + $g1}]
    if {$pol eq "p"} {
        set over [mat::u 0.30]
        mat::paint nwell [expr {[lindex $ltap 0] - $over}] [expr {$ybot - $over}] \
            [expr {[lindex $tap 2] + $over}] [expr {$tie_top + $over}]
    }

    set ports [dict create]
    dict set ports D [mat::port D metal3 {*}$dbar]
    dict set ports G [mat::port G metal1 {*}$bus]
    dict set ports S [mat::port S metal3 {*}$sbar]
    lassign $tap_m1 bx1 by1 bx2 by2
    dict set ports B [mat::port B metal1 $bx1 $by1 $bx2 [expr {$by1 + [mat::u 0.5]}]]
    set spice [mat::write_spice $name {D G S B} [list [list MP D G S B $dev $w $l $nf]] \
        " (mat::passarray -dev $dev -w $w -l $l -nf $nf -imax $imax)"]

    set fingers {}
    foreach oy $origins {
        foreach gate [dict get $g gates] {
            lappend fingers [mat::rect_center [mat::shift $gate 0 $oy]]
        }
    }
    set res [resistance $plan $w [mat::um [expr {$xr - $xl}]] \
        [mat::um [expr {[lindex $sbar 3] - [lindex $dbar 1]}]] [expr {$nf + 1}]]
    set contacts [contact_resistance $pol $w [expr {$nf + 1}]]
    set bbox [mat::bbox_of [list $ltap $sbar $dbar $tap]]
    return [dict create cell $name command mat::passarray dev $dev w $w l $l nf $nf \
        imax $imax bbox [mat::rect_um $bbox] ports $ports \
        centroids [dict create MP [mat::centroid $fingers]] common_centroid 0 spice $spice \
        rows $rows fingers_per_row $k \
        straps [dict create \
            m2_strap_um [dict get $plan strap_h] \
            m3_stripe_um [dict get $plan stripe_w] m3_stripes_per_net $ns \
            m3_bar_um [dict get $plan bar_h] \
            via1_per_column [dict get $plan via1_per_column] \
            via1_needed [dict get $plan via1_needed] \
            via2_per_crossing [dict get $plan via2_per_crossing] \
            via2_needed [dict get $plan via2_needed] \
            column_ma [dict get $plan column_ma] \
            imax_limit_ma [limit $dev $w $l $nf]] \
        strap_ohm $res contact_ohm $contacts path_ohm [expr {$res + $contacts}]]
}

# Lumped estimate of the wiring resistance from the S port to the D port.
# Every piece carries the whole current of its net over half its length,
# except the columns and stripes, whose current is gathered along them.
proc mat::passarray::resistance {plan w row_w height columns} {
    set r1 [mat::rules::em met1 res]
    set r2 [mat::rules::em met2 res]
    set r3 [mat::rules::em met3 res]
    set rv1 [mat::rules::em via res]
    set rv2 [mat::rules::em via2 res]
    set rows [dict get $plan rows]
    set ns [dict get $plan stripes]
    set per_net [expr {$columns / 2.0}]
    set m1 [expr {$r1 * ($w / 4.0) / [mat::rules::generator column_m1] / $per_net}]
    set v1 [expr {$rv1 / ([dict get $plan via1_per_column] * $per_net)}]
    set m2 [expr {$r2 * ($row_w / (4.0 * $ns)) / [dict get $plan strap_h] / $rows}]
    set v2 [expr {$rv2 / ([dict get $plan via2_per_crossing] * $rows * $ns)}]
    set m3 [expr {$r3 * ($height / 2.0) / [dict get $plan stripe_w] / $ns}]
    set bar [expr {$r3 * ($row_w / 2.0) / [dict get $plan bar_h]}]
    return [expr {2 * ($m1 + $v1 + $m2 + $v2 + $m3 + $bar)}]
}

# The kit generator's diffusion contacts and the mcon cuts over them, both
# nets.  Each source or drain column holds one line of cuts along the
# finger, inside the diffusion's contact surround.
proc mat::passarray::contact_resistance {pol w columns} {
    set diffc [expr {$pol eq "p" ? "pdc" : "ndc"}]
    set height [expr {$w - 2 * [dict get $::sky130::ruleset diff_surround]}]
    set licon [mat::cuts_across $height [mat::rules::get licon.size] [mat::rules::get licon.space] 0]
    set mcon [mat::cuts_across $height [mat::rules::get mcon.size] [mat::rules::get mcon.space] 0]
    set per_net [expr {$columns / 2.0}]
    set one [expr {[mat::rules::contact_ohm $diffc] / $licon + [mat::rules::contact_ohm mcon] / $mcon}]
    return [expr {2 * $one / $per_net}]
}
