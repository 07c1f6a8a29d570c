# mat::resarray: poly resistors as equal segments in one interleaved row.
# Mirror pairs of positions go in turn to the resistor furthest behind its
# share, so every resistor has its centroid on the row centre, and a row with
# more than one odd count has every segment split in two.  The segments of a
# resistor are joined head to head on its own metal2 track above and below
# the row, and a ptap ring around the array is the substrate terminal B.

namespace eval mat::resarray {
    # Poly resistors that this array draws
    variable devices {res_xhigh_po res_high_po}

    # Layout choices of this primitive, in microns
    variable track_height 0.30
    variable track_space 0.30
    variable track_clear 0.40
    variable track_overhang 0.50
    variable ring_clear 0.50
    variable tap_width 0.41

    # Model figures already read, by width-specific device
    variable figures [dict create]
}

proc mat::resarray {args} {
    set cmd mat::resarray
    set o [parse_options $cmd $args {
        {-name name required}
        {-dev dev required}
        {-units counts required}
        {-w length 0.35}
        {-l length 10}
        {-dummies count0 1}
    }]
    set name [dict get $o -name]
    set dev [device_name [dict get $o -dev]]
    set units [dict get $o -units]
    set dummies [dict get $o -dummies]

    # Width and length against the kit's own generator of that width
    set widths [resarray::widths $cmd $dev]
    set w {}
    dict for {width devw} $widths {
        if {abs([dict get $o -w] - $width) < 1e-9} {
            set w $width
            set model $devw
        }
    }
    if {$w eq {}} {
        error "$cmd: -w [dict get $o -w] is not a width of $dev (use one of [join [dict keys $widths] {, }])"
    }
    set lmin [resarray::lmin $model]
    set l [dict get $o -l]
    if {$l < $lmin - 1e-9} {
        error "$cmd: -l $l is below the kit minimum of [fmt $lmin] um for $model"
    }
    if {![resarray::on_step $l]} {
        error "$cmd: -l $l is not a multiple of [mat::rules::poly_res length_step] um, the step in which the kit generator draws a segment"
    }
    set l [snap_um $l]

    if {[llength $units] < 2} {
        error "$cmd: -units $units gives [llength $units] resistor, and the array needs two or more"
    }
    set plan [resarray::plan $cmd $units $l $lmin]
    set lseg [dict get $plan l]
    set values {}
    foreach n [dict get $plan segments] {
        lappend values [resarray::value $model $w $lseg $n]
    }

    begin_cell $cmd $name
    set note " (mat::resarray -dev $dev -units {$units} -w [fmt $w] -l [fmt $l] -dummies $dummies)"
    set result [resarray::draw $name $model $w $plan $dummies $note]
    end_cell $name
    dict set result units $units
    dict set result values $values
    return $result
}

# Widths of a poly resistor in the kit, each with its width-specific device
proc mat::resarray::widths {cmd dev} {
    variable devices
    set kit 0
    foreach proc [info commands ::sky130::sky130_fd_pr__${dev}*_draw] {
        if {[regexp "^::sky130::sky130_fd_pr__${dev}(_\\d+p\\d+)?_draw\$" $proc]} {
            set kit 1
        }
    }
    if {!$kit} {
        error "$cmd: -dev $dev is not a device of the kit"
    }
    if {$dev ni $devices} {
        error "$cmd: -dev $dev is not one of the poly resistors [join $devices { and }]"
    }
    set widths [dict create]
    foreach proc [lsort [info commands ::sky130::sky130_fd_pr__${dev}_*_defaults]] {
        if {![regexp "^::sky130::sky130_fd_pr__(${dev}_\\d+p\\d+)_defaults\$" $proc -> devw]} continue
        set w [mat::fmt [dict get [$proc] w]]
        dict set widths $w $devw
    }
    if {[dict size $widths] == 0} {
        error "$cmd: the kit gives no widths for $dev"
    }
    return [lsort -real -stride 2 -index 0 $widths]
}

# Shortest segment that the kit generator draws and DRC passes
proc mat::resarray::lmin {model} {
    set body_short [mat::rules::poly_res body_short]
    set body_min [mat::rules::poly_res body_min]
    set lmin [dict get [::sky130::sky130_fd_pr__${model}_defaults] lmin]
    return [expr {max($lmin, $body_min + $body_short)}]
}

proc mat::resarray::on_step {l} {
    set length_step [mat::rules::poly_res length_step]
    set steps [expr {$l / $length_step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Segment counts, segment length and order along the row.  Mirror symmetry
# gives only one centre position, so with more than one odd count every
# segment is split into two of half the length.
proc mat::resarray::plan {cmd units l lmin} {
    set length_step [mat::rules::poly_res length_step]
    set odd 0
    foreach n $units {
        incr odd [expr {$n % 2}]
    }
    set split [expr {$odd > 1}]
    set counts $units
    set lseg $l
    if {$split} {
        set lseg [expr {$l / 2.0}]
        if {$lseg < $lmin - 1e-9} {
            error "$cmd: -units $units holds $odd odd counts, so every segment is split in two for a common centroid, and -l [mat::fmt $l] then gives segments of [mat::fmt $lseg] um, below the kit minimum of [mat::fmt $lmin] um"
        }
        if {![on_step $lseg]} {
            error "$cmd: -l [mat::fmt $l] cannot be split into two segments on the generator's $length_step um step, which the odd counts of -units $units need (give a multiple of [mat::fmt [expr {2 * $length_step}]] um)"
        }
        set counts [lmap n $units {expr {2 * $n}}]
        set lseg [mat::snap_um $lseg]
    }
    set order [mat::row_symmetric $counts]
    if {$order eq {}} {
        error "mat::resarray: counts $counts hold more than one odd count"
    }
    return [dict create split $split segments $counts l $lseg order $order]
}

# Nominal resistance of n segments at the typical corner, from the body and
# head figures of the kit's ngspice model, which is what simulation uses
proc mat::resarray::value {model w l n} {
    lassign [figures $model $w] sheet head
    return [expr {round($n * ($l * $sheet + $head) * 10.0) / 10.0}]
}

# Body resistance per micron of length and head resistance of one segment,
# read from the model that the kit's ngspice library includes.  The random
# terms (rbody_var, rend_var, res_match) are zero at the typical corner.
proc mat::resarray::figures {model w} {
    variable figures
    if {[dict exists $figures $model]} {
        return [dict get $figures $model]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "mat::resarray: PDK_ROOT is not set, so the resistor models cannot be read"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130_fd_pr__model__linear.model.spice]
    set text [mat::read_text $lib]
    set files {}
    foreach {all path} [regexp -all -inline -line {^\.include\s+"([^"]+)"} $text] {
        lappend files [file normalize [file join [file dirname $lib] $path]]
    }

    # The width-specific model may hand its body and head to a shared one
    set body [subckt_text $files sky130_fd_pr__$model]
    set params [dict create w $w]
    if {[regexp -line {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+__base)\s} $body -> base]} {
        set body [subckt_text $files $base]
    }
    foreach name {rsheet rcon} {
        if {![regexp "(?:^|\\s)$name\\s*=\\s*(\\S+|\\{\[^\}\]*\\})" $body -> value]} {
            error "mat::resarray: the model of $model gives no $name"
        }
        dict set params $name [model_expr $model $value $params]
    }
    if {![regexp {(?:^|\s)rbody\s*=\s*\{([^\}]*)\}} $body -> rbody]} {
        error "mat::resarray: the model of $model gives no rbody"
    }
    dict set params l 1.0
    dict set params rbody_var 0.0
    dict set params res_match 0.0
    set sheet [model_expr $model $rbody $params]
    set head [dict get $params rcon]
    if {$sheet <= 0 || $head <= 0} {
        error "mat::resarray: the model of $model gives a body of $sheet ohm/um and a head of $head ohm"
    }
    dict set figures $model [list $sheet $head]
    return [list $sheet $head]
}

proc mat::resarray::subckt_text {files name} {
    foreach path $files {
        if {[file tail $path] ne "$name.model.spice"} continue
        set text [mat::read_text $path]
        if {[regexp -line -indices "^\\.subckt\\s+$name\\s" $text at]} {
            set from [lindex $at 0]
            set to [string first "\n.ends" $text $from]
            if {$to > $from} {
                return [string range $text $from $to]
            }
        }
    }
    error "mat::resarray: the kit's ngspice library holds no subcircuit $name"
}

# A model parameter: a number, or an expression in braces over known names
proc mat::resarray::model_expr {model text params} {
    set text [string trim $text "{} "]
    set out {}
    foreach token [regexp -all -inline {\d*\.?\d+(?:[eE][-+]?\d+)?|[A-Za-z_]\w*|[^\w.]+|.} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $params $token]} {
                error "mat::resarray: the model of $model uses $token, which is not read"
            }
            set token ([dict get $params $token])
        }
        append out $token
    }
    if {![regexp {^[-+*/(). 0-9eE]+$} $out] || [catch {expr "double($out)"} value]} {
        error "mat::resarray: cannot evaluate '$text' in the model of $model"
    }
    return $value
}

proc mat::resarray::draw {name model w plan dummies note} {
    variable track_height
    variable track_space
    variable track_clear
    variable track_overhang
    variable ring_clear
    variable tap_width
    set order [dict get $plan order]
    set counts [dict get $plan segments]
    set l [dict get $plan l]
    set nres [llength $counts]
    set row [concat [lrepeat $dummies D] $order [lrepeat $dummies D]]
    set nx [llength $row]

    # One generated cell holds every segment at the kit's pitch
    set params [list w [mat::fmt $w] l [mat::fmt $l] m 1 nx $nx guard 0]
    set kit [mat::kit_cell $model $params]
    set cell [dict get $kit cell]
    set segs [segments [dict get $kit layers] $cell $nx $w]
    mat::place [dict create cell $cell] 0 0

    # Tracks of each resistor above and below the row, nearest first
    set top -1000000
    set bot 1000000
    foreach s $segs {
        set top [expr {max($top, [lindex [dict get $s top] 3])}]
        set bot [expr {min($bot, [lindex [dict get $s bot] 1])}]
    }
    set th [mat::u $track_height]
    set tp [expr {$th + [mat::u $track_space]}]
    set tracks_top {}
    set tracks_bot {}
    for {set k 0} {$k < $nres} {incr k} {
        set y1 [expr {$top + [mat::u $track_clear] + $k * $tp}]
        lappend tracks_top [list $y1 [expr {$y1 + $th}]]
        set y2 [expr {$bot - [mat::u $track_clear] - $k * $tp}]
        lappend tracks_bot [list [expr {$y2 - $th}] $y2]
    }
    set xl [expr {[lindex [dict get [lindex $segs 0] body] 0] - [mat::u $track_overhang]}]
    set xr [expr {[lindex [dict get [lindex $segs end] body] 2] + [mat::u $track_overhang]}]

    # Ptap ring around tracks and row
    set clear [mat::u $ring_clear]
    set tw [mat::u $tap_width]
    set rx1 [expr {$xl - $clear - $tw}]
    set rx2 [expr {$xr + $clear + $tw}]
    set ry1 [expr {[lindex [lindex $tracks_bot end] 0] - $clear - $tw}]
    set ry2 [expr {[lindex [lindex $tracks_top end] 1] + $clear + $tw}]
    set ring [mat::tap_ring n $rx1 $ry1 $rx2 $ry2 $tw]
    lassign [dict get $ring bot] bm1x1 bm1y1 bm1x2 bm1y2
    lassign [dict get $ring top] tm1x1 tm1y1 tm1x2 tm1y2

    # Segments of each resistor in row order, with their mean centre
    set chains [lrepeat $nres {}]
    set points [lrepeat $nres {}]
    set i 0
    foreach who $row s $segs {
        if {$who ne "D"} {
            lset chains $who [concat [lindex $chains $who] $i]
            lset points $who [concat [lindex $points $who] \
                [list [mat::rect_center [dict get $s body]]]]
        }
        incr i
    }

    # Dummy heads go straight to the ring on metal1
    set va [mat::u [mat::rules::get via1.area]]
    foreach who $row s $segs {
        if {$who eq "D"} {
            set cx [dict get $s x]
            mat::paint m1 [expr {$cx - $va / 2}] [head_mid $s top] \
                [expr {$cx + $va / 2}] [expr {($tm1y1 + $tm1y2) / 2}]
            mat::paint m1 [expr {$cx - $va / 2}] [expr {($bm1y1 + $bm1y2) / 2}] \
                [expr {$cx + $va / 2}] [head_mid $s bot]
        }
    }

    # Series chains: the first segment enters at its bottom head, and the
    # jumpers alternate between top and bottom so the current snakes
    set ends [expr {$va / 2 + [mat::u [mat::rules::get via1.metal_grow]]}]
    set ports [dict create]
    set lines {}
    set devw sky130_fd_pr__$model
    for {set k 0} {$k < $nres} {incr k} {
        set chain [lindex $chains $k]
        set n [llength $chain]
        set side bot
        set from {}
        set node P$k
        set j 0
        foreach pos $chain {
            set s [lindex $segs $pos]
            set cx [dict get $s x]
            lassign [land $s $side $k $tracks_top $tracks_bot $va] y1 y2
            if {$from eq {}} {
                set prect [list $xl $y1 [expr {$cx + $ends}] $y2]
                mat::paint m2 {*}$prect
            } else {
                mat::paint m2 [expr {$from - $ends}] $y1 [expr {$cx + $ends}] $y2
            }
            set side [expr {$side eq "bot" ? "top" : "bot"}]
            set leave [land $s $side $k $tracks_top $tracks_bot $va]
            set from $cx
            set next [expr {$j == $n - 1 ? "N$k" : "r${k}_[expr {$j + 1}]"}]
            lappend lines [format "XR%d_%d %s %s B %s w=%s l=%s" $k $j $node $next $devw \
                [mat::fmt $w] [mat::fmt $l]]
            set node $next
            incr j
        }
        set nrect [list [expr {$from - $ends}] [lindex $leave 0] $xr [lindex $leave 1]]
        mat::paint m2 {*}$nrect
        dict set ports P$k [mat::port P$k metal2 {*}$prect]
        dict set ports N$k [mat::port N$k metal2 {*}$nrect]
    }
    dict set ports B [mat::port B metal1 $bm1x1 $bm1y1 $bm1x2 $bm1y2]
    for {set d 0} {$d < 2 * $dummies} {incr d} {
        lappend lines [format "XD%d B B B %s w=%s l=%s" $d $devw [mat::fmt $w] [mat::fmt $l]]
    }
    set spice [mat::write_subckt $name [dict keys $ports] $lines $note]

    set centroids [dict create]
    for {set k 0} {$k < $nres} {incr k} {
        dict set centroids R$k [mat::centroid [lindex $points $k]]
    }
    return [dict create cell $name command mat::resarray dev $devw w $w l [mat::fmt $l] \
        segments $counts split [dict get $plan split] dummies $dummies \
        arrangement $row \
        bbox [mat::rect_um [list $rx1 $ry1 $rx2 $ry2]] \
        ports $ports centroids $centroids common_centroid 1 spice $spice]
}

# A head's metal1 up or down to the resistor's track, with a via1 there.
# Returns the track's lower and upper edge.
proc mat::resarray::land {s side k tracks_top tracks_bot va} {
    set cx [dict get $s x]
    if {$side eq "top"} {
        lassign [lindex $tracks_top $k] y1 y2
    } else {
        lassign [lindex $tracks_bot $k] y1 y2
    }
    set cy [expr {($y1 + $y2) / 2}]
    set pad [list [expr {$cx - $va / 2}] [expr {$cy - $va / 2}] [expr {$cx + $va / 2}] [expr {$cy + $va / 2}]]
    if {$side eq "top"} {
        mat::paint m1 [lindex $pad 0] [head_mid $s top] [lindex $pad 2] [lindex $pad 3]
    } else {
        mat::paint m1 [lindex $pad 0] [lindex $pad 1] [lindex $pad 2] [head_mid $s bot]
    }
    mat::via1 {*}$pad
    return [list $y1 $y2]
}

proc mat::resarray::head_mid {s side} {
    lassign [dict get $s $side] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2}]
}

# Segments of the generated cell from left to right: body, centre and the
# metal1 over each head, in grid units about the cell's origin
proc mat::resarray::segments {layers cell nx w} {
    set bodies {}
    dict for {layer rects} $layers {
        if {[regexp {polyres$} $layer]} {
            lappend bodies {*}$rects
        }
    }
    set bodies [lsort -integer -index 0 $bodies]
    if {[llength $bodies] != $nx} {
        error "mat::resarray: $cell reads back with [llength $bodies] resistor bodies, not $nx"
    }
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $layers $layer]} {
            lappend metal {*}[dict get $layers $layer]
        }
    }
    set segs {}
    set length {}
    foreach b $bodies {
        lassign $b bx1 by1 bx2 by2
        if {$bx2 - $bx1 != [mat::u $w]} {
            error "mat::resarray: $cell reads back with a body [mat::um [expr {$bx2 - $bx1}]] um wide, not $w um"
        }
        if {$length ne {} && $by2 - $by1 != $length} {
            error "mat::resarray: $cell reads back with bodies of unequal length"
        }
        set length [expr {$by2 - $by1}]
        set top {}
        set bot {}
        foreach r $metal {
            lassign $r x1 y1 x2 y2
            if {$x2 <= $bx1 || $x1 >= $bx2} continue
            if {$y1 >= $by2} {
                lappend top $r
            } elseif {$y2 <= $by1} {
                lappend bot $r
            }
        }
        if {$top eq {} || $bot eq {}} {
            error "mat::resarray: $cell has a segment without metal1 on both heads"
        }
        lappend segs [dict create body $b x [expr {($bx1 + $bx2) / 2}] \
            top [mat::bbox_of $top] bot [mat::bbox_of $bot]]
    }
    return $segs
}
