# mat::caparray: equal MIM units of the kit for two or more capacitors in a
# common-centroid grid, with an optional ring of dummy units.  Every unit
# reaches a bus channel beside its row by two straight stubs on the
# top-plate metal, the channels carry one bottom-plate metal track for each
# net, and trunks at the sides of the array join each net's tracks.

namespace eval mat::caparray {
    # Layout choices of this primitive, in microns
    variable track [dict create \
        cap_mim_m3_1 [dict create width 0.40 space 0.40] \
        cap_mim_m3_2 [dict create width 1.20 space 0.40]]
    variable devices {cap_mim_m3_1 cap_mim_m3_2}
}

proc mat::caparray {args} {
    set cmd mat::caparray
    set o [parse_options $cmd $args {
        {-name name required}
        {-dev dev required}
        {-units counts required}
        {-w length 5}
        {-l length 5}
        {-dummies {choice ring none} ring}
    }]
    set name [dict get $o -name]
    set dev [device_name [dict get $o -dev]]
    set counts [dict get $o -units]
    set dummies [dict get $o -dummies]

    # Device and unit size
    if {[info commands ::sky130::sky130_fd_pr__${dev}_draw] eq {}} {
        error "$cmd: -dev $dev is not a device of the kit"
    }
    if {$dev ni $caparray::devices} {
        error "$cmd: -dev $dev is not a MIM capacitor (use [join $caparray::devices { or }])"
    }
    set defaults [::sky130::sky130_fd_pr__${dev}_defaults]
    set w [caparray::check_size $cmd -w [dict get $o -w] $dev \
        [dict get $defaults wmin] [dict get $defaults wmax]]
    set l [caparray::check_size $cmd -l [dict get $o -l] $dev \
        [dict get $defaults lmin] [dict get $defaults lmax]]

    # Unit counts and the dummies
    if {[llength $counts] < 2} {
        error "$cmd: -units {$counts} gives one capacitor, and the array holds two or more"
    }
    set single [lsearch -all -exact $counts 1]
    if {[llength $single] > 1} {
        error "$cmd: -units {$counts} gives [llength $single] capacitors of one unit, but only one unit can sit on the centre of the array, so they cannot share a centroid (give each two or more units)"
    }

    set plan [caparray::arrange $counts]
    begin_cell $cmd $name
    set result [caparray::draw $name $dev $w $l $counts $dummies $plan]
    end_cell $name
    return $result
}

# A unit side within the kit generator's limits.  The generator centres the
# plate on its origin, so a side must be a whole number of 10 nm steps to
# keep both edges on the grid.
proc mat::caparray::check_size {cmd opt value dev low high} {
    if {$value < $low - 1e-9} {
        error "$cmd: $opt $value is below the kit minimum of [mat::fmt $low] um for $dev"
    }
    if {$value > $high + 1e-9} {
        error "$cmd: $opt $value is above the kit maximum of [mat::fmt $high] um for $dev"
    }
    set steps [expr {$value / (2 * $mat::rules::grid)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$cmd: $opt $value is not a whole number of 0.01 um, which the kit generator needs to keep the plate edges on the grid"
    }
    return [mat::snap_um $value]
}

# Grid and arrangement, before anything is drawn.  A cell's offset from the
# grid centre is doubled so that it is whole, and a cell and its mirror at
# the negative offset go to one capacitor.  An odd count needs the centre
# cell or a triple of cells whose offsets sum to zero, so any odd count
# forces both grid sides odd.  Grids are tried from the cheapest up, where
# a spare cell costs two and each cell of difference between the sides one.
proc mat::caparray::arrange {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set odd 0
    foreach n $counts {
        incr odd [expr {$n % 2}]
    }
    set need $total
    if {$odd > 0 && $odd % 2 == 0} {
        incr need [expr {1 in $counts ? 3 : 1}]
    }
    set candidates {}
    for {set rows 1} {$rows <= $need} {incr rows} {
        for {set cols $rows} {$rows * $cols <= 2 * $need + 16} {incr cols} {
            if {$rows * $cols < $need} continue
            if {$odd > 0 && ($rows % 2 == 0 || $cols % 2 == 0)} continue
            set spare [expr {$rows * $cols - $total}]
            lappend candidates [list [expr {2 * $spare + $cols - $rows}] $spare $rows $cols]
        }
    }
    foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] {
        lassign $candidate cost spare rows cols
        set cells [place_units $counts $rows $cols]
        if {$cells ne {}} {
            return [dict create grid [list $rows $cols] cells $cells]
        }
    }
    error "mat::caparray: no grid holds -units {$counts} with a common centroid"
}

# Units on one grid: a list of rows from the bottom, each cell a capacitor
# index or D for a spare cell, or {} when the grid cannot take the counts
proc mat::caparray::place_units {counts rows cols} {
    set size [expr {$rows * $cols}]
    set owner [lrepeat $size {}]
    set left $counts
    set free {}
    for {set i 0} {$i < $size} {incr i} {
        lappend free $i
    }
    set centre -1
    if {$rows % 2 && $cols % 2} {
        set centre [expr {($rows - 1) / 2 * $cols + ($cols - 1) / 2}]
    }

    # Odd counts, largest first, with a single unit always on the centre
    set odd {}
    set k 0
    foreach n $counts {
        if {$n % 2} {
            lappend odd [list $k $n]
        }
        incr k
    }
    set odd [lmap entry [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $odd]] {
        lindex $entry 0
    }]
    set single [lsearch -exact $counts 1]
    if {$single >= 0} {
        set odd [linsert [lsearch -all -inline -not -exact $odd $single] 0 $single]
    }
    if {[llength $odd] && $centre < 0} {
        return {}
    }

    # The centre cell
    if {$centre >= 0} {
        if {[llength $odd] % 2 || $single >= 0} {
            set k [lindex $odd 0]
            set odd [lrange $odd 1 end]
            lset owner $centre $k
            lset left $k [expr {[lindex $left $k] - 1}]
        } else {
            lset owner $centre D
        }
        set free [lsearch -all -inline -not -exact $free $centre]
    }

    # Triples for the other odd counts, a triple and its mirror for each two
    set triples [find_triples $free $rows $cols [expr {([llength $odd] + 1) / 2}]]
    if {[llength $odd] && $triples eq {}} {
        return {}
    }
    foreach {a b} $odd triple $triples {
        set mirrored [lmap i $triple {mirror $i $rows $cols}]
        foreach i $triple {
            lset owner $i $a
        }
        lset left $a [expr {[lindex $left $a] - 3}]
        foreach i $mirrored {
            lset owner $i [expr {$b eq {} ? "D" : $b}]
        }
        if {$b ne {}} {
            lset left $b [expr {[lindex $left $b] - 3}]
        }
        foreach i [concat $triple $mirrored] {
            set free [lsearch -all -inline -not -exact $free $i]
        }
    }
    foreach n $left {
        if {$n < 0} {
            return {}
        }
    }

    # Mirror pairs that are left, named by their lower cell
    set pairs {}
    foreach i $free {
        if {$i < [mirror $i $rows $cols]} {
            lappend pairs $i
        }
    }
    set wanted [expr {[tcl::mathop::+ {*}$left] / 2}]
    set spare [expr {[llength $pairs] - $wanted}]
    if {$spare < 0} {
        return {}
    }

    # Spare pairs go to the cells farthest from the centre
    set far {}
    foreach i $pairs {
        lassign [offset $i $rows $cols] dy dx
        lappend far [list $i [expr {$dx * $dx + $dy * $dy}]]
    }
    set far [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $far]]
    set spares [lmap entry [lrange $far 0 [expr {$spare - 1}]] {lindex $entry 0}]

    foreach i $spares {
        lset owner $i D
        lset owner [mirror $i $rows $cols] D
    }

    # The capacitor furthest behind its share takes the free pair that its
    # own cells crowd least, by a sum of inverse squared distances, so that
    # each capacitor spreads over the array and the others fill between
    set open [lmap i $pairs {expr {$i in $spares ? [continue] : $i}}]
    set have [lrepeat [llength $counts] 0]
    set shares [lmap n $left {expr {$n / 2}}]
    set held [lrepeat [llength $counts] {}]
    for {set i 0} {$i < [llength $counts]} {incr i} {
        lset held $i [lsearch -all -exact $owner $i]
    }
    for {set given 1} {$given <= $wanted} {incr given} {
        set k -1
        set lag 0
        for {set j 0} {$j < [llength $shares]} {incr j} {
            set share [lindex $shares $j]
            if {[lindex $have $j] >= $share} continue
            set behind [expr {double($share) * $given / $wanted - [lindex $have $j]}]
            if {$k < 0 || $behind > $lag + 1e-12} {
                set k $j
                set lag $behind
            }
        }
        set best -1
        set least 0
        foreach i $open {
            set other [mirror $i $rows $cols]
            set crowd [expr {[crowding $i [concat [lindex $held $k] $other] $rows $cols]
                + [crowding $other [lindex $held $k] $rows $cols]}]
            if {$best < 0 || $crowd < $least - 1e-12} {
                set best $i
                set least $crowd
            }
        }
        set open [lsearch -all -inline -not -exact $open $best]
        foreach cell [list $best [mirror $best $rows $cols]] {
            lset owner $cell $k
            lset held $k [concat [lindex $held $k] $cell]
        }
        lset have $k [expr {[lindex $have $k] + 1}]
    }

    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $owner [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]]
    }
    return $grid
}

# Sum of inverse squared distances, in doubled offsets, from a cell to
# some other cells
proc mat::caparray::crowding {i cells rows cols} {
    lassign [offset $i $rows $cols] y x
    set sum 0.0
    foreach j $cells {
        lassign [offset $j $rows $cols] v u
        set sum [expr {$sum + 1.0 / (($y - $v) * ($y - $v) + ($x - $u) * ($x - $u))}]
    }
    return $sum
}

proc mat::caparray::mirror {i rows cols} {
    return [expr {$rows * $cols - 1 - $i}]
}

# Doubled offset {dy dx} of a cell from the grid centre
proc mat::caparray::offset {i rows cols} {
    set r [expr {$i / $cols}]
    set c [expr {$i % $cols}]
    return [list [expr {2 * $r - $rows + 1}] [expr {2 * $c - $cols + 1}]]
}

# Some triples of free cells a, b and -(a+b) whose mirrors are free as
# well, with no cell used twice, or {} when the grid has no room for them.
# Compact triples are tried first.
proc mat::caparray::find_triples {free rows cols count} {
    if {$count == 0} {
        return {}
    }
    set found {}
    set n [llength $free]
    for {set p 0} {$p < $n} {incr p} {
        set a [lindex $free $p]
        lassign [offset $a $rows $cols] ay ax
        for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
            set b [lindex $free $q]
            lassign [offset $b $rows $cols] by bx
            set cy [expr {-$ay - $by}]
            set cx [expr {-$ax - $bx}]
            set r [expr {($cy + $rows - 1) / 2}]
            set c [expr {($cx + $cols - 1) / 2}]
            if {$r < 0 || $r >= $rows || $c < 0 || $c >= $cols} continue
            set third [expr {$r * $cols + $c}]
            if {$third <= $b} continue
            set cells [list $a $b $third]
            foreach i [list $a $b $third] {
                lappend cells [mirror $i $rows $cols]
            }
            if {[llength [lsort -unique $cells]] != 6} continue
            set ok 1
            foreach i $cells {
                if {$i ni $free} {
                    set ok 0
                    break
                }
            }
            if {!$ok} continue
            set reach [expr {max($ax * $ax + $ay * $ay, $bx * $bx + $by * $by, $cx * $cx + $cy * $cy)}]
            lappend found [list $reach $cells]
        }
    }
    set found [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
    return [pick_triples $found {} $count]
}

proc mat::caparray::pick_triples {found used count} {
    if {$count == 0} {
        return [list]
    }
    set n [llength $found]
    for {set p 0} {$p < $n} {incr p} {
        set cells [lindex $found $p]
        set clash 0
        foreach i $cells {
            if {[dict exists $used $i]} {
                set clash 1
                break
            }
        }
        if {$clash} continue
        set taken $used
        foreach i $cells {
            dict set taken $i 1
        }
        set rest [pick_triples [lrange $found [expr {$p + 1}] end] $taken [expr {$count - 1}]]
        if {$count == 1 || [llength $rest]} {
            return [linsert $rest 0 [lrange $cells 0 2]]
        }
    }
    return {}
}

# The kit unit drawn by its generator and read back, in grid units about
# the unit's own origin: its bounding box, the MIM layer, the top plate, the
# bottom-plate contact strip on the top metal and the bottom metal
proc mat::caparray::unit_cell {dev w l} {
    set rule [mat::rules::mim $dev]
    set kit [mat::kit_cell $dev [list w [mat::fmt $w] l [mat::fmt $l] nx 1 ny 1]]
    set cell [dict get $kit cell]
    set layers [dict get $kit layers]
    foreach key {bot top via capm contact} {
        set layer [dict get $rule $key]
        if {![dict exists $layers $layer]} {
            error "mat::caparray: the kit's $dev unit $cell has no $layer"
        }
        set $key [dict get $layers $layer]
    }
    set via_box [mat::bbox_of $via]
    set plate $contact
    set strip $via
    foreach r $top {
        if {[lindex $r 2] < [lindex $via_box 0]} {
            lappend plate $r
        } else {
            lappend strip $r
        }
    }
    set all {}
    dict for {layer rects} $layers {
        lappend all {*}$rects
    }
    set unit [dict create cell $cell \
        bbox [mat::bbox_of $all] \
        capm [mat::bbox_of [concat $capm $contact]] \
        plate [mat::bbox_of $plate] \
        strip [mat::bbox_of $strip] \
        bot [mat::bbox_of [concat $bot $via]] \
        top [mat::bbox_of [concat $top $via $contact]]]

    # The capacitor must read back at the size asked for
    lassign [dict get $unit capm] x1 y1 x2 y2
    if {$x2 - $x1 != [mat::u $w] || $y2 - $y1 != [mat::u $l]} {
        error "mat::caparray: $cell reads back [mat::um [expr {$x2 - $x1}]] x [mat::um [expr {$y2 - $y1}]] um, not $w x $l um"
    }
    return $unit
}

# Distances from each side of the unit's box inwards to a layer's box
proc mat::caparray::inset {unit key} {
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    lassign [dict get $unit $key] x1 y1 x2 y2
    return [dict create w [expr {$x1 - $bx1}] s [expr {$y1 - $by1}] \
        e [expr {$bx2 - $x2}] n [expr {$by2 - $y2}]]
}

# Spacings of the array in grid units: the gaps between units along and
# across the rows, and the clearance from a unit row to the nearest track
proc mat::caparray::spacing {dev unit} {
    variable track
    set rule [mat::rules::mim $dev]
    set capm [inset $unit capm]
    set bot [inset $unit bot]
    set top [inset $unit top]
    set gaps {}
    foreach {near far} {e w n s} {
        set gap [expr {max(
            [mat::u [dict get $rule capm_to_bot]] - [dict get $capm $near] - [dict get $bot $far],
            [mat::u [dict get $rule capm_to_bot]] - [dict get $bot $near] - [dict get $capm $far],
            [mat::u [dict get $rule capm_space]] - [dict get $capm $near] - [dict get $capm $far],
            [mat::u [dict get $rule bot_space]] - [dict get $bot $near] - [dict get $bot $far],
            [mat::u [dict get $rule top_space]] - [dict get $top $near] - [dict get $top $far])}]
        lappend gaps $gap
    }
    lassign $gaps needed_x needed_y
    set gap_x [expr {max($needed_x, [mat::u [dict get $rule unit_gap_x]])}]
    set gap_y [expr {max($needed_y, [mat::u [dict get $rule unit_gap_y]])}]

    # A stub ends past its via by the top metal's enclosure, which may
    # reach beyond the track
    set tw [mat::u [dict get $track $dev width]]
    set via [mat::u [dict get $rule via_size]]
    set over [expr {max(0, ($via + 1) / 2 + [mat::u [dict get $rule top_over_via]] - $tw / 2)}]
    set clear 0
    foreach side {s n} {
        set clear [expr {max($clear,
            [mat::u [dict get $rule capm_to_bot]] - [dict get $capm $side],
            [mat::u [dict get $rule bot_space]] - [dict get $bot $side],
            [mat::u [dict get $rule top_space]] - [dict get $top $side] + $over)}]
    }
    return [dict create gap_x $gap_x gap_y $gap_y clear $clear over $over]
}

# Stub direction of a cell.  Rows below the middle reach the channel below
# them and rows above it the channel above, so a cell and its mirror meet
# the same track order from opposite sides.  The middle row splits at its
# centre.
proc mat::caparray::direction {r c rows cols} {
    if {2 * $r < $rows - 1} {
        return down
    }
    if {2 * $r > $rows - 1 || 2 * $c > $cols - 1} {
        return up
    }
    return down
}

proc mat::caparray::draw {name dev w l counts dummies plan} {
    variable track
    set rule [mat::rules::mim $dev]
    set unit [unit_cell $dev $w $l]
    set sp [spacing $dev $unit]
    set ncap [llength $counts]

    # The whole array, ring included, as rows from the bottom
    set core [dict get $plan cells]
    set cells {}
    if {$dummies eq "ring"} {
        set cols [expr {[lindex [dict get $plan grid] 1] + 2}]
        set edge [lrepeat $cols D]
        lappend cells $edge
        foreach row $core {
            lappend cells [concat D $row D]
        }
        lappend cells $edge
    } else {
        foreach row $core {
            lappend cells [lmap cell $row {expr {$cell eq "D" ? "-" : $cell}}]
        }
    }
    set rows [llength $cells]
    set cols [llength [lindex $cells 0]]

    # Nets in track order from the bottom of a channel.  A cell and its
    # mirror see this order from opposite sides, so a capacitor's mean stub
    # is the same whatever its place, except for the unit on the centre,
    # whose tracks go to the middle of the channel.
    set dummy_units 0
    foreach row $cells {
        incr dummy_units [llength [lsearch -all -exact $row D]]
    }
    set nets {}
    set middle {}
    set centre [lindex $cells [expr {$rows / 2}] [expr {$cols / 2}]]
    for {set i 0} {$i < $ncap} {incr i} {
        if {$rows % 2 && $cols % 2 && $centre eq $i} {
            set middle [list TOP$i BOT$i]
        } else {
            lappend nets TOP$i BOT$i
        }
    }
    if {$dummy_units} {
        set nets [linsert $nets 0 DUM]
    }
    if {[llength $middle]} {
        set nets [linsert $nets [expr {[llength $nets] / 2}] {*}$middle]
    }

    # Channel j lies below row j.  It is drawn when it or its mirror serves
    # a unit, and carries every net when either serves a capacitor.
    set users [lrepeat [expr {$rows + 1}] {}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set cell [lindex $cells $r $c]
            if {$cell eq "-"} continue
            set j [expr {[direction $r $c $rows $cols] eq "down" ? $r : $r + 1}]
            lset users $j [concat [lindex $users $j] [list $cell]]
        }
    }
    set channel_nets {}
    for {set j 0} {$j <= $rows} {incr j} {
        set both [concat [lindex $users $j] [lindex $users [expr {$rows - $j}]]]
        if {[llength $both] == 0} {
            lappend channel_nets {}
        } elseif {[llength [lsearch -all -not -exact $both D]]} {
            lappend channel_nets $nets
        } else {
            lappend channel_nets DUM
        }
    }

    # Rows and channels from the bottom up
    set tw [mat::u [dict get $track $dev width]]
    set pitch [expr {$tw + [mat::u [dict get $track $dev space]]}]
    set clear [dict get $sp clear]
    set over [dict get $sp over]
    lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
    set uw [expr {$ux2 - $ux1}]
    set uh [expr {$uy2 - $uy1}]
    set y 0
    set row_y {}
    set track_y [dict create]
    for {set j 0} {$j <= $rows} {incr j} {
        set carried [lindex $channel_nets $j]
        if {[llength $carried]} {
            set below [expr {$j == 0 ? $over : $clear}]
            set above [expr {$j == $rows ? $over : $clear}]
            set t 0
            foreach net $nets {
                if {$net ni $carried} continue
                dict set track_y $j $net [expr {$y + $below + $t * $pitch + $tw / 2}]
                incr t
            }
            set y [expr {$y + $below + ($t - 1) * $pitch + $tw + $above}]
        } elseif {$j > 0 && $j < $rows} {
            set y [expr {$y + [dict get $sp gap_y]}]
        }
        if {$j < $rows} {
            lappend row_y $y
            set y [expr {$y + $uh}]
        }
    }
    set px [expr {$uw + [dict get $sp gap_x]}]

    # Units, their stubs and the vias onto their tracks
    set via [mat::u [dict get $rule via_size]]
    set top_over [mat::u [dict get $rule top_over_via]]
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit strip] sx1 sy1 sx2 sy2
    set sw [expr {$sx2 - $sx1}]
    set pcx [expr {($px1 + $px2) / 2}]
    set stubs [dict create plate [list [expr {$pcx - $sw / 2}] [expr {$pcx - $sw / 2 + $sw}] $py1 $py2] \
        strip [list $sx1 $sx2 $sy1 $sy2]]
    set top_layer [dict get $rule top]
    set bot_layer [dict get $rule bot]
    set via_layer [dict get $rule via]
    set centres [dict create]
    set lengths [dict create]
    set xs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set cell [lindex $cells $r $c]
            if {$cell eq "-"} continue
            set ox [expr {$c * $px - $ux1}]
            set oy [expr {[lindex $row_y $r] - $uy1}]
            mat::place $unit $ox $oy
            set down [expr {[direction $r $c $rows $cols] eq "down"}]
            set j [expr {$down ? $r : $r + 1}]
            if {$cell eq "D"} {
                set pair {plate DUM strip DUM}
            } else {
                set pair [list plate TOP$cell strip BOT$cell]
                dict lappend centres $cell [mat::rect_center [mat::shift [dict get $unit capm] $ox $oy]]
            }
            foreach {part net} $pair {
                lassign [dict get $stubs $part] x1 x2 y1 y2
                set x1 [expr {$x1 + $ox}]
                set x2 [expr {$x2 + $ox}]
                set ty [dict get $track_y $j $net]
                set vy1 [expr {$ty - $via / 2}]
                set vy2 [expr {$vy1 + $via}]
                if {$down} {
                    set from [expr {$y1 + $oy}]
                    set end [expr {min($ty - $tw / 2, $vy1 - $top_over)}]
                    mat::paint $top_layer $x1 $end $x2 [expr {$from + $via}]
                } else {
                    set from [expr {$y2 + $oy}]
                    set end [expr {max($ty - $tw / 2 + $tw, $vy2 + $top_over)}]
                    mat::paint $top_layer $x1 [expr {$from - $via}] $x2 $end
                }
                set vx1 [expr {($x1 + $x2) / 2 - $via / 2}]
                mat::paint $via_layer $vx1 $vy1 [expr {$vx1 + $via}] $vy2
                lappend xs $x1 $x2
                if {$cell ne "D"} {
                    dict lappend lengths [list $cell $part] [expr {abs($ty - $from)}]
                }
            }
        }
    }

    # Trunks of the top plates on the left and of the bottom plates on the
    # right, in capacitor order outwards, with the dummies' outermost left
    set tpitch [expr {$sw + [mat::u [dict get $rule top_space]]}]
    set array_x1 [expr {-[dict get $sp gap_x]}]
    set array_x2 [expr {($cols - 1) * $px + $uw + [dict get $sp gap_x]}]
    set trunk_x [dict create]
    for {set i 0} {$i < $ncap} {incr i} {
        dict set trunk_x TOP$i [expr {$array_x1 - $i * $tpitch - $sw}]
        dict set trunk_x BOT$i [expr {$array_x2 + $i * $tpitch}]
    }
    if {$dummy_units} {
        dict set trunk_x DUM [expr {$array_x1 - $ncap * $tpitch - $sw}]
    }
    set xlo [tcl::mathfunc::min {*}$xs]
    set xhi [tcl::mathfunc::max {*}$xs]
    set trunks [dict create]
    foreach net $nets {
        set tx1 [dict get $trunk_x $net]
        set tx2 [expr {$tx1 + $sw}]
        set lo {}
        set hi {}
        dict for {j channel} $track_y {
            if {![dict exists $channel $net]} continue
            set ty [dict get $channel $net]
            set y1 [expr {$ty - $tw / 2}]
            set y2 [expr {$y1 + $tw}]
            if {[string match BOT* $net]} {
                mat::paint $bot_layer $xlo $y1 $tx2 $y2
            } else {
                mat::paint $bot_layer $tx1 $y1 $xhi $y2
            }
            set vx1 [expr {($tx1 + $tx2) / 2 - $via / 2}]
            mat::paint $via_layer $vx1 [expr {$ty - $via / 2}] [expr {$vx1 + $via}] [expr {$ty - $via / 2 + $via}]
            set y1 [expr {min($y1, $ty - $via / 2 - $top_over)}]
            set y2 [expr {max($y2, $ty - $via / 2 + $via + $top_over)}]
            set lo [expr {$lo eq {} ? $y1 : min($lo, $y1)}]
            set hi [expr {$hi eq {} ? $y2 : max($hi, $y2)}]
        }
        set rect [list $tx1 $lo $tx2 $hi]
        mat::paint $top_layer {*}$rect
        dict set trunks $net $rect
    }

    # Ports in the order of the SPICE view
    set order {}
    for {set i 0} {$i < $ncap} {incr i} {
        lappend order TOP$i BOT$i
    }
    if {$dummy_units} {
        lappend order DUM
    }
    set ports [dict create]
    foreach net $order {
        dict set ports $net [mat::port $net $top_layer {*}[dict get $trunks $net]]
    }

    # SPICE view, one line a capacitor and one for the dummies
    set model sky130_fd_pr__$dev
    set size "w=[mat::fmt $w] l=[mat::fmt $l]"
    set lines {}
    for {set i 0} {$i < $ncap} {incr i} {
        lappend lines "XC$i TOP$i BOT$i $model $size m=[lindex $counts $i]"
    }
    if {$dummy_units} {
        lappend lines "XDUM DUM DUM $model $size m=$dummy_units"
    }
    set spice [mat::write_subckt $name [dict keys $ports] $lines \
        " (mat::caparray -dev $dev -units {$counts} -w [mat::fmt $w] -l [mat::fmt $l] -dummies $dummies)"]

    # Nominal values from the generator's area and perimeter figures (fF)
    set defaults [::sky130::sky130_fd_pr__${dev}_defaults]
    set unit_ff [expr {[dict get $defaults carea] * $w * $l
        + [dict get $defaults cperi] * 2 * ($w + $l)}]
    set values [dict create]
    set centroids [dict create]
    set wiring [dict create track_pitch [mat::um $pitch]]
    for {set i 0} {$i < $ncap} {incr i} {
        dict set values C$i [expr {[lindex $counts $i] * $unit_ff * 1e-15}]
        dict set centroids C$i [mat::centroid [dict get $centres $i]]
        set mean {}
        foreach part {plate strip} key {top bot} {
            set stub [dict get $lengths [list $i $part]]
            set um [expr {[tcl::mathop::+ {*}$stub] * $mat::rules::grid / [llength $stub]}]
            lappend mean $key [expr {round(1000.0 * $um) / 1000.0}]
        }
        dict set wiring C$i $mean
    }

    set outline [dict values $trunks]
    lappend outline [list 0 0 [expr {($cols - 1) * $px + $uw}] $y]
    return [dict create cell $name command mat::caparray dev $dev w $w l $l \
        units $counts dummies $dummies grid [dict get $plan grid] \
        arrangement [lreverse $cells] values $values wiring $wiring \
        bbox [mat::rect_um [mat::bbox_of $outline]] ports $ports \
        centroids $centroids common_centroid 1 spice $spice]
}
