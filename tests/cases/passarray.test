# Unit tests of mat::passarray: refusals, the strap limit and a hand check of the sizing

namespace import -force ::tcltest::test

proc pass_args {name args} {
    set base [dict create -name $name -dev pfet_01v8 -w 2 -nf 16 -l 0.18 -imax 1m]
    return [dict merge $base $args]
}

test pass-option-unknown {an unknown option is refused by name} -body {
    mat::passarray {*}[pass_args qu1] -rows 2
} -returnCodes error -match glob -result {*unknown option '-rows'*}

test pass-option-name {a missing -name is refused} -body {
    mat::passarray -dev pfet_01v8 -w 2 -nf 16 -imax 1m
} -returnCodes error -match glob -result {*-name is required*}

test pass-option-imax {a missing -imax is refused} -body {
    mat::passarray -name qi0 -dev pfet_01v8 -w 2 -nf 16
} -returnCodes error -match glob -result {*-imax is required*}

test pass-dev-nokit {a device the kit lacks is refused} -body {
    mat::passarray {*}[pass_args qk1 -dev nokit]
} -returnCodes error -match glob -result {*-dev nokit is not a device of the kit*}

test pass-w-kit-past {W below the kit minimum is refused} -body {
    mat::passarray {*}[pass_args qw1 -w 0.415]
} -returnCodes error -match glob -result {*-w 0.415 is below the kit minimum*}

test pass-w-strap-past {W one grid step below the strap minimum is refused} -body {
    mat::passarray {*}[pass_args qw2 -w 1.035 -nf 3 -imax 10u]
} -returnCodes error -match glob -result {*-w 1.035 is below 1.04 um*}

test pass-w-strap-inside {W at the strap minimum is drawn} -body {
    dict get [mat::passarray {*}[pass_args qw3 -w 1.04 -nf 3 -imax 10u]] w
} -result 1.04

test pass-l-past {L one grid step below the kit minimum is refused} -body {
    mat::passarray {*}[pass_args ql1 -l 0.145]
} -returnCodes error -match glob -result {*-l 0.145 is below the kit minimum of 0.15*}

test pass-l-default {L defaults to the kit minimum} -body {
    dict get [mat::passarray -name ql2 -dev pfet_01v8 -w 2 -nf 16 -imax 1m] l
} -result 0.15

# W and L of the device as the result and its SPICE view give them
proc pass_sizes {result} {
    set f [open [dict get $result spice]]
    set text [read $f]
    close $f
    if {![regexp {\nXMP [^\n]* w=(\S+) l=(\S+) } $text -> w l]} {
        error "no device MP in [dict get $result spice]"
    }
    return [list [dict get $result w] [dict get $result l] $w $l]
}

test pass-w-step-p {a PMOS W just off the generator's step is refused with the nearest values} -body {
    mat::passarray {*}[pass_args qst1 -w 2.005 -imax 0.1m]
} -returnCodes error -result {mat::passarray: -w 2.005 is off the 0.01 um step of the kit's device generator, and the nearest -w values that work are 2 and 2.01 um}

test pass-w-step-p-inside {the PMOS W on the step either side is drawn} -body {
    list [pass_sizes [mat::passarray {*}[pass_args qst2 -w 2 -imax 0.1m]]] \
        [pass_sizes [mat::passarray {*}[pass_args qst3 -w 2.01 -imax 0.1m]]]
} -result {{2.0 0.18 2 0.18} {2.01 0.18 2.01 0.18}}

test pass-w-step-n {an NMOS W just off the generator's step is refused with the nearest values} -body {
    mat::passarray {*}[pass_args qst4 -dev nfet_01v8 -w 3.005 -nf 12]
} -returnCodes error -result {mat::passarray: -w 3.005 is off the 0.01 um step of the kit's device generator, and the nearest -w values that work are 3 and 3.01 um}

test pass-w-step-n-inside {the NMOS W on the step either side is drawn} -body {
    list [pass_sizes [mat::passarray {*}[pass_args qst5 -dev nfet_01v8 -w 3 -nf 12]]] \
        [pass_sizes [mat::passarray {*}[pass_args qst6 -dev nfet_01v8 -w 3.01 -nf 12]]]
} -result {{3.0 0.18 3 0.18} {3.01 0.18 3.01 0.18}}

test pass-l-step-p {a PMOS L just off the generator's step is refused with the nearest values} -body {
    mat::passarray {*}[pass_args qst7 -l 0.185]
} -returnCodes error -result {mat::passarray: -l 0.185 is off the 0.01 um step of the kit's device generator, and the nearest -l values that work are 0.18 and 0.19 um}

test pass-l-step-p-inside {the PMOS L on the step either side is drawn} -body {
    list [pass_sizes [mat::passarray {*}[pass_args qst8 -l 0.18]]] \
        [pass_sizes [mat::passarray {*}[pass_args qst9 -l 0.19]]]
} -result {{2.0 0.18 2 0.18} {2.0 0.19 2 0.19}}

test pass-l-step-n {an NMOS L just off the generator's step is refused with the nearest values} -body {
    mat::passarray {*}[pass_args qst10 -dev nfet_01v8 -w 3 -nf 12 -l 0.505]
} -returnCodes error -result {mat::passarray: -l 0.505 is off the 0.01 um step of the kit's device generator, and the nearest -l values that work are 0.5 and 0.51 um}

test pass-l-step-n-inside {the NMOS L on the step either side is drawn} -body {
    list [pass_sizes [mat::passarray {*}[pass_args qst11 -dev nfet_01v8 -w 3 -nf 12 -l 0.5]]] \
        [pass_sizes [mat::passarray {*}[pass_args qst12 -dev nfet_01v8 -w 3 -nf 12 -l 0.51]]]
} -result {{3.0 0.5 3 0.5} {3.0 0.51 3 0.51}}

test pass-step-nothing-drawn {no array or device cell is left after a refusal for the step} -body {
    set before [lsort [cellname list allcells]]
    catch {mat::passarray {*}[pass_args qst13 -w 2.005 -imax 0.1m]}
    catch {mat::passarray {*}[pass_args qst14 -l 0.185]}
    list [expr {[cellname list exists qst13] ni {0 {}}}] [expr {[cellname list exists qst14] ni {0 {}}}] \
        [expr {[lsort [cellname list allcells]] eq $before}]
} -result {0 0 1}

test pass-nf-hex {a hex finger count is refused by name} -body {
    mat::passarray {*}[pass_args qcn1 -nf 0x10]
} -returnCodes error -result {mat::passarray: -nf must be a positive whole number in decimal digits, got '0x10'}

test pass-nf-space {a finger count with a leading space is refused by name} -body {
    mat::passarray {*}[pass_args qcn2 -nf " 16"]
} -returnCodes error -result {mat::passarray: -nf must be a positive whole number in decimal digits, got ' 16'}

test pass-imax-garbled {a current that is not a number is refused by name} -body {
    mat::passarray {*}[pass_args qi1 -imax 5x]
} -returnCodes error -match glob -result {*-imax must be a positive current*'5x'*}

test pass-imax-zero {zero current is refused} -body {
    mat::passarray {*}[pass_args qi2 -imax 0]
} -returnCodes error -match glob -result {*-imax must be a positive current*}

test pass-imax-past {a current just past the strap limit is refused} -body {
    mat::passarray {*}[pass_args qi3 -imax 1.32m]
} -returnCodes error -match glob -result {*-imax 1.32m *}

test pass-imax-inside {a current just inside the strap limit is drawn} -body {
    set r [mat::passarray {*}[pass_args qi4 -imax 1.3m]]
    expr {[dict get $r straps imax_limit_ma] > 1.3 && [dict get $r straps imax_limit_ma] < 1.32}
} -result 1

test pass-nf-narrow {too few fingers for two stripes are refused by name} -body {
    mat::passarray {*}[pass_args qn1 -w 1.04 -nf 2 -imax 10u]
} -returnCodes error -match glob -result {*-nf 2 gives no row*}

# The two counts that a refusal names, then the fingers that the
# planner's rows hold for each of them
proc pass_neighbours {name args} {
    set options [pass_args $name {*}$args]
    if {![catch {mat::passarray {*}$options} message]} {
        error "-nf [dict get $options -nf] was drawn"
    }
    if {![regexp {gives no usable row arrangement,.* are -nf (\d+) and -nf (\d+)$} $message -> below above]} {
        error "not a row arrangement refusal with two counts: $message"
    }
    set result [list $below $above]
    foreach nf [list $below $above] {
        set plan [mat::passarray::plan test [dict get $options -dev] [dict get $options -w] \
            [dict get $options -l] $nf [mat::si_value [dict get $options -imax]]]
        lappend result [expr {[dict get $plan rows] * [dict get $plan fingers_per_row]}]
    }
    return $result
}

# With 1 um gates the finger pitch is 1.29 um, so a row holds 2 to 19
# fingers.  One finger leaves 1.52 um, short of the 1.56 um of two
# stripes, and 20 fingers are 25.8 um long.  A prime count of 23 or more
# then has no divisor in range, and both of its even neighbours have one.
test pass-nf-prime-rows {prime counts without a usable row are refused with the counts on either side} -body {
    set result {}
    foreach nf {23 53 89 101 107} {
        lappend result $nf {*}[pass_neighbours qn2 -nf $nf -l 1 -imax 0.5m]
    }
    set result
} -result {23 22 24 22 24 53 52 54 52 54 89 88 90 88 90 101 100 102 100 102 107 106 108 106 108}

test pass-nf-prime-message {the refusal gives the range of usable rows} -body {
    mat::passarray {*}[pass_args qn3 -nf 53 -l 1 -imax 0.5m]
} -returnCodes error -match glob -result {mat::passarray: -nf 53 gives no usable row arrangement, as no divisor of 53 gives a row of 2 to 19 fingers (*at most 25 um long).*}

# At the kit minimum gate a row holds 3 to 52 fingers, so 23 fits one
# row and 53 is the first refused prime
test pass-nf-prime-short-gate {a prime past the longest row is refused at the kit minimum gate} -body {
    pass_neighbours qn4 -nf 53 -l 0.15 -imax 1m
} -result {52 54 52 54}

test pass-nf-23-short-gate {23 fingers draw as one row at the kit minimum gate} -body {
    set r [mat::passarray {*}[pass_args qn5 -nf 23 -l 0.15 -imax 1m]]
    list [dict get $r rows] [dict get $r fingers_per_row]
} -result {1 23}

test pass-nf-neighbour-draws {a neighbour that the refusal names is drawn} -body {
    set r [mat::passarray {*}[pass_args qn6 -nf 24 -l 1 -imax 0.5m]]
    list [dict get $r nf] [expr {[dict get $r rows] * [dict get $r fingers_per_row]}]
} -result {24 24}

# The straps of 22 fingers carry 1.80 mA at this size and those of 24
# carry 1.97 mA, so at 1.85 mA only the larger neighbour draws
test pass-nf-neighbour-current {a neighbour that cannot carry the current is passed over} -body {
    set refused [catch {mat::passarray::plan test pfet_01v8 2 1 22 1.85e-3} message]
    set plan [mat::passarray::plan test pfet_01v8 2 1 24 1.85e-3]
    list $refused [string match {*-imax 1.85m exceeds*} $message] \
        [expr {[dict get $plan rows] * [dict get $plan fingers_per_row]}] \
        [catch {mat::passarray {*}[pass_args qn7 -nf 23 -l 1 -imax 1.85m]} message] \
        [string match {*gives no usable row arrangement,*The nearest count that draws at this -w, -l and -imax is -nf 24, as no smaller count does} $message]
} -result {1 1 24 1 1}

test pass-nf-narrow-one {one long finger too narrow for both stripes gets the stripe refusal} -body {
    mat::passarray {*}[pass_args qn8 -nf 1 -l 1 -imax 10u]
} -returnCodes error -result {mat::passarray: -nf 1 gives no row of fingers wide enough for a source and a drain stripe (1.56 um)}

test pass-nf-nothing-drawn {no cell is left after a row arrangement refusal} -body {
    catch {mat::passarray {*}[pass_args qn9 -nf 53 -l 1 -imax 0.5m]} message
    list [string match {*gives no usable row arrangement*} $message] \
        [expr {[cellname list exists qn9] ni {0 {}}}]
} -result {1 0}

test pass-limit-via1 {the via1 stacks are named when they are the weaker straps} -body {
    mat::passarray {*}[pass_args qv1 -w 1.04 -nf 3 -imax 1m]
} -returnCodes error -match glob -result {*that the via1 column straps*}

test pass-limit-met1 {the metal1 columns are named when they are the weaker straps} -body {
    mat::passarray {*}[pass_args qv2 -w 7 -nf 80 -imax 40m]
} -returnCodes error -match glob -result {*that the met1 column straps*}

test pass-nothing-drawn {no cell is left after a refusal} -body {
    catch {mat::passarray {*}[pass_args qr1 -imax 9]}
    expr {[cellname list exists qr1] ni {0 {}}}
} -result 0

test pass-ports {the ports come in the SPICE order} -body {
    dict keys [dict get [mat::passarray {*}[pass_args qp1]] ports]
} -result {D G S B}

# Hand check of the LDO case at 5 mA.  From the kit's technology LEF at
# 90 C: met3 6.8 mA/um, via 0.29 mA, via2 0.48 mA.  Black's equation with
# Ea 0.9 eV and n 2 from 90 C to 125 C gives 0.2825.  Per column
# (two fingers of 80) 0.125 mA needs 0.125 / (0.29 * 0.2825) = 1.53, so
# two via1 cuts.  Each of the two rows carries 2.5 mA into one stripe,
# 2.5 / (0.48 * 0.2825) = 18.4, so 19 via2 cuts.  The bars and the single
# stripe of each net carry 5 mA: 5 / (6.8 * 0.2825) = 2.603 um.
test pass-hand-ldo {strap sizing of the LDO pass array at 5 mA} -body {
    set s [dict get [mat::passarray -name qh1 -dev pfet_01v8 -w 7 -nf 80 -l 0.18 -imax 5m] straps]
    list [dict get $s via1_needed] [dict get $s via2_needed] \
        [expr {[dict get $s m3_bar_um] >= 2.603 && [dict get $s m3_bar_um] < 2.603 * 1.05}] \
        [expr {[dict get $s m3_stripe_um] * [dict get $s m3_stripes_per_net] >= 2.603}] \
        [expr {abs([dict get $s column_ma] - 0.125) < 1e-9}]
} -result {2 19 1 1 1}

test pass-resistance-budget {the estimated strap resistance of the LDO case is within its share of 5 ohm} -body {
    set r [mat::passarray -name qh2 -dev pfet_01v8 -w 7 -nf 80 -l 0.18 -imax 5m]
    expr {[dict get $r strap_ohm] > 0.1 && [dict get $r strap_ohm] < 2.5}
} -result 1

# Hand check of strap_ohm for the LDO case, from the drawn geometry: 2 rows
# of 40 fingers (81 columns, 40.5 a net), rows 19.23 um long, 3.36 um
# straps, 10 via1 cuts a column, 24 via2 cuts a crossing, one 2.61 um
# stripe a net over 22.72 um, 2.61 um bars.  Per net, in ohms:
# metal1 0.125 * 1.75 / 0.23 / 40.5 = 0.0235, via1 4.5 / 405 = 0.0111,
# metal2 0.125 * 4.81 / 3.36 / 2 = 0.0894, via2 3.41 / 48 = 0.0710,
# metal3 stripe 0.047 * 11.36 / 2.61 = 0.2046, bar 0.047 * 9.62 / 2.61 = 0.1731.
# Both nets: 2 * 0.5727 = 1.145 ohm.
test pass-hand-resistance {strap_ohm of the LDO case against the hand figure} -body {
    set r [mat::passarray -name qh3 -dev pfet_01v8 -w 7 -nf 80 -l 0.18 -imax 5m]
    expr {abs([dict get $r strap_ohm] - 1.145) < 0.05}
} -result 1

# Hand check of contact_ohm for the LDO case.  The kit's Magic technology
# file gives 585 ohm a p-diffusion contact and 9.3 ohm an mcon.  A 7 um
# finger leaves 6.88 um of contact column, which holds 20 licon cuts at a
# 0.34 um pitch and 19 mcon cuts at 0.36 um.  Per net (29.25 + 0.49) / 40.5
# = 0.734 ohm, so 1.469 ohm for both.
test pass-hand-contacts {contact_ohm of the LDO case against the hand figure} -body {
    set r [mat::passarray -name qh4 -dev pfet_01v8 -w 7 -nf 80 -l 0.18 -imax 5m]
    list [expr {abs([dict get $r contact_ohm] - 1.469) < 0.02}] \
        [expr {abs([dict get $r path_ohm] - [dict get $r strap_ohm] - [dict get $r contact_ohm]) < 1e-9}]
} -result {1 1}

test rules-contact-missing {a contact type the technology file lacks fails} -body {
    mat::rules::contact_ohm nokit
} -returnCodes error -match glob -result {*gives no resistance for contact nokit*}

test rules-contact-file {a missing technology file fails} -body {
    mat::rules::contact_ohm pdc /nonexistent/sky130A.tech
} -returnCodes error -match glob -result {*cannot be read*}
