# Unit tests of the loop study's strategy (d) figures, and equation (10) against its loop bench

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]
source [file join $root tools loopstudy.tcl]

proc loopd_near {value want tolerance} {
    expr {abs($value / $want - 1) < $tolerance}
}

# One operating point of the (d) macromodel with round figures
set loopd_p {i2 1e-6 vn1 0.6 ip2 0 rs 1e6 rok 2e5 ik1 1.2e-6 va1 65 mf 0.5 ck 10e-12}
set loopd_op {n1_v 0.6 n2_v 1.3 x_v 1.5 nut_v 0.034 kb 1.0 ibk 1.0 ib1_a 0.34e-6 fold_a 0.5e-6
    gmp_s 1e-3 gds_s 1e-5 cgg_f 4e-13 ipass_a 1e-4 rscale 1.0 vin 1.8}

# Hand values: M9 at 1 uA, 0.2 uA in Rs, so MK1 carries 1.0 uA with gm 1 uA / 34 mV,
# gmk1 = 1/(1 Mohm + 34 kohm), R2 = 0.5 V / 0.8 uA
test loopd-eaf-hand {the EAF figures of one operating point match the hand values} -body {
    set f [loopstudy::eaf_figures $loopd_p $loopd_op]
    list [loopd_near [dict get $f i9] 1e-6 1e-6] [loopd_near [dict get $f i_mk1] 1.0e-6 1e-6] \
        [loopd_near [dict get $f gmk1] [expr {1.0 / 1.034e6}] 1e-4] \
        [loopd_near [dict get $f gain_k] [expr {2e5 / 1.034e6}] 1e-4] \
        [loopd_near [dict get $f r2] 625e3 1e-4] [loopd_near [dict get $f gm1] 5e-6 1e-6]
} -result {1 1 1 1 1 1}

test loopd-eaf-missing {an operating point without x fails} -body {
    loopstudy::eaf_figures $loopd_p [dict remove $loopd_op x_v]
} -returnCodes error -match glob -result {*holds no x_v*}

test loopd-eaf-off {an MK1 left without current fails} -body {
    loopstudy::eaf_figures $loopd_p [dict replace $loopd_op x_v 2.6]
} -returnCodes error -match glob -result {*MK1 carries no current*}

# Equation (10): 5 uS x 1 mS x 10 kohm x (200/480) / (2 pi x 10 pF x 0.2) = 1.658 MHz
test loopd-eq10-hand {equation (10) gives the hand value} -body {
    set f [dict create gm1 5e-6 gmp 1e-3 rop 1e4 gain_k 0.2]
    loopd_near [loopstudy::equation10 {ck 10e-12} $f] 1.6579 1e-3
} -result 1

test loopd-eq10-no-gain {equation (10) without an EAF gain fails} -body {
    loopstudy::equation10 {ck 10e-12} {gm1 5e-6 gmp 1e-3 rop 1e4 gain_k 0}
} -returnCodes error -match glob -result {*needs Ck and an EAF gain*}

test loopd-spread-orders {the spread is the same in both orders} -body {
    list [loopstudy::spread 2.5 1.0] [loopstudy::spread 1.0 2.5]
} -result {2.5 2.5}

test loopd-spread-garbled {a spread of a zero or a word fails} -body {
    list [catch {loopstudy::spread 0 1.0}] [catch {loopstudy::spread abc 1.0}]
} -result {1 1}

# Shares of VIN ripple on n2
test loopd-share-measured {a measured load gives its own share} -body {
    set shares {tt {0 {share 0.95} 5m {share 0.98}}}
    list [loopstudy::share_at $shares tt 0] [loopstudy::share_at $shares tt 5m]
} -result {0.95 0.98}

test loopd-share-between {a load between takes the smaller share, in either order} -body {
    list [loopstudy::share_at {tt {0 {share 0.95} 5m {share 0.98}}} tt 1m] \
        [loopstudy::share_at {tt {5m {share 0.98} 0 {share 0.95}}} tt 1m] \
        [loopstudy::share_at {tt {0 {share 0.98} 5m {share 0.95}}} tt 1m] \
        [loopstudy::share_at {tt {5m {share 0.95} 0 {share 0.98}}} tt 1m]
} -result {0.95 0.95 0.95 0.95}

test loopd-share-corner {a corner without a measured share fails} -body {
    loopstudy::share_at {tt {0 {share 0.95}}} ss_cold 0
} -returnCodes error -match glob -result {*no share was measured at ss_cold*}

test loopd-share-limit {a share of 1.2 passes and one just above fails, as does zero} -body {
    set good [dict get [loopstudy::share_figures {share 1.2 n1_v 0.6 n2_v 1.3} x] share]
    list $good [catch {loopstudy::share_figures {share 1.2001 n1_v 0.6 n2_v 1.3} x}] \
        [catch {loopstudy::share_figures {share 0 n1_v 0.6 n2_v 1.3} x}]
} -result {1.2 1 1}

test loopd-share-missing {a second-stage run without n2 fails} -body {
    loopstudy::share_figures {share 0.95 n1_v 0.6} here
} -returnCodes error -match glob -result {*printed no n2_v in here*}

test loopd-variants-garbled {a change that is not name=value fails} -body {
    loopstudy::variants [file join $root xschem study ldo_d.spice] {ck=2p rk} [file join [mat::outdir loopd] v.spice]
} -returnCodes error -match glob -result {*cannot read the change 'rk'*}

test loopd-parameters-d {the (d) strategy reads the defaults of its own macromodel and its values} -body {
    set p [loopstudy::parameters [file join $root xschem study ldo_d.spice]]
    list [dict exists $p rs] [dict exists $p va2] [expr {[dict get $p ck] == 12e-12}]
} -result {1 0 1}

test loopd-parameters-none {a strategy file without a macromodel instance fails} -body {
    set path [file join [mat::outdir loopd] none.spice]
    spicerun::write_text $path "* nothing\n.subckt ldo a b\n.ends\n"
    loopstudy::parameters $path
} -returnCodes error -match glob -result {*instantiates no ldo_macro*}

# Equation (10) on the chosen strategy at tt against its loop bench
set loopd_failed [catch {loopstudy::equation10_checks [mat::outdir loopd_eq10]} loopd_checks]

proc loopd_check {load} {
    if {$::loopd_failed} {
        error "the equation (10) runs failed: $::loopd_checks"
    }
    set check [dict get $::loopd_checks $load]
    loopstudy::agrees [dict get $check hand] [dict get $check simulated] 0.4
}

test loopd-eq10-zero {the zero-load crossover of (d) lies within 40 % of equation (10)} -body {
    loopd_check 0
} -result 1

test loopd-eq10-full {the 5 mA crossover of (d) lies within 40 % of equation (10)} -body {
    loopd_check 5m
} -result 1

# Budget: 1.5 + 1.2 + 2.5 + 1.6 + 0.034/150k + 4.0001 uA mirrored, plus the divider, R2 and MF
test loopd-budget-hand {the (d) budget adds up to the hand totals} -body {
    set p {ifold 0.6e-6 ip2 2e-6 ik1 1.6e-6 rt1 150e3 igs 4e-6 itr 0.05e-9}
    set total 0
    set mirrored 0
    foreach {branch current from_ibias} [loopstudy::budget_d $p {i_r2 0.5e-6 imf 1e-6}] {
        set total [expr {$total + $current}]
        if {$from_ibias} {
            set mirrored [expr {$mirrored + $current}]
        }
    }
    list [loopd_near $mirrored [expr {1.5 + 1.2 + 2.5 + 1.6 + 0.0336 / 0.15 + 4.0001}] 1e-6] \
        [loopd_near $total [expr {$mirrored + 2.5 + 0.5 + 1.0}] 1e-6]
} -result {1 1}
