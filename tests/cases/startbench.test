# Unit tests of the start-up bench on stand-in LDOs with known start-up curves

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# Stand-ins by name, each the body of an ldo subcircuit. VOUT is an ideal source, so
# the bench's load and Cload do not change it. The bench ramps VIN to 90 % at 9 us.
set startbench_cases {
    clean {Bout vout vss V = 1.2*(1 - exp(-max(0, time - 12u)/4u))}
    stuck {Bout vout vss V = 0}
    exponential {Bout vout vss V = 1.2*(1 - exp(-time/10u))}
    creeping {Bout vout vss V = 1.2*(1 - exp(-time/24u))}
    steady {Bout vout vss V = 1.2*(1 - exp(-time/22.5u))}
    high {Bout vout vss V = 1.2*1.029*(1 - exp(-max(0, time - 12u)/2u))}
    too_high {Bout vout vss V = 1.2*1.031*(1 - exp(-max(0, time - 12u)/2u))}
    low {Bout vout vss V = 1.2*0.971*(1 - exp(-max(0, time - 12u)/2u))}
    too_low {Bout vout vss V = 1.2*0.969*(1 - exp(-max(0, time - 12u)/2u))}
    late {
Bwait vss wait I = v(vref, vss) < 0.25 ? 1 : 0
Cwait wait vss 1
Eshare share vss vref vss 2
Rfollow share follow 2k
Cfollow follow vss 1n
Bout vout vss V = 2.4*v(vref, vss) + 1000*v(wait, vss)*(v(share, vss) - v(follow, vss))
}
}

# The late stand-in counts the time until VREF passes 0.25 V (the bias's delay plus
# 0.5 us) as a voltage, and adds to VOUT a kick of 1 mV for each microsecond of it,
# shaped by the 1 us VREF ramp less its 2 us lag, whose peak is 2 (1 - exp(-0.5))
proc startbench_late_peak {delay_us} {
    set kick [expr {2*(1 - exp(-0.5))}]
    expr {1.2 + 1e-3*($delay_us + 0.5)*$kick}
}

proc startbench_run {root} {
    set work [mat::outdir startbench]
    set deck [file join $root build ldo tb startup.spice]
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set folders [dict create]
    dict for {name body} $::startbench_cases {
        set standin [file join $work $name.spice]
        spicerun::write_text $standin "* Start-up stand-in $name\n.subckt ldo vin vss vref ibias vout vsense\n[string trim $body]\nRbias ibias vss 10k\n.ends\n"
        dict set folders $name [spicerun::prepare [file join $work $name] [spicerun::header $corner] \
            [list {*}[spicerun::ibias_source $root $deck] $standin] $deck]
    }
    spicerun::run [dict values $folders]
    return $folders
}

if {[catch {startbench_run $root} startbench_folders]} {
    set startbench_failure $startbench_folders
} else {
    set startbench_failure {}
}

proc startbench_folder {name} {
    if {$::startbench_failure ne {}} {
        error "the start-up bench did not run: $::startbench_failure"
    }
    return [dict get $::startbench_folders $name]
}

# Every value printed under a name, in order, with any spacing around the equals sign,
# because signoff reads a measure's own printout as a figure too. A printed line that
# is not a number fails, so a garbled figure cannot pass as a missing one.
proc startbench_values {name figure} {
    set values {}
    foreach line [split [spicerun::finished [startbench_folder $name]] \n] {
        if {[regexp "^\\s*$figure\\s*=\\s*(\\S*)" $line -> value]} {
            if {![string is double -strict [string trim $value]]} {
                error "$name printed $figure as '$value'"
            }
            lappend values [string trim $value]
        }
    }
    return $values
}

# Settle of 1.2 k (1 - exp(-(t - start)/tau)) by the bench's rule: the final value is
# the curve's mean over 99 to 109 us, and the band is 2 % of it
proc startbench_settle {gain start tau} {
    set span [expr {$tau*(exp(-(99 - $start)/$tau) - exp(-(109 - $start)/$tau))/10.0}]
    set final [expr {1.2*$gain*(1 - $span)}]
    set t [expr {$start - $tau*log((1.2*$gain - 0.98*$final)/(1.2*$gain))}]
    expr {$t - 9.0}
}

proc startbench_near {values expected share} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values ($values) where [llength $expected] were expected"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > $share*abs($want) + 1e-6} {
            return "$value where $want was expected"
        }
    }
    return ok
}

test startbench-clean {a clean first-order start prints its settle time within 1 % at both loads} -body {
    set settle [startbench_settle 1 12 4]
    startbench_near [startbench_values clean settle_us] [list $settle $settle] 0.01
} -result ok

test startbench-clean-value {the clean start settles 12 us + 4 us ln 50 after 0 s, 18.65 us after VIN reaches 90 %} -body {
    format %.2f [startbench_settle 1 12 4]
} -result 18.65

test startbench-stuck {an output stuck at 0 V prints neither a settle time nor a peak} -body {
    list [startbench_values stuck settle_us] [startbench_values stuck peak_v] \
        [regexp -all {VOUT ends at [^ ]+ V, more than 3 % from 1.2 V} [spicerun::finished [startbench_folder stuck]]]
} -result {{} {} 2}

# The third review's slow exponential enters 2 % of a final value read at a window end
# just past 50 us too early. Over the longer window its final value is 1.2 V within
# 0.01 %, so it prints its true settle time, 39.1 us after 0 s.
test startbench-exponential {1.2 (1 - exp(-t/10 us)) prints its true settle time, 30.1 us after VIN at 90 %} -body {
    set settle [startbench_settle 1 0 10]
    list [format %.1f $settle] [startbench_near [startbench_values exponential settle_us] [list $settle $settle] 0.01]
} -result {30.1 ok}

test startbench-creeping {an output that ends within 3 % but still moves 0.56 % over the last 10 us prints no settle time} -body {
    list [startbench_values creeping settle_us] \
        [regexp -all {still moves over the last 10 us} [spicerun::finished [startbench_folder creeping]]]
} -result {{} 2}

test startbench-steady {one that moves 0.45 % over the last 10 us prints its settle time} -body {
    set settle [startbench_settle 1 0 22.5]
    startbench_near [startbench_values steady settle_us] [list $settle $settle] 0.01
} -result ok

test startbench-final-high {a final value 2.9 % above 1.2 V is settled, one 3.1 % above is not} -body {
    set settle [startbench_settle 1.029 12 2]
    list [startbench_near [startbench_values high settle_us] [list $settle $settle] 0.01] \
        [startbench_values too_high settle_us]
} -result {ok {}}

test startbench-final-low {a final value 2.9 % below 1.2 V is settled, one 3.1 % below is not} -body {
    set settle [startbench_settle 0.971 12 2]
    list [startbench_near [startbench_values low settle_us] [list $settle $settle] 0.01] \
        [startbench_values too_low settle_us]
} -result {ok {}}

# The kick's sharp top falls between time points, which costs up to about 1 % of it
test startbench-late {the bias-valid run and each late run print their own peak, at both loads} -body {
    set peaks [list 1.2 [startbench_late_peak 10] [startbench_late_peak 50] [startbench_late_peak 100]]
    set kicks [lmap value [startbench_values late peak_v] {expr {$value - 1.2}}]
    startbench_near $kicks [lmap peak [concat $peaks $peaks] {expr {$peak - 1.2}}] 0.02
} -result ok

test startbench-late-values {the late peaks are 8.3, 39.7 and 79.1 mV above 1.2 V} -body {
    lmap delay {10 50 100} {format %.1f [expr {([startbench_late_peak $delay] - 1.2)*1000}]}
} -result {8.3 39.7 79.1}

test startbench-below {a start that stays below 97 % of 1.2 V prints no peak in any run} -body {
    list [startbench_values too_low peak_v] \
        [regexp -all {stays below 97 % of 1.2 V} [spicerun::finished [startbench_folder too_low]]]
} -result {{} 8}

test startbench-garbled {a figure printed without a number fails the reader} -body {
    set folder [file join [mat::outdir startbench] garbled]
    file delete -force $folder
    file mkdir $folder
    spicerun::write_text [file join $folder run.log] "settle_us = \npeak_v = 1.25\n"
    spicerun::write_text [file join $folder status] "0\n"
    set ::startbench_folders [dict replace $::startbench_folders garbled $folder]
    startbench_values garbled settle_us
} -returnCodes error -result {garbled printed settle_us as ''}
