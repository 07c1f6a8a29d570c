# mat: matched layout primitives for Magic on sky130A.
# Each command checks all its options, draws one cell from the kit's device
# generators and our own wiring, labels its ports on metal, writes a SPICE
# view of the devices it meant to draw and returns a dict of the result.
# Coordinates are handled as integers of the 5 nm grid inside this package.

package require Tcl 8.6
package provide mat 0.1

namespace eval mat {
    variable home [file dirname [file normalize [info script]]]
    variable build build
    variable block prims

    # The kit's MOS generator centres a device on its origin, so it draws
    # W and L only in whole steps of twice the grid
    variable mos_step 0.01
}

source [file join $mat::home rules.tcl]

# Where the views of this run go
proc mat::setup {args} {
    variable build
    variable block
    foreach {key value} $args {
        switch -- $key {
            -build { set build $value }
            -block { set block $value }
            default { error "mat::setup: unknown option $key" }
        }
    }
    return [list -build $build -block $block]
}

proc mat::outdir {kind} {
    variable build
    variable block
    set dir [file normalize [file join $build $block $kind]]
    file mkdir $dir
    return $dir
}

# Option parsing.  The spec is a list of {option kind default}, where a
# default of "required" marks an option that must be given.  An option of
# kind flag takes no value and is 1 when given, and a kind {choice a b}
# takes one of the words after it.
proc mat::parse_options {cmd argv spec} {
    set opts [dict create]
    set kinds [dict create]
    foreach entry $spec {
        lassign $entry opt kind default
        dict set kinds $opt $kind
        if {$default ne "required"} {
            dict set opts $opt $default
        }
    }
    set i 0
    while {$i < [llength $argv]} {
        set opt [lindex $argv $i]
        if {![dict exists $kinds $opt]} {
            error "$cmd: unknown option '$opt' (known: [join [dict keys $kinds] {, }])"
        }
        set kind [dict get $kinds $opt]
        if {$kind eq "flag"} {
            dict set opts $opt 1
            incr i
            continue
        }
        if {$i + 1 >= [llength $argv]} {
            error "$cmd: option $opt needs a value"
        }
        dict set opts $opt [check_value $cmd $opt $kind [lindex $argv [expr {$i + 1}]]]
        incr i 2
    }
    foreach entry $spec {
        lassign $entry opt kind default
        if {$default eq "required" && ![dict exists $opts $opt]} {
            error "$cmd: option $opt is required"
        }
    }
    return $opts
}

proc mat::check_value {cmd opt kind value} {
    switch -- [lindex $kind 0] {
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$cmd: $opt must be a cell name of letters, digits and _, got '$value'"
            }
        }
        dev {
            if {![regexp {^[a-z0-9_]+$} $value]} {
                error "$cmd: $opt must name a kit device such as nfet_01v8, got '$value'"
            }
        }
        length {
            if {![string is double -strict $value] || $value <= 0} {
                error "$cmd: $opt must be a positive length in microns, got '$value'"
            }
        }
        count {
            set number [decimal $value]
            if {$number eq {} || $number < 1} {
                error "$cmd: $opt must be a positive whole number in decimal digits, got '$value'"
            }
            set value $number
        }
        count0 {
            set number [decimal $value]
            if {$number eq {}} {
                error "$cmd: $opt must be a whole number of zero or more in decimal digits, got '$value'"
            }
            set value $number
        }
        pattern {
            if {![regexp {^[A-Za-z]+$} $value]} {
                error "$cmd: $opt must be a string of device letters such as ABBA, got '$value'"
            }
            set value [string toupper $value]
        }
        counts {
            if {[catch {llength $value} n] || $n == 0} {
                error "$cmd: $opt must be a list of positive whole numbers in decimal digits such as {1 4}, got '$value'"
            }
            set numbers {}
            foreach item $value {
                set number [decimal $item]
                if {$number eq {} || $number < 1} {
                    error "$cmd: $opt must be a list of positive whole numbers in decimal digits such as {1 4}, got '$value'"
                }
                lappend numbers $number
            }
            set value $numbers
        }
        names {
            if {[catch {llength $value} n] || $n == 0} {
                error "$cmd: $opt must be a list of one or more instance names, got '$value'"
            }
            foreach item $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $item]} {
                    error "$cmd: $opt must be a list of instance names of letters, digits and _, got '$item'"
                }
            }
            if {[llength [lsort -unique $value]] != $n} {
                error "$cmd: $opt names an instance twice in '$value'"
            }
        }
        point {
            if {[catch {llength $value} n] || $n != 2
                    || ![string is double -strict [lindex $value 0]]
                    || ![string is double -strict [lindex $value 1]]} {
                error "$cmd: $opt must be a point {x y} in microns, got '$value'"
            }
            set value [list [snap_um [lindex $value 0]] [snap_um [lindex $value 1]]]
        }
        choice {
            set known [lrange $kind 1 end]
            if {$value ni $known} {
                error "$cmd: $opt must be [join [lrange $known 0 end-1] {, }] or [lindex $known end], got '$value'"
            }
        }
        current {
            set amps [si_value $value]
            if {$amps eq {} || $amps <= 0} {
                error "$cmd: $opt must be a positive current in amperes, such as 5m, got '$value'"
            }
            set value $amps
        }
        default {
            error "$cmd: internal: unknown option kind $kind"
        }
    }
    return $value
}

# A whole number in plain decimal digits, or {} when the text is anything
# else.  Leading zeros are dropped, because expr reads 010 as octal 8.
proc mat::decimal {text} {
    if {![regexp {^[0-9]+$} $text]} {
        return {}
    }
    set text [string trimleft $text 0]
    if {$text eq {}} {
        return 0
    }
    return $text
}

# A number with an optional SPICE scale suffix, or {} when it is not one
proc mat::si_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mant suffix]} {
        return {}
    }
    set suffix [string tolower $suffix]
    if {$suffix eq {}} {
        return [expr {double($mant)}]
    }
    return [expr {$mant * [dict get $scale $suffix]}]
}

# The kit's own device names are accepted with or without their library prefix
proc mat::device_name {dev} {
    regsub {^sky130_fd_pr__} $dev {} dev
    return $dev
}

# Kit device and size checks shared by the MOS primitives.  The step of W
# is checked by each command with check_w_step after its own limits on W,
# so that the values the refusal names lie within them.
proc mat::check_mos {cmd dev w l} {
    variable mos_step
    if {[info commands ::sky130::sky130_fd_pr__${dev}_draw] eq {}} {
        error "$cmd: -dev $dev is not a device of the kit"
    }
    if {$dev ni $mat::rules::mos18} {
        error "$cmd: -dev $dev is not a 1.8 V MOS device (use one of [join $mat::rules::mos18 {, }])"
    }
    lassign [rules::mos_min $dev] wmin lmin
    if {$w < $wmin - 1e-9} {
        error "$cmd: -w $w is below the kit minimum of $wmin um for $dev"
    }
    if {$l < $lmin - 1e-9} {
        error "$cmd: -l $l is below the kit minimum of $lmin um for $dev"
    }

    # Whole steps of the generator
    set step [u $mos_step]
    if {[u $l] % $step} {
        error "$cmd: -l $l is off the [fmt $mos_step] um step of the kit's device generator, [nearest_on_step -l $l $step $lmin {}]"
    }
    return [list [snap_um $w] [snap_um $l]]
}

# A W on whole steps of the generator, refused with the nearest values
# within low and high (no upper limit when high is empty)
proc mat::check_w_step {cmd w low high} {
    variable mos_step
    set step [u $mos_step]
    if {[u $w] % $step} {
        error "$cmd: -w $w is off the [fmt $mos_step] um step of the kit's device generator, [nearest_on_step -w $w $step $low $high]"
    }
}

# The nearest values of an option on a step of the given grid units within
# low and high (no upper limit when high is empty), both neighbours when
# they are equally near, as the end of a refusal
proc mat::nearest_on_step {opt value step low high} {
    set units [u $value]
    set below [expr {$units / $step * $step}]
    set near {}
    foreach candidate [list $below [expr {$below + $step}]] {
        if {$candidate >= [u $low] && ($high eq {} || $candidate <= [u $high])} {
            lappend near [list [expr {abs($candidate - $units)}] $candidate]
        }
    }
    set best [lindex [lsort -integer -index 0 $near] 0 0]
    set values {}
    foreach entry $near {
        if {[lindex $entry 0] == $best} {
            lappend values [fmt [um [lindex $entry 1]]]
        }
    }
    if {[llength $values] == 1} {
        return "and the nearest $opt that works is [lindex $values 0] um"
    }
    return "and the nearest $opt values that work are [join $values { and }] um"
}

proc mat::polarity {dev} {
    return [string index $dev 0]
}

# Grid conversions: microns to grid integers and back
proc mat::u {um} {
    return [expr {int(round($um / $rules::grid))}]
}

proc mat::um {units} {
    return [expr {double(round($units)) / round(1.0 / $rules::grid)}]
}

proc mat::snap_um {um} {
    return [um [u $um]]
}

proc mat::rect_um {rect} {
    set out {}
    foreach v $rect {
        lappend out [um $v]
    }
    return $out
}

# Drawing in grid units in the edit cell
proc mat::setbox {x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc mat::paint {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc mat::via1 {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::via1_draw
}

proc mat::via2 {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::via2_draw
}

proc mat::mcon {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

# Cuts that Magic will place in a contact area of the given extent
proc mat::cuts_across {extent size space border} {
    set n [expr {int(floor(($extent - 2 * $border + $space + 1e-9) / ($size + $space)))}]
    return [expr {max($n, 0)}]
}

# Extent of a contact area that holds n cuts in a line
proc mat::cut_extent {n size space border} {
    return [expr {2 * $border + $n * $size + ($n - 1) * $space}]
}

# A port label on metal; returns the port entry of the result dict
proc mat::port {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make
    return [dict create layer $layer rect [rect_um [list $x1 $y1 $x2 $y2]]]
}

# A body tap strip.  Returns the metal1 rectangle over it.
proc mat::tap_strip {pol x1 y1 x2 y2} {
    if {$pol eq "n"} {
        set contact psc
        set diff psd
    } else {
        set contact nsc
        set diff nsd
    }
    set cut [u [rules::get mcon.size]]
    set tap [u [rules::get licon.tap_over]]
    set li [expr {$tap - [u [rules::get licon.li_over]]}]
    set m1 [expr {$tap - [u [rules::get mcon.m1_over_end]]}]
    set m1side [u [rules::get mcon.m1_over]]
    paint $diff $x1 $y1 $x2 $y2
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set c1 [expr {($y1 + $y2) / 2 - $cut / 2}]
        set c2 [expr {$c1 + $cut}]
        paint $contact [expr {$x1 + $tap}] $c1 [expr {$x2 - $tap}] $c2
        paint li [expr {$x1 + $li}] $c1 [expr {$x2 - $li}] $c2
        mcon [expr {$x1 + $tap}] $c1 [expr {$x2 - $tap}] $c2
        return [list [expr {$x1 + $m1}] [expr {$c1 - $m1side}] [expr {$x2 - $m1}] [expr {$c2 + $m1side}]]
    }
    set c1 [expr {($x1 + $x2) / 2 - $cut / 2}]
    set c2 [expr {$c1 + $cut}]
    paint $contact $c1 [expr {$y1 + $tap}] $c2 [expr {$y2 - $tap}]
    paint li $c1 [expr {$y1 + $li}] $c2 [expr {$y2 - $li}]
    mcon $c1 [expr {$y1 + $tap}] $c2 [expr {$y2 - $tap}]
    return [list [expr {$c1 - $m1side}] [expr {$y1 + $m1}] [expr {$c2 + $m1side}] [expr {$y2 - $m1}]]
}

# A closed tap ring of the body of pol (n for ptap, p for ntap).  Full-width
# strips below and above, side strips between them, with local interconnect
# and metal1 joined at the corners.  Returns the metal1 of each strip.
proc mat::tap_ring {pol x1 y1 x2 y2 tw} {
    set bot [tap_strip $pol $x1 $y1 $x2 [expr {$y1 + $tw}]]
    set top [tap_strip $pol $x1 [expr {$y2 - $tw}] $x2 $y2]
    set cut [u [rules::get mcon.size]]
    set sides {}
    foreach {sx1 sx2} [list $x1 [expr {$x1 + $tw}] [expr {$x2 - $tw}] $x2] {
        set side [tap_strip $pol $sx1 [expr {$y1 + $tw}] $sx2 [expr {$y2 - $tw}]]
        lassign $side mx1 my1 mx2 my2
        set cx [expr {($sx1 + $sx2) / 2 - $cut / 2}]
        set bc [expr {$y1 + $tw / 2}]
        set tc [expr {$y2 - $tw / 2}]
        paint li $cx $bc [expr {$cx + $cut}] $tc
        paint m1 $mx1 $bc $mx2 $tc
        lappend sides $side
    }
    return [dict create bot $bot top $top left [lindex $sides 0] right [lindex $sides 1]]
}

# Start a new, empty cell for a primitive
proc mat::begin_cell {cmd name} {
    if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne {}} {
        error "$cmd: a cell named $name exists already"
    }
    cellname create $name
    load $name -silent
    snap internal
    box values 0 0 0 0
}

proc mat::end_cell {name} {
    select clear
    cellname filepath $name [outdir mag]
    writeall force $name
}

# Draw one kit device with the kit's generator in a cell of its own, save
# it and read it back.  Returns a dict of the cell name and its rectangles
# by layer, in grid units about the device's own origin.
proc mat::kit_cell {dev params} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$dev {*}$params]
    set path [file join [outdir mag] $cell.mag]
    if {![file exists $path]} {
        cellname filepath $cell [outdir mag]
        writeall force $cell
    }
    set geom [read_mag $path]
    dict set geom cell $cell
    return $geom
}

# A kit MOS device with its geometry: the bounding box, gate rectangles,
# source/drain columns and the gate contact pad rows
proc mat::mos_cell {dev params} {
    set geom [mos_geometry [kit_cell $dev $params]]

    # The gates read back must have the drawn W and L
    lassign [lindex [dict get $geom gates] 0] gx1 gy1 gx2 gy2
    if {$gy2 - $gy1 != [u [dict get $params w]]} {
        error "mat: the $dev cell [dict get $geom cell] reads back with gates [fmt [um [expr {$gy2 - $gy1}]]] um wide, not [dict get $params w] um"
    }
    foreach gate [dict get $geom gates] {
        lassign $gate gx1 gy1 gx2 gy2
        if {$gx2 - $gx1 != [u [dict get $params l]]} {
            error "mat: the $dev cell [dict get $geom cell] reads back with gates [fmt [um [expr {$gx2 - $gx1}]]] um long, not [dict get $params l] um"
        }
    }
    return $geom
}

proc mat::read_text {path} {
    if {![file readable $path]} {
        error "mat: $path cannot be read"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Rectangles of a .mag file by layer
proc mat::read_mag {path} {
    set text [read_text $path]

    # Magic writes a cell in the coarsest units that hold its geometry and
    # states them in a magscale line, which is absent for whole lambdas
    lassign {1 1} fa fb
    regexp -line {^magscale (\d+) (\d+)$} $text -> fa fb
    lassign [tech lambda] sa sb
    set num [expr {$fa * $sb}]
    set den [expr {$fb * $sa}]
    set layers [dict create]
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach v [list $x1 $y1 $x2 $y2] {
                if {($v * $num) % $den != 0} {
                    error "mat: $path holds a coordinate off the internal grid"
                }
                lappend rect [expr {$v * $num / $den}]
            }
            dict lappend layers $layer $rect
        }
    }
    return [dict create layers $layers]
}

proc mat::mos_geometry {geom} {
    set layers [dict get $geom layers]
    set gates {}
    set diffc {}
    foreach layer [dict keys $layers] {
        if {[regexp {^[np]mos} $layer] || [regexp {^[np]fet} $layer]} {
            lappend gates {*}[dict get $layers $layer]
        }
        if {[regexp {^[np]diffc$} $layer]} {
            lappend diffc {*}[dict get $layers $layer]
        }
    }
    if {[llength $gates] == 0 || [llength $diffc] == 0} {
        error "mat: no gate or diffusion contact found in [dict get $geom cell]"
    }
    set gates [lsort -integer -index 0 $gates]
    set diffc [lsort -integer -index 0 $diffc]
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} {
            lappend all {*}$rects
        }
    }
    set bbox [bbox_of $all]

    # Diffusion edge from the gates, pad rows above and below it
    set dy1 [lindex [lindex $gates 0] 1]
    set dy2 [lindex [lindex $gates 0] 3]
    set pads_top {}
    set pads_bot {}
    if {[dict exists $layers polycont]} {
        foreach r [dict get $layers polycont] {
            if {[lindex $r 1] >= $dy2} {
                lappend pads_top $r
            } else {
                lappend pads_bot $r
            }
        }
    }
    set m1cols {}
    foreach c $diffc {
        set cx [expr {([lindex $c 0] + [lindex $c 2]) / 2}]
        set hits {}
        foreach r [dict get $layers metal1] {
            if {[lindex $r 0] <= $cx && [lindex $r 2] >= $cx
                    && [lindex $r 1] < $dy2 && [lindex $r 3] > $dy1} {
                lappend hits $r
            }
        }
        set best [bbox_of $hits]
        if {$best eq {}} {
            error "mat: no metal1 over a source/drain contact in [dict get $geom cell]"
        }
        lappend m1cols $best
    }
    dict set geom bbox $bbox
    dict set geom gates $gates
    dict set geom diff [list $dy1 $dy2]
    dict set geom columns $m1cols
    dict set geom pads_top $pads_top
    dict set geom pads_bot $pads_bot
    return $geom
}

proc mat::bbox_of {rects} {
    set first 1
    foreach r $rects {
        lassign $r a b c d
        if {$first} {
            lassign $r x1 y1 x2 y2
            set first 0
            continue
        }
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$first} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc mat::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place a device cell with its origin at (x, y) in the edit cell
proc mat::place {geom x y} {
    box values 0 0 0 0
    getcell [dict get $geom cell] child 0 0 parent $x $y
    select clear
}

# Join the gate contact pads of one placed device into one bar of poly,
# local interconnect and metal1.  Side is top or bot.  Returns the
# metal1 bar in edit-cell grid units.
proc mat::gate_bar {geom x y side} {
    set pads [dict get $geom pads_$side]
    if {[llength $pads] == 0} {
        error "mat: device [dict get $geom cell] has no gate contacts on its $side side"
    }
    lassign [bbox_of $pads] px1 py1 px2 py2
    set gx1 [lindex [lindex [dict get $geom gates] 0] 0]
    set gx2 [lindex [lindex [dict get $geom gates] end] 2]
    set x1 [expr {min($px1, $gx1)}]
    set x2 [expr {max($px2, $gx2)}]
    set poly_over [u [rules::get licon.poly_over]]
    set li_over [u [rules::get licon.li_over]]
    set m1_end [u [rules::get mcon.m1_over_end]]
    set m1_side [u [rules::get mcon.m1_over]]
    paint poly [expr {$x + $x1}] [expr {$y + $py1 - $poly_over}] \
        [expr {$x + $x2}] [expr {$y + $py2 + $poly_over}]
    paint li [expr {$x + $px1 - $li_over}] [expr {$y + $py1}] \
        [expr {$x + $px2 + $li_over}] [expr {$y + $py2}]
    set bar [list [expr {$x + $px1 - $m1_end}] [expr {$y + $py1 - $m1_side}] \
        [expr {$x + $px2 + $m1_end}] [expr {$y + $py2 + $m1_side}]]
    paint m1 {*}$bar
    return $bar
}

# Device cells left to right with equal gaps, their origins at height oy.
# Each unit is {label geom}.  Returns {placed xl xr}, where placed holds
# {label geom ox oy} for every unit.
proc mat::place_row {units gap oy} {
    set x 0
    set placed {}
    foreach unit $units {
        lassign $unit label g
        lassign [dict get $g bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        place $g $ox $oy
        lappend placed [list $label $g $ox $oy]
        set x [expr {$ox + $bx2 + $gap}]
    }
    return [list $placed 0 [expr {$x - $gap}]]
}

# Metal2 rails of the given nets from x1 to x2, stacked away from the edge
# at y, downwards for dir -1 and upwards for dir 1.  Returns {rails far},
# far being the outer edge of the last rail.
proc mat::rail_stack {nets x1 x2 y dir height space} {
    set rails [dict create]
    foreach net $nets {
        set y2 [expr {$y + $dir * $height}]
        set rect [list $x1 [expr {min($y, $y2)}] $x2 [expr {max($y, $y2)}]]
        paint m2 {*}$rect
        dict set rails $net $rect
        set y [expr {$y2 + $dir * $space}]
    }
    return [list $rails [expr {$y - $dir * $space}]]
}

# A metal1 run from a source or drain column to the middle of its rail,
# with a via1 there
proc mat::column_to_rail {col rail} {
    set va [u [rules::get via1.area]]
    lassign $col cx1 cy1 cx2 cy2
    set cx [expr {($cx1 + $cx2) / 2}]
    set cy [expr {([lindex $rail 1] + [lindex $rail 3]) / 2}]
    if {$cy < $cy1} {
        paint m1 $cx1 [expr {$cy - $va / 2}] $cx2 $cy1
    } else {
        paint m1 $cx1 $cy2 $cx2 [expr {$cy + $va / 2}]
    }
    via1 [expr {$cx - $va / 2}] [expr {$cy - $va / 2}] \
        [expr {$cx + $va / 2}] [expr {$cy + $va / 2}]
}

# A metal1 run from the middle of a gate bar to the middle of its rail,
# with a via1 there
proc mat::bar_to_rail {bar rail} {
    set va [u [rules::get via1.area]]
    lassign $bar bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2}]
    set cy [expr {([lindex $rail 1] + [lindex $rail 3]) / 2}]
    if {$cy > $by1} {
        paint m1 [expr {$cx - $va / 2}] $by1 [expr {$cx + $va / 2}] $cy
    } else {
        paint m1 [expr {$cx - $va / 2}] $cy [expr {$cx + $va / 2}] $by2
    }
    via1 [expr {$cx - $va / 2}] [expr {$cy - $va / 2}] \
        [expr {$cx + $va / 2}] [expr {$cy + $va / 2}]
}

# Every terminal of a dummy device to the body tap, by one metal1 block
# over its columns that reaches its gate bar and the tap's metal1
proc mat::tie_dummy {geom ox oy bar tap_m1} {
    set cols [lmap c [dict get $geom columns] {shift $c $ox $oy}]
    lassign [bbox_of $cols] cx1 cy1 cx2 cy2
    set y1 [expr {min($cy1, [lindex $bar 1], [lindex $tap_m1 1])}]
    set y2 [expr {max($cy2, [lindex $bar 3], [lindex $tap_m1 3])}]
    paint m1 $cx1 $y1 $cx2 $y2
}

# Device indices along a row that reads the same backwards, or {} when
# more than one count is odd.  Pairs of places from the ends inwards go to
# the device furthest behind its share, and an odd count takes the centre.
proc mat::row_symmetric {counts} {
    set total 0
    set pairs {}
    set centre {}
    set k 0
    foreach n $counts {
        incr total $n
        lappend pairs [expr {$n / 2}]
        if {$n % 2} {
            lappend centre $k
        }
        incr k
    }
    if {[llength $centre] > 1} {
        return {}
    }
    set npairs [expr {$total / 2}]
    set row [lrepeat $total {}]
    set given [lrepeat [llength $counts] 0]
    for {set p 0} {$p < $npairs} {incr p} {
        set best -1
        set lead {}
        for {set k 0} {$k < [llength $counts]} {incr k} {
            set have [lindex $given $k]
            if {$have >= [lindex $pairs $k]} continue
            # Deficit in units of 1/(2 total), exact in integers
            set behind [expr {[lindex $counts $k] * ($p + 1) - $have * $total}]
            if {$best < 0 || $behind > $lead} {
                set best $k
                set lead $behind
            }
        }
        lset row $p $best
        lset row [expr {$total - 1 - $p}] $best
        lset given $best [expr {[lindex $given $best] + 1}]
    }
    if {[llength $centre]} {
        lset row [expr {$total / 2}] [lindex $centre 0]
    }
    return $row
}

# Device indices along a row, each device spread by filling the places
# from the centre outwards with the device furthest behind its share
proc mat::row_spread {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set row [lrepeat $total {}]
    set given [lrepeat [llength $counts] 0]
    set order {}
    set mid [expr {($total - 1) / 2}]
    for {set d 0} {[llength $order] < $total} {incr d} {
        foreach i [list [expr {$mid - $d}] [expr {$mid + 1 + $d}]] {
            if {$i >= 0 && $i < $total && [llength $order] < $total} {
                lappend order $i
            }
        }
    }
    foreach i $order {
        set k [behind $counts $given 1]
        lset row $i $k
        lset given $k [expr {[lindex $given $k] + 1}]
    }
    return $row
}

# The device with at least need units left that is furthest behind its
# share, the lowest index among equals
proc mat::behind {counts given need} {
    set best {}
    set k 0
    foreach n $counts g $given {
        if {$n - $g >= $need} {
            set share [expr {double($g) / $n}]
            if {$best eq {} || $share < [lindex $best 1] - 1e-12} {
                set best [list $k $share]
            }
        }
        incr k
    }
    if {$best eq {}} {
        error "mat: no device has $need units left to place"
    }
    return [lindex $best 0]
}

# SPICE view of the MOS devices a primitive meant to draw.  Each device is
# {name drain gate source body model w l m}.
proc mat::write_spice {cell ports devices {comment {}}} {
    set lines {}
    foreach d $devices {
        lassign $d name dn gn sn bn model w l m
        lappend lines [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s m=%d" \
            $name $dn $gn $sn $bn $model [fmt $w] [fmt $l] $m]
    }
    return [write_subckt $cell $ports $lines $comment]
}

# SPICE view from instance lines that a primitive formats itself
proc mat::write_subckt {cell ports lines {comment {}}} {
    set path [file join [outdir spice] $cell.spice]
    set f [open $path w]
    puts $f "* $cell, written by the mat package$comment"
    puts $f ".subckt $cell [join $ports { }]"
    foreach line $lines {
        puts $f $line
    }
    puts $f ".ends"
    close $f
    return $path
}

proc mat::fmt {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Centroid of a set of points given as {x y} in grid units, in microns
proc mat::centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach p $points {
        set sx [expr {$sx + [lindex $p 0]}]
        set sy [expr {$sy + [lindex $p 1]}]
    }
    set n [llength $points]
    return [list [expr {$sx / $n * $rules::grid}] [expr {$sy / $n * $rules::grid}]]
}

# Why the devices of a result that asked for a common centroid do not share
# one, within one grid step, or {} when they do or none was asked for
proc mat::centroid_mismatch {result} {
    if {![dict exists $result common_centroid]} {
        return "the result does not say whether a common centroid was asked for"
    }
    if {![dict get $result common_centroid]} {
        return {}
    }
    if {![dict exists $result centroids] || [dict size [dict get $result centroids]] < 2} {
        return "a common centroid was asked for, but the result gives fewer than two device centroids"
    }
    set points [dict values [dict get $result centroids]]
    foreach p $points {
        if {[llength $p] != 2 || ![string is double -strict [lindex $p 0]]
                || ![string is double -strict [lindex $p 1]]} {
            return "a device centroid is not a point: [dict get $result centroids]"
        }
    }
    lassign [lindex $points 0] x0 y0
    foreach p [lrange $points 1 end] {
        lassign $p x y
        if {abs($x - $x0) > $rules::grid + 1e-9 || abs($y - $y0) > $rules::grid + 1e-9} {
            return "centroids differ: [dict get $result centroids]"
        }
    }
    return {}
}

proc mat::rect_center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

source [file join $mat::home pair.tcl]
source [file join $mat::home passarray.tcl]
source [file join $mat::home mirror.tcl]
source [file join $mat::home caparray.tcl]
source [file join $mat::home resarray.tcl]
source [file join $mat::home instance.tcl]
source [file join $mat::home guardring.tcl]
source [file join $mat::home check.tcl]
