# Unit tests of mat::resarray

namespace import -force ::tcltest::test

proc res_args {name args} {
    set base [dict create -name $name -dev res_xhigh_po -units {1 2} -w 0.35 -l 4 -dummies 1]
    return [dict merge $base $args]
}

proc res_drawn {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

proc res_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Properties of an arrangement: mirror symmetry and the segment counts
proc res_order_check {counts} {
    set plan [mat::resarray::plan test $counts 10 0.51]
    set row [dict get $plan order]
    set seen {}
    for {set k 0} {$k < [llength $counts]} {incr k} {
        lappend seen [llength [lsearch -all $row $k]]
    }
    list [expr {$row eq [lreverse $row]}] [expr {$seen eq [dict get $plan segments]}] \
        [dict get $plan split]
}

# Magic commands run in the folder of the extracted views
proc res_in_ext {script} {
    set here [pwd]
    cd [mat::outdir ext]
    set code [catch {uplevel 1 $script} out]
    cd $here
    return -code $code $out
}

# Devices of a drawn cell as Magic extracts them after flattening, from
# left to right, each as {model substrate head head}
proc res_extract {name} {
    load $name -silent
    set flat ${name}_flat
    flatten $flat
    load $flat -silent
    res_in_ext {extract all}
    set dir [mat::outdir ext]
    set devices {}
    foreach line [split [res_text [file join $dir $flat.ext]] \n] {
        if {![string match "device *" $line]} continue
        if {![regexp {^device rsubckt (\S+) (-?\d+) -?\d+ -?\d+ -?\d+ (?:\S+=\S+ )*"([^"]*)" "[^"]*" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} \
                $line -> model x sub t1 t2]} {
            error "cannot read the extracted device '$line'"
        }
        lappend devices [list $x $model $sub $t1 $t2]
    }
    if {[llength $devices] == 0} {
        error "no device extracted from $flat"
    }
    return [lmap d [lsort -integer -index 0 $devices] {lrange $d 1 end}]
}

# Row positions met on the way from P to N of every resistor, or a reason
proc res_chains {devices nres} {
    set chains {}
    for {set k 0} {$k < $nres} {incr k} {
        set node P$k
        set used {}
        while {$node ne "N$k"} {
            set hit -1
            set i 0
            foreach d $devices {
                lassign $d model sub t1 t2
                if {$i ni $used && ($t1 eq $node || $t2 eq $node)} {
                    set hit $i
                    set node [expr {$t1 eq $node ? $t2 : $t1}]
                    break
                }
                incr i
            }
            if {$hit < 0} {
                return "R$k ends at $node"
            }
            lappend used $hit
        }
        lappend chains [lsort -integer $used]
    }
    return $chains
}

# One model library of the kit
proc res_library {kind} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech $kind sky130.lib.spice]
}

# A deck in a folder of its own that loads a library at tt and 27 C, runs
# the lines given and prints rK = 1 V over the current of source V(K+1)
proc res_deck {name library count lines} {
    set dir [file join [mat::outdir sim] $name]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set deck [file join $dir deck.sp]
    set f [open $deck w]
    puts $f "* mat::resarray check $name"
    puts $f ".lib $library tt"
    puts $f [join $lines \n]
    puts $f ".temp 27"
    puts $f ".control\nset num_threads=1\nop"
    for {set k 0} {$k < $count} {incr k} {
        puts $f "let r$k = -1 / i(v[expr {$k + 1}])\nprint r$k"
    }
    puts $f ".endc\n.end"
    close $f
    return $deck
}

# Resistances out of an ngspice run in the deck's folder
proc res_ngspice {deck {program ngspice} {names {r0 r1}}} {
    if {[auto_execok $program] eq {}} {
        error "$program is not on the PATH"
    }
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec -ignorestderr $program -b [file tail $deck]} out]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $out"
    }
    return [res_parse $out $names]
}

proc res_parse {out {names {r0 r1}}} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $out -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "no $name in the ngspice output"
        }
        lappend values $value
    }
    return $values
}

test res-option-unknown {an unknown option is refused by name} -body {
    mat::resarray {*}[res_args ru1] -width 0.35
} -returnCodes error -match glob -result {*unknown option '-width'*}

test res-option-name {a missing -name is refused} -body {
    mat::resarray -dev res_xhigh_po -units {1 2}
} -returnCodes error -match glob -result {*-name is required*}

test res-option-units {a missing -units is refused} -body {
    mat::resarray -name ru2 -dev res_xhigh_po
} -returnCodes error -match glob -result {*-units is required*}

test res-option-value {an option without a value is refused by name} -body {
    mat::resarray {*}[res_args ru3] -dummies
} -returnCodes error -match glob -result {*-dummies needs a value*}

test res-dev-nokit {a device the kit lacks is refused} -body {
    mat::resarray {*}[res_args rd1 -dev nokit]
} -returnCodes error -match glob -result {*-dev nokit is not a device of the kit*}

test res-dev-mos {a kit MOS device is refused} -body {
    mat::resarray {*}[res_args rd2 -dev nfet_01v8]
} -returnCodes error -match glob -result {*-dev nfet_01v8 is not one of the poly resistors*}

test res-dev-generic {the kit's generic poly resistor is refused} -body {
    mat::resarray {*}[res_args rd3 -dev res_generic_po]
} -returnCodes error -match glob -result {*-dev res_generic_po is not one of the poly resistors*}

test res-dev-width-name {a width-specific device name is refused} -body {
    mat::resarray {*}[res_args rd4 -dev res_xhigh_po_0p35]
} -returnCodes error -match glob -result {*-dev res_xhigh_po_0p35 is not one of the poly resistors*}

test res-dev-prefix {the kit's full name is accepted} -body {
    dict get [mat::resarray {*}[res_args rd5 -dev sky130_fd_pr__res_high_po]] dev
} -result sky130_fd_pr__res_high_po_0p35

test res-widths {the widths come from the kit's generators} -body {
    dict keys [mat::resarray::widths test res_high_po]
} -result {0.35 0.69 1.41 2.85 5.73}

test res-w-past {a width one grid step past the narrowest is refused} -body {
    mat::resarray {*}[res_args rw1 -w 0.355]
} -returnCodes error -match glob -result {*-w 0.355 is not a width of res_xhigh_po (use one of 0.35, 0.69, 1.41, 2.85, 5.73)*}

test res-w-inside {the narrowest width is drawn} -body {
    dict get [mat::resarray {*}[res_args rw2 -w 0.35]] dev
} -result sky130_fd_pr__res_xhigh_po_0p35

test res-w-wide-past {a width one grid step past the widest is refused} -body {
    mat::resarray {*}[res_args rw3 -w 5.735]
} -returnCodes error -match glob -result {*-w 5.735 is not a width of res_xhigh_po*}

test res-w-wide-inside {the widest width is drawn with its own device} -body {
    set r [mat::resarray {*}[res_args rw4 -w 5.73 -units {2 2} -l 2]]
    list [dict get $r dev] [dict get $r w]
} -result {sky130_fd_pr__res_xhigh_po_5p73 5.73}

test res-w-between {a width between two of the kit's is refused} -body {
    mat::resarray {*}[res_args rw5 -w 1]
} -returnCodes error -match glob -result {*-w 1 is not a width of res_xhigh_po*}

test res-l-generator-past {L one grid step below the generator's lmin is refused} -body {
    mat::resarray {*}[res_args rl1 -l 0.495]
} -returnCodes error -match glob -result {*-l 0.495 is below the kit minimum of 0.51 um for res_xhigh_po_0p35*}

test res-l-past {the generator's own lmin leaves a body under P+ poly.1a and is refused} -body {
    mat::resarray {*}[res_args rl2 -l 0.5]
} -returnCodes error -match glob -result {*-l 0.5 is below the kit minimum of 0.51 um for res_xhigh_po_0p35*}

test res-l-inside {L at the kit minimum is drawn} -body {
    dict get [mat::resarray {*}[res_args rl3 -l 0.51]] l
} -result 0.51

test res-l-high-past {res_high_po has the same minimum} -body {
    mat::resarray {*}[res_args rl4 -dev res_high_po -w 0.69 -l 0.5]
} -returnCodes error -match glob -result {*-l 0.5 is below the kit minimum of 0.51 um for res_high_po_0p69*}

test res-l-step-past {L off the generator's 0.01 um step is refused} -body {
    mat::resarray {*}[res_args rl5 -l 0.515]
} -returnCodes error -match glob -result {*-l 0.515 is not a multiple of 0.01 um*}

test res-l-step-inside {L on the next step is drawn} -body {
    dict get [mat::resarray {*}[res_args rl6 -l 0.52]] l
} -result 0.52

test res-l-negative {a negative L is refused by name} -body {
    mat::resarray {*}[res_args rl7 -l -4]
} -returnCodes error -match glob -result {*-l must be a positive length*}

test res-units-empty {an empty -units is refused} -body {
    mat::resarray {*}[res_args rn1 -units {}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test res-units-zero {a zero count is refused} -body {
    mat::resarray {*}[res_args rn2 -units {0 3}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test res-units-text {a count that is not a number is refused} -body {
    mat::resarray {*}[res_args rn3 -units {2 x}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test res-units-fraction {a fractional count is refused} -body {
    mat::resarray {*}[res_args rn4 -units {2 1.5}]
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test res-units-one {a single resistor is refused} -body {
    mat::resarray {*}[res_args rn5 -units {4}]
} -returnCodes error -match glob -result {*-units 4 gives 1 resistor, and the array needs two or more*}

test res-units-two {two resistors of one segment each are drawn} -body {
    dict get [mat::resarray {*}[res_args rn6 -units {1 1} -l 2]] segments
} -result {2 2}

test res-dummies-negative {a negative dummy count is refused by name} -body {
    mat::resarray {*}[res_args rm1 -dummies -1]
} -returnCodes error -match glob -result {*-dummies must be a whole number of zero or more*}

test res-dummies-fraction {a fractional dummy count is refused by name} -body {
    mat::resarray {*}[res_args rm2 -dummies 0.5]
} -returnCodes error -match glob -result {*-dummies must be a whole number of zero or more*}

test res-dummies-zero {no dummies are drawn with -dummies 0} -body {
    dict get [mat::resarray {*}[res_args rm3 -dummies 0]] arrangement
} -result {1 0 1}

test res-dummies-two {two dummies go at each end} -body {
    dict get [mat::resarray {*}[res_args rm4 -dummies 2]] arrangement
} -result {D D 1 0 1 D D}

test res-split-past {a split segment one step under the minimum is refused by -units} -body {
    mat::resarray {*}[res_args rs1 -units {3 5} -l 1]
} -returnCodes error -match glob -result {*-units 3 5 holds 2 odd counts, so every segment is split in two*-l 1 then gives segments of 0.5 um, below the kit minimum of 0.51 um*}

test res-split-inside {a split segment at the minimum is drawn} -body {
    set r [mat::resarray {*}[res_args rs2 -units {3 5} -l 1.02]]
    list [dict get $r l] [dict get $r segments] [dict get $r split]
} -result {0.51 {6 10} 1}

test res-split-step-past {an L that halves off the 0.01 um step is refused when split} -body {
    mat::resarray {*}[res_args rs3 -units {3 5} -l 1.03]
} -returnCodes error -match glob -result {*-l 1.03 cannot be split into two segments*give a multiple of 0.02 um*}

test res-split-step-inside {the next even step is split} -body {
    dict get [mat::resarray {*}[res_args rs4 -units {3 5} -l 1.04]] l
} -result 0.52

test res-split-one-odd {one odd count keeps whole segments at any L} -body {
    set r [mat::resarray {*}[res_args rs5 -units {3 4} -l 0.51]]
    list [dict get $r l] [dict get $r segments] [dict get $r split]
} -result {0.51 {3 4} 0}

test res-nothing-drawn {no cell is left after a refusal} -body {
    catch {mat::resarray {*}[res_args rr1 -w 0.4]}
    catch {mat::resarray {*}[res_args rr2 -units {3 5} -l 1]}
    catch {mat::resarray {*}[res_args rr3 -dev nokit]}
    catch {mat::resarray {*}[res_args rr4 -units {7}]}
    catch {mat::resarray {*}[res_args rr5 -l 0.5]}
    list [res_drawn rr1] [res_drawn rr2] [res_drawn rr3] [res_drawn rr4] [res_drawn rr5]
} -result {0 0 0 0 0}

test res-order-3-5 {the issue's example is split and interleaved} -body {
    dict get [mat::resarray::plan test {3 5} 10 0.51] order
} -result {1 0 1 0 1 1 0 1 1 0 1 1 0 1 0 1}

test res-order-1-1-1 {three one-segment resistors are split} -body {
    dict get [mat::resarray::plan test {1 1 1} 10 0.51] order
} -result {0 1 2 2 1 0}

test res-order-2-2 {two even resistors give ABBA} -body {
    dict get [mat::resarray::plan test {2 2} 10 0.51] order
} -result {0 1 1 0}

test res-order-1-2 {a single odd count takes the centre} -body {
    dict get [mat::resarray::plan test {1 2} 10 0.51] order
} -result {1 0 1}

test res-order-2-1 {the odd count takes the centre in the other order too} -body {
    dict get [mat::resarray::plan test {2 1} 10 0.51] order
} -result {0 1 0}

test res-order-2-3 {the odd count in the centre still counts towards its share} -body {
    dict get [mat::resarray::plan test {2 3} 10 0.51] order
} -result {1 0 1 0 1}

test res-order-3-2 {the same holds in the other order} -body {
    dict get [mat::resarray::plan test {3 2} 10 0.51] order
} -result {0 1 0 1 0}

test res-order-7-5 {the larger resistor takes the row ends} -body {
    dict get [mat::resarray::plan test {7 5} 10 0.51] order
} -result {0 1 0 1 0 0 1 0 1 0 1 0 0 1 0 1 0 1 0 0 1 0 1 0}

test res-order-5-7 {the larger resistor takes the row ends in the other order too} -body {
    dict get [mat::resarray::plan test {5 7} 10 0.51] order
} -result {1 0 1 0 1 0 1 1 0 1 0 1 1 0 1 0 1 1 0 1 0 1 0 1}

test res-order-3-5-7 {three odd counts are split, symmetric and counted} -body {
    res_order_check {3 5 7}
} -result {1 1 1}

test res-order-large {large lists are symmetric and counted} -body {
    list [res_order_check {20 12 7}] [res_order_check {40 2}] \
        [res_order_check {9 9 9 9}] [res_order_check {2 3 5 1}]
} -result {{1 1 0} {1 1 0} {1 1 1} {1 1 1}}

test res-order-spread {a small resistor in a large one is spread, not clumped} -body {
    lsearch -all [dict get [mat::resarray::plan test {40 2} 10 0.51] order] 1
} -result {10 31}

test res-ports {the ports are labelled in the SPICE order} -body {
    dict keys [dict get [mat::resarray {*}[res_args rp1 -units {1 2 4}]] ports]
} -result {P0 N0 P1 N1 P2 N2 B}

test res-ports-layers {P and N are on metal2 tracks at the row ends, B on the ring's metal1} -body {
    set r [mat::resarray {*}[res_args rp2]]
    set ports [dict get $r ports]
    lassign [dict get $r bbox] bx1 by1 bx2 by2
    lassign [dict get $ports P0 rect] px1
    lassign [dict get $ports N0 rect] nx1 ny1 nx2
    list [dict get $ports P0 layer] [dict get $ports N1 layer] [dict get $ports B layer] \
        [expr {$px1 < $bx1 + 1.5}] [expr {$nx2 > $bx2 - 1.5}]
} -result {metal2 metal2 metal1 1 1}

test res-spice {the SPICE view chains every segment and ties the dummies to B} -body {
    set r [mat::resarray {*}[res_args rt1]]
    set text [res_text [dict get $r spice]]
    list [regexp {\.subckt rt1 P0 N0 P1 N1 B\n} $text] \
        [regexp {\nXR0_0 P0 N0 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=4\n} $text] \
        [regexp {\nXR1_0 P1 r1_1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=4\n} $text] \
        [regexp {\nXR1_1 r1_1 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=4\n} $text] \
        [regexp {\nXD0 B B B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=4\n} $text] \
        [regexp {\nXD1 B B B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=4\n} $text] \
        [regexp -all {\nX} $text] [regexp { m=} $text]
} -result {1 1 1 1 1 1 5 0}

test res-spice-split {a split array lists every half segment} -body {
    set r [mat::resarray {*}[res_args rt2 -units {3 5} -l 10 -dummies 0]]
    set text [res_text [dict get $r spice]]
    list [regexp -all {\nXR0_\d+ } $text] [regexp -all {\nXR1_\d+ } $text] \
        [regexp -all {l=5\n} $text] [regexp {\nXR1_9 r1_9 N1 B } $text]
} -result {6 10 16 1}

test res-result {the result reports the plan as drawn} -body {
    set r [mat::resarray {*}[res_args rq1 -units {3 5} -l 10 -dummies 1]]
    list [dict get $r command] [dict get $r units] [dict get $r segments] [dict get $r split] \
        [dict get $r l] [dict get $r dummies] [dict get $r common_centroid] \
        [join [dict get $r arrangement] {}]
} -result {mat::resarray {3 5} {6 10} 1 5 1 1 D1010110110110101D}

test res-centroids {every case shares one centroid on the row centre} -body {
    set bad {}
    foreach {name units dummies} {rc1 {3 5} 1 rc2 {1 2 4} 0 rc3 {7 5} 2 rc4 {2 3 5 1} 1} {
        set r [mat::resarray {*}[res_args $name -units $units -dummies $dummies -l 2]]
        set why [mat::centroid_mismatch $r]
        lassign [dict get $r bbox] x1 y1 x2 y2
        lassign [dict get $r centroids R0] cx cy
        if {$why ne {} || abs($cx - ($x1 + $x2) / 2.0) > 0.005 || [dict size [dict get $r centroids]] != [llength $units]} {
            lappend bad "$name: $why [dict get $r centroids]"
        }
    }
    set bad
} -result {}

test res-extract-chains {the extracted segments of every resistor join P to N at their planned places} -body {
    set r [mat::resarray {*}[res_args rx1 -units {3 5} -l 2 -dummies 1]]
    set devices [res_extract rx1]
    set row [dict get $r arrangement]
    set want {}
    for {set k 0} {$k < 2} {incr k} {
        lappend want [lsearch -all $row $k]
    }
    set dummies {}
    foreach i [lsearch -all $row D] {
        lappend dummies [lrange [lindex $devices $i] 1 end]
    }
    list [expr {[llength $devices] == [llength $row]}] \
        [expr {[res_chains $devices 2] eq $want}] \
        [lsort -unique [lmap d $devices {lindex $d 1}]] [lsort -unique $dummies]
} -result {1 1 B {{B B B}}}

test res-extract-three {three resistors with a centre segment extract as planned} -body {
    set r [mat::resarray {*}[res_args rx2 -dev res_high_po -w 0.69 -units {1 2 4} -l 2 -dummies 0]]
    set devices [res_extract rx2]
    set row [dict get $r arrangement]
    set want {}
    for {set k 0} {$k < 3} {incr k} {
        lappend want [lsearch -all $row $k]
    }
    list [lsort -unique [lmap d $devices {lindex $d 0}]] [expr {[res_chains $devices 3] eq $want}]
} -result {sky130_fd_pr__res_high_po_0p69 1}

test res-extract-length {Magic reports the generator's l, without the heads} -body {
    mat::resarray {*}[res_args rx3 -l 3.5]
    load rx3 -silent
    set spice [file join [mat::outdir ext] rx3.spice]
    res_in_ext {
        extract all
        ext2spice lvs
        ext2spice -o $spice
    }
    set text [res_text $spice]
    list [regexp -all {sky130_fd_pr__res_xhigh_po_0p35 l=3.5\n} $text] [regexp -all {w=} $text]
} -result {5 0}

# Hand figures from the combined library.  Below 0.69 um both poly models
# narrow the body by 0.0672 (0.69 - W) for current crowding.  The xhigh
# body is 2000 (L - 0.0592) / weff, flat in temperature because ngspice
# drops the coefficients of a body whose value reads its own voltage, and
# its two heads of 188.2 / (weff + 1.41) keep theirs from 25 C.  The high
# body is 325 (L + 0.247) / weff with its coefficients from 30 C, plus one
# head of 345.8312 / (weff + 0.1558).
proc res_hand {} {
    set dt [expr {27.0 - 25}]
    set weff [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set heads [expr {2 * 188.2 / ($weff + 1.41) * (1 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}]
    set xhigh [expr {2000.0 * (10 - 0.0592) / $weff + $heads}]

    set dt [expr {27.0 - 30}]
    set weff [expr {0.35 - 0.001 - 0.0672 * (0.69 - 0.35)}]
    set body [expr {325.0 * (5 + 0.247) / $weff * (1 + 0.514e-3 * $dt + 0.122e-5 * $dt * $dt)}]
    set high [expr {$body + 345.8312 / ($weff + 0.1558)}]
    return [list [expr {2 * $xhigh}] [expr {2 * $high}]]
}

test res-values-hand {the result's values agree with the hand figures} -body {
    lassign [res_hand] want_x want_h
    set rx [mat::resarray {*}[res_args rv1 -units {2 4} -l 10]]
    set rh [mat::resarray {*}[res_args rv2 -dev res_high_po -units {2 3} -l 5]]
    lassign [dict get $rx values] x0 x1
    lassign [dict get $rh values] h0 h1
    list [expr {abs($x0 / $want_x - 1) < 1e-4}] [expr {abs($x1 / (2 * $want_x) - 1) < 1e-4}] \
        [expr {abs($h0 / $want_h - 1) < 1e-4}] [expr {abs($h1 / (1.5 * $want_h) - 1) < 1e-4}]
} -result {1 1 1 1}

# The LDO divider: 14 and 10 half segments of 2.74 um, each near 20 kohm
test res-values-ldo {the LDO divider case is within 0.1 % of 480 kohm and divides by 2.4} -body {
    set r [mat::resarray {*}[res_args rv3 -units {7 5} -l 5.48 -dummies 2]]
    lassign [dict get $r values] top bottom
    list [expr {abs(($top + $bottom) / 480e3 - 1) < 0.001}] [expr {abs(($top + $bottom) / $bottom - 2.4) < 0.001}]
} -result {1 1}

test res-ngspice-hand {ngspice with the combined library gives the hand value of R0 within 0.5 %} -body {
    lassign [res_hand] want_x want_h
    set rx [mat::resarray {*}[res_args rh1 -units {2 4} -l 10]]
    set rh [mat::resarray {*}[res_args rh2 -dev res_high_po -units {2 3} -l 5]]
    set deck [res_deck hand [res_library combined] 2 [list \
        ".include [dict get $rx spice]" ".include [dict get $rh spice]" \
        "X1 a1 0 0 0 0 rh1" "X2 a2 0 0 0 0 rh2" "V1 a1 0 1" "V2 a2 0 1"]]
    lassign [res_ngspice $deck] sim_x sim_h
    list [expr {abs($sim_x / $want_x - 1) < 0.005}] [expr {abs($sim_h / $want_h - 1) < 0.005}]
} -result {1 1}

# The libs.tech/ngspice library reads res_xhigh_po about 22 % low, so
# values must not follow it
test res-ngspice-combined {a 66 um xhigh segment follows the combined library, not libs.tech/ngspice} -body {
    set r [mat::resarray {*}[res_args rk1 -units {1 2} -l 66 -dummies 0]]
    set value [lindex [dict get $r values] 0]
    set lines [list ".include [dict get $r spice]" "X1 a1 0 0 0 0 rk1" "V1 a1 0 1"]
    lassign [res_ngspice [res_deck combined [res_library combined] 1 $lines] ngspice r0] combined
    lassign [res_ngspice [res_deck ngspice [res_library ngspice] 1 $lines] ngspice r0] ngspice
    list [dict get $r segments] [expr {abs($value / $combined - 1) < 0.001}] \
        [expr {abs($value / $ngspice - 1) > 0.10}]
} -result {{1 2} 1 1}

test res-ngspice-ldo {the LDO divider simulates within 0.5 % of 480 kohm and divides by 2.4} -body {
    set r [mat::resarray {*}[res_args rk2 -units {7 5} -l 5.48 -dummies 2]]
    set deck [res_deck ldo [res_library combined] 2 [list ".include [dict get $r spice]" \
        "X1 a1 0 a2 0 0 rk2" "V1 a1 0 1" "V2 a2 0 1"]]
    lassign [res_ngspice $deck] top bottom
    list [expr {abs(($top + $bottom) / 480e3 - 1) < 0.005}] [expr {abs(($top + $bottom) / $bottom - 2.4) < 0.001}]
} -result {1 1}

test res-ngspice-missing {a missing simulator fails the check} -body {
    res_ngspice [file join [mat::outdir sim] hand deck.sp] ngspice_nokit
} -returnCodes error -match glob -result {*ngspice_nokit is not on the PATH*}

test res-ngspice-garbled {an output without the values fails the check} -body {
    res_parse "r0 = 1.2e+05\nr1 = nan\n"
} -returnCodes error -match glob -result {*no r1 in the ngspice output*}

test res-model-garbled {a model expression over an unknown name fails} -body {
    mat::resarray::model_expr test {{rsheet*scale/w}} {rsheet 2000 w 0.35}
} -returnCodes error -match glob -result {*uses scale, which is not read*}

test res-model-unreadable {a model expression that is not arithmetic fails} -body {
    mat::resarray::model_expr test {{rsheet*/w}} {rsheet 2000 w 0.35}
} -returnCodes error -match glob -result {*cannot evaluate 'rsheet\*/w'*}

test res-model-function {a model expression over an unknown function fails} -body {
    mat::resarray::model_expr test {{lognokit(w)}} {w 0.35}
} -returnCodes error -match glob -result {*uses the function lognokit, which is not read*}

test res-model-missing {a model the kit's library lacks fails} -body {
    mat::resarray::subckt sky130_fd_pr__nokit
} -returnCodes error -match glob -result {*holds no subcircuit sky130_fd_pr__nokit*}

test res-model-file {a missing model library fails} -body {
    mat::resarray::read_library [file join [mat::outdir sim] nokit.lib.spice] tt
} -returnCodes error -match glob -result {*nokit.lib.spice cannot be read*}

test res-model-include {a missing file that the library includes fails} -body {
    set path [file join [mat::outdir sim] include.lib.spice]
    set f [open $path w]
    puts $f ".lib tt\n.include nokit.spice\n.endl tt"
    close $f
    mat::resarray::read_library $path tt
} -returnCodes error -match glob -result {*nokit.spice cannot be read*}

test res-model-corner {a corner the library lacks fails} -body {
    mat::resarray::read_library [res_library combined] nokit
} -returnCodes error -match glob -result {*holds no section nokit*}

test res-model-branch {resistors that branch between the pins fail} -body {
    set path [file join [mat::outdir sim] branch.lib.spice]
    set f [open $path w]
    puts $f ".lib tt\n.subckt nokit a b c\nr1 a b 1k\nr2 a c 1k\n.ends\n.endl tt"
    close $f
    set saved $mat::resarray::library
    set mat::resarray::library [mat::resarray::read_library $path tt]
    set failed [catch {mat::resarray::resistance test nokit {}} out]
    set mat::resarray::library $saved
    list $failed $out
} -result {1 {mat::resarray: the resistors of nokit do not form one chain from a to b}}

test res-model-units {a number takes its SPICE scale and a random term its nominal value} -body {
    mat::resarray::model_expr test {{2k*w+1meg*agauss(0,1,1)+0.5u/1u}} {w 0.35}
} -result 700.5
