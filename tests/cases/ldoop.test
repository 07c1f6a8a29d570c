# Unit tests of the LDO operating-point report's helpers, and one op against hand values

namespace import -force ::tcltest::test
source [file join $root tools ldo_op.tcl]

# Regions just past each boundary
# NMOS figures with vth 0.5 V and vdsat 0.1 V, and the same as PMOS with negative signs
proc ldoop_regions {sign} {
    set margin $ldoop::off_margin
    set result {}
    foreach {vgs vds} [list \
        [expr {0.5 - $margin - 1e-3}] 1.0 [expr {0.5 - $margin + 1e-3}] 1.0 \
        0.499 1.0 0.501 1.0 0.6 0.099 0.6 0.101 [expr {0.5 - $margin - 1e-3}] 0.01] {
        lappend result [ldoop::region [expr {$sign*$vgs}] [expr {$sign*0.5}] [expr {$sign*$vds}] [expr {$sign*0.1}]]
    }
    return $result
}

test ldoop-region-nmos {each region boundary, just below and just above} -body {
    ldoop_regions 1
} -result {off {weak inversion} {weak inversion} saturation triode saturation off}

test ldoop-region-pmos {a PMOS with negative figures is judged on magnitudes} -body {
    ldoop_regions -1
} -result {off {weak inversion} {weak inversion} saturation triode saturation off}

test ldoop-region-weak-triode {below threshold with vds under vdsat is triode} -body {
    ldoop::region 0.45 0.5 0.05 0.06
} -result triode

test ldoop-saturated {saturation and weak inversion are saturated, triode and off are not} -body {
    lmap region {saturation {weak inversion} triode off} {ldoop::saturated $region}
} -result {1 1 0 0}

test ldoop-region-garbled {a vdsat that is a word or not finite fails} -body {
    list [catch {ldoop::region 0.6 0.5 1.0 abc} message] $message \
        [catch {ldoop::region 0.6 0.5 1.0 nan}] [catch {ldoop::region 0.6 Inf 1.0 0.1}]
} -result {1 {ldo_op: vdsat is 'abc', not a number} 1 1}

# gm(MK1) ratio
test ldoop-ratio-orders {the ratio is the larger over the smaller in either order} -body {
    list [ldoop::ratio 3e-6 1e-6] [ldoop::ratio 1e-6 3e-6]
} -result {3.0 3.0}

test ldoop-ratio-limit {a ratio of 2 passes and one just above fails, in both orders} -body {
    list [ldoop::gm_mk1_miss tt 2e-6 1e-6] [ldoop::gm_mk1_miss tt 1e-6 2e-6] \
        [expr {[ldoop::gm_mk1_miss tt 2.001e-6 1e-6] ne {}}] \
        [expr {[ldoop::gm_mk1_miss tt 1e-6 2.001e-6] ne {}}]
} -result {{} {} 1 1}

test ldoop-ratio-text {a missed ratio names the corner and both values} -body {
    ldoop::gm_mk1_miss ss_cold 4e-6 1e-6 {2e-7 5e-8}
} -result {gm(MK1) moves by a factor of 4.00 between zero load and 5 mA at ss_cold (4 uS at 200 nA, 1 uS at 50 nA)}

test ldoop-ratio-zero {a gm of zero or a word fails} -body {
    list [catch {ldoop::ratio 0 1e-6}] [catch {ldoop::ratio 1e-6 nan}] [catch {ldoop::ratio -1e-6 1e-6}]
} -result {1 1 1}

# Range and worst
test ldoop-range-orders {the range is the same in both orders} -body {
    list [ldoop::range {a 0.3 b 1.7 c 0.9}] [ldoop::range {c 0.9 b 1.7 a 0.3}]
} -result {{a 0.3 b 1.7} {a 0.3 b 1.7}}

test ldoop-worst-orders {the worst is the smallest for min and the largest for max, in both orders} -body {
    list [ldoop::worst {x 1.04 y 0.97} min] [ldoop::worst {y 0.97 x 1.04} min] \
        [ldoop::worst {x 1.04 y 0.97} max] [ldoop::worst {y 0.97 x 1.04} max]
} -result {{y 0.97} {y 0.97} {x 1.04} {x 1.04}}

test ldoop-range-bad {an empty set, a word, a nan and an unknown sense fail} -body {
    list [catch {ldoop::range {}}] [catch {ldoop::range {a 1 b high}}] [catch {ldoop::range {a 1 b nan}}] \
        [catch {ldoop::worst {a 1} least}]
} -result {1 1 1 1}

# Targets and netlist
test ldoop-spice-number {target values with scale suffixes and units} -body {
    lmap text {3.72uS 137megohm 40.3mS 595kohm 2uA} {format %.4g [ldoop::spice_number $text]}
} -result {3.72e-06 1.37e+08 0.0403 5.95e+05 2e-06}

test ldoop-spice-number-femto {a lower-case f is femto and an upper-case F a farad} -body {
    lmap text {250f 250fF 2F} {format %.4g [ldoop::spice_number $text]}
} -result {2.5e-13 2.5e-13 2}

test ldoop-spice-number-garbled {a target that is not a value fails} -body {
    ldoop::spice_number 3.7.2uS
} -returnCodes error -match glob -result {*cannot read the value '3.7.2uS'*}

test ldoop-targets-missing {a loop study report without the target table fails} -body {
    set path [file join [mat::outdir ldoop] no_targets.md]
    spicerun::write_text $path "# Study\n\n## Something else\n"
    ldoop::targets $path
} -returnCodes error -match glob -result {*no section of the targets*}

test ldoop-groups-unknown {a MOS of the netlist outside every group fails} -body {
    set devices [dict create]
    foreach {group members} $ldoop::groups {
        foreach name $members {
            dict set devices $name sky130_fd_pr__nfet_01v8
        }
    }
    dict set devices MX9 sky130_fd_pr__nfet_01v8
    ldoop::check_groups $devices
} -returnCodes error -match glob -result {*MX9 of the netlist is in no group*}

# Runs that went wrong
proc ldoop_fake {name log} {
    set folder [file join [mat::outdir ldoop_faults] $name]
    file delete -force $folder
    file mkdir $folder
    spicerun::write_text [file join $folder status] "0\n"
    spicerun::write_text [file join $folder run.log] $log
    return $folder
}

test ldoop-figure-missing {a run that prints no gm of M9 fails} -body {
    ldoop::figures [ldoop_fake missing "m9_id = 3.1e-06\n"] {m9_id m9_gm}
} -returnCodes error -match glob -result {*printed no m9_gm*}

test ldoop-figure-split {a figure line split by an ngspice note fails as missing} -body {
    ldoop::figures [ldoop_fake split "m9_id = 3.1e-06\nm9_gNote: Starting dynamic gmin stepping\nm = 5.4e-05\n"] {m9_id m9_gm}
} -returnCodes error -match glob -result {*printed no m9_gm*}

test ldoop-figure-garbled {a run that prints a gm as text fails} -body {
    ldoop::figures [ldoop_fake garbled "m9_id = 3.1e-06\nm9_gm = 5.4.3\n"] {m9_id m9_gm}
} -returnCodes error -match glob -result {*printed m9_gm as '5.4.3'*}

# One op at tt and zero load through the tool's own deck
proc ldoop_run {root} {
    set work [mat::outdir ldoop_op]
    set netlist [file join $root build ldo ldo.spice]
    set devices [ldoop::devices $netlist]
    set bench [ldoop::bench [file join $root build ldo tb psrr.spice] $devices [file join $work bench.spice]]
    set corner [lindex [spicerun::corners [file join $root signoff ldo.limits.toml] tt] 0]
    set folder [spicerun::prepare [file join $work tt-0] [spicerun::header $corner {iload 0}] [list $netlist] $bench]
    spicerun::run [list $folder] 1
    return [ldoop::figures $folder [ldoop::expected $devices]]
}

if {[catch {ldoop_run $root} ldoop_figures]} {
    set ldoop_failure $ldoop_figures
} else {
    set ldoop_failure {}
}

proc ldoop_figure {name} {
    if {$::ldoop_failure ne {}} {
        error "the op did not run: $::ldoop_failure"
    }
    return [dict get $::ldoop_figures $name]
}

proc ldoop_within {measured expected tolerance} {
    if {abs($measured - $expected) <= $tolerance*abs($expected)} {
        return ok
    }
    return "measured [format %.5g $measured] against [format %.5g $expected]"
}

# R2 by hand from the kit's res_high_po card at tt: 325 ohm/sq over a body of
# l + 0.247 um by 0.35 - 0.001 - 0.0672 (0.69 - 0.35) um.  Its head and its
# temperature coefficient at 27 C each move R2 by about 0.1 %.
test ldoop-r2-hand {R2's current at tt and zero load is (VIN - n2) over the hand R2 within 1 %} -body {
    if {![regexp -line {^XR2 \S+ \S+ \S+ sky130_fd_pr__res_high_po_0p35 L=(\S+)} \
            [spicerun::read_text [file join $root build ldo ldo.spice]] -> length]} {
        error "the netlist has no R2 of res_high_po_0p35"
    }
    set r2 [expr {325.0 * ($length + 0.247) / (0.35 - 0.001 - 0.0672 * (0.69 - 0.35))}]
    ldoop_within [expr {abs([ldoop_figure r2_i])}] [expr {([ldoop_figure vin_v] - [ldoop_figure v_n2]) / $r2}] 0.01
} -result ok

# At tt and zero load n2 lies below VIN and below x, so R2, Rs and the PMOS
# feed it and M10 and MTN drain it
test ldoop-n2-balance {the currents read at n2, M11 with its eight fingers among them, balance within 1 %} -body {
    set into 0.0
    foreach name {r2_i rs_i m11_id mhold_id mtp_id} {
        set into [expr {$into + abs([ldoop_figure $name])}]
    }
    ldoop_within $into [expr {abs([ldoop_figure m10_id]) + abs([ldoop_figure mtn_id])}] 0.01
} -result ok
