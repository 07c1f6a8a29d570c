# Unit tests of mat::mirror: refusals just past each limit, acceptance just inside, arrangements

namespace import -force ::tcltest::test

proc mirror_args {name args} {
    set base [list -name $name -dev nfet_01v8 -ratio {1 2} -l 0.5 -w 1]
    return [concat $base $args]
}

proc mirror_drawn {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

proc mirror_text {result} {
    set f [open [dict get $result spice]]
    set text [read $f]
    close $f
    return $text
}

test mirror-option-unknown {an unknown option is refused by name} -body {
    mat::mirror {*}[mirror_args mu1 -nf 2]
} -returnCodes error -match glob -result {*unknown option '-nf'*}

test mirror-option-l {a missing -l is refused} -body {
    mat::mirror -name mu2 -dev nfet_01v8 -ratio {1 2}
} -returnCodes error -match glob -result {*-l is required*}

test mirror-dev-nokit {a device the kit lacks is refused} -body {
    mat::mirror {*}[mirror_args mk1 -dev nokit]
} -returnCodes error -match glob -result {*-dev nokit is not a device of the kit*}

test mirror-dev-thick {a kit device that is not a 1.8 V MOS is refused} -body {
    mat::mirror {*}[mirror_args mk2 -dev pfet_g5v0d10v5]
} -returnCodes error -match glob -result {*-dev pfet_g5v0d10v5 is not a 1.8 V MOS*}

test mirror-w-past {W one grid step below the kit minimum is refused} -body {
    mat::mirror {*}[mirror_args mw1 -w 0.415]
} -returnCodes error -match glob -result {*-w 0.415 is below the kit minimum of 0.42*}

test mirror-w-inside {W at the kit minimum is drawn} -body {
    dict get [mat::mirror {*}[mirror_args mw2 -w 0.42]] finger_w
} -result 0.42

test mirror-l-past {L one grid step below the kit minimum is refused} -body {
    mat::mirror {*}[mirror_args ml1 -l 0.145]
} -returnCodes error -match glob -result {*-l 0.145 is below the kit minimum of 0.15*}

test mirror-l-inside {L at the kit minimum is drawn} -body {
    dict get [mat::mirror {*}[mirror_args ml2 -l 0.15]] l
} -result 0.15

test mirror-w-wide-past {W just past the latch-up limit of the taps is refused} -body {
    mat::mirror {*}[mirror_args mw3 -w 12.705]
} -returnCodes error -match glob -result {*-w 12.705 is wider than 12.7 um*}

test mirror-w-wide-inside {W at the latch-up limit is drawn} -body {
    dict get [mat::mirror {*}[mirror_args mw4 -w 12.7]] w
} -result 12.7

test mirror-ratio-empty {an empty ratio is refused by name} -body {
    mat::mirror {*}[mirror_args mr1 -ratio {}]
} -returnCodes error -match glob -result {*-ratio must be a list of positive whole numbers*}

test mirror-ratio-zero {a zero in the ratio is refused} -body {
    mat::mirror {*}[mirror_args mr2 -ratio {1 0}]
} -returnCodes error -match glob -result {*-ratio must be a list of positive whole numbers*}

test mirror-ratio-fraction {a fraction in the ratio is refused} -body {
    mat::mirror {*}[mirror_args mr3 -ratio {1 1.5}]
} -returnCodes error -match glob -result {*-ratio must be a list of positive whole numbers*}

test mirror-ratio-one {a reference alone is refused} -body {
    mat::mirror {*}[mirror_args mr4 -ratio {3}]
} -returnCodes error -match glob -result {*-ratio {3} needs a reference and at least one output*}

test mirror-split-past {odd counts whose half-width finger is below the kit minimum are refused by -ratio} -body {
    mat::mirror {*}[mirror_args ms1 -ratio {1 4} -w 0.83 -centroid]
} -returnCodes error -match glob -result {*-ratio {1 4} has odd counts*0.415 um, below the kit minimum of 0.42*}

test mirror-split-inside {odd counts split into fingers at the kit minimum are drawn} -body {
    set r [mat::mirror {*}[mirror_args ms2 -ratio {1 4} -w 0.84 -centroid]]
    list [dict get $r split] [dict get $r finger_w] [mat::centroid_mismatch $r]
} -result {1 0.42 {}}

test mirror-split-grid {odd counts with a W of an odd number of grid steps are refused by -ratio} -body {
    mat::mirror {*}[mirror_args ms3 -ratio {1 4} -w 1.005 -centroid]
} -returnCodes error -match glob -result {*-ratio {1 4} has odd counts*off the 0.005 um grid*}

test mirror-split-even {even counts on two rows are not split} -body {
    set r [mat::mirror {*}[mirror_args ms4 -ratio {2 4} -centroid]]
    list [dict get $r split] [dict get $r finger_w] [mat::centroid_mismatch $r]
} -result {0 1.0 {}}

test mirror-split-row {odd counts in one row are not split} -body {
    dict get [mat::mirror {*}[mirror_args ms5 -ratio {1 4} -w 0.84]] split
} -result 0

test mirror-nothing-drawn {no cell is left after a refusal} -body {
    catch {mat::mirror {*}[mirror_args mn1 -w 0.2]}
    catch {mat::mirror {*}[mirror_args mn2 -ratio {1 3} -w 0.6 -centroid]}
    list [mirror_drawn mn1] [mirror_drawn mn2]
} -result {0 0}

test mirror-ports {the ports are labelled in the SPICE order} -body {
    dict keys [dict get [mat::mirror {*}[mirror_args mp1 -ratio {1 2 3}]] ports]
} -result {D0 D1 D2 G S B}

test mirror-spice-split {the SPICE view counts half-width fingers and four dummies} -body {
    set text [mirror_text [mat::mirror {*}[mirror_args mp2 -ratio {1 4} -l 2 -centroid]]]
    list [regexp {\.subckt mp2 D0 D1 G S B} $text] \
        [regexp {XM0 D0 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2\n} $text] \
        [regexp {XM1 D1 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8\n} $text] \
        [regexp {XDUM B B B B sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4\n} $text]
} -result {1 1 1 1}

test mirror-spice-row {one row has whole units and two dummies} -body {
    set text [mirror_text [mat::mirror {*}[mirror_args mp3 -ratio {1 4} -dev pfet_01v8]]]
    list [regexp {XM0 D0 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1\n} $text] \
        [regexp {XM1 D1 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4\n} $text] \
        [regexp {XDUM B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2\n} $text]
} -result {1 1 1}

test mirror-centroid-example {{1 4} -centroid puts the reference on the output's centroid} -body {
    set r [mat::mirror -name mc1 -dev pfet_01v8 -ratio {1 4} -l 2 -centroid]
    list [dict get $r common_centroid] [mat::centroid_mismatch $r] [dict get $r rows]
} -result {1 {} {{1 1 0 1 1} {1 1 0 1 1}}}

test mirror-centroid-three {three devices with odd counts share one centroid} -body {
    mat::centroid_mismatch [mat::mirror {*}[mirror_args mc2 -ratio {1 2 3} -centroid]]
} -result {}

test mirror-row-symmetric {one row reads the same backwards when at most one count is odd} -body {
    dict get [mat::mirror {*}[mirror_args mc3 -ratio {1 4}]] rows
} -result {{1 1 0 1 1}}

test mirror-row-spread {two odd counts in one row cannot share a centroid} -body {
    set r [mat::mirror {*}[mirror_args mc4 -ratio {1 2 3}]]
    set c [dict get $r centroids]
    list [dict get $r common_centroid] [expr {abs([lindex [dict get $c M0] 0] - [lindex [dict get $c M2] 0]) > 0.1}]
} -result {0 1}

test mirror-arrange-symmetric {mirror pairs from the ends go to the device furthest behind its share} -body {
    list [mat::row_symmetric {1 4}] [mat::row_symmetric {4 1}] [mat::row_symmetric {2 4}] \
        [mat::row_symmetric {1 2 3}]
} -result {{1 1 0 1 1} {0 0 1 0 0} {1 0 1 1 0 1} {}}

test mirror-arrange-spread {places fill from the centre with the device furthest behind} -body {
    list [mat::row_spread {1 2}] [mat::row_spread {2 1}] [mat::row_spread {1 1 1}]
} -result {{1 0 1} {0 0 1} {2 0 1}}

test mirror-arrange-counts {every arrangement holds each device's count} -body {
    set bad {}
    foreach counts {{1 4} {2 7 3 4} {5 3 1} {8 1} {1 1 1 1}} {
        foreach row [list [mat::row_spread $counts] [mat::row_symmetric [lmap n $counts {expr {2 * $n}}]]] {
            set k 0
            foreach n $counts {
                set got [llength [lsearch -all $row $k]]
                if {$got != $n && $got != 2 * $n} {
                    lappend bad "$counts: device $k has $got"
                }
                incr k
            }
        }
    }
    set bad
} -result {}
