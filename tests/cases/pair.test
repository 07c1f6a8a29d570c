# Unit tests of mat::pair: refusals just past each limit, acceptance just inside

namespace import -force ::tcltest::test

proc pair_args {name args} {
    set base [dict create -name $name -dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1]
    return [dict merge $base $args]
}

proc drawn {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

test pair-option-unknown {an unknown option is refused by name} -body {
    mat::pair {*}[pair_args pu1] -width 2
} -returnCodes error -match glob -result {*unknown option '-width'*}

test pair-option-name {a missing -name is refused} -body {
    mat::pair -dev nfet_01v8 -w 1 -l 0.5 -nf 2
} -returnCodes error -match glob -result {*-name is required*}

test pair-option-value {an option without a value is refused by name} -body {
    mat::pair {*}[pair_args pv1] -nf
} -returnCodes error -match glob -result {*-nf needs a value*}

test pair-dev-nokit {a device the kit lacks is refused} -body {
    mat::pair {*}[pair_args pk1 -dev nokit]
} -returnCodes error -match glob -result {*-dev nokit is not a device of the kit*}

test pair-dev-thick {a kit device that is not a 1.8 V MOS is refused} -body {
    mat::pair {*}[pair_args pk2 -dev nfet_g5v0d10v5]
} -returnCodes error -match glob -result {*-dev nfet_g5v0d10v5 is not a 1.8 V MOS*}

test pair-w-past {W one grid step below the kit minimum is refused} -body {
    mat::pair {*}[pair_args pw1 -w 0.415]
} -returnCodes error -match glob -result {*-w 0.415 is below the kit minimum of 0.42*}

test pair-w-inside {W at the kit minimum is drawn} -body {
    dict get [mat::pair {*}[pair_args pw2 -w 0.42]] w
} -result 0.42

test pair-l-past {L one grid step below the kit minimum is refused} -body {
    mat::pair {*}[pair_args pl1 -l 0.145]
} -returnCodes error -match glob -result {*-l 0.145 is below the kit minimum of 0.15*}

test pair-l-inside {L at the kit minimum is drawn} -body {
    dict get [mat::pair {*}[pair_args pl2 -l 0.15]] l
} -result 0.15

test pair-lvt-l-past {the lvt PMOS minimum of 0.35 um is its own} -body {
    mat::pair {*}[pair_args pl3 -dev pfet_01v8_lvt -l 0.345]
} -returnCodes error -match glob -result {*-l 0.345 is below the kit minimum of 0.35*}

test pair-lvt-l-inside {the lvt PMOS at 0.35 um is drawn} -body {
    dict get [mat::pair {*}[pair_args pl4 -dev pfet_01v8_lvt -l 0.35]] l
} -result 0.35

# W and L of device A as the result and its SPICE view give them
proc pair_sizes {result} {
    set f [open [dict get $result spice]]
    set text [read $f]
    close $f
    if {![regexp {\nXA [^\n]* w=(\S+) l=(\S+) } $text -> w l]} {
        error "no device A in [dict get $result spice]"
    }
    return [list [dict get $result w] [dict get $result l] $w $l]
}

test pair-w-step-n {an NMOS W just off the generator's step is refused with the nearest values} -body {
    mat::pair {*}[pair_args pst1 -w 1.005]
} -returnCodes error -result {mat::pair: -w 1.005 is off the 0.01 um step of the kit's device generator, and the nearest -w values that work are 1 and 1.01 um}

test pair-w-step-n-inside {the NMOS W on the step either side is drawn} -body {
    list [pair_sizes [mat::pair {*}[pair_args pst2 -w 1]]] \
        [pair_sizes [mat::pair {*}[pair_args pst3 -w 1.01]]]
} -result {{1.0 0.5 1 0.5} {1.01 0.5 1.01 0.5}}

test pair-w-step-p {a PMOS W just off the generator's step is refused with the nearest values} -body {
    mat::pair {*}[pair_args pst4 -dev pfet_01v8 -w 2.005]
} -returnCodes error -result {mat::pair: -w 2.005 is off the 0.01 um step of the kit's device generator, and the nearest -w values that work are 2 and 2.01 um}

test pair-w-step-p-inside {the PMOS W on the step either side is drawn} -body {
    list [pair_sizes [mat::pair {*}[pair_args pst5 -dev pfet_01v8 -w 2]]] \
        [pair_sizes [mat::pair {*}[pair_args pst6 -dev pfet_01v8 -w 2.01]]]
} -result {{2.0 0.5 2 0.5} {2.01 0.5 2.01 0.5}}

test pair-l-step-n {an NMOS L just off the generator's step is refused with the nearest values} -body {
    mat::pair {*}[pair_args pst7 -l 0.505]
} -returnCodes error -result {mat::pair: -l 0.505 is off the 0.01 um step of the kit's device generator, and the nearest -l values that work are 0.5 and 0.51 um}

test pair-l-step-n-inside {the NMOS L on the step either side is drawn} -body {
    list [pair_sizes [mat::pair {*}[pair_args pst8 -l 0.5]]] \
        [pair_sizes [mat::pair {*}[pair_args pst9 -l 0.51]]]
} -result {{1.0 0.5 1 0.5} {1.0 0.51 1 0.51}}

test pair-l-step-p {a PMOS L just off the step above the lvt minimum is refused with the nearest values} -body {
    mat::pair {*}[pair_args pst10 -dev pfet_01v8_lvt -l 0.355]
} -returnCodes error -result {mat::pair: -l 0.355 is off the 0.01 um step of the kit's device generator, and the nearest -l values that work are 0.35 and 0.36 um}

test pair-l-step-p-inside {the PMOS L on the step either side is drawn} -body {
    list [pair_sizes [mat::pair {*}[pair_args pst11 -dev pfet_01v8_lvt -l 0.35]]] \
        [pair_sizes [mat::pair {*}[pair_args pst12 -dev pfet_01v8_lvt -l 0.36]]]
} -result {{1.0 0.35 1 0.35} {1.0 0.36 1 0.36}}

test pair-step-nothing-drawn {no pair or device cell is left after a refusal for the step} -body {
    set before [lsort [cellname list allcells]]
    catch {mat::pair {*}[pair_args pst13 -w 1.005]}
    catch {mat::pair {*}[pair_args pst14 -dev pfet_01v8 -l 0.505]}
    list [drawn pst13] [drawn pst14] [expr {[lsort [cellname list allcells]] eq $before}]
} -result {0 0 1}

test pair-step-other-refusal {another refusal comes first and leaves no refusal for the step behind} -body {
    catch {mat::pair {*}[pair_args pst15 -w 1.005 -pattern ABCA]} message
    list $message [pair_sizes [mat::pair {*}[pair_args pst16 -w 1.01]]]
} -result {{mat::pair: -pattern ABCA holds letters other than A and B (C)} {1.01 0.5 1.01 0.5}}

test pair-pattern-third {a third letter in the pattern is refused} -body {
    mat::pair {*}[pair_args pp1 -pattern ABCA]
} -returnCodes error -match glob -result {*-pattern ABCA holds letters other than A and B (C)*}

test pair-pattern-one-device {a pattern without B is refused} -body {
    mat::pair {*}[pair_args pp2 -pattern AAAA]
} -returnCodes error -match glob -result {*-pattern AAAA has no B*}

test pair-pattern-fingers-past {a pattern that splits fingers unevenly is refused} -body {
    mat::pair {*}[pair_args pp3 -nf 3 -pattern ABBA]
} -returnCodes error -match glob -result {*-pattern ABBA splits -nf 3 fingers*not a whole number*}

test pair-pattern-fingers-inside {the next finger count is drawn} -body {
    dict get [mat::pair {*}[pair_args pp4 -nf 4 -pattern ABBA]] fingers_per_group
} -result {A 2 B 2}

test pair-pattern-uneven-groups {unequal letter counts give unequal groups} -body {
    dict get [mat::pair {*}[pair_args pp5 -nf 2 -pattern ABB]] fingers_per_group
} -result {A 2 B 1}

test pair-nf-zero {zero fingers are refused by name} -body {
    mat::pair {*}[pair_args pn1 -nf 0]
} -returnCodes error -match glob -result {*-nf must be a positive whole number*}

test pair-nf-hex {a hex finger count is refused by name} -body {
    mat::pair {*}[pair_args pcn1 -nf 0x2]
} -returnCodes error -result {mat::pair: -nf must be a positive whole number in decimal digits, got '0x2'}

test pair-nf-space {a finger count with a leading space is refused by name} -body {
    mat::pair {*}[pair_args pcn2 -nf " 2"]
} -returnCodes error -result {mat::pair: -nf must be a positive whole number in decimal digits, got ' 2'}

test pair-dummies-hex {a hex dummy count is refused by name} -body {
    mat::pair {*}[pair_args pcn3 -dummies 0x1]
} -returnCodes error -result {mat::pair: -dummies must be a whole number of zero or more in decimal digits, got '0x1'}

test pair-dummies-negative {a negative dummy count is refused by name} -body {
    mat::pair {*}[pair_args pd1 -dummies -1]
} -returnCodes error -match glob -result {*-dummies must be a whole number of zero or more*}

test pair-nothing-drawn {no cell is left after a refusal} -body {
    catch {mat::pair {*}[pair_args pr1 -w 0.2]}
    catch {mat::pair {*}[pair_args pr2 -pattern ABXA]}
    list [drawn pr1] [drawn pr2]
} -result {0 0}

test pair-ports {the ports are labelled in the SPICE order} -body {
    dict keys [dict get [mat::pair {*}[pair_args pt1]] ports]
} -result {DA GA SA DB GB SB B}

test pair-spice {the SPICE view holds both devices and the dummies} -body {
    set r [mat::pair {*}[pair_args pt2 -nf 4 -dummies 2]]
    set f [open [dict get $r spice]]
    set text [read $f]
    close $f
    list [regexp {\.subckt pt2 DA GA SA DB GB SB B} $text] \
        [regexp {XA DA GA SA B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4} $text] \
        [regexp {XB DB GB SB B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4} $text] \
        [regexp {XDUM B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4} $text]
} -result {1 1 1 1}

test pair-centroid-abba {ABBA puts both centroids on the array centre} -body {
    set c [dict get [mat::pair {*}[pair_args pc1 -nf 4]] centroids]
    expr {abs([lindex [dict get $c A] 0] - [lindex [dict get $c B] 0]) < 0.001}
} -result 1

test pair-centroid-abab {ABAB leaves the centroids one group apart, B to the right} -body {
    set r [mat::pair {*}[pair_args pc2 -nf 4 -pattern ABAB]]
    set c [dict get $r centroids]
    set dx [expr {[lindex [dict get $c B] 0] - [lindex [dict get $c A] 0]}]
    list [expr {$dx > 0.5}] [dict get $r symmetric]
} -result {1 0}

test pair-w-wide-past {W just past the latch-up limit of the tap row is refused} -body {
    mat::pair {*}[pair_args pw3 -w 11.205]
} -returnCodes error -match glob -result {*-w 11.205 is wider than 11.2 um*}

test pair-w-wide-inside {W at the latch-up limit is drawn} -body {
    dict get [mat::pair {*}[pair_args pw4 -w 11.2]] w
} -result 11.2

test pair-dev-prefix {the kit's full device name is accepted} -body {
    dict get [mat::pair {*}[pair_args pk3 -dev sky130_fd_pr__nfet_01v8]] dev
} -result nfet_01v8
