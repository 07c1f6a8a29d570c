# Unit tests of the load_step and line_step benches on stand-in LDOs with known figures

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# Load stand-in
# VOUT is 1.2 V less a gain times the load current through a 30 ns high pass, with one gain
# while the current rises and another while it falls, behind 2 ohm. A 200 ns edge of 5 mA
# holds the high pass at 0.75 mA by its end, where the 100 pF of the bench draws nothing,
# so each figure is the gain times 0.75 mA plus the 10 mV across the 2 ohm. Gains below
# 75 ohm keep the response overdamped, so VOUT never goes past that level.
set stepbench_load_standin {* Stand-in LDO that answers a rising and a falling load differently
.subckt ldo vin vss vref ibias vout vsense
Hload sensed vss Vsense_out 1
Chigh sensed high 1p
Rhigh high vss 30k
Banswer answer vss V = 1.2 - @rising@*max(v(high), 0) - @falling@*min(v(high), 0)
Bdrift drive answer V = @rise_drift@*min(time, {rise_at})/{span} + @fall_drift@*max(0, min(time, {fall_at}) - {fall_at} + {span})/{span}
Vsense_out drive out 0
Rout out vout 2
Rbias ibias vss 10k
.ends
}

# Line stand-in
# VOUT is 1.2 V plus a gain times VIN through a 20 ns high pass, with one gain while VIN
# rises and another while it falls. A 200 ns edge of 0.35 V holds the high pass at 35 mV by
# its end. The gains are scaled by the load current, low-passed over 1 us, against 5 mA, so
# a bench that draws another load gets other figures.
set stepbench_line_standin {* Stand-in LDO that follows a rising and a falling VIN differently
.subckt ldo vin vss vref ibias vout vsense
Chigh vin high 1p
Rhigh high vss 20k
Hload sensed vss Vsense_out 1
Rslow sensed slow 1k
Cslow slow vss 1n
Banswer answer vss V = 1.2 + (@rising@*max(v(high), 0) - @falling@*min(v(high), 0))*v(slow)/5m
Bdrift drive answer V = @rise_drift@*min(time, {rise_at})/{span} + @fall_drift@*max(0, min(time, {fall_at}) - {fall_at} + {span})/{span}
Vsense_out drive vout 0
Rbias ibias vss 10k
.ends
}

# High pass output at the end of each edge, in ampere for the load and volt for the line,
# and the part of each figure in mV that the 2 ohm of the load stand-in adds
set stepbench_plateau [dict create load_step [expr {5e-3/200e-9*30e-9}] line_step [expr {0.35/200e-9*20e-9}]]
set stepbench_static [dict create load_step 10 line_step 0]

# The benches take a level as settled while VOUT moves by at most 0.5 mV over the span
# before an edge. Bdrift ramps VOUT over that span, by 10 % more or less than that.
set stepbench_over 0.55e-3
set stepbench_under 0.45e-3

# Stand-ins by name: the figure of the rising and of the falling edge in mV, and the drift
# of VOUT over the span before each edge in V. The line's are signed moves of VOUT, so
# {35 -14} moves it up 35 mV on the rising VIN and down 14 mV on the falling VIN.
set stepbench_cases [dict create \
    load_step [dict create \
        forward {50 25 0 0} \
        reverse {25 50 0 0} \
        rise_over [list 50 25 $stepbench_over 0] \
        rise_under [list 50 25 $stepbench_under 0] \
        fall_over [list 50 25 0 $stepbench_over] \
        fall_under [list 50 25 0 $stepbench_under]] \
    line_step [dict create \
        forward {35 -14 0 0} \
        reverse {14 -35 0 0} \
        inverted {-35 14 0 0} \
        rise_over [list 35 -14 $stepbench_over 0] \
        rise_under [list 35 -14 $stepbench_under 0] \
        fall_over [list 35 -14 0 $stepbench_over] \
        fall_under [list 35 -14 0 $stepbench_under]]]

proc stepbench_run {root} {
    set work [mat::outdir stepbench]
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set templates [dict create load_step $::stepbench_load_standin line_step $::stepbench_line_standin]
    set folders [dict create]
    dict for {bench cases} $::stepbench_cases {
        set deck [file join $root build ldo tb $bench.spice]
        set plateau [dict get $::stepbench_plateau $bench]
        set static [dict get $::stepbench_static $bench]
        dict for {name values} $cases {
            lassign $values rising falling rise_drift fall_drift
            set gains [list @rising@ [expr {($rising - $static)*1e-3/$plateau}] \
                @falling@ [expr {($falling - $static)*1e-3/$plateau}]]
            set drifts [list @rise_drift@ $rise_drift @fall_drift@ $fall_drift]
            set standin [file join $work $bench-$name.spice]
            spicerun::write_text $standin [string map [concat $gains $drifts] [dict get $templates $bench]]
            dict set folders $bench $name [spicerun::prepare [file join $work $bench-$name] \
                [spicerun::header $corner] [list {*}[spicerun::ibias_source $root $deck] $standin] $deck]
        }
    }
    spicerun::run [concat {*}[lmap {bench by_name} $folders {dict values $by_name}]] 4
    return $folders
}

if {[catch {stepbench_run $root} stepbench_folders]} {
    set stepbench_failure $stepbench_folders
} else {
    set stepbench_failure {}
}

proc stepbench_folder {bench name} {
    if {$::stepbench_failure ne {}} {
        error "the benches did not run: $::stepbench_failure"
    }
    return [dict get $::stepbench_folders $bench $name]
}

# Every value that a run printed under a name, in order. A figure that is not a number
# gives an error.
proc stepbench_values {folder name} {
    spicerun::figures $folder
    set values {}
    foreach line [split [spicerun::finished $folder] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# The values of a name that a run must print exactly count times
proc stepbench_printed {folder name count} {
    set values [stepbench_values $folder $name]
    if {[llength $values] != $count} {
        error "the run in $folder printed $name [llength $values] times, not $count"
    }
    return $values
}

# Each measured value against its expected value, within 1 %
proc stepbench_within {measured expected} {
    if {[llength $measured] != [llength $expected]} {
        return "measured {$measured} against {$expected}"
    }
    set result {}
    foreach value $measured wanted $expected {
        if {abs($value - $wanted) <= 0.01*abs($wanted)} {
            lappend result ok
        } else {
            lappend result "measured $value against $wanted"
        }
    }
    return $result
}

proc stepbench_load_figures {name} {
    set folder [stepbench_folder load_step $name]
    concat [stepbench_values $folder undershoot_mv] [stepbench_values $folder overshoot_mv]
}

proc stepbench_log {bench name} {
    spicerun::finished [stepbench_folder $bench $name]
}

# Load step
test stepbench-load {a dip of 50 mV and a rise of 25 mV are read each on its own edge} -body {
    set folder [stepbench_folder load_step forward]
    stepbench_within [concat [stepbench_printed $folder undershoot_mv 1] \
        [stepbench_printed $folder overshoot_mv 1]] {50 25}
} -result {ok ok}

test stepbench-load-reverse {a dip of 25 mV and a rise of 50 mV are read each on its own edge} -body {
    set folder [stepbench_folder load_step reverse]
    stepbench_within [concat [stepbench_printed $folder undershoot_mv 1] \
        [stepbench_printed $folder overshoot_mv 1]] {25 50}
} -result {ok ok}

# Line step
test stepbench-line {VOUT up 35 mV on the rising VIN and down 14 mV on the falling VIN gives 35 then 14} -body {
    stepbench_within [stepbench_printed [stepbench_folder line_step forward] dv_mv 2] {35 14}
} -result {ok ok}

test stepbench-line-reverse {VOUT up 14 mV on the rising VIN and down 35 mV on the falling VIN gives 14 then 35} -body {
    stepbench_within [stepbench_printed [stepbench_folder line_step reverse] dv_mv 2] {14 35}
} -result {ok ok}

test stepbench-line-inverted {VOUT down 35 mV on the rising VIN and up 14 mV on the falling VIN gives 35 then 14} -body {
    stepbench_within [stepbench_printed [stepbench_folder line_step inverted] dv_mv 2] {35 14}
} -result {ok ok}

# Levels that have not settled
# A level is the mean over its span, so a drift that passes the limit shifts the figure
# of its edge by half the drift.
test stepbench-load-rise-over {a drift of 0.55 mV before the rising edge prints no undershoot and says why} -body {
    list [stepbench_within [stepbench_load_figures rise_over] {25}] \
        [string match "*moved * mV over the span before the rising edge, so no undershoot*" \
            [stepbench_log load_step rise_over]]
} -result {ok 1}

test stepbench-load-rise-under {a drift of 0.45 mV before the rising edge still prints both figures} -body {
    stepbench_within [stepbench_load_figures rise_under] [list [expr {50 - $stepbench_under*1e3/2}] 25]
} -result {ok ok}

test stepbench-load-fall-over {a drift of 0.55 mV before the falling edge prints no overshoot and says why} -body {
    list [stepbench_within [stepbench_load_figures fall_over] {50}] \
        [string match "*moved * mV over the span before the falling edge, so no overshoot*" \
            [stepbench_log load_step fall_over]]
} -result {ok 1}

test stepbench-load-fall-under {a drift of 0.45 mV before the falling edge still prints both figures} -body {
    stepbench_within [stepbench_load_figures fall_under] [list 50 [expr {25 + $stepbench_under*1e3/2}]]
} -result {ok ok}

test stepbench-line-rise-over {a drift of 0.55 mV before the rising VIN prints only the falling edge's change} -body {
    list [stepbench_within [stepbench_values [stepbench_folder line_step rise_over] dv_mv] {14}] \
        [string match "*moved * mV over the span before the rising edge, so no change*" \
            [stepbench_log line_step rise_over]]
} -result {ok 1}

test stepbench-line-rise-under {a drift of 0.45 mV before the rising VIN still prints both changes} -body {
    stepbench_within [stepbench_values [stepbench_folder line_step rise_under] dv_mv] \
        [list [expr {35 + $stepbench_under*1e3/2}] 14]
} -result {ok ok}

test stepbench-line-fall-over {a drift of 0.55 mV before the falling VIN prints only the rising edge's change} -body {
    list [stepbench_within [stepbench_values [stepbench_folder line_step fall_over] dv_mv] {35}] \
        [string match "*moved * mV over the span before the falling edge, so no change*" \
            [stepbench_log line_step fall_over]]
} -result {ok 1}

test stepbench-line-fall-under {a drift of 0.45 mV before the falling VIN still prints both changes} -body {
    stepbench_within [stepbench_values [stepbench_folder line_step fall_under] dv_mv] \
        [list 35 [expr {14 - $stepbench_under*1e3/2}]]
} -result {ok ok}

# Runs that went wrong
proc stepbench_fake {name log} {
    set folder [file join [mat::outdir stepbench_faults] $name]
    file delete -force $folder
    file mkdir $folder
    spicerun::write_text [file join $folder status] "0\n"
    spicerun::write_text [file join $folder run.log] $log
    return $folder
}

test stepbench-missing {a load run that prints no overshoot fails} -body {
    stepbench_printed [stepbench_fake missing "undershoot_mv = 297.9\n"] overshoot_mv 1
} -returnCodes error -match glob -result {*printed overshoot_mv 0 times, not 1*}

test stepbench-line-missing {a line run that prints one change fails} -body {
    stepbench_printed [stepbench_fake line_missing "dv_mv = 272.0\n"] dv_mv 2
} -returnCodes error -match glob -result {*printed dv_mv 1 times, not 2*}

test stepbench-garbled {a load run that prints the undershoot as text fails} -body {
    stepbench_printed [stepbench_fake garbled "undershoot_mv = 29.7.9\novershoot_mv = 191.4\n"] undershoot_mv 1
} -returnCodes error -match glob -result {*printed undershoot_mv as '29.7.9'*}

test stepbench-line-garbled {a line run that prints a change as nan fails} -body {
    stepbench_printed [stepbench_fake line_garbled "dv_mv = 272.0\ndv_mv = nan\n"] dv_mv 2
} -returnCodes error -match glob -result {*printed dv_mv as 'nan'*}

test stepbench-error {a run with an ngspice error fails, whatever it printed} -body {
    stepbench_printed [stepbench_fake error "Error: measure  lowest  (MIN) : out of interval\nundershoot_mv = 297.9\n"] undershoot_mv 1
} -returnCodes error -match glob -result {*ngspice error*}
