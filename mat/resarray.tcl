# mat::resarray: poly resistors as equal segments in one interleaved row.
# Mirror pairs of positions go in turn to the resistor furthest behind its
# share, so every resistor has its centroid on the row centre, and a row with
# more than one odd count has every segment split in two.  The segments of a
# resistor are joined head to head on its own metal2 track above and below
# the row, and a ptap ring around the array is the substrate terminal B.
# Values are worked out from the kit's combined model library, which
# sign-off simulates with.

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

    # Model library of sign-off, and the corner and temperature of values
    variable library_path {libs.tech combined sky130.lib.spice}
    variable corner tt
    variable temperature 27.0

    # The library as read, its global parameters as evaluated, and segment
    # resistances by device and length
    variable library {}
    variable globals [dict create]
    variable pending {}
    variable resistances [dict create]

    # SPICE functions of model expressions and the Tcl functions for them
    variable functions {
        max max min min abs abs sqrt sqrt exp exp log log ln log pow pow
        tanh tanh floor floor ceil ceil int int
        agauss nominal gauss nominal aunif nominal unif nominal
    }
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
        lappend values [resarray::value $model $lseg $n]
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

# Nominal resistance of n segments at the typical corner and 27 C, as the
# model library of sign-off gives it at zero bias
proc mat::resarray::value {model l n} {
    return [expr {round($n * [segment_ohm $model $l] * 10.0) / 10.0}]
}

proc mat::resarray::segment_ohm {model l} {
    variable resistances
    set key [list $model [mat::fmt $l]]
    if {![dict exists $resistances $key]} {
        set ohm [resistance $model sky130_fd_pr__$model [dict create l $l]]
        if {$ohm eq {} || $ohm <= 0} {
            error "mat::resarray: the model of $model gives no resistance between its first two pins"
        }
        dict set resistances $key $ohm
    }
    return [dict get $resistances $key]
}

# Global parameters, models and subcircuits of the sign-off library at its
# corner, read once
proc mat::resarray::library {} {
    variable library
    variable library_path
    variable corner
    if {$library eq {}} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "mat::resarray: PDK_ROOT is not set, so the resistor models cannot be read"
        }
        set library [read_library [file join $::env(PDK_ROOT) sky130A {*}$library_path] $corner]
    }
    return $library
}

proc mat::resarray::read_library {path corner} {
    set lines [split [mat::read_text $path] \n]
    set from [lsearch -regexp $lines "(?i)^\\.lib\\s+$corner\\s*\$"]
    set to [lsearch -start [expr {$from + 1}] -regexp $lines {(?i)^\.endl}]
    if {$from < 0 || $to < 0} {
        error "mat::resarray: $path holds no section $corner"
    }
    set found [dict create params {} models {} subckts {}]
    read_spice found [join [lrange $lines $from+1 $to-1] \n] [file dirname $path]
    return $found
}

# Statements of one file, following its includes in place
proc mat::resarray::read_spice {foundVar text dir} {
    upvar 1 $foundVar found
    set depth 0
    foreach line [spice_lines $text] {
        if {$depth == 0 && [regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> file]} {
            set path [file normalize [file join $dir $file]]
            read_spice found [mat::read_text $path] [file dirname $path]
            continue
        }
        set line [string tolower $line]
        set word [lindex [regexp -inline {^\S+} $line] 0]

        # Subcircuits by name, each with its pins, defaults and body
        if {$depth > 0} {
            if {$word eq ".subckt"} {
                incr depth
            } elseif {$word eq ".ends"} {
                incr depth -1
            }
            if {$depth > 0} {
                lappend body $line
            } else {
                dict set found subckts $name [dict create pins $pins defaults $defaults body $body]
            }
            continue
        }
        switch -- $word {
            .subckt {
                lassign [assignments [string range $line 7 end]] head defaults
                set words [lsearch -all -inline -not [regexp -all -inline {\S+} $head] params:]
                set pins [lassign $words name]
                set body {}
                set depth 1
            }
            .param {
                lassign [assignments [string range $line 6 end]] head pairs
                foreach {key value} $pairs {
                    dict set found params $key $value
                }
            }
            .model {
                dict set found models {*}[model_card $line]
            }
        }
    }
    if {$depth > 0} {
        error "mat::resarray: the subcircuit $name in $dir has no .ends"
    }
}

# Logical lines of SPICE text, without comments and with continuations joined
proc mat::resarray::spice_lines {text} {
    set lines {}
    set line {}
    foreach raw [split $text \n] {
        set raw [string trim $raw]
        if {$raw eq {} || [string index $raw 0] eq "*"} continue
        regsub {\s*(?:;|\$\s|//).*$} $raw {} raw
        if {[string index $raw 0] eq "+"} {
            append line " " [string range $raw 1 end]
            continue
        }
        if {$line ne {}} {
            lappend lines $line
        }
        set line $raw
    }
    if {$line ne {}} {
        lappend lines $line
    }
    return $lines
}

# Name of a .model line, then its type and parameter text
proc mat::resarray::model_card {line} {
    if {![regexp {^\.model\s+(\S+)\s+(\w+)(.*)$} $line -> key type text]} {
        error "mat::resarray: cannot read '$line' in the model library"
    }
    set text [string trim $text]
    if {[string index $text 0] eq "(" && [string index $text end] eq ")"} {
        set text [string range $text 1 end-1]
    }
    return [list $key [list $type $text]]
}

# Text before the first "name = value" of a line, then each name and value.
# A value runs up to the next name that is followed by "=" outside brackets.
proc mat::resarray::assignments {text} {
    set starts {}
    set depth 0
    set scanned 0
    foreach {whole key} [regexp -all -indices -inline {(?:^|\s)([A-Za-z_]\w*)\s*=(?!=)} $text] {
        set at [lindex $key 0]
        foreach c [split [string range $text $scanned $at-1] {}] {
            switch -- $c {
                "\{" - "(" { incr depth }
                "\}" - ")" { incr depth -1 }
            }
        }
        set scanned $at
        if {$depth == 0} {
            lappend starts [list $at [lindex $key 1] [lindex $whole 1]]
        }
    }
    if {$starts eq {}} {
        return [list [string trim $text] {}]
    }
    set pairs {}
    foreach start $starts next [lrange $starts 1 end] {
        lassign $start at last equals
        set end [expr {$next eq {} ? [string length $text] : [lindex $next 0]}]
        lappend pairs [string range $text $at $last] [string trim [string range $text $equals+1 $end-1]]
    }
    return [list [string trim [string range $text 0 [lindex $starts 0 0]-1]] $pairs]
}

proc mat::resarray::subckt {name} {
    set found [dict get [library] subckts]
    if {![dict exists $found $name]} {
        error "mat::resarray: the model library holds no subcircuit $name"
    }
    return [dict get $found $name]
}

# A global parameter of the library, evaluated once
proc mat::resarray::global_param {model key} {
    variable globals
    variable pending
    if {[dict exists $globals $key]} {
        return [dict get $globals $key]
    }
    if {$key in $pending} {
        error "mat::resarray: the library parameter $key refers to itself"
    }
    lappend pending $key
    set code [catch {model_expr $model [dict get [library] params $key] {}} value]
    set pending [lrange $pending 0 end-1]
    if {$code} {
        return -code error $value
    }
    dict set globals $key $value
    return $value
}

# A model expression at zero bias.  Node voltages and branch currents count
# as 0, a random function gives its nominal first argument, and a name is
# looked up in params and then among the library's global parameters.
proc mat::resarray::model_expr {model text params} {
    variable functions
    set given [string trim $text "{} "]
    set text [string tolower [string map {"\{" ( "\}" ) ' " " "\"" " "} $text]]
    regsub -all {\m[vi]\s*\([^()]*\)} $text {(0.0)} text
    set tokens [regexp -all -inline {(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*|\*\*|\S} $text]
    set out {}
    set i 0
    foreach token $tokens {
        incr i
        if {[regexp {^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)$} $token -> mantissa exponent suffix]} {
            set token [expr {double("$mantissa$exponent") * [scale $suffix]}]
        } elseif {[regexp {^[a-z_]} $token]} {
            if {[lindex $tokens $i] eq "("} {
                if {![dict exists $functions $token]} {
                    error "mat::resarray: the model of $model uses the function $token, which is not read"
                }
                set token [dict get $functions $token]
            } elseif {[dict exists $params $token]} {
                set token ([dict get $params $token])
            } elseif {[dict exists [library] params $token]} {
                set token ([global_param $model $token])
            } else {
                error "mat::resarray: the model of $model uses $token, which is not read"
            }
        } elseif {$token eq "^"} {
            set token **
        }
        append out $token
    }
    if {![regexp {^[-+*/(),?:<>=!&|. 0-9a-z_]+$} $out] || [catch {expr "double($out)"} value]} {
        error "mat::resarray: cannot evaluate '$given' in the model of $model"
    }
    return $value
}

proc mat::resarray::scale {suffix} {
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match $prefix* $suffix]} {
            return $factor
        }
    }
    return 1.0
}

# The nominal value of a random function, found by expr from this namespace
namespace eval mat::resarray::tcl::mathfunc {}
proc mat::resarray::tcl::mathfunc::nominal {args} {
    return [lindex $args 0]
}

# Resistance between the first two pins of a subcircuit at zero bias, or {}
# when no resistor joins them.  Its resistors must form one series chain
# between those pins, as in every poly resistor of the kit.
proc mat::resarray::resistance {model name given} {
    set sub [subckt $name]
    set body [dict get $sub body]
    if {[lsearch -regexp $body {^[rx]}] < 0} {
        return {}
    }

    # Defaults, the values given, then the .param lines in order
    set params $given
    foreach {key text} [dict get $sub defaults] {
        if {![dict exists $params $key]} {
            dict set params $key [model_expr $model $text $params]
        }
    }
    set models [dict get [library] models]
    foreach line $body {
        if {[string match .param* $line]} {
            foreach {key text} [lindex [assignments [string range $line 6 end]] 1] {
                dict set params $key [model_expr $model $text $params]
            }
        } elseif {[string match .model* $line]} {
            dict set models {*}[model_card $line]
        }
    }

    # Resistors as {node node ohm}
    set elements {}
    foreach line $body {
        set kind [string index $line 0]
        if {$kind in {. c d}} continue
        lassign [assignments $line] head pairs
        set words [regexp -all -inline {\S+} $head]
        set count 1.0
        if {[dict exists $pairs m]} {
            set count [model_expr $model [dict get $pairs m] $params]
        }
        switch -- $kind {
            x {
                set inner [lindex $words end]
                set nodes [lrange $words 1 end-1]
                if {[llength $nodes] != [llength [dict get [subckt $inner] pins]]} {
                    error "mat::resarray: $name connects [llength $nodes] nodes to $inner"
                }
                set values [dict create]
                foreach {key text} $pairs {
                    if {$key ne "m"} {
                        dict set values $key [model_expr $model $text $params]
                    }
                }
                set ohm [resistance $model $inner $values]
                if {$ohm ne {}} {
                    lappend elements [list {*}[lrange $nodes 0 1] [expr {$ohm / $count}]]
                }
            }
            r {
                set ohm [resistor $model $name $line $params $models]
                lappend elements [list {*}[lrange $words 1 2] [expr {$ohm / $count}]]
            }
            default {
                error "mat::resarray: $name holds '$line', which is not read"
            }
        }
    }
    return [series $name $elements [lindex [dict get $sub pins] 0] [lindex [dict get $sub pins] 1]]
}

# One resistor line at the library's temperature.  ngspice turns a resistor
# whose value reads a node voltage into a B source, which keeps only the
# instance's tc1 and tc2 against 27 C and drops those of its model, so such
# a resistor gets the same treatment here.
proc mat::resarray::resistor {model name line params models} {
    variable temperature
    lassign [assignments $line] head pairs
    set words [regexp -all -inline {\S+} $head]
    set rest [lrange $words 3 end]
    set card {}
    if {[llength $rest] == 1 && [regexp {^[a-z_]} $rest]} {
        if {![dict exists $models $rest] || [lindex [dict get $models $rest] 0] ne "r"} {
            error "mat::resarray: $name uses the resistor model $rest, which the library lacks"
        }
        set card [lindex [assignments [lindex [dict get $models $rest] 1]] 1]
        foreach key [dict keys $card] {
            if {$key ni {rsh tc1 tc2 tnom}} {
                error "mat::resarray: the resistor model $rest of $name gives $key, which is not read"
            }
        }
    }
    if {[dict exists $pairs r]} {
        set text [dict get $pairs r]
    } elseif {$rest ne {} && $card eq {}} {
        set text [join $rest]
    } elseif {[dict exists $card rsh] && [dict exists $pairs w] && [dict exists $pairs l]} {
        set text "([dict get $card rsh])*([dict get $pairs l])/([dict get $pairs w])"
    } else {
        error "mat::resarray: the resistor [lindex $words 0] of $name has no value"
    }
    set ohm [model_expr $model $text $params]

    # Temperature coefficients of the instance, else of its model
    set terms [dict create tc1 0.0 tc2 0.0 tnom 27.0]
    if {![regexp {\m[vi]\s*\(} $text]} {
        dict for {key value} $card {
            if {$key ne "rsh"} {
                dict set terms $key [model_expr $model $value $params]
            }
        }
    }
    foreach key {tc1 tc2} {
        if {[dict exists $pairs $key]} {
            dict set terms $key [model_expr $model [dict get $pairs $key] $params]
        }
    }
    set dt [expr {$temperature - [dict get $terms tnom]}]
    return [expr {$ohm * (1 + [dict get $terms tc1] * $dt + [dict get $terms tc2] * $dt * $dt)}]
}

# Sum of resistors that run in one chain from pin to pin
proc mat::resarray::series {name elements from to} {
    if {$elements eq {}} {
        return {}
    }
    set node $from
    set total 0.0
    while {$node ne $to} {
        set hits {}
        set i 0
        foreach element $elements {
            if {$node in [lrange $element 0 1]} {
                lappend hits $i
            }
            incr i
        }
        if {[llength $hits] != 1} {
            break
        }
        lassign [lindex $elements $hits] a b ohm
        set node [expr {$a eq $node ? $b : $a}]
        set total [expr {$total + $ohm}]
        set elements [lreplace $elements $hits $hits]
    }
    if {$node ne $to || $elements ne {}} {
        error "mat::resarray: the resistors of $name do not form one chain from $from to $to"
    }
    return $total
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
