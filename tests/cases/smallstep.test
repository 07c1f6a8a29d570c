# Unit tests of the small_step bench on stand-in LDOs with known ringing

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# Stand-in LDO
# The output is a current into the bench's 100 pF, set by the error of VSENSE through one
# pole, so the loop gain is K/(s CL (1 + s tau1)). The target may carry a ramp, and a tail
# that steps with each load edge and decays with the time constant of Ctail and Rtail.
# Ibase carries the load of the row, so VOUT sits at 1.2 V before each step.
set smallstep_standin {* Stand-in LDO with a two-pole loop
.subckt ldo vin vss vref ibias vout vsense
Btarget target vss V = 2.4*v(vref) + {slope}*time + v(tail)
Vtail_step tail_step vss pwl(0 0 1u 0 1.2u {tail} 11.2u {tail} 11.4u 0)
Ctail tail_step tail {tail_c}
Rtail tail vss 1meg
Bfilter vss filter I = 1n*(v(target) - v(vsense) - v(filter))/({tau})
Cfilter filter vss 1n
Gout vin vout filter vss {gain}
Ibase vin vout {iload}
Rbias ibias vss 10k
{extra}
.ends
}

# Stand-in LDO whose output is a voltage source that follows a droop. The droop is the load
# edge's timing through a 1 us high-pass, so VOUT falls during each edge and recovers from
# the edge's end, by 10 mV x 5 x (1 - exp(-0.2)) = 9.0635 mV at its extreme.
set smallstep_recovering {* Stand-in LDO whose droop recovers from the edge's end
.subckt ldo vin vss vref ibias vout vsense
Vdroop_step droop_step vss pwl(0 0 1u 0 1.2u -10m 11.2u -10m 11.4u 0)
Cdroop droop_step droop 1p
Rdroop droop vss 1meg
Bout vout vss V = 2.4*v(vref) + v(droop)
Rbias ibias vss 10k
Rsense vsense vss 1meg
.ends
}

set smallstep_cload 100e-12
set smallstep_pi [expr {acos(-1)}]

# Loop of a phase margin
# |L(j wc)| = 1 gives K = wc CL sqrt(1 + (wc tau1)^2), and the phase -90 deg - atan(wc tau1)
# gives tau1 = 1/(wc tan(pm)). The closed loop s^2 CL tau1 + s CL + K has
# zeta = 1/(2 sqrt(K tau1/CL)), which is sin(pm)/(2 sqrt(cos(pm))) at that K and tau1.
proc smallstep_loop {pm {fc 1e6}} {
    set wc [expr {2*$::smallstep_pi*$fc}]
    set tau [expr {1.0/($wc*tan($pm*$::smallstep_pi/180))}]
    set gain [expr {$wc*$::smallstep_cload*sqrt(1 + ($wc*$tau)**2)}]
    return [list $tau $gain]
}

# After the edge VOUT is a damped sinusoid on a constant, whose extremes fall by
# exp(-pi zeta/sqrt(1 - zeta^2)) from one to the next
proc smallstep_ratio {tau gain} {
    set zeta [expr {0.5/sqrt($gain*$tau/$::smallstep_cload)}]
    expr {exp(-$::smallstep_pi*$zeta/sqrt(1 - $zeta**2))}
}

# The tau1 that gives a ratio at a gain, from the same zeta
proc smallstep_tau_for {ratio gain} {
    set lambda [expr {-log($ratio)/$::smallstep_pi}]
    set zeta [expr {$lambda/sqrt(1 + $lambda**2)}]
    expr {$::smallstep_cload/(4*$gain*$zeta**2)}
}

# Largest excursion of a first-order loop (tau1 = 0, time constant CL/K) on a target ramp,
# for a step of istep with the bench's 200 ns edge, in mV. The ramp's own lag is the same
# before and after the edge, so VOUT moves by the slope times the time plus the step's
# response, which falls (direction -1) on the up step and rises (+1) on the down step.
proc smallstep_first_order_dip {istep gain slope direction} {
    set edge 200e-9
    set tau [expr {$::smallstep_cload/$gain}]
    set largest 0.0
    for {set i 0} {$i <= 10200} {incr i} {
        set x [expr {$i*1e-9}]
        if {$x <= $edge} {
            set shape [expr {($x - $tau*(1 - exp(-$x/$tau)))/$edge}]
        } else {
            set shape [expr {1 - ($tau/$edge)*(exp($edge/$tau) - 1)*exp(-$x/$tau)}]
        }
        set excursion [expr {abs($slope*$x + $direction*$istep/$gain*$shape)}]
        if {$excursion > $largest} {
            set largest $excursion
        }
    }
    expr {1000*$largest}
}

# Stand-in text from the loop and the extras of a case
proc smallstep_text {options} {
    set values [dict merge {pm 30 fc 1e6 slope 0 tail 0 tail_tau 3e-6 tau {} extra {}} $options]
    lassign [smallstep_loop [dict get $values pm] [dict get $values fc]] tau gain
    if {[dict get $values tau] ne {}} {
        set tau [dict get $values tau]
    }
    string map [list {{slope}} [dict get $values slope] {{tail}} [dict get $values tail] \
        {{tail_c}} [expr {[dict get $values tail_tau]/1e6}] {{tau}} $tau {{gain}} $gain \
        {{extra}} [dict get $values extra]] $::smallstep_standin
}

# Cases by name: the row's load and the stand-in's options. The first-order loop has
# K = wc CL and a tau1 of 1 ps, which costs 0.001 deg of margin. The oscillating one has
# 0.01 deg of margin and a ratio of 0.9997. The switching ones keep the 30 deg gain and
# change tau1 at 6 us, after the up step's turns and before the down step. The breaking
# one needs the square root of a negative number from 5 us on, so ngspice stops there.
proc smallstep_cases {} {
    set gain30 [lindex [smallstep_loop 30] 1]
    set falling [format {time < 6u ? %.6g : %.6g} [smallstep_tau_for 0.6 $gain30] [smallstep_tau_for 0.3 $gain30]]
    set rising [format {time < 6u ? %.6g : %.6g} [smallstep_tau_for 0.3 $gain30] [smallstep_tau_for 0.6 $gain30]]
    set breaking {Bbreak vout vss I = time > 5u ? 1m*sqrt(v(vout) - 10) : 0}
    return [list \
        pm30 {0 {pm 30}} \
        pm20 {0 {pm 20}} \
        past {0 {pm 23.65}} \
        inside {0 {pm 24.94}} \
        pm60 {0 {pm 60}} \
        first {0 {pm 90 tau 1e-12}} \
        first_1m {1m {pm 90 tau 1e-12}} \
        first_ramp {0 {pm 90 tau 1e-12 slope -1e3}} \
        ramp {0 {pm 30 slope 1e3}} \
        tail {0 {pm 30 tail -10e-3}} \
        oscillating {0 {pm 0.01}} \
        falling [list 0 [list tau $falling]] \
        rising [list 0 [list tau $rising]] \
        breaking [list 0 [list pm 30 extra $breaking]] \
        recovering {0 {}}]
}

proc smallstep_run {root} {
    set work [mat::outdir smallstep]
    set deck [file join $root build ldo tb small_step.spice]
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set folders [dict create]
    foreach {name case} [smallstep_cases] {
        lassign $case iload options
        set standin [file join $work $name.spice]
        if {$name eq "recovering"} {
            spicerun::write_text $standin $::smallstep_recovering
        } else {
            spicerun::write_text $standin [smallstep_text $options]
        }
        dict set folders $name [spicerun::prepare [file join $work $name] \
            [spicerun::header $corner [list iload $iload]] \
            [list {*}[spicerun::ibias_source $root $deck] $standin] $deck]
    }
    spicerun::run [dict values $folders] 4
    return $folders
}

if {[catch {smallstep_run $root} smallstep_folders]} {
    set smallstep_failure $smallstep_folders
} else {
    set smallstep_failure {}
}

proc smallstep_folder {name} {
    if {$::smallstep_failure ne {}} {
        error "the benches did not run: $::smallstep_failure"
    }
    return [dict get $::smallstep_folders $name]
}

# The values of a figure that a finished run printed, one for each window and each a number
proc smallstep_printed {folder figure} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values {}
    foreach line [split [spicerun::finished $folder] \n] {
        if {[regexp "^$figure = (.*)\$" $line -> value]} {
            set value [string trim $value]
            if {![regexp $number $value]} {
                error "the run in $folder printed $figure as '$value'"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 2} {
        error "the run in $folder printed [llength $values] values of $figure, not one for each window"
    }
    return $values
}

proc smallstep_values {name figure} {
    smallstep_printed [smallstep_folder $name] $figure
}

# Turn times of a window in us
proc smallstep_turns {name step} {
    set log [spicerun::finished [smallstep_folder $name]]
    if {![regexp -line "^$step step: turns at (.*) us\$" $log -> times]} {
        error "the $name run printed no turns for the $step step"
    }
    return $times
}

# ok for each value within a tolerance of its expected value, or what was measured
proc smallstep_near {values expected tolerance} {
    lmap value $values {
        if {abs($value - $expected) <= $tolerance} {
            string cat ok
        } else {
            format "measured %s against %.4g" $value $expected
        }
    }
}

# Each value as 1 when it meets the rows' limit of 0.5 at most, and 0 when it does not
proc smallstep_meets {values} {
    lmap value $values {expr {$value <= 0.5}}
}

proc smallstep_expected {pm} {
    smallstep_ratio {*}[smallstep_loop $pm]
}

# VOUT is a damped sinusoid on a constant from the edge's end on, and the first turn of
# either window comes 185 ns after the edge's end, so the edge does not move the ratio. It
# reads 0.002 high because the turns sit on ngspice's time points.
test smallstep-pm30 {a 30 deg loop gives its ratio of 0.416 within 0.01 in both windows, under the limit} -body {
    set values [smallstep_values pm30 ring_ratio]
    list [smallstep_near $values [smallstep_expected 30] 0.01] [smallstep_meets $values]
} -result {{ok ok} {1 1}}

test smallstep-pm20 {a 20 deg loop gives its ratio of 0.570 in both windows, over the limit} -body {
    set values [smallstep_values pm20 ring_ratio]
    list [smallstep_near $values [smallstep_expected 20] 0.01] [smallstep_meets $values]
} -result {{ok ok} {0 0}}

test smallstep-past {a 23.65 deg loop, whose ratio is 0.51, fails the limit in both windows} -body {
    set values [smallstep_values past ring_ratio]
    list [smallstep_near $values [smallstep_expected 23.65] 0.005] [smallstep_meets $values]
} -result {{ok ok} {0 0}}

test smallstep-inside {a 24.94 deg loop, whose ratio is 0.49, meets the limit in both windows} -body {
    set values [smallstep_values inside ring_ratio]
    list [smallstep_near $values [smallstep_expected 24.94] 0.005] [smallstep_meets $values]
} -result {{ok ok} {1 1}}

# At 60 deg the swings fall by 0.088, so the fourth turn would be about 15 uV, under the
# hysteresis of 1e-3 of the 15.5 mV range
test smallstep-pm60 {a 60 deg loop turns three times in each window and gives a ratio of 0} -body {
    list [smallstep_values pm60 ring_ratio] [regexp -all -line \
        {^(up|down) step: 3 turning points, too few for a second swing} [spicerun::finished [smallstep_folder pm60]]]
} -result {{0 0} 2}

test smallstep-first-ratio {a first-order loop never turns, so both windows print a ratio of 0 and say why} -body {
    list [smallstep_values first ring_ratio] [regexp -all -line \
        {^(up|down) step: 0 turning points, too few for a second swing} [spicerun::finished [smallstep_folder first]]]
} -result {{0 0} 2}

# The first-order loop settles to I/K = 10 uA/(2 pi 1 MHz 100 pF) = 15.915 mV
test smallstep-first-dip {a 10 uA step at zero load moves a first-order loop by 15.92 mV in both windows} -body {
    set gain [lindex [smallstep_loop 90] 1]
    smallstep_near [smallstep_values first dip_mv] [expr {1000*10e-6/$gain}] 0.159
} -result {ok ok}

test smallstep-first-dip-1m {at 1 mA the step is 100 uA, so the first-order loop moves by 159.2 mV} -body {
    set gain [lindex [smallstep_loop 90] 1]
    smallstep_near [smallstep_values first_1m dip_mv] [expr {1000*100e-6/$gain}] 1.59
} -result {ok ok}

# On a falling ramp of 1 mV/us, VOUT falls furthest at the end of the up window but
# near the start of the down window, where the ramp works against the step
test smallstep-first-dip-largest {the dip is the largest excursion of the window, late in one window and early in the other} -body {
    set gain [lindex [smallstep_loop 90] 1]
    lassign [smallstep_values first_ramp dip_mv] up down
    set late [smallstep_first_order_dip 10e-6 $gain -1e3 -1]
    set early [smallstep_first_order_dip 10e-6 $gain -1e3 1]
    list [smallstep_near $up $late [expr {0.01*$late}]] [smallstep_near $down $early [expr {0.01*$early}]] \
        [expr {$late > 25}] [expr {$early < 15.5}]
} -result {ok ok 1 1}

test smallstep-ramp {a ramp of 1 mV/us under the 30 deg loop moves the ratio by less than 0.01 in both windows} -body {
    lassign [smallstep_values pm30 ring_ratio] up down
    lassign [smallstep_values ramp ring_ratio] ramp_up ramp_down
    concat [smallstep_near $ramp_up $up 0.01] [smallstep_near $ramp_down $down 0.01]
} -result {ok ok}

test smallstep-tail {a 10 mV tail that decays over 3 us moves the 30 deg loop's ratio by less than 0.03} -body {
    lassign [smallstep_values pm30 ring_ratio] up down
    lassign [smallstep_values tail ring_ratio] tail_up tail_down
    concat [smallstep_near $tail_up $up 0.03] [smallstep_near $tail_down $down 0.03]
} -result {ok ok}

test smallstep-oscillating {a loop that keeps ringing gives a ratio within 0.02 of 1 in both windows} -body {
    smallstep_near [smallstep_values oscillating ring_ratio] 1.0 0.02
} -result {ok ok}

test smallstep-windows {each window gives its own loop's ratio, the larger first or second} -body {
    lassign [smallstep_values falling ring_ratio] falling_up falling_down
    lassign [smallstep_values rising ring_ratio] rising_up rising_down
    concat [smallstep_near $falling_up 0.6 0.01] [smallstep_near $falling_down 0.3 0.01] \
        [smallstep_near $rising_up 0.3 0.01] [smallstep_near $rising_down 0.6 0.01]
} -result {ok ok ok ok}

test smallstep-first-turn-later {a VOUT still falling at the edge's end turns first at the bottom of its dip} -body {
    list [expr {[lindex [smallstep_turns pm30 up] 0] > 1.25}] [expr {[lindex [smallstep_turns pm30 down] 0] > 11.45}]
} -result {1 1}

test smallstep-first-turn-start {a VOUT already recovering at the edge's end turns first at the window's first point} -body {
    list [lindex [smallstep_turns recovering up] 0] [lindex [smallstep_turns recovering down] 0] \
        [smallstep_near [smallstep_values recovering dip_mv] 9.0635 0.09]
} -result {1.2 11.4 {ok ok}}

test smallstep-short {a transient that stops at 5 us prints no figure for either window} -body {
    set broken_log [spicerun::read_text [file join [smallstep_folder breaking] run.log]]
    list [regexp -all -line {^(dip_mv|ring_ratio) = } $broken_log] \
        [regexp -all -line {^(up|down) step: the transient stops before the window ends} $broken_log]
} -result {0 2}

# Runs that went wrong
proc smallstep_fake {name log} {
    set folder [file join [mat::outdir smallstep_faults] $name]
    file delete -force $folder
    file mkdir $folder
    spicerun::write_text [file join $folder status] "0\n"
    spicerun::write_text [file join $folder run.log] $log
    return $folder
}

test smallstep-missing {a run that prints the ratio of one window only fails} -body {
    smallstep_printed [smallstep_fake missing "dip_mv = 16.1\nring_ratio = 0.42\ndip_mv = 16.1\n"] ring_ratio
} -returnCodes error -match glob -result {*printed 1 values of ring_ratio, not one for each window*}

test smallstep-garbled {a run that prints a ratio as text fails} -body {
    smallstep_printed [smallstep_fake garbled "ring_ratio = 0.42\nring_ratio = 0.4.2\n"] ring_ratio
} -returnCodes error -match glob -result {*printed ring_ratio as '0.4.2'*}

test smallstep-nan {a run that prints a ratio as nan fails} -body {
    smallstep_printed [smallstep_fake nan "ring_ratio = nan\nring_ratio = 0.42\n"] ring_ratio
} -returnCodes error -match glob -result {*printed ring_ratio as 'nan'*}
