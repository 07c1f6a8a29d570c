# Unit tests of mat::caparray: refusals, arrangement, views and a hand check

namespace import -force ::tcltest::test

proc cap_args {name args} {
    set base [dict create -name $name -dev cap_mim_m3_1 -units {2 1} -dummies none]
    return [dict merge $base $args]
}

proc cap_drawn {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

proc cap_read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Grid of a plan and what is wrong with it: each capacitor must hold its
# count of cells, and their doubled offsets from the centre must sum to zero
proc cap_plan_check {counts} {
    set plan [mat::caparray::arrange $counts]
    lassign [dict get $plan grid] rows cols
    set found [dict create]
    set r 0
    foreach row [dict get $plan cells] {
        set c 0
        foreach cell $row {
            dict lappend found $cell [list [expr {2 * $r - $rows + 1}] [expr {2 * $c - $cols + 1}]]
            incr c
        }
        incr r
    }
    set bad {}
    set k 0
    foreach n $counts {
        set cells {}
        if {[dict exists $found $k]} {
            set cells [dict get $found $k]
        }
        if {[llength $cells] != $n} {
            lappend bad "capacitor $k has [llength $cells] cells, not $n"
        }
        set sy 0
        set sx 0
        foreach p $cells {
            incr sy [lindex $p 0]
            incr sx [lindex $p 1]
        }
        if {$sy != 0 || $sx != 0} {
            lappend bad "capacitor $k is off centre by $sy, $sx"
        }
        incr k
    }
    return [list [dict get $plan grid] $bad]
}

# Unit count of the capacitor on the centre cell of a plan
proc cap_centre_count {counts} {
    set plan [mat::caparray::arrange $counts]
    lassign [dict get $plan grid] rows cols
    set k [lindex [dict get $plan cells] [expr {$rows / 2}] [expr {$cols / 2}]]
    return [lindex $counts $k]
}

# Rows of a plan that miss a capacitor
proc cap_clumps {counts} {
    set plan [mat::caparray::arrange $counts]
    set missing {}
    set r 0
    foreach row [dict get $plan cells] {
        for {set k 0} {$k < [llength $counts]} {incr k} {
            if {$k ni $row} {
                lappend missing "row $r lacks $k"
            }
        }
        incr r
    }
    return $missing
}

# Neighbours across or along a row that belong to one capacitor
proc cap_alike {counts} {
    set cells [dict get [mat::caparray::arrange $counts] cells]
    set alike 0
    set r 0
    foreach row $cells {
        set c 0
        foreach cell $row {
            if {$c > 0 && [lindex $row [expr {$c - 1}]] eq $cell} {
                incr alike
            }
            if {$r > 0 && [lindex $cells [expr {$r - 1}] $c] eq $cell} {
                incr alike
            }
            incr c
        }
        incr r
    }
    return $alike
}

# Capacitors of a plan whose cells span less than half the rows or columns
proc cap_spans {counts} {
    set plan [mat::caparray::arrange $counts]
    lassign [dict get $plan grid] rows cols
    set narrow {}
    for {set k 0} {$k < [llength $counts]} {incr k} {
        set rs {}
        set cs {}
        set r 0
        foreach row [dict get $plan cells] {
            foreach c [lsearch -all -exact $row $k] {
                lappend rs $r
                lappend cs $c
            }
            incr r
        }
        set height [expr {[tcl::mathfunc::max {*}$rs] - [tcl::mathfunc::min {*}$rs] + 1}]
        set width [expr {[tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs] + 1}]
        if {2 * $height < $rows || 2 * $width < $cols} {
            lappend narrow "$k spans $height x $width"
        }
    }
    return $narrow
}

# Whether the mean top and bottom stubs of all capacitors lie within one
# track pitch of each other
proc cap_balance {result} {
    set wiring [dict get $result wiring]
    set pitch [dict get $wiring track_pitch]
    set out {}
    foreach key {top bot} {
        set means {}
        dict for {name value} $wiring {
            if {$name ne "track_pitch"} {
                lappend means [dict get $value $key]
            }
        }
        set spread [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
        lappend out [expr {$spread <= $pitch + 1e-9}]
    }
    return $out
}

# Texts of a section of a model library and of every file it includes
proc cap_section {path section} {
    set lines [split [cap_read $path] \n]
    set from [lsearch -regexp $lines "^\\.lib\\s+$section\\s*\$"]
    set to [lsearch -start [expr {$from + 1}] -regexp $lines {^\.endl}]
    if {$from < 0 || $to < 0} {
        error "cap_hand: $path holds no section $section"
    }
    set texts [list [join [lrange $lines $from+1 $to-1] \n]]
    cap_includes texts [lindex $texts 0] [file dirname $path]
    return $texts
}

proc cap_includes {textsVar text dir} {
    upvar 1 $textsVar texts
    foreach {all file} [regexp -all -inline -line -nocase {^\.include\s+"?([^"\s]+)"?} $text] {
        set path [file normalize [file join $dir $file]]
        set inner [cap_read $path]
        lappend texts $inner
        cap_includes texts $inner [file dirname $path]
    }
}

# Hand value of n units from the combined library at tt.  Its MIM model
# widens both sides of the plate by sw_cap_mim_dw and takes sw_cap_mim_ca
# per area, with no perimeter term, so the camimc and cpmimc that the tt
# section also defines are not used.  Every figure must be defined exactly
# once in the files of the section, so it is the one ngspice applies.
proc cap_hand {dev w l n} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set texts [cap_section $lib tt]
    set section [lindex $texts 0]
    set all [join $texts \n]
    set number {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}

    # Corner switches of the section
    foreach {name want} {mc_pr_switch 0 mc_mm_switch 0} {
        if {![regexp -nocase -line "^\\.param\\s+$name\\s*=\\s*$number\\s*\$" $section -> value] || $value != $want} {
            error "cap_hand: the tt section of $lib does not set $name to $want"
        }
    }
    if {![regexp -nocase -line "^\\.param\\s+corner_factor\\s*=\\s*$number\\s*\$" $section -> corner]} {
        error "cap_hand: the tt section of $lib gives no corner_factor"
    }

    # Nominal area capacitance and edge growth
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern "^\\.param\\s+$name\\s*=\\s*\\{$number\\s*\\+\\s*corner_factor\\s*\\*\\s*$number\\s*\\}"
        if {[regexp -all -nocase -line "^\\.param\\s+$name\\s*=" $all] != 1
                || ![regexp -nocase -line $pattern $all -> base shift]} {
            error "cap_hand: the combined library does not define $name once as a nominal value and a corner shift"
        }
        set $name [expr {$base + $corner * $shift}]
    }

    # The model must still take exactly that area
    set starts [regexp -all -inline -nocase -line "^\\.subckt\\s+sky130_fd_pr__$dev\\s.*\$" $all]
    if {[llength $starts] != 1} {
        error "cap_hand: the combined library defines sky130_fd_pr__$dev [llength $starts] times"
    }
    set from [string first [lindex $starts 0] $all]
    set body [string tolower [regsub -all {\s} [string range $all $from [string first .ends $all $from]] {}]]
    set parts [list "wc=\{w+sw_cap_mim_dw*1e6\}" "lc=\{l+sw_cap_mim_dw*1e6\}" \
        "carea=\{sw_cap_mim_ca*wc*lc*(1+" "c1c0c1c=\{carea\}"]
    foreach part $parts {
        if {[string first $part $body] < 0} {
            error "cap_hand: the combined model of $dev no longer reads '$part'"
        }
    }
    set wc [expr {$w + $sw_cap_mim_dw * 1e6}]
    set lc [expr {$l + $sw_cap_mim_dw * 1e6}]
    return [expr {$n * $sw_cap_mim_ca * $wc * $lc}]
}

# Capacitance at one port of the SPICE view with every other port grounded,
# from an AC current of 1 A at 1 MHz in ngspice
proc cap_simulate {result port {program ngspice}} {
    if {[auto_execok $program] eq {}} {
        error "cap_simulate: $program is not installed, so the hand check cannot run"
    }
    set cell [dict get $result cell]
    set dir [file join [mat::outdir sim] $cell]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set nodes [lmap name [dict keys [dict get $result ports]] {
        expr {$name eq $port ? "p" : "0"}
    }]
    set f [open [file join $dir deck.sp] w]
    puts $f "* $cell, capacitance at $port"
    puts $f ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    puts $f ".include [dict get $result spice]"
    puts $f "X1 [join $nodes] $cell"
    puts $f "I1 0 p dc 0 ac 1"
    puts $f "R1 p 0 1e12"
    puts $f ".control\nset num_threads=1\nac lin 1 1meg 1meg"
    puts $f "let c = 1/(2*pi*1e6*mag(v(p)))\necho \"capacitance \$&c\"\n.endc\n.end"
    close $f
    set here [pwd]
    cd $dir
    set failed [catch {exec $program -b deck.sp 2>@1} text]
    cd $here
    if {$failed} {
        error "cap_simulate: ngspice failed: $text"
    }
    return [cap_parse $text]
}

proc cap_parse {text} {
    if {![regexp -line {^capacitance\s+(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "cap_simulate: no capacitance in the ngspice output"
    }
    return $value
}

# Refusals
test caparray-option-unknown {an unknown option is refused by name} -body {
    mat::caparray {*}[cap_args cu1] -width 2
} -returnCodes error -match glob -result {*unknown option '-width'*}

test caparray-option-name {a missing -name is refused} -body {
    mat::caparray -dev cap_mim_m3_1 -units {2 1}
} -returnCodes error -match glob -result {*-name is required*}

test caparray-units-empty {an empty unit list is refused by name} -body {
    mat::caparray {*}[cap_args cu2 -units {}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test caparray-units-zero {a zero count is refused} -body {
    mat::caparray {*}[cap_args cu3 -units {2 0}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test caparray-units-fraction {a fractional count is refused} -body {
    mat::caparray {*}[cap_args cu4 -units {2 1.5}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test caparray-units-garbled {a list that does not parse is refused} -body {
    mat::caparray {*}[cap_args cu5 -units "2 \{1"]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test caparray-units-one-past {a single capacitor is refused} -body {
    mat::caparray {*}[cap_args cu6 -units {4}]
} -returnCodes error -match glob -result {*-units {4} gives one capacitor*}

test caparray-units-two-inside {two capacitors are drawn} -body {
    dict get [mat::caparray {*}[cap_args cu7 -units {2 2}]] units
} -result {2 2}

test caparray-units-singles {two capacitors of one unit cannot share a centroid} -body {
    mat::caparray {*}[cap_args cu8 -units {1 1}]
} -returnCodes error -match glob -result {*-units {1 1} gives 2 capacitors of one unit*}

test caparray-units-singles-three {nor can three} -body {
    mat::caparray {*}[cap_args cu9 -units {1 1 1}]
} -returnCodes error -match glob -result {*-units {1 1 1} gives 3 capacitors of one unit*}

test caparray-units-single-inside {one capacitor of one unit takes the centre} -body {
    dict get [mat::caparray {*}[cap_args cu10 -units {1 2}]] arrangement
} -result {{1 0 1}}

test caparray-dev-nokit {a device the kit lacks is refused} -body {
    mat::caparray {*}[cap_args ck1 -dev nokit]
} -returnCodes error -match glob -result {*-dev nokit is not a device of the kit*}

test caparray-dev-mos {a kit device that is not a MIM is refused} -body {
    mat::caparray {*}[cap_args ck2 -dev nfet_01v8]
} -returnCodes error -match glob -result {*-dev nfet_01v8 is not a MIM capacitor*}

test caparray-dev-prefix {the kit's full device name is accepted} -body {
    dict get [mat::caparray {*}[cap_args ck3 -dev sky130_fd_pr__cap_mim_m3_2]] dev
} -result cap_mim_m3_2

test caparray-w-low-past {W one grid step below the kit minimum is refused} -body {
    mat::caparray {*}[cap_args cw1 -w 1.995]
} -returnCodes error -match glob -result {*-w 1.995 is below the kit minimum of 2 um*}

test caparray-w-low-inside {W at the kit minimum is drawn} -body {
    dict get [mat::caparray {*}[cap_args cw2 -w 2]] w
} -result 2.0

test caparray-w-high-past {W one grid step above the kit maximum is refused} -body {
    mat::caparray {*}[cap_args cw3 -w 30.005]
} -returnCodes error -match glob -result {*-w 30.005 is above the kit maximum of 30 um*}

test caparray-w-high-inside {W at the kit maximum is drawn} -body {
    dict get [mat::caparray {*}[cap_args cw4 -w 30]] w
} -result 30.0

test caparray-l-low-past {L one grid step below the kit minimum is refused} -body {
    mat::caparray {*}[cap_args cl1 -l 1.995]
} -returnCodes error -match glob -result {*-l 1.995 is below the kit minimum of 2 um*}

test caparray-l-low-inside {L at the kit minimum is drawn} -body {
    dict get [mat::caparray {*}[cap_args cl2 -l 2]] l
} -result 2.0

test caparray-l-high-past {L one grid step above the kit maximum is refused} -body {
    mat::caparray {*}[cap_args cl3 -l 30.005]
} -returnCodes error -match glob -result {*-l 30.005 is above the kit maximum of 30 um*}

test caparray-l-high-inside {L at the kit maximum is drawn} -body {
    dict get [mat::caparray {*}[cap_args cl4 -l 30]] l
} -result 30.0

test caparray-m32-high-past {the second MIM has its own limits from the kit} -body {
    mat::caparray {*}[cap_args cl5 -dev cap_mim_m3_2 -l 30.005]
} -returnCodes error -match glob -result {*-l 30.005 is above the kit maximum of 30 um for cap_mim_m3_2*}

test caparray-w-grid-past {W off the 10 nm step is refused} -body {
    mat::caparray {*}[cap_args cg1 -w 2.005]
} -returnCodes error -match glob -result {*-w 2.005 is not a whole number of 0.01 um*}

test caparray-w-grid-inside {W on the next 10 nm step is drawn at that size} -body {
    dict get [mat::caparray {*}[cap_args cg2 -w 2.01]] w
} -result 2.01

test caparray-w-zero {a zero W is refused by name} -body {
    mat::caparray {*}[cap_args cg3 -w 0]
} -returnCodes error -match glob -result {*-w must be a positive length*}

test caparray-dummies-other {dummies other than ring or none are refused} -body {
    mat::caparray {*}[cap_args cd1 -dummies half]
} -returnCodes error -match glob -result {*-dummies must be ring or none, got 'half'*}

test caparray-nothing-drawn {no cell is left after a refusal} -body {
    catch {mat::caparray {*}[cap_args cr1 -w 1.995]}
    catch {mat::caparray {*}[cap_args cr2 -units {1 1}]}
    catch {mat::caparray {*}[cap_args cr3 -dev nfet_01v8]}
    catch {mat::caparray {*}[cap_args cr4 -dummies half]}
    catch {mat::caparray {*}[cap_args cr5 -units {3}]}
    list [cap_drawn cr1] [cap_drawn cr2] [cap_drawn cr3] [cap_drawn cr4] [cap_drawn cr5]
} -result {0 0 0 0 0}

# Arrangement
test caparray-plan-example {the issue's example fits one row of three} -body {
    cap_plan_check {2 1}
} -result {{1 3} {}}

test caparray-plan-even {large even counts fill a grid with no spare cell} -body {
    cap_plan_check {10 10 4}
} -result {{4 6} {}}

test caparray-plan-triple {two odd counts take a triple and its mirror} -body {
    cap_plan_check {3 5}
} -result {{3 3} {}}

test caparray-plan-three-odd {three odd counts share one centroid} -body {
    cap_plan_check {3 5 7}
} -result {{3 5} {}}

test caparray-plan-single {a single unit takes the centre beside two triples} -body {
    cap_plan_check {1 3 5}
} -result {{3 3} {}}

test caparray-plan-four-odd {four odd counts need two triple pairs} -body {
    cap_plan_check {3 3 3 3}
} -result {{3 5} {}}

test caparray-plan-odd-leftover {a single and one triple leave the triple's mirror spare} -body {
    cap_plan_check {1 3}
} -result {{3 3} {}}

test caparray-plan-tie {of two grids at one cost the one with fewer spare cells wins} -body {
    cap_plan_check {4 4}
} -result {{2 4} {}}

test caparray-centre-largest {the largest odd count holds the centre} -body {
    list [cap_centre_count {3 5 7}] [cap_centre_count {7 5 3}]
} -result {7 7}

test caparray-centre-single {a single unit holds the centre whatever its place} -body {
    list [cap_centre_count {1 3 5}] [cap_centre_count {5 3 1}]
} -result {1 1}

test caparray-spread {equal shares put every capacitor in every row} -body {
    list [cap_clumps {8 8 8}] [cap_clumps {6 6 6 6}]
} -result {{} {}}

test caparray-spread-span {unequal shares span half the grid each way, in both orders} -body {
    list [cap_spans {10 10 4}] [cap_spans {4 10 10}] [cap_spans {10 4}] [cap_spans {4 10}] \
        [cap_spans {16 4 4}] [cap_spans {4 4 16}]
} -result {{} {} {} {} {} {}}

test caparray-checkerboard {two equal capacitors alternate where the grid allows} -body {
    list [cap_alike {4 4}] [cap_alike {8 8}] [cap_alike {12 12}]
} -result {0 0 0}

test caparray-spares-far {spare pairs go to the corners} -body {
    dict get [mat::caparray {*}[cap_args ca1 -units {3 3}]] arrangement
} -result {{- 0 1} {1 - 0} {0 1 -}}

test caparray-arrangement-ring {the ring surrounds the core} -body {
    dict get [mat::caparray {*}[cap_args ca2 -dummies ring]] arrangement
} -result {{D D D D D} {D 0 1 0 D} {D D D D D}}

# Ports and the SPICE view
test caparray-ports {ports in SPICE order on the top-plate metal} -body {
    set r [mat::caparray {*}[cap_args cp1 -units {2 2 2} -dummies ring]]
    list [dict keys [dict get $r ports]] [lsort -unique [lmap p [dict values [dict get $r ports]] {dict get $p layer}]]
} -result {{TOP0 BOT0 TOP1 BOT1 TOP2 BOT2 DUM} metal4}

test caparray-ports-m32 {the second MIM has its ports on metal5 and no DUM without dummies} -body {
    set r [mat::caparray {*}[cap_args cp2 -dev cap_mim_m3_2]]
    list [dict keys [dict get $r ports]] [lsort -unique [lmap p [dict values [dict get $r ports]] {dict get $p layer}]]
} -result {{TOP0 BOT0 TOP1 BOT1} metal5}

test caparray-spice-ring {the SPICE view holds one line a capacitor and the dummies} -body {
    set text [cap_read [dict get [mat::caparray {*}[cap_args cs1 -dummies ring]] spice]]
    list [regexp -line {^\.subckt cs1 TOP0 BOT0 TOP1 BOT1 DUM$} $text] \
        [regexp -line {^XC0 TOP0 BOT0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2$} $text] \
        [regexp -line {^XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1$} $text] \
        [regexp -line {^XDUM DUM DUM sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=12$} $text] \
        [llength [regexp -all -inline -line {^X.*$} $text]]
} -result {1 1 1 1 3}

test caparray-spice-none {without dummies the view has no dummy line} -body {
    set text [cap_read [dict get [mat::caparray {*}[cap_args cs2 -dev cap_mim_m3_2 -units {3 5} -w 8 -l 4]] spice]]
    list [regexp -line {^\.subckt cs2 TOP0 BOT0 TOP1 BOT1$} $text] \
        [regexp -line {^XC0 TOP0 BOT0 sky130_fd_pr__cap_mim_m3_2 w=8 l=4 m=3$} $text] \
        [regexp -line {^XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_2 w=8 l=4 m=5$} $text] \
        [regexp {DUM} $text]
} -result {1 1 1 0}

# Centroids and wiring
test caparray-centroids {odd, even and large counts share one drawn centroid} -body {
    set out {}
    foreach {name dev units dummies} {
        cc1 cap_mim_m3_1 {3 5 7} ring
        cc2 cap_mim_m3_1 {10 10 4} ring
        cc3 cap_mim_m3_2 {1 3 5} none
        cc4 cap_mim_m3_1 {3 5} none
    } {
        set r [mat::caparray -name $name -dev $dev -units $units -dummies $dummies]
        lappend out [dict get $r common_centroid] [mat::centroid_mismatch $r]
    }
    set out
} -result {1 {} 1 {} 1 {} 1 {}}

test caparray-wiring-balance {in a symmetric array every capacitor's stubs are alike} -body {
    list [cap_balance [mat::caparray -name cb1 -dev cap_mim_m3_1 -units {10 10 4} -dummies ring]] \
        [cap_balance [mat::caparray -name cb2 -dev cap_mim_m3_2 -units {4 2 2} -dummies none]]
} -result {{1 1} {1 1}}

test caparray-wiring-odd {odd counts keep their stubs within one track pitch} -body {
    cap_balance [mat::caparray -name cb3 -dev cap_mim_m3_1 -units {3 5 7} -dummies ring]
} -result {1 1}

# Hand check of one capacitor against ngspice
test caparray-hand {C0 of the SPICE view simulates within 3 % of the hand value} -body {
    set r [mat::caparray -name ch1 -dev cap_mim_m3_1 -units {2 1} -dummies ring]
    set hand [cap_hand cap_mim_m3_1 5 5 2]
    set sim [cap_simulate $r TOP0]
    set nominal [dict get $r values C0]
    if {abs($sim / $hand - 1) > 0.03 || abs($nominal / $hand - 1) > 0.03} {
        return "hand [format %.4g $hand] F, ngspice [format %.4g $sim] F, nominal [format %.4g $nominal] F"
    }
    return ok
} -result ok

test caparray-hand-missing {the hand check fails when ngspice is missing} -body {
    set r [mat::caparray -name ch2 -dev cap_mim_m3_1 -units {2 1}]
    cap_simulate $r TOP0 nokit_ngspice
} -returnCodes error -match glob -result {*nokit_ngspice is not installed*}

test caparray-hand-section {a library without the corner fails the hand check} -body {
    cap_section [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] nokit
} -returnCodes error -match glob -result {*holds no section nokit*}

test caparray-hand-garbled {output without a capacitance fails the hand check} -body {
    cap_parse "Error: no such vector c\ncapacitance nan-ish"
} -returnCodes error -match glob -result {*no capacitance in the ngspice output*}
