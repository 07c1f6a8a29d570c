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

test mirror-step-n {odd counts whose half-width NMOS finger is off the generator's step are refused by -w} -body {
    mat::mirror -name mt1 -dev nfet_01v8 -ratio {7 1} -l 2.06 -w 6.83 -centroid
} -returnCodes error -result {mat::mirror: -ratio {7 1} has odd counts, so each unit would split into two fingers of 3.415 um, which is off the 0.01 um step of the kit's device generator, and the nearest -w values that work are 6.82 and 6.84 um}

test mirror-step-p {odd counts whose half-width PMOS finger is off the generator's step are refused by -w} -body {
    mat::mirror -name mt2 -dev pfet_01v8 -ratio {1 3} -l 1 -w 2.51 -centroid
} -returnCodes error -match glob -result {*-ratio {1 3} has odd counts*two fingers of 1.255 um*off the 0.01 um step*nearest -w values that work are 2.5 and 2.52 um}

test mirror-step-plvt {three low-threshold PMOS devices with odd counts are refused the same way} -body {
    mat::mirror -name mt3 -dev pfet_01v8_lvt -ratio {3 5 1} -l 0.35 -w 1.23 -centroid
} -returnCodes error -match glob -result {*-ratio {3 5 1} has odd counts*two fingers of 0.615 um*nearest -w values that work are 1.22 and 1.24 um}

test mirror-step-grid {a half width off the grid names the one nearest -w that works} -body {
    mat::mirror {*}[mirror_args mt4 -ratio {1 4} -w 1.005 -centroid]
} -returnCodes error -match glob -result {*-ratio {1 4} has odd counts*off the 0.005 um grid, and the nearest -w that works is 1 um}

test mirror-step-row {a whole-width finger off the generator's step is refused in one row} -body {
    mat::mirror {*}[mirror_args mt5 -ratio {1 4} -w 1.005]
} -returnCodes error -result {mat::mirror: -w 1.005 is off the 0.01 um step of the kit's device generator, and the nearest -w values that work are 1 and 1.01 um}

test mirror-step-even {a whole-width finger off the generator's step is refused on two rows} -body {
    mat::mirror {*}[mirror_args mt6 -dev pfet_01v8 -ratio {2 4} -w 1.005 -centroid]
} -returnCodes error -match glob -result {*-w 1.005 is off the 0.01 um step*nearest -w values that work are 1 and 1.01 um}

test mirror-step-nothing-drawn {no mirror or unit cell is left after a refusal for the step} -body {
    set before [lsort [cellname list allcells]]
    catch {mat::mirror -name mt7 -dev nfet_01v8 -ratio {7 1} -l 2.06 -w 6.83 -centroid}
    catch {mat::mirror -name mt8 -dev pfet_01v8 -ratio {1 3} -l 1 -w 1.005}
    list [mirror_drawn mt7] [mirror_drawn mt8] [expr {[lsort [cellname list allcells]] eq $before}]
} -result {0 0 1}

test mirror-step-n-inside {odd counts whose half-width NMOS finger is on the step are drawn} -body {
    set r [mat::mirror -name mt9 -dev nfet_01v8 -ratio {7 1} -l 2.06 -w 6.84 -centroid]
    set text [mirror_text $r]
    list [dict get $r split] [dict get $r finger_w] [mat::centroid_mismatch $r] \
        [regexp {XM0 D0 G S B sky130_fd_pr__nfet_01v8 w=3.42 l=2.06 m=14\n} $text] \
        [regexp {XM1 D1 G S B sky130_fd_pr__nfet_01v8 w=3.42 l=2.06 m=2\n} $text] \
        [regexp {XDUM B B B B sky130_fd_pr__nfet_01v8 w=3.42 l=2.06 m=4\n} $text]
} -result {1 3.42 {} 1 1 1}

test mirror-step-n-even {even counts keep a W whose half is off the step whole} -body {
    set r [mat::mirror -name mt10 -dev nfet_01v8 -ratio {14 2} -l 2.06 -w 6.83 -centroid]
    list [dict get $r split] [dict get $r finger_w] [mat::centroid_mismatch $r]
} -result {0 6.83 {}}

test mirror-step-n-row {odd counts in one row keep a W whose half is off the step whole} -body {
    set r [mat::mirror -name mt11 -dev nfet_01v8 -ratio {7 1} -l 2.06 -w 6.83]
    list [dict get $r split] [dict get $r finger_w]
} -result {0 6.83}

test mirror-step-p-inside {odd counts whose half-width PMOS finger is on the step are drawn} -body {
    set r [mat::mirror -name mt12 -dev pfet_01v8 -ratio {1 3} -l 1 -w 2.52 -centroid]
    list [dict get $r split] [dict get $r finger_w] [mat::centroid_mismatch $r]
} -result {1 1.26 {}}

test mirror-step-p-even {even PMOS counts keep a W whose half is off the step whole} -body {
    set r [mat::mirror -name mt13 -dev pfet_01v8_lvt -ratio {2 6} -l 1 -w 2.51 -centroid]
    list [dict get $r split] [dict get $r finger_w] [mat::centroid_mismatch $r]
} -result {0 2.51 {}}

test mirror-mos-cell-message {a kit device that reads back with another W is named in the refusal} -body {
    mat::mos_cell nfet_01v8 {w 1.005 l 0.5 m 1 nf 1 guard 0 min_allc 0 topc 1 botc 0}
} -returnCodes error -match glob -result {mat: the nfet_01v8 cell sky130_fd_pr__nfet_01v8_* reads back with gates 1.01 um wide, not 1.005 um}

test mirror-nothing-drawn {no cell is left after a refusal} -body {
    catch {mat::mirror {*}[mirror_args mn1 -w 0.2]}
    catch {mat::mirror {*}[mirror_args mn2 -ratio {1 3} -w 0.6 -centroid]}
    list [mirror_drawn mn1] [mirror_drawn mn2]
} -result {0 0}

# L of the reference as the result and its SPICE view give it
proc mirror_length {result} {
    if {![regexp {\nXM0 [^\n]* l=(\S+) } [mirror_text $result] -> l]} {
        error "no device M0 in [dict get $result spice]"
    }
    return [list [dict get $result l] $l]
}

test mirror-l-step-n {an NMOS L just off the generator's step is refused with the nearest values} -body {
    mat::mirror {*}[mirror_args mst1 -l 0.505]
} -returnCodes error -result {mat::mirror: -l 0.505 is off the 0.01 um step of the kit's device generator, and the nearest -l values that work are 0.5 and 0.51 um}

test mirror-l-step-n-inside {the NMOS L on the step either side is drawn} -body {
    list [mirror_length [mat::mirror {*}[mirror_args mst2 -l 0.5]]] \
        [mirror_length [mat::mirror {*}[mirror_args mst3 -l 0.51]]]
} -result {{0.5 0.5} {0.51 0.51}}

test mirror-l-step-p {a PMOS L just off the generator's step is refused with the nearest values} -body {
    mat::mirror {*}[mirror_args mst4 -dev pfet_01v8_hvt -l 1.005 -centroid]
} -returnCodes error -result {mat::mirror: -l 1.005 is off the 0.01 um step of the kit's device generator, and the nearest -l values that work are 1 and 1.01 um}

test mirror-l-step-p-inside {the PMOS L on the step either side is drawn} -body {
    list [mirror_length [mat::mirror {*}[mirror_args mst5 -dev pfet_01v8_hvt -l 1 -centroid]]] \
        [mirror_length [mat::mirror {*}[mirror_args mst6 -dev pfet_01v8_hvt -l 1.01 -centroid]]]
} -result {{1.0 1} {1.01 1.01}}

test mirror-l-step-nothing-drawn {no mirror or unit cell is left after a refusal for the L step} -body {
    set before [lsort [cellname list allcells]]
    catch {mat::mirror {*}[mirror_args mst7 -l 0.505]}
    list [mirror_drawn mst7] [expr {[lsort [cellname list allcells]] eq $before}]
} -result {0 1}

test mirror-mos-cell-length {a kit device that reads back with another L is named in the refusal} -body {
    set messages {}
    foreach {dev nf} {nfet_01v8 1 pfet_01v8 3} {
        catch {mat::mos_cell $dev [list w 1 l 0.505 m 1 nf $nf guard 0 min_allc 0 topc 1 botc 0]} message
        lappend messages [string match "mat: the $dev cell sky130_fd_pr__${dev}_* reads back with gates 0.51 um long, not 0.505 um" $message]
    }
    set messages
} -result {1 1}

test mirror-ratio-hex {a hex count in the ratio is refused by name} -body {
    mat::mirror {*}[mirror_args mcn1 -ratio {1 0x2}]
} -returnCodes error -result {mat::mirror: -ratio must be a list of positive whole numbers in decimal digits such as {1 4}, got '1 0x2'}

test mirror-ratio-space {a count with a leading space in the ratio is refused by name} -body {
    mat::mirror {*}[mirror_args mcn2 -ratio [list 1 " 2"]]
} -returnCodes error -result {mat::mirror: -ratio must be a list of positive whole numbers in decimal digits such as {1 4}, got '1 { 2}'}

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
